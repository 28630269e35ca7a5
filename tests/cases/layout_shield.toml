# A 20 um OUT run on Metal3 that lands a Metal4 column from above at its left end, between
# grounded Metal3 lines, over a grounded Metal2 plate and under a grounded Metal4 plate.
# Boxes are left, bottom, right, top in nm. Each case leaves some shapes out, adds spare ones
# and may add or move labels.

[shapes]
run = { layer = "Metal3", box = [0, -150, 20000, 150] }
column = { layer = "Metal4", box = [0, -150, 300, 5000] }
column_via = { layer = "Via3", box = [55, -95, 245, 95] }
line_above = { layer = "Metal3", box = [0, 450, 20000, 750] }
line_below = { layer = "Metal3", box = [0, -750, 20000, -450] }
metal2_plate = { layer = "Metal2", box = [0, -750, 20000, 750] }
metal4_plate = { layer = "Metal4", box = [600, -750, 20000, 750] }
via2_above = { layer = "Via2", box = [1000, 505, 1190, 695] }
via2_below = { layer = "Via2", box = [1000, -695, 1190, -505] }
via3_above = { layer = "Via3", box = [3000, 505, 3190, 695] }
via3_below = { layer = "Via3", box = [3000, -695, 3190, -505] }
ground = { layer = "Metal3", box = [19000, 450, 20000, 3000] }

[spare]
metal4_part = { layer = "Metal4", box = [600, -750, 15000, 750] }
# the Metal4 plate 1 nm inside and 1 nm past its 300 nm gap to the column
metal4_gap_inside = { layer = "Metal4", box = [599, -750, 20000, 750] }
metal4_gap_past = { layer = "Metal4", box = [601, -750, 20000, 750] }
# side lines 1 nm inside and 1 nm past their 1 um reach from the run's edge
line_above_inside = { layer = "Metal3", box = [0, 1149, 20000, 1449] }
line_above_past = { layer = "Metal3", box = [0, 1151, 20000, 1451] }
line_below_inside = { layer = "Metal3", box = [0, -1449, 20000, -1149] }
line_below_past = { layer = "Metal3", box = [0, -1451, 20000, -1151] }
via2_below_inside = { layer = "Via2", box = [1000, -1394, 1190, -1204] }
via2_below_past = { layer = "Via2", box = [1000, -1396, 1190, -1206] }
metal2_plate_wide = { layer = "Metal2", box = [0, -1451, 20000, 750] }
# plates that cover only the upper part of the run's width
metal4_strip = { layer = "Metal4", box = [600, 50, 20000, 750] }
metal2_strip = { layer = "Metal2", box = [0, 50, 20000, 750] }
# ties the ground tab to the Metal2 plate when the line above no longer does
ground_via2 = { layer = "Via2", box = [19400, 505, 19590, 695] }
# joins the run to the line above
bridge = { layer = "Metal3", box = [10000, 150, 10300, 450] }
# a Metal2 stub under the middle of the run, in a hole of the plate 300 nm wider all round
stub = { layer = "Metal2", box = [10000, -150, 10300, 150] }
stub_via = { layer = "Via2", box = [10055, -95, 10245, 95] }
metal2_left = { layer = "Metal2", box = [0, -750, 9700, 750] }
metal2_right = { layer = "Metal2", box = [10600, -750, 20000, 750] }
metal2_over_hole = { layer = "Metal2", box = [9700, 450, 10600, 750] }
metal2_under_hole = { layer = "Metal2", box = [9700, -750, 10600, -450] }
# the hole's left edge 1 nm inside and 1 nm past its 300 nm gap to the stub
metal2_left_inside = { layer = "Metal2", box = [0, -750, 9701, 750] }
metal2_left_past = { layer = "Metal2", box = [0, -750, 9699, 750] }
metal2_over_hole_past = { layer = "Metal2", box = [9699, 450, 10600, 750] }
metal2_under_hole_past = { layer = "Metal2", box = [9699, -750, 10600, -450] }
# a 10 um signal line on Metal3 between the run and a lower line 1 um away, at 450, 500, 505 and 550 nm space
metal3_signal_450 = { layer = "Metal3", box = [5000, -900, 15000, -600] }
metal3_signal_500 = { layer = "Metal3", box = [5000, -950, 15000, -650] }
metal3_signal_505 = { layer = "Metal3", box = [5000, -955, 15000, -655] }
metal3_signal_550 = { layer = "Metal3", box = [5000, -1000, 15000, -700] }
# and a 2 um one at 450 nm
metal3_signal_short = { layer = "Metal3", box = [9000, -900, 11000, -600] }
# a 3.5 um signal column on Metal4 beside the run's own column, at the same spaces
metal4_signal_450 = { layer = "Metal4", box = [750, 1500, 1050, 5000] }
metal4_signal_500 = { layer = "Metal4", box = [800, 1500, 1100, 5000] }
metal4_signal_505 = { layer = "Metal4", box = [805, 1500, 1105, 5000] }
metal4_signal_550 = { layer = "Metal4", box = [850, 1500, 1150, 5000] }

[labels]
OUT = { layer = "Metal3", at = [19500, 0] }
VSS = { layer = "Metal3", at = [19500, 2500] }

[cases]
shielded = { without = [] }
no_metal4 = { without = ["metal4_plate"] }
no_metal2 = { without = ["metal2_plate"] }
one_side = { without = ["line_below"] }
floating_side = { without = ["via2_below", "via3_below"] }
short_metal4 = { without = ["metal4_plate"], with = ["metal4_part"] }
narrow_metal4 = { without = ["metal4_plate"], with = ["metal4_strip"] }
narrow_metal2 = { without = ["metal2_plate"], with = ["metal2_strip"] }
no_line_above = { without = ["line_above", "via2_above", "via3_above"], with = ["ground_via2"] }
gap_inside = { without = ["metal4_plate"], with = ["metal4_gap_inside"] }
gap_past = { without = ["metal4_plate"], with = ["metal4_gap_past"] }
reach_above_inside = { without = ["line_above", "via2_above", "via3_above"], with = ["line_above_inside", "ground_via2"] }
reach_above_past = { without = ["line_above", "via2_above", "via3_above"], with = ["line_above_past", "ground_via2"] }
reach_below_inside = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_inside", "via2_below_inside", "metal2_plate_wide"] }
reach_below_past = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_past", "via2_below_past", "metal2_plate_wide"] }
shorted = { without = [], with = ["bridge"] }
no_run = { without = ["run", "column_via"], labels = { OUT = { layer = "Metal4", at = [150, 3000] } } }
own_stub = { without = ["metal2_plate"], with = ["metal2_left", "metal2_right", "metal2_over_hole", "metal2_under_hole", "stub", "stub_via"] }
foreign_stub = { without = ["metal2_plate"], with = ["metal2_left", "metal2_right", "metal2_over_hole", "metal2_under_hole", "stub"], labels = { MIR = { layer = "Metal2", at = [10150, 0] } } }
own_stub_gap_inside = { without = ["metal2_plate"], with = ["metal2_left_inside", "metal2_right", "metal2_over_hole", "metal2_under_hole", "stub", "stub_via"] }
own_stub_gap_past = { without = ["metal2_plate"], with = ["metal2_left_past", "metal2_right", "metal2_over_hole_past", "metal2_under_hole_past", "stub", "stub_via"] }
metal3_signal_450 = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_inside", "via2_below_inside", "metal2_plate_wide", "metal3_signal_450"], labels = { MIR = { layer = "Metal3", at = [10000, -800] } } }
metal3_signal_500 = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_inside", "via2_below_inside", "metal2_plate_wide", "metal3_signal_500"], labels = { MIR = { layer = "Metal3", at = [10000, -800] } } }
metal3_signal_505 = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_inside", "via2_below_inside", "metal2_plate_wide", "metal3_signal_505"], labels = { MIR = { layer = "Metal3", at = [10000, -800] } } }
metal3_signal_550 = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_inside", "via2_below_inside", "metal2_plate_wide", "metal3_signal_550"], labels = { MIR = { layer = "Metal3", at = [10000, -800] } } }
metal4_signal_450 = { without = [], with = ["metal4_signal_450"], labels = { FOLD2 = { layer = "Metal4", at = [900, 3000] } } }
metal4_signal_500 = { without = [], with = ["metal4_signal_500"], labels = { FOLD2 = { layer = "Metal4", at = [900, 3000] } } }
metal4_signal_505 = { without = [], with = ["metal4_signal_505"], labels = { FOLD2 = { layer = "Metal4", at = [900, 3000] } } }
metal4_signal_550 = { without = [], with = ["metal4_signal_550"], labels = { FOLD2 = { layer = "Metal4", at = [900, 3000] } } }
long_metal3_signal = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_inside", "via2_below_inside", "metal2_plate_wide", "metal3_signal_450", "metal4_signal_450"], labels = { MIR = { layer = "Metal3", at = [10000, -800] }, FOLD2 = { layer = "Metal4", at = [900, 3000] } } }
short_metal3_signal = { without = ["line_below", "via2_below", "via3_below", "metal2_plate"], with = ["line_below_inside", "via2_below_inside", "metal2_plate_wide", "metal3_signal_short", "metal4_signal_450"], labels = { MIR = { layer = "Metal3", at = [10000, -800] }, FOLD2 = { layer = "Metal4", at = [900, 3000] } } }
metal4_supply_450 = { without = [], with = ["metal4_signal_450"], labels = { VDD = { layer = "Metal4", at = [900, 3000] } } }
