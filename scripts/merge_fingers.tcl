# Parallel MOS fingers of an extracted netlist as one device with m
# usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED

namespace eval merge {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    variable scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    variable junctions {ad as pd ps}
}

proc merge::fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc merge::value {text} {
    variable number
    variable scales
    if {![regexp $number $text -> mantissa suffix] || ![dict exists $scales [string tolower $suffix]]} {
        error "not a number: $text"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# {name drain gate source bulk model parameters} of a MOS line, or {} for any other line
proc merge::device {line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase {x*} [lindex $words 0]] || [lindex $words 5] ni $models} {
        return {}
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-zA-Z_]+)=(\S+)$} $word -> key text]} {
            error "unparsed word \"$word\" in: $line"
        }
        set key [string tolower $key]
        if {$key eq "m"} {
            error "a device with m already: $line"
        }
        dict set parameters $key $text
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no $key in: $line"
        }
        value [dict get $parameters $key]
    }
    return [list {*}[lrange $words 0 5] $parameters]
}

# Fingers share model, gate, bulk, the pair of drain and source nets and every parameter
# but the junctions
proc merge::key {device} {
    variable junctions
    lassign $device name drain gate source bulk model parameters
    set fixed {}
    foreach key [lsort [dict keys $parameters]] {
        if {$key ni $junctions} {
            lappend fixed $key=[value [dict get $parameters $key]]
        }
    }
    return [list $model $gate $bulk [lsort [list $drain $source]] $fixed]
}

# The merged device keeps the first finger's name and terminal order and takes the mean
# junctions, each finger's drain and source counted on the first finger's sides. The kit
# scales mismatch with 1/sqrt(m*l*w), so it keeps the mismatch of the drawn area.
proc merge::format_device {fingers} {
    variable junctions
    lassign [lindex $fingers 0] name drain gate source bulk model parameters
    set sums [dict create]
    foreach finger $fingers {
        lassign $finger - finger_drain - - - - finger_parameters
        set swap [expr {$finger_drain ne $drain}]
        foreach key $junctions {
            set side $key
            if {$swap} {
                set side [string map {ad as as ad pd ps ps pd} $key]
            }
            if {[dict exists $finger_parameters $side]} {
                set sum [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
                dict set sums $key [expr {$sum + [value [dict get $finger_parameters $side]]}]
            }
        }
    }
    set words [list $name $drain $gate $source $bulk $model]
    set count [llength $fingers]
    dict for {key text} $parameters {
        if {$key in $junctions} {
            if {![dict exists $sums $key]} {
                error "fingers of $name differ in their junction parameters"
            }
            lappend words $key=[format %.6g [expr {[dict get $sums $key] / $count}]]
        } else {
            lappend words $key=$text
        }
    }
    if {$count > 1} {
        lappend words m=$count
    }
    return [join $words " "]
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED"
    }
    lassign $arguments source target
    if {[catch {open $source r} channel]} {
        fail "cannot read $source"
    }
    set lines [split [read $channel] \n]
    close $channel
    if {[lsearch -regexp $lines {^\s*\+}] >= 0} {
        fail "$source has continuation lines, which this script does not read"
    }
    if {[llength [lsearch -all -regexp $lines {^\.subckt }]] != 1 || [lsearch -regexp $lines {^\.ends}] < 0} {
        fail "$source holds no subcircuit or more than one"
    }

    # group the fingers, each group in the place of its first finger
    set groups [dict create]
    set order {}
    set before 0
    foreach line $lines {
        if {[catch {device $line} device]} {
            fail "$source: $device"
        }
        if {$device eq {}} {
            lappend order [list line $line]
            continue
        }
        incr before
        set key [key $device]
        if {![dict exists $groups $key]} {
            lappend order [list group $key]
        }
        dict lappend groups $key $device
    }
    if {$before == 0} {
        fail "$source has no MOS device"
    }

    set text "* Generated by scripts/merge_fingers.tcl from $source: $before MOS fingers as [dict size $groups] devices\n"
    foreach entry $order {
        lassign $entry kind content
        if {$kind eq "line"} {
            append text $content\n
        } elseif {[catch {format_device [dict get $groups $content]} line]} {
            fail "$source: $line"
        } else {
            append text $line\n
        }
    }
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [string trimright $text \n]\n
    close $channel
    puts "merged $before MOS fingers of $source into [dict size $groups] devices"
}

merge::main $argv
