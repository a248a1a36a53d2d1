ophlna datasheet
================

ophlna is a 1.5 GHz inductively degenerated cascode LNA on SKY130 1.8 V devices, with a
self-biased bias cell, a bypassed gate-bias resistor and a sequencer for fast wake-up. A
differential version, ophlna_diff, with an on-chip balun is described in its own section
at the end. Every figure here comes from the run named beside it, with lna_core (M1, M2,
the bias mirror and the switches) simulated as its Magic extraction and beta_bias, the
inductors and the sequencer as schematics, unless it is marked as a figure of the model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rfin
     - in
     - RF input behind the pad; 50 Ohm source, pad and ESD capacitance 0.35 to 0.65 pF
   * - rfout
     - out
     - tank node; sits at vdd through Ld, so the mixer must be AC-coupled
   * - bias_en
     - in
     - from ophlna_seq; high starts the bias, low cuts it and pulls g1, vb and vcas down
   * - byp_in
     - in
     - from ophlna_seq; high closes the gate-bias bypass
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C

Integration in a receiver
-------------------------

- Lg (14.8 nH, Q of at least 30) and Ls (1.05 nH) are off the core, and Ld (4.5 nH,
  Q 8) sits between vdd and rfout. They are tuned against the extracted core with a
  0.5 pF pad; another pad needs Lg set again.
- The mixer input is coupled through about 2 pF. A load returned to ground directly at
  rfout draws about 2 mA in sleep.
- ophlna_seq runs from the receiver's 26 MHz reference. The clock may run through sleep,
  since the sequencer gates it. hold_cycles must be 1, 2 or 3, and en can rise at any
  phase of the clock.
- The LNA is within 1 dB of its final gain 25 to 61 ns after en over the corners, and
  ready rises 77 to 192 ns after en, depending on the setting and the clock phase. A
  receiver that waits for ready loses nothing but time.

Typical performance
-------------------

.. image:: rf_tt.png

Gain from source EMF to the mixer load, S11 and the noise figure from ``.noise`` at tt
(``signoff sim signoff/ophlna.toml rf_sweep --corner tt``, extracted core). At 1.5 GHz the
gain is 19.4 dB, the noise figure 1.58 dB and S11 -15.9 dB with the nominal 0.5 pF pad
(rf bench, tt).

With the bypass held closed the gain at tt is 18.94 dB, 0.46 dB below the open bypass,
and the noise figure is 2.03 dB (2.29 dB with induced gate noise), because Rsw and the
switch then shunt the gate (rf bench at tt with byp_in held high, from a copy of the tree,
extracted core). This is the state between the bias settling and the release.

.. image:: wake_tt.png

Wake-up at tt (``signoff sim signoff/ophlna.toml wake --corner tt``, extracted core, with
the sequencer in d_cosim). With the bypass closed the gain is at most 0.49 dB below final,
so the envelope enters its 1 dB band 38 ns after enable, as soon as the bias has settled,
and the release only lifts it by the remaining few tenths of a dB. The switch opens on a
ramp of more than 10 ns, so the release does not ring the input resonance (the largest
dip below the closed level is 0.04 dB at tt and 0.12 dB at ff_hot).

Wake-up over the corners
------------------------

From ``signoff run signoff/ophlna.toml`` (wake bench, extracted core, six copies, each
with its own RF phase). Settings 1 and 3 are run with enable 1 ns before and 1 ns after a
clock edge; setting 0 is run in the same way but is not supported.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, settings 1 and 3 (ns)
     - Closed-bypass loss (dB)
     - Largest step at the release (dB)
     - Settle margin before the release (ns)
     - Wake-up at setting 0 (ns)
   * - tt
     - 37.6
     - 0.49
     - 0.48
     - 37.4
     - 37.6
   * - ss_cold
     - 61.0
     - 0.51
     - 0.37
     - 10.7
     - 187.6
   * - ss_hot
     - 53.0
     - 0.44
     - 0.45
     - 18.7
     - 53.0
   * - ff_cold
     - 27.6
     - 0.62
     - 0.61
     - 48.0
     - 27.6
   * - ff_hot
     - 25.0
     - 0.58
     - 0.59
     - 46.0
     - 25.0

The step at the release is the rise from the closed-bypass level to final, so at the fast
corners it is 0.1 dB over the 0.5 dB that the review aimed for. The settle margin is the
time from g1 and vb reaching their final values within 5 mV to the earliest release of
setting 1. It is 10.7 ns at ss_cold, under the 15 ns of the plan, and no row reads it. The
gain after wake-up is 16.9 dB at ss_cold and 19.3 dB at tt (tran_gain_db, least over the
six copies).

Noise figure
------------

From the rf bench in ``signoff run signoff/ophlna.toml`` (extracted core, 50 Ohm source
at 290 K). nf_db is the figure that the rows judge. nf_gate_db adds the induced gate
noise, injected into the circuit across M1's gate and source with c = +j0.395, and the
next column is the same with c = 0. The estimate applies the derivation's chi to
equation (15)'s channel term (Low-Noise Amplifiers, section MOS LNA); it is not printed
where alpha is above 1, outside the derivation. Because gamma is taken from the drain
noise at the device's temperature, the term is scaled by T/290 K. The estimates at tt,
ss_cold and ss_hot come from a rerun of the rf bench alone with that scaling
(``signoff sim signoff/ophlna.toml rf --corner tt --samples 0``, and the same at the
other two corners), in which the other columns read as in the table.

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_db
     - nf_gate_db
     - c = 0
     - Estimate
     - alpha
   * - tt
     - 1.58
     - 1.89
     - 2.02
     - 2.09
     - 0.91
   * - ss_cold
     - 1.45
     - 1.71
     - 1.86
     - 1.89
     - 0.86
   * - ss_hot
     - 2.09
     - 2.49
     - 2.68
     - 2.76
     - 0.89
   * - ff_cold
     - 1.09
     - 1.35
     - 1.43
     - none
     - 1.06
   * - ff_hot
     - 1.63
     - 2.04
     - 2.16
     - none
     - 1.08

The injected gate noise adds 0.26 to 0.41 dB. The estimate reads higher still, because
the derivation's ideal series resonance carries the gate noise to the input through
Rs sqrt(1 + Q_L^2), about 137 Ohm with Q_L = 2.54, where the real input network (pad,
Cblk, Rg, Cgd and the cascode node) gives 114 Ohm at tt. Both figures use M1's gate
capacitance with its overlaps (0.834 pF against 0.489 pF intrinsic). With the
intrinsic capacitance the injected figure read 0.23 dB lower at tt (one run, on the
extraction before the dummies were mended), so the table is the conservative reading.
Under 16 mismatch samples at tt nf_db is 1.50 to 1.69 dB.

Stability
---------

From the stability bench in ``signoff run signoff/ophlna.toml`` (the die from the pad to
rfout, 10 MHz to 10 GHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - mu_min (at 10 GHz)
     - Least k
     - Least mu where abs(S21) > 1
   * - tt
     - 1.020
     - 4.08
     - 1.10 (2.37 GHz)
   * - ss_cold
     - 1.018
     - 5.87
     - 1.10 (2.24 GHz)
   * - ss_hot
     - 1.028
     - 6.20
     - 1.12 (2.24 GHz)
   * - ff_cold
     - 1.012
     - 2.69
     - 1.07 (2.66 GHz)
   * - ff_hot
     - 1.019
     - 2.75
     - 1.08 (2.66 GHz)

The two-port is unconditionally stable at every corner. mu_min is set at 10 GHz, where
Ct all but shorts the output, and Rct in series with Ct keeps it over the project's goal
of 1.01. In the gain band mu is least at the band's upper edge and stays under the
project's second goal of 1.2, which signoff/pending lists with three attempts.

Choices for 1.8 V devices
-------------------------

- Thin oxide only. The 5 V devices need channels of 0.5 um and more, so their Cgs is
  several times larger for the same gm, and Lg could not reach a Q_L near 4 at 3.3 mA.
  The cost is the headroom of a cascode at 1.62 V and the linearity below.
- M1 and M2 are nfet_01v8 at L = 0.15 um, the thin-oxide device with the highest fT on the
  kit (about 17 GHz at M1's 4.4 uA/um). M1 has 140 fingers of 5 um with its gate contacted
  at both ends. The drawn gate has about 2.3 Ohm: 0.96 Ohm of poly body and 0.74 Ohm of
  poly contacts over the 140 fingers, and 0.62 Ohm of pad straps, the g1 collector and the
  MIM via stacks. The kit's model has no gate resistance, so Rg is a lumped noisy
  resistor outside the core.
- The cascode gate is biased from a replica stack rather than from vdd, so M1's drain sits
  near 0.40 V at every supply. M1 then has 0.33 V of margin over VDSAT at tt, and MB sees
  the same drain voltage as M1 (mirror ratio 0.96 to 1.04 of N = 14 over the corners).
- A diode-connected replica of the cascode device needs two gate-source voltages, 1.69 V
  at ss_cold, which the 1.62 V supply cannot give. The stack is therefore a
  resistor-biased high-swing mirror: Rc (about 1.9 kOhm of res_high_po) lifts vcas 0.45 V
  above vb.
- The bypass switch uses nfet_01v8_lvt and pfet_01v8_lvt. The gate sits near 0.78 V at
  ss_cold, where a regular-threshold pair barely conducts with 1.62 V of drive. lvt is
  used nowhere else.
- About 1.5 kOhm of res_high_po (Rsw) in series with the switch keeps the closed-bypass
  loss under 0.65 dB. The switch is small (4 um and 8 um), because its junction
  capacitance shunts Rsw at 1.5 GHz.
- The switch's gates are driven by inverters with one weak long-channel device each
  (nfet L = 5 um, pfet L = 1 um, 0.42 um wide) into 8 by 8 um MIM capacitors, so the switch
  closes at once and opens on a ramp. At ff_cold, the fastest corner, the gates take
  14.7 ns (nfet) and 15.6 ns (pfet) from 10 to 90% of the supply (``signoff sim
  signoff/ophlna.toml wake --corner ff_cold``, switch_n_fall_ns and switch_p_rise_ns,
  extracted core).
- All resistors are res_high_po, whose temperature coefficient the models keep;
  res_xhigh_po is avoided. All designed capacitors are cap_mim_m3_1.
- Linearity is what 1.8 V costs first. M1 runs at about 30 mV over its threshold to reach
  Q_L near 4 at 3.3 mA (4.3 from the intrinsic Cgg, 2.5 with the overlaps), and its drain
  sits 0.33 V over VDSAT, so the IIP3 is +0.5 dBm at tt (twotone bench) and about
  -3.4 dBm at ff_hot (model bench's own two-tone on the transistors). The row asks for
  -15 dBm.
- Sleep current is what 1.8 V costs next. Thin-oxide leakage rises steeply with
  temperature, so at ff_hot the stacked core, the bias cell and the switch drivers leak
  a fraction of a microampere, and a free-running clock on the sequencer's flops would
  add several microamperes (7.76 uA with the clock gate bypassed, the planted fault). The
  clock gate keeps the whole LNA at 0.53 uA (sleep bench, ff_hot, routed sequencer).

Operating point (tt, extracted core, rf bench)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Core current
     - 3.05 mA (1.94 mA at ss_cold, 4.91 mA at ff_hot)
   * - Supply power, awake
     - 6.0 mW (wake bench)
   * - M1 gm, gd0 (probe fingers at M1's terminal voltages, times 140)
     - 51.8 mS, 56.9 mS
   * - M1 gate capacitance, intrinsic Cgg and with overlaps
     - 0.489 pF and 0.834 pF
   * - alpha = gm/gd0, gd0 at M1's own overdrive
     - 0.91
   * - gamma, from M1's simulated drain noise and gd0
     - 1.32
   * - Q_L = 1/(w0 Cgs Rs), with the overlaps
     - 2.54
   * - Reference current Iref
     - about 223 uA; the bias cell's own branches add about 62 uA

External components and fixtures
--------------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - Pad and ESD capacitance
     - 0.5 pF, 0.35 to 0.65 pF allowed
     - S11 stays below -12.5 dB over this range at every corner.
   * - Lg
     - 14.8 nH, Q = 30, with Rg = 2.3 Ohm in series
     - Lumped; tuned with the pad, Ls and Cgs in series with Cblk on the extracted core.
   * - Ls
     - 1.05 nH, Q = 8
     - Lumped.
   * - Ld, Ct
     - 4.5 nH with Q = 8, and 2.0 pF of cap_mim_m3_1 with Rct (0.56 Ohm of metal 4)
       in series
     - Ld is lumped; Ct and Rct are on the die. Rct is the loss that keeps mu above 1.01
       near 10 GHz, where Ct all but shorts the output; it costs 0.35 dB at 1.5 GHz.
   * - Output coupling
     - 2 pF
     - rfout sits at vdd through Ld. A load returned to ground must be AC-coupled, or it
       draws about 1.98 mA in sleep.
   * - Mixer load
     - 1 kOhm in parallel with 200 fF, to ground behind the coupling capacitor
     -

Sequencer
---------

The sequencer is rtl/ophlna_seq.sv, laid out by the stock OpenROAD flow on sky130hd
(``make flow``): 61 cells, five flops and the clock gate, on a 60 by 60 um die.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 26 MHz reference clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - en
     - in
     - wake request, asynchronous to clk
   * - hold_cycles[1:0]
     - in
     - extra clock cycles of bypass after the two-flop synchroniser
   * - bias_en
     - out
     - en and rst_n, with no clock in the path
   * - bypass
     - out
     - the inverse of ready: high while en is low or in reset; falls hold_cycles + 1 to
       hold_cycles + 2 clock periods after en rises
   * - ready
     - out
     - high once the bypass is released

Any low level on en clears the synchroniser, the count and ready, so every rising edge
restarts the full hold. While en or rst_n is low the clock is gated by the kit's
sky130_fd_sc_hd__dlclkp_1 and every flop is held in reset, and the gate also closes once
ready is set, so no flop or clock buffer toggles through reception, where the 58th
harmonic of 26 MHz would fall at 1.508 GHz. ready changes just after a rising edge,
while the gate's latch is holding, so the gate closes cleanly. The running clock costs
only the gate's own clock pin (0.53 uA for the whole LNA at ff_hot, sleep bench on the
routed netlist with its wire capacitance).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Self-checking logic bench (273 cases, 6962 checks, every setting at 12 clock
       phases, en low for 5, 20 and 45 ns, reset in each state, stopped clock)
     - 0 failures
     - seq bench, Icarus
   * - Clock edges at the flops after ready or while asleep (1438 gated edges seen)
     - 0 and 0
     - seq bench, Icarus
   * - Bank of six sequencers around the model, twice (every setting at both phases,
       four en pulses): release window, bypass against ready, bias never off with the
       bypass open, model bias within 5 mV at each release of settings 1 to 3
     - 0 failures
     - seq bench, ngspice with d_cosim, model fitted at tt
   * - Reset test (192 units, unknown inputs and clock)
     - 0 unknown output bits
     - seq bench, Icarus
   * - Setup and hold slack, ss -40 C 1.60 V, 5% derate
     - 21.8 ns and 0.69 ns
     - flow bench
   * - Setup and hold slack, ff -40 C 1.95 V, 5% derate
     - 22.6 ns and 0.13 ns
     - flow bench
   * - Route DRC and antenna violations
     - 0 and 0
     - flow bench
   * - Cells on the ungated clock
     - the clock gate only
     - flow bench

Supported hold settings are 1 to 3. At setting 1 the earliest release is 77 ns after
enable, and g1 and vb have settled within 5 mV at least 10 ns before it at every corner
(wake bench, worst at ss_cold). Setting 0 releases 38.5 to 77 ns after enable. When the
release comes first, at the slow corners g1 is not yet settled (it needs 63 to 69 ns at
ss_cold) and then creeps up through Rbig, so that copy wakes at 199 ns at ss_cold. It meets
the 250 ns limit but not the 100 ns goal, so setting 0 is not supported.

Model
-----

model/ophlna.va follows the circuit: the series input network (Lg with its loss and Rg),
Cblk, Rbig and the closed bypass at g1, M1 as gm with square and cubic terms and its body
effect, Cgs1 and Cgd1, the cascode node with its junctions, M2 with Cgs2 and Cgd2 to a
vcas node that has its decoupling, the tank and Ls with their losses, and the wiring
capacitance between the core's signal nets. Drain noise and resistor noise are included.
A bias state follows bias_en with the settling time measured on the transistors, faster
with the bypass closed.

The model bench takes every parameter from block simulations at the corner: one finger of
M1 and of M2 at their terminal voltages (gm, gmb, gds, the terminal capacitances at
1.5 GHz, drain noise), a sweep of M1's drain current for the polynomial, the junction
area and perimeter of each net and the wiring capacitors read from the extraction, the
kit's MIM and resistor devices of the netlist, and a transient of the bias wake-up with
the bypass closed. The whole circuit's gain is only compared with, never fitted to.

.. image:: model_tt.png

From the model bench in ``signoff run signoff/ophlna.toml`` (model against the extracted
core at the same corner). The model takes Rct and the core's own vcas MIM (XCvcas) from
block simulations of the kit's devices, like every other part:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, model / transistors (dB)
     - NF, model / transistors (dB)
     - IIP3, model / transistors (dBm)
     - Bias settled on g1 / vb (ns)
   * - tt
     - 19.32 / 19.39
     - 1.58 / 1.58
     - +1.4 / +0.5
     - 40.7 / 21.9
   * - ss_cold
     - 16.81 / 17.26
     - 1.46 / 1.45
     - -4.6 / -2.3
     - 67.3 / 36.3
   * - ss_hot
     - 16.87 / 17.28
     - 2.11 / 2.09
     - -2.5 / none
     - 59.3 / 34.7
   * - ff_cold
     - 20.09 / 19.80
     - 1.08 / 1.09
     - +1.5 / none
     - 29.9 / 14.5
   * - ff_hot
     - 19.75 / 19.49
     - 1.61 / 1.63
     - none / -3.4
     - 31.7 / 14.3

The gain agrees within 0.44 dB (ss_cold) and the noise figure within 0.02 dB. The IIP3
is printed only where the IM3 line rises at 3 dB/dB within 0.3 (where it says none, the
slope was outside that). The model's gain error is ordered by corner, low at ss and high
at ff, and is not changed by Rct.

The bench also judges the bias settling at the earliest release of a setting: g1 and vb
must be within 5 mV of their final values, on the transistors and in the model. At
ss_cold setting 1 has 9.6 ns to spare (model error 2.4 mV) and setting 0 is 28.8 ns
short (44 mV), which is why setting 0 is not supported. The count of broken cases is 0
at every corner (the project's row model_settling).

Long records on the model (``make records``, that is ``signoff sim signoff/ophlna.toml
model_records --corner tt``; the figures below are from the same bench run by ``make
plots``):

- IIP3 against input power, tones at 1.50 and 1.55 GHz from -44 to -8 dBm. The IM3 line
  stands clear of the solver's floor from -34 dBm, where the IIP3 is +1.4 dBm. From
  -22 dBm the gate swings more than the 0.1 V over which the drain current was fitted,
  so the higher levels are outside the model.
- NF against frequency from 1 to 2 GHz: at most 1.69 dB from 1.4 to 1.6 GHz, least
  1.57 dB at 1.46 GHz (plot).
- Gain at 1.5 GHz with a blocker at 1.8 GHz: 19.32 dB with small blockers and 0.20 dB
  higher with -16 dBm, the last level inside the fit. The model does not show a 1 dB
  desensitisation in that range. The same record on the transistors at tt (outside CI,
  one run each, on the extraction before the dummies were mended) moved the gain by
  0.002 dB, so the model's cubic term overstates the expansion, and the blocking record is
  a bound on the model, not a figure of the IP.

Layout
------

.. image:: lna_core_layout.png

The core as drawn by ``layout/lna_core.tcl`` (``make layout``; plot by
``tools/layout_plot.py``), 8565 um2. M1 and M2 sit in five rows, 28 and 14 fingers, gates
contacted at both ends and strapped to a g1 collector on the left and a vcas collector
(on m2) on the right, with a 4 by 4 um MIM (XCvcas) beside M2's gates. Each row ends in
two dummy fingers on an island of their own, 0.27 um from the device's diffusion, with
source, drain and gate on vss, so no signal net shares diffusion with a dummy. MB and
MBc form a replica row under the array in the same finger geometry, orientation and
dummies, with vb leaving on the side away from g1. A p+ ring on vss surrounds the array
and the replica, with a tap line between every two rows, all strapped in m1. Cblk (two
25 um MIM units) sits on the left with gin on its bottom plates; the bias and switch
devices and the ramp capacitors sit below.

The source and drain columns carry m1 only inside their own strap bands, and the m3
plates of s1 and out join on spines over the dummies, never over d1. The extraction of
this layout (``signoff run signoff/lna_core.toml``, capacitance only) gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Junction area and perimeter, extracted
     - Drawn fingers
   * - d1
     - 180.5 um2, 1172.2 um
     - 180.5 um2, 1172.2 um
   * - s1
     - 122.75 um2, 799.1 um
     - 122.75 um2, 799.1 um
   * - out
     - 57.75 um2, 373.1 um
     - 57.75 um2, 373.1 um

Magic's perimeter includes the gate edges. The earlier layout, whose dummies shared
diffusion with s1 and d1, extracted 406.9 um2 on d1 and 291.4 um2 on s1. The couplings
between the stripes are 68 fF from s1 to d1, 35 fF from out to d1 and 12 fF from out to
vcas (165, 81 and 13 fF before). The extraction also puts 111 fF from g1 to gin across
Cblk, which is not in the silicon: Magic counts metal 4 over metal 3 across the MIM's
area, while the kit's MIM model already holds the plate capacitance. It adds 4.5% to
Cblk and is left in.

Differential version
--------------------

ophlna_diff is built from the same blocks: an on-chip transformer balun turns the
single-ended input into two antiphase gate drives, each for a half core (lna_core at half
width, drawn by the same script), and the mixer input sits once across the two tank
outputs. One beta_bias with two matched Iref legs and one ophlna_seq serve both halves.
Its figures come from ``signoff run signoff/ophlna_diff.toml`` (run by ``make test``) with
both half cores simulated as their Magic extraction, and the balun, the inductors,
beta_bias and the sequencer as schematics.

Why differential, and what it costs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A differential pair of inductively degenerated stages (Low-Noise Amplifiers, section MOS
LNA, LNA topologies) has a virtual ground at the common source node, so its input
impedance does not depend on the inductance of the ground connection, which in the
single-ended version sits in series with Ls. Noise and interference that reach both
halves alike (from the supply, the substrate and the sequencer's clock) leave the
differential output, and even-order products cancel. The price is a second stage and an
input balun: the halves together draw the single-ended core's current and more, and the
balun's loss comes before any gain, so it adds to the noise figure almost dB for dB.

Here that price is 1.8 mW (7.8 mW against 6.0 mW at tt) and 1.6 to 2.1 dB of noise
figure (3.22 against 1.58 dB at tt, 4.18 against 2.09 dB at ss_hot), which misses the
specification's 4.0 dB at ss_hot. Each half alone on 100 Ohm, that is behind an ideal
1:2 balun, reads 1.05 dB at tt and 1.45 dB at ss_hot (nf_half_db). The rest is the balun:
its input network loses 1.96 dB of available gain at tt and 2.22 dB at ss_hot
(balun_loss_db), and a passive loss at 358 K costs more noise figure than its dB
(doc/failures.rst, "Noise figure at ss_hot over 4.0 dB").

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rfin
     - in
     - single-ended RF input behind the pad; 50 Ohm source, pad and ESD capacitance 0.35
       to 0.65 pF
   * - out_p, out_n
     - out
     - the two tank nodes; both sit at vdd through Ld, so the mixer input must be
       AC-coupled on each side
   * - bias_en
     - in
     - from ophlna_seq; high starts the bias of both halves
   * - byp_in
     - in
     - from ophlna_seq; high closes both halves' gate-bias bypass
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C

Load and AC coupling
~~~~~~~~~~~~~~~~~~~~

The mixer input (1 kOhm in parallel with 200 fF) is placed once across out_p and out_n,
behind a 2 pF coupling capacitor on each side, so each tank sees 500 Ohm and 400 fF. Each
load node needs a DC path of its own (50 kOhm to ground in every bench), which costs
under 0.1 dB. Each side's Ld (9 nH, Q 8) and Ct (a 20 um MIM with Rct in series) are set
for that load; a load to ground on each side instead would double the resistance each
tank sees and detune it.

The balun and its assumptions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit has a spiral inductor model with a centre tap but no transformer, and the machine
has no field solver, so the balun (``circuit/balun.spice``) is a lumped model whose
assumptions are fixed and were never tuned to meet a row:

- coupling k = 0.7 between the primary and each secondary half, and between the halves;
- each winding's Q at 1.5 GHz and 27 C is the kit's spiral of the same inductance less
  20% for the second winding beside it (the spirals give 6.9 at 1.53 nH, 11.8 at
  6.1 nH and 12.6 at 12.1 nH, read linearly in between and held above);
- the winding resistance has met5's temperature coefficient, 3.5e-3 per K;
- each winding end carries the substrate network of the kit's spiral nearest in
  inductance;
- 100 fF between the windings at each end.

The design's own choices are a 2.5 nH primary, two 12 nH secondary halves (41 nH in all,
about 1:4.1 in turns), 1.1 pF of MIM across the primary to tune its magnetizing current,
0.5 nH of Lg (Q 30) ahead of it, and the centre tap on vss. The large secondary keeps the
substrate networks at its ends (5.36 kOhm behind 224 fF for the 12 nH spiral) small
beside the gates' high impedance.

What each assumption costs was run with ``make balun_sweep`` (26 runs of the rf bench,
each with one assumption moved in a copy and nothing retuned, extracted half cores, none
failed; every point is in doc/balun_sweeps.rst). The noise figure is most sensitive to the
windings' Q: 25% less Q adds 0.50 dB at tt and 0.64 dB at ss_hot, and 25% more takes off
0.31 and 0.40 dB, so the ss_hot row would be met with Q 1.25 times the assumed value (3.78
dB). Coupling costs 0.41 dB at tt and 0.44 dB at ss_hot from 0.7 down to 0.6, and gives
back 0.22 dB each from 0.7 up to 0.8 (3.95 dB at ss_hot). At k = 0.5 and 0.9 S11 rises to
-8.3 and -8.6 dB at tt, because the input match was set for k = 0.7. The capacitance
between the windings sets the balance and the common-mode rejection rather than the noise:
from 50 to 200 fF the phase error at tt grows from 0.4 to 1.6 degrees (0.6 to 2.6 degrees
at ss_hot), and the common-mode rejection falls from 48 to 36 dB.

.. image:: diff_nf_k_q.png

Typical performance
~~~~~~~~~~~~~~~~~~~

.. image:: rf_diff_tt.png

Gain from source EMF to the differential load voltage, S11 at the single-ended input and
the noise figure from ``.noise`` at tt (``signoff sim signoff/ophlna_diff.toml rf_sweep
--corner tt``, extracted half cores). The gain peaks at 22.1 dB at 1.47 GHz and stays
within 3 dB of it from 1.31 to 1.64 GHz; S11 is under -10 dB from 1.39 to 1.78 GHz, and
the noise figure is least, 3.17 dB, at 1.58 GHz. At 1.5 GHz the figures are those of the
rf bench below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - NF with gate noise (dB)
     - Each half on 100 Ohm (dB)
     - Balun loss (dB)
     - S11, worst pad (dB)
     - Balance (dB, deg)
     - CMRR (dB)
   * - tt
     - 21.98
     - 3.22
     - 3.37
     - 1.05
     - 1.96
     - -14.2
     - -0.12, -0.8
     - 42.1
   * - ss_cold
     - 20.27
     - 2.51
     - 2.64
     - 0.99
     - 1.58
     - -12.4
     - -0.14, -1.3
     - 42.1
   * - ss_hot
     - 19.74
     - 4.18 (not met)
     - 4.35
     - 1.45
     - 2.22
     - -14.2
     - -0.21, -1.2
     - 41.8
   * - ff_cold
     - 23.62
     - 2.21
     - 2.34
     - 0.67
     - 1.64
     - -11.6
     - -0.09, -0.4
     - 42.4
   * - ff_hot
     - 22.62
     - 3.83
     - 4.01
     - 1.05
     - 2.29
     - -14.0
     - -0.12, -0.4
     - 42.1

From the rf bench of ``signoff run signoff/ophlna_diff.toml`` (extracted half cores). The
balance is out_p against out_n at 1.5 GHz, in gain and in phase from 180 degrees. The
common-mode rejection compares the differential output from equal and opposite test
currents into the two gates with that from equal ones; the balun's unequal winding
capacitance (one primary end is grounded) sets it near 42 dB. Under mismatch (16 samples
at every corner, ``signoff sim signoff/ophlna_diff.toml rf --samples 16``, outside the
rows, which run at tt) the balance spreads to 0.50 dB (ss_hot) and 6.5 degrees
(ss_cold), the gain stays above 19.2 dB, and the noise figure reaches 4.28 dB at ss_hot.

The two-tone IIP3 at tt is -0.9 dBm (tones at 1.50 and 1.55 GHz, differential output),
mu stays above 1.007 (ff_cold, the single-ended to differential two-port near 8.9 GHz;
the common-mode two-port is at least 1.011), and the sleep current is 0.70 uA at ff_hot
with the routed sequencer as the kit's transistors. Each half carries at least 1.22 mA
after a supply ramp and after an enable toggle (ss_cold), and 1.06 mA at the worst of 16
mismatch samples there (outside the row, which runs at tt, where the least is 1.72 mA).

Wake-up
~~~~~~~

.. image:: wake_diff_tt.png

Wake-up at tt (``signoff sim signoff/ophlna_diff.toml wake --corner tt``, extracted half
cores, sequencers in d_cosim), the envelope of the differential output for settings 0, 1
and 3. All six copies enter the 1 dB band 31.0 ns after enable, before any release,
because the closed bypass costs only 0.39 to 0.67 dB; the release then lifts the gain by
the rest, with a dip of at most 0.003 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, settings 1 and 3 (ns)
     - Closed-bypass loss (dB)
     - Largest step at the release (dB)
     - Settle margin (ns)
     - Wake-up at setting 0 (ns)
     - Gain after wake-up (dB)
     - Supply power (mW)
   * - tt
     - 31.0
     - 0.45
     - 0.49
     - 44.1
     - 31.0
     - 21.83
     - 7.83
   * - ss_cold
     - 55.6
     - 0.39
     - 0.27
     - 14.7
     - 142.3
     - 20.02
     - 4.48
   * - ss_hot
     - 44.3
     - 0.34
     - 0.38
     - 27.4
     - 44.3
     - 19.50
     - 6.40
   * - ff_cold
     - 22.3
     - 0.55
     - 0.57
     - 52.7
     - 22.3
     - 23.63
     - 9.22
   * - ff_hot
     - 20.3
     - 0.50
     - 0.53
     - 51.4
     - 20.3
     - 22.60
     - 13.79

From the wake bench of ``signoff run signoff/ophlna_diff.toml`` (six copies, each with its
own RF phase, enable 1 ns before and after a clock edge, the sequencers in d_cosim). The
envelope is of the differential load voltage, so the common-mode kick of the release
leaves it. Rbig and Rsw are twice the single-ended values and the bypass switch half, so
the closed bypass costs under 0.6 dB at every corner and the wake-up is the bias settling
alone, as in the single-ended version. The supply power is judged at tt only; at ff_hot
it is 13.8 mW.

Half core layout
~~~~~~~~~~~~~~~~

.. image:: lna_core_half_layout.png

The half core as drawn by ``layout/lna_core.tcl`` with 70 fingers (``make layout``),
111.5 by 77.9 um (8683 um2). M1 has 70 fingers of 5 um in five rows of 14 and M2 35 in
five rows of 7, with the dummies, taps and p+ ring of the single-ended core. The replica
is MB 8 and MBc 4 fingers (1:8.75), one 25 um Cblk unit sits on the left, Rbig is three
24 um legs in series (72 um), and the bypass switch is half the single-ended one. Both
half cores pass DRC (Magic and KLayout), LVS and the extraction in ``signoff run
signoff/lna_core_half.toml``, whose one row (the noise figure with both halves
extracted) reads the same 4.18 dB at ss_hot and stands open with the rf row.

Choosing a version
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ophlna
     - ophlna_diff
   * - Noise figure, tt / ss_hot
     - 1.58 / 2.09 dB
     - 3.22 / 4.18 dB
   * - Gain, tt / worst corner
     - 19.4 / 17.3 dB
     - 22.0 / 19.7 dB
   * - Supply power, tt
     - 6.0 mW
     - 7.8 mW
   * - Output
     - single-ended, one coupling capacitor
     - differential, balance within 0.5 dB and 6.5 degrees under mismatch
   * - Common-mode rejection
     - not applicable
     - about 42 dB from the gates
   * - On-chip inductors and balun
     - Ld 4.5 nH and Ls 1.05 nH, about 0.04 mm2
     - two Ld of 9 nH, two Ls of 1.5 nH and the balun (41 nH secondary), about 0.28 mm2
   * - Drawn core
     - 8565 um2
     - two half cores, 17365 um2
   * - Wake-up, worst corner
     - 61.0 ns
     - 55.6 ns

The inductor areas are estimates from the modified Wheeler expression for square spirals
(Mohan, Hershenson, Boyd and Lee, Simple Accurate Expressions for Planar Spiral
Inductances) with 6 um lines and 6 um spaces and an inner diameter of at least 30% of the
outer; none of the inductors is drawn.

We would choose the single-ended version for a receiver whose mixer takes a single-ended
input and whose package gives a short, well-defined ground, because it has 1.6 to 2.1 dB
less noise figure and draws less. The differential version suits a differential mixer,
an uncertain ground inductance, or a die where the sequencer's clock and the digital
supply share the substrate with the LNA; its noise figure then costs the receiver about
2 dB of sensitivity, and at ss_hot it is 0.18 dB over the specification's 4.0 dB.
