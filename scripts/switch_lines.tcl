# Switch lines of the bit block for the benches that drive it without the clock generator
#
# Writes NAME_lines.inc for each schedule below into benches/, or into the folder given
# first on the command line. Each line is a PWL source behind 1 kOhm, with the decode and
# the edge times of the clock generator as doc/core.rst gives them.

set root [file normalize [file join [file dirname [info script]] ..]]

# 50% times after the rising (R) or falling (F) clock edge, the clock generator's
# schematic at typical (bitblock_settle deck with every line saved)
array set edge {
    ph1_on 9.2 ph1_off 0.5
    ph2_on 10.4 ph2_off 0.4
    top_on 9.3 top_off 0.7
    bottom_on 9.5 bottom_off 2.4
    early_on 9.4 early_off 0.7
    late_on 9.55 late_off 3.0
    eq_on 2.1 eq_off 7.6
}
set ramp 0.25

# One period a word. pd is power-down, idle samples VIN on pair A, a_x is cycle 1, and
# a_mid a_up a_dn and b_mid b_up b_dn are gain-2 cycles of either pair with the sub-DAC at
# mid, up or down. A period followed by =NAME has its high phase stretched by the
# parameter NAME. PD falls 10 ns before the first rising edge after power-down.
set schedules {
    bitblock_alone_settle {
        pd idle idle idle idle idle idle a_x=ext1 b_up
        idle idle a_x b_up=ext2
    }
}

set lines {ph1 ph2 a_tv a_ta a_b1o a_b2o a_bi a_up a_dn a_mid
    b_tv b_ta b_b1o b_b2o b_up b_dn b_mid clr eq}

# Kinds of closing: amplify state up to the next rising edge (top plates or bottom
# plates), or within ph1 with an early or a late opening
proc closings {state} {
    set amp_a [string match a_* $state]
    set amp_b [string match b_* $state]
    set idle [expr {$state eq "idle"}]
    set xfer [expr {$state eq "a_x"}]
    set dac [lindex [split $state _] 1]
    if {$state eq "pd"} { return {} }
    set result [dict create ph1 ph1 ph2 ph2 eq eq]
    if {$idle || $amp_b} { dict set result a_tv early }
    if {$idle} { dict set result a_bi late }
    if {$amp_b} {
        dict set result a_b1o late
        dict set result a_b2o late
    }
    if {$amp_a} {
        dict set result a_ta top
        dict set result a_b1o bottom
        if {$xfer} {
            dict set result a_b2o bottom
        } else {
            dict set result a_$dac bottom
        }
        dict set result b_tv early
        dict set result b_b1o late
        dict set result b_b2o late
    }
    if {$amp_b || $idle} {
        dict set result b_ta top
        dict set result b_b1o bottom
    }
    if {$idle} {
        dict set result b_b2o bottom
        dict set result clr top
    }
    if {$amp_b} { dict set result b_$dac bottom }
    return $result
}

# A time as a deck expression: k periods, the stretches before it, and an offset in ns
proc moment {k stretches offset} {
    set text "$k*tclk"
    foreach name $stretches { append text "+$name" }
    if {$offset != 0} { append text [format "%+gn" $offset] }
    return $text
}

proc schedule_lines {periods lines} {
    global edge ramp
    foreach line $lines { set on($line) {} }
    set before {}
    set k 0
    foreach word $periods {
        lassign [split $word =] state stretch
        set rise $before
        set fall $before
        if {$stretch ne ""} { lappend fall $stretch }
        set next $fall
        dict for {line kind} [closings $state] {
            switch $kind {
                ph1 {
                    set start [list $k $rise $edge(ph1_on)]
                    set end [list $k $fall [expr {$edge(ph1_off) + 416.667}]]
                }
                ph2 {
                    set start [list $k $fall [expr {$edge(ph2_on) + 416.667}]]
                    set end [list [expr {$k + 1}] $next $edge(ph2_off)]
                }
                top - bottom {
                    set start [list $k $rise $edge(${kind}_on)]
                    set end [list [expr {$k + 1}] $next $edge(${kind}_off)]
                }
                early - late {
                    set start [list $k $rise $edge(${kind}_on)]
                    set end [list $k $fall [expr {$edge(${kind}_off) + 416.667}]]
                }
                eq {
                    set start [list $k $rise $edge(eq_on)]
                    set end [list $k $rise $edge(eq_off)]
                }
            }
            lappend on($line) [list $start $end]
        }
        if {$state eq "pd"} { set awake [expr {$k + 1}] }
        set before $next
        incr k
    }

    set text ""
    if {[info exists awake]} {
        set fall [moment $awake {} -11]
        set end [moment $awake {} -9]
        append text "vpd pd_drive 0 pwl(0 {dvdd} {$fall} {dvdd} {$end} 0)\nrpd pd_drive pd 100\n"
    }
    foreach line $lines {
        set points [list]
        foreach interval $on($line) {
            lassign $interval start end
            lassign $start k stretches offset
            lappend points [moment $k $stretches [expr {$offset - $ramp/2}]] 0
            lappend points [moment $k $stretches [expr {$offset + $ramp/2}]] 1
            lassign $end k stretches offset
            lappend points [moment $k $stretches [expr {$offset - $ramp/2}]] 1
            lappend points [moment $k $stretches [expr {$offset + $ramp/2}]] 0
        }
        append text [source_text $line $points 0]
        append text [source_text ${line}_b $points 1]
    }
    return $text
}

# One PWL source and its 1 kOhm driver resistance, inverted for a _b line
proc source_text {line points invert} {
    set level(0) [expr {$invert ? "{dvdd}" : "0"}]
    set level(1) [expr {$invert ? "0" : "{dvdd}"}]
    set words [list 0 $level(0)]
    foreach {time value} $points {
        lappend words "{$time}" $level($value)
    }
    set text "v$line ${line}_drive 0 pwl("
    set width [string length $text]
    foreach {time value} $words {
        if {$width > 90} {
            set text "[string trimright $text]\n+ "
            set width 2
        }
        append text "$time $value "
        incr width [expr {[string length $time] + [string length $value] + 2}]
    }
    set text "[string trimright $text])\n"
    append text "r$line ${line}_drive $line 1k\n"
    return $text
}

set folder [file join $root benches]
if {[llength $argv]} { set folder [lindex $argv 0] }
foreach {name periods} $schedules {
    set path [file join $folder ${name}_lines.inc]
    set file [open $path w]
    puts $file "* Bit block switch lines for the $name deck, [llength $periods] clock periods"
    puts $file "* Generated by scripts/switch_lines.tcl (make lines); edit the schedule there."
    puts $file ""
    puts -nonewline $file [schedule_lines $periods $lines]
    close $file
    puts "wrote $path"
}
