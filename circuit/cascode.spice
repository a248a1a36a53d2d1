.subckt cascode g1 s1 out vcas vss

* INPUT DEVICE
* 140 fingers of 5 um give Cgg near 0.49 pF, so Q_L = 1/(w0 Cgg Rs) is about 4.3 at 3 mA
* (Low-Noise Amplifiers, section MOS LNA, equations (46) and (47)); gate contacted at both ends
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=700 nf=140
+ ad=115.5 as=122.75 pd=746.2 ps=799.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* CASCODE DEVICE
* 70 fingers, so MBc in gate_bias (5 fingers) is an exact 1:14 replica of its finger
XM2 out vcas d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=350 nf=70
+ ad=57.75 as=65.0 pd=373.1 ps=426.0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* CASCODE GATE DECOUPLING
* beside M2's gate collector, so the gates have a short return to vss; the bulk of the
* decoupling is XCdec in the top level
XCvcas vcas vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 mult=1 m=1

.ends cascode
