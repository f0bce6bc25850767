# Sequencer through the stock OpenROAD flow, with its route and timing figures

namespace eval sequencer_flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable reports_subdir [file join reports ihp-sg13g2 sequencer base]
    variable drc_report 5_route_drc.rpt
    variable timing_report 6_finish.rpt
    variable corners {slow fast}
    variable slack_pattern {^(-?[0-9]+\.[0-9]+) +slack \((MET|VIOLATED)\)$}
}

proc sequencer_flow::read_report {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $what $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The router writes its last DRC report empty when no violation is left
proc sequencer_flow::route_violations {path} {
    set text [read_report $path "route DRC report"]
    set count 0
    set boxes 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "violation type: ?*" $line]} {
            incr count
        } elseif {[string match "srcs:*" $line] && $count > $boxes} {
            continue
        } elseif {[regexp {^bbox = \(.*\) on Layer \S+$} $line] && $count > $boxes} {
            incr boxes
        } else {
            error "$path line $number: not part of a violation entry: \"$line\""
        }
    }
    if {$boxes != $count} {
        error "$path: $count violations but $boxes boxes, so the report is cut off"
    }
    return $count
}

# Lines of one section of a flow report, from its title to the next rule
proc sequencer_flow::section {path lines title} {
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        error "$path has no section \"$title\""
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "=====*" $line]} {
            break
        }
        lappend body $line
    }
    return $body
}

# Worst slack of the paths in a report_checks section, each at a named corner
proc sequencer_flow::worst_path_slack {path lines title} {
    variable corners
    variable slack_pattern

    set body [section $path $lines $title]
    set corner ""
    set worst ""
    foreach line $body {
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            if {$corner ni $corners} {
                error "$path: a path in \"$title\" is at corner $corner, not at [join $corners { or }]"
            }
            continue
        }
        if {![string match "*slack (*" $line]} {
            continue
        }
        if {![regexp $slack_pattern [string trim $line] -> slack verdict]} {
            error "$path: unreadable slack line in \"$title\": \"[string trim $line]\""
        }
        if {$corner eq ""} {
            error "$path: a path in \"$title\" names no corner"
        }
        if {($verdict eq "MET") != ($slack >= 0)} {
            # A slack under 5 ps prints as -0.00 and would read as met
            error "$path: slack $slack in \"$title\" is marked $verdict"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
        set corner ""
    }
    if {$worst eq ""} {
        error "$path: no timed path in \"$title\""
    }
    return $worst
}

# Worst setup and hold slack of the final report, over both corners of the session
proc sequencer_flow::worst_slacks {path} {
    variable corners

    set lines [split [read_report $path "final timing report"] \n]
    set setup [worst_path_slack $path $lines "finish report_checks -path_delay max"]
    set hold [worst_path_slack $path $lines "finish report_checks -path_delay min"]

    # Each path names only its own corner, so the power section shows what was loaded
    set power [section $path $lines "finish report_power"]
    foreach corner $corners {
        if {"Corner: $corner" ni $power} {
            error "$path: the final report has no corner $corner, so the flow did not time it"
        }
    }

    set summary [lsearch -all -inline -regexp \
        [section $path $lines "finish report_worst_slack"] {^worst slack max }]
    if {[llength $summary] != 1
            || ![regexp {^worst slack max (-?[0-9]+\.[0-9]+)$} [lindex $summary 0] -> reported]} {
        error "$path: unreadable worst slack summary"
    }
    if {abs($reported - $setup) > 0.005} {
        error "$path: the worst setup path has slack $setup but the summary gives $reported"
    }
    return [dict create setup $setup hold $hold]
}

proc sequencer_flow::report {reports} {
    variable drc_report
    variable timing_report

    set violations [route_violations [file join $reports $drc_report]]
    set slacks [worst_slacks [file join $reports $timing_report]]
    return [join [list \
        "route_violations = $violations" \
        "setup_slack_ns = [dict get $slacks setup]" \
        "hold_slack_ns = [dict get $slacks hold]"] \n]
}

# The flow's last error message, for the failure report
proc sequencer_flow::last_error {log} {
    if {[catch {read_report $log "flow log"} text]} {
        return ""
    }
    set found [lsearch -all -inline -regexp [split $text \n] {\[ERROR |^Error|^ERROR|error:}]
    if {[llength $found] == 0} {
        return ""
    }
    return ": [string trim [lindex $found end]]"
}

# Runs the flow from synthesis to the final report and returns its reports folder
proc sequencer_flow::run_flow {} {
    variable root
    variable reports_subdir

    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "FLOW_HOME is not set"
    }
    set makefile [file join $::env(FLOW_HOME) Makefile]
    if {![file isfile $makefile]} {
        error "FLOW_HOME has no Makefile ($makefile)"
    }
    if {[auto_execok make] eq ""} {
        error "make is not on PATH"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build sequencer_flow]
    }

    # Make would take the last run's results as up to date
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    # One thread, as sign-off gives each bench one core
    set log [file join $work flow.log]
    set started [clock seconds]
    set status [catch {
        exec make -C $work -f $makefile \
            FLOW_HOME=[file normalize $::env(FLOW_HOME)] \
            DESIGN_CONFIG=[file join $root flow sequencer config.mk] \
            WORK_HOME=$work NUM_CORES=1 finish >& $log
    } message options]
    set seconds [expr {[clock seconds] - $started}]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "make exited with [lindex $code 2]"
        } else {
            set reason $message
        }
        error "the flow failed after $seconds s ($reason)[last_error $log], see $log"
    }
    puts stderr "sequencer_flow: the flow took $seconds s in $work"
    return [file join $work $reports_subdir]
}

proc sequencer_flow::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: sequencer_flow.tcl ?reports_folder?"
        exit 2
    }

    # With a folder given, only the reports of a finished run are read
    if {[catch {
        if {[llength $arguments] == 1} {
            set reports [lindex $arguments 0]
        } else {
            set reports [run_flow]
        }
        report $reports
    } text]} {
        puts stderr "sequencer_flow: $text"
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    sequencer_flow::main $argv
}
