# two devices of unequal area, for the gate-area sum
[devices.M1]
width_um = 3.0
length_um = 2.0
units = 4

[devices.M2]
width_um = 1.5
length_um = 4.0
units = 2
