# Two fingers to each leaker unit, which the leaker's series chain of one unit to a row does not draw.

cell = "dai_bias"

# DEVICES
# w is the width of one finger in um; each unit is one kit instance per finger.
# The PMOS mirror and the NMOS pair run near weak inversion, so that both branches fit under 1.8 V at -40 C
[device.mp]
model = "pfet_01v8_lvt"
w = 4.0
l = 4.0
fingers = 1
units = 1

[device.mn]
model = "nfet_01v8_lvt"
w = 8.0
l = 8.0
fingers = 1
units = 1

# Start-up: a weak leaker pulls the kick node up until the running cell's sense device pulls it down
[device.leak]
model = "pfet_01v8"
w = 0.42
l = 20.0
fingers = 2
units = 4

[device.sense]
model = "nfet_01v8"
w = 0.42
l = 8.0
fingers = 1
units = 1

[device.kick]
model = "nfet_01v8"
w = 2.0
l = 0.5
fingers = 1
units = 1

# res_xhigh_po_0p35, l in um
[resistor]
l = 2.47

# res_high_po_0p35 in equal segments of l um
[compensator]
l = 17.65
segments = 5
