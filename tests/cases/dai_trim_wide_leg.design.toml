# IL DAC legs of another size than the bias mirror's unit.

cell = "dai_trim"

# IL DAC: legs of the bias mirror's unit always on; lcode0 adds a third of them and lcode1 two thirds
[dac]
base_legs = 3

# IQ DAC: a trim diode of trim_units step units, fed with one ML unit's current; offset_units are
# always on and set the top code
[iq]
trim_units = 100
offset_units = 5

# DEVICES

[device.leg]
model = "pfet_01v8_lvt"
w = 1
l = 4
fingers = 1
units = 1

[device.step]
model = "pfet_01v8"
w = 0.42
l = 4
fingers = 1
units = 1

[device.follower]
model = "nfet_01v8_lvt"
w = 0.42
l = 12
fingers = 1
units = 1

[device.switch]
model = "pfet_01v8"
w = 0.42
l = 0.5
fingers = 1
units = 1

[device.switch_n]
model = "nfet_01v8"
w = 0.42
l = 0.5
fingers = 1
units = 1

[device.inverter_n]
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1
units = 1

[device.inverter_p]
model = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 1
units = 1
