* project subcircuits repeated, kit devices at m=1
.subckt pair_unit D G S B
XM1 D G S B sg13_lv_nmos w=4u l=1u ng=2 m=1
XM2 D G S B sg13_lv_nmos w=4u l=1u ng=2
+ m=1
.ends pair_unit
.subckt pair D G S B
X1 D G S B pair_unit
X2 D G S B pair_unit
.ends pair
