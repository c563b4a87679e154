# The design that the hand netlists dai_core_extracted.spice and dai_core_unmatched.spice are read against: ML
# and MP of two units per side, MP a pfet_01v8, as dai_core was sized before its references became single units.

cell = "dai_core"

# Bench setting: IL at the Lmax setting at 27 C, in uA
il_ua = 1.45

# IQ trim: qcode 15 sets top_ratio, and each code below it is one step lower
[trim]
top_ratio = 0.972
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
w = 6
l = 3
fingers = 2
units = 2

[device.ml]
model = "nfet_01v8"
w = 1.67
l = 20
fingers = 1
units = 2

[device.mp]
model = "pfet_01v8"
w = 5.4
l = 20
fingers = 1
units = 2

# MiM halves, each cap_mim_m3_1 of w by l um
[mim]
w = 4.1
l = 4.1
