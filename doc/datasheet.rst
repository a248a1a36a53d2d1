ophlna datasheet
================

ophlna is a 1.5 GHz inductively degenerated cascode LNA on SKY130 1.8 V devices, with a
self-biased bias cell, a bypassed gate-bias resistor and a sequencer for fast wake-up.
Every figure here is from the schematic netlists in the run named beside it; nothing is
from an extracted layout or from the model yet.

Typical performance
-------------------

.. image:: rf_tt.png

Gain from source EMF to the mixer load, S11 and the noise figure from ``.noise`` at tt
(``signoff sim signoff/ophlna.toml rf_sweep --corner tt``, schematic). At 1.5 GHz the gain
is 20.2 dB, the noise figure 1.51 dB and S11 -17.2 dB with the nominal 0.5 pF pad. The
3 dB bandwidth of the gain is about 1.3 to 1.7 GHz.

.. image:: wake_tt.png

Wake-up at tt (``signoff sim signoff/ophlna.toml wake --corner tt``, schematic, with the
sequencer in d_cosim). The gain is within 3 dB of final 16.5 ns after enable, while the
bypass still holds the gate. At the release the gain steps up by about 2.4 dB, and the
envelope is within 1 dB of final 0.2 to 3 ns after it.

Choices for 1.8 V devices
-------------------------

- M1 and M2 are nfet_01v8 at L = 0.15 um, the thin-oxide device with the highest fT on the
  kit (about 17 GHz at M1's 4.4 uA/um). M1 has 140 fingers of 5 um with its gate contacted
  at both ends, so the distributed gate resistance is about 0.95 Ohm by equation (16b) of
  Low-Noise Amplifiers, section MOS LNA.
- The cascode gate is biased from a replica stack rather than from vdd, so M1's drain sits
  near 0.40 V at every supply. M1 then has 0.33 V of margin over VDSAT at tt, and MB sees
  the same drain voltage as M1 (mirror ratio 0.96 to 1.04 of N = 14 over the corners).
- A diode-connected replica of the cascode device needs two gate-source voltages, 1.69 V
  at ss_cold, which the 1.62 V supply cannot give. The stack is therefore a
  resistor-biased high-swing mirror: Rc (about 1.9 kOhm of res_high_po) lifts vcas 0.45 V
  above vb.
- The bypass switch uses nfet_01v8_lvt and pfet_01v8_lvt. The gate sits near 0.78 V at
  ss_cold, where a regular-threshold pair barely conducts with 1.62 V of drive.
- All resistors are res_high_po, whose temperature coefficient the models keep;
  res_xhigh_po is avoided. All designed capacitors are cap_mim_m3_1.

Operating point (tt, schematic, rf bench)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Core current
     - 3.05 mA (1.95 mA at ss_cold, 4.89 mA at ff_hot)
   * - Supply power, awake
     - 6.0 mW (wake bench)
   * - M1 gm, Cgg
     - 51.5 mS, 0.489 pF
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
     - S11 stays below -14.5 dB over this range at every corner.
   * - Lg
     - 16.3 nH, Q = 30, with Rg = 1.6 Ohm in series
     - Lumped; tuned with the pad, Ls and Cgs in series with Cblk.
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
     - high while en is low or in reset; falls hold_cycles + 1 to hold_cycles + 2 clock
       periods after en rises
   * - ready
     - out
     - high once the bypass is released

Any low level on en clears the synchroniser, the count and ready, so every rising edge
restarts the full hold. While en or rst_n is low the clock is gated by the kit's
sky130_fd_sc_hd__dlclkp_1 and every flop is held in reset, so the running clock costs
only the gate's own clock pin (0.53 uA for the whole LNA at ff_hot, sleep bench).

Supported hold settings are 1 to 3. At setting 1 the earliest release is 77.9 ns after
enable, and the bias stack has settled within 5 mV at least 21.8 ns before it at every
corner (wake bench, settle_margin_ns, worst at ss_cold). Setting 0 would release 38.5 ns
after enable, while the stack needs about 56 ns at ss_cold, so it is not supported.
