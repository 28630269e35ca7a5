# a device without its unit count
[devices.M1]
width_um = 3.0
length_um = 2.0
