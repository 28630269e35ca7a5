* ideal OTA stand-in of filter_agree_hand.spice in its own file
.subckt ota VDD VSS INP INN OUT IBIAS
eamp OUT VSS INP INN 1e6
rbias IBIAS VSS 100k
.ends ota
