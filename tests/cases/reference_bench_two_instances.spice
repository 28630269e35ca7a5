* two followers in one deck
VDD vdd 0 {vdd}
x1 vdd 0 inp out out ibias ota
x2 vdd 0 inp out2 out2 ibias ota
.control
op
.endc
.end
