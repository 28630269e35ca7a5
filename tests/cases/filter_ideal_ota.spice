* ideal stand-in for the OTA, a test input of the filter's hand calculations
.subckt ota VDD VSS INP INN OUT IBIAS
* a gain of one million, and IBIAS sunk by a resistor to VSS
eamp OUT VSS INP INN 1e6
rbias IBIAS VSS 100k
.ends ota
