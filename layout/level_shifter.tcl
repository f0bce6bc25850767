# DEMICA PD level shifter, drawn from the kit's device generators

load level_shifter
snap internal
box -100um -100um 100um 100um
select area
delete

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# Rows, rails and net buses
#
# NMOS diffusions start at y = 0 with their gate contacts on top, PMOS
# diffusions at pmos_y with theirs below, so every gate meets the channel
# between the rows. Sources reach their rail on Metal1, drains cross it on
# Metal2 to a Metal3 bus of their net beyond it, and one Metal4 riser at the
# right end joins each net's bus, channel track and bus on the other side.

set pmos_y 5.6
set vss_y -1.0
set supply_y 7.3
set track_y {pd 2.4 pd_b 3.0 shifted 3.6 shifted_b 4.2}
set nbus_y {pd_b -1.9 shifted -2.5 shifted_b -3.1 pd_avdd -3.7}
set pbus_y {pd_b 8.3 shifted 8.9 shifted_b 9.5 pd_avdd 10.1}
set riser_x {pd_b 14.4 shifted 15.0 shifted_b 15.6 pd_avdd 16.2}

foreach net [dict keys $track_y] {set reach(track,$net) {}}
foreach net [dict keys $nbus_y] {set reach(n,$net) {}; set reach(p,$net) {}}

set gate_x {}

# One single-finger device at lower-left x, left stripe drain, right stripe source.
# Each stripe is lengthened beyond its diffusion, since a narrow device's own
# Metal1 and Metal2 stripes are under the minimum area.
proc device {name type w l x drain gate source} {
    global pmos_y vss_y supply_y track_y nbus_y pbus_y reach gate_x
    set uw [expr {$l + 0.68 + ($type eq "pmos" ? 0.62 : 0)}]
    set xc [expr {$x + $uw / 2.0}]
    set half [expr {($l + 0.38) / 2.0}]
    set xd [expr {$xc - $half}]
    set xs [expr {$xc + $half}]

    if {$type eq "nmos"} {
        box [q $x]um [q -0.18]um [q $x]um [q -0.18]um
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 topc 1 botc 0 viagate 0
        rect m1 [expr {$xs - 0.1}] $vss_y [expr {$xs + 0.1}] 0.1
        rect m2 [expr {$xs - 0.1}] -0.5 [expr {$xs + 0.1}] 0.1
        rect m1 [expr {$xd - 0.1}] -0.3 [expr {$xd + 0.1}] 0.1
        set yb [dict get $nbus_y $drain]
        rect m2 [expr {$xd - 0.1}] $yb [expr {$xd + 0.1}] 0.1
        via2 $xd $yb
        lappend reach(n,$drain) $xd
        set yv [expr {$w + 0.75}]
        rect m1 [expr {$xc - 0.1}] [expr {$w + 0.14}] [expr {$xc + 0.1}] $yv
    } else {
        box [q $x]um [q [expr {$pmos_y - 0.37}]]um [q $x]um [q [expr {$pmos_y - 0.37}]]um
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 topc 0 botc 1 viagate 0
        set top [expr {$pmos_y + $w}]
        rect m1 [expr {$xs - 0.1}] [expr {$top - 0.1}] [expr {$xs + 0.1}] $supply_y
        rect m2 [expr {$xs - 0.1}] [expr {$top - 0.1}] [expr {$xs + 0.1}] [expr {$top + 0.5}]
        if {$w < 0.7} {rect m1 [expr {$xd - 0.1}] [expr {$top - 0.1}] [expr {$xd + 0.1}] [expr {$top + 0.3}]}
        set yb [dict get $pbus_y $drain]
        rect m2 [expr {$xd - 0.1}] [expr {$top - 0.1}] [expr {$xd + 0.1}] $yb
        via2 $xd $yb
        lappend reach(p,$drain) $xd
        set yv [expr {$pmos_y - 0.75}]
        rect m1 [expr {$xc - 0.1}] $yv [expr {$xc + 0.1}] [expr {$pmos_y - 0.14}]
    }

    # Gate to its channel track
    set yt [dict get $track_y $gate]
    via1 $xc $yv
    rect m2 [expr {$xc - 0.1}] $yv [expr {$xc + 0.1}] $yt
    via2 $xc $yt
    lappend reach(track,$gate) $xc
    foreach other $gate_x {
        if {abs($other - $xc) < 0.8} {error "gate risers of $name collide"}
    }
    lappend gate_x $xc
}

# DVDD inverter
device mdn nmos 0.3 0.13 0.0 pd_b pd vss
device mdp pmos 0.6 0.13 0.6 pd_b pd dvdd

# Cross-coupled pair on AVDD with its keeper, then the output inverter
device mnl nmos 1 0.13 3.0 shifted pd_b vss
device mk nmos 0.3 1 5.0 shifted_b shifted vss
device mnh nmos 1 0.13 8.0 shifted_b pd vss
device mon nmos 0.5 0.13 10.4 pd_avdd shifted_b vss
device mph pmos 0.3 0.5 6.0 shifted shifted_b avdd
device mpl pmos 0.3 0.5 8.8 shifted_b shifted avdd
device mop pmos 1 0.13 11.6 pd_avdd shifted_b avdd

# Rails. The DVDD and AVDD wells stay 3 um apart, beyond the spacing the
# kit asks of wells on different nets.
set right 17.0
rect psd -1.2 [expr {$vss_y - 0.3}] $right [expr {$vss_y + 0.3}]
rect psc -0.7 [expr {$vss_y - 0.15}] [expr {$right - 0.5}] [expr {$vss_y + 0.15}]
rect m1 -1.2 [expr {$vss_y - 0.3}] $right [expr {$vss_y + 0.3}]

proc well {x0 x1} {
    global pmos_y supply_y
    rect nwell $x0 [expr {$pmos_y - 0.7}] $x1 [expr {$supply_y + 1.0}]
    rect nsd [expr {$x0 + 0.3}] [expr {$supply_y - 0.3}] [expr {$x1 - 0.3}] [expr {$supply_y + 0.3}]
    rect nsc [expr {$x0 + 0.8}] [expr {$supply_y - 0.15}] [expr {$x1 - 0.8}] [expr {$supply_y + 0.15}]
    rect m1 [expr {$x0 + 0.3}] [expr {$supply_y - 0.3}] [expr {$x1 - 0.3}] [expr {$supply_y + 0.3}]
}
well -1.2 2.6
well 5.6 13.6

# Buses, tracks and risers
foreach net [dict keys $riser_x] {
    set xr [dict get $riser_x $net]
    set ys {}
    foreach side {n p} ydict [list $nbus_y $pbus_y] {
        set y [dict get $ydict $net]
        set xs [lsort -real [concat $reach($side,$net) $xr]]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}]
        via3 $xr $y
        lappend ys $y
    }
    if {[dict exists $track_y $net]} {
        set y [dict get $track_y $net]
        set xs [lsort -real $reach(track,$net)]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}]
        via3 $xr $y
    }
    rect m4 [expr {$xr - 0.1}] [lindex $ys 0] [expr {$xr + 0.1}] [lindex $ys 1]
}
set y [dict get $track_y pd]
set xs [lsort -real $reach(track,pd)]
rect m3 -1.2 [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]

# Pins

set port_index 0
proc pin {name layer class use x0 y0 x1 y1} {
    global port_index
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    label $name c $layer
    port make [incr port_index]
    port class $class
    port use $use
}

pin avdd m1 inout power 6.0 [expr {$supply_y - 0.3}] 13.2 [expr {$supply_y + 0.3}]
pin dvdd m1 inout power -0.8 [expr {$supply_y - 0.3}] 2.2 [expr {$supply_y + 0.3}]
pin vss m1 inout ground -1.2 [expr {$vss_y - 0.3}] $right [expr {$vss_y + 0.3}]
pin pd m3 input signal -1.2 [expr {$y - 0.15}] -0.6 [expr {$y + 0.15}]
set y [dict get $nbus_y pd_avdd]
rect m3 [dict get $riser_x pd_avdd] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
pin pd_avdd m3 output signal [expr {$right - 0.6}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]

select clear
box 0 0 0 0
