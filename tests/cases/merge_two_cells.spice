* two subcircuits, whose nets must not be merged across
.subckt first vss inp out tail
X0 out inp tail vss sg13_lv_nmos l=1u w=2u
.ends first
.subckt second vss inp out tail
X0 out inp tail vss sg13_lv_nmos l=1u w=2u
.ends second
