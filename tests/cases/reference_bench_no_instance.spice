* a deck without the OTA
VDD vdd 0 {vdd}
R1 vdd 0 1k
.control
op
.endc
.end
