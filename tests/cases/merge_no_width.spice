* a device without a width
.subckt pair vss inp out tail
X0 out inp tail vss sg13_lv_nmos l=1u ad=0.4p
.ends pair
