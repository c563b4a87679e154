# IQ steps shorter than the trim diode units, which share their rows and so must be the same device.

cell = "dai_trim"

# Each reference is this many units of its dai_core device in series, so that it carries
# a sixth of the core's current where the core has two units in parallel
[reference]
series = 3

# IL DAC: base legs always on; lcode0 adds one leg and lcode1 two
[dac]
base_legs = 3

# DEVICES
# One leg carries 0.15 of the bias branch current, so that the base legs give IL/6 at lcode 0
[device.leg]
model = "pfet_01v8_lvt"
w = 1.8
l = 12.0
fingers = 1
units = 1

# MQ sink units, in series like the references. They are 2% wider than ML's because a series
# stack carries less than its share in the kit's models, less for NMOS than for PMOS.
[device.sink]
model = "nfet_01v8"
w = 1.7
l = 20.0
fingers = 1
units = 1

# The trim diode's feed, in series like the references, at 0.3 of the ML reference current.
# At 0.42 um wide the ss model of this length stops a supply ramp from zero at its first step.
[device.feed]
model = "nfet_01v8"
w = 0.5
l = 20.0
fingers = 1
units = 1

# Trim diode and IQ steps share one unit; the steps of bit k are 2^k units
[device.trim]
model = "pfet_01v8"
w = 0.42
l = 10.0
fingers = 1
units = 29

[device.step]
model = "pfet_01v8"
w = 0.42
l = 8.0
fingers = 1
units = 1

[device.switch]
model = "pfet_01v8"
w = 0.42
l = 0.15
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
