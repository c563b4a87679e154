* dai_bias with the mirror's earlier 0.5/4 um units and R2 of 5 x 17.61 um, as signoff extract wrote it from
* that layout; a plain op of it at ff 27 C landed with almost no current and rtop at megavolts
.subckt dai_bias pbias nbias iref vdd vss
X0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=5.9218 ps=64.62 w=0.5 l=4
X2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X4 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X6 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X8 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X9 leak1 vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X10 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X11 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X12 leak1 vss leak2 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X13 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X14 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X15 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X16 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X17 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X18 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X19 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X20 pbias kick vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X21 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X22 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X23 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X24 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X25 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X26 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X27 net_24_88_n51_87 net_23_21_n71_48 vss sky130_fd_pr__res_high_po_0p35 l=17.61
X28 leak3 vss leak2 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X29 rmid net_26_55_n71_48 vss sky130_fd_pr__res_high_po_0p35 l=17.61
X30 nbias nbias e1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X31 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X32 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X33 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X34 leak3 vss kick vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X35 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X36 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X37 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X38 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X39 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X40 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X41 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X42 net_21_54_n51_87 e8 vss sky130_fd_pr__res_high_po_0p35 l=17.61
X43 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X44 net_21_54_n51_87 net_23_21_n71_48 vss sky130_fd_pr__res_high_po_0p35 l=17.61
X45 rmid rtop vss sky130_fd_pr__res_xhigh_po_0p35 l=2.47
X46 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X47 net_24_88_n51_87 net_26_55_n71_48 vss sky130_fd_pr__res_high_po_0p35 l=17.61
X48 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X49 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X50 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X51 pbias nbias rtop vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X52 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X53 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X54 kick nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
Cw0 e1 e8 4.8484e-16
Cw1 e1 kick 5.7854e-16
Cw2 e1 nbias 8.0492e-16
Cw3 e1 vdd 2.81e-18
Cw4 e1 vss 2.86796e-15
Cw5 e8 kick 6.316e-17
Cw6 e8 nbias 2.75e-18
Cw7 e8 net_23_21_n71_48 1.3895e-16
Cw8 e8 vss 1.36482e-14
Cw9 iref nbias 7.3058e-16
Cw10 iref pbias 1.60868e-14
Cw11 iref vdd 6.73369e-15
Cw12 iref vss 2.44202e-15
Cw13 kick leak2 1.166e-17
Cw14 kick leak3 2.4544e-16
Cw15 kick nbias 5.04775e-15
Cw16 kick pbias 3.49e-16
Cw17 kick rtop 6.251e-17
Cw18 kick vdd 8.9939e-16
Cw19 kick vss 7.54315e-15
Cw20 leak1 leak3 1.674e-17
Cw21 leak1 pbias 5.12e-18
Cw22 leak1 vdd 9.5237e-16
Cw23 leak1 vss 6.0169e-16
Cw24 leak2 vdd 4.5595e-16
Cw25 leak2 vss 6.9812e-16
Cw26 leak3 nbias 1.297e-16
Cw27 leak3 vdd 6.0368e-16
Cw28 leak3 vss 6.4548e-16
Cw29 nbias net_21_54_n51_87 4.81e-18
Cw30 nbias net_24_88_n51_87 3.81e-18
Cw31 nbias pbias 1.69325e-14
Cw32 nbias rmid 1.69e-18
Cw33 nbias rtop 2.98473e-15
Cw34 nbias vdd 1.73661e-14
Cw35 nbias vss 1.18176e-14
Cw36 net_21_54_n51_87 net_24_88_n51_87 1.3255e-16
Cw37 net_21_54_n51_87 rtop 8.66e-18
Cw38 net_21_54_n51_87 vss 8.5561e-16
Cw39 net_23_21_n71_48 net_26_55_n71_48 1.3255e-16
Cw40 net_23_21_n71_48 vss 7.2677e-16
Cw41 net_24_88_n51_87 pbias 1.748e-17
Cw42 net_24_88_n51_87 rmid 1.3255e-16
Cw43 net_24_88_n51_87 rtop 8.98e-18
Cw44 net_24_88_n51_87 vss 7.1658e-16
Cw45 net_26_55_n71_48 vss 8.6774e-16
Cw46 pbias rmid 1.901e-17
Cw47 pbias rtop 6.3385e-16
Cw48 pbias vdd 4.45737e-14
Cw49 pbias vss 1.01177e-14
Cw50 rmid rtop 7.008e-17
Cw51 rmid vss 1.05278e-15
Cw52 rtop vdd 2.81e-18
Cw53 rtop vss 2.18117e-15
Cw54 vdd vss 1.8945e-13
.ends dai_bias
