v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=pd}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vrefp}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vrefn}
C {opin.sym} -600 -400 0 0 {name=p6 lab=tap_hi}
C {opin.sym} -600 -360 0 0 {name=p7 lab=tap_lo}
T {rppd string, eight equal units} 0 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R1 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -390 0 1 {name=l1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 -330 0 1 {name=l2 sig_type=std_logic lab=upper_1}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R2 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 1 {name=l3 sig_type=std_logic lab=upper_1}
C {lab_pin.sym} 0 -230 0 1 {name=l4 sig_type=std_logic lab=upper_2}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R3 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 1 {name=l5 sig_type=std_logic lab=upper_2}
C {lab_pin.sym} 0 -130 0 1 {name=l6 sig_type=std_logic lab=tap_hi}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R4 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 1 {name=l7 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 0 -30 0 1 {name=l8 sig_type=std_logic lab=middle_1}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R5 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l9 sig_type=std_logic lab=middle_1}
C {lab_pin.sym} 0 70 0 1 {name=l10 sig_type=std_logic lab=tap_lo}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=R6 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 1 {name=l11 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 0 170 0 1 {name=l12 sig_type=std_logic lab=lower_1}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R7 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 1 {name=l13 sig_type=std_logic lab=lower_1}
C {lab_pin.sym} 0 270 0 1 {name=l14 sig_type=std_logic lab=lower_2}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R8 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 1 {name=l15 sig_type=std_logic lab=lower_2}
C {lab_pin.sym} 0 370 0 1 {name=l16 sig_type=std_logic lab=string_bottom}
T {w=1u l=19u, about 5 kOhm a unit} 60 -380 0 0 0.2 0.2 {}
T {PD switch} 300 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l17 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 280 -360 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 -390 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 320 -360 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l21 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 280 -240 0 0 {name=l22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 -210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l25 sig_type=std_logic lab=string_bottom}
C {lab_pin.sym} 280 -60 0 0 {name=l26 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 320 -30 0 1 {name=l27 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 320 -60 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W=10u so that its on-resistance is under 1% of a unit at slow_cold} 360 -20 0 0 0.2 0.2 {}
T {tap decoupling} 900 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 -360 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -390 0 1 {name=l29 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 900 -330 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 -360 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -390 0 1 {name=l31 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 1040 -330 0 1 {name=l32 sig_type=std_logic lab=vss}
