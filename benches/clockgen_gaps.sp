DEMICA clock generator alone, break before make of the switch lines
* CLK runs at 1 MHz with 2 ns edges. The sequencer lines change 3 ns after the middle of a
* rising edge and walk through every state of the decode: wake-up into idle without run, idle
* with smp, amp_a with xfer, amp_b and amp_a with dac_up, dac_dn and neither, idle after
* amp_a, amp_b after idle, idle after amp_b, and a second power-down and wake-up.
* The eq line is eq_line here, since ngspice reads eq as an operator in .control lines.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vclk clk 0 pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)

vpd pd 0 pwl(0 {dvdd} 0.5040u {dvdd} 0.5045u {0} 12.5040u {0} 12.5045u {dvdd} 13.5040u {dvdd} 13.5045u {0})
vrun run 0 pwl(0 {0} 1.5040u {0} 1.5045u {dvdd} 12.5040u {dvdd} 12.5045u {0})
vsmp smp 0 pwl(0 {0} 1.5040u {0} 1.5045u {dvdd} 2.5040u {dvdd} 2.5045u {0} 9.5040u {0} 9.5045u {dvdd} 10.5040u {dvdd} 10.5045u {0} 11.5040u {0} 11.5045u {dvdd} 12.5040u {dvdd} 12.5045u {0})
vxfer xfer 0 pwl(0 {0} 2.5040u {0} 2.5045u {dvdd} 3.5040u {dvdd} 3.5045u {0})
vsel_a sel_a 0 pwl(0 {0} 2.5040u {0} 2.5045u {dvdd} 3.5040u {dvdd} 3.5045u {0} 4.5040u {0} 4.5045u {dvdd} 5.5040u {dvdd} 5.5045u {0} 6.5040u {0} 6.5045u {dvdd} 7.5040u {dvdd} 7.5045u {0} 8.5040u {0} 8.5045u {dvdd} 9.5040u {dvdd} 9.5045u {0})
vdac_up dac_up 0 pwl(0 {0} 3.5040u {0} 3.5045u {dvdd} 5.5040u {dvdd} 5.5045u {0} 10.5040u {0} 10.5045u {dvdd} 11.5040u {dvdd} 11.5045u {0})
vdac_dn dac_dn 0 pwl(0 {0} 5.5040u {0} 5.5045u {dvdd} 7.5040u {dvdd} 7.5045u {0})

xcg dvdd 0 pd clk run smp xfer sel_a dac_up dac_dn ph1 ph1_b ph2 ph2_b strobe
+ a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b a_up a_up_b a_dn a_dn_b a_mid
+ a_mid_b b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b b_up b_up_b b_dn b_dn_b b_mid b_mid_b
+ clr clr_b eq_line clockgen

* Loads as the bit block sees them. The gates are the switches on each line in
* build/netlists/bitblock.spice (the phases: the OTA's switches in build/netlists/ota.spice),
* with the other terminals on the gate's supply. The wiring is every capacitance on the net in
* the extracted bit block (build/extracted/bitblock.spice, coupling counted to ground).
xl_ph1_1 0 ph1 0 0 sg13_lv_nmos w=0.5u l=0.5u
xl_ph1_2 0 ph1 0 0 sg13_lv_nmos w=0.5u l=0.5u
xl_ph1_3 0 ph1 0 0 sg13_lv_nmos w=0.5u l=0.5u
xl_ph1_4 0 ph1 0 0 sg13_lv_nmos w=0.5u l=0.5u
xw_ph1 ph1 0 cparasitic C=56.8f
xl_ph1_b_1 avdd ph1_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xl_ph1_b_2 avdd ph1_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xl_ph1_b_3 avdd ph1_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xl_ph1_b_4 avdd ph1_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xw_ph1_b ph1_b 0 cparasitic C=50.7f
xl_ph2_1 0 ph2 0 0 sg13_lv_nmos w=0.5u l=0.5u
xl_ph2_2 0 ph2 0 0 sg13_lv_nmos w=0.5u l=0.5u
xl_ph2_3 0 ph2 0 0 sg13_lv_nmos w=0.5u l=0.5u
xl_ph2_4 0 ph2 0 0 sg13_lv_nmos w=0.5u l=0.5u
xw_ph2 ph2 0 cparasitic C=59.1f
xl_ph2_b_1 avdd ph2_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xl_ph2_b_2 avdd ph2_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xl_ph2_b_3 avdd ph2_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xl_ph2_b_4 avdd ph2_b avdd avdd sg13_lv_pmos w=1u l=0.13u
xw_ph2_b ph2_b 0 cparasitic C=39.1f
xl_a_tv_1 0 a_tv 0 0 sg13_lv_nmos w=6u l=0.3u
xl_a_tv_2 0 a_tv 0 0 sg13_lv_nmos w=6u l=0.3u
xw_a_tv a_tv 0 cparasitic C=30.3f
xl_a_tv_b_1 avdd a_tv_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_a_tv_b_2 avdd a_tv_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_a_tv_b a_tv_b 0 cparasitic C=28.3f
xl_a_ta_1 0 a_ta 0 0 sg13_lv_nmos w=10u l=0.3u
xl_a_ta_2 0 a_ta 0 0 sg13_lv_nmos w=10u l=0.3u
xw_a_ta a_ta 0 cparasitic C=40.3f
xl_a_ta_b_1 avdd a_ta_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xl_a_ta_b_2 avdd a_ta_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xw_a_ta_b a_ta_b 0 cparasitic C=38.6f
xl_a_b1o_1 0 a_b1o 0 0 sg13_lv_nmos w=10u l=0.3u
xl_a_b1o_2 0 a_b1o 0 0 sg13_lv_nmos w=10u l=0.3u
xw_a_b1o a_b1o 0 cparasitic C=40.1f
xl_a_b1o_b_1 avdd a_b1o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xl_a_b1o_b_2 avdd a_b1o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xw_a_b1o_b a_b1o_b 0 cparasitic C=38.7f
xl_a_b2o_1 0 a_b2o 0 0 sg13_lv_nmos w=10u l=0.3u
xl_a_b2o_2 0 a_b2o 0 0 sg13_lv_nmos w=10u l=0.3u
xw_a_b2o a_b2o 0 cparasitic C=39.9f
xl_a_b2o_b_1 avdd a_b2o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xl_a_b2o_b_2 avdd a_b2o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xw_a_b2o_b a_b2o_b 0 cparasitic C=38.8f
xl_a_bi_1 0 a_bi 0 0 sg13_lv_nmos w=6u l=0.3u
xl_a_bi_2 0 a_bi 0 0 sg13_lv_nmos w=6u l=0.3u
xl_a_bi_3 0 a_bi 0 0 sg13_lv_nmos w=6u l=0.3u
xl_a_bi_4 0 a_bi 0 0 sg13_lv_nmos w=6u l=0.3u
xw_a_bi a_bi 0 cparasitic C=44.9f
xl_a_bi_b_1 avdd a_bi_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_a_bi_b_2 avdd a_bi_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_a_bi_b_3 avdd a_bi_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_a_bi_b_4 avdd a_bi_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_a_bi_b a_bi_b 0 cparasitic C=42.2f
xl_a_up_1 0 a_up 0 0 sg13_lv_nmos w=6u l=0.3u
xl_a_up_2 0 a_up 0 0 sg13_lv_nmos w=6u l=0.3u
xw_a_up a_up 0 cparasitic C=39.7f
xl_a_up_b_1 avdd a_up_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_a_up_b_2 avdd a_up_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_a_up_b a_up_b 0 cparasitic C=39.1f
xl_a_dn_1 0 a_dn 0 0 sg13_lv_nmos w=6u l=0.3u
xl_a_dn_2 0 a_dn 0 0 sg13_lv_nmos w=6u l=0.3u
xw_a_dn a_dn 0 cparasitic C=39.6f
xl_a_dn_b_1 avdd a_dn_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_a_dn_b_2 avdd a_dn_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_a_dn_b a_dn_b 0 cparasitic C=39.3f
xl_a_mid_1 0 a_mid 0 0 sg13_lv_nmos w=6u l=0.3u
xl_a_mid_2 0 a_mid 0 0 sg13_lv_nmos w=6u l=0.3u
xw_a_mid a_mid 0 cparasitic C=39.5f
xl_a_mid_b_1 avdd a_mid_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_a_mid_b_2 avdd a_mid_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_a_mid_b a_mid_b 0 cparasitic C=39.3f
xl_b_tv_1 0 b_tv 0 0 sg13_lv_nmos w=6u l=0.3u
xl_b_tv_2 0 b_tv 0 0 sg13_lv_nmos w=6u l=0.3u
xw_b_tv b_tv 0 cparasitic C=39.5f
xl_b_tv_b_1 avdd b_tv_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_b_tv_b_2 avdd b_tv_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_b_tv_b b_tv_b 0 cparasitic C=39.6f
xl_b_ta_1 0 b_ta 0 0 sg13_lv_nmos w=10u l=0.3u
xl_b_ta_2 0 b_ta 0 0 sg13_lv_nmos w=10u l=0.3u
xw_b_ta b_ta 0 cparasitic C=39.1f
xl_b_ta_b_1 avdd b_ta_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xl_b_ta_b_2 avdd b_ta_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xw_b_ta_b b_ta_b 0 cparasitic C=39.6f
xl_b_b1o_1 0 b_b1o 0 0 sg13_lv_nmos w=10u l=0.3u
xl_b_b1o_2 0 b_b1o 0 0 sg13_lv_nmos w=10u l=0.3u
xw_b_b1o b_b1o 0 cparasitic C=39.0f
xl_b_b1o_b_1 avdd b_b1o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xl_b_b1o_b_2 avdd b_b1o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xw_b_b1o_b b_b1o_b 0 cparasitic C=39.7f
xl_b_b2o_1 0 b_b2o 0 0 sg13_lv_nmos w=10u l=0.3u
xl_b_b2o_2 0 b_b2o 0 0 sg13_lv_nmos w=10u l=0.3u
xw_b_b2o b_b2o 0 cparasitic C=38.9f
xl_b_b2o_b_1 avdd b_b2o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xl_b_b2o_b_2 avdd b_b2o_b avdd avdd sg13_lv_pmos w=10u l=0.3u
xw_b_b2o_b b_b2o_b 0 cparasitic C=39.9f
xl_b_up_1 0 b_up 0 0 sg13_lv_nmos w=6u l=0.3u
xl_b_up_2 0 b_up 0 0 sg13_lv_nmos w=6u l=0.3u
xw_b_up b_up 0 cparasitic C=38.9f
xl_b_up_b_1 avdd b_up_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_b_up_b_2 avdd b_up_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_b_up_b b_up_b 0 cparasitic C=40.0f
xl_b_dn_1 0 b_dn 0 0 sg13_lv_nmos w=6u l=0.3u
xl_b_dn_2 0 b_dn 0 0 sg13_lv_nmos w=6u l=0.3u
xw_b_dn b_dn 0 cparasitic C=38.7f
xl_b_dn_b_1 avdd b_dn_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_b_dn_b_2 avdd b_dn_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_b_dn_b b_dn_b 0 cparasitic C=40.2f
xl_b_mid_1 0 b_mid 0 0 sg13_lv_nmos w=6u l=0.3u
xl_b_mid_2 0 b_mid 0 0 sg13_lv_nmos w=6u l=0.3u
xw_b_mid b_mid 0 cparasitic C=38.6f
xl_b_mid_b_1 avdd b_mid_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xl_b_mid_b_2 avdd b_mid_b avdd avdd sg13_lv_pmos w=6u l=0.3u
xw_b_mid_b b_mid_b 0 cparasitic C=40.5f
xl_clr_1 0 clr 0 0 sg13_lv_nmos w=2u l=0.3u
xl_clr_2 0 clr 0 0 sg13_lv_nmos w=2u l=0.3u
xw_clr clr 0 cparasitic C=38.8f
xl_clr_b_1 avdd clr_b avdd avdd sg13_lv_pmos w=2u l=0.3u
xl_clr_b_2 avdd clr_b avdd avdd sg13_lv_pmos w=2u l=0.3u
xw_clr_b clr_b 0 cparasitic C=31.4f
xl_eq_1 0 eq_line 0 0 sg13_lv_nmos w=4u l=0.3u
xw_eq eq_line 0 cparasitic C=37.2f

* The strobe drives one PMOS and one NMOS gate in each comparator (build/netlists/comparator.spice).
* The comparators are not drawn yet, so it has no wiring load.
xl_strobe_1 avdd strobe avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xl_strobe_2 avdd strobe avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xl_strobe_3 0 strobe 0 0 sg13_lv_nmos w=0.6u l=0.13u
xl_strobe_4 0 strobe 0 0 sg13_lv_nmos w=0.6u l=0.13u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk dvdd ph1 ph1_b ph2 ph2_b strobe v(xcg.nb) v(xcg.nbl) v(xcg.ph1l)
+ a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b a_up a_up_b a_dn a_dn_b a_mid
+ a_mid_b b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b b_up b_up_b b_dn b_dn_b b_mid b_mid_b
+ clr clr_b eq_line
tran 0.1n 14.05u 0 10n
wrdata clockgen_gaps.txt clk dvdd ph1 ph1_b ph2 ph2_b strobe v(xcg.nb) v(xcg.nbl) v(xcg.ph1l)
+ a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b a_up a_up_b a_dn a_dn_b a_mid
+ a_mid_b b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b b_up b_up_b b_dn b_dn_b b_mid b_mid_b
+ clr clr_b eq_line
rusage all
.endc

.end
