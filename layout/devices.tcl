# Device and wiring helpers of the bias and the ladder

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
