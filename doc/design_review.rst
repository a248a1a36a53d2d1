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
       rst_n is low. The sleep bench runs the routed sequencer as the kit's transistors
       on vdd, with the clock running.
     - sleep bench at ff_hot (idd_ua, 0.53 uA). The planted fault
       tests/faults/clock_gate_bypassed.patch reads 7.76 uA there and fails the row.
   * - DR2
     - With no extra hold cycles the bypass opens 38.5 ns after en, before the stack can
       settle at ss_cold, and wake-up then creeps through Rbig for 260 to 410 ns.
     - high
     - hold_cycles is two bits. A setting is supported only where the stack settles before
       its earliest release at every corner. The wake bench runs both enable phases at the
       shortest and the longest supported setting.
     - wake bench at every corner (wakeup_ns, wakeup_shortest_ns, settle_margin_ns). The
       seq bench checks every setting's release window at 12 clock phases.
   * - DR3
     - The ss_cold wake budget used typical currents and capacitances; the stack would
       settle at 64 to 83 ns against an earliest release at 76.9 ns.
     - medium
     - Budget at ss_cold values, at least 15 ns of margin before the earliest release.
       The stack now runs at a mirror ratio of 14 (more Iref) and the bypass switch uses
       low-threshold devices, which conduct at ss_cold.
     - wake bench settle_margin_ns at ss_cold. Since Rsw was added (RV1) it reads 10.0 ns
       on the extracted core, under the 15 ns aimed for; no row reads it.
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
     - model bench at every corner (gain_error_db at most 0.37 dB). The model carries
       Cgd1, the cascode node with the extraction's junctions, M2 and the vcas node with
       its decoupling, all from block simulations at the corner.
   * - DR6
     - A 20 ns low pulse on en after ready discharges the gate while the synchroniser
       never sees it, so the gate recovers through Rbig alone.
     - medium
     - Any low level on en clears the synchroniser, the count and ready, and sets the
       bypass asynchronously.
     - seq bench: en low for 5, 20 and 45 ns at four offsets, during synchronisation,
       during the count and after ready, in the logic bench, and four pulse cases in the
       bank around the model. One wake run at tt with a 20 ns low pulse after ready,
       outside CI, restarted the full hold (doc/benches.rst).
   * - DR7
     - A zero-current two-port passes mu, a stuck bypass settles the envelope low but
       steady, and one start-up reading after both events hides a failed restart.
     - medium
     - stability prints no mu under 1 mA of core current, wake prints no wake-up figure
       when ready is low or the bypass never opened, and startup prints core_ma after the
       ramp and again after the toggle.
     - The post steps' tests (tests/test_benches.py, tests/test_wake.py) and the startup
       bench. The planted fault with the start-up injector left out fails the startup row
       at every corner. With that fault the stability bench's operating point, from a
       zero guess, still finds the working state, so it prints mu.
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
     - Copies in one transient of 0.9 us (six since setting 0 is run beside the supported
       settings), faults aimed at short benches.
     - doc/benches.rst records each bench's CPU time and the whole run's.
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
     - The sleep bench includes the routed netlist that make flow writes (the kit's
       cells with one capacitor a net from the SPEF). The flow bench fails when a cell
       other than the clock gate has a pin on clk. CTS left clk unbuffered, with the
       clock gate as its one sink.
   * - R3
     - A mixer load returned to ground at rfout, which sits at vdd through Ld, draws
       1.98 mA in sleep.
     - medium
     - rfout must be AC-coupled. Every bench couples the 1 kOhm and 200 fF load through a
       2 pF cap_mim_m3_1, and the tank is tuned with it. The port table and the datasheet
       say so.
     - every RF bench (rf, rf_sweep, twotone, wake, sleep, startup).

Review of the first build
-------------------------

The first build's netlists, benches and wake-up waveforms were read and partly rerun, and
the plan for the drawn core was then broken with short runs of one LNA copy. Findings RV1
to RV6 changed the circuit as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The closed bypass shunts g1 with a few hundred ohms and costs 0.7 to 2.4 dB, so
       the envelope enters its 1 dB band only at the release, 78 to 115 ns after enable at
       setting 1. Six to eight kOhm in series leaves g1 short at the release at ss_cold.
     - medium
     - About 1.5 kOhm of res_high_po (Rsw) in series with a switch of half the first
       size, so the junction capacitance on the switch node does not shunt Rsw at
       1.5 GHz. The wake-up is now the bias settling time.
     - wake bench at every corner: closed_deficit_db beside wakeup_ns and
       wakeup_shortest_ns.
   * - RV2
     - The Shaeffer and Lee estimate took gd0 at M1's VGS and zero VDS, which reads
       alpha = 1.1 to 1.9 with the kit's drain-induced barrier lowering, outside the
       derivation.
     - medium
     - gd0 is taken at zero VDS and M1's own overdrive, with M1's threshold lowered by
       gds/gm (VDS - VDSAT). alpha is printed beside the estimate, and the sizing sweep
       uses the same alpha.
     - rf bench prints alpha at every corner; tests/test_sizing.py checks equation (48)
       at alpha = 1 and the Q_L of equation (46).
   * - RV3
     - The switch opened in about 100 ps, and the step rang the input resonance: a dip of
       up to 2.8 dB for 2 to 3 ns, depending on the RF phase at the release.
     - high
     - The switch's gates ramp for at least 10 ns at release. Each output inverter of
       the bypass drivers has one weak long-channel device and a MIM ramp capacitor, so
       the switch closes at once and opens slowly.
     - wake bench: release_step_db and release_dip_db at every corner, each copy's source
       at its own RF phase.
   * - RV4
     - Setting 0 was to be supported only if the whole stack settled within 23 ns at
       ss_cold, with a boost of Iref if needed; vcas settles last with its own 10 ns time
       constant, and a boost through Rc would lift vcas out of the supply.
     - medium
     - No boost. Setting 0 is judged by g1 and vb settling and by the envelope, and the
       wake bench runs it beside the supported settings at every corner.
     - wake bench: setting0_wakeup_ns and setting0_settle_margin_ns at every corner.
   * - RV5
     - Cblk of 35 by 35 um would be drawn as 30 by 30 um by the kit's generator (a
       26% smaller capacitor) and fail LVS.
     - medium
     - Cblk is two 25 by 25 um units in the schematic and the drawing, and Lg was set
       again for it. The layout script fails on the generator's size message.
     - LVS of lna_core in signoff/lna_core.toml; the layout build stops on a clamped
       size.
   * - RV6
     - ready and bypass were separate flops, so an enable pulse shorter than the flops'
       reset pulse width could clear the bypass but not ready, and leave the bypass
       closed for good.
     - low
     - One state flop: bypass = ~ready.
     - RTL (rtl/ophlna_seq.sv). The seq bench checks that bypass is the inverse of ready
       at every change, in the logic bench and in the bank around the model.

Review of the drawn core, the model and the flow
------------------------------------------------

The drawn core, its extraction, the benches, the model, the RTL and the flow's reports
were read, and parts were rerun with benches kept outside the project, among them a
direct injection of induced gate noise into the extracted core. Findings RV7 to RV12
changed the design as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV7
     - The printed noise estimate (4.55 dB at tt, 5.66 dB at ss_hot, a risk to the main
       figure) overstated the gate term 16 to 20 times: it scaled the simulated channel
       term, five times equation (15)'s, by chi - 1, with a cross term whose sign and Q_L
       factor disagree with an ideal circuit, and with the intrinsic Cgg.
     - high
     - The rf bench injects the induced gate noise across M1's gate and source, sized
       from M1's drain noise, gate capacitance with overlaps and gd0, with c = 0 and
       c = +j0.395. The Python estimate applies chi to equation (15)'s term with the
       ideal circuit's cross term.
     - rf bench: nf_gate_db and nf_gate_uncorrelated_db at every corner (at most
       2.49 dB, ss_hot); tests/test_gate_noise.py runs the injection on an ideal device
       with c = +j and -j in both orders against the hand value.
   * - RV8
     - The dummies shared diffusion with s1 and d1 with source and drain on one net, so
       the extraction counted about 288 fF too much on d1 and 247 fF on s1, and Lg, Ct
       and the model were tuned against it.
     - high
     - Every dummy on its own island with source, drain and gate on vss; Ct (2.0 pF) and
       Rg (2.3 Ohm) set again; the model refits itself from the extraction.
     - The extracted AD and AS of d1, s1 and out equal the drawn fingers (datasheet,
       Layout); every row rerun in ``signoff run``.
   * - RV9
     - mu_min was 1.0002 at 10 GHz at ss_cold, held up by a few extracted couplings
       between the s1, d1 and out stripes.
     - medium
     - Stripes spaced (s1 to d1 68 fF, out to d1 35 fF), a 4 um MIM on vcas at M2's
       gates, and 0.56 Ohm of metal 4 in series with Ct for loss near 10 GHz.
     - stability bench: mu_min, k, abs(Delta) and mu where abs(S21) > 1 at every
       corner; goals mu_min >= 1.01 (met, 1.012 at ff_cold) and mu >= 1.2 in the gain
       band (not met, 1.07 at ff_cold, pending with three attempts).
   * - RV10
     - The sequencer's clock kept running after ready, and the 58th harmonic of 26 MHz
       falls at 1.508 GHz.
     - medium
     - The clock gate's enable is en and rst_n and not ready.
     - seq bench: no gated clock edge after ready (0 of 1438); flow rows; sleep row at
       ff_hot.
   * - RV11
     - The model bench's settling check could not fail (8.24 ns time constant against a
       38 ns period).
     - low
     - g1 and vb within 5 mV at the earliest release, on the transistors and in the
       model; setting 0 at ss_cold must fail, setting 1 must pass everywhere.
     - model bench: settle_failures, the project's row model_settling.
   * - RV12
     - The model notes called an OpenVAF internal resistor silent; the taps were li only
       with no guard ring; the closed-bypass noise figure was not stated; Rc differed
       between documents; 114 fF from g1 to gin under Cblk looked like a double count.
     - low
     - Notes corrected; a strapped p+ ring around the array and the replica; the
       closed-bypass figures in the datasheet; Rc 1.9 kOhm everywhere; the 114 fF
       checked against a MIM unit extracted alone.
     - datasheet and doc/failures.rst.

Review of the repaired core
---------------------------

The landed repairs RV7 to RV12 were read as a whole, and parts were rerun from a copy of
the project with benches kept outside it. Findings RV13 to RV15 follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV13
     - The Python noise estimate left out T/290. gamma comes from the drain noise at the
       device's temperature, so the channel term gamma gd0 Rs (w0/wT)^2 is the noise
       factor's only at 290 K. On the gate-noise test's ideal stage the estimate read
       0.784 dB at 85 C against 0.914 dB by hand, so ss_hot looked better than it is.
     - medium
     - The channel term is multiplied by T/290 in the estimate and in the
       power-constrained sweep, with the device temperature passed in kelvin.
     - tests/test_sizing.py checks the estimate of the ideal stage at 85 C, -40 C and
       16.85 C against the gate-noise test's hand formula, and one sweep row at 85 C and
       -40 C; tests/test_benches.py runs the rf post at 85 C. rf bench: nf_estimate_db
       at every corner (2.76 dB at ss_hot).
   * - RV14
     - The row model_settling failed when setting 0 settled at ss_cold, so a faster bias,
       which the wake-up goal asks for, would have turned CI red on a better design.
     - medium
     - The row counts only setting 1's failures, on the transistors and in the model, at
       every corner. Setting 0's margin is printed and not judged.
     - tests/test_model.py feeds the check exponential records that settle after and
       before setting 1's earliest release (g1 or vb late, the model late); model bench
       at every corner.
   * - RV15
     - The goal of mu at least 1.2 where abs(S21) > 1 needs a lossy tank. With S12 near
       zero mu is about (1 - abs(S11)^2)/abs(S22), and abs(S22) of the high-Q tank is
       about 0.9 at the edges of the gain band.
     - low
     - None in the circuit. The goal stays open with its analysis and best figure; mu
       above 1 already holds with any passive source and load.
     - stability bench: mu_gain_min at every corner; signoff/pending.

Review of the differential plan
-------------------------------

The plan for the differential version was worked through by hand, with numpy and with
short ngspice decks of a half core at the five corners. No balun model, wake transient or
extraction of the differential version was run in that review. DV1 to DV5 follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DV1
     - The noise budget added the balun's loss to the core's noise figure in dB. A
       passive loss of 1.6 dB at 358 K has F = 1 + (L - 1) 358/290, 1.90 dB, and cascaded
       with the core it gives about 4.1 dB at ss_hot.
     - high
     - The balun is budgeted as a hot passive. Each half is judged on 100 Ohm first;
       the levers are the scaled gate network, the turns ratio and tuning, then current
       up to 8 mW at tt. The assumptions are not levers.
     - rf bench of ophlna_diff at every corner: nf_db, nf_half_db, balun_loss_db and
       nf_cascade_db. The row nf is not met at ss_hot (4.18 dB); three attempts are in
       doc/failures.rst and the row is in signoff/pending.
   * - DV2
     - Each output was loaded by a whole 1 kOhm and 200 fF, twice the specification's
       mixer input, and the gain budget fell under 15 dB once the load was placed
       across the outputs.
     - high
     - The mixer input is placed once across out_p and out_n behind the coupling
       capacitors; each side has Ld 9 nH (Q 8) and a 20 um Ct.
     - rf bench of ophlna_diff at every corner (gain_db at least 19.5 dB) and the
       stability bench.
   * - DV3
     - Only the finger count scaled in the half core, so the closed-bypass loss doubled
       and setting 1 would wake in 80 to 118 ns.
     - medium
     - Rbig and Rsw twice and the bypass switch half, from the layout script's one
       parameter, with one Cblk unit.
     - wake bench of ophlna_diff at every corner; LVS of lna_core_half.
   * - DV4
     - The replica could not keep 1:14 at 35 M2 fingers, and the ff_hot power budget was
       below what the single-ended core already drew.
     - low
     - The half core's file states its replica (1:8.75 then, MB 8 and MBc 4 fingers;
       1:11.7, MB 6 and MBc 3 since the retune on the fitted windings), Iref and bias
       current; the power row is at tt only.
     - rf bench prints each half's current; wake bench prints the power.
   * - DV5
     - The wake bench planned four cases, and running the configurations one after
       another would take 31 to 36 minutes.
     - medium
     - The six cases are kept and make test runs the four configurations side by side.
     - .ci/run time on a clean clone, recorded in the README.

Review of the differential version
----------------------------------

The built differential version was read as a whole and partly rerun from a copy of the
project (noise contributions, the ground return, a tone on the supply, the kit's spirals
swept to their self-resonance). The plan for the version with the balun at the output and
the repaired winding rule were worked through with a numpy circuit solver and short decks,
and the benches and post steps were read for figures computed wrongly. RV16 to RV25
follow. RV18, RV21 and RV22 concern the version with the balun at the output, which is not
built yet; its benches will cover them, and until then that version stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV16
     - The balun's secondary was 40.8 nH, 3.4 times the kit's largest spiral, with no
       capacitance across it. With ind_05_220's own capacitance the untuned design read
       5.19 dB and S11 -5.2 dB at tt, so the 4.18 dB at ss_hot rested on a winding that
       cannot be built.
     - high
     - Every winding within 1.53 to 12.08 nH at 1.5 GHz, fitted to the kit's spirals;
       ophlna_diff retuned on it (1.6 nH primary, 12 nH secondary) with the plan's
       levers in order. The noise figure stays over 4.0 dB (5.20 dB at ss_hot), with the
       transformer bound and the cascade in doc/failures.rst.
     - tests/test_balun.py (one winding against the kit's spirals; every balun instance
       within range, failing on a copy above 12.08 nH); rf bench of ophlna_diff at every
       corner, which prints each winding's inductance, Q and self-resonance.
   * - RV17
     - Neither top level decoupled its supply. A 1.5 GHz tone through 1 nH and 0.5 Ohm
       reached the single-ended load at +0.2 dB at tt, and 1 nH in the ground return took
       S11 to -7.5 dB at ff_cold. The datasheet stated neither limit.
     - medium
     - A damped decoupling block in each top level; the rf benches print S11 and gain
       with 0.5 nH of ground return, the gain with the supply lead, and the supply tone;
       the datasheet states what each version tolerates.
     - rf benches of both versions at every corner (s11_ground_db, gain_ground_db,
       gain_supply_db, tone_vdd_worst_db, tone_rejection_db); the project's two supply
       goals.
   * - RV18
     - The plan claimed supply rejection for the version with the balun at the output,
       but a tone on vdd appears across its primary (+3.0 dB at the load at tt).
     - high
     - The claim is dropped; that version's rejection comes from the decoupling alone.
     - not built yet; its rf bench's supply tone at every corner will cover it.
   * - RV19
     - A small decoupling capacitor resonates with the 1 nH lead in the band (11.3 pF at
       1.5 GHz, Q 19, gain 5 dB lower), and 10 pF lifts the tone at the load by 18 dB
       while the gain moves 0.2 dB.
     - high
     - 120 pF of MIM (66 units of 30 um) with 3.6 Ohm of local interconnect in series:
       the lead resonance at 434 to 489 MHz with a Q of 0.55 to 0.96. Goals: the tone at
       the chip's vdd at most 3 dB over the pin from 0.1 to 3 GHz, and the tone at the
       load at least 25 dB under the signal gain at 1.5 GHz.
     - rf benches of both versions at every corner: 2.60 dB worst at vdd (ff_cold), 27.35 dB
       of rejection single-ended (ff_hot); the goals in both configurations.
   * - RV20
     - The repaired winding rule could be read in ways that move the windings' Q by 16 to
       38%, and k = 0.7 to each half gave 0.759 to the whole secondary.
     - medium
     - The rule as a fit: inductance at 1.5 GHz, the kit's self-resonance and 0.8 times
       its Q, each winding alone with one end grounded, read linearly between the three
       spirals; k = 0.7 between the primary and the whole secondary and between its
       halves.
     - tests/test_balun.py: one winding at 1.53, 4.5, 6.11, 9 and 12.08 nH, at 27 and
       85 C, as primary and as whole secondary, against the kit's spirals simulated by the
       test (inductance within 0.24%, self-resonance within 0.05%, Q within 1.2% of 0.8
       times the kit's; at 85 C against the kit's spiral with met5's coefficient on its
       winding).
   * - RV21
     - A MIM across the output transformer's secondary leaves the differential output
       almost lossless at 10 GHz and caps mu near 1.03.
     - medium
     - mu is part of the output tuning's criterion; any MIM across that secondary has a
       loss resistor in series, or the primary alone is tuned.
     - not built yet; the stability bench of the version with the balun at the output
       will print the output reflection at 10 GHz.
   * - RV22
     - A balancing MIM at the output transformer made the balance and the supply tone
       worse.
     - low
     - No balancing capacitor.
     - not built yet; that version's rf bench will print balance and supply tone.
   * - RV23
     - The balun's sweep handle k also moved the secondary's Q (8.9 at k = 0.5, 11.3 at
       0.9, against 10.1), so the datasheet's k paragraph was off.
     - medium
     - The winding loss follows the inductance at every k; the k handle moves k and
       k_halves together; the sweep was run again.
     - tests/test_balun.py: the whole secondary's wL/R at 0.8 q_scale times the kit's Q
       within 1% at k = 0.5, 0.7 and 0.9; doc/balun_sweeps.rst.
   * - RV24
     - cmrr_db (42.1 dB) was mostly the input network's 15 to 1 impedance ratio for equal
       and opposite test currents; the rejection at the gates was 18.7 dB, all of it the
       balun's own mode conversion.
     - medium
     - cmrr_db is the ratio of differential to common-mode gain referred to the gate
       voltages, printed beside balun_conversion_db; a source in series with the centre
       tap's return gives ct_rejection_db.
     - tests/test_diff_rf.py (a 15 to 1 log reads 18.7 dB; one half 10% low lowers it);
       rf bench of ophlna_diff at every corner.
   * - RV25
     - The test of nf_cascade_db ran at 290 K and could not see the corner's temperature
       in the hot passive's factor.
     - low
     - The test runs at 85 C against 10 log10(1 + (L - 1) 358.15 / 290 + (F - 1) L).
     - tests/test_diff_rf.py.

