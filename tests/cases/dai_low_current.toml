name = "dai"
kit = "sky130A"
design = "../../specs/dai_core.design.toml"

[supply]
vdd = 1.8

# Lmax setting at tt 27 C
[inductor]
l_target_uh = 400
l_ratio = 3
q_peak = 10
srf_mhz = 20

[budget]
current_ua = 4
area_um2 = 10000

# CORNERS
[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
