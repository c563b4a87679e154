* Cw1 holds no charge
.subckt dai_core inp inn il_ref iqp_ref iqn_ref vdd vss
Cw0 inp vss 10f
Cw1 inn vss 0f
Cw2 n2a vdd 4f
Cw3 n2b vdd 6f
.ends
