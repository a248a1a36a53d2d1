.subckt beta_bias iref_a iref_b pd pd_b vdd vss

* MULTIPLIER
* 1:8 pair with L = 1 um for a low output conductance. A larger ratio would
* lower the sensitivity to PMOS mirror mismatch but slows the gate_n node.
xn1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=1
xn2 gate_p gate_n tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 m=1
* about 4.6 kOhm, sets 31 uA a branch at tt
xr tail vss vss sky130_fd_pr__res_high_po w=1.41 l=18.9 m=1
* two 5 um fingers each, the unit of the output mirror. L = 0.5 um keeps
* gate_p fast enough for the wake-up budget.
xp1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=1
xp2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=1

* OUTPUT
* 15 fingers against 2 set Iref to 7.5 times the branch current, about 230 uA at tt.
* W/L = 150 keeps VDSAT near 0.15 V at ss_cold. No cascode: at 1.62 V and a 1.3 V
* load node there is room for one device only.
xout_a iref_a gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 m=1
* the differential version's second half; the single-ended version ties iref_b to vdd, where
* the leg carries no current
xout_b iref_b gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 m=1

* POWER-DOWN
* minimum length switches; they only hold gate nodes
xpu gate_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xpdn gate_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* START-UP
* sense sits high while gate_n is low, which turns the injector on. The weak
* pull-up has its gate at vss, not at pd, because a gate on pd couples the
* falling edge into sense and delays the start by about 15 ns.
* 0.3 to 1 uA over corners, the leg's only current once started
xweak sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* presets sense high in power-down so the injector acts at once on wake-up
xpreset sense pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* a quarter of xn1, so it sinks several times the pull-up's current once started
xsense sense gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* strong enough to overdrive gate_p, and the current overshoot charges the load faster
xinject gate_p sense kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* minimum size, opens the injector path in power-down
xcut kick pd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ESTIMATED WIRE LOADS
Cw_gate_p gate_p vss 10f
Cw_gate_n gate_n vss 5f
Cw_tail tail vss 3f
Cw_sense sense vss 2f
Cw_iref_a iref_a vss 10f
Cw_iref_b iref_b vss 10f

.ends beta_bias
