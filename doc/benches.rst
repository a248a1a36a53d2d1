Benches and run times
=====================

Each bench is a plain ngspice deck in ``benches/``, run by ``signoff`` at its corners with
one thread. A post step in ``python/ophlna/benches.py`` turns what a deck writes into
figures where the arithmetic is more than a measure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - Figures
     - CPU time at one corner
   * - rf
     - .op, .ac at 1.5 GHz (three pad capacitances), .noise with KLU off, then a probe
       finger of M1 at M1's terminal voltages (.op, .noise), three .noise runs with the
       induced gate noise injected (correlated, the drain replica alone, uncorrelated) and
       test currents across M1's channel and gate (.ac); then with the package at the
       end: .ac with 0.5 and 0.2 nH in the ground return, with a 1 nH, 0.5 Ohm supply
       lead, and the supply tone from 0.1 to 3 GHz
     - gain_db, nf_db, nf_gate_db, nf_gate_uncorrelated_db, nf_estimate_db, alpha,
       s11_db (three values), core_ma, mirror_ratio, s11_ground_db, gain_ground_db,
       s11_ground_low_db, gain_ground_low_db, gain_supply_db, tone_vdd_db, tone_load_db,
       tone_vdd_worst_db, tone_load_worst_db, tone_rejection_db
     - 4.5 s (tt), before the package figures
   * - twotone
     - two transients of 106 ns, records of one 20 ns period from 86 ns, at -32 and -26 dBm
       per tone, reltol 1e-6
     - iip3_dbm, im3_slope, fund_slope
     - 102 s (tt)
   * - wake
     - one transient of 0.9 us with six copies and one d_cosim of six sequencers, largest
       step 27.8 ps, KLU with tolerances of 10 uV and 100 pA
     - wakeup_ns, wakeup_shortest_ns, closed_deficit_db, release_step_db, release_dip_db,
       settle_margin_ns, setting0_wakeup_ns, tran_gain_db, power_mw, switch_n_fall_ns,
       switch_p_rise_ns
     - about 7 min (434 s at tt, 417 s at ss_cold)
   * - wake_single
     - the wake bench's transient with one copy at setting 1, for ``make main``; no row
     - the same figures for one copy
     - 39 s (tt, wall time)
   * - sleep
     - transient of 26 clock periods, sequencer as the kit's cell transistors
     - idd_ua
     - 41 s (ff_hot)
   * - stability
     - .op, .sp from 10 MHz to 10 GHz, Touchstone to scikit-rf
     - mu_min, k and abs(Delta) where mu is least, least k, largest abs(Delta), and the
       least mu where abs(S21) > 1 (mu_gain_min), core_ma
     - 3.6 s (tt)
   * - startup
     - transient of 14 us: 10 us supply ramp, then a 200 ns enable toggle
     - core_ma twice
     - 4.3 s (tt)
   * - sizing
     - one finger against current density, .op and .noise at each point
     - Q_L, widths, alpha and noise figures of the power-constrained optimum
     - 2.3 s (tt), no row
   * - rf_sweep
     - .ac and .noise from 1 to 2 GHz, for the datasheet
     - none (data files)
     - 2.7 s (tt), no row
   * - model (command)
     - block simulations of the extracted core (.op, .ac, .noise, a drain-current sweep, a
       305 ns bias transient), the whole circuit's .ac and .noise, then the model's .ac,
       .noise and two-tone, and the transistors' two-tone
     - gain_error_db, model and transistor gain, NF and IIP3, bias_settle_ns
     - 88 s (tt), most of it the transistors' two-tone
   * - model_records (command)
     - block simulations, then on the model: 19 two-tone levels, .ac and .noise from 1 to
       2 GHz, 21 blocker levels
     - iip3_dbm, NF over the band, gain with a blocker
     - 31 s (tt), no row
   * - seq (command)
     - Icarus logic bench and reset test; block simulations at tt, then two ngspice runs of
       six sequencers in d_cosim with six model copies
     - failures, reset_unknowns
     - 11 s
   * - flow (command)
     - OpenSTA on the routed database, one Liberty corner at a time, check_antennas, the
       route DRC report and the clock net's pins
     - six slack and violation figures
     - 1.7 s, after ``make flow`` (56 CPU seconds, 50 s on two threads)

The times are user CPU seconds of ``signoff sim signoff/ophlna.toml BENCH --corner C
--samples 0`` on the extracted core, measured one bench at a time, and include the
sign-off command's own start-up. The sizing and rf_sweep times are from the schematic
build, and the rf, model and seq times from the build before the gate-noise runs and the
quiet clock were added, so they are now somewhat longer. The wake and wake_single times
are from the present build, run two at a time beside other simulations.

The differential version's benches are in ``benches/diff/``, with their post steps in
``python/ophlna/diff_*.py``. They carry the single-ended figure names, take the output
across the mixer input (v(load_p) - v(load_n)) and drive the single-ended input through
50 Ohm and the pad.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - Figures
     - CPU time at one corner
   * - rf
     - as the single-ended rf bench, with the induced gate noise injected into both halves
       from their own sources; then one side of the circuit with its own bias leg on a
       noiseless source through a lossless inductor set to cancel its input reactance,
       the source then set to its input resistance (.ac, .noise); the input network alone
       between 50 Ohm and open secondary ends (open-circuit voltage and output
       impedance); equal and opposite test currents into the two gates (.ac); a second
       amplifier with a source in its centre-tap return (.ac); each winding of a copy of
       the balun alone, its couplings set to zero (.ac to 30 GHz); and the package
       figures of the single-ended bench
     - gain_db, nf_db, nf_gate_db, s11_db (three values), nf_half_db, balun_loss_db,
       balun_cost_db, nf_cascade_db, balance_db, balance_deg, cmrr_db,
       balun_conversion_db, ct_transfer_db, ct_rejection_db, primary_nh, primary_q,
       primary_srf_ghz, secondary_nh, secondary_q, secondary_srf_ghz, side_a_ma,
       side_b_ma and the package figures
     - about 11 s (tt)
   * - stability
     - .op, .sp with three ports (input, out_p, out_n) from 10 MHz to 10 GHz, written as a
       table because ``wrs2p`` writes two ports only; scikit-rf's se2gmm forms the
       mixed-mode two-ports
     - mu_min, mu_differential_min, mu_common_min and their frequencies
     - 3.2 s (tt)
   * - twotone
     - as the single-ended bench, on the differential load voltage
     - iip3_dbm, im3_slope, fund_slope
     - 222 s (tt)
   * - wake
     - as the single-ended bench, six copies of ophlna_diff, on the differential envelope;
       g1 and vb of both halves judged for the settle margin
     - the single-ended figures, each half's current and bias_ma
     - 679 s (tt), 655 s (ss_cold)
   * - sleep
     - as the single-ended bench, one routed sequencer driving both halves
     - idd_ua
     - 63 s (ff_hot)
   * - startup
     - as the single-ended bench, each half's current after the ramp and after the toggle
     - core_ma four times, the row takes the least
     - 5.7 s (tt)

The times are user CPU seconds of ``signoff sim signoff/ophlna_diff.toml BENCH --corner C
--samples 0`` on the extracted half cores, one bench at a time, except the wake times,
which were run two at a time beside other simulations.

A wake run on the extracted cores holds 1.4 GB (single-ended) to 1.8 GB (differential)
from its first step, because every finger of the extraction is a device of its own. With
the four configurations side by side and each allowed all eight cores, one run of
``make test`` had ten wake runs at once and lost the differential wake at ss_cold to the
kernel's out-of-memory killer on the 24 GB machine. make test therefore gives each
configuration its share of the cores (``signoff run -j``): four each for ophlna and
ophlna_diff and one each for the drawn cores, at most eight wake runs at once.

A whole ``.ci/run`` on a clean clone in a folder whose path holds capitals (build with the
OpenROAD flow, Python tests, and ``signoff run`` on the four configurations side by side
on their shares of the cores) took 28 min 53 s on 8 cores, with nothing else on the
machine. The spec rows took 1560 s for ophlna_diff and 1167 s for ophlna, most of it the
two wake benches at five corners each. CPU time was not recorded for this run.


Wake bench run time
-------------------

The wake bench dominates a run, so its CPU time was cut without dropping a case. The six
copies, both enable phases of settings 0, 1 and 3, and the six RF phases are kept. Each
line below is ``signoff sim signoff/ophlna.toml wake --corner C --samples 0`` from a copy
of the tree before the dummies were mended, run two at a time, with the deck changed as
named.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s, tt / ss_cold
     - wakeup_ns, tt / ss_cold
     - tran_gain_db, tt / ss_cold
     - Kept
   * - As before: 27.8 ps step, 0.9 us, SPARSE 1.3, default tolerances
     - 724 / 711
     - 38.96 / 62.96
     - 19.341 / 17.256
     - reference
   * - KLU, abstol 1e-10 A, vntol 1e-5 V
     - 434 / 417
     - 38.96 / 62.96
     - 19.344 / 17.263
     - yes
   * - As above with device bypass
     - 409 / 409
     - 40.96 / 64.29
     - 19.247 / 17.226
     - no, wake-up 2 ns later
   * - 55.6 ps step with trtol 7 for the XSPICE devices, 0.75 us
     - 407 / 397
     - 38.29 / 64.29
     - 18.989 / 16.261
     - no, gain 0.35 and 1.0 dB low
   * - KLU, record ending at 0.45 us / 0.55 us
     - 330 / 328 and 399 / 396
     - 38.96 / 62.96
     - 19.341 / 16.988 and 19.324 / 17.121
     - no, gain 0.27 and 0.14 dB low at ss_cold

The other figures of the kept deck (closed deficit, release step and dip, settle margin,
power, switch ramps) moved by at most 0.006 dB and 0.7 ns, the latter only in setting 0.
The kept deck takes 60% of the former CPU time, not the half that was aimed at (see
doc/failures.rst). A larger step detunes the two resonances in the trapezoidal
integration, and a shorter record cuts off the setting-0 copy's slow approach to its
final gain, which tran_gain_db reads. ngspice lowers trtol to 1 when XSPICE devices are
present, but the step was held by its 27.8 ps limit, so trtol alone changed nothing.

Known limits of the benches
---------------------------

- sleep: the routed sequencer is the kit's cell netlists with one capacitor to ground a
  net (the SPEF total). The cell netlists carry no junction areas, so the clock gate's
  switched capacitance, and with it idd_ua, is somewhat low. Their leakage is simulated.
- model: the drain-current polynomial is fitted over 0.1 V about M1's bias, so the
  records mark the input level above which the gate swings further, and give no figure
  beyond it. The model's IIP3 is printed only where its IM3 line rises at 3 dB/dB.
- seq: the bank around the model fits the model at tt only, so it checks the release
  against the typical bias settling; the wake bench checks the transistors at every
  corner.
- rf: the extraction renames the core's devices, so M1's operating point comes from a
  probe finger of the bench held at M1's terminal voltages. M1's drain is read as
  ``xdut.xcore.xcascode_d1``, the extracted core's flat name, because signoff renames a
  drawn cell's inner nets only on paths that start at the deck's own instance of the cell,
  and the rf deck reaches lna_core through ophlna. The bench therefore does not run with
  ``--schematic``.
- rf: the probe fingers take their own mismatch draw, not M1's, so the spread of
  nf_estimate_db under mismatch overstates M1's.
- stability: mu_min is set at 10 GHz, where the pad and Ct make both ports nearly
  lossless. Rct in series with Ct holds it at 1.012 to 1.028 over the corners. In the
  gain band (abs(S21) > 1, about 0.5 to 2.7 GHz) mu is least at its upper edge, 1.07 to
  1.12, under the project's goal of 1.2.
- wake: the sequencers run in d_cosim and draw no current, so power_mw is the analog
  circuit's alone; the sleep bench is the one that simulates the logic as transistors.
- wake: six RF phases are tried at the releases. Runs on the schematic with other phases
  showed dips up to 0.2 dB larger than these six give.
- rf of ophlna_diff: both halves' gate noise is sized from a probe finger at half a's
  terminals, so under mismatch half b's injection is sized from half a's M1.
- rf of ophlna_diff: balun_loss_db is the available-gain loss of the pad, Lg, the balun
  and Ctp between 50 Ohm and the differential secondary; power that the balun delivers in
  common mode counts as lost. balun_cost_db is nf_db less nf_half_db, the noise figure
  against the same halves, each on a matched source behind an ideal balun. cmrr_db is the
  ratio of differential to common-mode gain, each referred to the gate voltages: the
  output over the gates' difference under equal and opposite test currents, and over
  their mean under equal ones. With matched halves it equals the balun's own mode
  conversion (balun_conversion_db), about 23 dB at every corner; an earlier figure of
  42 dB compared the two outputs directly and so held the input network's 15 to 1
  impedance ratio for the two kinds of test current.
- rf of ophlna_diff: the winding figures come from a copy of input_balun whose couplings
  to the other winding and whose capacitors between the windings are set to zero by
  alter; the post step refuses them unless both read back as zero. The self-resonance is
  read from a 50 MHz grid.
- stability of ophlna_diff: the three ports are 50 Ohm terminations, so the mixer input
  is left out, as in the single-ended bench; the differential and common-mode outputs
  are referred to 100 Ohm and 25 Ohm.
- Noise in transients: ngspice's devices are silent in a transient, so every noise figure
  here comes from ``.noise``.

Runs outside CI
---------------

On the present extracted core:

- Planted decoupling fault, from a patched copy of this tree: the vcas decoupling sized
  3 by 3 um gave gain_db = 12.90 dB in the rf bench at ss_cold.
- Closed bypass: the rf bench at tt with byp_in held high, from a copy of this tree,
  read gain_db = 18.94 dB, nf_db = 2.03 dB and nf_gate_db = 2.29 dB.
- Crossings of the ranges (``make crossings``): the rf, stability, startup and wake
  benches at ss at -40 C and at 85 C with low passives, ff at 85 C and 1.98 V with high
  passives, and ff at 85 C and 1.62 V with low passives. Every binding row held: gain at
  least 17.39 dB (ff with high passives), NF at most 1.90 dB (nf_gate_db at most
  2.40 dB), S11 at most -11.7 dB (ff at 1.62 V, 0.35 pF pad), mu_min at least 1.013 and
  mu in the gain band at least 1.085, core current at least 2.88 mA after the ramp and
  after the toggle, wake-up at most 44.3 ns at settings 1 and 3 and 43.6 ns at setting 0,
  gain after wake-up at least 17.12 dB, power at most 7.7 mW. The sleep bench was not
  run at the crossings; its row is set at ff_hot only.

On the present extracted half cores of the differential version, with beta_bias as its
schematic and, in the sleep bench, the routed sequencer as the kit's cell transistors:

- Crossings of the ranges (the last three runs of ``make crossings``, which are ophlna_diff's,
  run on their own on the design retuned on the fitted windings):
  the rf, stability, startup, sleep and wake benches once at each crossing of the table
  below. ``tools/crossings.py --differential build/crossings`` writes the configurations.
  They include the locked rows of ophlna_diff, so ``signoff sim ... --corner`` judges every
  row at every crossing. Slow and cold is the locked ss_cold corner, run again here so that
  every bench has a record there. The passives go against the transistors at the locked
  corners whose rows are tightest with those devices, ss_hot for the noise figure and
  ff_cold for mu and S11.
- The balun's windings are met5, which has no corner of its own. For the two passives
  crossings a copy of the circuit scales the balun's Q by met5's sheet resistance in the
  kit's rescap corner files (rm5 = 0.02339, 0.0285 and 0.03361 Ohm/sq, low, typical and
  high), so q_scale = 0.0285/rm5 is 1.2185 with low passives and 0.8480 with high ones.
  The copy changes the line that instantiates the balun alone, and k and c_wind stay as
  built. The
  lumped Lg, Ls and Ld keep their Q at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - ss_cold
     - ff_hot_low_vdd
     - ff_cold_low_vdd
     - ss_hot_high_vdd
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - Process, supply, temperature
     -
     - ss, 1.62 V, -40 C
     - ff, 1.62 V, 85 C
     - ff, 1.62 V, -40 C
     - ss, 1.98 V, 85 C
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
   * - Resistors and capacitors, balun q_scale
     -
     - high, 1
     - low, 1
     - low, 1
     - high, 1
     - low, 1.2185
     - high, 0.8480
   * - gain_db
     - at least 15
     - 17.36
     - 19.00
     - 19.94
     - 17.43
     - 20.36
     - 17.60
   * - nf_db
     - at most 4.0
     - 3.38
     - **4.49, missed**
     - 2.72
     - **5.04, missed**
     - **4.10, missed**
     - 3.29
   * - s11_db, worst of the three pads
     - at most -10
     - -11.29
     - -13.96
     - -11.67
     - -13.23
     - -11.70
     - -11.64
   * - nf_half_db (matched source), balun_loss_db
     - printed
     - 1.75, 1.34
     - 1.89, 1.98
     - 1.27, 1.38
     - 2.40, 1.93
     - 1.95, 1.62
     - 1.53, 1.56
   * - nf_gate_db
     - printed
     - 3.25
     - 4.48
     - 2.71
     - 4.90
     - 4.09
     - 3.19
   * - balance_db, balance_deg
     - printed
     - -0.03, -0.44
     - -0.03, -0.17
     - -0.03, -0.18
     - -0.04, -0.45
     - -0.03, -0.19
     - -0.03, -0.40
   * - cmrr_db (referred to the gates)
     - printed
     - 23.30
     - 23.05
     - 22.29
     - 23.98
     - 22.89
     - 23.41
   * - Current of each half in the rf bench (mA)
     - printed
     - 1.59
     - 3.52
     - 2.38
     - 2.49
     - 3.39
     - 1.81
   * - mu_differential_min, mu_common_min
     - above 1
     - 1.0136, 1.0162
     - 1.0175, 1.0195
     - 1.0094, 1.0116
     - 1.0214, 1.0244
     - 1.0128, 1.0174
     - 1.0138, 1.0155
   * - core_ma of startup, the least half
     - at least 1
     - 1.59
     - 3.52
     - 2.38
     - 2.49
     - 3.39
     - 1.81
   * - idd_ua
     - at most 2 (ff_hot)
     - 0.132
     - 0.376
     - 0.164
     - 0.239
     - 0.163
     - 0.270
   * - wakeup_ns, settings 1 and 3
     - at most 250
     - 53.6
     - 20.3
     - 21.0
     - 33.0
     - 28.3
     - 31.0
   * - setting0_wakeup_ns, settle_margin_ns
     - printed
     - 137.6, 10.1
     - 20.3, 47.4
     - 21.0, 48.7
     - 33.0, 37.4
     - 28.3, 38.7
     - 31.0, 40.7
   * - tran_gain_db
     - at least 15
     - 17.05
     - 19.03
     - 19.99
     - 17.15
     - 20.39
     - 17.32
   * - power_mw
     - at most 12 (tt)
     - 5.67
     - **12.51, over**
     - 8.45
     - 10.90
     - **12.15, over**
     - 7.84

Every binding row held at every crossing except the noise figure at the three hot
crossings, for the same reason as the open noise figure at ss_hot and ff_hot: 5.04 dB at
ss_hot_high_vdd, 4.49 dB at ff_hot_low_vdd and 4.10 dB at ss_hot_low_rc, where the
balun's windings are better than at ss_hot but the halves draw more. The power row, which
the specification sets at tt only, reads 12.51 mW at ff_hot_low_vdd and 12.15 mW at
ss_hot_low_rc, over its 12 mW: with low passives the beta multiplier's res_high_po sits at
its low end and each half draws 3.4 to 3.5 mA. The sleep current held at every crossing.
The stretch noise figure of 2.5 dB was missed at every crossing, and the stretch wake-up
held at all six. No block stopped working. The smallest margins among the rows that held
are S11 at ss_cold (-11.29 dB), mu at ff_cold_low_vdd (1.0094) and the start-up current
at ss_cold (1.59 mA). The mismatch rows and IIP3 (twotone, tt only) were not run.

The three runs were ``signoff sim`` with all eight cores each, side by side, and took 12.5
minutes of wall time, most of it the six wake runs.

- Balun assumption sweeps (``make balun_sweep``): the rf bench at tt and ss_hot with the
  balun's k, q_scale and c_wind moved one at a time, 26 runs of 7 CPU seconds each, none
  failed. The figures are in the generated document Balun assumption sweeps.

On the extracted core as it was before the dummies were mended (not repeated on the
present core):

- Crossings of the ranges (``make crossings``, which writes build/crossings/ophlna.toml
  with ``tools/crossings.py``): the rf, stability, startup and wake benches at ss at
  -40 C and at 85 C with low passives, ff at 85 C and 1.98 V with high passives, and ff at
  85 C and 1.62 V with low passives. Every binding row held: gain at least 18.0 dB (ff
  with high passives), NF at most 1.99 dB, S11 at most -12.6 dB (ff at 1.62 V), mu at
  least 1.0004, core current at least 2.88 mA after the ramp and after the toggle,
  wake-up at most 43.6 ns at settings 1 and 3, gain after wake-up at least 17.8 dB, power
  at most 7.7 mW. Setting 0 woke within 43.6 ns at all four. Slow and cold is the
  ss_cold corner of every run. The sleep bench was not run at the crossings; its row is
  set at ff_hot only. The four wake runs took 54 CPU minutes.
- Wake bench step: the wake bench at tt with a largest step of 10 ps did not finish
  within signoff's 30 minutes.
- Noise estimate: the rf bench at tt with Ls from 0.4 to 1.3 nH (Lg set again for each)
  read nf_estimate_db = 4.54 to 4.56 dB, and S11 from -7 to -26 dB. With Lg from 15.5 to
  16.5 nH and Ls from 1.05 to 1.5 nH it read 4.52 to 4.63 dB. A copy of the
  extracted netlist without its five largest wiring capacitances at g1 and d1 lowered
  the channel-noise term by 6%.

- Blocker on the transistors: the model_records blocker deck with the extracted ophlna in
  place of the model, at tt, with a 1.8 GHz blocker at -40 and -16 dBm, gave 19.392 and
  19.394 dB of gain at 1.5 GHz (one run each).
- Planted faults, each from a patched copy of this tree: the vcas decoupling sized 3 by
  3 um gave gain_db = 13.17 dB in the rf bench at tt, and the model bench at tt read the
  model's gain 12.66 dB against the transistors' 13.17 dB. The clock gate bypassed gave
  idd_ua = 7.76 uA in the sleep bench at ff_hot after ``make flow``, and the flow bench
  failed on clkbuf_0_clk hanging on clk.

On the first build's schematic:

- Gate resistance (DR10): the rf bench at tt with Rg set to 1 uOhm read nf_db = 1.36 dB,
  against 1.51 dB with Rg = 1.6 Ohm.
- Two-tone tolerance (DR8): the twotone bench at tt with reltol 1e-7 read iip3_dbm =
  +0.86 dBm and im3_slope = 2.94, against +1.06 dBm and 2.94 at reltol 1e-6.
- Two-tone level sweep at tt, reltol 1e-6, -44 to -23 dBm per tone: IM3 lines under about
  30 uV scattered by several dB from level to level, so the bench measures at -32 and
  -26 dBm, where the lines are 45 uV to 590 uV and grow at 2.9 to 3.1 dB/dB.
- Crossings of the ranges: the rf, stability, startup and wake benches at four more
  corners, from a copy of the configuration with added corners (ss at -40 C and at 85 C
  with low passives, ff at 85 C and 1.98 V with high passives, ff at 85 C and 1.62 V with
  low passives). Every binding row held: gain at least 18.99 dB, NF at most 1.80 dB, S11
  at most -13.3 dB (ff at 85 C and 1.62 V), wake-up at most 193 ns, mu at least 1.003,
  core current at least 2.9 mA after the ramp and the toggle, power at most 7.6 mW. Slow
  and cold is the ss_cold corner of every run. The sleep bench was not run at the
  crossings; its row is set at ff_hot only.
- Enable pulse after ready (DR6): the wake bench at tt with en of copies 1 and 3 low from
  400 to 420 ns, long after ready, in a 1.3 us run. The bypass closed again at 400.7 ns,
  the pull-downs took the gate to 0 V, and the full hold restarted from the new rising
  edge: release at 510.7 ns (setting 1) and 587.3 ns (setting 3), and the envelope within
  1 dB of final 92 ns and 170 ns after the re-enable.
