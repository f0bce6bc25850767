v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 40 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 60 0 0 {name=p4 lab=vbn}
C {ipin.sym} -200 80 0 0 {name=p5 lab=vbp}
C {ipin.sym} -200 100 0 0 {name=p6 lab=vcm}
C {ipin.sym} -200 120 0 0 {name=p7 lab=ph1}
C {ipin.sym} -200 140 0 0 {name=p8 lab=ph1_b}
C {ipin.sym} -200 160 0 0 {name=p9 lab=ph2}
C {ipin.sym} -200 180 0 0 {name=p10 lab=ph2_b}
C {ipin.sym} -200 200 0 0 {name=p11 lab=inp}
C {ipin.sym} -200 220 0 0 {name=p12 lab=inn}
C {opin.sym} -200 240 0 0 {name=p13 lab=outp}
C {opin.sym} -200 260 0 0 {name=p14 lab=outn}
T {Folded-cascode and common-source OTA with SC CMFB} -200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {PD from DVDD, re-buffered on AVDD} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 30 0 1 {name=l9 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 760 -30 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l13 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1080 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=MCUT l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l17 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1360 0 0 0 {name=l18 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1400 -30 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1400 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {short-channel cut for every branch} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MT l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {20 uA, 10 units of vbn} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1P l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {L for low Vth, area for offset} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M1N l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l29 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 230 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MTP l=1u w=14.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 230 0 1 {name=l33 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 720 200 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 170 0 1 {name=l35 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 760 200 0 1 {name=l36 sig_type=std_logic lab=avdd}
T {8 uA, below the sink current so that the CMFB covers a starved input pair} 780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 200 0 0 {name=MTN l=1u w=14.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l37 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1040 200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 170 0 1 {name=l39 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1080 200 0 1 {name=l40 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 200 0 0 {name=MCP l=1u w=21.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 230 0 1 {name=l41 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1360 200 0 0 {name=l42 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 1400 170 0 1 {name=l43 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1400 200 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {12 uA set by the CMFB} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MCN l=1u w=21.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l45 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1680 200 0 0 {name=l46 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 1720 170 0 1 {name=l47 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1720 200 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MPCP l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l49 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 80 400 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 120 370 0 1 {name=l51 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 120 400 0 1 {name=l52 sig_type=std_logic lab=avdd}
T {PMOS cascode} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MPCN l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l53 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 400 400 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 440 370 0 1 {name=l55 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 440 400 0 1 {name=l56 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 400 0 0 {name=MNCP l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 370 0 1 {name=l57 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 720 400 0 0 {name=l58 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 760 430 0 1 {name=l59 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 760 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {NMOS cascode} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 400 0 0 {name=MNCN l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 370 0 1 {name=l61 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1040 400 0 0 {name=l62 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1080 430 0 1 {name=l63 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 1080 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 400 0 0 {name=MSP l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l65 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 1360 400 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1400 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {10 uA, 5 units of vbn} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MSN l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l69 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 1680 400 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MBN1 l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l73 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 80 600 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 570 0 1 {name=l75 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 120 600 0 1 {name=l76 sig_type=std_logic lab=avdd}
T {2 uA} 140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MBN2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l77 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 600 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {sets the sink drain voltage} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 0 {name=MBP1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 570 0 1 {name=l81 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 720 600 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {2 uA} 780 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 600 0 0 {name=MBP2 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l85 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1040 600 0 0 {name=l86 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1080 570 0 1 {name=l87 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1080 600 0 1 {name=l88 sig_type=std_logic lab=avdd}
T {sets the fold node voltage} 1100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 600 0 0 {name=M2P l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1360 600 0 0 {name=l90 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1400 630 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {short L keeps first-stage headroom} 1420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M2N l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 600 0 0 {name=l94 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1720 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MLP l=1u w=79.2u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 800 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 770 0 1 {name=l99 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 120 800 0 1 {name=l100 sig_type=std_logic lab=avdd}
T {44 uA, Vov near 0.14 V at fast_hot} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MLN l=1u w=79.2u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 800 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 770 0 1 {name=l103 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 440 800 0 1 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rppd.sym} 740 800 0 0 {name=RZP w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 770 0 1 {name=l105 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 740 830 0 1 {name=l106 sig_type=std_logic lab=comp_p}
T {nulling resistor} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 800 0 0 {name=RZN w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 770 0 1 {name=l107 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1060 830 0 1 {name=l108 sig_type=std_logic lab=comp_n}
C {sg13g2_pr/cap_cmim.sym} 1380 800 0 0 {name=CCP model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 770 0 1 {name=l109 sig_type=std_logic lab=comp_p}
C {lab_pin.sym} 1380 830 0 1 {name=l110 sig_type=std_logic lab=outp}
T {Miller capacitor} 1420 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 800 0 0 {name=CCN model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l111 sig_type=std_logic lab=comp_n}
C {lab_pin.sym} 1700 830 0 1 {name=l112 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MCI l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l113 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 80 1000 0 0 {name=l114 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 120 1030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {4 uA, long L for a low CM loop gain} 140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MCD l=1u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l117 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 400 1000 0 0 {name=l118 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 440 970 0 1 {name=l119 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 440 1000 0 1 {name=l120 sig_type=std_logic lab=avdd}
T {mirrors 1:3 into MCP, MCN} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1000 0 0 {name=MRP l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1030 0 1 {name=l121 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 720 1000 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 970 0 1 {name=l123 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 760 1000 0 1 {name=l124 sig_type=std_logic lab=avdd}
T {2 uA} 780 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1000 0 0 {name=MRN l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 970 0 1 {name=l125 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1040 1000 0 0 {name=l126 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1080 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {one finger of MCI at its nominal current} 1100 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 1000 0 0 {name=CFP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 1030 0 1 {name=l130 sig_type=std_logic lab=vcmfb}
T {sense capacitor} 1420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1000 0 0 {name=CFN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l131 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 1030 0 1 {name=l132 sig_type=std_logic lab=vcmfb}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1170 0 1 {name=l133 sig_type=std_logic lab=store_top_p}
C {lab_pin.sym} 100 1230 0 1 {name=l134 sig_type=std_logic lab=store_bot_p}
T {switched capacitor} 140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l135 sig_type=std_logic lab=store_top_n}
C {lab_pin.sym} 420 1230 0 1 {name=l136 sig_type=std_logic lab=store_bot_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1200 0 0 {name=MS1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1170 0 1 {name=l137 sig_type=std_logic lab=store_top_p}
C {lab_pin.sym} 720 1200 0 0 {name=l138 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 760 1230 0 1 {name=l139 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {to the output in ph2} 780 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1200 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1230 0 1 {name=l141 sig_type=std_logic lab=store_top_p}
C {lab_pin.sym} 1040 1200 0 0 {name=l142 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1080 1170 0 1 {name=l143 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 1200 0 1 {name=l144 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1200 0 0 {name=MS2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l145 sig_type=std_logic lab=store_bot_p}
C {lab_pin.sym} 1360 1200 0 0 {name=l146 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1400 1230 0 1 {name=l147 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1400 1200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 1 {name=l149 sig_type=std_logic lab=store_bot_p}
C {lab_pin.sym} 1680 1200 0 0 {name=l150 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1720 1170 0 1 {name=l151 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1720 1200 0 1 {name=l152 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MS3N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l153 sig_type=std_logic lab=store_top_n}
C {lab_pin.sym} 80 1400 0 0 {name=l154 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 120 1430 0 1 {name=l155 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 1400 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 1 {name=l157 sig_type=std_logic lab=store_top_n}
C {lab_pin.sym} 400 1400 0 0 {name=l158 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 440 1370 0 1 {name=l159 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 1400 0 1 {name=l160 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1400 0 0 {name=MS4N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1370 0 1 {name=l161 sig_type=std_logic lab=store_bot_n}
C {lab_pin.sym} 720 1400 0 0 {name=l162 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 760 1430 0 1 {name=l163 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 760 1400 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1400 0 0 {name=MS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1430 0 1 {name=l165 sig_type=std_logic lab=store_bot_n}
C {lab_pin.sym} 1040 1400 0 0 {name=l166 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1080 1370 0 1 {name=l167 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1080 1400 0 1 {name=l168 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1400 0 0 {name=MS5N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 1 {name=l169 sig_type=std_logic lab=store_top_p}
C {lab_pin.sym} 1360 1400 0 0 {name=l170 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1400 1430 0 1 {name=l171 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1400 1400 0 1 {name=l172 sig_type=std_logic lab=vss}
T {to the references in ph1} 1420 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1400 0 0 {name=MS5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1430 0 1 {name=l173 sig_type=std_logic lab=store_top_p}
C {lab_pin.sym} 1680 1400 0 0 {name=l174 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1720 1370 0 1 {name=l175 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 1400 0 1 {name=l176 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MS6N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l177 sig_type=std_logic lab=store_bot_p}
C {lab_pin.sym} 80 1600 0 0 {name=l178 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 120 1630 0 1 {name=l179 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 120 1600 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MS6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l181 sig_type=std_logic lab=store_bot_p}
C {lab_pin.sym} 400 1600 0 0 {name=l182 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 440 1570 0 1 {name=l183 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 440 1600 0 1 {name=l184 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1600 0 0 {name=MS7N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1570 0 1 {name=l185 sig_type=std_logic lab=store_top_n}
C {lab_pin.sym} 720 1600 0 0 {name=l186 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 760 1630 0 1 {name=l187 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 760 1600 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1600 0 0 {name=MS7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1630 0 1 {name=l189 sig_type=std_logic lab=store_top_n}
C {lab_pin.sym} 1040 1600 0 0 {name=l190 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1080 1570 0 1 {name=l191 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 1600 0 1 {name=l192 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1600 0 0 {name=MS8N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l193 sig_type=std_logic lab=store_bot_n}
C {lab_pin.sym} 1360 1600 0 0 {name=l194 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1400 1630 0 1 {name=l195 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1400 1600 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1600 0 0 {name=MS8P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1630 0 1 {name=l197 sig_type=std_logic lab=store_bot_n}
C {lab_pin.sym} 1680 1600 0 0 {name=l198 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1720 1570 0 1 {name=l199 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1720 1600 0 1 {name=l200 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l201 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 80 1800 0 0 {name=l202 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 120 1770 0 1 {name=l203 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 120 1800 0 1 {name=l204 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1830 0 1 {name=l205 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 400 1800 0 0 {name=l206 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 1770 0 1 {name=l207 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 440 1800 0 1 {name=l208 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1800 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1770 0 1 {name=l209 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 720 1800 0 0 {name=l210 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 760 1830 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1800 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1800 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1770 0 1 {name=l213 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1040 1800 0 0 {name=l214 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1080 1830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1800 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1800 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 1 {name=l217 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1360 1800 0 0 {name=l218 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1400 1830 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1800 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1800 0 0 {name=MPD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 0 1 {name=l221 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1680 1800 0 0 {name=l222 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1720 1830 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1800 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2000 0 0 {name=MPD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 1 {name=l225 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 80 2000 0 0 {name=l226 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 120 2030 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2000 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2000 0 0 {name=MPD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1970 0 1 {name=l229 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 2000 0 0 {name=l230 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 440 2030 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2000 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2000 0 0 {name=MPD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1970 0 1 {name=l233 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 2000 0 0 {name=l234 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 760 2030 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2000 0 1 {name=l236 sig_type=std_logic lab=vss}
