.include pd_switch.spice

* HALF CORE
* One side of the differential version. Everything that sets the
* gate's impedance and the bias time constants scales with the finger count: M1 and M2 at
* half width, one Cblk unit, Rbig and Rsw twice, the bypass switch half.
*
* Replica ratio 1:11.7 (MB 6 of M1's 70 fingers, MBc 3 of M2's 35), Iref about 230 uA at
* tt from beta_bias, so each half's stack carries about 2.55 mA at tt.

.subckt cascode_half g1 s1 out vcas vss
* INPUT DEVICE
* 70 fingers: at M1's current density Q_L stays near 4.3 on 100 Ohm
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=350 nf=70
+ ad=57.75 as=65.0 pd=373.1 ps=426.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* CASCODE DEVICE
* 35 fingers, half of M1. Its rows of seven end in d1 on one side and out on the other,
* so the two junctions are equal.
XM2 out vcas d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=175 nf=35
+ ad=32.5 as=32.5 pd=213.0 ps=213.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* CASCODE GATE DECOUPLING
XCvcas vcas vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 mult=1 m=1
.ends cascode_half

.subckt gate_bias_half gin g1 iref vb vcas byp byp_b vss vdd
* REPLICA STACK
* MB 6 and MBc 3 fingers, a 1:11.7 replica of M1 and of M2. With beta_bias's 230 uA of
* Iref, each half carries about 2.55 mA at tt and the differential version draws 9.9 mW,
* under 10.8 mW, because the balun's loss ahead of the halves leaves their own noise
* little room.
XMB x vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6
+ ad=4.95 as=6.4 pd=31.98 ps=42.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBc vb iref x vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3
+ ad=3.2 as=3.2 pd=21.28 ps=21.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRc iref vb vss sky130_fd_pr__res_high_po w=0.69 l=3.2
* CASCODE GATE FILTER
XRf iref vcas vss sky130_fd_pr__res_high_po w=0.69 l=2.4
* GATE FEED
* Rbig twice the single-ended 40 kOhm: the gate's impedance doubles, so its noise current
* must halve to cost the same
XRbig vb g1 vss sky130_fd_pr__res_high_po w=0.35 l=72
* one 25 um unit, 1.27 pF, five times the half's Cgs
XCblk1 g1 gin sky130_fd_pr__cap_mim_m3_1 W=25 L=25 mult=1 m=1
* BYPASS
* Rsw twice and the switch half, so the closed bypass costs the same share of the input
* swing, and Rsw times Cblk stays the single-ended time constant
XRsw vb sw vss sky130_fd_pr__res_high_po w=0.69 l=4.8
XMtn sw byp g1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMtp sw byp_b g1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends gate_bias_half

.subckt lna_core_half gin s1 out iref vcas bias_en byp_in pd pd_b vdd vss
Xcascode g1 s1 out vcas vss cascode_half
Xgate_bias gin g1 iref vb vcas byp byp_b vss vdd gate_bias_half
Xpd_switch bias_en byp_in byp byp_b pd pd_b g1 vb vcas vdd vss pd_switch
.ends lna_core_half
