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
     - .op, .ac at 1.5 GHz (three pad capacitances), .noise with KLU off
     - gain_db, nf_db, nf_estimate_db, s11_db (three values), core_ma, mirror_ratio
     - 2.7 s (tt)
   * - twotone
     - two transients of 106 ns, records of one 20 ns period from 86 ns, at -32 and -26 dBm
       per tone, reltol 1e-6
     - iip3_dbm, im3_slope, fund_slope
     - 19 s (tt)
   * - wake
     - one transient of 0.9 us with four copies and one d_cosim of four sequencers
     - wakeup_ns, wakeup_shortest_ns, tran_gain_db, power_mw, settle_margin_ns
     - 51 s (tt)
   * - sleep
     - transient of 26 clock periods, sequencer as the kit's cell transistors
     - idd_ua
     - 41 s (ff_hot)
   * - stability
     - .op, .sp from 10 MHz to 10 GHz, Touchstone to scikit-rf
     - mu_min, core_ma
     - 3.0 s (tt)
   * - startup
     - transient of 14 us: 10 us supply ramp, then a 200 ns enable toggle
     - core_ma twice
     - 2.2 s (tt)
   * - sizing
     - one finger against current density, .op and .noise at each point
     - Q_L, widths and noise figures of the power-constrained optimum
     - 2.3 s (tt), no row
   * - rf_sweep
     - .ac and .noise from 1 to 2 GHz, for the datasheet
     - none (data files)
     - 2.7 s (tt), no row

The times are user CPU seconds of ``signoff sim signoff/ophlna.toml BENCH --corner C
--samples 0``, measured one bench at a time, and include the sign-off command's own
start-up. A whole ``signoff run`` took 8.3 CPU minutes and 82 s on 8 cores, with 16
mismatch samples each for the rf and startup rows.

Known limits of the benches
---------------------------

- sleep: the kit's standard-cell netlists carry no junction areas, so the clock gate's
  switched capacitance, and with it idd_ua, is somewhat low. Their leakage is simulated.
- rf and stability: M1's and MB's operating point is read by device name, which holds
  for the schematic only.
- wake: the sequencers run in d_cosim and draw no current, so power_mw is the analog
  circuit's alone; the sleep bench is the one that simulates the logic as transistors.
- Noise in transients: ngspice's devices are silent in a transient, so every noise figure
  here comes from ``.noise``.

Runs outside CI
---------------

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
