* capacitors only
.subckt pair vss out
C0 out vss 12.5f
.ends pair
