* DEMICA analog core

.subckt adc_analog avdd dvdd vss vinp vinn vrefp vrefn vcm clk pd run smp xfer sel_a dac_up dac_dn cmp_hi cmp_lo

* PD at the AVDD level for every cell but the clock generator
xshift avdd dvdd vss pd pd_avdd level_shifter

xbias avdd vss pd_avdd vbn vbp bias

xladder avdd vss pd_avdd vrefp vrefn tap_hi tap_lo ladder

* upper comparator decides at +Vref/4, the lower one sees the residue inverted
xcmphi avdd vss pd_avdd strobe outp outn tap_hi tap_lo cmp_hi comparator
xcmplo avdd vss pd_avdd strobe outn outp tap_hi tap_lo cmp_lo comparator

xclock dvdd vss pd clk run smp xfer sel_a dac_up dac_dn ph1 ph1_b ph2 ph2_b strobe
+ a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b a_up a_up_b a_dn a_dn_b a_mid
+ a_mid_b b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b b_up b_up_b b_dn b_dn_b b_mid b_mid_b
+ clr clr_b eq
+ clockgen

xbit avdd vss pd_avdd vbn vbp vcm vrefp vrefn vinp vinn ph1 ph1_b ph2 ph2_b
+ a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b a_up a_up_b a_dn a_dn_b a_mid
+ a_mid_b b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b b_up b_up_b b_dn b_dn_b b_mid b_mid_b
+ clr clr_b eq
+ outp outn bitblock

* Estimated loads of the wires between cells. Each drawn cell brings its own wiring in its
* extracted netlist, so these were moved here from the cells' schematics unchanged.
xcw_pd_avdd pd_avdd vss cparasitic C=30f
xcw_vbn vbn vss cparasitic C=10f
xcw_vbp vbp avdd cparasitic C=10f
xcw_ph1 ph1 vss cparasitic C=15f
xcw_cmp_hi cmp_hi vss cparasitic C=5f
xcw_cmp_lo cmp_lo vss cparasitic C=5f

.ends adc_analog
