v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 40 0 0 {name=p3 lab=pd}
C {opin.sym} -200 60 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 80 0 0 {name=p5 lab=vbp}
T {Beta-multiplier current reference} -200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {PD from the level shifter, buffered} 140 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=MCUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l17 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1360 0 0 0 {name=l18 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1400 -30 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1400 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {short-channel cut, 2 um of off width in PD} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MN1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 uA per 2u finger, unit of every NMOS mirror} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN2 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=source}
C {lab_pin.sym} 120 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {K = 4} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l29 sig_type=std_logic lab=source}
C {lab_pin.sym} 420 230 0 1 {name=l30 sig_type=std_logic lab=vss}
T {sets the reference current} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MP3 l=1u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 230 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 200 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 170 0 1 {name=l33 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 760 200 0 1 {name=l34 sig_type=std_logic lab=avdd}
T {2 uA per 3.6u finger, unit of every PMOS mirror} 780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 200 0 0 {name=MP4 l=1u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 200 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1080 170 0 1 {name=l37 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1080 200 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 200 0 0 {name=MSU1 l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 230 0 1 {name=l39 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1360 200 0 0 {name=l40 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1400 170 0 1 {name=l41 sig_type=std_logic lab=avdd_on}
C {lab_pin.sym} 1400 200 0 1 {name=l42 sig_type=std_logic lab=avdd}
T {weak pull-up, well below the MSU2 current} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MSU2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l43 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1680 200 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {holds kick low once the core runs} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 400 0 0 {name=l48 sig_type=std_logic lab=kick}
C {lab_pin.sym} 120 430 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {injects current while the core is off} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l51 sig_type=std_logic lab=kick}
C {lab_pin.sym} 400 400 0 0 {name=l52 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 440 430 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 400 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 430 0 1 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 400 0 0 {name=l56 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 760 370 0 1 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 760 400 0 1 {name=l58 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 400 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 370 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 400 0 0 {name=l60 sig_type=std_logic lab=pdh}
C {lab_pin.sym} 1080 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 430 0 1 {name=l64 sig_type=std_logic lab=vss}
T {bias line wiring} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 430 0 1 {name=l66 sig_type=std_logic lab=avdd}
