* dai_core as an extractor lists it: one instance per finger, drain and source of some swapped, shorted
* dummies, the two MiM halves and wiring capacitance
.subckt dai_core inp inn il_ref iqp_ref iqn_ref vdd vss
X0 inp inn tail tail sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X1 tail inn inp tail sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X2 inn inp tail tail sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X3 tail inp inn tail sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X4 n2a n2b inp inp sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X5 inp n2b n2a inp sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X6 n2b n2a inn inn sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X7 inn n2a n2b inn sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X8 vdd vdd n2a n2a sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X9 n2a vdd vdd n2a sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X10 vdd vdd n2b n2b sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X11 n2b vdd vdd n2b sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X12 tail iqn_ref vss vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=3
X13 vss iqn_ref tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=3
X14 tail iqn_ref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=3
X15 vss iqn_ref tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=3
X16 inp il_ref vss vss sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.92 as=0.4843 ps=3.92 w=1.67 l=20
X17 vss il_ref inp vss sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.92 as=0.4843 ps=3.92 w=1.67 l=20
X18 inn il_ref vss vss sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.92 as=0.4843 ps=3.92 w=1.67 l=20
X19 vss il_ref inn vss sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.92 as=0.4843 ps=3.92 w=1.67 l=20
X20 inp iqp_ref vdd vdd sky130_fd_pr__pfet_01v8 ad=1.566 pd=11.38 as=1.566 ps=11.38 w=5.4 l=20
X21 vdd iqp_ref inp vdd sky130_fd_pr__pfet_01v8 ad=1.566 pd=11.38 as=1.566 ps=11.38 w=5.4 l=20
X22 inn iqp_ref vdd vdd sky130_fd_pr__pfet_01v8 ad=1.566 pd=11.38 as=1.566 ps=11.38 w=5.4 l=20
X23 vdd iqp_ref inn vdd sky130_fd_pr__pfet_01v8 ad=1.566 pd=11.38 as=1.566 ps=11.38 w=5.4 l=20
X24 tail tail tail tail sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.35
X25 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.566 pd=11.38 as=0 ps=0 w=5.4 l=20
X26 n2a n2b sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
X27 n2b n2a sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
C0 inp vss 1.2f
C1 n2a n2b 0.5f
C2 tail vss 0.8f
.ends dai_core
