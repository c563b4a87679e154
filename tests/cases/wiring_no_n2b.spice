* No wiring capacitor reaches n2b
.subckt dai_core inp inn il_ref iqp_ref iqn_ref vdd vss
X0 n2b n2a sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
Cw0 inp vss 10f
Cw1 inn vss 12f
Cw2 n2a vdd 4f
Cw3 inp n2a 1f
.ends
