# The MiM table has no length.

cell = "dai_core"
il_ua = 1.1

[trim]
top_ratio = 1.0
step = 0.01

[device.m1]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 1
units = 2

[device.m3]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 2
units = 1

[device.m2]
model = "nfet_01v8_lvt"
w = 0.5
l = 0.35
fingers = 1
units = 2

[device.mt]
model = "nfet_01v8_lvt"
w = 2.0
l = 0.5
fingers = 2
units = 2

[device.ml]
model = "nfet_01v8"
w = 1.0
l = 12.0
fingers = 1
units = 2

[device.mp]
model = "pfet_01v8"
w = 1.75
l = 6.5
fingers = 1
units = 2

[mim]
w = 3.0
