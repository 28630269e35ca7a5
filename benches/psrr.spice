* ota output-referred PSRR, unity-gain follower with AC on VDD
* netlisted by xschem from psrr.sch, written by howsize schematic (howsize.schematic.bench) from specs/ota.toml, do not edit

**.subckt psrr
VDD vdd 0 dc {vdd} ac 1
IB vdd ibias 4.5u
VINP inp 0 dc 0.6
x1 vdd 0 inp out out ibias ota
CL out 0 5p m=1
**** begin user architecture code

.control
ac dec 20 10 100meg
meas ac gain_1k_db find vdb(out) at=1e3
meas ac gain_1m_db find vdb(out) at=1e6
let psrr_1k_db = -gain_1k_db
let psrr_1m_db = -gain_1m_db
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc

**** end user architecture code
**.ends
.end
