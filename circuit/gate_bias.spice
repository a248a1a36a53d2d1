.subckt gate_bias gin g1 iref vb vcas byp byp_b vss vdd

* REPLICA STACK
* MB is 10 fingers of M1's 5 um finger (1:14), MBc 5 fingers of M2's (1:14). A ratio of 14
* rather than 20 buys Iref enough current to charge the stack at ss_cold. Rc lifts the
* cascode gate about 0.45 V above vb, so MB and M1 sit near 0.36 and 0.40 V of VDS. A
* diode-connected MBc would need 1.69 V at ss_cold, more than the 1.62 V supply.
XMB x vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10
+ ad=8.25 as=9.7 pd=53.3 ps=63.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBc vb iref x vss sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=5
+ ad=4.85 as=4.85 pd=31.94 ps=31.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRc iref vb vss sky130_fd_pr__res_high_po w=0.69 l=3.2

* CASCODE GATE FILTER
* small enough to charge the vcas decoupling in about 4 ns at wake-up
XRf iref vcas vss sky130_fd_pr__res_high_po w=0.69 l=2.4

* GATE FEED
* Rbig near 40 kOhm keeps its noise current low; the bypass shorts it while the gate charges
XRbig vb g1 vss sky130_fd_pr__res_high_po w=0.35 l=36
* two 25 um units, 2.54 pF, five times Cgs, so the blocking capacitor costs little of the
* input swing. The kit's generator draws at most 30 um a side. Top plates on g1 keep the
* bottom-plate load on the input side, where Lg absorbs it.
XCblk1 g1 gin sky130_fd_pr__cap_mim_m3_1 W=25 L=25 mult=1 m=1
XCblk2 g1 gin sky130_fd_pr__cap_mim_m3_1 W=25 L=25 mult=1 m=1

* BYPASS
* About 1.5 kOhm in series, so the closed bypass costs under 1 dB of gain (0.6 dB at
* most). More leaves g1 short at the earliest release of setting 1 at ss_cold.
XRsw vb sw vss sky130_fd_pr__res_high_po w=0.69 l=2.4
* Low-threshold devices, because at ss_cold the gate sits near 0.78 V and a regular pair
* is almost off there. Kept small, because the junction capacitance on sw shunts Rsw at
* 1.5 GHz and adds to the closed-bypass loss.
XMtn sw byp g1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtp sw byp_b g1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.ends gate_bias
