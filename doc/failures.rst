Design failures
===============

Each failure met while building ophlna, with its cause and fix. Figures name the run that
showed them.

Replica stack out of headroom at ss_cold
----------------------------------------

The plan stacked a diode-connected MBc on a diode-connected MB, so that vcas = VGS(MB) +
VGS(MBc). An operating point of that stack alone (165 uA, six 5 um fingers each, plain
ngspice at ss, -40 C) put vcas at 1.69 V, above the 1.62 V supply, before the current
source that feeds it had any headroom. With an lvt MBc it was still 1.58 V.

Cause: two gate-source voltages at the cold slow corner, one of them raised by body effect.

Fix: the stack is now a resistor-biased high-swing mirror. Iref enters the cascode gate
node through Rc (about 1.9 kOhm of res_high_po), so vcas = vb + Iref Rc and MB's gate
sits at vb. MB and M1 both run near 0.36 to 0.40 V of VDS, which keeps the intent of the
replica (the same drain voltage for MB and M1), and the stack top is near 1.2 V at
ss_cold. The rf bench prints mirror_ratio at every corner (0.97 at tt, schematic).

IM3 slope of 2 in the two-tone bench
------------------------------------

The first twotone record started 6 ns after the tones and gave im3_slope = 1.98 at tt
(schematic, `signoff sim ... twotone --corner tt`), so no IIP3 was printed.

Cause: second-order rectification moves the DC level on M1's gate, which settles through
Rbig and Cblk with a time constant near 116 ns. The drifting gain leaked into the IM3
bins.

Fix: the record now starts at 86 ns. Records from 86 ns and from 286 ns gave the same
IM3 lines within 0.3%, with a slope of 3.0.

mu at 1.00001 with the second port behind the coupling capacitor
----------------------------------------------------------------

With port 2 placed behind the mixer's 2 pF coupling capacitor, mu_min was 1.000009 at
10 MHz (tt, schematic).

Cause: at 10 MHz that two-port is a lossless series capacitor at each port, and mu tends
to 1 from above for any circuit. The figure said nothing about the amplifier and could
fall below 1 on rounding alone.

Fix: the stability two-port is the die itself, from the pad to rfout, with an ideal 1 uF
DC block standing for the bias tee at port 2. mu_min is then set near 10 GHz, where the
pad and Ct make both ports reactive.

Wake-up of 289 ns at ss_cold through a bypass switch that did not conduct
-------------------------------------------------------------------------

The first wake run at every corner (``signoff sim signoff/ophlna.toml wake``, schematic)
read wakeup_ns = 289 ns at ss_cold, over the 250 ns limit, with settle_margin_ns =
-325 ns. At 160 ns after enable, vb was settled at 0.783 V while g1 lagged at 0.734 V,
and after the release g1 crept up through Rbig for another 500 ns.

Cause: the bypass transmission gate was a 2 um nfet_01v8 and a 4 um pfet_01v8. With the
gate near 0.78 V at ss_cold and 1.62 V of drive, the nfet had 0.84 V of VGS against a
threshold near 0.85 V with body effect, and the pfet was off. An operating point at ss,
-40 C gave 41 kOhm for the nfet.

Fix: the switch is now nfet_01v8_lvt (8 um) and pfet_01v8_lvt (16 um at L = 0.35 um),
about 1 kOhm at ss_cold.

Stack settling too slow for hold setting 1 at ss_cold
-----------------------------------------------------

With the switch mended and a mirror ratio of 20 (Iref 165 uA at tt, 105 uA at ss_cold),
vcas at ss_cold still moved by more than 5 mV until about 78 ns after enable, the
earliest release of setting 1, so DR3's 15 ns margin was not there.

Cause: Iref alone charges the cascode decoupling (1.8 pF to about 1.1 V), the blocking
capacitor and Cgs (about 3 pF to 0.78 V) at ss_cold.

Fix: the mirror ratio is 14 (MB 10 fingers, MBc 5, M2 70), with Iref about 223 uA at tt,
inside the 0.3 mA bias budget with the cell's own 62 uA. settle_margin_ns is now 21.8 ns
at ss_cold and 23.8 ns at ss_hot.

Four Icarus co-simulations in one ngspice run
---------------------------------------------

The wake bench first held four copies of the sequencer wrapper, each with its own d_cosim
instance. ngspice printed "This VVP simulation has already run and can not be reused" for
the second instance, and the bench gave no figure.

Cause: Icarus's libvvp holds one simulation in each process.

Fix: one d_cosim instance runs ``benches/seq_bank.sv``, which holds the bench's
ophlna_seq instances (now six) side by side.

IM3 lines under the solver's error
----------------------------------

At reltol 1e-5 and -35 dBm per tone the IM3 line was 30 uV against a floor of 4.5 uV,
and the bench refused it. At reltol 1e-6 a level sweep showed IM3 lines under about
30 uV scattering by several dB from one level to the next, with slopes from 2.7 to 3.6.

Cause: IIP3 is near +1 dBm, so at -35 dBm the IM3 lines are as small as the numerical
error, which is set by the supply node's 1.8 V rather than by the load's swing.

Fix: the bench runs at reltol 1e-6, takes its floor from the supply node, and measures at
-32 and -26 dBm, where the IM3 lines are 45 to 590 uV.

Stretch wake-up row missed at the release
-----------------------------------------

The first build read wakeup_shortest_ns = 115 to 118 ns at tt, ss_hot and the fast
corners, against the 100 ns stretch row (``signoff run``, schematic). With the bypass
closed, the gate saw vb through the switch alone and the gain was 2.4 dB short of final
at tt, so the envelope entered its 1 dB band only at the release, 77.9 to 114.4 ns after
enable at setting 1.

Attempt 1 (first build): 1.6 kOhm of res_high_po in series with the switch. The wake
bench at tt, ss_cold and ff_cold gave the same wake-up figures within 2 ns, and the
change was taken out. The design review later showed why: the switch opened in about
100 ps, and that step rang the input resonance, so the envelope left its band again for
2 to 3 ns after the release whatever the series resistance.

Attempt 2: Rsw in series with a smaller switch, whose gates now ramp for more than 10 ns
at the release, and bypass taken from the ready flop. The closed-bypass loss is 0.43 to
0.61 dB, so the envelope enters its band as soon as the bias has settled, and the
largest dip at the release is 0.14 dB. The stretch row, read at setting 1, is met on the
extracted core: 27.6 to 63.0 ns over the corners (``signoff run
signoff/ophlna.toml``). Setting 0 still misses it at ss_cold (next sections).

Closed-bypass loss of the first switch with a series resistor
--------------------------------------------------------------

With 2 kOhm of res_high_po in series with the first bypass switch (lvt, 8 um nfet and
16 um pfet), one-copy transients with the release at 200 ns read a closed-bypass loss of
0.60 dB at tt and 0.72 dB at ff_hot (schematic), against 0.43 dB in the plan. 3 kOhm cut
the ff_hot loss only to 0.60 dB.

Cause: the switch's junction and overlap capacitance on the node between it and the
resistor (about 40 fF) shunts the resistor at 1.5 GHz, so the closed path loads the gate
with less than its DC resistance.

Fix: a switch of half the size (4 um nfet, 8 um pfet). The closed-bypass loss is now 0.3
to 0.65 dB over the corners (wake bench, closed_deficit_db).

Setting 0 releases before the gate has settled
----------------------------------------------

The wake bench with setting 0 as the shortest setting read, for the copy whose enable
comes 1 ns before a clock edge, a wake-up of 185 ns at ss_cold and 75 ns at ss_hot
(schematic), against 29 to 63 ns for every other copy. Its bypass opened 39.9 ns after
enable, and g1 reached its final value within 5 mV only 63 to 69 ns after enable at the
slow corners, so the gate then crept up through Rbig.

Cause: Iref charges the vcas decoupling and, through vb, Rsw and the switch, Cblk and
Cgs, about 4 pC at ss_cold, at 100 to 150 uA. Rsw, which keeps the closed-bypass loss
under 1 dB, adds a time constant of about 9 ns at the gate.

Fix: none within the plan, which allows no boost of Iref. Settings 1 to 3 are supported;
setting 0 is still run at every corner and printed as setting0_wakeup_ns.

Input resonance below 1.5 GHz on the extracted core
---------------------------------------------------

The first rf run on the extracted core (``signoff sim signoff/lna_core.toml rf --corner
tt``) read S11 from -12.8 to -10.7 dB over the pad range, with its minimum at 1.41 to
1.43 GHz, and a gain of 19.2 dB against 20.2 dB on the schematic.

Cause: the drawn gate adds capacitance (43 fF from g1 to vss, 32 fF from g1 to s1), and
the drawn gate resistance is 2.4 Ohm, not 1.6 Ohm. The extraction also put 114 fF from g1
to gin across Cblk, which was taken as real then. It is not: Magic keeps the MIM layer on
a plane of its own, so it counts metal 4 over metal 3 (84 aF/um2) across the MIM's whole
area, and the kit's MIM model already holds the plate capacitance. One 25 um unit drawn
and extracted alone gives 55.3 fF of it, so two give the 111 fF seen. It adds 4.5% to
Cblk and moves the input resonance by about 0.35%, and it is left in the extraction.

Fix: Lg is 14.8 nH and Rg 2.4 Ohm. S11 is -15.5 to -19.2 dB at tt and at most -13.1 dB at
every corner, on the extracted core. After the dummies were mended (below) Rg is 2.3 Ohm
and Lg stays 14.8 nH.

M1's drain read as a floating node on the extracted core
--------------------------------------------------------

The rf bench read M1's drain as ``xdut.xcore.xcascode.d1``. On the extracted core that
node does not exist, because the flat netlist names the net ``xcascode_d1``, so the bench
drove a floating node: m1_vds read -0.004 V and no estimate was printed.

Cause: signoff renames a drawn cell's inner nets only on paths that start at the deck's
own instance of that cell, while the rf deck reaches lna_core through ophlna.

Fix: the rf bench reads ``xdut.xcore.xcascode_d1``, the extracted core's own name, and
the layout labels that net. The bench then cannot run on a schematic lna_core
(``--schematic``).

Wake bench run time on the extracted core
-----------------------------------------

The six-copy wake bench took 1045 CPU seconds at ss_cold on the extracted core, 24 times
its 43 s on the schematic, against the factor of 10 in the plan. Five corners would have
cost about 90 CPU minutes.

Cause: the extraction keeps one device a finger, so each copy has about 250 transistors,
and the transient was held to a 20 ps step.

Fix: the largest step is one linearized sample, 27.8 ps. On the schematic this halved the
run time and moved the envelope figures by under 0.05 dB.

Shaeffer and Lee noise estimate above 4 dB
------------------------------------------

The estimate with induced gate noise reads 4.55 dB at tt, 4.02 dB at ss_cold and 5.66 dB
at ss_hot on the extracted core (``signoff sim signoff/ophlna.toml rf``). At ff_cold and
ff_hot alpha is 1.06 and 1.08, outside the derivation, and no estimate is printed. The
.noise figure is 1.14 to 2.28 dB.

Cause: the estimate multiplies the simulated channel-noise term of M1 by chi (9.5 at
tt), and that term is about five times the derivation's matched-input value. The gate
is driven at 0.88 V per volt of EMF, 40% of the Q_L/2 of an ideal series resonance,
because the cascode node swings 1.8 times as far as vgs, in antiphase, through Cgd, and
Cblk and the gate wiring load the gate (the capacitance seen by the loop current is
1.33 pF against a Cgg of 0.49 pF). Moving Ls from 0.4 to 1.3 nH with Lg retuned, or
taking out the five largest wiring capacitances of the extraction at g1 and d1 (which
lowered the channel term by 6%, about 0.13 dB of the estimate), does not answer it.

Attempt 1: a cascode node that swings less, from M2 of 140 fingers (with MBc of 10, to
keep the replica ratio) and Lg set again. On the schematic at tt (the rf bench with its
drain probe pointed at the schematic's net) the estimate read 4.10 dB against 3.99 dB for
the present M2, each at its best Lg. The wider M2's own capacitance on the cascode node
probably takes back what the lower swing gives. Not kept.

Attempt 2: Lg and Ls away from the match, from 15.5 to 16.5 nH and 1.05 to 1.5 nH on the
extracted core at tt. The estimate read 4.52 to 4.63 dB, so the match is within 0.03 dB
of the least estimate. Not kept.

Attempt 3: an explicit MIM capacitor from g1 to s1, with fewer M1 fingers at the same
current (MB scaled with M1 to keep the ratio of 14), Rg scaled with the fingers, and Lg,
Ls and Ct set again for the match and the tank. On the schematic at tt (``signoff sim
signoff/ophlna.toml rf --schematic``, run from a copy of this tree with the drain probe
pointed at the schematic's net) the estimate read 4.78 dB at 112 fingers and 6.96 dB at
70, against 4.08 dB for the present M1 set again the same way; at 112 fingers it read
4.04 dB at ss_cold and 5.75 dB at ss_hot. nf_db stayed at 1.53 to 1.63 dB at tt and the
gain rose by up to 2.6 dB. The bench takes Q_L for chi from M1's own Cgg, so Q_L doubles
at 70 fingers although the loop's Q_L stays near 4.3. With the loop's Q_L in chi the same
runs read 2.54 dB at 70 fingers, but that reading of the derivation is not adopted, and
the core is not drawn for it. Not kept.

None of the three attempts brought the estimate under 4.0 dB, and it stood as a risk to
the main figure in signoff/pending.

Cause, found later: the estimate, not the circuit. It multiplied the simulated channel
term by chi - 1, but that term was about five times equation (15)'s, because the drain
noise reaches the input through about 10 Ohm rather than 1/(gm Q_L), while the gate
noise reaches it through about 114 Ohm rather than Rs sqrt(1 + Q_L^2). The gate term was
so overstated 16 to 20 times. Equation (28)'s cross term also disagrees with an ideal
circuit in sign and in its Q_L factor, and Q_L and wT used BSIM's intrinsic Cgg (489 fF)
where M1's gate capacitance with overlaps is 834 fF.

Fix: the rf bench injects the derivation's induced gate noise into the circuit across
M1's gate and source, sized from M1's own drain noise, gate capacitance with overlaps and
gd0 at the corner, and prints nf_gate_db (c = +j0.395) and nf_gate_uncorrelated_db. The
Python estimate applies chi to equation (15)'s term, with the cross term taken from the
ideal-circuit known answer (tests/test_gate_noise.py). On the mended extraction
nf_gate_db reads 1.89 dB at tt and 2.49 dB at ss_hot, the worst corner (``signoff sim
signoff/ophlna.toml rf``), under 4.0 dB at every corner, so the risk row is closed.

Model gain 1.7 dB over the transistors
--------------------------------------

The first model with M1, M2 and the cascode node from one finger of each (probe fingers
with their own junctions) read 21.1 dB against 19.4 dB at tt (``signoff sim
signoff/ophlna.toml model --corner tt``), with the input resonance and the cascode node
both off.

Cause: two things the fingers did not carry. The extraction put 407 um2 of junction
area with 2638 um of perimeter on d1 and 291 um2 on s1, 2.4 times the interior fingers'
share. This note first called that the diffusion of the dummies and row ends; it was
Magic counting the dummies' shared diffusion twice, an artifact that the silicon would
not have (see "Dummies counted twice in the extraction"). And vcas is not an AC
ground at 1.5 GHz: the 1.8 pF decoupling leaves it swinging at 39% of d1, driven mostly
from rfout through Cgd2, which takes 0.7 dB off M2's effective gm.

Fix: the model has a vcas node with Cgs2, Cgd2, the decoupling and the bias network's
resistance, and the junctions of s1, d1 and rfout come from the extraction's own area and
perimeter of each net. The error is 0.08 to 0.37 dB over the corners.

Model noise figure 0.4 dB under the transistors
-----------------------------------------------

With the gain mended the model read NF 1.26 dB against 1.68 dB at tt. A split of the
output noise showed that Lg's loss resistor, between two internal nodes of the model,
gave no noise in ``.noise``, although Rg beside it did.

Cause: a wiring error in that model, not OpenVAF. An internal resistor of an OpenVAF
model does make its thermal noise; an earlier version of this note said it was silent,
which was wrong.

Fix: Lg's loss and Rg are one noisy resistor of their sum. The model's output noise is
then 5.76 nV/sqrt(Hz) against 5.74 for the transistors, with the same split (M1 36%, the
gate resistors 33%, M2 19%), and the NF agrees within 0.03 dB at every corner.

Sequencer bank around the model stopped on the time step
--------------------------------------------------------

The bank of six sequencers in d_cosim with six model copies ran for ten minutes on one
case list and stopped with "timestep too small" on the supply on another.

Cause: the model first let DC flow through M2's gds from rfout at vdd, so every change
of the bias state stepped a current through the ideal Ld, and trapezoidal integration
rang on it at the sequencer's edges.

Fix: the model takes rfout about vdd, so no DC flows through its devices, and the bank
runs with gear integration. Both lists take about 1 s each.

Port buffers on the path that starts the bias
---------------------------------------------

The stock flow buffered every port with clkdlybuf4s15_1, which added about 0.5 ns at the
slow corner from en to bias_en.

Cause: buffer_ports picks that cell when it is left to choose.

Fix: BUFFER_PORTS_ARGS names buf_2. en to bias_en is 1.14 ns at the slow corner.

Model IIP3 missing at ff_hot
----------------------------

The model bench prints no model IIP3 at ff_hot: its IM3 slope is 0.82 dB/dB between -32
and -26 dBm per tone, while the transistors read -3.6 dBm there.

Cause: at ff_hot the fitted square and cubic terms of M1 nearly cancel through the
degeneration, so the model's IM3 line falls to the solver's floor. The transistors have
nonlinearity that the model leaves out (M1's output conductance, M2 and the body).

Fix: none. The row judges only the gain, and the IIP3 is printed where it is valid. The
blocking record shows the same limit: the model's cubic term raises the gain by 0.18 dB
with a -16 dBm blocker where the transistors moved by 0.002 dB, so the records are
bounds on the model, as the datasheet says.

Dummies counted twice in the extraction
---------------------------------------

The dummy fingers at the row ends shared their diffusion with the devices and had source
and drain on one signal net (s1 for M1, d1 for M2). Magic then counted that net's
junction twice: d1 read 406.9 um2 in the extraction against 213.5 um2 drawn, and s1
291.4 against 155.8, about 288 fF too much on d1 and 247 fF on s1. Lg, Ct and the model
had been tuned against it.

Cause: a dummy whose source and drain sit on the net of the device's diffusion.

Fix: every dummy (beside M1, M2, MB and MBc) is a two-finger device on an island of its
own, 0.27 um from the device's diffusion, with source, drain and gate on vss. The
extraction of the mended core (``signoff run signoff/lna_core.toml``) gives d1 180.5 um2
with 1172.2 um of perimeter and s1 122.75 um2 with 799.1 um, equal to the drawn fingers,
and out 57.75 um2 as before. Ct was then set again (2.0 pF) and Rg recomputed (2.3 Ohm).

mu of 1.0002 at 10 GHz
----------------------

The stability row was met by 0.0002 at ss_cold, at 10 GHz (``signoff sim
signoff/ophlna.toml stability --corner ss_cold``). With the mended dummies and the
stripes of s1, d1 and out spaced (coupling s1 to d1 from 165 to 68 fF, out to d1 from 81
to 35 fF) it was still about 1.001.

Cause: near 10 GHz Ct all but shorts the output, so the die is almost lossless at port 2
and mu reads about 1/abs(S22).

Fix: Rct, 0.56 Ohm of metal 4 at tt, in series with Ct. mu_min is 1.012 to 1.028 over
the corners, over the project's goal of 1.01, for 0.35 dB of gain at tt.

The project's second goal, mu of at least 1.2 wherever abs(S21) > 1, is not met: mu
there is 1.07 at ff_cold to 1.12 at ss_hot, at 2.2 to 2.7 GHz. In the band mu is about
1/abs(S22) of a high-Q tank, so each 0.04 of mu costs about 1 dB of gain. Three attempts,
run at ss_cold and ff_cold with the gain read at tt and ss_hot:

1. Rct of 2.5 Ohm: mu 1.148 (ff_cold) and 1.210 (ss_cold), gain 18.18 dB at tt and
   15.69 dB at ss_hot, 1.2 and 1.6 dB lower.
2. A 14 um MIM with 20 Ohm in series from rfout to vdd, Ct cut to 28.3 um: mu 1.102 and
   1.138, gain 19.03 and 16.94 dB.
3. 40 Ohm in series with M2's drain: mu 1.114 and 1.130, gain 18.67 and 16.80 dB.

None is kept, and the goal stands in signoff/pending with its best figure.

In-core decoupling hid the planted decoupling fault
---------------------------------------------------

With an 8 um MIM on vcas inside the core, the planted fault that sizes XCdec 3 by 3 um
still read 16.25 dB of gain at tt, over the 15 dB row.

Cause: in a capacitance-only extraction the core's own decoupling simply adds to XCdec,
and the mended extraction had raised the gain.

Fix: the in-core MIM (XCvcas) is 4 by 4 um, at M2's gates for a short return, and XCdec
keeps the decoupling at 1.5 GHz. The patched copy reads 12.90 dB at ss_cold
(``signoff sim signoff/ophlna.toml rf --corner ss_cold``, from a patched copy), so the
gain row catches the slip.

A settling check that could not fail
------------------------------------

The model bench checked that the model's bias state was within 1 dB of its final gain at
the release. The fitted time constant was 8.24 ns at tt against a 38 ns clock period, so
the check passed whatever the setting.

Cause: a single exponential is within 1 dB after about 2.3 time constants, always before
the earliest release.

Fix: the model bench fits the bias on g1 and vb and judges both within 5 mV at the
earliest release of a setting, on the transistors and in the model. At ss_cold setting 0
is short by 29 ns and fails, as it must, and setting 1 has 9 ns to spare. The count of
broken cases is the project's row model_settling.

Gate-noise injection read wrong without an error
------------------------------------------------

Two slips in the first injection decks passed without a message. A correlation of
-0.395 written into an expression as ``$c`` was read as 1 + c^2, and the c = -j run read
F = 1.270 where the hand value is 1.217. An ``alter`` of a source that the deck did not
hold left ngspice's exit status at 0, so a deck without the drain replica ran clean.

Cause: ngspice's control language substitutes text, and it does not stop on an unknown
device.

Fix: the correlation is a vector (``let gate_c = ...``), and the bench refuses its gate
figures unless the replica's added noise equals M1's simulated channel term within 2% and
the uncorrelated gate noise equals Python's own calculation within 2%.

Wake bench CPU time not halved
------------------------------

The six-copy wake bench took 724 CPU seconds at tt and 711 s at ss_cold, and the aim was
half of that without dropping a case and with its figures unchanged within 2 ns and
0.05 dB. Three attempts, each ``signoff sim signoff/ophlna.toml wake`` at tt and ss_cold
from a copy of the tree (doc/benches.rst has the table):

1. A largest step of 55.6 ps, 12 samples a carrier period, with ngspice's xtrtol at 7
   (XSPICE devices otherwise force trtol to 1): 407 s, but tran_gain_db read 0.35 dB
   low at tt and 1.0 dB low at ss_cold, because the trapezoidal rule detunes the input
   and tank resonances at that step.
2. The record cut from 0.9 us to 0.45 or 0.55 us: 330 or 399 s, but tran_gain_db read
   0.27 or 0.14 dB low at ss_cold, because the setting-0 copy, released before its gate
   settles, is still creeping towards its final gain.
3. The solver: KLU and tolerances of 10 uV and 100 pA gave 434 s and 417 s with every
   figure within 0.007 dB and 0.7 ns, and are kept. Device bypass on top saved 6% more
   but moved the wake-up by 2 ns, and looser tolerances (50 uV, 1 nA) saved nothing.

Fix: partial. The bench runs at 60% of its former CPU time, and make test runs the
configurations side by side. The aim stands open in signoff/pending.

Sequencer bank lost its logic in a folder with capitals
-------------------------------------------------------

Run from a clone whose path held capital letters, the seq bench's bank of six sequencers
around the model either stalled after its initial solution (both ngspice threads waiting,
no CPU time) or ran with every sequencer output stuck, and failed 38 checks. Its log read
"/work/ci_nqyf/build/rtl/seq_bank.vvp: Unable to open input file" for a clone in
/work/ci_Nqyf.

Cause: ngspice lowercases a .model line, the quoted sim_args of d_cosim included, so the
absolute path to the Icarus bank no longer named the file.

Fix: the bench links the bank into each run folder under a lower-case name and gives
d_cosim that relative name, as signoff does for the wake bench. The bench then passed
from a copy of the tree under /tmp/CaseCheck.

Balun's substrate network at the gates
--------------------------------------

The first sweep of the differential input (a scratch deck of ophlna_diff's parts on the
schematic half cores, 2 to 8 nH primary, 2 to 8 nH secondary halves, tuning capacitors
across either winding, Lg set for the match at each point) found no point under 3.9 dB at
tt, and with an almost ideal balun (k = 0.99, Q times 10^4) still 2.2 dB, against
1.05 dB for one half on 100 Ohm.

Cause: each half's input is a series RC of about 75 to 100 Ohm and -j480 Ohm, a parallel
resistance near 2.4 kOhm at the gate node. The secondary's ends sit at that node through
Rg alone, so the spiral's substrate network at each end (3.67 kOhm behind 357 fF for
ind_05_125) took more than half as much power as the gate. The winding resistance also
carries the gate's reactive current when the secondary is small.

Fix: a large secondary (2 x 12 nH halves, 41 nH in all, about 1:4.1 in turns), whose
nearest kit spiral is ind_05_220 with 5.36 kOhm behind 224 fF, the primary's magnetizing
current tuned by a 1.1 pF MIM, and Ls for about 75 Ohm a half. The balun's winding and
substrate loss is still about 2 dB of available gain (balun_loss_db 1.96 dB at tt, 2.22
dB at ss_hot, extracted half cores).

Secondary beyond the kit's range
--------------------------------

The differential version first signed off its noise figure on a secondary of two 12 nH
halves, 40.8 nH in all at k = 0.7 and 48.9 nH seen at 1.5 GHz with its substrate
networks, 3.4 times the kit's largest spiral. It read 4.18 dB at ss_hot. That figure is
superseded and is not the version's best.

Cause: the balun model took each winding's Q from the kit's spiral of the same inductance,
held at ind_05_220's value above 12 nH, and put no capacitance across any winding. The
kit's spirals carry 8 to 205 fF across the winding, and ind_05_220, 9.9 nH at DC, reads
12.08 nH at 1.5 GHz and resonates at 3.53 GHz. With that spiral's 205 fF and 9.1 Ohm
across the built secondary, the untuned design read 5.19 dB and S11 -5.2 dB at tt. The
winding could not have been built.

Fix: the windings are fitted to the kit's spirals. Each winding alone, one end grounded,
with its own capacitance across it and the substrate networks at its ends, has its target
inductance at 1.5 GHz, the kit's self-resonance and 0.8 times the kit's Q at 27 C, each
read linearly in inductance between ind_03_90, ind_05_125 and ind_05_220, and every
winding must lie within 1.53 to 12.08 nH (tests/test_balun.py). ophlna_diff was retuned
on that model (next section).

Noise figure at ss_hot over 4.0 dB
----------------------------------

On the fitted windings the differential version's noise figure is 5.20 dB at ss_hot and
4.34 dB at ff_hot against the specification's 4.0 dB (3.79 dB at tt, rf bench of
ophlna_diff, extracted half cores, ``signoff sim signoff/ophlna_diff.toml rf``). The first
cut, the earlier design with its secondary cut to 12 nH, read 8.29 dB at ss_hot and
7.08 dB at tt with S11 of -2.6 dB. The plan's levers were tried in its order, each with
the match retuned (Lg, Ctp, Ls) by a Nelder-Mead search on a scratch deck of the rf
bench's gain, S11 and .noise figures at ss_hot and ff_cold, with S11 held at -10.5 dB or
less and the gain at 15.5 dB or more.

1. Each half's input Q, at the present current (1:8.75 replica) and the first cut's
   windings (2.5 and 12 nH). A gate-source MIM of about 1 pF lowers the half's input Q,
   so the 12 nH secondary can tune the gates. Best 6.14 dB at ss_hot on the extracted
   70-finger halves. 100 fingers a half (schematic half scaled from the drawn one) read
   6.10 dB but only 14.9 dB of gain. 140 fingers read 6.75 dB with the 70-finger tuning
   and were not searched.
2. Current up to 10.8 mW at tt. MB 6 and MBc 3 (1:11.7) raise each half to 2.5 mA and
   the version to 9.9 mW at tt. With the same windings, 5.68 dB (schematic halves).
3. Turns ratio and tuning. The primary, the secondary, Ctp, a MIM across the secondary,
   Lg, Ls and the gate-source MIM searched together from nine starts, all five corners
   in the last ones with S11 held at -11 dB. Every start ended with the secondary at the
   kit's largest 12 nH and the primary near its smallest. The best at ss_hot alone was
   5.20 dB with 3.89 dB at tt, where 16 mismatch samples then reached 4.07 dB. The built
   point gives the same 5.20 dB at ss_hot with 3.79 dB at tt (3.87 dB at the worst of 16
   samples): a 1.6 nH primary with 1.6 pF, 0.36 pF across the secondary, 0.47 pF gate to
   source, 1.68 nH of Ls and 0.3 nH of Lg. 100 fingers a half at the same current read
   5.12 dB on the schematic halves, too little to draw a new half core for.

The analysis, at ss_hot with the model's own windings (rf bench): the primary's Q is 4.64
and the secondary's 8.76, so x = k^2 Q1 Q2 = 19.9, and the transformer's best available
gain is x / (1 + sqrt(1 + x))^2 = 0.64, a loss of 1.93 dB. The built input network loses
1.93 dB (balun_loss_db), at that bound. The bound needs a load of R2 sqrt(1 + x) in
series with the secondary once its reactance is tuned out, about 59 Ohm across it, so each
half should see about 30 + j56 Ohm. The halves' noise optimum is far from there (a scratch
deck of one extracted half with its Ls, Rg and load, driven through a lossless reactance
from a noiseless source on a grid of impedances): without the gate-source MIM it lies near
70 + j250 Ohm with a least noise figure of 1.2 dB, and with the 0.47 pF MIM near
34 + j100 Ohm with 2.5 dB. The MIM moves the optimum toward the transformer's termination
and raises the halves' own figure by 1.2 dB. A 1.93 dB loss at 358 K has F = 1.69, so
halves at 1.2 dB behind it would give 3.4 dB, and at 2.5 dB they give 4.6 dB
(nf_cascade_db 4.62 dB, with each half on a matched source); the 5.2 dB seen holds the
rest, because the halves see about 30 + j56 Ohm rather than their optimum. A half whose
1.2 dB optimum fell near 30 Ohm would need several times the fingers at the same current,
and 100 and 140 fingers gave no more than 0.2 dB. Three attempts did not bring the row
under 4.0 dB at ss_hot or ff_hot, so it stays open and is listed in signoff/pending with
its best figure.

The first attempts, on the 40.8 nH secondary (turns ratio and tuning, 4.31 dB; current to
7.8 mW, 4.27 dB; secondary and tuning on the extracted halves, 4.18 dB built and 4.13 dB
from a search), rest on the winding that could not be built and are kept here only as
history.

Supply decoupling damped by metal 1
-----------------------------------

The first supply decoupling was 100 pF of MIM with 3.35 Ohm of metal 1 in series. Its
resistance fell to about two thirds at ff_cold, and the tone at the chip's vdd then peaked
at +4.0 dB over the pin near the lead resonance, over the project's 3 dB goal (rf bench of
ophlna, ff_cold).

Cause: metal 1's sheet resistance is low at the fast, cold corner, so the series
resistor no longer damped the 1 nH lead's resonance with the bank.

Fix: 120 pF (66 units of 30 by 30 um) with 3.6 Ohm of local interconnect, whose
temperature coefficient is lower. The resonance sits at 434 to 489 MHz with a Q of 0.55
to 0.96 over the corners, and the tone at vdd peaks at 2.60 dB at ff_cold.
