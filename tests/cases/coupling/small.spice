* coupling case, nodes named as signoff names Magic's pieces
.subckt ota VDD VSS INP INN OUT IBIAS
X0 OUT__label5xt1 biasnc__a_n4610_11990t4 x2__a_21720_1702t1 VSS__label1xt1 sg13_lv_nmos w=3.3u l=2u
Rw0 OUT OUT__label5xn1 17.5
Rw1 OUT__label5xn1 OUT__label5xt1 24.3
Rw2 mir__a_20920_834n0 mir__a_20920_834t1 12.0
Cw0 OUT__label5xn1 mir__a_20920_834n0 1.5e-15
Cw1 x2__a_21720_1702n0 OUT__label5xt1 0.75e-15
Cw2 VSS__label1xt3 OUT__label5xn1 4e-15
Cw3 OUT fold2__a_3478_7076n7 2e-15
Cw4 mir__a_20920_834t1 OUT 2.5e-15
Cw5 OUT__label5xt1 x2__a_21720_1702t1 0.5f
Cw6 VDD OUT__label5xt1 3e-15
Cw7 OUT__label5xt1 VSS 1e-15
Cw8 mir__a_20920_834n0 fold2__a_3478_7076n7 9e-15
Cw9 INP__label2xn2 VSS
+ 0.25e-15
.ends ota
