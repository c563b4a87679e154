* Wiring capacitors of a dai_core netlist, halves unequal, in the forms that Magic and ngspice write
.subckt dai_core inp inn il_ref iqp_ref iqn_ref vdd vss
X0 n2b n2a sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
X1 inp inn tail tail sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Cw0 inp vss 10f
Cw1 inn vss 12f
Cw2 inp tail 2f
Cw3 inn tail 3e-15
Cw4 inp vdd 0.001p
Cw5 n2a vdd 4f
Cw6 n2b vdd 6f
Cw7 inp inn 7f
Cw8 inn inp 1f
Cw9 n2a n2b 3f
Cw10 inp n2a 1f
Cw11 n2b inn 2f
Cw12 inp n2b 0.5f
Cw13 n2a inn 1.5f
Cw14 n2b
+ vss 2f
.ends
