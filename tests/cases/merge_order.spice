* the known pair with its fingers in another order, the swapped finger first
.subckt pair avdd vss inp out tail
X1 tail inp out vss sg13_lv_nmos l=1u w=2u ad=0.68p as=0.4p pd=4.68u ps=2.4u
X0 out inp tail vss sg13_lv_nmos l=1u w=2u ad=0.4p as=0.68p pd=2.4u ps=4.68u
X2 out inp tail vss sg13_lv_nmos l=1u w=2u ad=0.4p as=0.4p pd=2.4u ps=2.4u
.ends pair
