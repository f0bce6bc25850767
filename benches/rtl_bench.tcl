# Compiles and runs an Icarus bench, and passes its figure line through

namespace eval rtl_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Exactly one "figure = count" line, checked before anything is printed
proc rtl_bench::figure_line {output figure} {
    set found {}
    foreach line [split $output \n] {
        set line [string trimright $line]
        if {![regexp {^(\S+)\s*=} $line -> name]} {
            continue
        }
        if {$name ne $figure} {
            error "unexpected figure line \"$line\""
        }
        if {![regexp {^\S+ = ([0-9]+)$} $line -> value]} {
            error "garbled figure line \"$line\""
        }
        lappend found $line
    }
    if {[llength $found] == 0} {
        error "the bench printed no \"$figure = N\" line"
    }
    if {[llength $found] > 1} {
        error "the bench printed [llength $found] \"$figure\" lines"
    }
    return [lindex $found 0]
}

# The figure line and the whole output, or an error that gives the reason and then the output
proc rtl_bench::run {figure sources} {
    variable root

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build rtl_bench]
    }
    file mkdir $folder
    foreach source $sources {
        if {![file isfile $source]} {
            error "source $source does not exist"
        }
    }
    set top [file rootname [file tail [lindex $sources 0]]]
    set image [file join $folder $top.vvp]
    file delete $image

    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }

    # The log keeps the whole output, including the lines of failed checks
    set status [catch {exec vvp -n $image 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    set channel [open [file join $folder $top.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            error "vvp exited with [lindex $error_code 2] on $top\n$output"
        }
        error "vvp failed on $top ([lindex $error_code 0])\n$output"
    }
    if {[catch {figure_line $output $figure} line]} {
        error "$line\n$output"
    }
    return [list $line $output]
}

proc rtl_bench::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: rtl_bench.tcl figure top_source ?source ...?"
        exit 2
    }
    set sources [lassign $arguments figure]
    if {[catch {run $figure $sources} result]} {
        puts stderr "rtl_bench: $result"
        exit 1
    }
    lassign $result line output
    foreach other [split $output \n] {
        if {$other ne $line} {
            puts stderr $other
        }
    }
    puts $line
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    rtl_bench::main $argv
}
