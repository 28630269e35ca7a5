* two-cell circuit for the flattening check
.subckt half IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMP OUT IN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends half
.subckt ota VDD VSS INP INN OUT IBIAS
xa INP MID VDD VSS half
xb MID OUT VDD VSS half
XM1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends ota
.end
