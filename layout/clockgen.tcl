# DEMICA clock generator, drawn from the kit's device generators

# A saved clockgen.mag in the working folder would be loaded under the new
# drawing, so the cell is emptied first.
load clockgen
snap internal
box -1000um -1000um 1000um 1000um
select area
delete

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# More geometry

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Device lists
#
# A gate adds its NMOS and PMOS, each {w l drain gate source}, to the two
# rows. Series inputs are listed from the output down to the supply.

set gates {}

proc gate {nmos pmos} {
    global gates
    lappend gates [list $nmos $pmos]
}

proc inv {out in wp wn {l 0.13}} {
    gate [list [list $wn $l $out $in vss]] [list [list $wp $l $out $in dvdd]]
}

proc nand2 {out a b wp wn} {
    set mid ${out}_n1
    gate [list [list $wn 0.13 $out $a $mid] [list $wn 0.13 $mid $b vss]] \
        [list [list $wp 0.13 $out $a dvdd] [list $wp 0.13 $out $b dvdd]]
}

proc nand3 {out a b c wp wn n1 n2} {
    gate [list [list $wn 0.13 $out $a $n1] [list $wn 0.13 $n1 $b $n2] [list $wn 0.13 $n2 $c vss]] \
        [list [list $wp 0.13 $out $a dvdd] [list $wp 0.13 $out $b dvdd] [list $wp 0.13 $out $c dvdd]]
}

proc nor2 {out a b mid} {
    gate [list [list 0.5 0.13 $out $a vss] [list 0.5 0.13 $out $b vss]] \
        [list [list 1 0.13 $out $a $mid] [list 1 0.13 $mid $b dvdd]]
}

# not (a1 a2 + b1 b2), the drivers of the bottom-plate output lines
proc aoi22 {out a1 a2 b1 b2 pmid na nb} {
    gate [list [list 1.5 0.13 $out $a1 $na] [list 1.5 0.13 $na $a2 vss] \
              [list 1.5 0.13 $out $b1 $nb] [list 1.5 0.13 $nb $b2 vss]] \
        [list [list 3 0.13 $pmid $a2 dvdd] [list 3 0.13 $pmid $a1 dvdd] \
              [list 3 0.13 $out $b2 $pmid] [list 3 0.13 $out $b1 $pmid]]
}

# not (c1 c2 or pd), the blank gates
proc blank {out c1 c2 p n} {
    gate [list [list 3 0.13 $out $c1 $n] [list 3 0.13 $n $c2 vss] [list 1 0.13 $out pd vss]] \
        [list [list 4 0.13 $p $c1 dvdd] [list 4 0.13 $p $c2 dvdd] [list 4 0.13 $out pd $p]]
}

# Transparent while hold_open is high, keeping its output otherwise
proc latch {in name} {
    set store ${name}_store
    set held ${name}_held
    gate [list [list 0.5 0.13 $store hold_open $in]] [list [list 1 0.13 $store hold_open_b $in]]
    inv ${store}_b $store 1 0.5
    inv $held ${store}_b 1 0.5
    gate [list [list 0.5 0.13 $store hold_open_b $held]] [list [list 1 0.13 $store hold_open $held]]
}

# Clock, power-down and the input latches

inv ckb clk 2 1
inv ck ckb 3 1.5
inv pdb pd 1 0.5
inv hold_open nbl 1 0.5
inv hold_open_b hold_open 1 0.5
foreach {in name} {run run smp smp sel_a sel_a xfer xfer dac_up dac_up dac_dn dac_dn} {
    latch $in $name
}
inv smpb smp_held 1 0.5
inv selb sel_a_held 1 0.5
inv xferb xfer_held 1 0.5

# Delay line. The long channels set the non-overlap and the blank delays.

inv dl1 ck 1 0.5 1.6
inv dl2 dl1 1 0.5 1.6
inv d2n dl2 0.6 0.3
inv d2 d2n 1 0.5
inv st d2n 1 0.5 0.6
inv stb st 0.6 0.3
inv dl5 d2 1 0.5 2.2
inv dl6 dl5 1 0.5 2.2
inv dl7 dl6 1 0.5 2.2
inv dl8 dl7 1 0.5 2.2
inv ckdb dl8 0.6 0.3
inv ckd ckdb 1 0.5

# Non-overlapping phases, blanks, strobe and equaliser pulse

nand3 ph1_b ck ckd pdb 1.5 2 p1_n1 p1_n2
inv ph1 ph1_b 2 1
nand3 ph1l_b d2 ckd pdb 1 1 pl_n1 pl_n2
inv ph1l ph1l_b 2 1
nand3 ph2_b ckb ckdb pdb 1.5 2 p2_n1 p2_n2
inv ph2 ph2_b 1.6 0.8
blank nb ck ckdb bk_p bk_n
blank nbl d2 ckdb bkl_p bkl_n
nand3 strobe_b d2n stb pdb 1 1 st_n1 st_n2
inv strobe strobe_b 1.2 0.6
nand3 eq_b d2 dl7 pdb 1 1 eq_n1 eq_n2

# State decode

nand2 idle run_held smpb 0.5 0.5
nor2 amp_a idle selb aa_p1
inv amp_a_b amp_a 1 0.5
nor2 amp_b idle sel_a_held ab_p1
nor2 dac_a amp_a_b xfer_held ua_p1
nor2 xfer_a amp_a_b xferb xa_p1
nor2 no_dac dac_up_held dac_dn_held md_p1

# Line drivers, in the order of the bit block's lines

proc driver {line} {
    inv $line ${line}_b 1.6 0.8
}

inv eq eq_b 2 1
nand2 a_tv_b ph1 amp_a_b 1.5 1.5
driver a_tv
nand2 a_ta_b nb amp_a 1.5 1.5
driver a_ta
aoi22 a_b1o_b ph1l amp_b nbl amp_a ab1o_p ab1o_na ab1o_nb
driver a_b1o
aoi22 a_b2o_b ph1l amp_b nbl xfer_a ab2o_p ab2o_na ab2o_nb
driver a_b2o
nand2 a_bi_b ph1l idle 1.5 1.5
driver a_bi
foreach {line select} {a_up dac_up_held a_dn dac_dn_held a_mid no_dac} {
    nand3 ${line}_b nbl dac_a $select 1.5 2 ${line}_n1 ${line}_n2
    driver $line
}
nand2 b_tv_b ph1 amp_a 1.5 1.5
driver b_tv
nand2 b_ta_b nb amp_a_b 1.5 1.5
driver b_ta
aoi22 b_b1o_b ph1l amp_a nbl amp_a_b bb1o_p bb1o_na bb1o_nb
driver b_b1o
aoi22 b_b2o_b ph1l amp_a nbl idle bb2o_p bb2o_na bb2o_nb
driver b_b2o
foreach {line select} {b_up dac_up_held b_dn dac_dn_held b_mid no_dac} {
    nand3 ${line}_b nbl amp_b $select 1.5 2 ${line}_n1 ${line}_n2
    driver $line
}
nand2 clr_b nb idle 1.5 1.5
driver clr

# Placement
#
# The NMOS row lies below the channel with its gates on top, the PMOS row
# above it with its gates below, and each gate's devices start in one column.
# A device's left edge includes the pad that its gate is taken to, since the
# two stripes of a short device leave no room for a third Metal2 line.

proc half {l} {expr {($l + 0.68) / 2.0}}

proc left_reach {l} {
    expr {$l >= 0.5 ? [half $l] : 0.905}
}

set gap 0.3
set at 1.5
set placed(n) {}
set placed(p) {}
foreach g $gates {
    lassign $g nmos pmos
    set next $at
    foreach type {n p} list [list $nmos $pmos] {
        set x $at
        foreach d $list {
            lassign $d w l
            set xc [expr {$x + [left_reach $l]}]
            lappend placed($type) [concat $xc $d]
            set x [expr {$xc + [half $l] + $gap}]
        }
        set next [expr {max($next, $x)}]
    }
    set at $next
}
set x_right [expr {$at + 1.2}]

# Nets that leave the cell: inputs at the left edge, outputs at the right
# edge facing the bit block, in the order of its switch lines from the bottom

set inputs {clk pd run smp xfer sel_a dac_up dac_dn}
set outputs {ph1 ph1_b ph2 ph2_b strobe
    a_tv a_ta a_b1o a_b2o a_bi a_up a_dn a_mid b_tv b_ta b_b1o b_b2o b_up b_dn b_mid clr eq
    a_tv_b a_ta_b a_b1o_b a_b2o_b a_bi_b a_up_b a_dn_b a_mid_b b_tv_b b_ta_b b_b1o_b b_b2o_b
    b_up_b b_dn_b b_mid_b clr_b}

# Terminals: each device gives its two stripes and its gate pad, at
# distinct x. Supply stripes go to the rails and take no track.

foreach type {n p} {
    foreach d $placed($type) {
        lassign $d xc w l drain g source
        set pitch [expr {$l + 0.38}]
        set xg [expr {$l >= 0.5 ? $xc : $xc - 0.755}]
        foreach net [list $source $drain $g] x [list [expr {$xc - $pitch / 2.0}] [expr {$xc + $pitch / 2.0}] $xg] {
            if {$net in {vss dvdd}} continue
            lappend reach($net) $x
        }
    }
}

# Trunks: the outputs each keep a track of their own, in order, from their
# first terminal to the right edge. The other nets share tracks where their
# spans leave 0.6 um between them, the inputs starting at the left edge.

set spans {}
foreach net [array names reach] {
    if {$net in $outputs} continue
    set xs [lsort -real $reach($net)]
    set x0 [expr {$net in $inputs ? 0.0 : [lindex $xs 0] - 0.15}]
    lappend spans [list $net $x0 [expr {[lindex $xs end] + 0.15}]]
}
set spans [lsort -real -index 1 $spans]
set track_end {}
foreach s $spans {
    lassign $s net x0 x1
    set t 0
    while {$t < [llength $track_end] && [lindex $track_end $t] + 0.3 > $x0} {incr t}
    if {$t == [llength $track_end]} {lappend track_end $x1} else {lset track_end $t $x1}
    set track($net) $t
    set span($net) [list $x0 $x1]
}
set shared_tracks [llength $track_end]
set t $shared_tracks
foreach net $outputs {
    set track($net) $t
    set span($net) [list [expr {[lindex [lsort -real $reach($net)] 0] - 0.15}] $x_right]
    incr t
}
set track_count $t

# Vertical plan (um). NMOS diffusion tops and PMOS diffusion bottoms are
# aligned, which also aligns the gate contacts of each row.

set wn_max 0
set wp_max 0
foreach d $placed(n) {set wn_max [expr {max($wn_max, [lindex $d 1])}]}
foreach d $placed(p) {set wp_max [expr {max($wp_max, [lindex $d 1])}]}

set track_pitch 0.55
set vss_y 0.6
set n_top [expr {$vss_y + 0.8 + $wn_max + 0.3}]
set channel_y [expr {$n_top + 1.0}]
set p_bottom [expr {$channel_y + $track_pitch * ($track_count - 1) + 1.4}]
set dvdd_y [expr {$p_bottom + $wp_max + 1.1}]
set cell_top [expr {$dvdd_y + 0.6}]

proc track_y {net} {
    global channel_y track_pitch track
    expr {$channel_y + $track_pitch * $track($net)}
}

# Supply rails on Metal1 over a substrate tap row and an n-well tap row

rect psd 0.3 [expr {$vss_y - 0.3}] [expr {$x_right - 0.3}] [expr {$vss_y + 0.3}]
rect psc 0.8 [expr {$vss_y - 0.15}] [expr {$x_right - 0.8}] [expr {$vss_y + 0.15}]
rect m1 0 [expr {$vss_y - 0.3}] $x_right [expr {$vss_y + 0.3}]

rect nwell 0 [expr {$p_bottom - 0.7}] $x_right $cell_top
rect nsd 0.3 [expr {$dvdd_y - 0.3}] [expr {$x_right - 0.3}] [expr {$dvdd_y + 0.3}]
rect nsc 0.8 [expr {$dvdd_y - 0.15}] [expr {$x_right - 0.8}] [expr {$dvdd_y + 0.15}]
rect m1 0 [expr {$dvdd_y - 0.3}] $x_right [expr {$dvdd_y + 0.3}]

# Devices and their terminals
#
# An NMOS terminal rises on Metal2 to its track. A PMOS terminal stacks up to
# Metal4 beside its device and falls to its track, so that the two rows'
# verticals never meet in the channel.

set count 0

proc stack {x y} {
    cut via1 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    cut via2 $x $y
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    cut via3 $x $y
}

proc draw_device {type d} {
    global count n_top p_bottom vss_y dvdd_y
    lassign $d xc w l drain g source
    set h [half $l]
    set pitch [expr {$l + 0.38}]
    if {$type eq "n"} {
        set yd0 [expr {$n_top - $w}]
        set yd1 $n_top
        set yg [expr {$n_top + 0.22}]
        box [q [expr {$xc - $h}]]um [q [expr {$yd0 - 0.18}]]um [q [expr {$xc - $h}]]um [q [expr {$yd0 - 0.18}]]um
        magic::gencell sg13g2::sg13_lv_nmos cg[incr count] w $w l $l nf 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        set yv [expr {$yd1 - 0.2}]
    } else {
        set yd0 $p_bottom
        set yd1 [expr {$p_bottom + $w}]
        set yg [expr {$p_bottom - 0.22}]
        box [q [expr {$xc - $h - 0.31}]]um [q [expr {$yd0 - 0.37}]]um [q [expr {$xc - $h - 0.31}]]um [q [expr {$yd0 - 0.37}]]um
        magic::gencell sg13g2::sg13_lv_pmos cg[incr count] w $w l $l nf 1 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        set yv [expr {$yd0 + 0.2}]
    }

    # Stripes: supplies run to their rail, signals take a via. The extra
    # Metal1 away from the gate keeps a narrow device's stripe above the
    # minimum area.
    foreach net [list $source $drain] x [list [expr {$xc - $pitch / 2.0}] [expr {$xc + $pitch / 2.0}]] {
        set x0 [expr {$x - 0.15}]
        set x1 [expr {$x + 0.15}]
        if {$net eq "vss"} {
            rect m1 $x0 $vss_y $x1 [expr {$yd1 - 0.07}]
        } elseif {$net eq "dvdd"} {
            rect m1 $x0 [expr {$yd0 + 0.07}] $x1 $dvdd_y
        } elseif {$type eq "n"} {
            rect m1 $x0 [expr {$yd0 - 0.1}] $x1 [expr {$yd1 - 0.07}]
            cut via1 $x $yv
            terminal n $net $x $yv
        } else {
            rect m1 $x0 [expr {$yd0 + 0.07}] $x1 [expr {$yd1 + 0.1}]
            stack $x $yv
            terminal p $net $x $yv
        }
    }

    # Gate: a short device's contact is carried left to a pad beside it
    if {$l >= 0.5} {
        set xg $xc
        rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    } else {
        set xg [expr {$xc - 0.755}]
        rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.08}] $xc [expr {$yg + 0.08}]
        rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    }
    if {$type eq "n"} {
        cut via1 $xg $yg
    } else {
        stack $xg $yg
    }
    terminal $type $g $xg $yg
}

# Vertical from a terminal to its net's track
proc terminal {type net x y} {
    set yt [track_y $net]
    if {$type eq "n"} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        cut via2 $x $yt
    } else {
        rect m4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        cut via3 $x $yt
    }
}

foreach type {n p} {
    foreach d $placed($type) {draw_device $type $d}
}

# Tracks on Metal3

foreach net [array names track] {
    lassign $span($net) x0 x1
    set y [track_y $net]
    rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# Pins, in the schematic's port order

set ports [concat {dvdd vss} $inputs $outputs]
set index 0
foreach net $ports {
    incr index
    switch -- $net {
        dvdd {set b [list 0 [expr {$dvdd_y - 0.3}] 0.6 [expr {$dvdd_y + 0.3}]]; set layer m1}
        vss {set b [list 0 [expr {$vss_y - 0.3}] 0.6 [expr {$vss_y + 0.3}]]; set layer m1}
        default {
            set y [track_y $net]
            set x [expr {$net in $inputs ? 0.0 : $x_right - 0.6}]
            set b [list $x [expr {$y - 0.15}] [expr {$x + 0.6}] [expr {$y + 0.15}]]
            set layer m3
        }
    }
    lassign $b x0 y0 x1 y1
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    label $net c $layer
    port make $index
    if {$net in {dvdd vss}} {
        port class inout
        port use [expr {$net eq "vss" ? "ground" : "power"}]
    } else {
        port class [expr {$net in $inputs ? "input" : "output"}]
        port use signal
    }
}

puts "clockgen: [llength $placed(n)] NMOS, [llength $placed(p)] PMOS, $track_count tracks, [q $x_right] x [q $cell_top] um"
select top cell
