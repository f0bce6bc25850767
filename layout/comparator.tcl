# DEMICA comparator, drawn from the kit's device generators in the OTA's style

# A saved comparator.mag in the working folder would be loaded under the new
# drawing, so the cell is emptied first.
load comparator
snap internal
box -1000um -1000um 1000um 1000um
select area
delete

source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Channel trunks, one per net, in this order from the bottom. The inputs lie
# lowest and the strobe and PD nets highest. Stack nodes stay on their
# group's buses and never reach the channel.

set channel_nets {inp inn refp refn tail drain_left drain_right latch_left latch_right
    set reset q q_b out enable enable_b strobe pd pd_b pd_buf}

# The input quad's buses come first, in an order that gives each left net the
# mirror image of its right counterpart's neighbours
set bus_order {inp refn refp inn drain_left tail drain_right}
set local_nets {enable_stack_1 q_stack_1 q_stack_2 q_b_stack_1}
foreach net $channel_nets {set reach($net) {}}

proc order {net} {
    global channel_nets bus_order
    set i [lsearch $bus_order $net]
    if {$i >= 0} {return $i}
    set i [lsearch $channel_nets $net]
    expr {$i < 0 ? 100 : $i + 10}
}

# Rows and Metal4 track phases
#
# Two NMOS rows sit below one routing channel and one PMOS row above it.
# Each device group drives Metal3 buses, and every bus drops a Metal4
# vertical to its net's trunk in the channel, crossing the other rows.
#
# Tracks sit on a 0.45 um grid; k = x / 0.45 taken modulo 4 gives the phase.
# N1 uses phase 0 and N2 phase 2, or phase 0 beyond N1's devices. P1 crosses
# no other row and may use phases 1 and 3 (P2 is left empty).

set extent(N1) 0
set extent(P2) 0

# Devices, in units as layout/rows.tcl describes them

set count 0

proc group {row x0 x1 units} {
    global base count
    set yb $base($row)
    lassign [nets_of $units] below above
    set left [expr {$x0 + ($x1 - $x0 - [units_width $units]) / 2.0}]
    set stripes {}
    set gates {}

    # Units of one group may differ in width, so every gate is carried up to
    # the gate buses above the widest
    set wtop 0
    foreach u $units {set wtop [expr {max($wtop, [lindex $u 1])}]}

    # A group with shorted dummies (the input quad) gets a vss line before its
    # first bus on each side, so that the first and last nets both lie beside vss
    set shield [expr {"vss" in $above}]
    foreach u $units {
        lassign $u type w l nf d g s
        set pitch [expr {$l + 0.38}]
        set foot [expr {$type eq "pmos" ? 0.31 : 0.185}]
        box [q $left]um [q [expr {$yb - $foot}]]um [q $left]um [q [expr {$yb - $foot}]]um
        magic::gencell sg13g2::sg13_lv_$type dev[incr count] w $w l $l nf $nf topc 1 botc 0 viagate 0
        set xc [expr {$left + [unit_width $u] / 2.0}]
        set xs [expr {$xc - $nf * $pitch / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [list [expr {$xs + $i * $pitch}] [expr {$i % 2 ? $s : $d}] [expr {$yb + $w / 2.0}]]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates [list [expr {$xs + ($i + 0.5) * $pitch}] $g [expr {$yb + $w + 0.22}] [expr {$yb + $wtop + 0.67}]]
        }
        set left [expr {$left + [unit_width $u] + 0.5}]
    }

    # Buses below the devices
    set buses {}
    foreach {x net yd} [concat {*}$stripes] {
        set y [expr {$yb - 0.45 - 0.6 * ([lsearch $below $net] + $shield)}]
        if {$shield && $net eq "vss"} {via2 $x [expr {$yb - 0.45}]}
        rect m2 [expr {$x - 0.1}] $yd [expr {$x + 0.1}] $y

        # The contact Metal1 of a narrow device is under the minimum area, so
        # it is extended below the diffusion
        if {$yd - $yb < 0.3} {
            rect m1 [expr {$x - 0.1}] [expr {$yb - 0.3}] [expr {$x + 0.1}] $yd
        }
        via2 $x $y
    }
    if {$shield} {
        rect m3 [expr {$x0 + 0.05}] [expr {$yb - 0.6}] [expr {$x1 - 0.05}] [expr {$yb - 0.3}]
    }
    set i $shield
    foreach net $below {
        set y [expr {$yb - 0.45 - 0.6 * $i}]
        rect m3 [expr {$x0 + 0.05}] [expr {$y - 0.15}] [expr {$x1 - 0.05}] [expr {$y + 0.15}]
        lappend buses $net $y
        incr i
    }

    # Gate buses above
    foreach {x net yg yv} [concat {*}$gates] {
        set y [expr {$yv + 0.6 * ([lsearch $above $net] + $shield)}]
        if {$shield && $net eq "vss"} {via2 $x $yv}
        rect m1 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] $yv
        via1 $x $yv
        rect m2 [expr {$x - 0.1}] $yv [expr {$x + 0.1}] $y
        via2 $x $y
    }
    if {$shield} {
        rect m3 [expr {$x0 + 0.05}] [expr {$yv - 0.15}] [expr {$x1 - 0.05}] [expr {$yv + 0.15}]
    }
    set i $shield
    foreach net $above {
        set y [expr {$yv + 0.6 * $i}]
        rect m3 [expr {$x0 + 0.05}] [expr {$y - 0.15}] [expr {$x1 - 0.05}] [expr {$y + 0.15}]
        set buses [linsert $buses 0 $net $y]
        incr i
    }

    # One drop per bus
    global local_nets
    set dropped {}
    foreach {net y} $buses {
        if {$net ni $local_nets} {lappend dropped $net $y}
    }
    foreach {net y} $dropped x [lrange [tracks $row $x0 $x1] 0 [expr {[llength $dropped] / 2 - 1}]] {
        drop $net $x $y
    }
}

proc height {units} {
    lassign [nets_of $units] below above
    set h 0
    foreach u $units {
        set w [lindex $u 1]
        set h [expr {max($h, $w + 0.67 + 0.6 * ([llength $above] - ("vss" ni $above)) + 0.2)}]
    }
    return $h
}

# Device lists
#
# The input quad is common centroid about the axis, every device split in two
# units with one on each side, and a shorted dummy at each end. The latch, its
# resets and the two inverters that read it are mirror images. The PD and
# strobe logic sits at the left end and the output latch at the right end.

set dummy {nmos 2 2 1 vss vss vss}
set quad [list $dummy \
    {nmos 2 2 1 drain_left inp tail} {nmos 2 2 1 drain_right inn tail} \
    {nmos 2 2 1 drain_right refp tail} {nmos 2 2 1 drain_left refn tail}]

set rows(N1) [list centre [concat $quad [mirror $quad]]]

set rows(N2) [list \
    centre [concat {{nmos 2 0.13 1 tail enable vss}} [mirror {{nmos 2 0.13 1 tail enable vss}}]] \
    pair {{nmos 2 0.5 1 latch_left latch_right drain_left}} {{nmos 2 0.5 1 latch_right latch_left drain_right}} \
    pair {{nmos 0.3 0.13 1 set latch_left vss}} {{nmos 0.3 0.13 1 reset latch_right vss}} \
    pair {{nmos 0.3 0.13 1 pd_b pd vss} {nmos 0.3 0.13 1 pd_buf pd_b vss}} \
         {{nmos 0.3 0.13 1 q reset vss} {nmos 0.3 0.13 1 q q_b vss} {nmos 0.3 0.13 1 q pd_buf vss}} \
    pair {{nmos 0.6 0.13 1 enable_b strobe enable_stack_1} {nmos 0.6 0.13 1 enable_stack_1 pd_b vss}} \
         {{nmos 0.3 0.13 1 q_b set vss} {nmos 0.3 0.13 1 q_b q vss}} \
    pair {{nmos 1 0.13 1 enable enable_b vss}} {{nmos 0.5 0.13 1 out q_b vss}}]

set rows(P1) [list \
    pair {{pmos 0.5 0.13 1 drain_left enable avdd} {pmos 0.5 0.13 1 latch_left enable avdd} {pmos 2 0.5 1 latch_left latch_right avdd}} \
         {{pmos 0.5 0.13 1 drain_right enable avdd} {pmos 0.5 0.13 1 latch_right enable avdd} {pmos 2 0.5 1 latch_right latch_left avdd}} \
    pair {{pmos 0.3 0.13 1 set latch_left avdd}} {{pmos 0.3 0.13 1 reset latch_right avdd}} \
    pair {{pmos 0.3 0.13 1 pd_b pd avdd} {pmos 0.3 0.13 1 pd_buf pd_b avdd}} \
         {{pmos 0.6 0.13 1 q_stack_1 reset avdd} {pmos 0.6 0.13 1 q_stack_2 q_b q_stack_1} {pmos 0.6 0.13 1 q pd_buf q_stack_2}} \
    pair {{pmos 0.5 0.13 1 enable_b strobe avdd} {pmos 0.5 0.13 1 enable_b pd_b avdd}} \
         {{pmos 0.6 0.13 1 q_b_stack_1 set avdd} {pmos 0.6 0.13 1 q_b q q_b_stack_1}} \
    pair {{pmos 2 0.13 1 enable enable_b avdd}} {{pmos 1 0.13 1 out q_b avdd}}]

set rows(P2) {}

# Vertical plan (um)

set vss_y 4.25
set pin_y 6.45

set base(N1) 10.2
set base(N2) [expr {$base(N1) + [row_height N1] + 0.5 + 2.4}]
set nring_top [expr {$base(N2) + [row_height N2] + 1.0}]
set channel_y [expr {$nring_top + 1.2}]
set i 0
foreach net $channel_nets {
    set trunk_y($net) [expr {$channel_y + 0.6 * $i}]
    incr i
}
set pring_bottom [expr {$channel_y + 0.6 * $i + 0.8}]
set base(P1) [expr {$pring_bottom + 1.2 + 2.4}]
set pring_top [expr {$base(P1) + [row_height P1] + 2.0}]
set avdd_y $pring_top

# Device rows, N1 first, because N2 may use N1's track phase only beyond it
foreach row {N1 N2 P1} {place_row $row}

# The cell's width follows its widest row
set ring_x [expr {ceil(max($extent(N1), $extent(N2), $extent(P1)) + 1.5)}]
set half_width [expr {$ring_x + 5.0}]

# Supply straps on Metal3, both reaching the cell's sides. The upper avdd
# strap is joined to the lower one by wide Metal4 straps at the sides.
rect m3 -$half_width 0 $half_width 2.5
rect m3 -$half_width 3.0 $half_width 5.5
rect m3 -$half_width [expr {$pring_top - 1.25}] $half_width [expr {$pring_top + 1.25}]
foreach side {-1 1} {
    set x0 [expr {$side * ($ring_x + 1.8)}]
    set x1 [expr {$side * ($ring_x + 3.8)}]
    rect m4 $x0 0.2 $x1 [expr {$pring_top + 1.05}]
    foreach y [list 0.5 1.0 1.5 2.0 [expr {$pring_top - 0.75}] [expr {$pring_top - 0.25}] \
                   [expr {$pring_top + 0.25}] [expr {$pring_top + 0.75}]] {
        foreach dx {2.3 2.8 3.3} {
            set x [expr {$side * ($ring_x + $dx)}]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

ring psd psc $ring_x $vss_y $nring_top 0.6
rect nwell [expr {-$ring_x - 1.0}] [expr {$pring_bottom - 1.0}] [expr {$ring_x + 1.0}] [expr {$pring_top + 1.0}]
ring nsd nsc $ring_x $pring_bottom $pring_top 1.0

# Pins

set port_index 0

pin avdd m3 inout power -$half_width 0 $half_width 2.5
pin vss m3 inout ground -$half_width 3.0 $half_width 3.5

# Signal pins on Metal2 below the supply straps, rising on Metal4. The
# inputs enter near the axis, the strobe and PD at the left end and the
# output at the right end.
set pin_x [list inp -3.0 inn 3.0 refp 4.5 refn -4.5 strobe [expr {-$ring_x + 4.0}] \
    pd [expr {-$ring_x + 6.0}] out [expr {$ring_x - 4.0}]]
foreach {net x} $pin_x {
    set x [freeone $x $pin_y $trunk_y($net) [expr {$x < 0 ? -1 : 1}]]
    pin $net m2 [expr {$net eq "out" ? "output" : "input"}] signal [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$pin_y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$pin_y - 0.2}] [expr {$x + 0.2}] [expr {$pin_y + 0.2}]
    via2 $x $pin_y
    via3 $x $pin_y
    vertical $x $pin_y $trunk_y($net)
    via3 $x $trunk_y($net)
    lappend reach($net) $x
}

# Ring ties to the straps every 5 um, clear of the pins' Metal2
set pin_xs {}
foreach {net x} $pin_x {lappend pin_xs [lindex $reach($net) end]}
for {set x [expr {-$ring_x + 1.0}]} {$x < $ring_x - 0.9} {set x [expr {$x + 5.0}]} {
    foreach xp $pin_xs {
        if {abs($xp - $x) < 0.8} {set x [expr {$xp + 0.8}]}
    }
    via1 $x $vss_y
    via2 $x $vss_y
    via1 $x $pring_top
    via2 $x $pring_top
}

# Channel trunks
foreach net $channel_nets {
    set xs [lsort -real $reach($net)]
    if {[llength $xs] < 2} {error "net $net reaches the channel only once"}
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$trunk_y($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$trunk_y($net) + 0.15}]
}

select top cell
