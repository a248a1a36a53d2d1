.subckt pd_switch bias_en byp_in byp byp_b pd pd_b g1 vb vcas vdd vss

* POWER-DOWN DRIVERS
* minimum inverters: they drive only the beta_bias cut and three pull-down gates
XMn1 pd bias_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp1 pd bias_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMn2 pd_b pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp2 pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* BYPASS DRIVERS
* The switch closes at once but opens on a ramp of at least 10 ns at its own gates: a
* faster release steps the input resonance, and the envelope dips by up to 2.8 dB. The
* weak device of each output inverter sets the ramp into the ramp capacitor.
XMn3 byp_n byp_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp3 byp_n byp_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMn5 byp_b byp_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* weak pull-up, slow rise of the pfet's gate
XMp5 byp_b byp_in vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* weak pull-down, slow fall of the nfet's gate
XMn4 byp byp_n vss vss sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp4 byp byp_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* ramp capacitors, linear, so the ramp does not hang on the switch's own gate capacitance
XCr byp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 mult=1 m=1
XCr_b byp_b vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 mult=1 m=1

* PULL-DOWNS
* 1 um each: they only hold the nodes in sleep, and add under 2 fF to the gate
XMg1 g1 pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMvb vb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMvc vcas pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.ends pd_switch
