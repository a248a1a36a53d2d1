ophlna datasheet
================

ophlna is a 1.5 GHz inductively degenerated cascode LNA on SKY130 1.8 V devices, with a
self-biased bias cell, a bypassed gate-bias resistor and a sequencer for fast wake-up.
Every figure here comes from the run named beside it, with lna_core (M1, M2, the bias
mirror and the switches) simulated as its Magic extraction and beta_bias, the inductors
and the sequencer as schematics. Nothing is from the model yet.

Typical performance
-------------------

.. image:: rf_tt.png

Gain from source EMF to the mixer load, S11 and the noise figure from ``.noise`` at tt
(``signoff sim signoff/ophlna.toml rf_sweep --corner tt``, extracted core). At 1.5 GHz the
gain is 19.4 dB, the noise figure 1.68 dB and S11 -17.2 dB with the nominal 0.5 pF pad.

.. image:: wake_tt.png

Wake-up at tt (``signoff sim signoff/ophlna.toml wake --corner tt``, extracted core, with
the sequencer in d_cosim). With the bypass closed the gain is 0.43 to 0.47 dB below final,
so the envelope enters its 1 dB band 39 ns after enable, as soon as the bias has settled,
and the release only lifts it by the remaining few tenths of a dB. The switch opens on a
ramp of more than 10 ns, so the release does not ring the input resonance (the largest
dip below the closed level is 0.05 dB at tt and 0.14 dB at ff_hot).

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
     - 0.47
     - 0.48
     - 36.7
     - 39.0
   * - ss_cold
     - 63.0
     - 0.53
     - 0.38
     - 10.0
     - 206.3
   * - ss_hot
     - 53.6
     - 0.43
     - 0.44
     - 18.7
     - 56.3
   * - ff_cold
     - 29.0
     - 0.61
     - 0.61
     - 48.0
     - 29.0
   * - ff_hot
     - 27.6
     - 0.57
     - 0.59
     - 46.0
     - 27.6

The step at the release is the rise from the closed-bypass level to final, so at the fast
corners it is 0.1 dB over the 0.5 dB that the review aimed for. The settle margin is the
time from g1 and vb reaching their final values within 5 mV to the earliest release of
setting 1. It is 10 ns at ss_cold, under the 15 ns of the plan, and no row reads it.

Choices for 1.8 V devices
-------------------------

- M1 and M2 are nfet_01v8 at L = 0.15 um, the thin-oxide device with the highest fT on the
  kit (about 17 GHz at M1's 4.4 uA/um). M1 has 140 fingers of 5 um with its gate contacted
  at both ends. The drawn gate has about 2.4 Ohm: 0.96 Ohm of poly body and 0.74 Ohm of
  poly contacts over the 140 fingers, and 0.71 Ohm of straps and MIM via stacks. The kit's
  model has no gate resistance, so Rg is a lumped noisy resistor outside the core.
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
   * - M1 gm, Cgg (probe finger at M1's terminal voltages, times 140)
     - 51.8 mS, 0.489 pF
   * - alpha = gm/gd0, gd0 at M1's own overdrive
     - 0.91
   * - Q_L = 1/(w0 Cgg Rs)
     - 4.3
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
     - S11 stays below -13.1 dB over this range at every corner.
   * - Lg
     - 14.8 nH, Q = 30, with Rg = 2.4 Ohm in series
     - Lumped; tuned with the pad, Ls and Cgs in series with Cblk on the extracted core.
   * - Ls
     - 1.05 nH, Q = 8
     - Lumped.
   * - Ld, Ct
     - 4.5 nH with Q = 8, and 1.9 pF of cap_mim_m3_1
     - Ld is lumped; Ct is on the die.
   * - Output coupling
     - 2 pF
     - rfout sits at vdd through Ld. A load returned to ground must be AC-coupled, or it
       draws about 1.98 mA in sleep.
   * - Mixer load
     - 1 kOhm in parallel with 200 fF, to ground behind the coupling capacitor
     -

Sequencer
---------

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
sky130_fd_sc_hd__dlclkp_1 and every flop is held in reset, so the running clock costs
only the gate's own clock pin (0.53 uA for the whole LNA at ff_hot, sleep bench).

Supported hold settings are 1 to 3. At setting 1 the earliest release is 77 ns after
enable, and g1 and vb have settled within 5 mV at least 10 ns before it at every corner
(wake bench, worst at ss_cold). Setting 0 releases 38.5 to 77 ns after enable. When the
release comes first, at the slow corners g1 is not yet settled (it needs 63 to 69 ns at
ss_cold) and then creeps up through Rbig, so that copy wakes at 206 ns at ss_cold. It meets
the 250 ns limit but not the 100 ns goal, so setting 0 is not supported.

Layout
------

.. image:: lna_core_layout.png

The core as drawn by ``layout/lna_core.tcl`` (``make layout``; plot by
``tools/layout_plot.py``), 9057 um2. M1 and M2 sit in five rows, 28 and 14 fingers, with two
dummy fingers at each row's end, gates contacted at both ends and strapped to a g1
collector on the left and a vcas collector on the right. The cascode node d1 is one m2
strap a row, over both devices. MB and MBc form a replica row under the array in the same
finger geometry, orientation and dummies, with vb leaving on the side away from g1. Cblk
(two 25 um MIM units) sits on the left with gin on its bottom plates; the bias and switch
devices and the ramp capacitors sit below. Only vss taps the substrate.
