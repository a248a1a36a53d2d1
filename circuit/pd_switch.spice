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
XMn3 byp_b byp_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp3 byp_b byp_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMn4 byp byp_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMp4 byp byp_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* PULL-DOWNS
* 1 um each: they only hold the nodes in sleep, and add under 2 fF to the gate
XMg1 g1 pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMvb vb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMvc vcas pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ESTIMATED WIRE LOADS
Cw_pd pd vss 5f
Cw_pd_b pd_b vss 5f
Cw_byp byp vss 3f
Cw_byp_b byp_b vss 3f
.ends pd_switch
