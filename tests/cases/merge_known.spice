* two-stage cell, extracted with one device a finger
.subckt pair avdd vss inp out tail
X0 out inp tail vss sg13_lv_nmos l=1u w=2u ad=0.4p as=0.68p pd=2.4u ps=4.68u pre_layout=0
X1 tail inp out vss sg13_lv_nmos l=1u w=2u ad=0.68p as=0.4p pd=4.68u ps=2.4u pre_layout=0
X2 out inp tail vss sg13_lv_nmos l=1u w=2u ad=0.4p as=0.4p pd=2.4u ps=2.4u pre_layout=0
X3 out avdd avdd avdd sg13_lv_pmos l=0.5u w=3u ad=0.6p as=0.6p pd=3.4u ps=3.4u pre_layout=0
X4 tail vss vss vss sg13_lv_nmos l=1u w=4u ad=0.8p as=0.8p pd=4.4u ps=4.4u pre_layout=0
X5 tail inp out vss sg13_lv_nmos l=1u w=1u ad=0.2p as=0.2p pd=1.4u ps=1.4u pre_layout=0
C0 out vss 12.5f
.ends pair
