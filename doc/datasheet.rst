ophlna datasheet
================

ophlna is a 1.5 GHz inductively degenerated cascode LNA on SKY130 1.8 V devices, with a
self-biased bias cell, a bypassed gate-bias resistor and a sequencer for fast wake-up.
Every figure here comes from the run named beside it, with lna_core (M1, M2, the bias
mirror and the switches) simulated as its Magic extraction and beta_bias, the inductors
and the sequencer as schematics, unless it is marked as a figure of the model.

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
- The LNA is within 1 dB of its final gain 28 to 62 ns after en over the corners, and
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
so the envelope enters its 1 dB band 39 ns after enable, as soon as the bias has settled,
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
     - 39.0
     - 0.49
     - 0.48
     - 36.7
     - 39.0
   * - ss_cold
     - 62.3
     - 0.53
     - 0.38
     - 10.0
     - 199.0
   * - ss_hot
     - 53.6
     - 0.44
     - 0.46
     - 18.7
     - 53.0
   * - ff_cold
     - 29.6
     - 0.62
     - 0.61
     - 48.0
     - 29.0
   * - ff_hot
     - 27.6
     - 0.58
     - 0.59
     - 46.0
     - 27.6

The step at the release is the rise from the closed-bypass level to final, so at the fast
corners it is 0.1 dB over the 0.5 dB that the review aimed for. The settle margin is the
time from g1 and vb reaching their final values within 5 mV to the earliest release of
setting 1. It is 10 ns at ss_cold, under the 15 ns of the plan, and no row reads it. The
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
  sits 0.33 V over VDSAT, so the IIP3 is +0.6 dBm at tt (twotone bench) and about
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
     - +1.4 / +0.6
     - 41.1 / 25.3
   * - ss_cold
     - 16.81 / 17.26
     - 1.46 / 1.45
     - -4.6 / -2.3
     - 68.1 / 38.9
   * - ss_hot
     - 16.87 / 17.28
     - 2.11 / 2.09
     - -2.5 / none
     - 59.5 / 36.9
   * - ff_cold
     - 20.09 / 19.80
     - 1.08 / 1.09
     - +1.4 / none
     - 29.7 / 17.5
   * - ff_hot
     - 19.75 / 19.49
     - 1.61 / 1.63
     - none / -3.4
     - 31.5 / 17.9

The gain agrees within 0.44 dB (ss_cold) and the noise figure within 0.02 dB. The IIP3
is printed only where the IM3 line rises at 3 dB/dB within 0.3 (where it says none, the
slope was outside that). The model's gain error is ordered by corner, low at ss and high
at ff, and is not changed by Rct.

The bench also judges the bias settling at the earliest release of a setting: g1 and vb
must be within 5 mV of their final values, on the transistors and in the model. At
ss_cold setting 1 has 8.8 ns to spare (model error 2.6 mV) and setting 0 is 29.6 ns
short (45 mV), which is why setting 0 is not supported. The count of broken cases is 0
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
