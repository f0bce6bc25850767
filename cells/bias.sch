v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=avdd}
C {iopin.sym} -300 -360 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -190 0 0 {name=p3 lab=pd}
C {opin.sym} 900 -160 0 0 {name=p4 lab=vbn}
C {opin.sym} 300 -220 0 0 {name=p5 lab=vbp}
T {Beta-multiplier current reference} -300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -280 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -310 0 1 {name=l1 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -180 -280 0 1 {name=l2 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -180 -70 0 1 {name=l3 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -180 -100 0 1 {name=l4 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 20 -310 0 1 {name=l5 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 20 -280 0 1 {name=l6 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss hide_texts=true}
N -220 -280 -220 -190 {lab=pd}
N -220 -190 -220 -100 {lab=pd}
N -300 -190 -220 -190 {lab=pd}
N -180 -250 -180 -190 {lab=pdb}
N -180 -190 -180 -130 {lab=pdb}
N -180 -190 -20 -190 {lab=pdb}
N -20 -280 -20 -190 {lab=pdb}
N -20 -190 -20 -100 {lab=pdb}
C {lab_wire.sym} -100 -190 0 0 {name=l9 sig_type=std_logic lab=pdb}
N 20 -250 20 -190 {lab=pdh}
N 20 -190 20 -130 {lab=pdh}
N 20 -190 80 -190 {lab=pdh}
C {lab_wire.sym} 80 -190 0 0 {name=l10 sig_type=std_logic lab=pdh}
T {PD from the level shifter, buffered} -240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MCUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l11 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 620 -400 0 1 {name=l12 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 580 -400 0 0 {name=l13 sig_type=std_logic lab=pdh hide_texts=true}
N 620 -370 620 -340 {lab=avdd_on}
N 500 -340 620 -340 {lab=avdd_on}
N 620 -340 700 -340 {lab=avdd_on}
N 700 -340 800 -340 {lab=avdd_on}
N 800 -340 1200 -340 {lab=avdd_on}
C {lab_wire.sym} 700 -340 0 0 {name=l14 sig_type=std_logic lab=avdd_on}
T {short-channel cut, 2 um of off width in PD} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -280 0 0 {name=MP3 l=1u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -280 0 0 {name=MP4 l=1u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -310 500 -340 {lab=avdd_on}
N 800 -310 800 -340 {lab=avdd_on}
C {lab_pin.sym} 500 -280 0 1 {name=l15 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 800 -280 0 1 {name=l16 sig_type=std_logic lab=avdd hide_texts=true}
N 460 -280 440 -280 {lab=vbp}
N 440 -280 440 -220 {lab=vbp}
N 500 -250 500 -220 {lab=vbp}
N 500 -220 500 -130 {lab=vbp}
N 440 -220 500 -220 {lab=vbp}
N 500 -220 740 -220 {lab=vbp}
N 740 -220 740 -280 {lab=vbp}
N 740 -280 760 -280 {lab=vbp}
T {2 uA per 3.6u finger, unit of every PMOS mirror} 520 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MN2 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=MN1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -100 0 1 {name=l17 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 800 -100 0 1 {name=l18 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 800 -70 0 1 {name=l19 sig_type=std_logic lab=vss hide_texts=true}
N 800 -250 800 -160 {lab=vbn}
N 800 -160 800 -130 {lab=vbn}
N 760 -100 740 -100 {lab=vbn}
N 740 -100 740 -160 {lab=vbn}
N 740 -160 800 -160 {lab=vbn}
N 800 -160 900 -160 {lab=vbn}
N 460 -100 440 -100 {lab=vbn}
N 440 -100 440 -160 {lab=vbn}
N 440 -160 740 -160 {lab=vbn}
T {2 uA per 2u finger, unit of every NMOS mirror} 820 -60 0 0 0.2 0.2 {}
T {K = 4} 520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 20 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 -70 500 -40 {lab=source}
N 500 -40 500 -10 {lab=source}
C {lab_wire.sym} 500 -40 0 0 {name=l20 sig_type=std_logic lab=source}
C {lab_pin.sym} 500 50 0 1 {name=l21 sig_type=std_logic lab=vss hide_texts=true}
T {sets the reference current} 540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -280 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -310 0 1 {name=l22 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 200 -280 0 1 {name=l23 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 160 -280 0 0 {name=l24 sig_type=std_logic lab=pdb hide_texts=true}
N 200 -250 200 -220 {lab=vbp}
N 200 -220 300 -220 {lab=vbp}
N 300 -220 440 -220 {lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l25 sig_type=std_logic lab=vbn hide_texts=true}
C {lab_pin.sym} 160 -100 0 0 {name=l26 sig_type=std_logic lab=pdh hide_texts=true}
C {lab_pin.sym} 200 -70 0 1 {name=l27 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 200 -100 0 1 {name=l28 sig_type=std_logic lab=vss hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -280 0 0 {name=MSU1 l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 -310 1200 -340 {lab=avdd_on}
C {lab_pin.sym} 1200 -280 0 1 {name=l29 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 1160 -280 0 0 {name=l30 sig_type=std_logic lab=pdh hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -100 0 0 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -100 0 0 {name=l31 sig_type=std_logic lab=pdh hide_texts=true}
C {lab_pin.sym} 1200 -70 0 1 {name=l32 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1200 -100 0 1 {name=l33 sig_type=std_logic lab=vss hide_texts=true}
N 1200 -250 1200 -190 {lab=kick}
N 1200 -190 1200 -130 {lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -100 0 0 {name=MSU2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -100 0 0 {name=l34 sig_type=std_logic lab=vbn hide_texts=true}
C {lab_pin.sym} 1400 -70 0 1 {name=l35 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 1400 -100 0 1 {name=l36 sig_type=std_logic lab=vss hide_texts=true}
N 1200 -190 1400 -190 {lab=kick}
N 1400 -190 1400 -130 {lab=kick}
C {lab_wire.sym} 1300 -190 0 0 {name=l37 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l38 sig_type=std_logic lab=vbp hide_texts=true}
C {lab_pin.sym} 1360 100 0 0 {name=l39 sig_type=std_logic lab=kick hide_texts=true}
C {lab_pin.sym} 1400 130 0 1 {name=l40 sig_type=std_logic lab=vbn hide_texts=true}
C {lab_pin.sym} 1400 100 0 1 {name=l41 sig_type=std_logic lab=vss hide_texts=true}
T {weak pull-up, well below the MSU2 current} 1220 -250 0 0 0.2 0.2 {}
T {holds kick low once the core runs} 1420 -60 0 0 0.2 0.2 {}
T {injects current while the core is off} 1420 140 0 0 0.2 0.2 {}
