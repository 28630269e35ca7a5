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
