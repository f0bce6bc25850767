# Geometry shared by the layout scripts, on the 0.005 um grid

proc q {v} {
    format %.3f [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

# Cuts are 0.2 um squares. The lower metal runs vertically, the upper one
# horizontally, except on via3 where Metal4 is the vertical layer.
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

# Metal4 verticals, each checked against those drawn before

set verticals {}

proc vertical {x y0 y1} {
    global verticals
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    set lo [expr {$y0 - 0.15}]
    set hi [expr {$y1 + 0.15}]
    if {$hi - $lo < 0.8} {set hi [expr {$lo + 0.8}]}
    foreach v $verticals {
        lassign $v vx vlo vhi
        if {abs($vx - $x) < 0.44 && $lo < $vhi + 0.3 && $vlo < $hi + 0.3} {
            error "Metal4 verticals collide at x = $x"
        }
    }
    lappend verticals [list $x $lo $hi]
    rect m4 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
}

proc free {x y0 y1} {
    global verticals
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    foreach v $verticals {
        lassign $v vx vlo vhi
        if {abs($vx - $x) < 0.44 && $y0 - 0.15 < $vhi + 0.3 && $vlo < $y1 + 0.45} {
            return 0
        }
    }
    return 1
}

# Nearest free x on the 0.45 um grid, searched in one direction
proc freeone {x y0 y1 step} {
    set k [expr {round($x / 0.45)}]
    while {1} {
        set xt [expr {$k * 0.45}]
        if {[free $xt $y0 $y1]} {return $xt}
        incr k $step
    }
}
