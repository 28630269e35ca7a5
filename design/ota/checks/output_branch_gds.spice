* output conductance split, M2 and M5 under a cascode against M11 under a cascode
.include corner.spice
.include ota_input_pair.spice
.include ota_source_array.spice

* hold both cells' drains at the folding node voltage from separate sources
VDD vdd 0 {vdd}
VINP inp 0 0.6
VINN inn 0 0.6
ITAIL tail 0 4.5u
VPAIR1 pair1 0 {vdd - 0.2}
VPAIR2 pair2 0 {vdd - 0.2}
XPAIR inp inn pair1 pair2 tail 0 ota_input_pair
VBIASP biasp 0 {vdd - 0.4}
VFOLD1 fold1 0 {vdd - 0.2}
VFOLD2 fold2 0 {vdd - 0.2}
XSOURCES biasp fold1 fold2 vdd ota_source_array

* M7, M9 and M11 are not sized yet. These stand-ins carry the 2.25 uA of the
* cascode branch at the planned headroom, with the output at 0.6 V.
VSOURCE7 source7 0 {vdd - 0.2}
VOUT7 out7 0 0.6
VGATE7 gate7 0 {vdd - 0.6}
XM7 out7 gate7 source7 vdd sg13_lv_pmos w=8u l=2u ng=2 m=1
VOUT9 out9 0 0.6
VSOURCE9 source9 0 0.3
VGATE9 gate9 0 0.7
XM9 out9 gate9 source9 0 sg13_lv_nmos w=8u l=2u ng=2 m=1
VMIRROR mirror 0 0.3
VGATE11 gate11 0 0.4
XM11 mirror gate11 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1

.control
set num_threads=1

* bias M5 for 4.5 uA and each branch device for 2.25 uA
dc VBIASP 0 1.3 1m
let source = i(vfold2)
meas dc vbias find v(biasp) when source=4.5e-6 cross=last
alter VBIASP dc = $&vbias
dc VGATE7 0 1.3 1m
let source = i(vout7)
meas dc vgate7 find v(gate7) when source=2.25e-6 cross=last
alter VGATE7 dc = $&vgate7
dc VGATE9 0 1.3 1m
let sink = -i(vout9)
meas dc vgate9 find v(gate9) when sink=2.25e-6 cross=last
alter VGATE9 dc = $&vgate9
dc VGATE11 0 1.0 1m
let sink = -i(vmirror)
meas dc vgate11 find v(gate11) when sink=2.25e-6 cross=last
alter VGATE11 dc = $&vgate11
op

* scale the first unit's figures to the whole device
let m2_gm_us = 1e6 * (-i(vpair2)) * @n.xpair.xm2_1.nsg13_lv_nmos[gm] / @n.xpair.xm2_1.nsg13_lv_nmos[ids]
let m2_gds_us = 1e6 * (-i(vpair2)) * @n.xpair.xm2_1.nsg13_lv_nmos[gds] / @n.xpair.xm2_1.nsg13_lv_nmos[ids]
let m5_gds_us = 1e6 * i(vfold2) * @n.xsources.xm5_1.nsg13_lv_pmos[gds] / abs(@n.xsources.xm5_1.nsg13_lv_pmos[ids])
let m11_gds_us = 1e6 * @n.xm11.nsg13_lv_nmos[gds]
let m7_gain = (abs(@n.xm7.nsg13_lv_pmos[gm]) + abs(@n.xm7.nsg13_lv_pmos[gmb])) / @n.xm7.nsg13_lv_pmos[gds]
let m9_gain = (@n.xm9.nsg13_lv_nmos[gm] + @n.xm9.nsg13_lv_nmos[gmb]) / @n.xm9.nsg13_lv_nmos[gds]

* split the output conductance between the two branches
let folding_gds_us = m2_gds_us + m5_gds_us
let folding_over_mirror_gds = folding_gds_us / m11_gds_us
let share_equal_cascodes = folding_gds_us / (folding_gds_us + m11_gds_us)
let folding_branch_ns = 1e3 * folding_gds_us / m7_gain
let mirror_branch_ns = 1e3 * m11_gds_us / m9_gain
let share_stand_in_cascodes = folding_branch_ns / (folding_branch_ns + mirror_branch_ns)
let mirror_boost_limit_equal_db = -20 * log10(share_equal_cascodes)
let mirror_boost_limit_stand_in_db = -20 * log10(share_stand_in_cascodes)
let dc_gain_stand_in_db = 20 * log10(1e3 * m2_gm_us / (folding_branch_ns + mirror_branch_ns))
echo "m2_gds_us = $&m2_gds_us"
echo "m5_gds_us = $&m5_gds_us"
echo "m11_gds_us = $&m11_gds_us"
echo "folding_gds_us = $&folding_gds_us"
echo "folding_over_mirror_gds = $&folding_over_mirror_gds"
echo "share_equal_cascodes = $&share_equal_cascodes"
echo "mirror_boost_limit_equal_db = $&mirror_boost_limit_equal_db"
echo "m7_gain = $&m7_gain"
echo "m9_gain = $&m9_gain"
echo "folding_branch_ns = $&folding_branch_ns"
echo "mirror_branch_ns = $&mirror_branch_ns"
echo "share_stand_in_cascodes = $&share_stand_in_cascodes"
echo "mirror_boost_limit_stand_in_db = $&mirror_boost_limit_stand_in_db"
echo "dc_gain_stand_in_db = $&dc_gain_stand_in_db"
.endc
.end
