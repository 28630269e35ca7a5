* ota output noise density, unity-gain follower
* netlisted by xschem from noise.sch, written by howsize schematic (howsize.schematic.bench) from specs/ota.toml, do not edit

**.subckt noise
VDD vdd 0 {vdd}
IB vdd ibias 4.5u
VINP inp 0 dc 0.6 ac 1
x1 vdd 0 inp out out ibias ota
CL out 0 5p m=1
**** begin user architecture code

.control
* one frequency point at 1 kHz, because meas does not read noise plots
noise v(out) vinp lin 1 1e3 1e3
setplot noise1
let out_noise_1k_nv = onoise_spectrum*1e9
echo "out_noise_1k_nv = $&out_noise_1k_nv"
.endc

**** end user architecture code
**.ends
.end
