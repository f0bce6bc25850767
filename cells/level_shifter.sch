v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit}
V {}
S {}
E {}
C {iopin.sym} -400 -450 0 1 {name=p1 lab=avdd}
C {iopin.sym} -400 -350 0 1 {name=p2 lab=dvdd}
C {iopin.sym} -400 200 0 1 {name=p3 lab=vss}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=pd}
C {opin.sym} 900 -100 0 0 {name=p5 lab=pd_avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -250 0 0 {name=MDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 50 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 50 0 0 {name=MK l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 50 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD level shifter from DVDD to AVDD} -400 -620 0 0 0.3 0.3 {}
T {NMOS bulks are on vss and PMOS bulks on their source rail} -400 -570 0 0 0.2 0.2 {}
T {PD inverted on DVDD,
drives one gate} -210 -180 0 0 0.2 0.2 {}
T {long loads, so that the
NMOS wins at ss, 0 C with
AVDD 1.32 V and DVDD 1.08 V} 150 -410 0 0 0.2 0.2 {}
T {pulls shifted low
when PD falls} 20 215 0 0 0.2 0.2 {}
T {weak keeper, long
so that MPL wins} 250 215 0 0 0.2 0.2 {}
T {pulls shifted_b low
when PD rises} 400 215 0 0 0.2 0.2 {}
T {Without DVDD both inputs are off. The keeper then
holds shifted_b low, so the pair settles with
pd_avdd high and draws only leakage.} 20 290 0 0 0.2 0.2 {}
T {drives pd of
every AVDD cell} 690 -250 0 0 0.2 0.2 {}
N -400 -450 670 -450 {}
N -400 -350 -230 -350 {}
N -400 200 670 200 {}
N -230 -350 -230 -280 {}
N -230 -220 -230 20 {}
N -230 80 -230 200 {}
N -290 -250 -270 -250 {}
N -290 -250 -290 50 {}
N -290 50 -270 50 {}
N -400 -100 -290 -100 {}
N 120 -450 120 -330 {}
N 120 -270 120 20 {}
N 120 80 120 200 {}
N 420 -450 420 -330 {}
N 420 -270 420 20 {}
N 420 80 420 200 {}
N 270 80 270 200 {}
N -230 -100 40 -100 {}
N 40 -100 40 50 {}
N 40 50 80 50 {}
N 420 -150 60 -150 {}
N 60 -150 60 -300 {}
N 60 -300 80 -300 {}
N 120 -220 360 -220 {}
N 360 -220 360 -300 {}
N 360 -300 380 -300 {}
N 270 20 270 -50 {}
N 270 -50 420 -50 {}
N 120 -20 210 -20 {}
N 210 -20 210 50 {}
N 210 50 230 50 {}
N 670 -450 670 -330 {}
N 670 -270 670 20 {}
N 670 80 670 200 {}
N 610 -300 630 -300 {}
N 610 -300 610 50 {}
N 610 50 630 50 {}
N 420 -100 610 -100 {}
N 670 -100 900 -100 {}
C {lab_pin.sym} -230 -250 0 1 {name=l1 sig_type=std_logic lab=dvdd hide_texts=true}
C {lab_pin.sym} -230 50 0 1 {name=l2 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 120 -300 0 1 {name=l3 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 120 50 0 1 {name=l4 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 270 50 0 1 {name=l5 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 420 -300 0 1 {name=l6 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 420 50 0 1 {name=l7 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 670 -300 0 1 {name=l8 sig_type=std_logic lab=avdd hide_texts=true}
C {lab_pin.sym} 670 50 0 1 {name=l9 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 380 50 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_wire.sym} -120 -100 0 0 {name=l11 sig_type=std_logic lab=pd_b}
C {lab_wire.sym} 120 -190 0 1 {name=l12 sig_type=std_logic lab=shifted}
C {lab_wire.sym} 420 -190 0 1 {name=l13 sig_type=std_logic lab=shifted_b}
