* folding source operating point, M4 and M5 at 4.5 uA and 0.2 V source-drain
.include corner.spice
.include ota_source_array.spice

VDD vdd 0 {vdd}
VBIASP biasp 0 {vdd - 0.4}
VFOLD1 fold1 0 {vdd - 0.2}
VFOLD2 fold2 0 {vdd - 0.2}
XSOURCES biasp fold1 fold2 vdd ota_source_array

.control
set num_threads=1

* find the gate voltage for 4.5 uA in M4
dc VBIASP 0 1.3 1m
let drain = i(vfold1)
meas dc vbias find v(biasp) when drain=4.5e-6 cross=last
alter VBIASP dc = $&vbias
op

* scale the first unit's figures to the whole device
let id = i(vfold1)
let scale = id / abs(@n.xsources.xm4_1.nsg13_lv_pmos[ids])
let gm = scale * @n.xsources.xm4_1.nsg13_lv_pmos[gm]
let gds = scale * @n.xsources.xm4_1.nsg13_lv_pmos[gds]
let m4_id_ua = id * 1e6
let m4_gm_us = gm * 1e6
let m4_gm_over_id = gm / id
let m4_gds_us = gds * 1e6
let m4_vdsat_v = abs(@n.xsources.xm4_1.nsg13_lv_pmos[vdss])
let m4_vth_v = abs(@n.xsources.xm4_1.nsg13_lv_pmos[vth])
let m4_vsg_v = v(vdd) - v(biasp)
let m4_vsd_v = v(vdd) - v(fold1)
let m5_id_ua = i(vfold2) * 1e6
echo "m4_id_ua = $&m4_id_ua"
echo "m4_gm_us = $&m4_gm_us"
echo "m4_gm_over_id = $&m4_gm_over_id"
echo "m4_gds_us = $&m4_gds_us"
echo "m4_vdsat_v = $&m4_vdsat_v"
echo "m4_vth_v = $&m4_vth_v"
echo "m4_vsg_v = $&m4_vsg_v"
echo "m4_vsd_v = $&m4_vsd_v"
echo "m5_id_ua = $&m5_id_ua"
.endc
.end
