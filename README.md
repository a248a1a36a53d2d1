# ophlna

ophlna is a 1.5 GHz low-noise amplifier IP for a satellite-navigation receiver on SKY130.
It is an inductively degenerated cascode on 1.8 V devices, sized by Shaeffer and Lee's
power-constrained noise optimisation, and it draws about 6 mW. The receiver sleeps between
fixes, so the LNA is duty-cycled: its gate-bias resistor is bypassed while the bias
settles, and a small SystemVerilog sequencer releases the bypass after a pin-set number of
26 MHz clock cycles. The closed bypass costs under 1 dB of gain, so the amplifier is
within 1 dB of full gain as soon as its bias has settled, 25 to 61 ns after enable over
the corners. The core (M1, M2, the bias mirror and the switches) is drawn in Magic.

A differential version, ophlna_diff, is built beside it from the same blocks: an on-chip
transformer balun takes the single-ended input to two half cores, each the core at half
width drawn by the same script, and the mixer input sits across the two outputs. Its input
impedance hardly depends on the ground inductance and its output rejects a supply tone by
symmetry, for about 3.9 mW more and a noise figure 2.2 to 3.1 dB higher, which the
balun's loss sets. On windings that the kit can build it misses the specification's
4.0 dB at ss_hot and ff_hot. Both versions decouple their own supply with 120 pF of MIM
damped by a series resistor.

```
 vdd ──────────────────────────────────────┬──────────┐
                                           Ld 4.5 nH  Ct 2.0 pF (MIM) + Rct
                                           ├──────────┴──── rfout ─ 2 pF ─ mixer 1 kOhm || 200 fF
 50 Ohm ─ pad 0.5 pF ─ Lg 14.8 nH ─ Rg ─ Cblk ─ g1 ─┐     M2 (70 x 5 um, gate vcas, 1.8 pF to vss)
                                   2.54 pF │        M1 ──┘  (140 x 5 um)
                   Rbig || (Rsw + bypass)  │        │
 beta_bias ─ Iref ─ Rc / MBc / MB stack ───┘        Ls 1.05 nH ─ vss
                   (vb, vcas)   ▲
          pd_switch: bias_en, bypass  ◄── ophlna_seq (clk, rst_n, en, hold_cycles[1:0])
```

```
                       balun, lp 1.6 nH, 12 nH centre-tapped secondary, k 0.7 (lumped model fitted to the kit's spirals)
 50 Ohm ─ pad ─ Lg 0.3 nH ─┬─ P ┐┌ S+ ─┬─ Rg ─ lna_core_half (a), 0.47 pF gate-source ─ Ls 1.68 nH ─ vss   out_p ─ Ld 9 nH ‖ Ct ─ vdd
             Ctp 1.6 pF ───┘    ││ CT ─ vss  Csec 0.36 pF                                                  mixer 1 kOhm ‖ 200 fF
                          vss ─ ┘└ S- ─┴─ Rg ─ lna_core_half (b), 0.47 pF gate-source ─ Ls 1.68 nH ─ vss   out_n ─ Ld 9 nH ‖ Ct ─ vdd
 beta_bias (two Iref legs) ─ iref_a, iref_b; shared vcas decoupling; 120 pF damped supply decoupling; one ophlna_seq
```

## Results

The figures come from `signoff run signoff/ophlna.toml` and `signoff run
signoff/ophlna_diff.toml` (run by `make test`), at every corner and with 16 mismatch
samples at tt where a row asks for them. The differential wake-up at ss_cold is from
`signoff sim signoff/ophlna_diff.toml wake --corner ss_cold` on the same circuit. lna_core
and both half cores are simulated as their Magic extraction (capacitance only);
beta_bias, the balun, the decoupling, the lumped inductors and the sequencer are
schematics. signoff calls the rows "met on the schematic" because beta_bias is not drawn;
every run folder's `cells.spice` holds the extracted cores. The model's rows compare the
Verilog-A model with the single-ended transistors at the same corner.

| Figure | Limit | Single-ended tt | Single-ended worst | Differential tt | Differential worst | Bench |
|---|---|---|---|---|---|---|
| Gain, source EMF to load, 1.5 GHz | at least 15 dB | 19.4 dB | 17.3 dB (ss_cold) | 19.3 dB | 16.9 dB (ss_hot) | rf |
| Noise figure, .noise | at most 4.0 dB | 1.58 dB | 2.09 dB (ss_hot) | 3.79 dB | **5.20 dB (ss_hot), 4.34 dB (ff_hot), not met** | rf |
| Noise figure with induced gate noise, c = +j0.395 | printed only | 1.89 dB | 2.49 dB (ss_hot) | 3.72 dB | 5.04 dB (ss_hot) | rf |
| Noise figure, Shaeffer and Lee estimate | printed only | 2.09 dB | 2.76 dB (ss_hot) | | | rf |
| Each half alone on a matched source (an ideal balun) | printed only | | | 1.82 dB | 2.50 dB (ss_hot) | rf |
| Balun's input network, available-gain loss | printed only | | | 1.68 dB | 1.98 dB (ff_hot) | rf |
| S11, pad 0.35 to 0.65 pF | at most -10 dB | -14.4 dB | -12.5 dB (ff_cold) | -21.0 dB | -11.0 dB (ff_cold) | rf |
| S11 with 0.5 nH of ground return, pad 0.5 pF | printed only | -12.0 dB | -7.2 dB (ff_cold) | -22.7 dB | -11.4 dB (ff_cold) | rf |
| Gain with a 1 nH, 0.5 Ohm supply lead | printed only | 19.3 dB | 17.3 dB (ss_cold) | 19.3 dB | 16.9 dB (ss_hot) | rf |
| Supply tone at the chip's vdd over the pin, 0.1 to 3 GHz (project goal) | at most 3 dB | 1.51 dB | 2.60 dB (ff_cold) | 1.51 dB | 2.59 dB (ff_cold) | rf |
| Supply tone at the load under the signal gain, 1.5 GHz (project goal) | at least 25 dB | 27.6 dB | 27.4 dB (ff_hot) | 94.2 dB | 93.3 dB (ff_hot) | rf |
| Output balance, gain and phase | printed only | | | -0.03 dB, -0.28 deg | 0.29 dB, 2.1 deg (16 mismatch samples at tt) | rf |
| Differential over common-mode gain, referred to the gates | printed only | | | 23.1 dB | 22.4 dB (ff_cold) | rf |
| IIP3, 1.50 and 1.55 GHz | at least -15 dBm | +0.5 dBm | typical only | +2.2 dBm | typical only | twotone |
| Supply power | at most 12 mW | 6.0 mW | 10.6 mW (ff_hot, printed) | 9.9 mW | 17.3 mW (ff_hot, printed) | wake |
| Wake-up, enable to envelope within 1 dB, settings 1 and 3 | at most 250 ns | 37.6 ns | 61.0 ns (ss_cold) | 27.0 ns | 53.6 ns (ss_cold) | wake, sequencer in d_cosim |
| Wake-up at the shortest supported setting (stretch) | at most 100 ns | 37.6 ns | 61.0 ns (ss_cold) | 27.0 ns | 53.6 ns (ss_cold) | wake |
| Gain after wake-up, whole circuit with logic | at least 15 dB | 19.3 dB | 16.9 dB (ss_cold) | 19.2 dB | 16.6 dB (ss_hot) | wake |
| Supply current powered down, sequencer included | at most 2 uA | | 0.53 uA (ff_hot) | | 0.70 uA (ff_hot) | sleep, the kit's cell transistors |
| Least mu, 10 MHz to 10 GHz (differential: of the single-ended to differential and to common-mode two-ports) | above 1 | 1.020 | 1.012 (ff_cold) | 1.015 | 1.008 (ff_cold) | stability |
| Least mu where abs(S21) > 1 (project goal 1.2, not met) | printed only | 1.10 | 1.07 (ff_cold) | | | stability |
| Core current after a supply ramp and an enable toggle (differential: each half, the lesser) | at least 1 mA | 3.05 mA | 1.94 mA (ss_cold) | 2.49 mA | 1.59 mA (ss_cold) | startup |
| Gain under mismatch, 16 samples at tt | at least 15 dB | 19.1 dB (worst sample) | | 19.0 dB (worst sample) | | rf |
| NF under mismatch, 16 samples at tt | at most 4.0 dB | 1.63 dB (worst sample) | | 3.87 dB (worst sample) | | rf |
| Start-up under mismatch, 16 samples at tt | at least 1 mA | 2.85 mA (worst sample) | | 2.23 mA (worst sample) | | startup |
| Noise figure with the drawn core(s) alone (lna_core, lna_core_half) | at most 4.0 dB | 1.58 dB | 2.09 dB (ss_hot) | 3.79 dB | **5.20 dB (ss_hot), not met** | rf |
| Model gain against the transistors, 1.5 GHz | at most 1 dB | 0.07 dB | 0.44 dB (ss_cold) | | | model: fitted from block simulations of the extracted core |
| Bias settling at setting 1's earliest release, broken cases (project row) | 0 | 0 | 0 at every corner | | | model: g1 and vb within 5 mV, transistors and model |
| Sequencer self-checking bench, failed checks | 0 | 0 | | | | seq: Icarus logic bench, and the sequencer bank around the model in ngspice |
| Sequencer reset test, unknown output bits | 0 | 0 | | | | seq, Icarus |
| Routed sequencer, setup / hold slack, slow corner (5% derate) | at least 0 | 21.8 / 0.69 ns | | | | flow, stock OpenROAD flow on sky130hd |
| Routed sequencer, setup / hold slack, fast corner (5% derate) | at least 0 | 22.6 / 0.13 ns | | | | flow |
| Routed sequencer, route DRC and antenna violations | 0 | 0 and 0 | | | | flow |

Both drawn cores pass signoff's DRC (Magic and KLayout), LVS with netgen and the
extraction, in `signoff run signoff/lna_core.toml` and `signoff run
signoff/lna_core_half.toml`. The dummy fingers sit on islands of their own with every
terminal on vss, so the extraction's junctions on s1 and d1 equal the drawn fingers, and a
strapped p+ ring surrounds the array and the replica. The half core is 114.1 by 77.9 um.
`signoff run signoff/ophlna.toml` ends in SIGNOFF OPEN: every row and both supply goals
are met, and the one open item is the project's own goal of mu at least 1.2 in the gain
band.

The differential version's balun is a lumped model fitted to the kit's spirals: each
winding has the inductance, self-resonance and 0.8 times the Q of the kit's spiral of its
size, read linearly between ind_03_90, ind_05_125 and ind_05_220, and every winding lies
within their 1.53 to 12.08 nH. On those windings the version misses the noise figure at
ss_hot (5.20 dB) and ff_hot (4.34 dB) against 4.0 dB. At 85 C the windings' Q of 4.6 and
8.8 allow the transformer a least loss of 1.93 dB, which the input network reaches, but
only with about 30 + j56 Ohm at each half, far from the halves' noise optimum. Three
attempts (the half's input Q through a gate-source MIM and the finger count, current to
9.9 mW, turns ratio and tuning) and that analysis are in `doc/failures.rst`, and the two
rows (nf, and nf_half on the drawn half cores) stand in `signoff/pending`. The earlier
figure of 4.18 dB rested on a 40.8 nH secondary that the kit cannot build and is
superseded. Every other row of both versions is met at every corner, and at tt under 16
mismatch samples. The five planted faults are caught:

- the start-up injector left out of beta_bias (startup row);
- the vcas decoupling sized 3 by 3 um in place of 30 by 30 (gain row, 12.9 dB at
  ss_cold; the model's gain falls with the transistors', so model_gain still holds);
- a missing via on the mirror in the layout script (LVS of lna_core);
- the sequencer's clock gate bypassed in the RTL (sleep row at ff_hot, 7.76 uA);
- both halves of the differential version on the same end of the balun's secondary, a
  copied instance line (gain row).

The common-mode figure of the differential version is the ratio of differential to
common-mode gain referred to the gate voltages. With matched halves it equals the
balun's own mode conversion (about 23 dB), and a source in series with the secondary's
centre-tap return reaches the load 26 dB under the signal gain. The version with the
balun at the output, ophlna_balun_load, is not built yet and stands in `signoff/pending`.
`signoff/pending` also holds the stability goal in the gain band and the aim of halving
the single-ended wake bench's CPU time, which reached 60%; three attempts at each are
recorded in `doc/failures.rst`. A whole `.ci/run` on a clean clone took 28 min 53 s on 8 cores, with the four
configurations run side by side on their shares of the cores.

## Setting up and running

The project needs the machine's own tools: ngspice, Icarus Verilog, OpenVAF, Yosys,
OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout,
the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

```
make main     # builds everything, then runs the rf bench and one wake-up at tt
make layout   # draws lna_core and lna_core_half into build/layout with layout/lna_core.tcl
make model    # compiles model/ophlna.va with OpenVAF
make flow     # the sequencer through the stock OpenROAD flow, and its routed netlist for the sleep bench
make test     # Python tests, signoff run on the four configurations side by side, then prints signoff/pending
```

`make plots` redraws the datasheet plots of both versions (the layout plot needs
`$PYTHON_EXE` with the klayout module), `make records` runs the long records on the model,
`make sizing` runs the sizing sweep, `make crossings` runs the benches of both versions at
the crossings of the ranges, and `make balun_sweep` runs the differential version's rf
bench against the balun's assumed coupling, winding Q and inter-winding capacitance
(written to `doc/balun_sweeps.rst`). None of these runs in CI. The
Python packages are pinned in `requirements.txt` and installed from PyPI into
`build/venv`; every package named in the specification is served there.

## Noise figure and sizing

A plain ngspice `.noise` has no induced gate noise (the kit's nfet_01v8 uses tnoimod = 1),
so it rewards a vanishing gate width. The rf bench therefore injects the induced gate
noise of Shaeffer and Lee's derivation (Low-Noise Amplifiers, section MOS LNA, equations
(18) to (23)) into the circuit, and the `ophlna.sizing` module applies their expressions
(equations (15), (25) to (28) and (44) to (48)), with delta/gamma = 2 and |c| = 0.395 as
assumptions. The rf bench prints three figures:

- `nf_db` is the noise figure from `.noise` with a noiseless source and F = 1 + S_in /
  (4 k 290 K 50 Ohm). It holds every noise source that the kit's models carry, and it is
  the figure that the specification's rows judge.
- `nf_gate_db` adds the gate noise as currents across M1's gate and source: an
  uncorrelated part from a noisy resistor, and a correlated part (c = +j0.395) from a
  replica of M1's drain noise turned by 90 degrees in an inductor. They are sized from
  M1's simulated drain noise (hence gamma), its gate capacitance with overlaps and gd0 at
  the corner, taken from a probe finger held at M1's terminal voltages, because
  extraction renames the core's devices. `nf_gate_uncorrelated_db` is the same with c = 0.
  The bench refuses both unless the replica's added noise equals M1's own channel term
  within 2%.
- `nf_estimate_db` is the derivation's estimate: chi of equation (28) applied to
  equation (15)'s channel term, with Q_L and wT from the gate capacitance with overlaps,
  and the cross term's sign and size from a known answer on an ideal device
  (tests/test_gate_noise.py), where chi is 5.47 for c = +j0.395 and 6.27 for -j0.395.

alpha = gm/gd0 takes gd0 at zero VDS for the channel that M1 has, that is at M1's own
overdrive. The kit's model keeps its drain-induced barrier lowering in the output
conductance rather than in vth, so M1's threshold is taken as vth lowered by
gds/gm (VDS - VDSAT). alpha is then 0.86 to 0.91 at tt and the slow corners and 1.06 to
1.08 at the fast corners, where the bench prints no estimate because the derivation holds
for alpha up to 1.

On the extracted core `nf_gate_db` is 1.89 dB at tt and 2.49 dB at ss_hot, the worst
corner, 0.3 to 0.4 dB above `nf_db`. The estimate reads 2.09 and 2.76 dB. It is higher
than the injected figure because the real input network carries the gate noise to the
input through about 114 Ohm, where the derivation's ideal series resonance has
Rs sqrt(1 + Q_L^2), about 137 Ohm with Q_L = 2.54 from the gate capacitance with
overlaps. Both are far under the 4.0 dB of the main figure. An earlier estimate read
4.55 dB at tt because it scaled the simulated channel term rather than equation (15)'s
(`doc/failures.rst`).

The sizing sweep (`make sizing`, one finger against current density at 3.3 mA, the same
alpha and the overlap capacitance) gives Q_L = 2.60 from the corrected equation (46),
hence W = 689 um, and a swept optimum of 658 um at Q_L = 2.69, with noise figures of 0.98
and 0.97 dB for the device alone. M1 has 140 fingers of 5 um (700 um).

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | in | RF input at the pad, single-ended in both versions; 50 Ohm source, pad and ESD capacitance 0.35 to 0.65 pF |
| rfout | out | tank node; sits at vdd, so it must be AC-coupled (2 pF in every bench) |
| out_p, out_n | out | ophlna_diff only, in place of rfout: the two tank nodes at vdd, each AC-coupled (2 pF), with the mixer input once across them |
| bias_en | in | from ophlna_seq; high starts the bias |
| byp_in | in | from ophlna_seq; high closes the gate-bias bypass |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer's ports are in `doc/datasheet.rst`.

## Files

- `circuit/`: one block a file (cascode, gate_bias, pd_switch, beta_bias, lna_core, ophlna;
  balun, lna_core_half and ophlna_diff for the differential version; decoupling in both).
- `layout/lna_core.tcl`: both drawn cores from the kit's Magic device generators, with M1's
  finger count as the one parameter.
- `model/ophlna.va`: the behavioural model, compiled by OpenVAF; `python/ophlna/model.py`
  fits it from block simulations and runs it.
- `rtl/ophlna_seq.sv`: the sequencer; `flow/` takes it through the stock OpenROAD flow and
  types the routed netlist out for the sleep bench. `tools/plots.py` and `tools/layout_plot.py` draw the
  datasheet's plots, `tools/crossings.py` writes the crossings' configurations, and
  `tools/balun_sweep.py` runs the balun sweeps and writes their table and plot.
- `benches/`: ngspice decks, one for each group of figures, and `benches/diff/` for the
  differential version; `python/ophlna/`: the measurement and sizing code that their post
  steps run.
- `signoff/`: the configurations (ophlna and ophlna_diff, kind models, and lna_core and
  lna_core_half, kind analog), the locked limits (unchanged copies) and the open items.
- `tests/faults/`: the planted faults, each a patch that signoff applies to a copy.
- `doc/`: datasheet, design review, design failures and bench run times.
