* a kit device at m=2
.subckt pair D G S B
XM1 D G S B sg13_lv_nmos w=4u l=1u ng=2 m=1
XM2 D G S B sg13_lv_nmos w=4u l=1u ng=2 m=2
.ends pair
