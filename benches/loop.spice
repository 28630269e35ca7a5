* ota loop gain by Tian's probe, unity-gain follower into 5 pF
* netlisted by xschem from loop.sch, written by howsize schematic (howsize.schematic.bench) from specs/ota.toml, do not edit

**.subckt loop
VDD vdd 0 {vdd}
IB vdd ibias 4.5u
VINP inp 0 dc 0.6
x1 vdd 0 inp inn out ibias ota
CL out 0 5p m=1
VT inn out dc 0 ac 1
IT 0 inn dc 0 ac 0
**** begin user architecture code

.control
* inject a voltage, then a current, at the break between OUT and INN
ac dec 40 1 1g
let v1 = v(inn)
let i1 = i(vt)
alter vt ac = 0
alter it ac = 1
ac dec 40 1 1g

* Tian's loop gain from the two runs
let loop = -1/(1 - 1/(2*(ac1.i1*v(inn) - ac1.v1*i(vt)) + ac1.v1 + i(vt)))
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_rad find loop_phase when loop_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_rad*180/pi
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

**** end user architecture code
**.ends
.end
