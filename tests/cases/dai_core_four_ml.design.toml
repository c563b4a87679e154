# Four ML units per side and two dummies make ten devices, which do not fold into the nine rows.

cell = "dai_core"

# Bench setting: IL at the Lmax setting at 27 C, in uA
il_ua = 1.5

# IQ trim: qcode 15 sets top_ratio, and each code below it is one step lower
[trim]
top_ratio = 0.95
step = 0.01

# DEVICES
# w is the width of one finger in um; each unit is one kit instance per finger.

[device.m1]
model = "nfet_01v8_lvt"
w = 2
l = 0.5
fingers = 2
units = 2

[device.m3]
model = "nfet_01v8_lvt"
w = 2
l = 0.5
fingers = 4
units = 1

[device.m2]
model = "nfet_01v8_lvt"
w = 2
l = 0.5
fingers = 2
units = 2

[device.mt]
model = "nfet_01v8_lvt"
w = 1.5
l = 3
fingers = 1
units = 16

[device.ml]
model = "nfet_01v8"
w = 0.5
l = 20
fingers = 1
units = 4

[device.mp]
model = "pfet_01v8_lvt"
w = 4
l = 20
fingers = 1
units = 8

# MiM halves, each cap_mim_m3_1 of w by l um
[mim]
w = 4.3
l = 4.3
