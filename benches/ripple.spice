* ota output ripple, unity-gain follower under a 50 mV, 1 MHz square wave on VDD
* netlisted by xschem from ripple.sch, written by howsize schematic (howsize.schematic.bench) from specs/ota.toml, do not edit

**.subckt ripple
VDD vdd 0 pulse({vdd} {vdd+0.05} 0 1n 1n 499n 1u)
IB vdd ibias 4.5u
VINP inp 0 dc 0.6
x1 vdd 0 inp out out ibias ota
CL out 0 5p m=1
**** begin user architecture code

.control
tran 1n 25u
* read the ripple after 20 us, when the start has settled
meas tran out_max max v(out) from=20u to=25u
meas tran out_min min v(out) from=20u to=25u
let out_ripple_mv = (out_max - out_min)*1e3
echo "out_ripple_mv = $&out_ripple_mv"
.endc

**** end user architecture code
**.ends
.end
