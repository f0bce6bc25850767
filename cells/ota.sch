v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -1600 -1000 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1600 -150 0 1 {name=p2 lab=vss}
C {ipin.sym} -1600 -590 0 0 {name=p3 lab=pd}
C {ipin.sym} -1600 -500 0 0 {name=p4 lab=vbn}
C {ipin.sym} -1600 -460 0 0 {name=p5 lab=vbp}
C {ipin.sym} -1600 -420 0 0 {name=p6 lab=vcm}
C {ipin.sym} -1600 -380 0 0 {name=p7 lab=ph1}
C {ipin.sym} -1600 -340 0 0 {name=p8 lab=ph1_b}
C {ipin.sym} -1600 -300 0 0 {name=p9 lab=ph2}
C {ipin.sym} -1600 -260 0 0 {name=p10 lab=ph2_b}
C {ipin.sym} -280 -500 0 0 {name=p11 lab=inp}
C {ipin.sym} -280 -395 0 0 {name=p12 lab=inn}
C {opin.sym} 2350 -810 0 0 {name=p13 lab=outp}
C {opin.sym} 2350 -380 0 0 {name=p14 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -840 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -340 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 -840 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 -340 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -960 0 0 {name=MCUT l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -340 0 0 {name=MT l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -500 0 0 {name=M1P l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -500 0 1 {name=M1N l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -840 0 0 {name=MTP l=1u w=14.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -840 0 0 {name=MTN l=1u w=14.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 -840 0 0 {name=MCP l=1u w=21.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1070 -840 0 0 {name=MCN l=1u w=21.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -660 0 0 {name=MPCP l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -660 0 0 {name=MPCN l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -500 0 0 {name=MNCP l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -500 0 0 {name=MNCN l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -340 0 0 {name=MSP l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -340 0 0 {name=MSN l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 -840 0 0 {name=MBN1 l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -950 -340 0 0 {name=MBN2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -340 0 0 {name=MBP1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -840 0 0 {name=MBP2 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 -340 0 0 {name=M2P l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -340 0 0 {name=M2N l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 -840 0 0 {name=MLP l=1u w=79.2u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -840 0 0 {name=MLN l=1u w=79.2u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1350 -490 0 1 {name=RZP w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 -490 0 0 {name=RZN w=1u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1350 -400 0 0 {name=CCP model=cap_cmim w=34u l=46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -400 0 1 {name=CCN model=cap_cmim w=34u l=46u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -500 0 1 {name=MCI l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2510 -840 0 0 {name=MCD l=1u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -840 0 0 {name=MRP l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -340 0 0 {name=MRN l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 -655 0 0 {name=CFP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 -310 2 1 {name=CFN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3170 -635 0 1 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3170 -365 2 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 -725 0 0 {name=MS1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -725 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 -545 0 0 {name=MS2N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -545 0 0 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 -275 0 0 {name=MS3N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -275 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 -455 0 0 {name=MS4N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -455 0 0 {name=MS4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -725 0 0 {name=MS5N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -725 0 0 {name=MS5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -545 0 0 {name=MS6N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -545 0 0 {name=MS6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -275 0 0 {name=MS7N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -275 0 0 {name=MS7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -455 0 0 {name=MS8N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -455 0 0 {name=MS8P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -960 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -960 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -240 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 -240 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -400 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -240 0 0 {name=MPD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 -240 0 0 {name=MPD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -240 0 0 {name=MPD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 -240 0 0 {name=MPD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Folded-cascode and common-source OTA with SC CMFB} -1600 -1160 0 0 0.3 0.3 {}
T {NMOS bulks are on vss and PMOS bulks on avdd, not drawn} -1600 -1110 0 0 0.2 0.2 {}
T {PD from the level
shifter, buffered} -1555 -800 0 0 0.2 0.2 {}
T {short-channel cut for every branch,
wide enough to drop no more than the bias cell's cut} -990 -978 0 0 0.2 0.2 {}
T {2 uA} -840 -835 0 0 0.2 0.2 {}
T {sets the sink drain voltage} -915 -430 0 0 0.2 0.2 {}
T {sets the fold
node voltage} -465 -400 0 0 0.2 0.2 {}
T {2 uA} -390 -330 0 0 0.2 0.2 {}
T {L for low Vth, area for offset} -330 -560 0 0 0.2 0.2 {}
T {20 uA, 10 units of vbn} 80 -345 0 0 0.2 0.2 {}
T {8 uA, below the sink current so that
the CMFB covers a starved input pair} 100 -875 0 0 0.2 0.2 {}
T {12 uA set by
the CMFB} 680 -805 0 0 0.2 0.2 {}
T {PMOS cascode} 460 -670 0 0 0.2 0.2 {}
T {NMOS cascode} 460 -510 0 0 0.2 0.2 {}
T {10 uA, 5 units of vbn} 460 -345 0 0 0.2 0.2 {}
T {44 uA, Vov near
0.14 V at fast_hot} 1580 -820 0 0 0.2 0.2 {}
T {short L keeps
first-stage headroom} 1500 -303 0 0 0.2 0.2 {}
T {nulling resistor} 1255 -535 0 0 0.2 0.2 {}
T {Miller capacitor, 34 x 46 um
for phase margin and noise} 1254 -366 0 0 0.2 0.2 {}
T {mirrors 1:3
into MCP, MCN} 2620 -835 0 0 0.2 0.2 {}
T {4 uA, long L for a low CM loop gain} 2260 -548 0 0 0.2 0.2 {}
T {sense capacitor} 2865 -610 0 0 0.2 0.2 {}
T {to the output in ph2} 2900 -795 0 0 0.2 0.2 {}
T {switched capacitor} 3185 -670 0 0 0.2 0.2 {}
T {to the references in ph1} 3430 -795 0 0 0.2 0.2 {}
T {2 uA} 3990 -835 0 0 0.2 0.2 {}
T {one finger of MCI at
its nominal current} 3920 -505 0 0 0.2 0.2 {}
C {lab_pin.sym} -1380 -840 0 0 {name=l1 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -1380 -340 0 0 {name=l2 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -1230 -840 0 0 {name=l3 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -1230 -340 0 0 {name=l4 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} -1300 -590 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -1080 -960 0 0 {name=l6 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_wire.sym} -1150 -590 0 0 {name=l7 sig_type=std_logic lab=pdh}
C {lab_wire.sym} -880 -920 0 0 {name=l8 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} -930 -840 0 0 {name=l9 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -930 -340 0 0 {name=l10 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -970 -840 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -880 -590 0 1 {name=l12 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -740 -240 0 0 {name=l13 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -780 -240 0 0 {name=l14 sig_type=std_logic lab=pdh}
C {lab_pin.sym} -480 -840 0 0 {name=l15 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -480 -340 0 0 {name=l16 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -520 -340 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -430 -590 0 1 {name=l18 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -360 -960 0 0 {name=l19 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -400 -960 0 0 {name=l20 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -130 -500 0 0 {name=l21 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 130 -500 0 0 {name=l22 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 0 -340 0 0 {name=l23 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} -60 -420 0 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 -340 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 370 -840 0 0 {name=l26 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 590 -840 0 0 {name=l27 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 370 -660 0 0 {name=l28 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 370 -500 0 0 {name=l29 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 370 -340 0 0 {name=l30 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 330 -840 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 550 -840 0 0 {name=l32 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 330 -660 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 330 -500 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 330 -340 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 410 -420 0 1 {name=l36 sig_type=std_logic lab=sink_p}
C {lab_wire.sym} 550 -760 0 0 {name=l37 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 870 -840 0 0 {name=l38 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1090 -840 0 0 {name=l39 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 870 -660 0 0 {name=l40 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 870 -500 0 0 {name=l41 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 870 -340 0 0 {name=l42 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 830 -840 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1050 -840 0 0 {name=l44 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 830 -660 0 0 {name=l45 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 830 -500 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 830 -340 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 910 -420 0 1 {name=l48 sig_type=std_logic lab=sink_n}
C {lab_wire.sym} 1050 -760 0 0 {name=l49 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1490 -840 0 0 {name=l50 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1490 -340 0 0 {name=l51 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1450 -840 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1240 -560 0 0 {name=l53 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1380 -445 0 1 {name=l54 sig_type=std_logic lab=comp_p}
C {lab_pin.sym} 1300 -240 0 0 {name=l55 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1260 -240 0 0 {name=l56 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1640 -240 0 0 {name=l57 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1600 -240 0 0 {name=l58 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 2040 -840 0 0 {name=l59 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 2040 -340 0 0 {name=l60 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2000 -840 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1790 -610 0 0 {name=l62 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1880 -445 0 0 {name=l63 sig_type=std_logic lab=comp_n}
C {lab_pin.sym} 1850 -240 0 0 {name=l64 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1810 -240 0 0 {name=l65 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 2190 -240 0 0 {name=l66 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2150 -240 0 0 {name=l67 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 2530 -840 0 0 {name=l68 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 2530 -500 0 0 {name=l69 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2490 -700 0 0 {name=l70 sig_type=std_logic lab=cmctl}
C {lab_pin.sym} 2370 -960 0 0 {name=l71 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 2330 -960 0 0 {name=l72 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2640 -400 0 0 {name=l73 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2600 -400 0 0 {name=l74 sig_type=std_logic lab=pdh}
C {lab_wire.sym} 2830 -500 0 0 {name=l75 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 3070 -725 0 0 {name=l76 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3270 -725 0 0 {name=l77 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3030 -725 0 0 {name=l78 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 3230 -725 0 0 {name=l79 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 3070 -545 0 0 {name=l80 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3270 -545 0 0 {name=l81 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3030 -545 0 0 {name=l82 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 3230 -545 0 0 {name=l83 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 3070 -455 0 0 {name=l84 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3270 -455 0 0 {name=l85 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3030 -455 0 0 {name=l86 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 3230 -455 0 0 {name=l87 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 3070 -275 0 0 {name=l88 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3270 -275 0 0 {name=l89 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3030 -275 0 0 {name=l90 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 3230 -275 0 0 {name=l91 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 3470 -725 0 0 {name=l92 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3670 -725 0 0 {name=l93 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3430 -725 0 0 {name=l94 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 3630 -725 0 0 {name=l95 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 3470 -545 0 0 {name=l96 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3670 -545 0 0 {name=l97 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3430 -545 0 0 {name=l98 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 3630 -545 0 0 {name=l99 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 3470 -455 0 0 {name=l100 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3670 -455 0 0 {name=l101 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3430 -455 0 0 {name=l102 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 3630 -455 0 0 {name=l103 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 3470 -275 0 0 {name=l104 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3670 -275 0 0 {name=l105 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3430 -275 0 0 {name=l106 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 3630 -275 0 0 {name=l107 sig_type=std_logic lab=ph1_b}
C {lab_wire.sym} 3450 -680 0 0 {name=l108 sig_type=std_logic lab=store_top_p}
C {lab_wire.sym} 3450 -590 0 0 {name=l109 sig_type=std_logic lab=store_bot_p}
C {lab_wire.sym} 3450 -410 0 0 {name=l110 sig_type=std_logic lab=store_bot_n}
C {lab_wire.sym} 3450 -320 0 0 {name=l111 sig_type=std_logic lab=store_top_n}
C {lab_pin.sym} 3670 -770 0 1 {name=l112 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3670 -230 0 1 {name=l113 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3670 -500 0 1 {name=l114 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 3900 -840 0 0 {name=l115 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3900 -340 0 0 {name=l116 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3860 -840 0 0 {name=l117 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3940 -590 0 1 {name=l118 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 4000 -240 0 0 {name=l119 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 3960 -240 0 0 {name=l120 sig_type=std_logic lab=pdh}
N -1600 -1000 4060 -1000 {}
N -1600 -150 4060 -150 {}
N -1380 -1000 -1380 -870 {}
N -1380 -310 -1380 -150 {}
N -1380 -810 -1380 -370 {}
N -1440 -840 -1420 -840 {}
N -1440 -840 -1440 -340 {}
N -1440 -340 -1420 -340 {}
N -1600 -590 -1440 -590 {}
N -1230 -1000 -1230 -870 {}
N -1230 -310 -1230 -150 {}
N -1230 -810 -1230 -370 {}
N -1290 -840 -1270 -840 {}
N -1290 -840 -1290 -340 {}
N -1290 -340 -1270 -340 {}
N -1380 -590 -1290 -590 {}
N -1080 -1000 -1080 -990 {}
N -1080 -930 -1080 -920 {}
N -1230 -590 -1140 -590 {}
N -1140 -960 -1140 -590 {}
N -1140 -960 -1120 -960 {}
N -1080 -920 4060 -920 {}
N -930 -920 -930 -870 {}
N -930 -310 -930 -150 {}
N -930 -810 -930 -370 {}
N -990 -340 -970 -340 {}
N -990 -400 -990 -340 {}
N -990 -400 -930 -400 {}
N -930 -590 -880 -590 {}
N -740 -210 -740 -150 {}
N -740 -450 -740 -270 {}
N -930 -450 -740 -450 {}
N -480 -920 -480 -870 {}
N -480 -310 -480 -150 {}
N -480 -810 -480 -370 {}
N -540 -840 -520 -840 {}
N -540 -840 -540 -780 {}
N -540 -780 -480 -780 {}
N -480 -590 -430 -590 {}
N -360 -1000 -360 -990 {}
N -360 -930 -360 -740 {}
N -480 -740 -360 -740 {}
N -280 -500 -170 -500 {}
N -130 -470 -130 -420 {}
N -130 -420 130 -420 {}
N 130 -470 130 -420 {}
N 0 -420 0 -370 {}
N 0 -310 0 -150 {}
N -280 -395 230 -395 {}
N 230 -500 230 -395 {}
N 170 -500 230 -500 {}
N 370 -920 370 -870 {}
N 370 -810 370 -760 {}
N 590 -920 590 -870 {}
N 590 -810 590 -760 {}
N 370 -760 590 -760 {}
N 370 -760 370 -690 {}
N 370 -630 370 -530 {}
N 370 -470 370 -370 {}
N 370 -310 370 -150 {}
N 370 -420 410 -420 {}
N 870 -920 870 -870 {}
N 870 -810 870 -760 {}
N 1090 -920 1090 -870 {}
N 1090 -810 1090 -760 {}
N 870 -760 1090 -760 {}
N 870 -760 870 -690 {}
N 870 -630 870 -530 {}
N 870 -470 870 -370 {}
N 870 -310 870 -150 {}
N 870 -420 910 -420 {}
N -130 -745 -130 -530 {}
N -130 -745 370 -745 {}
N 130 -715 130 -530 {}
N 130 -715 870 -715 {}
N 1490 -920 1490 -870 {}
N 1490 -810 1490 -370 {}
N 1490 -310 1490 -150 {}
N 370 -560 1250 -560 {}
N 1250 -560 1250 -340 {}
N 1250 -340 1450 -340 {}
N 1250 -560 1350 -560 {}
N 1350 -560 1350 -520 {}
N 1350 -460 1350 -430 {}
N 1350 -370 1490 -370 {}
N 1350 -445 1380 -445 {}
N 1300 -210 1300 -150 {}
N 1300 -340 1300 -270 {}
N 1640 -210 1640 -150 {}
N 1640 -420 1640 -270 {}
N 1490 -420 1640 -420 {}
N 2040 -920 2040 -870 {}
N 2040 -810 2040 -370 {}
N 2040 -310 2040 -150 {}
N 870 -610 1800 -610 {}
N 1800 -610 1800 -340 {}
N 1800 -340 2000 -340 {}
N 1800 -610 1900 -610 {}
N 1900 -610 1900 -520 {}
N 1900 -460 1900 -430 {}
N 1900 -370 2040 -370 {}
N 1880 -445 1900 -445 {}
N 1850 -210 1850 -150 {}
N 1850 -340 1850 -270 {}
N 2190 -210 2190 -150 {}
N 2190 -420 2190 -270 {}
N 2040 -420 2410 -420 {}
N 1490 -770 3270 -770 {}
N 2350 -810 2350 -770 {}
N 2410 -420 2410 -230 {}
N 2410 -230 3270 -230 {}
N 2350 -420 2350 -380 {}
N 2530 -920 2530 -870 {}
N 2530 -810 2530 -530 {}
N 2530 -470 2530 -150 {}
N 2470 -840 2490 -840 {}
N 2470 -840 2470 -795 {}
N 2470 -795 2530 -795 {}
N 2490 -700 2530 -700 {}
N 2370 -1000 2370 -990 {}
N 2370 -930 2370 -840 {}
N 2370 -840 2470 -840 {}
N 2640 -370 2640 -150 {}
N 2640 -500 2640 -430 {}
N 2570 -500 3270 -500 {}
N 2850 -770 2850 -685 {}
N 2850 -625 2850 -500 {}
N 2850 -500 2850 -340 {}
N 2850 -280 2850 -230 {}
N 3070 -770 3070 -755 {}
N 3270 -695 3270 -680 {}
N 3070 -695 3070 -680 {}
N 3270 -770 3270 -755 {}
N 3070 -680 3270 -680 {}
N 3170 -680 3170 -665 {}
N 3170 -605 3170 -590 {}
N 3070 -590 3070 -575 {}
N 3270 -515 3270 -500 {}
N 3070 -515 3070 -500 {}
N 3270 -590 3270 -575 {}
N 3070 -590 3270 -590 {}
N 3070 -500 3070 -485 {}
N 3270 -425 3270 -410 {}
N 3070 -425 3070 -410 {}
N 3270 -500 3270 -485 {}
N 3070 -410 3270 -410 {}
N 3170 -410 3170 -395 {}
N 3170 -335 3170 -320 {}
N 3070 -320 3070 -305 {}
N 3270 -245 3270 -230 {}
N 3070 -245 3070 -230 {}
N 3270 -320 3270 -305 {}
N 3070 -320 3270 -320 {}
N 3470 -770 3470 -755 {}
N 3670 -695 3670 -680 {}
N 3470 -695 3470 -680 {}
N 3670 -770 3670 -755 {}
N 3470 -770 3670 -770 {}
N 3470 -680 3670 -680 {}
N 3470 -590 3470 -575 {}
N 3670 -515 3670 -500 {}
N 3470 -515 3470 -500 {}
N 3670 -590 3670 -575 {}
N 3470 -590 3670 -590 {}
N 3470 -500 3670 -500 {}
N 3470 -500 3470 -485 {}
N 3670 -425 3670 -410 {}
N 3470 -425 3470 -410 {}
N 3670 -500 3670 -485 {}
N 3470 -410 3670 -410 {}
N 3470 -320 3470 -305 {}
N 3670 -245 3670 -230 {}
N 3470 -245 3470 -230 {}
N 3670 -320 3670 -305 {}
N 3470 -320 3670 -320 {}
N 3470 -230 3670 -230 {}
N 3270 -680 3470 -680 {}
N 3270 -590 3470 -590 {}
N 3270 -410 3470 -410 {}
N 3270 -320 3470 -320 {}
N 3900 -920 3900 -870 {}
N 3900 -310 3900 -150 {}
N 3900 -810 3900 -370 {}
N 3840 -340 3860 -340 {}
N 3840 -400 3840 -340 {}
N 3840 -400 3900 -400 {}
N 3900 -590 3940 -590 {}
N 4000 -210 4000 -150 {}
N 4000 -440 4000 -270 {}
N 3900 -440 4000 -440 {}
