* an instance of a model that is neither a kit device nor a project subcircuit
.subckt pair D G S B
XM1 D G S B nmos_unknown w=4u l=1u ng=2 m=1
.ends pair
