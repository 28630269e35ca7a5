* a subcircuit with a line that the comparison does not read
.subckt ota VDD VSS INP INN OUT IBIAS
.include other.spice
XM1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends ota
