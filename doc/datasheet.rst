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
  0.5 pF pad; another pad needs Lg set again. The pad's ESD capacitance must sit on the
  source's side of Lg, so Lg lies between the pad and Rg. With that capacitance between Lg
  and Rg instead, as at a die pad behind an off-chip Lg, S11 fails the specification at
  every corner and the gain falls below it.
- The mixer input is coupled through about 2 pF. A load returned to ground directly at
  rfout draws about 2 mA in sleep.
- ophlna_seq runs from the receiver's 26 MHz reference. The clock may run through sleep,
  since the sequencer gates it. hold_cycles must be 1, 2 or 3, and en can rise at any
  phase of the clock.
- The LNA is within 1 dB of its final gain 25 to 61 ns after en over the corners, and
  ready rises 77 to 192 ns after en, depending on the setting and the clock phase. A
  receiver that waits for ready loses nothing but time.

Supply, ground and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each top level holds its own supply decoupling (``circuit/decoupling.spice``): 120 pF of
MIM (66 units of 30 by 30 um, 0.059 mm2) with 3.6 Ohm of local interconnect in series.
With a supply lead of 1 nH and 0.5 Ohm it resonates at 434 to 489 MHz with a Q of 0.55 to
0.96 over the corners, below the band and damped, so the tank's RF current returns on
the die. A bare capacitor of a few pF would instead resonate with the lead in the band.
The rf benches print, at every corner, S11 and gain with inductance in the chip's ground
return, the gain with the supply lead, and the transfer of a tone from the supply pin to
the chip's vdd and to the load from 0.1 to 3 GHz (``signoff run``, extracted cores):

.. list-table::
   :header-rows: 1

   * - Figure
     - ophlna
     - ophlna_diff
   * - S11 with 0.5 nH of ground return, worst corner
     - -7.2 dB (ff_cold), not within the specification
     - -11.4 dB (ff_cold)
   * - S11 with 0.2 nH of ground return, worst corner
     - -11.3 dB (ff_cold)
     - -11.4 dB (ff_cold)
   * - Gain with 0.5 nH of ground return, least
     - 17.8 dB (ss_cold)
     - 16.7 dB (ss_hot)
   * - Gain with 1 nH and 0.5 Ohm of supply lead, least
     - 17.3 dB (ss_cold)
     - 16.9 dB (ss_hot)
   * - Supply tone at the chip's vdd over the pin, worst from 0.1 to 3 GHz
     - 2.60 dB (ff_cold)
     - 2.59 dB (ff_cold)
   * - Supply tone at the load, 1.5 GHz, under the signal gain
     - 27.4 dB (ff_hot)
     - 93 dB (ff_hot)

S11 is taken with the nominal 0.5 pF pad. The single-ended version needs a ground return
of 0.2 nH or less, a few short parallel bond wires or a flip-chip bump, because the ground
inductance sits in series with Ls and raises the input's real part. The differential
version keeps S11 and gain within the specification with 0.5 nH. Both versions keep their
gain within the specification with a 1 nH, 0.5 Ohm supply lead, and both meet the
project's two goals on the supply tone (at most 3 dB over the pin at the chip's vdd, and
at least 25 dB under the signal gain at the load). The single-ended load rejects the
supply tone only through the decoupling, while the differential output rejects it by
symmetry as well.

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
     - Lumped, between the pad and Rg; tuned with the pad, Ls and Cgs in series with Cblk
       on the extracted core.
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
beta_bias, the decoupling and the sequencer as schematics.

Why differential, and what it costs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A differential pair of inductively degenerated stages (Low-Noise Amplifiers, section MOS
LNA, LNA topologies) has a virtual ground at the common source node, so its input
impedance does not depend on the inductance of the ground connection, which in the
single-ended version sits in series with Ls. Noise and interference that reach both
halves alike leave the differential output, and even-order products cancel. The price is
a second stage and an input balun: the halves together draw more than the single-ended
core, and the balun's loss comes before any gain, so it adds to the noise figure more
than dB for dB at the hot corners.

On windings that the kit can build, that price is 3.9 mW (9.9 mW against 6.0 mW at tt)
and 2.2 to 3.1 dB of noise figure (3.79 against 1.58 dB at tt, 5.20 against 2.09 dB at
ss_hot). The noise figure misses the specification's 4.0 dB at ss_hot and at ff_hot
(4.34 dB), and the row stands in signoff/pending. Each half alone on a matched source,
that is behind an ideal balun, reads 1.82 dB at tt and 2.50 dB at ss_hot (nf_half_db).
The rest is the balun: its input network loses 1.68 dB of available gain at tt and
1.93 dB at ss_hot (balun_loss_db), which at ss_hot is the transformer's least loss for
the windings' Q, and it reaches that loss only with terminations far below the halves'
noise optimum (doc/failures.rst, "Noise figure at ss_hot over 4.0 dB").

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
load node needs a DC path of its own (50 kOhm to vss in every bench), which costs
under 0.1 dB. Each side's Ld (9 nH, Q 8) and Ct (a 20 um MIM with Rct in series) are set
for that load; a load to ground on each side instead would double the resistance each
tank sees and detune it.

The balun and its assumptions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit has a spiral inductor model with a centre tap but no transformer, and the machine
has no field solver, so the balun (``circuit/balun.spice``) is a lumped model whose
assumptions are fixed and were never tuned to meet a row:

- each winding alone, one end grounded, with its own capacitance across it and the
  substrate networks at its ends, has its target inductance at 1.5 GHz, the kit's
  self-resonance and 0.8 times the kit's Q at 27 C, each read linearly in inductance
  between ind_03_90, ind_05_125 and ind_05_220 (1.53, 6.11 and 12.08 nH; Q 6.90, 11.77
  and 12.63; self-resonance 16.5, 6.51 and 3.53 GHz);
- every winding lies within 1.53 to 12.08 nH at 1.5 GHz, the whole centre-tapped
  secondary counted as one winding;
- coupling k = 0.7 between the primary and the whole secondary, and between the
  secondary's halves;
- the winding resistance has met5's temperature coefficient, 3.5e-3 per K;
- 100 fF between the windings at each end.

tests/test_balun.py holds one winding of the model against the kit's spirals at 1.53,
4.5, 6.11, 9 and 12.08 nH, at 27 and 85 C. The design's own choices are a 1.6 nH primary
with 1.6 pF of MIM across it, the whole 12 nH secondary with 0.36 pF across it and its
centre tap on vss, and 0.3 nH of Lg (Q 30) ahead of the primary. Each half has a 0.47 pF
MIM from its gate to its source beside M1's 0.42 pF, which lowers its input Q so that the
few tens of ohms that a 12 nH winding offers still tune and match the gate, and Ls is
1.68 nH. The rf bench prints each winding alone at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Primary (nH, Q, GHz)
     - Secondary (nH, Q, GHz)
   * - tt
     - 1.60, 5.58, 16.3
     - 12.00, 10.10, 3.57
   * - ss_cold, ff_cold
     - 1.60, 7.28, 16.3
     - 12.02, 12.26, 3.57
   * - ss_hot, ff_hot
     - 1.60, 4.64, 16.3
     - 11.99, 8.76, 3.57

The self-resonance is read from a 50 MHz grid, so it sits 1% above the fit's 3.53 GHz.

What each assumption costs was run with ``make balun_sweep`` (26 runs of the rf bench,
each with one assumption moved in a copy and nothing retuned, extracted half cores, none
failed; every point is in doc/balun_sweeps.rst). The windings keep their inductance and
self-resonance at every point, so k moves the coupling alone and q_scale the loss alone.
The noise figure is most sensitive to the windings' Q: 25% less Q adds 0.60 dB at tt and
0.74 dB at ss_hot, and 25% more takes off 0.38 and 0.47 dB. Even 1.5 times the assumed Q
leaves 4.41 dB at ss_hot, so no plausible transformer meets the row with this design.
Coupling costs 0.23 dB at tt and 0.17 dB at ss_hot from 0.7 down to 0.6, and 0.8 gives
back 0.06 dB at tt and nothing at ss_hot, because the match was set for 0.7; at k = 0.5
and 0.9 S11 rises to -10.6 and -9.6 dB at tt. The capacitance between the windings sets
the balance and the common-mode rejection rather than the noise: from 50 to 200 fF the
phase error at tt grows from 0.14 to 0.56 degrees (0.23 to 0.91 degrees at ss_hot), and
the rejection at the gates falls from 29.1 to 17.1 dB.

.. image:: diff_nf_k_q.png

Typical performance
~~~~~~~~~~~~~~~~~~~

.. image:: rf_diff_tt.png

Gain from source EMF to the differential load voltage, S11 at the single-ended input and
the noise figure from ``.noise`` at tt (``signoff sim signoff/ophlna_diff.toml rf_sweep
--corner tt``, extracted half cores). The gain peaks at 19.4 dB at 1.48 GHz and stays
within 3 dB of it from 1.35 to 1.62 GHz; S11 is under -10 dB from 1.40 to 1.62 GHz, and
the noise figure is least, 3.78 dB, at 1.49 GHz. At 1.5 GHz the figures are those of the
rf bench below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - NF with gate noise (dB)
     - Each half matched (dB)
     - Balun loss (dB)
     - S11, worst pad (dB)
     - Balance (dB, deg)
     - Rejection at the gates (dB)
   * - tt
     - 19.32
     - 3.79
     - 3.72
     - 1.82
     - 1.68
     - -21.0
     - -0.03, -0.28
     - 23.1
   * - ss_cold
     - 17.36
     - 3.38
     - 3.25
     - 1.75
     - 1.34
     - -11.3
     - -0.03, -0.44
     - 23.3
   * - ss_hot
     - 16.90
     - 5.20 (not met)
     - 5.04
     - 2.50
     - 1.93
     - -12.6
     - -0.04, -0.46
     - 24.0
   * - ff_cold
     - 20.52
     - 2.62
     - 2.62
     - 1.20
     - 1.38
     - -11.0
     - -0.03, -0.17
     - 22.4
   * - ff_hot
     - 19.63
     - 4.34 (not met)
     - 4.33
     - 1.78
     - 1.98
     - -13.1
     - -0.03, -0.16
     - 23.1

From the rf bench of ``signoff run signoff/ophlna_diff.toml`` (extracted half cores). The
balance is out_p against out_n at 1.5 GHz, in gain and in phase from 180 degrees. The
injected gate noise, correlated with the drain noise (c = +j0.395), lowers the figure by
up to 0.15 dB at the slow corners, where the gate-source MIM makes its correlated part
cancel part of the channel noise.

The rejection at the gates is the ratio of differential to common-mode gain, each
referred to the gate voltages: the output over the difference of the gates under equal
and opposite test currents, and over their mean under equal ones. With matched halves the
amplifier itself converts no common mode, so all the common-mode output comes from the
balun turning a common-mode drive into a differential one, and the figure equals the
balun's own mode conversion (balun_conversion_db, -23.1 dB at tt). As a physical case, a
source in series with the secondary's centre-tap return reaches the load 26.0 dB under
the signal gain at every corner (ct_rejection_db).

Under mismatch (16 samples at tt, the rows' own run) the gain stays above 19.0 dB, the
noise figure reaches 3.87 dB, and the balance spreads to 0.29 dB and 2.1 degrees. The
two-tone IIP3 at tt is +2.2 dBm (tones at 1.50 and 1.55 GHz, differential output, IM3
slope 3.01). mu stays above 1.008 (ff_cold, the single-ended to differential two-port
near 8.4 GHz; the common-mode two-port is at least 1.011), and the sleep current is
0.70 uA at ff_hot with the routed sequencer as the kit's transistors. Each half carries
at least 1.59 mA after a supply ramp and after an enable toggle (ss_cold), and 2.23 mA at
the worst of 16 mismatch samples at tt.

Wake-up
~~~~~~~

.. image:: wake_diff_tt.png

Wake-up at tt (``signoff sim signoff/ophlna_diff.toml wake --corner tt``, extracted half
cores, sequencers in d_cosim), the envelope of the differential output for settings 0, 1
and 3. All six copies enter the 1 dB band 27.0 ns after enable, before any release,
because the closed bypass costs only 0.16 to 0.31 dB; the release then lifts the gain by
the rest.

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
     - 27.0
     - 0.22
     - 0.26
     - 44.1
     - 27.0
     - 19.18
     - 9.86
   * - ss_cold
     - 53.6
     - 0.31
     - 0.18
     - 10.1
     - 137.6
     - 17.05
     - 5.67
   * - ss_hot
     - 41.0
     - 0.16
     - 0.21
     - 26.1
     - 41.0
     - 16.61
     - 8.08
   * - ff_cold
     - 17.6
     - 0.25
     - 0.27
     - 52.7
     - 17.6
     - 20.58
     - 11.64
   * - ff_hot
     - 16.3
     - 0.23
     - 0.26
     - 51.4
     - 16.3
     - 19.67
     - 17.35

From the wake bench of ``signoff run signoff/ophlna_diff.toml`` (six copies, each with its
own RF phase, enable 1 ns before and after a clock edge, the sequencers in d_cosim); the
ss_cold line is from ``signoff sim signoff/ophlna_diff.toml wake --corner ss_cold`` on the
same circuit. The envelope is of the differential load voltage, so the common-mode kick of
the release leaves it. Rbig and Rsw are twice the single-ended values and the bypass
switch half, so the closed bypass costs under 0.4 dB at every corner and the wake-up is
the bias settling alone, as in the single-ended version. The supply power is judged at tt
only; at ff_hot it is 17.3 mW, because each half's replica is 1:11.7.

Half core layout
~~~~~~~~~~~~~~~~

.. image:: lna_core_half_layout.png

The half core as drawn by ``layout/lna_core.tcl`` with 70 fingers (``make layout``),
114.1 by 77.9 um (8882 um2). M1 has 70 fingers of 5 um in five rows of 14 and M2 35 in
five rows of 7, with the dummies, taps and p+ ring of the single-ended core. The replica
is MB 6 and MBc 3 fingers (1:11.7), one 25 um Cblk unit sits on the left, Rbig is three
24 um legs in series (72 um), and the bypass switch is half the single-ended one. Both
half cores pass DRC (Magic and KLayout), LVS and the extraction in ``signoff run
signoff/lna_core_half.toml``, whose one row (the noise figure with both halves
extracted) reads the same 5.20 dB at ss_hot and stands open with the rf row.

Choosing a version
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ophlna
     - ophlna_diff
   * - Noise figure, tt / ss_hot
     - 1.58 / 2.09 dB
     - 3.79 / 5.20 dB (not met at ss_hot and ff_hot)
   * - Gain, tt / worst corner
     - 19.4 / 17.3 dB
     - 19.3 / 16.9 dB
   * - Supply power, tt
     - 6.0 mW
     - 9.9 mW
   * - Output
     - single-ended, one coupling capacitor
     - differential, balance within 0.3 dB and 2.1 degrees under mismatch
   * - Rejection of a common-mode drive at the gates
     - not applicable
     - 22 to 24 dB, set by the balun's mode conversion
   * - Supply tone at the load, 1.5 GHz, 1 nH and 0.5 Ohm of lead
     - 27.4 dB under the signal gain at worst (ff_hot)
     - 93 dB under the signal gain
   * - Ground return that keeps S11 under -10 dB at every corner
     - 0.2 nH (-11.3 dB at ff_cold); 0.5 nH gives -7.2 dB
     - 0.5 nH (-11.4 dB at ff_cold)
   * - On-chip inductors and balun
     - Ld 4.5 nH and Ls 1.05 nH, about 0.04 mm2
     - two Ld of 9 nH, two Ls of 1.68 nH and the balun (12 nH secondary), about 0.20 mm2
   * - Supply decoupling
     - 120 pF, 0.059 mm2 of MIM
     - 120 pF, 0.059 mm2 of MIM
   * - Drawn core
     - 8565 um2
     - two half cores, 17764 um2
   * - Wake-up, worst corner
     - 61.0 ns
     - 53.6 ns

The inductor areas are estimates from the modified Wheeler expression for square spirals
(Mohan, Hershenson, Boyd and Lee, Simple Accurate Expressions for Planar Spiral
Inductances) with 6 um lines and 6 um spaces and an inner diameter of at least 30% of the
outer; none of the inductors is drawn.

We would choose the single-ended version for a receiver whose mixer takes a single-ended
input and whose package gives a short ground, because it has 2.2 to 3.1 dB less noise
figure and draws less. The differential version suits a differential mixer, an uncertain
ground inductance or a noisy supply; its noise figure then costs the receiver 2 to 3 dB
of sensitivity, and at ss_hot and ff_hot it misses the specification's 4.0 dB.
