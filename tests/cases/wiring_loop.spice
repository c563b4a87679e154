* Cw1 has both ends on inn
.subckt dai_core inp inn il_ref iqp_ref iqn_ref vdd vss
Cw0 inp vss 10f
Cw1 inn inn 12f
Cw2 n2a vdd 4f
Cw3 n2b vdd 6f
.ends
