# sizes without a kit

[input_pair]
role = "M1 and M2"
device = "sg13_lv_nmos"
width_um = 4.0
length_um = 1.0
fingers = 2
units = 8
rows = 2
pattern = "ABBA"
dummies = "ring"
current_ua = 2.25

[source_array]
role = "M4 and M5"
device = "sg13_lv_pmos"
width_um = 6.0
length_um = 4.0
fingers = 2
units = 4
rows = 2
pattern = "ABAB"
dummies = "ring"
current_ua = 4.5
