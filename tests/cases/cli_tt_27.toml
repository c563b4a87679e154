name = "dai"
kit = "sky130A"
design = "../../specs/dai_core.design.toml"
bias = "../../specs/dai_bias.design.toml"
trim = "../../specs/dai_trim.design.toml"

[supply]
vdd = 1.8

[inductor]
l_target_uh = 400
l_ratio = 3
q_peak = 10
srf_mhz = 20

[budget]
current_ua = 20
area_um2 = 10000

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
