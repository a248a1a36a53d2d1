Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and
the plan. Each finding below was worked through with a concrete case; the table keeps the
failing case, its severity, the fix, and what in the project covers it now. Findings R1 to
R3 came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff_hot with en low and the 26 MHz clock running, seven free-running flops draw
       4 to 5 uA from their clock pins, over the 2 uA sleep limit, and a d_cosim sequencer
       draws no current at all.
     - high
     - Every flop is held in reset and the clock is gated by the kit's dlclkp while en or
       rst_n is low. The sleep bench runs the synthesised sequencer as the kit's
       transistors on vdd, with the clock running.
     - sleep bench at ff_hot (idd_ua). The planted copy with the clock gate bypassed is
       not built yet and is listed in signoff/pending.
   * - DR2
     - With no extra hold cycles the bypass opens 38.5 ns after en, before the stack can
       settle at ss_cold, and wake-up then creeps through Rbig for 260 to 410 ns.
     - high
     - hold_cycles is two bits. A setting is supported only where the stack settles before
       its earliest release at every corner. The wake bench runs both enable phases at the
       shortest and the longest supported setting.
     - wake bench at every corner (wakeup_ns, wakeup_shortest_ns, settle_margin_ns). The
       sequencer bench that sweeps every setting is not built yet.
   * - DR3
     - The ss_cold wake budget used typical currents and capacitances; the stack would
       settle at 64 to 83 ns against an earliest release at 76.9 ns.
     - medium
     - Budget at ss_cold values, at least 15 ns of margin before the earliest release.
       The stack now runs at a mirror ratio of 14 (more Iref) and the bypass switch uses
       low-threshold devices, which conduct at ss_cold.
     - wake bench settle_margin_ns at ss_cold.
   * - DR4
     - A diode-connected MB sat far from M1's drain voltage, so the core current moved
       with supply through the Early effect.
     - medium
     - A cascode replica MBc on MB. The diode-connected form of the plan did not fit in
       1.62 V at ss_cold (see the design failures), so the stack is a resistor-biased
       high-swing mirror with the same aim.
     - rf bench mirror_ratio at every corner and under mismatch.
   * - DR5
     - A model with M1's parameters only would read the gain 2.5 dB high, against a 1 dB
       limit.
     - medium
     - The model's topology follows the circuit, Cgd1 to the cascode node and M2 included.
     - Nothing yet: the model is not built and is listed in signoff/pending.
   * - DR6
     - A 20 ns low pulse on en after ready discharges the gate while the synchroniser
       never sees it, so the gate recovers through Rbig alone.
     - medium
     - Any low level on en clears the synchroniser, the count and ready, and sets the
       bypass asynchronously.
     - The RTL implements it, and one wake run at tt with a 20 ns low pulse after ready,
       outside CI, restarted the full hold (doc/benches.rst). The self-checking sequencer
       bench that checks it in CI is not built yet and is listed in signoff/pending.
   * - DR7
     - A zero-current two-port passes mu, a stuck bypass settles the envelope low but
       steady, and one start-up reading after both events hides a failed restart.
     - medium
     - stability prints no mu under 1 mA of core current, wake prints no wake-up figure
       when ready is low or the bypass never opened, and startup prints core_ma after the
       ramp and again after the toggle.
     - The post steps' tests (tests/test_benches.py) and the startup bench. The planted
       copies are not built yet and are listed in signoff/pending.
   * - DR8
     - IM3 lines of about 45 uV sit under the solver's tolerance and under leakage from a
       non-coherent record.
     - medium
     - Whole 20 ns periods, two input levels, tight tolerances, and no IIP3 unless the IM3
       slope is 3 within 0.3 and the IM3 lines stand 10 times over the solver's floor.
     - twotone bench at tt and tests/test_twotone.py. The run at a second tolerance setting
       is not done yet.
   * - DR9
     - A wake deck of two phases run in sequence would cost CI its margin.
     - medium
     - Four copies in one transient of 0.9 us, faults aimed at short benches.
     - doc/benches.rst records each bench's CPU time.
   * - DR10
     - Lg sized against Cgs alone, and no gate resistance in the kit's model.
     - low
     - Lg is sized against Cgs in series with Cblk and the pad, and Rg is a lumped noisy
       resistor in the top netlist.
     - rf bench; the run with and without Rg is recorded in doc/benches.rst.
   * - DR11
     - A source resistor held at 290 K by instance temperature showed 317 K of noise at
       85 C.
     - medium
     - The source resistor is noiseless and F = 1 + S_in / (4 k 290 K 50 Ohm).
     - tests/test_noise_known_answer.py: a matched 3 dB attenuator in ngspice reads
       1 + (L - 1) T / 290 K within 0.01 dB at 16.85, 27 and 85 C.
   * - R1
     - With no stated pad capacitance, S11 could pass with a fixture that no real pad
       matches; a 1 pF pad on a 59 - j15 Ohm input gives -8.7 dB.
     - medium
     - The pad and ESD capacitance is 0.5 pF, allowed from 0.35 to 0.65 pF. Lg and Ls are
       tuned with it, every RF bench uses it, and the datasheet states it.
     - rf bench prints s11_db at 0.5, 0.35 and 0.65 pF at every corner, and the s11 row
       judges all three.
   * - R2
     - The sleep bench simulates the synthesised sequencer, while a clock buffer that the
       flow inserts ahead of the clock gate would add 2 uA or more at ff_hot.
     - medium
     - The sleep bench must run on the flow's routed netlist with wire loads, and the flow
       bench must fail when any cell but the clock gate hangs on the ungated clock.
     - Nothing yet: the flow is not built. The rule is in the pending row seq_flow_sleep.
   * - R3
     - A mixer load returned to ground at rfout, which sits at vdd through Ld, draws
       1.98 mA in sleep.
     - medium
     - rfout must be AC-coupled. Every bench couples the 1 kOhm and 200 fF load through a
       2 pF cap_mim_m3_1, and the tank is tuned with it. The port table and the datasheet
       say so.
     - every RF bench (rf, rf_sweep, twotone, wake, sleep, startup).
