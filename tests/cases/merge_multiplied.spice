* a device that already has m
.subckt pair vss inp out tail
X0 out inp tail vss sg13_lv_nmos l=1u w=2u m=2
.ends pair
