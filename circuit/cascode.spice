.subckt cascode g1 s1 out vcas vss

* INPUT DEVICE
* 140 fingers of 5 um give Cgg near 0.49 pF, so Q_L = 1/(w0 Cgg Rs) is about 4.3 at 3 mA
* (Low-Noise Amplifiers, section MOS LNA, equations (46) and (47)); gate contacted at both ends
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=700 nf=140
+ ad=101.5 as=102.95 pd=740.6 ps=751.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* CASCODE DEVICE
* 70 fingers, so MBc in gate_bias (5 fingers) is an exact 1:14 replica of its finger
XM2 out vcas d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=350 nf=70
+ ad=50.75 as=52.2 pd=370.3 ps=380.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.ends cascode
