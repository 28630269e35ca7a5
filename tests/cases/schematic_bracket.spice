* units of an instance array as xschem names them
.subckt ota A B VSS
XM1[1] A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM1[2] A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends ota
