# SNDR, SFDR and ENOB of a coherently sampled tone, from its codes

namespace eval spectrum {
    variable pi 3.14159265358979323846
    variable minimum_points 64
}

# One integer code a line, skipping blank lines and comments
proc spectrum::read_codes {path} {
    if {![file exists $path]} {
        error "codes file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read codes file $path: $channel"
    }
    set text [read $channel]
    close $channel

    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        # Decimal digits only, so that a leading zero is never read as octal
        if {![regexp {^-?[0-9]+$} $line]} {
            error "$path line $number: \"$line\" is not an integer code"
        }
        lappend codes [scan $line %d]
    }
    return $codes
}

# Complex radix-2 FFT in place on interleaved {re im re im ...}, length a power of two
proc spectrum::complex_fft {values} {
    variable pi
    set count [expr {[llength $values] / 2}]

    # bit-reversed order
    set reversed 0
    for {set index 0} {$index < $count - 1} {incr index} {
        if {$index < $reversed} {
            set a [expr {2 * $index}]
            set b [expr {2 * $reversed}]
            set re [lindex $values $a]
            set im [lindex $values $a+1]
            lset values $a [lindex $values $b]
            lset values $a+1 [lindex $values $b+1]
            lset values $b $re
            lset values $b+1 $im
        }
        set bit [expr {$count >> 1}]
        while {$reversed & $bit} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # butterflies
    for {set span 1} {$span < $count} {set span [expr {2 * $span}]} {
        set step [expr {-$pi / $span}]
        for {set offset 0} {$offset < $span} {incr offset} {
            set wr [expr {cos($step * $offset)}]
            set wi [expr {sin($step * $offset)}]
            for {set top $offset} {$top < $count} {incr top [expr {2 * $span}]} {
                set a [expr {2 * $top}]
                set b [expr {2 * ($top + $span)}]
                set br [lindex $values $b]
                set bi [lindex $values $b+1]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $values $a]
                set ai [lindex $values $a+1]
                lset values $a [expr {$ar + $tr}]
                lset values $a+1 [expr {$ai + $ti}]
                lset values $b [expr {$ar - $tr}]
                lset values $b+1 [expr {$ai - $ti}]
            }
        }
    }
    return $values
}

# Power of bins 0 to N/2 of a real sequence, scaled so that a tone of amplitude A gives A^2/2.
# The N real points are packed as N/2 complex ones and the two halves separated after the FFT.
proc spectrum::power {samples} {
    variable pi
    set count [llength $samples]
    set half [expr {$count / 2}]
    set packed [complex_fft $samples]

    set powers {}
    for {set k 0} {$k <= $half} {incr k} {
        set j [expr {2 * ($k % $half)}]
        set m [expr {2 * (($half - $k) % $half)}]
        set zr [lindex $packed $j]
        set zi [lindex $packed $j+1]
        set cr [lindex $packed $m]
        set ci [expr {-[lindex $packed $m+1]}]

        # even and odd halves
        set er [expr {($zr + $cr) / 2.0}]
        set ei [expr {($zi + $ci) / 2.0}]
        set or [expr {($zi - $ci) / 2.0}]
        set oi [expr {-($zr - $cr) / 2.0}]

        set angle [expr {-2.0 * $pi * $k / $count}]
        set wr [expr {cos($angle)}]
        set wi [expr {sin($angle)}]
        set xr [expr {$er + $wr * $or - $wi * $oi}]
        set xi [expr {$ei + $wr * $oi + $wi * $or}]
        set magnitude [expr {($xr * $xr + $xi * $xi) / double($count) / $count}]
        if {$k == 0 || $k == $half} {
            lappend powers $magnitude
        } else {
            lappend powers [expr {2.0 * $magnitude}]
        }
    }
    return $powers
}

# Figures of a tone that falls in one bin. The signal is the largest bin above DC, and
# every other bin above DC, Nyquist included, is noise and distortion. ENOB is taken from
# the SNDR of the tone as it is, without a correction to full scale.
proc spectrum::analyse {codes} {
    variable minimum_points
    set count [llength $codes]
    if {$count < $minimum_points} {
        error "need at least $minimum_points codes, got $count"
    }
    if {$count & ($count - 1)} {
        error "the number of codes, $count, is not a power of two"
    }

    set powers [power $codes]
    set signal_bin 1
    for {set k 2} {$k < [llength $powers]} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $signal_bin]} {
            set signal_bin $k
        }
    }
    set signal [lindex $powers $signal_bin]
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k == $signal_bin} {
            continue
        }
        set value [lindex $powers $k]
        set noise [expr {$noise + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }
    # rounding leaves far less than 1e-12 of the mean square in the bins of a constant input
    set square 0.0
    foreach code $codes {
        set square [expr {$square + double($code) * $code}]
    }
    if {$signal <= 1e-12 * $square / $count || $signal <= $spur} {
        error "no tone above DC"
    }
    if {$noise <= 0.0} {
        error "no noise at all beside the tone, so SNDR is unbounded"
    }

    set sndr [expr {10.0 * log10($signal / $noise)}]
    set sfdr [expr {10.0 * log10($signal / $spur)}]
    return [dict create points $count signal_bin $signal_bin spur_bin $spur_bin \
        sndr_db $sndr sfdr_db $sfdr enob_bits [expr {($sndr - 1.76) / 6.02}] powers $powers]
}

# "bin fraction_of_fs dBc" lines above DC, for a plot
proc spectrum::write_spectrum {result path} {
    set powers [dict get $result powers]
    set signal [lindex $powers [dict get $result signal_bin]]
    set count [dict get $result points]
    set channel [open $path w]
    puts $channel "# bin fraction_of_fs dBc"
    for {set k 1} {$k < [llength $powers]} {incr k} {
        # a floor keeps an empty bin of an ideal input printable
        set level [expr {max([lindex $powers $k] / $signal, 1e-30)}]
        puts $channel [format "%d %.6f %.2f" $k [expr {double($k) / $count}] [expr {10.0 * log10($level)}]]
    }
    close $channel
}

proc spectrum::report {result} {
    set lines {}
    lappend lines "points = [dict get $result points]"
    lappend lines "signal_bin = [dict get $result signal_bin]"
    lappend lines "spur_bin = [dict get $result spur_bin]"
    lappend lines [format "sndr_db = %.2f" [dict get $result sndr_db]]
    lappend lines [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
    lappend lines [format "enob_bits = %.3f" [dict get $result enob_bits]]
    return [join $lines \n]
}

proc spectrum::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: spectrum.tcl codes_file ?spectrum_file?"
        exit 2
    }
    lassign $arguments path output

    # Everything is checked before the first figure is printed
    if {[catch {
        set result [analyse [read_codes $path]]
        if {$output ne ""} {
            write_spectrum $result $output
        }
        report $result
    } text]} {
        puts stderr "spectrum: $text"
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    spectrum::main $argv
}
