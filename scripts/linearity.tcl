# DNL and INL of every code from the histogram of a coherently sampled sine

namespace eval linearity {
    variable pi 3.14159265358979323846
    variable minimum_hits 8
}

# One integer code a line in 0..2^bits-1, skipping blank lines and comments
proc linearity::read_codes {path bits} {
    if {![file exists $path]} {
        error "codes file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read codes file $path: $channel"
    }
    set text [read $channel]
    close $channel

    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        # Decimal digits only, so that a leading zero is never read as octal
        if {![regexp {^[0-9]+$} $line]} {
            error "$path line $number: \"$line\" is not a code in 0..$top"
        }
        scan $line %d code
        if {$code > $top} {
            error "$path line $number: code $code is outside 0..$top"
        }
        lappend codes $code
    }
    return $codes
}

# The phases of a coherently sampled sine are spread evenly over its period, so the share
# of codes below code k gives the transition into k as -cos(pi * share), in units of the
# amplitude around the sine's mid level. This is the code density test of the IEEE Standard
# for Terminology and Test Methods for Analog-to-Digital Converters. The sine must run past
# both ends. DNL and INL are taken against the line through the transitions into code 1 and
# into the top code, and INL is given at the transition into each code.
proc linearity::analyse {codes bits} {
    variable minimum_hits
    variable pi
    set top [expr {(1 << $bits) - 1}]
    set count [llength $codes]
    set hits [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    if {[lindex $hits 0] == 0 || [lindex $hits $top] == 0} {
        error "the sine does not reach both code 0 and code $top"
    }
    set inner [expr {$count - [lindex $hits 0] - [lindex $hits $top]}]
    set mean [expr {double($inner) / ($top - 1)}]
    if {$mean < $minimum_hits} {
        error [format "%.2f hits a code on average, fewer than the %d needed" $mean $minimum_hits]
    }

    # transitions into codes 1 to top
    set transitions {}
    set below 0
    for {set k 1} {$k <= $top} {incr k} {
        incr below [lindex $hits [expr {$k - 1}]]
        lappend transitions [expr {-cos($pi * $below / $count)}]
    }
    set first [lindex $transitions 0]
    set lsb [expr {([lindex $transitions end] - $first) / ($top - 1)}]

    set rows {}
    set missing 0
    set dnl_min 0.0
    set dnl_max 0.0
    set inl_min 0.0
    set inl_max 0.0
    for {set k 1} {$k < $top} {incr k} {
        set lower [lindex $transitions [expr {$k - 1}]]
        set upper [lindex $transitions $k]
        set dnl [expr {($upper - $lower) / $lsb - 1.0}]
        set inl [expr {($lower - $first) / $lsb - ($k - 1)}]
        if {[lindex $hits $k] == 0} {
            incr missing
        }
        lappend rows [list $k [lindex $hits $k] $dnl $inl]
        set dnl_min [expr {min($dnl_min, $dnl)}]
        set dnl_max [expr {max($dnl_max, $dnl)}]
        set inl_min [expr {min($inl_min, $inl)}]
        set inl_max [expr {max($inl_max, $inl)}]
    }
    return [dict create points $count hits_per_code $mean missing_codes $missing \
        dnl_min $dnl_min dnl_max $dnl_max inl_min $inl_min inl_max $inl_max \
        worst_dnl [expr {max(-$dnl_min, $dnl_max)}] worst_inl [expr {max(-$inl_min, $inl_max)}] \
        rows $rows]
}

# "code hits dnl_lsb inl_lsb" lines of the inner codes, for a plot
proc linearity::write_table {result path} {
    set channel [open $path w]
    puts $channel "# code hits dnl_lsb inl_lsb"
    foreach row [dict get $result rows] {
        lassign $row code hits dnl inl
        puts $channel [format "%d %d %.4f %.4f" $code $hits $dnl $inl]
    }
    close $channel
}

# Three decimals, without a negative zero
proc linearity::format_lsb {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc linearity::report {result} {
    set lines {}
    lappend lines "points = [dict get $result points]"
    lappend lines [format "hits_per_code = %.2f" [dict get $result hits_per_code]]
    lappend lines "missing_codes = [dict get $result missing_codes]"
    foreach name {dnl_min dnl_max inl_min inl_max} {
        lappend lines "${name}_lsb = [format_lsb [dict get $result $name]]"
    }
    lappend lines "worst_dnl_lsb = [format_lsb [dict get $result worst_dnl]]"
    lappend lines "worst_inl_lsb = [format_lsb [dict get $result worst_inl]]"
    return [join $lines \n]
}

proc linearity::main {arguments} {
    set usage "usage: linearity.tcl ?-bits N? codes_file ?table_file?"
    set bits 10
    if {[lindex $arguments 0] eq "-bits"} {
        set bits [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![regexp {^[0-9]+$} $bits] || $bits < 2 || $bits > 16} {
            puts stderr "linearity: -bits \"$bits\" is not a whole number in 2..16"
            exit 2
        }
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments path output

    # Everything is checked before the first figure is printed
    if {[catch {
        set result [analyse [read_codes $path $bits] $bits]
        if {$output ne ""} {
            write_table $result $output
        }
        report $result
    } text]} {
        puts stderr "linearity: $text"
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    linearity::main $argv
}
