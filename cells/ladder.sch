v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 1 {name=p1 lab=avdd}
C {iopin.sym} -400 -520 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 350 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 -460 0 1 {name=p4 lab=vrefp}
C {iopin.sym} -400 460 0 1 {name=p5 lab=vrefn}
C {opin.sym} 400 -150 0 0 {name=p6 lab=tap_hi}
C {opin.sym} 400 50 0 0 {name=p7 lab=tap_lo}
T {rppd string, eight equal units} 60 -500 0 0 0.25 0.25 {}
T {w=1u l=19u, about 5 kOhm a unit} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -370 0 -350 {lab=upper_1}
N 0 -350 0 -330 {lab=upper_1}
C {lab_wire.sym} 0 -350 0 0 {name=l1 sig_type=std_logic lab=upper_1}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R2 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -270 0 -250 {lab=upper_2}
N 0 -250 0 -230 {lab=upper_2}
C {lab_wire.sym} 0 -250 0 0 {name=l2 sig_type=std_logic lab=upper_2}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R3 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -170 0 -150 {lab=tap_hi}
N 0 -150 0 -130 {lab=tap_hi}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R4 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -70 0 -50 {lab=middle_1}
N 0 -50 0 -30 {lab=middle_1}
C {lab_wire.sym} 0 -50 0 0 {name=l3 sig_type=std_logic lab=middle_1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R5 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 30 0 50 {lab=tap_lo}
N 0 50 0 70 {lab=tap_lo}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R6 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 130 0 150 {lab=lower_1}
N 0 150 0 170 {lab=lower_1}
C {lab_wire.sym} 0 150 0 0 {name=l4 sig_type=std_logic lab=lower_1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R7 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 230 0 250 {lab=lower_2}
N 0 250 0 270 {lab=lower_2}
C {lab_wire.sym} 0 250 0 0 {name=l5 sig_type=std_logic lab=lower_2}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R8 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 -460 0 -460 {lab=vrefp}
N 0 -460 0 -430 {lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 200 -120 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
N 0 -150 200 -150 {lab=tap_hi}
N 200 -150 400 -150 {lab=tap_hi}
C {lab_pin.sym} 200 -90 0 1 {name=l6 sig_type=std_logic lab=vss hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 200 80 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
N 0 50 200 50 {lab=tap_lo}
N 200 50 400 50 {lab=tap_lo}
C {lab_pin.sym} 200 110 0 1 {name=l7 sig_type=std_logic lab=vss hide_texts=true}
T {tap decoupling} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 400 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 330 0 350 {lab=string_bottom}
N 0 350 0 370 {lab=string_bottom}
C {lab_wire.sym} 0 350 0 0 {name=l8 sig_type=std_logic lab=string_bottom}
C {lab_pin.sym} 0 400 0 1 {name=l9 sig_type=std_logic lab=vss hide_texts=true}
N 0 430 0 460 {lab=vrefn}
N 0 460 -400 460 {lab=vrefn}
T {on-resistance about 9% of a unit at slow_cold, 1.1 mV on the thresholds} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 400 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 270 0 1 {name=l10 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -200 300 0 1 {name=l11 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} -200 430 0 1 {name=l12 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -200 400 0 1 {name=l13 sig_type=std_logic lab=vss hide_texts=true}
N -200 330 -200 350 {lab=pd_b}
N -200 350 -200 370 {lab=pd_b}
N -200 350 -100 350 {lab=pd_b}
N -100 350 -100 400 {lab=pd_b}
N -100 400 -40 400 {lab=pd_b}
C {lab_wire.sym} -100 350 0 0 {name=l14 sig_type=std_logic lab=pd_b}
N -240 300 -240 350 {lab=pd}
N -240 350 -240 400 {lab=pd}
N -400 350 -240 350 {lab=pd}
T {PD switch} -240 220 0 0 0.25 0.25 {}
