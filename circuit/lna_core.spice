.include cascode.spice
.include gate_bias.spice
.include pd_switch.spice

.subckt lna_core gin s1 out iref vcas bias_en byp_in pd pd_b vdd vss
Xcascode g1 s1 out vcas vss cascode
Xgate_bias gin g1 iref vb vcas byp byp_b vss vdd gate_bias
Xpd_switch bias_en byp_in byp byp_b pd pd_b g1 vb vcas vdd vss pd_switch
.ends lna_core
