v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -1150 -640 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1150 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -1150 -320 0 0 {name=p3 lab=pd}
C {ipin.sym} -1150 -760 0 0 {name=p4 lab=strobe}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=inp}
C {ipin.sym} 40 -145 0 0 {name=p6 lab=inn}
C {ipin.sym} -1150 -720 0 0 {name=p7 lab=refp}
C {ipin.sym} -1150 -680 0 0 {name=p8 lab=refn}
C {opin.sym} 3400 -350 0 0 {name=p9 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -560 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -90 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -560 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 -90 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -560 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -560 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -290 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -90 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -90 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -560 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -560 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 1 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -560 0 1 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -560 0 1 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 1 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -240 0 0 {name=M19 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -240 0 0 {name=M20 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -240 0 1 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -240 0 1 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 4 by 0.13 um, not 0.5 by 1 um, for more overdrive on
the pairs. With the pairs and latch as drawn, the threshold
moves 0.4 mV, not 1.0 mV, for each mV between the signal
and tap common modes (slow_cold).} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -90 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -560 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -140 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -140 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -560 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -320 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -140 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -140 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -140 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -560 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -440 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -140 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -140 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -560 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -140 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS bulks are on vss and PMOS bulks on avdd, not drawn} -1150 -880 0 0 0.2 0.2 {}
T {PD and strobe buffers on AVDD} -1040 -700 0 0 0.25 0.25 {}
T {StrongARM with signal and threshold pairs} 160 -760 0 0 0.25 0.25 {}
T {input pairs 4 by 2 um, four times the area
of 2 by 1 um at the same W/L, so the pair
mismatch is half}  445 -318 0 0 0.2 0.2 {}
T {latch 2 by 0.5 um, since at 1 by 0.26 um its
mismatch added about 3 mV sigma to the threshold} 640 -660 0 0 0.2 0.2 {}
T {SR latch with PD clear} 1380 -700 0 0 0.25 0.25 {}
C {lab_pin.sym} -980 -560 0 0 {name=l1 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -980 -90 0 0 {name=l2 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -830 -560 0 0 {name=l3 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -830 -90 0 0 {name=l4 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} -900 -320 0 0 {name=l5 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -790 -320 0 1 {name=l6 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -620 -560 0 0 {name=l7 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -420 -560 0 0 {name=l8 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -620 -290 0 0 {name=l9 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -620 -90 0 0 {name=l10 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -580 -190 0 1 {name=l11 sig_type=std_logic lab=enable_stack_1}
C {lab_pin.sym} -660 -560 0 0 {name=l12 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -660 -290 0 0 {name=l13 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -460 -560 0 0 {name=l14 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -660 -90 0 0 {name=l15 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -180 -560 0 0 {name=l16 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -180 -90 0 0 {name=l17 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} -250 -490 0 0 {name=l18 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -140 -320 0 1 {name=l19 sig_type=std_logic lab=enable}
C {lab_pin.sym} 180 -560 0 0 {name=l20 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 380 -560 0 0 {name=l21 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 580 -560 0 0 {name=l22 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 820 -560 0 0 {name=l23 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1020 -560 0 0 {name=l24 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1220 -560 0 0 {name=l25 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 820 -400 0 0 {name=l27 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 180 -240 0 0 {name=l28 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 380 -240 0 0 {name=l29 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1020 -240 0 0 {name=l30 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1220 -240 0 0 {name=l31 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 700 -90 0 0 {name=l32 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 140 -560 0 0 {name=l33 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 -560 0 0 {name=l34 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1060 -560 0 1 {name=l35 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1260 -560 0 1 {name=l36 sig_type=std_logic lab=enable}
C {lab_pin.sym} 660 -90 0 0 {name=l37 sig_type=std_logic lab=enable}
C {lab_wire.sym} 560 -510 0 0 {name=l38 sig_type=std_logic lab=latch_left}
C {lab_wire.sym} 300 -330 0 0 {name=l39 sig_type=std_logic lab=drain_left}
C {lab_wire.sym} 1200 -330 0 0 {name=l40 sig_type=std_logic lab=drain_right}
C {lab_wire.sym} 560 -170 0 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 -240 0 0 {name=l42 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1060 -240 0 1 {name=l43 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1520 -560 0 0 {name=l44 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1520 -140 0 0 {name=l45 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} 1450 -450 0 0 {name=l46 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 1820 -560 0 0 {name=l47 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1820 -440 0 0 {name=l48 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1820 -320 0 0 {name=l49 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1820 -140 0 0 {name=l50 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2020 -140 0 0 {name=l51 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2220 -140 0 0 {name=l52 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} 2100 -220 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_wire.sym} 1690 -260 0 0 {name=l54 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1780 -440 0 0 {name=l55 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1780 -320 0 0 {name=l56 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 1980 -140 0 0 {name=l57 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 2180 -140 0 0 {name=l58 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 1860 -515 0 1 {name=l59 sig_type=std_logic lab=q_stack_1}
C {lab_pin.sym} 1860 -380 0 1 {name=l60 sig_type=std_logic lab=q_stack_2}
C {lab_pin.sym} 2470 -560 0 0 {name=l61 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 2470 -140 0 0 {name=l62 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2720 -560 0 0 {name=l63 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 2720 -440 0 0 {name=l64 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 2720 -140 0 0 {name=l65 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 2920 -140 0 0 {name=l66 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} 2590 -260 0 0 {name=l67 sig_type=std_logic lab=set}
C {lab_pin.sym} 2680 -440 0 0 {name=l68 sig_type=std_logic lab=q}
C {lab_pin.sym} 2880 -140 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 2760 -500 0 1 {name=l70 sig_type=std_logic lab=q_b_stack_1}
C {lab_pin.sym} 3170 -560 0 0 {name=l71 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 3170 -140 0 0 {name=l72 sig_type=std_logic lab=vss hide_texts=true}
C {lab_wire.sym} 3100 -220 0 0 {name=l73 sig_type=std_logic lab=q_b}
N -1150 -640 3480 -640 {}
N -1150 0 3480 0 {}
N -980 -640 -980 -590 {}
N -980 -60 -980 0 {}
N -980 -530 -980 -120 {}
N -1040 -560 -1020 -560 {}
N -1040 -560 -1040 -90 {}
N -1040 -90 -1020 -90 {}
N -1150 -320 -1040 -320 {}
N -830 -640 -830 -590 {}
N -830 -60 -830 0 {}
N -830 -530 -830 -120 {}
N -890 -560 -870 -560 {}
N -890 -560 -890 -90 {}
N -890 -90 -870 -90 {}
N -980 -320 -890 -320 {}
N -830 -320 -790 -320 {}
N -620 -640 -620 -590 {}
N -420 -640 -420 -590 {}
N -620 -60 -620 0 {}
N -620 -530 -620 -490 {}
N -420 -530 -420 -490 {}
N -620 -490 -420 -490 {}
N -620 -490 -620 -320 {}
N -620 -260 -620 -120 {}
N -620 -190 -580 -190 {}
N -180 -640 -180 -590 {}
N -180 -60 -180 0 {}
N -180 -530 -180 -120 {}
N -240 -560 -220 -560 {}
N -240 -560 -240 -90 {}
N -240 -90 -220 -90 {}
N -420 -490 -240 -490 {}
N -180 -320 -140 -320 {}
N 180 -640 180 -590 {}
N 380 -640 380 -590 {}
N 580 -640 580 -590 {}
N 820 -640 820 -590 {}
N 1020 -640 1020 -590 {}
N 1220 -640 1220 -590 {}
N 580 -530 580 -430 {}
N 820 -530 820 -430 {}
N 620 -560 620 -400 {}
N 780 -560 780 -400 {}
N 580 -490 780 -490 {}
N 620 -470 820 -470 {}
N 380 -530 380 -510 {}
N 380 -510 580 -510 {}
N 1020 -530 1020 -510 {}
N 820 -510 1020 -510 {}
N 180 -530 180 -330 {}
N 180 -330 580 -330 {}
N 580 -370 580 -330 {}
N 1220 -530 1220 -330 {}
N 820 -330 1220 -330 {}
N 820 -370 820 -330 {}
N 180 -330 180 -270 {}
N 380 -330 380 -270 {}
N 1020 -330 1020 -270 {}
N 1220 -330 1220 -270 {}
N 180 -210 180 -170 {}
N 380 -210 380 -170 {}
N 1020 -210 1020 -170 {}
N 1220 -210 1220 -170 {}
N 180 -170 1220 -170 {}
N 700 -170 700 -120 {}
N 700 -60 700 0 {}
N 40 -240 140 -240 {}
N 40 -145 1300 -145 {}
N 1300 -240 1300 -145 {}
N 1260 -240 1300 -240 {}
N 1520 -640 1520 -590 {}
N 1520 -110 1520 0 {}
N 1520 -530 1520 -170 {}
N 1460 -560 1480 -560 {}
N 1460 -560 1460 -140 {}
N 1460 -140 1480 -140 {}
N 820 -450 1460 -450 {}
N 1820 -640 1820 -590 {}
N 1820 -530 1820 -470 {}
N 1820 -410 1820 -350 {}
N 1820 -290 1820 -220 {}
N 1820 -220 1820 -170 {}
N 1820 -110 1820 0 {}
N 2020 -220 2020 -170 {}
N 2020 -110 2020 0 {}
N 2220 -220 2220 -170 {}
N 2220 -110 2220 0 {}
N 1820 -220 2220 -220 {}
N 1700 -560 1780 -560 {}
N 1700 -560 1700 -140 {}
N 1700 -140 1780 -140 {}
N 1520 -260 1700 -260 {}
N 1820 -515 1860 -515 {}
N 1820 -380 1860 -380 {}
N 2470 -640 2470 -590 {}
N 2470 -110 2470 0 {}
N 2470 -530 2470 -170 {}
N 2410 -560 2430 -560 {}
N 2410 -560 2410 -140 {}
N 2410 -140 2430 -140 {}
N 2720 -640 2720 -590 {}
N 2720 -530 2720 -470 {}
N 2720 -410 2720 -220 {}
N 2720 -220 2720 -170 {}
N 2720 -110 2720 0 {}
N 2920 -220 2920 -170 {}
N 2920 -110 2920 0 {}
N 2720 -220 2920 -220 {}
N 2600 -560 2680 -560 {}
N 2600 -560 2600 -140 {}
N 2600 -140 2680 -140 {}
N 2470 -260 2600 -260 {}
N 2720 -500 2760 -500 {}
N 3170 -640 3170 -590 {}
N 3170 -110 3170 0 {}
N 3170 -530 3170 -170 {}
N 3110 -560 3130 -560 {}
N 3110 -560 3110 -140 {}
N 3110 -140 3130 -140 {}
N 2920 -220 3110 -220 {}
N 3170 -350 3400 -350 {}
N 780 -490 2410 -490 {}
