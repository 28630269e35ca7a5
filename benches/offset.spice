* ota input offset, unity-gain follower, one mismatch sample per run
* netlisted by xschem from offset.sch, written by howsize schematic (howsize.schematic.bench) from specs/ota.toml, do not edit

**.subckt offset
VDD vdd 0 {vdd}
IB vdd ibias 4.5u
VINP inp 0 dc 0.6
x1 vdd 0 inp out out ibias ota
CL out 0 5p m=1
**** begin user architecture code

.control
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
.endc

**** end user architecture code
**.ends
.end
