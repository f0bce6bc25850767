v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -800 -1180 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -1160 0 0 {name=p3 lab=pd}
C {ipin.sym} -800 -1140 0 0 {name=p4 lab=vbn}
C {ipin.sym} -800 -1120 0 0 {name=p5 lab=vbp}
C {ipin.sym} -800 -1100 0 0 {name=p6 lab=vcm}
C {ipin.sym} -800 -1080 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -800 -1060 0 0 {name=p8 lab=vrefn}
C {ipin.sym} -800 -1040 0 0 {name=p9 lab=vinp}
C {ipin.sym} -800 -1020 0 0 {name=p10 lab=vinn}
C {ipin.sym} -800 -1000 0 0 {name=p11 lab=ph1}
C {ipin.sym} -800 -980 0 0 {name=p12 lab=ph1_b}
C {ipin.sym} -800 -960 0 0 {name=p13 lab=ph2}
C {ipin.sym} -800 -940 0 0 {name=p14 lab=ph2_b}
C {ipin.sym} -800 -920 0 0 {name=p15 lab=a_tv}
C {ipin.sym} -800 -900 0 0 {name=p16 lab=a_tv_b}
C {ipin.sym} -800 -880 0 0 {name=p17 lab=a_ta}
C {ipin.sym} -800 -860 0 0 {name=p18 lab=a_ta_b}
C {ipin.sym} -800 -840 0 0 {name=p19 lab=a_b1o}
C {ipin.sym} -800 -820 0 0 {name=p20 lab=a_b1o_b}
C {ipin.sym} -800 -800 0 0 {name=p21 lab=a_b2o}
C {ipin.sym} -800 -780 0 0 {name=p22 lab=a_b2o_b}
C {ipin.sym} -800 -760 0 0 {name=p23 lab=a_bi}
C {ipin.sym} -800 -740 0 0 {name=p24 lab=a_bi_b}
C {ipin.sym} -800 -720 0 0 {name=p25 lab=a_up}
C {ipin.sym} -800 -700 0 0 {name=p26 lab=a_up_b}
C {ipin.sym} -800 -680 0 0 {name=p27 lab=a_dn}
C {ipin.sym} -800 -660 0 0 {name=p28 lab=a_dn_b}
C {ipin.sym} -800 -640 0 0 {name=p29 lab=a_mid}
C {ipin.sym} -800 -620 0 0 {name=p30 lab=a_mid_b}
C {ipin.sym} -800 -600 0 0 {name=p31 lab=b_tv}
C {ipin.sym} -800 -580 0 0 {name=p32 lab=b_tv_b}
C {ipin.sym} -800 -560 0 0 {name=p33 lab=b_ta}
C {ipin.sym} -800 -540 0 0 {name=p34 lab=b_ta_b}
C {ipin.sym} -800 -520 0 0 {name=p35 lab=b_b1o}
C {ipin.sym} -800 -500 0 0 {name=p36 lab=b_b1o_b}
C {ipin.sym} -800 -480 0 0 {name=p37 lab=b_b2o}
C {ipin.sym} -800 -460 0 0 {name=p38 lab=b_b2o_b}
C {ipin.sym} -800 -440 0 0 {name=p39 lab=b_up}
C {ipin.sym} -800 -420 0 0 {name=p40 lab=b_up_b}
C {ipin.sym} -800 -400 0 0 {name=p41 lab=b_dn}
C {ipin.sym} -800 -380 0 0 {name=p42 lab=b_dn_b}
C {ipin.sym} -800 -360 0 0 {name=p43 lab=b_mid}
C {ipin.sym} -800 -340 0 0 {name=p44 lab=b_mid_b}
C {ipin.sym} -800 -320 0 0 {name=p45 lab=clr}
C {ipin.sym} -800 -300 0 0 {name=p46 lab=clr_b}
C {ipin.sym} -800 -280 0 0 {name=p47 lab=eq}
C {opin.sym} -800 -260 0 0 {name=p48 lab=outp}
C {opin.sym} -800 -240 0 0 {name=p49 lab=outn}
T {Bit block: two pairs of equal capacitors a side around one OTA. p side top plates reach the OTA inn, bottom plates outp.} -800 -1300 0 0 0.2 0.2 {}
C {ota.sym} 0 -1200 0 0 {name=x1}
C {lab_pin.sym} -80 -1330 0 0 {name=l49 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -80 -1310 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -1290 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} -80 -1270 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 -1250 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -1230 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 -1210 0 0 {name=l55 sig_type=std_logic lab=ph1}
C {lab_pin.sym} -80 -1190 0 0 {name=l56 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} -80 -1170 0 0 {name=l57 sig_type=std_logic lab=ph2}
C {lab_pin.sym} -80 -1150 0 0 {name=l58 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} -80 -1130 0 0 {name=l59 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} -80 -1110 0 0 {name=l60 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} 80 -1210 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 -1190 0 1 {name=l62 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 -800 0 0 {name=Ca1p model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l63 sig_type=std_logic lab=top_ap}
C {lab_pin.sym} 0 -770 0 0 {name=l64 sig_type=std_logic lab=bot_a1p}
T {0.8 pF, 23 x 23 um for 0.065% slope at 3 sigma} 30 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -800 0 0 {name=Ca2p model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -830 0 0 {name=l65 sig_type=std_logic lab=top_ap}
C {lab_pin.sym} 150 -770 0 0 {name=l66 sig_type=std_logic lab=bot_a2p}
C {sg13g2_pr/cap_cmim.sym} 300 -800 0 0 {name=Cb1p model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -830 0 0 {name=l67 sig_type=std_logic lab=top_bp}
C {lab_pin.sym} 300 -770 0 0 {name=l68 sig_type=std_logic lab=bot_b1p}
C {sg13g2_pr/cap_cmim.sym} 450 -800 0 0 {name=Cb2p model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -830 0 0 {name=l69 sig_type=std_logic lab=top_bp}
C {lab_pin.sym} 450 -770 0 0 {name=l70 sig_type=std_logic lab=bot_b2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MN0p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l87 sig_type=std_logic lab=top_ap}
C {lab_pin.sym} -20 -500 0 0 {name=l88 sig_type=std_logic lab=a_tv}
C {lab_pin.sym} 20 -470 0 1 {name=l89 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -500 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP0p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l91 sig_type=std_logic lab=top_ap}
C {lab_pin.sym} 180 -500 0 0 {name=l92 sig_type=std_logic lab=a_tv_b}
C {lab_pin.sym} 220 -530 0 1 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 -500 0 1 {name=l94 sig_type=std_logic lab=avdd}
T {top plate to VCM, opens first} 460 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MN1p l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l95 sig_type=std_logic lab=top_ap}
C {lab_pin.sym} -20 -380 0 0 {name=l96 sig_type=std_logic lab=a_ta}
C {lab_pin.sym} 20 -350 0 1 {name=l97 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} 20 -380 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=MP1p l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l99 sig_type=std_logic lab=top_ap}
C {lab_pin.sym} 180 -380 0 0 {name=l100 sig_type=std_logic lab=a_ta_b}
C {lab_pin.sym} 220 -410 0 1 {name=l101 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} 220 -380 0 1 {name=l102 sig_type=std_logic lab=avdd}
T {in the OTA loop, about 1 kOhm at 0.6 V} 460 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MN2p l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l103 sig_type=std_logic lab=bot_a1p}
C {lab_pin.sym} -20 -260 0 0 {name=l104 sig_type=std_logic lab=a_b1o}
C {lab_pin.sym} 20 -230 0 1 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -260 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MP2p l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l107 sig_type=std_logic lab=bot_a1p}
C {lab_pin.sym} 180 -260 0 0 {name=l108 sig_type=std_logic lab=a_b1o_b}
C {lab_pin.sym} 220 -290 0 1 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -260 0 1 {name=l110 sig_type=std_logic lab=avdd}
T {in the OTA loop} 460 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MN3p l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l111 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} -20 -140 0 0 {name=l112 sig_type=std_logic lab=a_b2o}
C {lab_pin.sym} 20 -110 0 1 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -140 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MP3p l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l115 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} 180 -140 0 0 {name=l116 sig_type=std_logic lab=a_b2o_b}
C {lab_pin.sym} 220 -170 0 1 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -140 0 1 {name=l118 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MN4p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l119 sig_type=std_logic lab=bot_a1p}
C {lab_pin.sym} -20 -20 0 0 {name=l120 sig_type=std_logic lab=a_bi}
C {lab_pin.sym} 20 10 0 1 {name=l121 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 20 -20 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -20 0 0 {name=MP4p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l123 sig_type=std_logic lab=bot_a1p}
C {lab_pin.sym} 180 -20 0 0 {name=l124 sig_type=std_logic lab=a_bi_b}
C {lab_pin.sym} 220 -50 0 1 {name=l125 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 220 -20 0 1 {name=l126 sig_type=std_logic lab=avdd}
T {1 kOhm source dominates} 460 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN5p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l127 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} -20 100 0 0 {name=l128 sig_type=std_logic lab=a_bi}
C {lab_pin.sym} 20 130 0 1 {name=l129 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 20 100 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP5p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l131 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} 180 100 0 0 {name=l132 sig_type=std_logic lab=a_bi_b}
C {lab_pin.sym} 220 70 0 1 {name=l133 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 220 100 0 1 {name=l134 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN6p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l135 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} -20 220 0 0 {name=l136 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 20 250 0 1 {name=l137 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 220 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=MP6p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l139 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} 180 220 0 0 {name=l140 sig_type=std_logic lab=a_up_b}
C {lab_pin.sym} 220 190 0 1 {name=l141 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 220 220 0 1 {name=l142 sig_type=std_logic lab=avdd}
T {sub-DAC} 460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MN7p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l143 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} -20 340 0 0 {name=l144 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 20 370 0 1 {name=l145 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 340 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MP7p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l147 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} 180 340 0 0 {name=l148 sig_type=std_logic lab=a_dn_b}
C {lab_pin.sym} 220 310 0 1 {name=l149 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 220 340 0 1 {name=l150 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MN8p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l151 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} -20 460 0 0 {name=l152 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 20 490 0 1 {name=l153 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 460 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MP8p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l155 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} 180 460 0 0 {name=l156 sig_type=std_logic lab=a_mid_b}
C {lab_pin.sym} 220 430 0 1 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 460 0 1 {name=l158 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MN9p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l159 sig_type=std_logic lab=top_bp}
C {lab_pin.sym} -20 580 0 0 {name=l160 sig_type=std_logic lab=b_tv}
C {lab_pin.sym} 20 610 0 1 {name=l161 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 580 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=MP9p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l163 sig_type=std_logic lab=top_bp}
C {lab_pin.sym} 180 580 0 0 {name=l164 sig_type=std_logic lab=b_tv_b}
C {lab_pin.sym} 220 550 0 1 {name=l165 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 580 0 1 {name=l166 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN10p l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l167 sig_type=std_logic lab=top_bp}
C {lab_pin.sym} -20 700 0 0 {name=l168 sig_type=std_logic lab=b_ta}
C {lab_pin.sym} 20 730 0 1 {name=l169 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} 20 700 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MP10p l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l171 sig_type=std_logic lab=top_bp}
C {lab_pin.sym} 180 700 0 0 {name=l172 sig_type=std_logic lab=b_ta_b}
C {lab_pin.sym} 220 670 0 1 {name=l173 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} 220 700 0 1 {name=l174 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MN11p l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l175 sig_type=std_logic lab=bot_b1p}
C {lab_pin.sym} -20 820 0 0 {name=l176 sig_type=std_logic lab=b_b1o}
C {lab_pin.sym} 20 850 0 1 {name=l177 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 820 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=MP11p l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l179 sig_type=std_logic lab=bot_b1p}
C {lab_pin.sym} 180 820 0 0 {name=l180 sig_type=std_logic lab=b_b1o_b}
C {lab_pin.sym} 220 790 0 1 {name=l181 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 820 0 1 {name=l182 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MN12p l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l183 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} -20 940 0 0 {name=l184 sig_type=std_logic lab=b_b2o}
C {lab_pin.sym} 20 970 0 1 {name=l185 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 940 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MP12p l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l187 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} 180 940 0 0 {name=l188 sig_type=std_logic lab=b_b2o_b}
C {lab_pin.sym} 220 910 0 1 {name=l189 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 940 0 1 {name=l190 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MN13p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l191 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} -20 1060 0 0 {name=l192 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 20 1090 0 1 {name=l193 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 1060 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1060 0 0 {name=MP13p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l195 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} 180 1060 0 0 {name=l196 sig_type=std_logic lab=b_up_b}
C {lab_pin.sym} 220 1030 0 1 {name=l197 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 220 1060 0 1 {name=l198 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MN14p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l199 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} -20 1180 0 0 {name=l200 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 20 1210 0 1 {name=l201 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 1180 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1180 0 0 {name=MP14p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l203 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} 180 1180 0 0 {name=l204 sig_type=std_logic lab=b_dn_b}
C {lab_pin.sym} 220 1150 0 1 {name=l205 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 220 1180 0 1 {name=l206 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN15p l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l207 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} -20 1300 0 0 {name=l208 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} 20 1330 0 1 {name=l209 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1300 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MP15p l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l211 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} 180 1300 0 0 {name=l212 sig_type=std_logic lab=b_mid_b}
C {lab_pin.sym} 220 1270 0 1 {name=l213 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 1300 0 1 {name=l214 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MN16p l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l215 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} -20 1420 0 0 {name=l216 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1450 0 1 {name=l217 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1420 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=MP16p l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 1 {name=l219 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} 180 1420 0 0 {name=l220 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 220 1390 0 1 {name=l221 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 1420 0 1 {name=l222 sig_type=std_logic lab=avdd}
T {clears the pair B charge in idle} 460 1410 0 0 0.2 0.2 {}
T {L = 0.3 um for mid-rail switches: the kit Vth falls with L, and 0.3 um gives the lowest R.W/L at ss, 0 C, 1.08 V} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=MD0p l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l223 sig_type=std_logic lab=top_ap}
C {lab_pin.sym} 1180 1700 0 0 {name=l224 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 1730 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1700 0 1 {name=l226 sig_type=std_logic lab=vss}
T {PD pull-down, L = 1 um for low leakage when on} 1260 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MD1p l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l227 sig_type=std_logic lab=top_bp}
C {lab_pin.sym} 1380 1700 0 0 {name=l228 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 1730 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1700 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=MD2p l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 1 {name=l231 sig_type=std_logic lab=bot_a1p}
C {lab_pin.sym} 1580 1700 0 0 {name=l232 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 1730 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1700 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=MD3p l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l235 sig_type=std_logic lab=bot_a2p}
C {lab_pin.sym} 1780 1700 0 0 {name=l236 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 1730 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1700 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1700 0 0 {name=MD4p l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 1 {name=l239 sig_type=std_logic lab=bot_b1p}
C {lab_pin.sym} 1980 1700 0 0 {name=l240 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2020 1730 0 1 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1700 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MD5p l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 1 {name=l243 sig_type=std_logic lab=bot_b2p}
C {lab_pin.sym} 2180 1700 0 0 {name=l244 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2220 1730 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1700 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MD6p l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l247 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} 2380 1700 0 0 {name=l248 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 1730 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1700 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -800 0 0 {name=Ca1n model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -830 0 0 {name=l251 sig_type=std_logic lab=top_an}
C {lab_pin.sym} 2400 -770 0 0 {name=l252 sig_type=std_logic lab=bot_a1n}
C {sg13g2_pr/cap_cmim.sym} 2550 -800 0 0 {name=Ca2n model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2550 -830 0 0 {name=l253 sig_type=std_logic lab=top_an}
C {lab_pin.sym} 2550 -770 0 0 {name=l254 sig_type=std_logic lab=bot_a2n}
C {sg13g2_pr/cap_cmim.sym} 2700 -800 0 0 {name=Cb1n model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -830 0 0 {name=l255 sig_type=std_logic lab=top_bn}
C {lab_pin.sym} 2700 -770 0 0 {name=l256 sig_type=std_logic lab=bot_b1n}
C {sg13g2_pr/cap_cmim.sym} 2850 -800 0 0 {name=Cb2n model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2850 -830 0 0 {name=l257 sig_type=std_logic lab=top_bn}
C {lab_pin.sym} 2850 -770 0 0 {name=l258 sig_type=std_logic lab=bot_b2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=MN0n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l275 sig_type=std_logic lab=top_an}
C {lab_pin.sym} 2380 -500 0 0 {name=l276 sig_type=std_logic lab=a_tv}
C {lab_pin.sym} 2420 -470 0 1 {name=l277 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2420 -500 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=MP0n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -470 0 1 {name=l279 sig_type=std_logic lab=top_an}
C {lab_pin.sym} 2580 -500 0 0 {name=l280 sig_type=std_logic lab=a_tv_b}
C {lab_pin.sym} 2620 -530 0 1 {name=l281 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 -500 0 1 {name=l282 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -380 0 0 {name=MN1n l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -410 0 1 {name=l283 sig_type=std_logic lab=top_an}
C {lab_pin.sym} 2380 -380 0 0 {name=l284 sig_type=std_logic lab=a_ta}
C {lab_pin.sym} 2420 -350 0 1 {name=l285 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 2420 -380 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -380 0 0 {name=MP1n l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -350 0 1 {name=l287 sig_type=std_logic lab=top_an}
C {lab_pin.sym} 2580 -380 0 0 {name=l288 sig_type=std_logic lab=a_ta_b}
C {lab_pin.sym} 2620 -410 0 1 {name=l289 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 2620 -380 0 1 {name=l290 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -260 0 0 {name=MN2n l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -290 0 1 {name=l291 sig_type=std_logic lab=bot_a1n}
C {lab_pin.sym} 2380 -260 0 0 {name=l292 sig_type=std_logic lab=a_b1o}
C {lab_pin.sym} 2420 -230 0 1 {name=l293 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 -260 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -260 0 0 {name=MP2n l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l295 sig_type=std_logic lab=bot_a1n}
C {lab_pin.sym} 2580 -260 0 0 {name=l296 sig_type=std_logic lab=a_b1o_b}
C {lab_pin.sym} 2620 -290 0 1 {name=l297 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 -260 0 1 {name=l298 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -140 0 0 {name=MN3n l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 1 {name=l299 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2380 -140 0 0 {name=l300 sig_type=std_logic lab=a_b2o}
C {lab_pin.sym} 2420 -110 0 1 {name=l301 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 -140 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -140 0 0 {name=MP3n l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=l303 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2580 -140 0 0 {name=l304 sig_type=std_logic lab=a_b2o_b}
C {lab_pin.sym} 2620 -170 0 1 {name=l305 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 -140 0 1 {name=l306 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -20 0 0 {name=MN4n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -50 0 1 {name=l307 sig_type=std_logic lab=bot_a1n}
C {lab_pin.sym} 2380 -20 0 0 {name=l308 sig_type=std_logic lab=a_bi}
C {lab_pin.sym} 2420 10 0 1 {name=l309 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2420 -20 0 1 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -20 0 0 {name=MP4n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 10 0 1 {name=l311 sig_type=std_logic lab=bot_a1n}
C {lab_pin.sym} 2580 -20 0 0 {name=l312 sig_type=std_logic lab=a_bi_b}
C {lab_pin.sym} 2620 -50 0 1 {name=l313 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2620 -20 0 1 {name=l314 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MN5n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l315 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2380 100 0 0 {name=l316 sig_type=std_logic lab=a_bi}
C {lab_pin.sym} 2420 130 0 1 {name=l317 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2420 100 0 1 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MP5n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l319 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2580 100 0 0 {name=l320 sig_type=std_logic lab=a_bi_b}
C {lab_pin.sym} 2620 70 0 1 {name=l321 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 2620 100 0 1 {name=l322 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=MN6n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l323 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2380 220 0 0 {name=l324 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 2420 250 0 1 {name=l325 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 220 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 220 0 0 {name=MP6n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l327 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2580 220 0 0 {name=l328 sig_type=std_logic lab=a_up_b}
C {lab_pin.sym} 2620 190 0 1 {name=l329 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2620 220 0 1 {name=l330 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 0 {name=MN7n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l331 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2380 340 0 0 {name=l332 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2420 370 0 1 {name=l333 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2420 340 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 340 0 0 {name=MP7n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l335 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2580 340 0 0 {name=l336 sig_type=std_logic lab=a_dn_b}
C {lab_pin.sym} 2620 310 0 1 {name=l337 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2620 340 0 1 {name=l338 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 460 0 0 {name=MN8n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=l339 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2380 460 0 0 {name=l340 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 2420 490 0 1 {name=l341 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2420 460 0 1 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 460 0 0 {name=MP8n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 490 0 1 {name=l343 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 2580 460 0 0 {name=l344 sig_type=std_logic lab=a_mid_b}
C {lab_pin.sym} 2620 430 0 1 {name=l345 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 460 0 1 {name=l346 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 580 0 0 {name=MN9n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l347 sig_type=std_logic lab=top_bn}
C {lab_pin.sym} 2380 580 0 0 {name=l348 sig_type=std_logic lab=b_tv}
C {lab_pin.sym} 2420 610 0 1 {name=l349 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2420 580 0 1 {name=l350 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 580 0 0 {name=MP9n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l351 sig_type=std_logic lab=top_bn}
C {lab_pin.sym} 2580 580 0 0 {name=l352 sig_type=std_logic lab=b_tv_b}
C {lab_pin.sym} 2620 550 0 1 {name=l353 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 580 0 1 {name=l354 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MN10n l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l355 sig_type=std_logic lab=top_bn}
C {lab_pin.sym} 2380 700 0 0 {name=l356 sig_type=std_logic lab=b_ta}
C {lab_pin.sym} 2420 730 0 1 {name=l357 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 2420 700 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 700 0 0 {name=MP10n l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l359 sig_type=std_logic lab=top_bn}
C {lab_pin.sym} 2580 700 0 0 {name=l360 sig_type=std_logic lab=b_ta_b}
C {lab_pin.sym} 2620 670 0 1 {name=l361 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 2620 700 0 1 {name=l362 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 820 0 0 {name=MN11n l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 790 0 1 {name=l363 sig_type=std_logic lab=bot_b1n}
C {lab_pin.sym} 2380 820 0 0 {name=l364 sig_type=std_logic lab=b_b1o}
C {lab_pin.sym} 2420 850 0 1 {name=l365 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 820 0 1 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 820 0 0 {name=MP11n l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 850 0 1 {name=l367 sig_type=std_logic lab=bot_b1n}
C {lab_pin.sym} 2580 820 0 0 {name=l368 sig_type=std_logic lab=b_b1o_b}
C {lab_pin.sym} 2620 790 0 1 {name=l369 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 820 0 1 {name=l370 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 940 0 0 {name=MN12n l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 910 0 1 {name=l371 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2380 940 0 0 {name=l372 sig_type=std_logic lab=b_b2o}
C {lab_pin.sym} 2420 970 0 1 {name=l373 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 940 0 1 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 940 0 0 {name=MP12n l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l375 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2580 940 0 0 {name=l376 sig_type=std_logic lab=b_b2o_b}
C {lab_pin.sym} 2620 910 0 1 {name=l377 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 940 0 1 {name=l378 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1060 0 0 {name=MN13n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l379 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2380 1060 0 0 {name=l380 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 2420 1090 0 1 {name=l381 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 1060 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1060 0 0 {name=MP13n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1090 0 1 {name=l383 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2580 1060 0 0 {name=l384 sig_type=std_logic lab=b_up_b}
C {lab_pin.sym} 2620 1030 0 1 {name=l385 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2620 1060 0 1 {name=l386 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1180 0 0 {name=MN14n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1150 0 1 {name=l387 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2380 1180 0 0 {name=l388 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2420 1210 0 1 {name=l389 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2420 1180 0 1 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1180 0 0 {name=MP14n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1210 0 1 {name=l391 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2580 1180 0 0 {name=l392 sig_type=std_logic lab=b_dn_b}
C {lab_pin.sym} 2620 1150 0 1 {name=l393 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2620 1180 0 1 {name=l394 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MN15n l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l395 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2380 1300 0 0 {name=l396 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} 2420 1330 0 1 {name=l397 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2420 1300 0 1 {name=l398 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=MP15n l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1330 0 1 {name=l399 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 2580 1300 0 0 {name=l400 sig_type=std_logic lab=b_mid_b}
C {lab_pin.sym} 2620 1270 0 1 {name=l401 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 1300 0 1 {name=l402 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1420 0 0 {name=MN16n l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1390 0 1 {name=l403 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 2380 1420 0 0 {name=l404 sig_type=std_logic lab=clr}
C {lab_pin.sym} 2420 1450 0 1 {name=l405 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 1420 0 1 {name=l406 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1420 0 0 {name=MP16n l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1450 0 1 {name=l407 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 2580 1420 0 0 {name=l408 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 2620 1390 0 1 {name=l409 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 1420 0 1 {name=l410 sig_type=std_logic lab=avdd}
T {L = 0.3 um for mid-rail switches: the kit Vth falls with L, and 0.3 um gives the lowest R.W/L at ss, 0 C, 1.08 V} 2400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1700 0 0 {name=MD0n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1670 0 1 {name=l411 sig_type=std_logic lab=top_an}
C {lab_pin.sym} 3580 1700 0 0 {name=l412 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3620 1730 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1700 0 1 {name=l414 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1700 0 0 {name=MD1n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1670 0 1 {name=l415 sig_type=std_logic lab=top_bn}
C {lab_pin.sym} 3780 1700 0 0 {name=l416 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3820 1730 0 1 {name=l417 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1700 0 1 {name=l418 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1700 0 0 {name=MD2n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1670 0 1 {name=l419 sig_type=std_logic lab=bot_a1n}
C {lab_pin.sym} 3980 1700 0 0 {name=l420 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4020 1730 0 1 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1700 0 1 {name=l422 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1700 0 0 {name=MD3n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1670 0 1 {name=l423 sig_type=std_logic lab=bot_a2n}
C {lab_pin.sym} 4180 1700 0 0 {name=l424 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4220 1730 0 1 {name=l425 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 1700 0 1 {name=l426 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1700 0 0 {name=MD4n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1670 0 1 {name=l427 sig_type=std_logic lab=bot_b1n}
C {lab_pin.sym} 4380 1700 0 0 {name=l428 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4420 1730 0 1 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1700 0 1 {name=l430 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1700 0 0 {name=MD5n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1670 0 1 {name=l431 sig_type=std_logic lab=bot_b2n}
C {lab_pin.sym} 4580 1700 0 0 {name=l432 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4620 1730 0 1 {name=l433 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 1700 0 1 {name=l434 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1700 0 0 {name=MD6n l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1670 0 1 {name=l435 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 4780 1700 0 0 {name=l436 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4820 1730 0 1 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 1700 0 1 {name=l438 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MEQ l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l439 sig_type=std_logic lab=ota_inn}
C {lab_pin.sym} -20 2000 0 0 {name=l440 sig_type=std_logic lab=eq}
C {lab_pin.sym} 20 2030 0 1 {name=l441 sig_type=std_logic lab=ota_inp}
C {lab_pin.sym} 20 2000 0 1 {name=l442 sig_type=std_logic lab=vss}
T {equaliser, 4 um for about 1 kOhm at the input common mode so that 200 fF settles in the 5 ns pulse} 60 2040 0 0 0.2 0.2 {}
