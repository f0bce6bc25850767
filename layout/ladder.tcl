# DEMICA reference ladder, drawn from the kit's device generators

# A saved ladder.mag in the working folder would be loaded under the new
# drawing, so the cell is emptied first.
load ladder
snap internal
box -1000um -1000um 1000um 1000um
select area
delete

source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# More geometry

# Metal5 island beside a MIM, reached by the top plate's TopMetal1, with a
# Via4 at its lower end
proc island {x y} {
    rect m5 [expr {$x - 0.82}] [expr {$y - 1.2}] [expr {$x + 0.82}] [expr {$y + 1.2}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 1.2}] [expr {$x + 0.82}] [expr {$y + 1.2}]
    rect via5 [expr {$x - 0.31}] [expr {$y + 0.1}] [expr {$x + 0.31}] [expr {$y + 0.72}]
    via4 $x [expr {$y - 0.75}]
    return [expr {$y - 0.75}]
}

# Plan (um)
#
# The two tap capacitors stand at the sides, and the column between them
# holds the resistor row on top and the PD switch at its foot.

set cap_size 41.2
set cell_width [expr {2 * $cap_size + 25.6}]
set row_x 44.5
set row_y 12.5
set pitch 2.0
set unit_length 19

set y_vss 0.3
set y_avdd 1.6
set y_pd_b_low 2.2
set y_vrefn 2.8
set y_bottom 3.4
set y_pd_b 10.2
set y_pd 10.8
set y_low [expr {$row_y + 0.19}]
set y_high [expr {$row_y + $unit_length + 0.67}]

# Supply strap on Metal3 along the bottom, under both capacitors' plate margins
rect m3 0 0.05 $cell_width 0.55

# Resistor row: a dummy, R1 to R8 from vrefp down, a dummy. Neighbours are
# joined at alternate ends, so R1 starts and R8 ends at the bottom and both
# taps sit on top, three units in from either end.
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$row_x + $i * $pitch}]
    set xc($i) [expr {$x + 0.5}]
    box [q $x]um [q $row_y]um [q $x]um [q $row_y]um
    magic::gencell sg13g2::rppd unit_$i w 1 l $unit_length bar 0 guard 0
}

proc join_ends {a b y} {
    global xc
    rect m2 [expr {$xc($a) - 0.43}] [expr {$y - 0.185}] [expr {$xc($b) + 0.43}] [expr {$y + 0.185}]
}
foreach {a b} {1 2 3 4 5 6 7 8} {join_ends $a $b $y_high}
foreach {a b} {2 3 4 5 6 7} {join_ends $a $b $y_low}

# Dummies with both ends on vss
foreach i {0 9} {
    rect m2 [expr {$xc($i) - 0.3}] [expr {$y_low - 0.185}] [expr {$xc($i) + 0.3}] [expr {$y_high + 0.185}]
    stub $xc($i) $y_low $y_vss
}

# vrefp from R1's lower end to the left edge
via2 $xc(1) $y_low
track $y_low 0 $xc(1)

# Taps on top, tap_hi to the left capacitor and tap_lo to the right one
set x_tap_hi [expr {($xc(3) + $xc(4)) / 2.0}]
set x_tap_lo [expr {($xc(5) + $xc(6)) / 2.0}]
via2 $x_tap_hi $y_high
via2 $x_tap_lo $y_high
set island_hi [expr {$cap_size + 1.2}]
set island_lo [expr {$cell_width - $cap_size - 1.2}]
track $y_high 0 $x_tap_hi
track $y_high $x_tap_lo $cell_width

# Tap capacitors, top plate on the tap and bottom plate on vss
foreach name {tap_hi_cap tap_lo_cap} x0 [list 0 [expr {$cell_width - $cap_size}]] \
        xi [list $island_hi $island_lo] side {1 -1} {
    box [q $x0]um 0um [q $x0]um 0um
    magic::gencell sg13g2::cap_cmim $name w 40 l 40 wmax 40 lmax 40
    set yi [expr {$y_high + 2.0}]
    set yv [island $xi $yi]
    rect m4 [expr {$xi - 0.1}] $y_high [expr {$xi + 0.1}] $yv
    via3 $xi $y_high
    set xplate [expr {$side > 0 ? $x0 + $cap_size - 3.0 : $x0 + 3.0}]
    rect m6 $xplate [expr {$yi - 1.2}] [expr {$xi - 0.82 * $side}] [expr {$yi + 1.2}]

    # Bottom plate taps in the plate's lower margin
    for {set x [expr {$x0 + 3.0}]} {$x < $x0 + $cap_size - 2.5} {set x [expr {$x + 4.0}]} {
        via4 $x $y_vss
        rect m4 $x [expr {$y_vss - 0.15}] [expr {$x + 0.6}] [expr {$y_vss + 0.15}]
        via3 [expr {$x + 0.6}] $y_vss
    }
}

# PD switch at the foot: M3 between R8 and vrefn, its gate driven by the
# inverter M1 and M2 from pd

set yb 4.0
lassign [mos nmos switch [expr {$row_x + 2.0}] $yb 5 0.13 2] switch_stripes switch_gate
lassign [mos nmos pd_inverter_n [expr {$row_x + 4.5}] $yb 0.3 0.13 1] inverter_n inverter_gate_n
lassign [mos pmos pd_inverter_p [expr {$row_x + 9.5}] $yb 0.6 0.13 1] inverter_p inverter_gate_p

foreach x $switch_stripes net {bottom vrefn bottom} {
    stub $x [expr {$yb + 2.5}] [set y_$net]
}
set x_switch_gate [gate_up $switch_stripes $switch_gate $y_pd_b]
stub [lindex $inverter_n 0] [expr {$yb + 0.15}] $y_pd_b_low
stub [lindex $inverter_n 1] [expr {$yb + 0.15}] $y_vss
set x_gate_n [gate_up $inverter_n $inverter_gate_n $y_pd]
stub [lindex $inverter_p 0] [expr {$yb + 0.3}] $y_pd_b_low
stub [lindex $inverter_p 1] [expr {$yb + 0.3}] $y_avdd
set x_gate_p [gate_up $inverter_p $inverter_gate_p $y_pd]

# Substrate tap beside the NMOS, well tap and n-well around the PMOS
set x_ptap [expr {$row_x + 6.5}]
tap psd psc $x_ptap [expr {$yb + 0.5}]
stub $x_ptap [expr {$yb + 0.5}] $y_vss
set x_ntap [expr {$row_x + 12.0}]
tap nsd nsc $x_ntap [expr {$yb + 0.5}]
stub $x_ntap [expr {$yb + 0.5}] $y_avdd
rect nwell [expr {$row_x + 8.9}] [expr {$yb - 1.0}] [expr {$row_x + 13.0}] [expr {$yb + 2.0}]

# R8's lower end down to the switch
stub $xc(8) $y_low $y_bottom
track $y_bottom [lindex $switch_stripes 0] $xc(8)

# pd_b from the inverter up to the switch gate on Metal4
set x_link [expr {$row_x + 14.0}]
via3 $x_link $y_pd_b_low
via3 $x_link $y_pd_b
rect m4 [expr {$x_link - 0.1}] $y_pd_b_low [expr {$x_link + 0.1}] $y_pd_b
track $y_pd_b_low [lindex $inverter_n 0] $x_link
track $y_pd_b $x_switch_gate $x_link

# Tracks to the left edge
track $y_vrefn 0 [lindex $switch_stripes 1]
track $y_avdd 0 $x_ntap
track $y_pd 0 $x_gate_p

# Magic's GDS output leaves out the EXTBlock of an rppd body, and the pSD after
# the first GDS written in a session. Both are kept as mask hints on each
# resistor cell, 0.18 um around its poly.
foreach i {0 1 2 3 4 5 6 7 8 9} {
    load [instance list celldef unit_$i]
    property MASKHINTS_EXTBLOCK "-0.68 -10.11 0.68 10.11"
    property MASKHINTS_PSD "-0.68 -10.11 0.68 10.11"
    load ladder
}

# Pins on Metal3, in the schematic's order

set port_index 0
proc pin {name x0 y x1} {
    global port_index
    box [q $x0]um [q [expr {$y - 0.15}]]um [q $x1]um [q [expr {$y + 0.15}]]um
    label $name c m3
    port make [incr port_index]
}

pin avdd 0 $y_avdd 0.4
pin vss 0 $y_vss 0.4
pin pd 0 $y_pd 0.4
pin vrefp 0 $y_low 0.4
pin vrefn 0 $y_vrefn 0.4
pin tap_hi 0 $y_high 0.4
pin tap_lo [expr {$cell_width - 0.4}] $y_high $cell_width

select top cell
