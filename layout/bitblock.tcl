# DEMICA bit block: capacitor arrays, switches and the OTA

# The OTA sits at the bottom, centred on x = 0. Above it lie the switch rows
# (NMOS row, a channel of net tracks, PMOS row), then the two 4 x 4 MIM
# arrays, the p side left of the axis and the n side its mirror image. A side
# is drawn in u, the distance from the axis, with x = side * u.

proc snap {v} { return [expr {round($v * 100) / 100.0}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc urect {side layer u0 y0 u1 y1} {
    rect $layer [expr {$side * $u0}] $y0 [expr {$side * $u1}] $y1
}

# Via of w x h centred at x y, with both metals around it
proc via {cut x y {w 0.2} {h 0.2} {margin 0.05}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                via4 {metal4 metal5} via5 {metal5 metal6}}
    foreach m [dict get $metals $cut] {
        set e $margin
        # TopVia1 wants 0.42 um of TopMetal1 around its cut
        if {$m eq "metal6"} { set e 0.6 }
        rect $m [expr {$x - $w / 2.0 - $e}] [expr {$y - $h / 2.0 - $e}] \
            [expr {$x + $w / 2.0 + $e}] [expr {$y + $h / 2.0 + $e}]
    }
    rect $cut [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# From a pin layer up to Metal4
proc pin_stack {x y layer} {
    if {$layer eq "metal2"} { via via2 $x $y 0.2 0.2 0.1 }
    via via3 $x $y 0.2 0.2 0.1
}

# Metal2 from y0 to a Metal3 track, with its via
proc stub {x y0 ytrack} {
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $ytrack
    via via2 $x $ytrack
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# Generate a device and move it so that its box starts at x y
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to [snap $x]um [snap $y]um
    set b [box values]
    select clear
    return $b
}

# Width and height of a generated device
proc size {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type probe {*}$args
    set b [bounds probe]
    select cell probe
    delete
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}

proc portlabel {name layer x0 y0 x1 y1 index} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# Label box and layer of an OTA pin in the OTA's own coordinates. The pins
# are read first, while the OTA is still the cell in the window, because
# findlabel found nothing once another cell had been loaded.
proc ota_pin {name} {
    load ota
    findlabel $name
    set b [box values]
    select area
    set layer ""
    foreach entry [lindex [what -list] 1] {
        if {[lindex $entry 0] eq $name} { set layer [lindex $entry 1] }
    }
    select clear
    if {$layer eq ""} { error "ota has no pin $name" }
    return [concat $b $layer]
}

proc draw_bitblock {} {
    foreach p {inp inn outp outn avdd vss pd vbn vbp vcm ph1 ph1_b ph2 ph2_b} {
        set pin($p) [ota_pin $p]
    }

    # A bitblock.mag left in the working folder would be loaded, so the cell
    # is emptied first
    load bitblock
    box -1000um -1000um 1000um 1000um
    select area
    delete
    box 0 0 0 0
    getcell ota child 0 0 parent 0 0
    lassign [bounds ota_0] ota_x0 ota_y0 ota_x1 ota_y1

    # Heights

    set pitch 0.9
    set y_sb [snap [expr {$ota_y1 + 7.0}]]
    set y_ptap [expr {$y_sb + 17.2}]
    set y_ntop [expr {$y_sb + 30.5}]
    set y_chan [expr {$y_ntop + 1.0}]
    set y_pbot [expr {$y_ntop + 16.0}]
    set y_ptop [expr {$y_pbot + 10.7}]
    set y_ntap [expr {$y_ptop + 1.2}]
    set y_pctl [expr {$y_ptop + 3.0}]
    set y_fan [expr {$y_ptop + 18.0}]

    set cap_pitch 32.0
    set u0 18.0
    set y_arr [expr {$y_fan + 29.0}]
    set u_edge [expr {$u0 + 3 * $cap_pitch + 17.1}]
    set x_left [expr {-$u_edge}]

    # Channel tracks from the bottom. The OTA-side nets lie between grounded
    # shield tracks.
    set nctl {a_tv a_ta a_b1o a_b2o a_bi a_up a_dn a_mid b_tv b_ta b_b1o b_b2o b_up b_dn b_mid clr eq pd}
    set pctl {a_tv_b a_ta_b a_b1o_b a_b2o_b a_bi_b a_up_b a_dn_b a_mid_b b_tv_b b_ta_b b_b1o_b b_b2o_b b_up_b b_dn_b b_mid_b clr_b}
    set tracks {vss vcm vrefp vrefn vin out bot_b2 bot_b1 bot_a2 bot_a1 shield1 ota_in shield2 top_a shield3 top_b}
    set shared {vss vcm vrefp vrefn shield1 shield2 shield3}
    set i 0
    foreach s $nctl { set y_n($s) [expr {$y_sb + 0.45 + $pitch * $i}]; incr i }
    set i 0
    foreach s $pctl { set y_p($s) [expr {$y_pctl + 0.45 + $pitch * $i}]; incr i }
    set i 0
    foreach t $tracks { set y_t($t) [expr {$y_chan + 0.45 + $pitch * $i}]; incr i }

    # Switch rows

    # Columns outward from the axis, those of the OTA-side nets first. A
    # transmission gate is {tg cap_node other_node nmos_gate pmos_gate width},
    # a pull-down {pd node}. The references swap between the sides.
    set columns {
        {pd ota_in}
        {tg ota_in out    clr   clr_b   2}
        {tg top_a  ota_in a_ta  a_ta_b  10}
        {tg top_b  ota_in b_ta  b_ta_b  10}
        {pd top_a}
        {tg top_a  vcm    a_tv  a_tv_b  6}
        {pd top_b}
        {tg top_b  vcm    b_tv  b_tv_b  6}
        {tg bot_a1 out    a_b1o a_b1o_b 10}
        {tg bot_a1 vin    a_bi  a_bi_b  6}
        {pd bot_a1}
        {tg bot_a2 out    a_b2o a_b2o_b 10}
        {tg bot_a2 vin    a_bi  a_bi_b  6}
        {tg bot_a2 ref_up a_up  a_up_b  6}
        {tg bot_a2 ref_dn a_dn  a_dn_b  6}
        {tg bot_a2 vcm    a_mid a_mid_b 6}
        {pd bot_a2}
        {tg bot_b1 out    b_b1o b_b1o_b 10}
        {pd bot_b1}
        {tg bot_b2 out    b_b2o b_b2o_b 10}
        {tg bot_b2 ref_up b_up  b_up_b  6}
        {tg bot_b2 ref_dn b_dn  b_dn_b  6}
        {tg bot_b2 vcm    b_mid b_mid_b 6}
        {pd bot_b2}
    }
    set refs(-1) {ref_up vrefp ref_dn vrefn}
    set refs(1) {ref_up vrefn ref_dn vrefp}
    set col_pitch 2.6
    set u_sw [expr {$col_pitch * [llength $columns] + 1.7}]

    foreach {side sfx} {-1 p 1 n} {
        set k 0
        foreach column $columns {
            incr k
            set x [expr {$side * $col_pitch * $k}]
            if {[lindex $column 0] eq "pd"} {
                set net [lindex $column 1]
                lassign [size sg13_lv_nmos w 0.3 l 1 nf 1 topc 0 botc 1] dx dy
                lassign [device sg13_lv_nmos md$k$sfx [expr {$x - $dx / 2.0}] [expr {$y_ntop - $dy}] \
                    w 0.3 l 1 nf 1 topc 0 botc 1] bx0 by0 bx1 by1
                # The kit's cell leaves too little Metal1 on a 0.3 um device
                foreach s {-1 1} {
                    rect metal1 [expr {$x + $s * 0.54}] [expr {$by0 + 0.41}] [expr {$x + $s * 0.94}] [expr {$by0 + 0.75}]
                }
                set xs [expr {$x - $side * 0.69}]
                stub $xs [expr {$by1 - 0.4}] $y_t($net)
                lappend reach($net,$side) $xs
                stub [expr {$x + $side * 0.69}] [expr {$by1 - 0.4}] $y_t(vss)
                stub $x [expr {$by0 + 0.2}] $y_n(pd)
                continue
            }

            lassign [lrange $column 1 end] cap other gn gp w
            if {[dict exists $refs($side) $other]} { set other [dict get $refs($side) $other] }

            # S/D strips run through the channel, the cap node on the axis side
            foreach net [list $cap $other] xs [list [expr {$x - $side * 0.34}] [expr {$x + $side * 0.34}]] {
                rect metal2 [expr {$xs - 0.1}] [expr {$y_ntop - 0.8}] [expr {$xs + 0.1}] [expr {$y_pbot + 1.0}]
                via via2 $xs $y_t($net)
                lappend reach($net,$side) $xs
            }

            lassign [size sg13_lv_nmos w $w l 0.3 nf 1 topc 0 botc 1] dx dy
            lassign [device sg13_lv_nmos mn$k$sfx [expr {$x - $dx / 2.0}] [expr {$y_ntop - $dy}] \
                w $w l 0.3 nf 1 topc 0 botc 1] bx0 by0
            stub $x [expr {$by0 + 0.2}] $y_n($gn)

            lassign [size sg13_lv_pmos w $w l 0.3 nf 1 topc 1 botc 0] dx dy
            lassign [device sg13_lv_pmos mp$k$sfx [expr {$x - $dx / 2.0}] $y_pbot \
                w $w l 0.3 nf 1 topc 1 botc 0] bx0 by0 bx1 by1
            stub $x [expr {$by1 - 0.2}] $y_p($gp)
        }
    }

    # Input equaliser on the axis
    lassign [size sg13_lv_nmos w 4 l 0.3 nf 1 topc 0 botc 1] dx dy
    lassign [device sg13_lv_nmos meq [expr {-$dx / 2.0}] [expr {$y_ntop - $dy}] \
        w 4 l 0.3 nf 1 topc 0 botc 1] bx0 by0 bx1 by1
    foreach side {-1 1} {
        stub [expr {$side * 0.34}] [expr {$by1 - 1.0}] $y_t(ota_in)
        lappend reach(ota_in,$side) [expr {$side * 0.34}]
    }
    stub 0 [expr {$by0 + 0.2}] $y_n(eq)

    # Substrate and well ties, each under a Metal3 line of its supply
    rect psd [expr {-$u_sw}] [expr {$y_ptap - 0.4}] $u_sw [expr {$y_ptap + 0.4}]
    rect metal1 [expr {-$u_sw + 0.1}] [expr {$y_ptap - 0.2}] [expr {$u_sw - 0.1}] [expr {$y_ptap + 0.2}]
    rect psc [expr {-$u_sw + 0.2}] [expr {$y_ptap - 0.15}] [expr {$u_sw - 0.2}] [expr {$y_ptap + 0.15}]
    rect metal3 $x_left [expr {$y_ptap - 0.3}] $u_sw [expr {$y_ptap + 0.3}]

    rect nwell [expr {-$u_sw - 0.5}] $y_pbot [expr {$u_sw + 0.5}] [expr {$y_ntap + 0.9}]
    rect nsd [expr {-$u_sw}] [expr {$y_ntap - 0.4}] $u_sw [expr {$y_ntap + 0.4}]
    rect metal1 [expr {-$u_sw + 0.1}] [expr {$y_ntap - 0.2}] [expr {$u_sw - 0.1}] [expr {$y_ntap + 0.2}]
    rect nsc [expr {-$u_sw + 0.2}] [expr {$y_ntap - 0.15}] [expr {$u_sw - 0.2}] [expr {$y_ntap + 0.15}]
    rect metal3 $x_left [expr {$y_ntap - 0.3}] $u_sw [expr {$y_ntap + 0.3}]

    # Ties sit between gate stubs
    foreach side {-1 1} {
        foreach u {1.3 9.1 24.7 32.5 42.9 53.3 61.1} {
            foreach y [list $y_ptap $y_ntap] {
                via via1 [expr {$side * $u}] $y 0.2 0.2 0.1
                via via2 [expr {$side * $u}] $y 0.2 0.2 0.1
            }
        }
    }

    # Capacitor arrays

    # Core units by column and row, counted from the axis and from the bottom:
    # A1 B1 over B2 A2, so both pairs share the array's centre
    set core {1,2 a1 2,2 b1 1,1 b2 2,1 a2}

    lassign [size cap_cmim w 23 l 23] dx dy
    foreach {side sfx} {-1 p 1 n} {
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                set u [expr {$u0 + $j * $cap_pitch}]
                set yc [expr {$y_arr + $i * $cap_pitch}]
                device cap_cmim c$j$i$sfx [expr {$side * $u - $dx / 2.0}] [expr {$yc - $dy / 2.0}] w 23 l 23
                if {[dict exists $core $j,$i]} continue

                # Dummy: a tab of each plate out to the ring
                if {$i == 0 || $i == 3} {
                    set d [expr {$i == 0 ? -1 : 1}]
                    urect $side metal5 [expr {$u - 2}] [expr {$yc + $d * 12.0}] [expr {$u + 2}] [expr {$yc + $d * 17.1}]
                    urect $side metal6 [expr {$u - 2}] [expr {$yc + $d * 11.0}] [expr {$u + 2}] [expr {$yc + $d * 17.1}]
                    via via5 [expr {$side * $u}] [expr {$yc + $d * 15.6}] 1.46 0.62 0
                } else {
                    set d [expr {$j == 0 ? -1 : 1}]
                    urect $side metal5 [expr {$u + $d * 12.0}] [expr {$yc - 2}] [expr {$u + $d * 17.1}] [expr {$yc + 2}]
                    urect $side metal6 [expr {$u + $d * 11.0}] [expr {$yc - 2}] [expr {$u + $d * 17.1}] [expr {$yc + 2}]
                    via via5 [expr {$side * ($u + $d * 15.6)}] $yc 0.62 1.46 0
                }
            }
        }

        # Dummy ring on Metal5
        set ua [expr {$u0 - 17.1}]
        set ya [expr {$y_arr - 17.1}]
        set yb [expr {$y_arr + 3 * $cap_pitch + 17.1}]
        urect $side metal5 $ua $ya $u_edge [expr {$ya + 3}]
        urect $side metal5 $ua [expr {$yb - 3}] $u_edge $yb
        urect $side metal5 $ua $ya [expr {$ua + 3}] $yb
        urect $side metal5 [expr {$u_edge - 3}] $ya $u_edge $yb
    }
    rect metal5 [expr {-$u0 + 14.1}] [expr {$y_arr - 17.1}] [expr {$u0 - 14.1}] [expr {$y_arr + 3 * $cap_pitch + 17.1}]

    # Dummy ring to ground
    set u_ring [expr {$u0 + 3 * $cap_pitch - 8}]
    via via4 [expr {-$u_ring}] [expr {$y_arr - 15.6}] 0.6 0.6
    rect metal4 [expr {-$u_ring - 0.4}] $y_t(vss) [expr {-$u_ring + 0.4}] [expr {$y_arr - 15.6}]
    via via3 [expr {-$u_ring}] $y_t(vss) 0.2 0.2 0.1

    # Top plates on TopMetal1 in the gaps between units: top_a down the middle
    # gap from A1 to A2, top_b from B1 over A1 and down the inner gap. Where a
    # route passes a unit of the other pair, a grounded TopMetal1 shield runs
    # between them, on a grounded Metal5 strip that also keeps the route from
    # the bottom plates. The gaps are 9.4 um wide between top plates.
    set u1 [expr {$u0 + $cap_pitch}]
    set u2 [expr {$u0 + 2 * $cap_pitch}]
    set y1 [expr {$y_arr + $cap_pitch}]
    set y2 [expr {$y_arr + 2 * $cap_pitch}]
    set cl [expr {$u1 + 11.3}]
    set il [expr {$u0 + 11.3}]
    set mb [expr {$y1 + 11.3}]
    set hb [expr {$y2 + 11.3}]
    set u_mid [expr {$cl + 6.7}]
    set u_in [expr {$il + 2.7}]

    # Fan to the switches: net, u below the array, u at the switches. The top
    # plates take the lowest levels, and a grounded line on Metal5 and Metal4
    # keeps them apart from the bottom plates.
    set fan [list \
        top_b  $u_in 19.5 \
        top_a  $u_mid 14.3 \
        shield [expr {$u_mid + 3}] 16.9 \
        bot_a1 [expr {$u1 - 6}] 27.3 \
        bot_b2 [expr {$u1 + 6}] 50.7 \
        bot_b1 [expr {$u2 - 6}] 48.1 \
        bot_a2 [expr {$u2 + 6}] 37.7]

    foreach side {-1 1} {
        set ya [expr {$y_arr - 17.1}]

        # top_a: beside A1, a jog between the rows, beside A2
        urect $side metal6 [expr {$u1 + 11.0}] [expr {$y2 - 2}] [expr {$cl + 3.6}] [expr {$y2 + 2}]
        urect $side metal6 [expr {$cl + 1.8}] [expr {$mb + 3.8}] [expr {$cl + 3.6}] [expr {$y2 + 2}]
        urect $side metal6 [expr {$cl + 1.8}] [expr {$mb + 3.8}] [expr {$cl + 7.6}] [expr {$mb + 5.6}]
        urect $side metal6 [expr {$cl + 5.8}] [expr {$y1 - 2}] [expr {$u2 - 11.0}] [expr {$y1 + 2}]
        urect $side metal5 [expr {$cl + 1.4}] $ya [expr {$cl + 8.0}] [expr {$y2 + 13.3}]
        urect $side metal6 [expr {$cl + 5.4}] [expr {$y2 - 13.3}] [expr {$cl + 7.2}] [expr {$y2 + 13.3}]
        via via5 [expr {$side * ($cl + 6.3)}] $y2 0.62 1.46 0
        urect $side metal6 [expr {$cl + 2.2}] [expr {$y1 - 13.3}] [expr {$cl + 4.0}] [expr {$y1 + 13.3}]
        via via5 [expr {$side * ($cl + 3.1)}] $y1 0.62 1.46 0

        # top_b: up the inner gap and over A1 to B1
        urect $side metal6 [expr {$il + 1.8}] [expr {$hb + 5.8}] [expr {$u2 + 2}] [expr {$hb + 7.6}]
        urect $side metal6 [expr {$u2 - 2}] [expr {$y2 + 11.0}] [expr {$u2 + 2}] [expr {$hb + 7.6}]
        urect $side metal6 [expr {$il + 1.8}] [expr {$y1 - 2}] [expr {$u1 - 11.0}] [expr {$y1 + 2}]
        urect $side metal5 [expr {$il + 1.4}] $ya [expr {$il + 8.0}] [expr {$hb + 8.0}]
        urect $side metal5 [expr {$il + 1.4}] [expr {$hb + 1.4}] [expr {$u2 + 2.5}] [expr {$hb + 8.0}]
        urect $side metal6 [expr {$il + 5.4}] [expr {$y2 - 13.3}] [expr {$il + 7.2}] [expr {$hb + 4.0}]
        urect $side metal6 [expr {$il + 5.4}] [expr {$hb + 2.2}] [expr {$u1 + 12.5}] [expr {$hb + 4.0}]
        via via5 [expr {$side * ($il + 6.3)}] $y2 0.62 1.46 0
        via via5 [expr {$side * $u1}] [expr {$hb + 3.1}] 1.46 0.62 0

        set level 0
        foreach {net ua us} $fan {
            set yf [expr {$y_fan + 1.6 * $level}]
            incr level
            if {$net eq "shield"} {
                urect $side metal5 1.0 [expr {$yf - 0.41}] $ua [expr {$yf + 0.41}]
                urect $side metal5 1.0 $yf 2.0 [expr {$y_arr - 15.6}]
                via via4 [expr {$side * $us}] $yf 0.4 0.4
                urect $side metal4 [expr {$us - 0.3}] $y_t(vss) [expr {$us + 0.3}] $yf
                via via3 [expr {$side * $us}] $y_t(vss) 0.2 0.2 0.1
                continue
            }
            if {[string match top_* $net]} {
                set ytop [expr {$net eq "top_a" ? $mb + 5.6 : $hb + 7.6}]
                urect $side metal6 [expr {$ua - 0.9}] [expr {$yf - 1}] [expr {$ua + 0.9}] $ytop
                via via5 [expr {$side * $ua}] $yf 1.46 0.62 0
            } else {
                # Bottom plates drop straight through Via4 under their unit
                set ytop [expr {$net in {bot_a1 bot_b1} ? $y2 : $y1}]
                urect $side metal4 [expr {$ua - 0.5}] $yf [expr {$ua + 0.5}] [expr {$ytop + 4}]
                via via4 [expr {$side * $ua}] [expr {$ytop + 2}] 0.6 3.0
                via via4 [expr {$side * $ua}] $yf 0.6 0.4
            }
            urect $side metal5 $us [expr {$yf - 0.41}] $ua [expr {$yf + 0.41}]
            via via4 [expr {$side * $us}] $yf 0.4 0.4
            urect $side metal4 [expr {$us - 0.3}] $y_t($net) [expr {$us + 0.3}] $yf
            via via3 [expr {$side * $us}] $y_t($net) 0.2 0.2 0.1
            lappend reach($net,$side) [expr {$side * $us}]
        }
    }

    # OTA inputs and outputs: up from the top pins, across on Metal5 and on
    # to the channel
    set level 0
    foreach {net pinname us side} {ota_in inn 3.9 -1 out outp 22.1 -1 ota_in inp 3.9 1 out outn 22.1 1} {
        lassign $pin($pinname) px0 py0 px1 py1 layer
        set px [expr {($px0 + $px1) / 2.0}]
        set yl [expr {$ota_y1 + 1.5 + 1.2 * $level}]
        incr level
        set xs [expr {$side * $us}]
        rect $layer $px0 $py0 $px1 [expr {$ota_y1 + 1.0}]
        pin_stack $px [expr {$ota_y1 + 0.6}] $layer
        rect metal4 [expr {$px - 0.3}] [expr {$ota_y1 + 0.6}] [expr {$px + 0.3}] $yl
        via via4 $px $yl 0.4 0.4
        rect metal5 $xs [expr {$yl - 0.3}] $px [expr {$yl + 0.3}]
        via via4 $xs $yl 0.4 0.4
        rect metal4 [expr {$xs - 0.3}] $yl [expr {$xs + 0.3}] $y_t($net)
        via via3 $xs $y_t($net) 0.2 0.2 0.1
        lappend reach($net,$side) $xs
    }

    # Tracks. Control lines and shared nets run to the left edge, a side's own
    # nets only as far as they are reached, and its ports to its edge.

    foreach s $nctl { rect metal3 $x_left [expr {$y_n($s) - 0.2}] $u_sw [expr {$y_n($s) + 0.2}] }
    foreach s $pctl { rect metal3 $x_left [expr {$y_p($s) - 0.2}] $u_sw [expr {$y_p($s) + 0.2}] }
    foreach t $shared {
        rect metal3 $x_left [expr {$y_t($t) - 0.2}] $u_sw [expr {$y_t($t) + 0.2}]
    }
    foreach side {-1 1} {
        foreach t $tracks {
            if {$t in $shared} continue
            set xs [lsort -real $reach($t,$side)]
            set x0 [expr {[lindex $xs 0] - 0.2}]
            set x1 [expr {[lindex $xs end] + 0.2}]
            if {$t in {vin out}} {
                if {$side < 0} { set x0 $x_left } else { set x1 $u_edge }
            }
            rect metal3 $x0 [expr {$y_t($t) - 0.2}] $x1 [expr {$y_t($t) + 0.2}]
        }
    }

    # Supplies, bias and power-down run past the OTA's left side. A pin that
    # reaches that side is met there, the others from below.
    set k 0
    foreach {net ytarget} [list avdd $y_ntap vss $y_t(shield3) vcm $y_t(vcm) pd $y_n(pd)] {
        lassign $pin($net) px0 py0 px1 py1 layer
        set px [expr {($px0 + $px1) / 2.0}]
        set xv [expr {$ota_x0 - 3.0 - 1.5 * $k}]
        incr k
        if {$px0 <= $ota_x0 + 0.5} {
            set yv [expr {($py0 + $py1) / 2.0}]
            set hw [expr {min(0.5, ($py1 - $py0) / 2.0)}]
            rect $layer $xv [expr {$yv - $hw}] [expr {$px0 + 0.5}] [expr {$yv + $hw}]
            pin_stack $xv $yv $layer
        } else {
            set yv [expr {$ota_y0 - 2.0 - 1.5 * $k}]
            rect $layer $px0 $yv $px1 [expr {$py0 + 0.3}]
            pin_stack $px $yv $layer
            rect metal4 $xv [expr {$yv - 0.4}] [expr {$px + 0.4}] [expr {$yv + 0.4}]
        }
        rect metal4 [expr {$xv - 0.4}] [expr {$yv - 0.4}] [expr {$xv + 0.4}] $ytarget
        via via3 $xv $ytarget 0.2 0.2 0.1
        if {$net eq "vss"} {
            foreach y [list $y_ptap $y_t(vss) $y_t(shield1) $y_t(shield2)] { via via3 $xv $y 0.2 0.2 0.1 }
        }
    }

    # Ports, in the schematic's order

    set order {avdd vss pd vbn vbp vcm vrefp vrefn vinp vinn ph1 ph1_b ph2 ph2_b
        a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b a_up a_up_b
        a_dn a_dn_b a_mid a_mid_b b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b
        b_up b_up_b b_dn b_dn_b b_mid b_mid_b clr clr_b eq outp outn}
    set at(avdd) $y_ntap
    foreach t {vss vcm vrefp vrefn} { set at($t) $y_t($t) }
    set at(vinp) $y_t(vin)
    set at(outp) $y_t(out)
    foreach s $nctl { set at($s) $y_n($s) }
    foreach s $pctl { set at($s) $y_p($s) }
    set index 0
    foreach p $order {
        incr index
        if {[info exists at($p)]} {
            portlabel $p metal3 $x_left [expr {$at($p) - 0.2}] [expr {$x_left + 0.4}] [expr {$at($p) + 0.2}] $index
        } elseif {$p in {vinn outn}} {
            set y [expr {$p eq "vinn" ? $y_t(vin) : $y_t(out)}]
            portlabel $p metal3 [expr {$u_edge - 0.4}] [expr {$y - 0.2}] $u_edge [expr {$y + 0.2}] $index
        } else {
            lassign $pin($p) px0 py0 px1 py1 layer
            portlabel $p $layer $px0 $py0 $px1 [expr {$py0 + 0.4}] $index
        }
    }
    select clear
    box 0 0 0 0
}

# Magic leaves the pSD of an rppd body out of every GDS after the first one
# written in a session, and the layout build writes ota.gds first. We keep it
# as a mask hint on each resistor cell of the OTA, 0.18 um around its poly.
proc keep_rppd_psd {} {
    foreach def [cellname list allcells] {
        if {![string match rppd_* $def]} continue
        load $def
        select top cell
        select area pres,poly
        lassign [select bbox] x0 y0 x1 y1
        select clear
        property MASKHINTS_PSD [format "%.2f %.2f %.2f %.2f" \
            [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
    }
    load bitblock
}

draw_bitblock
keep_rppd_psd
