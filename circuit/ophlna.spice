.subckt ophlna rfin rfout bias_en byp_in vdd vss

* INPUT NETWORK
* Lg resonates Cgs in series with Cblk, with Ls, the 0.5 pF pad and the extracted core's
* wiring, at 1.5 GHz at tt; Q = 30 at 1.5 GHz
Llg rfin nlg 14.8n
Rlg nlg nrg 4.65
* Rg stands for M1's gate resistance, which the kit's model leaves out (rgatemod = 0).
* From the drawn gate: 140 poly fingers of 5 um contacted at both ends give 0.96 Ohm of
* body and 0.74 Ohm of poly contacts, and the m1 pad straps, the g1 collector and the MIM
* via stacks 0.62 Ohm.
Rrg nrg gin 2.3

* CORE
Xcore gin s1 rfout iref vcas bias_en byp_in pd pd_b vdd vss lna_core

* DEGENERATION
* Ls sets Re(Zin) near wT Ls; Q = 8 at 1.5 GHz
Lls s1 nls 1.05n
Rls nls vss 1.24

* LOAD TANK
* 4.5 nH with Q = 8 gives about 340 Ohm in parallel, about 19.5 dB with the mixer load;
* Ct is 2.0 pF and tunes the tank with M2's drain and the coupled load to 1.5 GHz at tt.
* Rct (0.56 Ohm of metal 4 at tt) is the tank's loss above the band. Near 10 GHz Ct all but
* shorts the output, so without it the die is almost lossless there and mu falls to 1.001.
* It keeps mu above 1.01 at every corner and costs 0.35 dB of gain at 1.5 GHz.
Lld vdd nld 4.5n
Rld nld rfout 5.3
XCt nct vdd sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 mult=1 m=1
Rct rfout nct sky130_fd_pr__res_generic_m4 w=2 l=24

* CASCODE GATE DECOUPLING
* 1.8 pF, seven times M2's Cgs, sets the vcas swing at 1.5 GHz. Iref charges it at wake-up,
* and vcas already settles last, so it is not made larger for the 0.5 dB that 3.5 pF gave.
XCdec vcas vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1 m=1

* BIAS
Xbeta iref vdd pd pd_b vdd vss beta_bias

* SUPPLY DECOUPLING
Xdecoupling vdd vss decoupling

* ESTIMATED WIRE LOADS
Cw_gin gin vss 30f
Cw_s1 s1 vss 20f
Cw_rfout rfout vss 30f
.ends ophlna
