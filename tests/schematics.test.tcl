# The redrawn schematics against their netlists from before the redraw

set schematics_folder [file join $root build tests schematics]
file delete -force $schematics_folder
file mkdir $schematics_folder

proc schematics_fresh_netlist {cell} {
    global root
    set netlist [file join $root build netlists $cell.spice]
    set schematic [file join $root cells $cell.sch]
    if {![file isfile $netlist]} {
        error "no build/netlists/$cell.spice, run make netlists"
    }
    if {[file mtime $netlist] < [file mtime $schematic]} {
        error "build/netlists/$cell.spice is older than cells/$cell.sch, run make netlists"
    }
    return $netlist
}

proc schematics_device_lines {path} {
    if {![file isfile $path]} {
        error "cannot read netlist $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return [regexp -all -inline -line {^[XxMmRrCc]\S*\s.*$} $text]
}

# Runs netgen on two top-level netlists and returns the device count. It fails unless netgen
# reports a unique match without property errors, with as many devices on each side as the
# second netlist has device lines. The kit's setup leaves out cparasitic, the estimated wire
# loads, so they are not counted. netgen also merges resistors in series, so a cell with a
# resistor string gives its own count in expected.
proc schematics_netgen {first second name {expected {}}} {
    global schematics_folder
    foreach path [list $first $second] {
        if {![file isfile $path]} {
            error "cannot read netlist $path"
        }
    }
    foreach program {netgen timeout} {
        if {[auto_execok $program] eq ""} {
            error "$program is not on PATH"
        }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set setup [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
    if {![file isfile $setup]} {
        error "no netgen setup file in the kit"
    }

    set report [file join $schematics_folder $name.lvs]
    set log [file join $schematics_folder $name.log]
    file delete $report
    if {[catch {exec timeout 300 netgen -batch lvs $first $second $setup $report >& $log} message]} {
        error "netgen did not finish on $name: $message"
    }
    if {![file isfile $report]} {
        error "netgen wrote no report for $name"
    }
    set file [open $report r]
    set text [read $file]
    close $file

    if {![regexp {Final result:\s+Circuits match uniquely\.} $text]} {
        error "netgen finds no unique match for $name"
    }
    if {[string match "*Property errors were found*" $text]} {
        error "netgen finds property errors for $name"
    }
    set counts [regexp -all -inline {Number of devices: (\d+)\s*\|Number of devices: (\d+)} $text]
    if {[llength $counts] == 0} {
        error "no device counts in the netgen report for $name"
    }
    lassign [lrange $counts end-1 end] first_count second_count
    if {$expected eq ""} {
        set expected 0
        foreach line [schematics_device_lines $second] {
            if {[lsearch -exact [regexp -all -inline {\S+} $line] cparasitic] < 0} {
                incr expected
            }
        }
    }
    if {$first_count != $second_count || $second_count != $expected} {
        error "netgen counts $first_count and $second_count devices for $name, the netlist has $expected"
    }
    return $second_count
}

# Device lines sorted, with the source and drain of each MOS in name order, since a
# transmission gate may be drawn with either end up. The estimated wire loads are left out,
# since a drawn cell loses them.
proc schematics_normal_lines {path} {
    set lines {}
    foreach line [schematics_device_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {"cparasitic" in $fields} continue
        if {[string match sg13_*mos [lindex $fields 5]]} {
            lassign $fields name drain gate source
            if {[string compare $source $drain] < 0} {
                lset fields 1 $source
                lset fields 3 $drain
            }
        }
        lappend lines [join $fields]
    }
    return [lsort $lines]
}

# Sizes changed on purpose after the redraw. They are written into a copy of the old
# netlist, so that everything else is still held to it.
set schematics_resized {
    comparator {
        XM13 {w=2u l=0.5u} XM14 {w=2u l=0.5u} XM17 {w=2u l=0.5u} XM18 {w=2u l=0.5u}
        XM19 {w=4u l=2u} XM20 {w=4u l=2u} XM21 {w=4u l=2u} XM22 {w=4u l=2u}
        XM23 {w=4u l=0.13u}
    }
}

proc schematics_grid {cell} {
    global cases schematics_folder schematics_resized
    set path [file join $cases ${cell}_grid.spice]
    if {![dict exists $schematics_resized $cell]} {return $path}
    set file [open $path r]
    set text [read $file]
    close $file
    dict for {device size} [dict get $schematics_resized $cell] {
        set pattern "(?n)^($device .* )w=\[^ \]+ l=\[^ \]+"
        if {![regsub $pattern $text "\\1$size" text]} {
            error "no device $device with w and l in ${cell}_grid.spice"
        }
    }
    set resized [file join $schematics_folder ${cell}_grid_resized.spice]
    set file [open $resized w]
    puts -nonewline $file $text
    close $file
    return $resized
}

# The ladder's eight units are three runs in series between its taps and ends
foreach {cell devices compared} {ota 63 63 comparator 39 39 bias 16 16 ladder 13 8} {
    test schematics_${cell}_matches_grid {
        set count [schematics_netgen [schematics_fresh_netlist $cell] \
            [schematics_grid $cell] $cell $compared]
        check_equal $count $compared "device count"
    }

    # The kit's netgen setup does not compare ng, so the device lines are compared as well
    test schematics_${cell}_same_device_lines {
        set fresh [schematics_normal_lines [schematics_fresh_netlist $cell]]
        set grid [schematics_normal_lines [schematics_grid $cell]]
        check_equal [llength $fresh] $devices "device lines"
        foreach line $fresh before $grid {
            check_equal $line $before "device line"
        }
    }
}

test schematics_width_change_refused {
    set status [catch {schematics_netgen [schematics_fresh_netlist ota] \
        [file join $cases ota_grid_wide.spice] ota_wide} message]
    check_equal $status 1 "netgen check on a widened M2P"
    check_match "*property errors*" $message
}

test schematics_wiring_change_refused {
    set status [catch {schematics_netgen [schematics_fresh_netlist comparator] \
        [file join $cases comparator_grid_crossed.spice] comparator_crossed} message]
    check_equal $status 1 "netgen check on a moved gate"
    check_match "*no unique match*" $message
}

test schematics_missing_netlist_fails {
    set status [catch {schematics_netgen [file join $cases no_such_netlist.spice] \
        [file join $cases ota_grid.spice] missing} message]
    check_equal $status 1 "netgen check without a netlist"
    check_match "*cannot read netlist*" $message
}

test schematics_missing_netgen_fails {
    set saved $::env(PATH)
    set ::env(PATH) $schematics_folder
    unset -nocomplain ::auto_execs(netgen)
    set status [catch {schematics_netgen [file join $cases ota_grid.spice] \
        [file join $cases ota_grid.spice] no_netgen} message]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs(netgen)
    check_equal $status 1 "netgen check without netgen"
    check_match "netgen is not on PATH" $message
}
