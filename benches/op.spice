* ota supply current, unity-gain follower at its operating point
* netlisted by xschem from op.sch, written by howsize schematic (howsize.schematic.bench) from specs/ota.toml, do not edit

**.subckt op
VDD vdd 0 {vdd}
IB vdd ibias 4.5u
VINP inp 0 dc 0.6
x1 vdd 0 inp out out ibias ota
CL out 0 5p m=1
**** begin user architecture code

.control
op
* the bias source is part of the current drawn from VDD
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
.endc

**** end user architecture code
**.ends
.end
