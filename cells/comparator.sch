v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=strobe}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=inp}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=inn}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=refp}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=refn}
C {opin.sym} -600 -280 0 0 {name=p9 lab=out}
T {PD and strobe buffers on AVDD} -300 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l1 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -320 -300 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 -330 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -280 -300 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 1 {name=l5 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -320 -180 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 -150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -180 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -270 0 1 {name=l9 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -180 -300 0 0 {name=l10 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -140 -330 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -140 -300 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -180 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -210 0 1 {name=l13 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -180 -180 0 0 {name=l14 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -140 -150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -180 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l17 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -320 -60 0 0 {name=l18 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -280 -90 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -280 -60 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -30 0 1 {name=l21 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -200 -60 0 0 {name=l22 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -160 -90 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -160 -60 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l25 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -320 60 0 0 {name=l26 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -280 90 0 1 {name=l27 sig_type=std_logic lab=enable_stack_1}
C {lab_pin.sym} -280 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 160 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 130 0 1 {name=l29 sig_type=std_logic lab=enable_stack_1}
C {lab_pin.sym} -320 160 0 0 {name=l30 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -280 190 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 1 {name=l33 sig_type=std_logic lab=enable}
C {lab_pin.sym} -60 -60 0 0 {name=l34 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -20 -90 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -60 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 1 {name=l37 sig_type=std_logic lab=enable}
C {lab_pin.sym} -60 60 0 0 {name=l38 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -20 90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 60 0 1 {name=l40 sig_type=std_logic lab=vss}
T {StrongARM with signal and threshold pairs} 300 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l41 sig_type=std_logic lab=drain_left}
C {lab_pin.sym} 280 -300 0 0 {name=l42 sig_type=std_logic lab=enable}
C {lab_pin.sym} 320 -330 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 320 -300 0 1 {name=l44 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -270 0 1 {name=l45 sig_type=std_logic lab=latch_left}
C {lab_pin.sym} 400 -300 0 0 {name=l46 sig_type=std_logic lab=enable}
C {lab_pin.sym} 440 -330 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 440 -300 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=M13 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -270 0 1 {name=l49 sig_type=std_logic lab=latch_left}
C {lab_pin.sym} 520 -300 0 0 {name=l50 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 560 -330 0 1 {name=l51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 560 -300 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M14 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l53 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 680 -300 0 0 {name=l54 sig_type=std_logic lab=latch_left}
C {lab_pin.sym} 720 -330 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 720 -300 0 1 {name=l56 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -270 0 1 {name=l57 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 800 -300 0 0 {name=l58 sig_type=std_logic lab=enable}
C {lab_pin.sym} 840 -330 0 1 {name=l59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 840 -300 0 1 {name=l60 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -300 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -270 0 1 {name=l61 sig_type=std_logic lab=drain_right}
C {lab_pin.sym} 920 -300 0 0 {name=l62 sig_type=std_logic lab=enable}
C {lab_pin.sym} 960 -330 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 960 -300 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -160 0 0 {name=M17 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -190 0 1 {name=l65 sig_type=std_logic lab=latch_left}
C {lab_pin.sym} 520 -160 0 0 {name=l66 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 560 -130 0 1 {name=l67 sig_type=std_logic lab=drain_left}
C {lab_pin.sym} 560 -160 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M18 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l69 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 680 -160 0 0 {name=l70 sig_type=std_logic lab=latch_left}
C {lab_pin.sym} 720 -130 0 1 {name=l71 sig_type=std_logic lab=drain_right}
C {lab_pin.sym} 720 -160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -20 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -50 0 1 {name=l73 sig_type=std_logic lab=drain_left}
C {lab_pin.sym} 400 -20 0 0 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 10 0 1 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -20 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -20 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -50 0 1 {name=l77 sig_type=std_logic lab=drain_left}
C {lab_pin.sym} 520 -20 0 0 {name=l78 sig_type=std_logic lab=refn}
C {lab_pin.sym} 560 10 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 -20 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -20 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l81 sig_type=std_logic lab=drain_right}
C {lab_pin.sym} 680 -20 0 0 {name=l82 sig_type=std_logic lab=refp}
C {lab_pin.sym} 720 10 0 1 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -20 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -20 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -50 0 1 {name=l85 sig_type=std_logic lab=drain_right}
C {lab_pin.sym} 800 -20 0 0 {name=l86 sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 10 0 1 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 -20 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=M23 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 120 0 0 {name=l90 sig_type=std_logic lab=enable}
C {lab_pin.sym} 640 150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 120 0 1 {name=l92 sig_type=std_logic lab=vss}
T {input pairs W*L = 2 um2 for the threshold error} 380 40 0 0 0.2 0.2 {}
T {latch L=0.26u to keep its offset small} 520 -230 0 0 0.2 0.2 {}
T {SR latch with PD clear} 1100 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l93 sig_type=std_logic lab=set}
C {lab_pin.sym} 1080 -300 0 0 {name=l94 sig_type=std_logic lab=latch_left}
C {lab_pin.sym} 1120 -330 0 1 {name=l95 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l96 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 1 {name=l97 sig_type=std_logic lab=set}
C {lab_pin.sym} 1080 -180 0 0 {name=l98 sig_type=std_logic lab=latch_left}
C {lab_pin.sym} 1120 -150 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -180 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -270 0 1 {name=l101 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1200 -300 0 0 {name=l102 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 1240 -330 0 1 {name=l103 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1240 -300 0 1 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -180 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -210 0 1 {name=l105 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1200 -180 0 0 {name=l106 sig_type=std_logic lab=latch_right}
C {lab_pin.sym} 1240 -150 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -180 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -300 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -270 0 1 {name=l109 sig_type=std_logic lab=q_stack_1}
C {lab_pin.sym} 1360 -300 0 0 {name=l110 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1400 -330 0 1 {name=l111 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1400 -300 0 1 {name=l112 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -200 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -170 0 1 {name=l113 sig_type=std_logic lab=q_stack_2}
C {lab_pin.sym} 1360 -200 0 0 {name=l114 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1400 -230 0 1 {name=l115 sig_type=std_logic lab=q_stack_1}
C {lab_pin.sym} 1400 -200 0 1 {name=l116 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -100 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -70 0 1 {name=l117 sig_type=std_logic lab=q}
C {lab_pin.sym} 1360 -100 0 0 {name=l118 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 1400 -130 0 1 {name=l119 sig_type=std_logic lab=q_stack_2}
C {lab_pin.sym} 1400 -100 0 1 {name=l120 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 20 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -10 0 1 {name=l121 sig_type=std_logic lab=q}
C {lab_pin.sym} 1360 20 0 0 {name=l122 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1400 50 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 20 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -10 0 1 {name=l125 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 20 0 0 {name=l126 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1520 50 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 20 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 20 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -10 0 1 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 1600 20 0 0 {name=l130 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 1640 50 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 20 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -300 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -270 0 1 {name=l133 sig_type=std_logic lab=q_b_stack_1}
C {lab_pin.sym} 1760 -300 0 0 {name=l134 sig_type=std_logic lab=set}
C {lab_pin.sym} 1800 -330 0 1 {name=l135 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1800 -300 0 1 {name=l136 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -200 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -170 0 1 {name=l137 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1760 -200 0 0 {name=l138 sig_type=std_logic lab=q}
C {lab_pin.sym} 1800 -230 0 1 {name=l139 sig_type=std_logic lab=q_b_stack_1}
C {lab_pin.sym} 1800 -200 0 1 {name=l140 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -80 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -110 0 1 {name=l141 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1760 -80 0 0 {name=l142 sig_type=std_logic lab=set}
C {lab_pin.sym} 1800 -50 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -80 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -80 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -110 0 1 {name=l145 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1880 -80 0 0 {name=l146 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 -50 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -80 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -300 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -270 0 1 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 2040 -300 0 0 {name=l150 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 2080 -330 0 1 {name=l151 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2080 -300 0 1 {name=l152 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -180 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -210 0 1 {name=l153 sig_type=std_logic lab=out}
C {lab_pin.sym} 2040 -180 0 0 {name=l154 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 2080 -150 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -180 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -240 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -270 0 1 {name=l157 sig_type=std_logic lab=out}
C {lab_pin.sym} 2200 -210 0 1 {name=l158 sig_type=std_logic lab=vss}
T {output wire} 2230 -240 0 0 0.2 0.2 {}
