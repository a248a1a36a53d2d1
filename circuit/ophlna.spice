.subckt ophlna rfin rfout bias_en byp_in vdd vss

* INPUT NETWORK
* Lg resonates Cgs in series with Cblk, with Ls, the 0.5 pF pad and the extracted core's
* wiring, at 1.5 GHz; Q = 30 at 1.5 GHz
Llg rfin nlg 14.8n
Rlg nlg nrg 4.65
* Rg stands for M1's gate resistance, which the kit's model leaves out (rgatemod = 0).
* From the drawn gate: 140 poly fingers of 5 um contacted at both ends give 0.96 Ohm of
* body and 0.74 Ohm of poly contacts, and the straps and MIM via stacks 0.71 Ohm.
Rrg nrg gin 2.4

* CORE
Xcore gin s1 rfout iref vcas bias_en byp_in pd pd_b vdd vss lna_core

* DEGENERATION
* Ls sets Re(Zin) near wT Ls; Q = 8 at 1.5 GHz
Lls s1 nls 1.05n
Rls nls vss 1.24

* LOAD TANK
* 4.5 nH with Q = 8 gives about 340 Ohm in parallel, about 20 dB with the mixer load;
* Ct is 1.9 pF and tunes the tank with M2's drain and the coupled load to 1.5 GHz
Lld vdd nld 4.5n
Rld nld rfout 5.3
XCt rfout vdd sky130_fd_pr__cap_mim_m3_1 W=31 L=31 mult=1 m=1

* CASCODE GATE DECOUPLING
* 1.8 pF, seven times M2's Cgs; Iref charges it within the wake budget
XCdec vcas vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1 m=1

* BIAS
Xbeta iref pd pd_b vdd vss beta_bias

* ESTIMATED WIRE LOADS
Cw_gin gin vss 30f
Cw_s1 s1 vss 20f
Cw_rfout rfout vss 30f
.ends ophlna
