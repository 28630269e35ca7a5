* the same units as the Python writer names them
.subckt ota A B VSS
XM1_1 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM1_2 A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends ota
