# DEMICA OTA, drawn from the kit's device generators

# A saved ota.mag in the working folder would be loaded under the new
# drawing, so the cell is emptied first.
load ota
snap internal
box -1000um -1000um 1000um 1000um
select area
delete

source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Channel trunks, one per net, in this order from the bottom

set channel_nets {vbn vbp pd pdb pdh tail inp inn fold_p fold_n avdd_on cmctl
    vcp vcn sink_p sink_n first_p first_n outp outn vcmfb vcmref
    store_top_p store_top_n store_bot_p store_bot_n vcm ph1 ph2 ph1_b ph2_b}
foreach net $channel_nets {set reach($net) {}}

proc order {net} {
    global channel_nets
    set i [lsearch $channel_nets $net]
    expr {$i < 0 ? 100 : $i}
}

# Rows and Metal4 track phases
#
# Two NMOS rows sit below one routing channel and two PMOS rows above it.
# Each device group drives Metal3 buses, and every bus drops a Metal4
# vertical to its net's trunk in the channel, crossing the other rows.
#
# Tracks sit on a 0.45 um grid; k = x / 0.45 taken modulo 4 gives the phase.
# N1 uses phase 0, N2 phase 2, P1 and P2 phases 1 and 3 swapped on the two
# halves so that each row is its own mirror image. A row may also use its
# neighbour's phase where the row it crosses has no devices.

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
            lappend gates [list [expr {$xs + ($i + 0.5) * $pitch}] $g [expr {$yb + $w + 0.22}]]
        }
        set left [expr {$left + [unit_width $u] + 0.5}]
    }

    # Buses below the devices
    set buses {}
    foreach {x net yd} [concat {*}$stripes] {
        set y [expr {$yb - 0.45 - 0.6 * [lsearch $below $net]}]
        rect m2 [expr {$x - 0.1}] $yd [expr {$x + 0.1}] $y
        via2 $x $y
    }
    set i 0
    foreach net $below {
        set y [expr {$yb - 0.45 - 0.6 * $i}]
        rect m3 [expr {$x0 + 0.05}] [expr {$y - 0.15}] [expr {$x1 - 0.05}] [expr {$y + 0.15}]
        lappend buses $net $y
        incr i
    }

    # Gate buses above
    foreach {x net yg} [concat {*}$gates] {
        set yv [expr {$yg + 0.45}]
        set y [expr {$yv + 0.6 * [lsearch $above $net]}]
        rect m1 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] $yv
        via1 $x $yv
        rect m2 [expr {$x - 0.1}] $yv [expr {$x + 0.1}] $y
        via2 $x $y
    }
    set i 0
    foreach net $above {
        set y [expr {$yg + 0.45 + 0.6 * $i}]
        rect m3 [expr {$x0 + 0.05}] [expr {$y - 0.15}] [expr {$x1 - 0.05}] [expr {$y + 0.15}]
        set buses [linsert $buses 0 $net $y]
        incr i
    }

    # One drop per bus
    foreach {net y} $buses x [lrange [tracks $row $x0 $x1] 0 [expr {[llength $buses] / 2 - 1}]] {
        drop $net $x $y
    }
}

proc height {units} {
    lassign [nets_of $units] below above
    set h 0
    foreach u $units {
        set w [lindex $u 1]
        set h [expr {max($h, $w + 0.67 + 0.6 * ([llength $above] - 1) + 0.2)}]
    }
    return $h
}

# Device lists

set cut {pmos 9 0.13 1 avdd_on pdh avdd}
set tail_p {pmos 3.6 1 1 fold_p vbp avdd_on}
set tail_n {pmos 3.6 1 1 fold_n vbp avdd_on}
set cm_p {pmos 3.6 1 3 fold_p cmctl avdd_on}
set cm_n {pmos 3.6 1 3 fold_n cmctl avdd_on}
set pdummy {pmos 3.6 1 1 avdd avdd avdd}
set A {nmos 5 1 2 fold_p inp tail}
set B {nmos 5 1 2 fold_n inn tail}
set dummy {nmos 5 1 1 vss vss vss}

set rows(N1) [list \
    centre [list {nmos 2 2 10 tail vbn vss}] \
    pair {{nmos 2 2 5 sink_p vbn vss}} {{nmos 2 2 5 sink_n vbn vss}} \
    pair {{nmos 1 8 2 cmctl vcmfb vss}} {{nmos 1 8 1 vcmref vcmref vss}} \
    pair {{nmos 2 2 1 vcp vbn vss}} {{nmos 0.5 4 1 vcn vcn vss}} \
    pair {{nmos 0.5 0.13 1 pdb pd vss}} {{nmos 0.5 0.13 1 pdh pdb vss}}]

set rows(N2) [list \
    centre [list $dummy $A $B $A $B $A $B $A $B $dummy] \
    pair {{nmos 2 1 4 first_p vcn sink_p}} {{nmos 2 1 4 first_n vcn sink_n}} \
    pair {{nmos 2 0.5 2 outp first_p vss}} {{nmos 2 0.5 2 outn first_n vss}} \
    pair {{nmos 0.5 0.13 1 first_p pdh vss} {nmos 0.5 0.13 1 outp pdh vss}} \
         {{nmos 0.5 0.13 1 first_n pdh vss} {nmos 0.5 0.13 1 outn pdh vss}} \
    pair {{nmos 0.5 0.5 1 store_top_p ph2 outp} {nmos 0.5 0.5 1 store_top_p ph1 vcm}} \
         {{nmos 0.5 0.5 1 store_top_n ph2 outn} {nmos 0.5 0.5 1 store_top_n ph1 vcm}} \
    pair {{nmos 0.5 0.5 1 store_bot_p ph2 vcmfb} {nmos 0.5 0.5 1 store_bot_p ph1 vcmref}} \
         {{nmos 0.5 0.5 1 store_bot_n ph2 vcmfb} {nmos 0.5 0.5 1 store_bot_n ph1 vcmref}} \
    pair {{nmos 0.5 0.13 1 vcn pdh vss} {nmos 0.5 0.13 1 vcmfb pdh vss}} \
         {{nmos 0.5 0.13 1 vcmref pdh vss}}]

set rows(P1) [list \
    centre [concat [list $cut $cut] [mirror [list $cut $cut]]] \
    pair [list $pdummy $tail_p $tail_n $tail_n $tail_p] [list $pdummy $tail_n $tail_p $tail_p $tail_n] \
    pair [list $pdummy $cm_p $cm_n] [list $pdummy $cm_n $cm_p] \
    pair {{pmos 2.5 1 4 first_p vcp fold_p}} {{pmos 2.5 1 4 first_n vcp fold_n}} \
    pair {{pmos 3.6 1 22 outp vbp avdd_on}} {{pmos 3.6 1 22 outn vbp avdd_on}}]

set rows(P2) [list \
    pair {{pmos 1 0.13 1 store_top_p ph2_b outp} {pmos 1 0.13 1 store_top_p ph1_b vcm}} \
         {{pmos 1 0.13 1 store_top_n ph2_b outn} {pmos 1 0.13 1 store_top_n ph1_b vcm}} \
    pair {{pmos 1 0.13 1 store_bot_p ph2_b vcmfb} {pmos 1 0.13 1 store_bot_p ph1_b vcmref}} \
         {{pmos 1 0.13 1 store_bot_n ph2_b vcmfb} {pmos 1 0.13 1 store_bot_n ph1_b vcmref}} \
    pair {{pmos 1 0.13 1 pdb pd avdd}} {{pmos 1 0.13 1 pdh pdb avdd}} \
    pair {{pmos 0.5 0.13 1 vcp pdb avdd}} {{pmos 0.5 0.13 1 cmctl pdb avdd}} \
    pair {{pmos 3.6 1 1 vcn vbp avdd_on}} {{pmos 3.6 1 1 vcmref vbp avdd_on}} \
    pair {{pmos 1 5 1 vcp vcp avdd_on}} {{pmos 3.6 1 2 cmctl cmctl avdd_on}}]

# Vertical plan (um)

set half_width 80
set ring_x 75
set vss_y 4.25
set pin_y 6.45

set base(N1) 9.6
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
set base(P2) [expr {$base(P1) + [row_height P1] + 0.5 + 2.4}]
set pring_top [expr {$base(P2) + [row_height P2] + 2.0}]
set top_strap_y $pring_top
set avdd_y $top_strap_y
set cap_y [expr {$pring_top + 2.0}]

# Supply straps on Metal3, both reaching the cell's sides. The upper avdd
# strap is joined to the lower one by wide Metal4 straps at the sides.
rect m3 -$half_width 0 $half_width 2.5
rect m3 -$half_width 3.0 $half_width 5.5
rect m3 -$half_width [expr {$top_strap_y - 1.25}] $half_width [expr {$top_strap_y + 1.25}]
foreach side {-1 1} {
    set x0 [expr {$side * 76.8}]
    set x1 [expr {$side * 78.8}]
    rect m4 $x0 0.2 $x1 [expr {$top_strap_y + 1.05}]
    for {set y 0.5} {$y < 2.1} {set y [expr {$y + 0.5}]} {
        foreach x {77.3 77.8 78.3} {
            rect via3 [expr {$side * $x - 0.1}] [expr {$y - 0.1}] [expr {$side * $x + 0.1}] [expr {$y + 0.1}]
        }
    }
    for {set y [expr {$top_strap_y - 0.75}]} {$y < $top_strap_y + 0.8} {set y [expr {$y + 0.5}]} {
        foreach x {77.3 77.8 78.3} {
            rect via3 [expr {$side * $x - 0.1}] [expr {$y - 0.1}] [expr {$side * $x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

ring psd psc $ring_x $vss_y $nring_top 0.6
rect nwell [expr {-$ring_x - 1.0}] [expr {$pring_bottom - 1.0}] [expr {$ring_x + 1.0}] [expr {$pring_top + 1.0}]
ring nsd nsc $ring_x $pring_bottom $pring_top 1.0

# Ring ties to the straps, clear of the bottom pins
foreach x {-70.2 -50.4 -30.6 -10.8 10.8 30.6 50.4 70.2} {
    via1 $x $vss_y
    via2 $x $vss_y
    via1 $x $pring_top
    via2 $x $pring_top
}

# Device rows. N1 and P2 go first, because the rows next to the channel may
# use their neighbour's track phase only beyond it.
foreach row {N1 N2 P2 P1} {place_row $row}

# Capacitors and Miller resistors on the p half, mirrored on the n half
#
# A top plate leaves its MIM on TopMetal1 and drops through TopVia1 to a
# Metal5 island beside the plate, then through Via4 to Metal4.

set plate_y [expr {$cap_y + 3.0}]
set miller_length 46

proc island {x y} {
    rect m5 [expr {$x - 0.82}] [expr {$y - 1.2}] [expr {$x + 0.82}] [expr {$y + 1.2}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 1.2}] [expr {$x + 0.82}] [expr {$y + 1.2}]
    rect via5 [expr {$x - 0.31}] [expr {$y + 0.1}] [expr {$x + 0.31}] [expr {$y + 0.72}]
    via4 $x [expr {$y - 0.75}]
    return [expr {$y - 0.75}]
}

proc cap {name width x0 y0 {length {}}} {
    if {$length eq ""} {set length $width}
    box [q $x0]um [q $y0]um [q $x0]um [q $y0]um
    magic::gencell sg13g2::cap_cmim $name w $width l $length wmax $width lmax $length
}

# Bottom plate taps drop from the plate's lower margin, top plates through
# an island below the plate
proc small_cap {name side x0 top bottom} {
    global plate_y cap_y pin_floor
    set plate [expr {$side < 0 ? $x0 - 11.2 : $x0}]
    cap $name 10 $plate $plate_y
    set xc [expr {$plate + 5.6}]
    set xi [expr {$xc - 2.0 * $side}]
    set xb [expr {$xc + 2.0 * $side}]
    set xi [freeone $xi $pin_floor $plate_y [expr {$side < 0 ? 1 : -1}]]
    set xb [freeone $xb $pin_floor $plate_y [expr {$side < 0 ? -1 : 1}]]
    set yi [expr {$cap_y + 1.2}]
    rect m6 [expr {$xi - 0.82}] $yi [expr {$xi + 0.82}] [expr {$plate_y + 2.5}]
    drop_up $top $xi [island $xi $yi]
    via4 $xb [expr {$plate_y + 0.3}]
    drop_up $bottom $xb [expr {$plate_y + 0.3}]
}

# A drop from above the PMOS rows to a channel trunk
proc drop_up {net x y} {
    global trunk_y reach
    vertical $x $y $trunk_y($net)
    via3 $x $trunk_y($net)
    lappend reach($net) $x
}

set pin_floor [expr {$channel_y - 0.5}]

foreach side {-1 1} sfx {p n} {
    # Miller capacitor, taller than wide so that the cell keeps its width
    set plate [expr {$side < 0 ? -39.8 : 4.6}]
    cap cc_$sfx 34 $plate $plate_y $miller_length
    set xb [freeone [expr {$side * 30.0}] $pin_floor $plate_y $side]
    via4 $xb [expr {$plate_y + 0.3}]
    drop_up out$sfx $xb [expr {$plate_y + 0.3}]

    # Zero-cancelling resistor beside it, joined to the top plate at its top end
    set xr [expr {$side * 44.5}]
    box [q [expr {$xr - 0.5}]]um [q $cap_y]um [q [expr {$xr - 0.5}]]um [q $cap_y]um
    magic::gencell sg13g2::rppd rz_$sfx w 1 l 18 bar 0 guard 0

    # Magic's GDS output leaves out the EXTBlock layer that marks an rppd
    # body. It is added as a mask hint on the generated cell, 0.18 um around
    # the poly.
    load [instance list celldef rz_$sfx]
    property MASKHINTS_EXTBLOCK "-0.68 -9.61 0.68 9.61"
    load ota
    set ylow [expr {$cap_y + 0.19}]
    set yhigh [expr {$cap_y + 18.67}]
    via2 $xr $yhigh
    via3 $xr [expr {$yhigh + 0.45}]
    rect m3 [expr {$xr - 0.15}] $yhigh [expr {$xr + 0.15}] [expr {$yhigh + 0.45}]
    set xi [expr {$side * 42.08}]
    rect m6 $xi $yhigh [expr {$side * 37.0}] [expr {$yhigh + 1.64}]
    set yv [island $xi [expr {$yhigh + 1.2}]]
    rect m4 $xr [expr {$yhigh + 0.35}] $xi [expr {$yhigh + 0.55}]
    rect m4 [expr {$xi - 0.1}] [expr {$yhigh + 0.35}] [expr {$xi + 0.1}] $yv

    # Resistor's lower end to first_p or first_n
    via2 $xr $ylow
    set xf [freeone [expr {$xr - 1.0 * $side}] $pin_floor $ylow [expr {-$side}]]
    rect m3 $xr [expr {$ylow - 0.15}] $xf [expr {$ylow + 0.15}]
    via3 $xf $ylow
    drop_up first_$sfx $xf $ylow

    # Feedback and storage capacitors of the switched-capacitor CMFB
    small_cap cf_$sfx $side [expr {$side * 47.0}] out$sfx vcmfb
    small_cap cs_$sfx $side [expr {$side * 59.6}] store_top_$sfx store_bot_$sfx
}

set cell_top [expr {$plate_y + $miller_length + 1.2 + 1.0}]

# Pins

set port_index 0

# The vss label keeps to the strap's lower band, clear of the vias on it
pin avdd m3 inout power -$half_width 0 $half_width 2.5
pin vss m3 inout ground -$half_width 3.0 $half_width 3.5

# Bias and clock pins on Metal2 below the supply straps, rising on Metal4
foreach {net x} {pd -61.2 vbn -63.0 vbp -64.8 vcm -66.6 ph1 61.2 ph1_b 63.0 ph2 64.8 ph2_b 66.6} {
    set x [freeone $x $pin_y $trunk_y($net) [expr {$x < 0 ? -1 : 1}]]
    pin $net m2 input signal [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$pin_y + 0.15}]
    rect m3 [expr {$x - 0.2}] [expr {$pin_y - 0.2}] [expr {$x + 0.2}] [expr {$pin_y + 0.2}]
    via2 $x $pin_y
    via3 $x $pin_y
    vertical $x $pin_y $trunk_y($net)
    via3 $x $trunk_y($net)
    lappend reach($net) $x
}

# Signal pins on Metal3 at the top edge, falling on Metal4
foreach {net x} {inp -2.7 inn 2.7 outp -0.9 outn 0.9} {
    set step [expr {$x < 0 ? -1 : 1}]
    set x [freeone $x $trunk_y($net) $cell_top $step]
    via3 $x [expr {$cell_top - 0.6}]
    vertical $x [expr {$cell_top - 0.6}] $trunk_y($net)
    via3 $x $trunk_y($net)
    lappend reach($net) $x
    pin $net m3 [expr {[string match out* $net] ? "output" : "input"}] signal [expr {$x - 0.15}] [expr {$cell_top - 0.75}] [expr {$x + 0.15}] $cell_top
}

# Channel trunks
foreach net $channel_nets {
    set xs [lsort -real $reach($net)]
    if {[llength $xs] < 2} {error "net $net reaches the channel only once"}
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$trunk_y($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$trunk_y($net) + 0.15}]
}

select top cell
