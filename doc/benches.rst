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

Runs outside CI
---------------

- Gate resistance (DR10): the rf bench at tt with Rg set to 1 uOhm read nf_db = 1.36 dB,
  against 1.51 dB with Rg = 1.6 Ohm.
- Two-tone tolerance (DR8): the twotone bench at tt with reltol 1e-7 read iip3_dbm =
  +0.86 dBm and im3_slope = 2.94, against +1.06 dBm and 2.94 at reltol 1e-6.
- Two-tone level sweep at tt, reltol 1e-6, -44 to -23 dBm per tone: IM3 lines under about
  30 uV scattered by several dB from level to level, so the bench measures at -32 and
  -26 dBm, where the lines are 45 uV to 590 uV and grow at 2.9 to 3.1 dB/dB.
- Not run yet: the crossings that the ranges allow (slow and cold, fast and hot at low
  supply, passives against transistors), and the wake run with a 20 ns low pulse on en
  after ready.
