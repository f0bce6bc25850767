# The OTA's rows and routing channel, shared by the OTA and the comparator. Each script
# sets the globals that these read (rows, bases, trunks, supply straps) and its own order,
# group and height.
#
# A unit is {type w l nf drain gate source}, with w per finger. Stripes with
# even index carry the drain. The generator's gate contacts are kept on top
# only, so the source and drain stripes can be carried down in Metal2 to the
# buses below the device. Gate contacts get no via from the generator: its
# Metal2 pad sits too close to the stripes of a 0.5 um wide device, so the
# gate's Metal1 is carried up first and meets Metal2 above.

# Net drop: a Metal4 vertical from a point on a Metal3 bus to the net's trunk
# or supply strap
proc drop {net x y} {
    global trunk_y reach vss_y avdd_y
    via3 $x $y
    switch -- $net {
        vss {set yt $vss_y}
        avdd {set yt $avdd_y}
        default {
            set yt $trunk_y($net)
            lappend reach($net) $x
        }
    }
    vertical $x $y $yt
    via3 $x $yt
}

proc allowed {row x} {
    global extent
    set k [expr {round($x / 0.45) % 4}]
    set right [expr {$x > 0}]
    switch -- $row {
        N1 {return [expr {$k == 0}]}
        N2 {return [expr {$k == 2 || ($k == 0 && abs($x) > $extent(N1) + 0.5)}]}
        P1 {
            set c [expr {$right ? 3 : 1}]
            set d [expr {$right ? 1 : 3}]
            return [expr {$k == $c || ($k == $d && abs($x) > $extent(P2) + 0.5)}]
        }
        P2 {return [expr {$k == ($right ? 1 : 3)}]}
    }
}

# Tracks inside a slot, nearest to the cell's axis first
proc tracks {row x0 x1} {
    set list {}
    set k0 [expr {int(ceil(($x0 + 0.25) / 0.45 - 1e-6))}]
    set k1 [expr {int(floor(($x1 - 0.25) / 0.45 + 1e-6))}]
    for {set k $k0} {$k <= $k1} {incr k} {
        set x [expr {$k * 0.45}]
        if {[allowed $row $x]} {lappend list $x}
    }
    if {$x0 < 0 && $x1 <= 0} {set list [lreverse $list]}
    return $list
}

proc unit_width {u} {
    lassign $u type w l nf
    expr {$nf * ($l + 0.38) + 0.3 + ($type eq "pmos" ? 0.62 : 0)}
}

proc units_width {units} {
    set total 0
    foreach u $units {set total [expr {$total + [unit_width $u] + 0.5}]}
    expr {$total - 0.5}
}

proc nets_of {units} {
    set below {}
    set above {}
    foreach u $units {
        lassign $u type w l nf d g s
        foreach n [list $d $s] {if {$n ni $below} {lappend below $n}}
        if {$g ni $above} {lappend above $g}
    }
    list [lsort -command {apply {{a b} {expr {[order $a] - [order $b]}}}} $below] \
        [lsort -command {apply {{a b} {expr {[order $a] - [order $b]}}}} $above]
}

proc slot_needs {row units x0 x1} {
    lassign [nets_of $units] below above
    set n [expr {[llength $below] + [llength $above]}]
    expr {[llength [tracks $row $x0 $x1]] >= $n && $x1 - $x0 >= [units_width $units] + 0.4}
}

# Mirror image of a unit list for the other half
proc mirror {units} {
    set list {}
    foreach u [lreverse $units] {
        lassign $u type w l nf d g s
        if {$nf % 2} {lappend list [list $type $w $l $nf $s $g $d]} else {lappend list $u}
    }
    return $list
}

proc centre {row units} {
    set half 0.2
    while {![slot_needs $row $units [expr {-$half}] $half]} {set half [expr {$half + 0.05}]}
    group $row [expr {-$half}] $half $units
    return $half
}

# A p-half group at x < 0 and its n-half counterpart at x > 0, drawn as
# mirror images. Groups that mix both halves give the right list as the left
# one with p and n exchanged, which interdigitates them across the axis.
proc pair {row at left right} {
    set right [mirror $right]
    set x1 [expr {$at + 0.4}]
    while {!(([llength $left] == 0 || [slot_needs $row [mirror $left] $at $x1])
             && ([llength $right] == 0 || [slot_needs $row $right $at $x1]))} {
        set x1 [expr {$x1 + 0.05}]
    }
    if {[llength $left]} {group $row [expr {-$x1}] [expr {-$at}] $left}
    if {[llength $right]} {group $row $at $x1 $right}
    expr {$x1 + 0.4}
}

proc row_height {row} {
    global rows
    set h 0
    foreach item $rows($row) {
        if {$item in {centre pair}} continue
        set h [expr {max($h, [height $item])}]
    }
    return $h
}

proc place_row {row} {
    global rows extent
    set at 0.2
    set items $rows($row)
    set i 0
    while {$i < [llength $items]} {
        set kind [lindex $items $i]
        if {$kind eq "centre"} {
            set at [expr {[centre $row [lindex $items [incr i]]] + 0.4}]
        } else {
            set at [pair $row $at [lindex $items [incr i]] [lindex $items [incr i]]]
        }
        incr i
    }
    set extent($row) $at
}

# Guard rings: a substrate tap ring on vss around the NMOS rows and an
# n-well tap ring on avdd around the PMOS rows
proc ring {diff cont x y0 y1 width} {
    set h [expr {$width / 2.0}]
    foreach {layer e} [list $diff $h m1 0.2] {
        rect $layer [expr {-$x - $e}] [expr {$y0 - $e}] [expr {$x + $e}] [expr {$y0 + $e}]
        rect $layer [expr {-$x - $e}] [expr {$y1 - $e}] [expr {$x + $e}] [expr {$y1 + $e}]
        rect $layer [expr {-$x - $e}] [expr {$y0 - $e}] [expr {-$x + $e}] [expr {$y1 + $e}]
        rect $layer [expr {$x - $e}] [expr {$y0 - $e}] [expr {$x + $e}] [expr {$y1 + $e}]
    }
    rect $cont [expr {-$x + 0.5}] [expr {$y0 - 0.15}] [expr {$x - 0.5}] [expr {$y0 + 0.15}]
    rect $cont [expr {-$x + 0.5}] [expr {$y1 - 0.15}] [expr {$x - 0.5}] [expr {$y1 + 0.15}]
    rect $cont [expr {-$x - 0.15}] [expr {$y0 + 0.5}] [expr {-$x + 0.15}] [expr {$y1 - 0.5}]
    rect $cont [expr {$x - 0.15}] [expr {$y0 + 0.5}] [expr {$x + 0.15}] [expr {$y1 - 0.5}]
}

proc pin {name layer class use x0 y0 x1 y1} {
    global port_index
    rect $layer $x0 $y0 $x1 $y1
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    label $name c $layer
    port make [incr port_index]
    port class $class
    port use $use
}
