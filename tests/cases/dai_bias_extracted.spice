* dai_bias as signoff extract writes it from the layout: one instance per finger, the schematic's net names
* where the match finds them, shorted dummies and wiring capacitance
.subckt dai_bias pbias nbias iref vdd vss
X0 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=8.2418 ps=89.9 w=0.5 l=8
X2 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X4 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X5 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X8 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X9 pbias nbias rtop vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X10 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X11 pbias kick vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X12 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X13 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X14 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X15 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X16 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X17 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X18 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X19 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X20 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X21 net_24_88_n71_77 net_23_21_n91_03 vss sky130_fd_pr__res_high_po_0p35 l=17.26
X22 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X23 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X24 rmid net_26_55_n91_03 vss sky130_fd_pr__res_high_po_0p35 l=17.26
X25 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X26 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X27 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X28 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X29 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X30 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X31 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X32 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X33 rmid rtop vss sky130_fd_pr__res_xhigh_po_0p35 l=2.42
X34 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X35 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X36 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X37 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X38 net_21_54_n71_77 e8 vss sky130_fd_pr__res_high_po_0p35 l=17.26
X39 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X40 net_21_54_n71_77 net_23_21_n91_03 vss sky130_fd_pr__res_high_po_0p35 l=17.26
X41 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X42 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X43 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X44 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X45 leak1 vss leak2 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X46 net_24_88_n71_77 net_26_55_n91_03 vss sky130_fd_pr__res_high_po_0p35 l=17.26
X47 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X48 kick nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X49 nbias nbias e1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X50 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X51 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X52 iref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X53 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X54 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X55 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X56 vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
X57 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X58 leak1 vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X59 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X60 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=8
X61 leak3 vss leak2 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X62 leak3 vss kick vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
Cw0 e1 e8 4.8484e-16
Cw1 e1 kick 5.7854e-16
Cw2 e1 nbias 8.0492e-16
Cw3 e1 vdd 2.81e-18
Cw4 e1 vss 2.86796e-15
Cw5 e8 kick 6.316e-17
Cw6 e8 nbias 2.75e-18
Cw7 e8 net_23_21_n91_03 1.3893e-16
Cw8 e8 vss 1.36294e-14
Cw9 iref nbias 9.2034e-16
Cw10 iref pbias 1.95521e-14
Cw11 iref vdd 9.22944e-15
Cw12 iref vss 2.22427e-15
Cw13 kick leak2 1.166e-17
Cw14 kick leak3 2.4544e-16
Cw15 kick nbias 5.89602e-15
Cw16 kick pbias 3.49e-16
Cw17 kick rtop 6.251e-17
Cw18 kick vdd 9.8553e-16
Cw19 kick vss 8.45251e-15
Cw20 leak1 leak3 1.674e-17
Cw21 leak1 pbias 4.55e-18
Cw22 leak1 vdd 9.5325e-16
Cw23 leak1 vss 6.0169e-16
Cw24 leak2 vdd 4.5595e-16
Cw25 leak2 vss 6.9812e-16
Cw26 leak3 nbias 1.297e-16
Cw27 leak3 vdd 6.0368e-16
Cw28 leak3 vss 6.4548e-16
Cw29 nbias net_21_54_n71_77 4.81e-18
Cw30 nbias net_24_88_n71_77 3.81e-18
Cw31 nbias pbias 2.55787e-14
Cw32 nbias rmid 1.69e-18
Cw33 nbias rtop 2.98473e-15
Cw34 nbias vdd 2.90251e-14
Cw35 nbias vss 1.28133e-14
Cw36 net_21_54_n71_77 net_24_88_n71_77 1.3255e-16
Cw37 net_21_54_n71_77 rtop 8.66e-18
Cw38 net_21_54_n71_77 vss 8.5561e-16
Cw39 net_23_21_n91_03 net_26_55_n91_03 1.3255e-16
Cw40 net_23_21_n91_03 vss 7.2675e-16
Cw41 net_24_88_n71_77 pbias 1.748e-17
Cw42 net_24_88_n71_77 rmid 1.3255e-16
Cw43 net_24_88_n71_77 rtop 8.98e-18
Cw44 net_24_88_n71_77 vss 7.1658e-16
Cw45 net_26_55_n91_03 vss 8.6783e-16
Cw46 pbias rmid 1.901e-17
Cw47 pbias rtop 6.3386e-16
Cw48 pbias vdd 8.641e-14
Cw49 pbias vss 1.05883e-14
Cw50 rmid rtop 7.019e-17
Cw51 rmid vss 1.05262e-15
Cw52 rtop vdd 2.81e-18
Cw53 rtop vss 2.17682e-15
Cw54 vdd vss 3.1313e-13
.ends dai_bias
