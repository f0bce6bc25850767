# DEMICA bias, a beta multiplier with its start-up branch, drawn from the kit's device generators

# A saved bias.mag in the working folder would be loaded under the new
# drawing, so the cell is emptied first.
load bias
snap internal
box -1000um -1000um 1000um 1000um
select area
delete

# Geometry helpers

proc q {v} {
    format %.3f [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 track from x0 to x1 at y
proc track {y x0 x1} {
    rect m3 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

# Metal2 from a point down or up to a Metal3 track
proc stub {x y ytrack} {
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    via2 $x $ytrack
}

# A MOS with its box corner at left, diffusion from yb up, gate contacts on
# top. Returns the stripe x list (even index drain) and the gate contact y.
proc mos {type name left yb w l nf} {
    set foot [expr {$type eq "pmos" ? 0.31 : 0.185}]
    box [q $left]um [q [expr {$yb - $foot}]]um [q $left]um [q [expr {$yb - $foot}]]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf topc 1 botc 0 viagate 0
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3 + ($type eq "pmos" ? 0.62 : 0)}]
    set xs [expr {$left + $width / 2.0 - $nf * $pitch / 2.0}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {lappend stripes [expr {$xs + $i * $pitch}]}

    # A narrow device's stripes are too short for the Metal1 area rule, so
    # they are lengthened below the diffusion.
    if {$w < 0.5} {
        foreach x $stripes {
            rect m1 [expr {$x - 0.1}] [expr {$yb - 0.3}] [expr {$x + 0.1}] [expr {$yb + $w / 2.0}]
        }
    }
    list $stripes [expr {$yb + $w + 0.22}]
}

# Gate contacts joined on Metal1, then one Metal2 riser from the middle
proc gate_up {stripes yg ytrack} {
    set x0 [expr {[lindex $stripes 0] + ([lindex $stripes 1] - [lindex $stripes 0]) / 2.0}]
    set x1 [expr {[lindex $stripes end] - ([lindex $stripes 1] - [lindex $stripes 0]) / 2.0}]
    if {[llength $stripes] > 2} {
        rect m1 [expr {$x0 - 0.1}] [expr {$yg - 0.1}] [expr {$x1 + 0.1}] [expr {$yg + 0.1}]
    }
    set xm [expr {($x0 + $x1) / 2.0}]
    rect m1 [expr {$xm - 0.1}] $yg [expr {$xm + 0.1}] [expr {$yg + 0.45}]
    via1 $xm [expr {$yg + 0.45}]
    stub $xm [expr {$yg + 0.45}] $ytrack
    return $xm
}

# Substrate or well tap, 1 um square, carried to Metal2
proc tap {diff cont x y} {
    rect $diff [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect $cont [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via1 $x $y
}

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
