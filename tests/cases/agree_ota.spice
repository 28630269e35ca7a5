* five-transistor OTA for the agreement check, its input pair in a child subcircuit
.subckt ota_input_pair INP INN FOLD1 FOLD2 TAIL VSS
XM1_1 FOLD1 INP TAIL VSS sg13_lv_nmos w=20u l=1u ng=2 m=1
XM1_2 FOLD1 INP TAIL VSS sg13_lv_nmos w=20u l=1u ng=2 m=1
XM2_1 FOLD2 INN TAIL VSS sg13_lv_nmos w=20u l=1u ng=2 m=1
XM2_2 FOLD2 INN TAIL VSS sg13_lv_nmos w=20u l=1u ng=2 m=1
.ends ota_input_pair

.subckt ota VDD VSS INP INN OUT IBIAS
* bias diode and tail mirror
XMB1_1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMB1_2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XM5_1 TAIL IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XM5_2 TAIL IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
* input pair
xpair INP INN MIRROR OUT TAIL VSS ota_input_pair
* PMOS mirror load
XM3_1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=80u l=1u ng=8 m=1
XM4_1 OUT MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=4 m=1
XM4_2 OUT MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=4 m=1
.ends ota
