.subckt diff_input rfin sp sn ct vss
* 0.5 nH with Q = 30 (bond wire and board) trims the match; the balun and Ctp do the rest
Llg rfin nlg 0.5n
Rlg nlg np 0.157
Xbalun np vss sp sn ct vss input_balun
* 1.1 pF across the primary
XCtp np vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 mult=1 m=1
.ends diff_input

.subckt input_balun p pn sp sn ct vss
* 2.5 nH primary and a 12 nH centre-tapped secondary (first cut on the repaired model,
* not yet tuned)
Xwindings p pn sp sn ct vss balun lp=2.5n ls=12n
.ends input_balun

.subckt diff_side gate out iref vcas bias_en byp_in pd pd_b vdd vss
* Rg of the half's 70 fingers, twice the single-ended core's
Rrg gate gin 4.6
Xhalf gin s1 out iref vcas bias_en byp_in pd pd_b vdd vss lna_core_half

* DEGENERATION
* 1.5 nH with Q = 8 sets the half's input near 75 Ohm, the least noise behind the balun
Lls s1 nls 1.5n
Rls nls vss 1.77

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
