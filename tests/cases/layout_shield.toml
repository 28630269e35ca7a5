# A 20 um OUT run on Metal3 that lands a Metal4 column from above at its left end, between
# grounded Metal3 lines, over a grounded Metal2 plate and under a grounded Metal4 plate.
# Boxes are left, bottom, right, top in nm. Each case leaves some shapes out and adds spare ones.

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
