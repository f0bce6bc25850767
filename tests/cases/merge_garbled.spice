* a device with a word that is not a parameter
.subckt pair vss inp out tail
X0 out inp tail vss sg13_lv_nmos l=1u w=2u ad=0.4p as 0.4p pd=2.4u ps=2.4u
.ends pair
