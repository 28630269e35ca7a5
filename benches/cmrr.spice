* ota CMRR at 100 Hz, open loop held at its operating point by a large LC feedback
* netlisted by xschem from cmrr.sch, written by howsize schematic (howsize.schematic.bench) from specs/ota.toml, do not edit

**.subckt cmrr
VDD vdd 0 {vdd}
IB vdd ibias 4.5u
VINP inp 0 dc 0.6 ac 1
x1 vdd 0 inp inn out ibias ota
CL out 0 5p m=1
LFB out hold 1g m=1
CFB hold 0 1 m=1
VCM inn hold dc 0 ac 0
**** begin user architecture code

.control
* differential gain with INN at AC ground, then common-mode gain with VCM in series with INN
ac dec 10 10 1k
meas ac differential_db find vdb(out) at=100
alter vcm ac = 1
ac dec 10 10 1k
meas ac common_mode_db find vdb(out) at=100
let cmrr_db = ac1.differential_db - common_mode_db
echo "cmrr_db = $&cmrr_db"
.endc

**** end user architecture code
**.ends
.end
