* a project subcircuit with a multiplier
.subckt pair_unit D G S B
XM1 D G S B sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends pair_unit
.subckt pair D G S B
X1 D G S B pair_unit m=1
.ends pair
