* DEMICA macro top level
*
* Every deck that includes this file defines the sequencer model itself,
* because $ROOT is replaced in decks only:
*
* .model sequencer_model d_cosim simulation="ivlng" delay=0.1n sim_args=["$ROOT/build/sequencer.vvp"]

.subckt demica avdd dvdd vss vinp vinn vrefp vrefn vcm clk pd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready

xcore avdd dvdd vss vinp vinn vrefp vrefn vcm clk pd run smp xfer sel_a dac_up dac_dn
+ cmp_hi cmp_lo adc_analog

* Sequencer inputs
* The bridges switch at half of DVDD. Their delay is kept well below the
* clockgen blank, which must cover every change of the registered lines.
aseq_in [clk pd cmp_hi cmp_lo] [clk_d pd_d cmp_hi_d cmp_lo_d] sequencer_input
.model sequencer_input adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=0.1n fall_delay=0.1n

* Sequencer
* The d_cosim ports follow the module's declaration order, inputs first,
* and code[9:0] maps most significant bit first.
aseq [clk_d pd_d cmp_hi_d cmp_lo_d]
+ [run_d smp_d xfer_d sel_a_d dac_up_d dac_dn_d ready_d done_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ sequencer_model

* Sequencer outputs
aseq_out [run_d smp_d xfer_d sel_a_d dac_up_d dac_dn_d ready_d done_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [run_a smp_a xfer_a sel_a_a dac_up_a dac_dn_a ready_a done_a
+ code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a]
+ sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=0.3n t_fall=0.3n

* Lines to the core
xbuf_run dvdd vss run_a run digital_buffer
xbuf_smp dvdd vss smp_a smp digital_buffer
xbuf_xfer dvdd vss xfer_a xfer digital_buffer
xbuf_sel_a dvdd vss sel_a_a sel_a digital_buffer
xbuf_dac_up dvdd vss dac_up_a dac_up digital_buffer
xbuf_dac_dn dvdd vss dac_dn_a dac_dn digital_buffer

* Wire loads between the core and the sequencer
xcw_run run vss cparasitic C=5f
xcw_smp smp vss cparasitic C=5f
xcw_xfer xfer vss cparasitic C=5f
xcw_sel_a sel_a vss cparasitic C=5f
xcw_dac_up dac_up vss cparasitic C=5f
xcw_dac_dn dac_dn vss cparasitic C=5f
xcw_cmp_hi cmp_hi vss cparasitic C=5f
xcw_cmp_lo cmp_lo vss cparasitic C=5f

* Output pins
xbuf_ready dvdd vss ready_a ready digital_buffer
xbuf_done dvdd vss done_a done digital_buffer
xbuf_code0 dvdd vss code0_a code0 digital_buffer
xbuf_code1 dvdd vss code1_a code1 digital_buffer
xbuf_code2 dvdd vss code2_a code2 digital_buffer
xbuf_code3 dvdd vss code3_a code3 digital_buffer
xbuf_code4 dvdd vss code4_a code4 digital_buffer
xbuf_code5 dvdd vss code5_a code5 digital_buffer
xbuf_code6 dvdd vss code6_a code6 digital_buffer
xbuf_code7 dvdd vss code7_a code7 digital_buffer
xbuf_code8 dvdd vss code8_a code8 digital_buffer
xbuf_code9 dvdd vss code9_a code9 digital_buffer

.ends demica

.subckt digital_buffer dvdd vss in out
* Wp = 2 Wn gave rise and fall of 87 and 82 ps into 20 fF at typical
xn1 middle in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 middle in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
* second stage sized for the pin load
xn2 out middle vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 out middle dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends digital_buffer
