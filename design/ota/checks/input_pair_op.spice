* input pair operating point, M1 and M2 at 0.6 V with a 4.5 uA tail
.include corner.spice
.include ota_input_pair.spice

VINP inp 0 0.6
VINN inn 0 0.6
VFOLD1 fold1 0 {vdd - 0.2}
VFOLD2 fold2 0 {vdd - 0.2}
ITAIL tail 0 4.5u
XPAIR inp inn fold1 fold2 tail 0 ota_input_pair

.control
set num_threads=1
op

* scale the first unit's figures to the whole device
let id = -i(vfold1)
let scale = id / @n.xpair.xm1_1.nsg13_lv_nmos[ids]
let gm = scale * @n.xpair.xm1_1.nsg13_lv_nmos[gm]
let gds = scale * @n.xpair.xm1_1.nsg13_lv_nmos[gds]
let m1_id_ua = id * 1e6
let m1_gm_us = gm * 1e6
let m1_gm_over_id = gm / id
let m1_gds_us = gds * 1e6
let m1_vdsat_v = @n.xpair.xm1_1.nsg13_lv_nmos[vdss]
let m1_vth_v = @n.xpair.xm1_1.nsg13_lv_nmos[vth]
let m1_vsb_v = v(tail)
echo "m1_id_ua = $&m1_id_ua"
echo "m1_gm_us = $&m1_gm_us"
echo "m1_gm_over_id = $&m1_gm_over_id"
echo "m1_gds_us = $&m1_gds_us"
echo "m1_vdsat_v = $&m1_vdsat_v"
echo "m1_vth_v = $&m1_vth_v"
echo "m1_vsb_v = $&m1_vsb_v"

* halve the tail, as the tail-mirror fault does
set gm_full = $&m1_gm_us
alter ITAIL dc = 2.25u
op
let m1_gm_half_tail_us = 1e6 * (-i(vfold1)) * @n.xpair.xm1_1.nsg13_lv_nmos[gm] / @n.xpair.xm1_1.nsg13_lv_nmos[ids]
let gm_ratio_half_tail = m1_gm_half_tail_us / $gm_full
echo "m1_gm_half_tail_us = $&m1_gm_half_tail_us"
echo "gm_ratio_half_tail = $&gm_ratio_half_tail"
.endc
.end
