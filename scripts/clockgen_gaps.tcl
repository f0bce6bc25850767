# Break before make and edge order of the clock generator, from the clockgen_gaps waves
#
# A switch counts as closed while its line is above DVDD/2 or its complement below it.
# For every pair of lines whose switches would join two nodes that must stay apart, the gap
# is the time from one switch opening to the other closing, negative where both were closed.

namespace eval clockgen_gaps {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Lines that may not be closed together, from the switch plan in doc/core.rst
    variable pairs {
        ph1 ph2
        a_tv a_ta   b_tv b_ta
        a_ta b_ta   a_ta clr   eq a_ta   eq b_ta   eq clr
        a_b1o a_bi
        a_b2o a_bi  a_b2o a_up  a_b2o a_dn  a_b2o a_mid  a_bi a_up  a_bi a_dn  a_bi a_mid
        a_up a_dn   a_up a_mid  a_dn a_mid
        b_b2o b_up  b_b2o b_dn  b_b2o b_mid  b_up b_dn  b_up b_mid  b_dn b_mid
    }

    # Lines whose switches close in the amplify state, and so open in the blank
    variable top_plate_lines {a_ta b_ta clr}
}

# Columns of a wrdata file with one time scale and a header, by name. Names lose
# the v( ) around them and the instance prefix of inner nets, and the bench's eq_line
# is eq.
proc clockgen_gaps::read_waves {path} {
    variable number_pattern
    if {![file exists $path]} {
        error "wave file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows [split [string trim $text] \n]
    if {[llength $rows] < 3} {
        error "wave file $path has fewer than two points"
    }
    set names {}
    foreach name [lindex $rows 0] {
        regsub {^v\((.*)\)$} $name {\1} name
        regsub {^x[a-z0-9_]*\.} $name {} name
        if {$name eq "eq_line"} {set name eq}
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "wave file $path does not start with a time column"
    }
    foreach name $names {dict set waves $name {}}
    set count [llength $names]
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        if {[llength $row] != $count} {
            error "line $number of $path has [llength $row] fields, expected $count"
        }
        foreach name $names value $row {
            if {![regexp $number_pattern $value]} {
                error "line $number of $path has \"$value\" for $name"
            }
            dict lappend waves $name $value
        }
    }
    return $waves
}

proc clockgen_gaps::wave {waves name} {
    if {![dict exists $waves $name]} {
        error "no wave $name"
    }
    dict get $waves $name
}

# Times at which a wave crosses half the supply, as {time rising}
proc clockgen_gaps::crossings {waves name} {
    set times [wave $waves time]
    set supply [wave $waves dvdd]
    set values [wave $waves $name]
    set list {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - [lindex $supply 0] / 2.0}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] s [lrange $supply 1 end] {
        set level [expr {$v - $s / 2.0}]
        if {($previous < 0) != ($level < 0)} {
            set at [expr {$previous_time + ($t - $previous_time) * $previous / ($previous - $level)}]
            lappend list [list $at [expr {$level >= 0}]]
        }
        set previous_time $t
        set previous $level
    }
    return $list
}

proc clockgen_gaps::initially_high {waves name} {
    expr {[lindex [wave $waves $name] 0] > [lindex [wave $waves dvdd] 0] / 2.0}
}

# Closed intervals {start end} of the switch on a line; a switch closed at the
# start starts at the first time point and one closed at the end has no end
proc clockgen_gaps::closed_intervals {waves line} {
    set high [initially_high $waves $line]
    set events {}
    foreach c [crossings $waves $line] {lappend events [concat $c 0]}
    set complement [expr {[dict exists $waves ${line}_b] ? "${line}_b" : ""}]
    set low_b 0
    if {$complement ne ""} {
        set low_b [expr {![initially_high $waves $complement]}]
        foreach c [crossings $waves $complement] {lappend events [concat $c 1]}
    }
    set events [lsort -real -index 0 $events]

    set intervals {}
    set closed [expr {$high || $low_b}]
    set start [expr {$closed ? [lindex [wave $waves time] 0] : ""}]
    foreach e $events {
        lassign $e at rising is_complement
        if {$is_complement} {set low_b [expr {!$rising}]} else {set high $rising}
        set now [expr {$high || $low_b}]
        if {$now && !$closed} {
            set start $at
        } elseif {!$now && $closed} {
            lappend intervals [list $start $at]
        }
        set closed $now
    }
    if {$closed} {lappend intervals [list $start {}]}
    return $intervals
}

# Smallest gap from an opening of one switch to a closing of the other, both ways
# round, as {gap_s closing_line time}. A closing inside the other's closed
# interval gives minus the time that both stay closed.
proc clockgen_gaps::pair_gap {first second end_time} {
    set best {}
    foreach {closing opening name} [list $first $second 1 $second $first 0] {
        foreach interval $closing {
            set at [lindex $interval 0]
            set gap {}
            foreach other $opening {
                lassign $other start stop
                if {$stop eq ""} {set stop $end_time}
                if {$start > $at} break
                set gap [expr {$at - $stop}]
            }
            if {$gap ne "" && ($best eq "" || $gap < [lindex $best 0])} {
                set best [list $gap $name $at]
            }
        }
    }
    return $best
}

# Edges of a wave after a time, within a window
proc clockgen_gaps::next_edge {edges after window rising} {
    foreach e $edges {
        lassign $e at direction
        if {$at >= $after && $at <= $after + $window && $direction == $rising} {return $at}
    }
    return ""
}

proc clockgen_gaps::minimum {list} {
    if {[llength $list] == 0} {return ""}
    tcl::mathfunc::min {*}$list
}

proc clockgen_gaps::analyse {waves} {
    variable pairs
    variable top_plate_lines
    set times [wave $waves time]
    set end_time [lindex $times end]

    # Break before make
    set worst {}
    foreach {a b} $pairs {
        set gap [pair_gap [closed_intervals $waves $a] [closed_intervals $waves $b] $end_time]
        if {$gap eq ""} continue
        lassign $gap value first at
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set closing [expr {$first ? $a : $b}]
            set opening [expr {$first ? $b : $a}]
            set worst [list $value $opening $closing $at]
        }
    }
    if {$worst eq ""} {
        error "no switch of a judged pair ever closed"
    }
    dict set result bbm_gap_ns [expr {[lindex $worst 0] * 1e9}]
    dict set result worst [lrange $worst 1 end]

    # Blank, late blank, equaliser and strobe, edge by edge while the generator runs.
    # The blank is nb low and the late blank nbl low.
    set clock [crossings $waves clk]
    set nb [crossings $waves nb]
    set nbl [crossings $waves nbl]
    set eq [crossings $waves eq]
    set strobe [crossings $waves strobe]
    set ph1 [crossings $waves ph1]
    set ph1l [crossings $waves ph1l]
    foreach line $top_plate_lines {set opened($line) [crossings $waves $line]}
    foreach name {blank late_delay eq_width eq_to_blank_end strobe_fall strobe_after_top strobe_rise late_open} {
        set list($name) {}
    }
    foreach edge $clock {
        lassign $edge at rising
        if {$rising} {
            set blank_start [next_edge $nb $at 5e-9 0]
            if {$blank_start eq ""} continue
            set blank_end [next_edge $nb $blank_start 100e-9 1]
            set late_start [next_edge $nbl $at 10e-9 0]
            set eq_start [next_edge $eq $at 10e-9 1]
            set eq_end [next_edge $eq $at 100e-9 0]

            # An edge where power-down holds or cuts the blank tells nothing
            if {"" in [list $blank_end $late_start $eq_start $eq_end]} continue
            lappend list(blank) [expr {$blank_end - $blank_start}]
            lappend list(late_delay) [expr {$late_start - $blank_start}]
            lappend list(eq_width) [expr {$eq_end - $eq_start}]
            lappend list(eq_to_blank_end) [expr {$blank_end - $eq_end}]

            set fall [next_edge $strobe $at 20e-9 0]
            if {$fall ne ""} {
                lappend list(strobe_fall) [expr {$fall - $at}]
                set last_open $at
                foreach line $top_plate_lines {
                    set open [next_edge $opened($line) [expr {$at - 1e-9}] 10e-9 0]
                    if {$open ne ""} {set last_open [expr {max($last_open, $open)}]}
                }
                lappend list(strobe_after_top) [expr {$fall - $last_open}]
            }
        } else {
            set rise [next_edge $strobe $at 20e-9 1]
            if {$rise ne ""} {lappend list(strobe_rise) [expr {$rise - $at}]}
            set early [next_edge $ph1 $at 5e-9 0]
            set late [next_edge $ph1l $at 20e-9 0]
            if {$early ne "" && $late ne ""} {lappend list(late_open) [expr {$late - $early}]}
        }
    }
    foreach {name figure} {blank blank_ns late_delay late_blank_delay_ns eq_width eq_width_ns
            eq_to_blank_end eq_end_to_blank_end_ns strobe_rise strobe_rise_delay_ns
            strobe_fall strobe_fall_delay_ns strobe_after_top strobe_fall_after_top_open_ns
            late_open late_open_delay_ns} {
        if {[llength $list($name)] == 0} {
            error "no edge gave $figure"
        }
        dict set result $figure [expr {[minimum $list($name)] * 1e9}]
    }
    return $result
}

proc clockgen_gaps::report {result} {
    lassign [dict get $result worst] opening closing at
    set lines [list [format "bbm_gap_ns = %.4f" [dict get $result bbm_gap_ns]]]
    lappend lines [format "* smallest gap: %s opening, %s closing at %.4f us" $opening $closing [expr {$at * 1e6}]]
    dict for {name value} $result {
        if {$name in {bbm_gap_ns worst}} continue
        lappend lines [format "%s = %.4f" $name $value]
    }
    return [join $lines \n]
}

proc clockgen_gaps::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: clockgen_gaps.tcl ?wave_file?"
        exit 2
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) clockgen_gaps.txt]
    } else {
        puts stderr "clockgen_gaps: no wave file given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {report [analyse [read_waves $path]]} text]} {
        puts stderr "clockgen_gaps: $text"
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    clockgen_gaps::main $argv
}
