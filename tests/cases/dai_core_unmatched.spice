* dai_core with one M1a finger whose gate lands on inn instead of n2b
.subckt dai_core inp inn il_ref iqp_ref iqn_ref vdd vss
X0 inp inn tail tail sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X2 inn inp tail tail sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X4 n2a n2b inp inp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X5 inp inn n2a inp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X6 n2b n2a inn inn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X8 vdd vdd n2a n2a sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X10 vdd vdd n2b n2b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X12 tail iqn_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3
X16 inp il_ref vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=20
X18 inn il_ref vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=20
X20 inp iqp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=20
X22 inn iqp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=20
X26 n2a n2b sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
X27 n2b n2a sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6
.ends dai_core
