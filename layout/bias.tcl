# DEMICA bias, a beta multiplier with its start-up branch, drawn from the kit's device generators

# A saved bias.mag in the working folder would be loaded under the new
# drawing, so the cell is emptied first.
load bias
snap internal
box -1000um -1000um 1000um 1000um
select area
delete

source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# More geometry

# Plan (um)
#
# From the bottom: the NMOS drain and source tracks, the NMOS row over its
# substrate tap strip, the NMOS gate tracks, the PMOS drain and source tracks,
# the PMOS row over its well tap strip, the PMOS gate tracks, and on top the
# reference resistor between two dummies. Nets that meet in more than one
# channel are joined by Metal4 links right of the rows.

set left 2.0
set pitch 0.6

set channel(nmos_sd) {vss source vbn vbp kick pdb pdh}
set channel(nmos_gate) {pd pdb pdh vbn kick vss}
set channel(pmos_sd) {pdb pdh avdd_on vbp vbn kick avdd}
set channel(pmos_gate) {pd pdb pdh vbp avdd vss}

set base(nmos_sd) 0.5
set y_ptap 5.0
set yb(nmos) 6.0
set base(nmos_gate) 9.2
set base(pmos_sd) [expr {$base(nmos_gate) + $pitch * [llength $channel(nmos_gate)]}]
set y_ntap [expr {$base(pmos_sd) + $pitch * [llength $channel(pmos_sd)] + 0.3}]
set yb(pmos) [expr {$y_ntap + 1.3}]
set base(pmos_gate) [expr {$yb(pmos) + 3.6 + 1.2}]
set y_resistor [expr {$base(pmos_gate) + $pitch * [llength $channel(pmos_gate)] + 0.8}]

foreach name [array names channel] {
    set i 0
    foreach net $channel($name) {
        set track_y($name,$net) [expr {$base($name) + $pitch * $i}]
        set reach($name,$net) {}
        incr i
    }
}

# Rows, left to right. A unit is {type w l nf drain gate source}, w per
# finger, with the drain on the even stripes.
#
# The NMOS mirror is common centroid, MN2's eight fingers in four pairs
# around MN1's two, with a dummy at each end. The PMOS mirror interdigitates
# MP3 and MP4 as A B B A between dummies.

set mn2 {nmos 2 2 2 vbp vbn source}
set ndummy {nmos 2 2 1 vss vss vss}
set rows(nmos) [list \
    {nmos 0.5 0.13 1 pdb pd vss} \
    {nmos 0.5 0.13 1 pdh pdb vss} \
    {nmos 0.5 0.13 1 vbn pdh vss} \
    {nmos 0.5 0.13 1 kick pdh vss} \
    {nmos 1 0.5 1 vbp kick vbn} \
    {nmos 2 2 1 kick vbn vss} \
    $ndummy $mn2 $mn2 {nmos 2 2 2 vbn vbn vss} $mn2 $mn2 $ndummy]

set pdummy {pmos 3.6 1 1 avdd avdd avdd}
set rows(pmos) [list \
    {pmos 1 0.13 1 pdb pd avdd} \
    {pmos 1 0.13 1 pdh pdb avdd} \
    {pmos 0.5 0.13 1 vbp pdb avdd} \
    {pmos 2 0.13 1 avdd_on pdh avdd} \
    {pmos 0.5 16 1 kick pdh avdd_on} \
    $pdummy {pmos 3.6 1 1 vbp vbp avdd_on} {pmos 3.6 1 1 vbn vbp avdd_on} \
    {pmos 3.6 1 1 avdd_on vbp vbn} {pmos 3.6 1 1 avdd_on vbp vbp} $pdummy]

set count 0
foreach type {nmos pmos} {
    set x $left
    set sd ${type}_sd
    set gate ${type}_gate
    foreach unit $rows($type) {
        lassign $unit type w l nf drain gate_net source
        lassign [mos $type device[incr count] $x $yb($type) $w $l $nf] stripes yg
        set i 0
        foreach xs $stripes {
            set net [expr {$i % 2 ? $source : $drain}]
            stub $xs [expr {$yb($type) + $w / 2.0}] $track_y($sd,$net)
            lappend reach($sd,$net) $xs
            incr i
        }
        set xg [gate_up $stripes $yg $track_y($gate,$gate_net)]
        lappend reach($gate,$gate_net) $xg
        set x [expr {$x + $nf * ($l + 0.38) + 0.3 + ($type eq "pmos" ? 0.62 : 0) + 0.5}]
    }
    set row_end($type) [expr {$x - 0.5}]
}
set right [expr {max($row_end(nmos), $row_end(pmos))}]

# Tap strips under each row, tied at the left end to the row's supply track
proc strip {diff cont y x0 x1} {
    rect $diff $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    rect $cont [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}
strip psd psc $y_ptap 0.5 [expr {$right + 0.5}]
via1 1.0 $y_ptap
stub 1.0 $y_ptap $track_y(nmos_sd,vss)
lappend reach(nmos_sd,vss) 1.0
strip nsd nsc $y_ntap 0.5 [expr {$right + 0.5}]
via1 1.0 $y_ntap
stub 1.0 $y_ntap $track_y(pmos_sd,avdd)
lappend reach(pmos_sd,avdd) 1.0
rect nwell 0 [expr {$y_ntap - 1.0}] [expr {$right + 1.0}] [expr {$yb(pmos) + 4.6}]

# Reference resistor, lying across the top between two dummies
set resistor_length 40.86
set x_resistor $left
set i 0
foreach name {resistor_dummy_low resistor resistor_dummy_high} {
    set y [expr {$y_resistor + 1.5 * $i}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l 40 bar 0 guard 0
    select cell $name
    rotate 90
    move to [q $x_resistor]um [q $y]um
    select clear
    set bar_y($name) [expr {$y + 0.25}]
    incr i
}
foreach name {resistor_dummy_low resistor_dummy_high} {
    rect m2 $x_resistor [expr {$bar_y($name) - 0.18}] [expr {$x_resistor + $resistor_length}] [expr {$bar_y($name) + 0.18}]
}
set x_vss_end [expr {$x_resistor + 0.19}]
rect m2 [expr {$x_vss_end - 0.1}] $bar_y(resistor_dummy_low) [expr {$x_vss_end + 0.1}] $bar_y(resistor_dummy_high)
stub $x_vss_end $bar_y(resistor_dummy_low) $track_y(pmos_gate,vss)
lappend reach(pmos_gate,vss) $x_vss_end

# Links right of the rows. The resistor's source end joins the link of its
# net through a Metal3 stub.
set x_link [expr {$right + 1.5}]
set x_source_end [expr {$x_resistor + $resistor_length - 0.19}]
via2 $x_source_end $bar_y(resistor)
rect m2 [expr {$x_source_end - 0.6}] [expr {$bar_y(resistor) - 0.18}] [expr {$x_source_end + 0.18}] [expr {$bar_y(resistor) + 0.18}]
foreach net {vss source vbn vbp kick pdb pdh pd avdd} {
    set ys {}
    foreach name [array names channel] {
        if {[info exists track_y($name,$net)] && [llength $reach($name,$net)]} {
            lappend reach($name,$net) $x_link
            lappend ys $track_y($name,$net)
            via3 $x_link $track_y($name,$net)
        }
    }
    if {$net eq "source"} {
        track $bar_y(resistor) $x_source_end $x_link
        via3 $x_link $bar_y(resistor)
        lappend ys $bar_y(resistor)
    }
    rect m4 [expr {$x_link - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x_link + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    set x_link [expr {$x_link + $pitch}]
}
set cell_right [expr {$x_link + 0.5}]

# Ports reach the left edge on their tracks
foreach {name net} {nmos_sd vss nmos_sd vbn nmos_sd vbp nmos_gate pd pmos_sd avdd} {
    lappend reach($name,$net) 0
}
foreach key [array names reach] {
    if {[llength $reach($key)] > 1} {
        track $track_y($key) [tcl::mathfunc::min {*}$reach($key)] [tcl::mathfunc::max {*}$reach($key)]
    }
}

# Magic's GDS output leaves out the EXTBlock of an rppd body, and the pSD after
# the first GDS written in a session. Both are kept as mask hints on each
# resistor cell, 0.18 um around its poly.
foreach name {resistor_dummy_low resistor resistor_dummy_high} {
    load [instance list celldef $name]
    property MASKHINTS_EXTBLOCK "-0.43 -20.61 0.43 20.61"
    property MASKHINTS_PSD "-0.43 -20.61 0.43 20.61"
    load bias
}

# Pins on Metal3 at the left edge, in the schematic's order

set port_index 0
proc pin {name y} {
    global port_index
    box 0um [q [expr {$y - 0.15}]]um 0.4um [q [expr {$y + 0.15}]]um
    label $name c m3
    port make [incr port_index]
}

pin avdd $track_y(pmos_sd,avdd)
pin vss $track_y(nmos_sd,vss)
pin pd $track_y(nmos_gate,pd)
pin vbn $track_y(nmos_sd,vbn)
pin vbp $track_y(nmos_sd,vbp)

select top cell
