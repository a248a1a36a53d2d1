.subckt diff_input rfin sp sn ct vss
* 0.3 nH with Q = 30 (bond wire and board) trims the match; the balun and Ctp do the rest
Llg rfin nlg 0.3n
Rlg nlg np 0.094
Xbalun np vss sp sn ct vss input_balun
* 1.6 pF across the primary; with the primary's 1.6 nH it sets the real part of the input
* near 50 Ohm
XCtp np vss sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3 mult=1 m=1
* 0.36 pF across the secondary pulls its resonance with the gates toward the band, so the
* halves see a source closer to their noise optimum
XCsec sp sn sky130_fd_pr__cap_mim_m3_1 W=13.4 L=13.4 mult=1 m=1
.ends diff_input

.subckt input_balun p pn sp sn ct vss
* The whole secondary is the kit's largest spiral, 12 nH at 1.5 GHz, the most step-up the
* windings allow. The primary is near the kit's smallest, 1.6 nH: a larger one raises
* its own loss faster than the transformer's coupling gains.
Xwindings p pn sp sn ct vss balun lp=1.6n ls=12n
.ends input_balun

.subckt diff_side gate out iref vcas bias_en byp_in pd pd_b vdd vss
* Rg of the half's 70 fingers, twice the single-ended core's
Rrg gate gin 4.6
Xhalf gin s1 out iref vcas bias_en byp_in pd pd_b vdd vss lna_core_half

* GATE-SOURCE CAPACITOR
* 0.47 pF beside M1's 0.42 pF lowers the half's input Q, so a few tens of ohms at the
* secondary, all that a 12 nH winding can offer, still tune and match the gate
XCex gin s1 sky130_fd_pr__cap_mim_m3_1 W=15.3 L=15.3 mult=1 m=1

* DEGENERATION
* 1.68 nH with Q = 8 sets the real part of the half's input with Cex in place
Lls s1 nls 1.68n
Rls nls vss 1.98

* LOAD TANK
* 9 nH with Q = 8 against 500 Ohm and 400 fF, the side's share of the mixer input. Ct
* tunes the tank with M2's drain and the load to 1.5 GHz at tt; Rct is the tank's loss
* above the band, as in the single-ended version.
Lld vdd nld 9n
Rld nld out 10.6
XCt nct vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1 m=1
Rct out nct sky130_fd_pr__res_generic_m4 w=2 l=24

* ESTIMATED WIRE LOADS
Cw_gate gate vss 20f
Cw_s1 s1 vss 20f
Cw_out out vss 30f
.ends diff_side

.subckt diff_amplifier rfin out_p out_n bias_en byp_in ct vdd vss
Xinput rfin sp sn ct vss diff_input

* HALVES
Xside_a sp out_p iref_a vcas bias_en byp_in pd pd_b vdd vss diff_side
Xside_b sn out_n iref_b vcas bias_en byp_in pd pd_b vdd vss diff_side

* CASCODE GATE DECOUPLING
* shared by both halves, whose vcas swings cancel
XCdec vcas vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1 m=1

* BIAS
Xbeta iref_a iref_b pd pd_b vdd vss beta_bias
Xdecoupling vdd vss decoupling
.ends diff_amplifier

.subckt ophlna_diff rfin out_p out_n bias_en byp_in vdd vss
* the secondary's centre tap returns to vss on chip
Xamplifier rfin out_p out_n bias_en byp_in vss vdd vss diff_amplifier
.ends ophlna_diff
