# ophlna

ophlna is a 1.5 GHz low-noise amplifier IP for a satellite-navigation receiver on SKY130.
It is an inductively degenerated cascode on 1.8 V devices, sized by Shaeffer and Lee's
power-constrained noise optimisation, and it draws about 6 mW. The receiver sleeps between
fixes, so the LNA is duty-cycled: its gate-bias resistor is bypassed while the bias
settles, and a small SystemVerilog sequencer releases the bypass after a pin-set number of
26 MHz clock cycles. The amplifier is awake and at full gain within 200 ns of enable at
every corner.

```
 vdd ──────────────────────────────────────┬──────────┐
                                           Ld 4.5 nH  Ct 1.9 pF (MIM)
                                           ├──────────┴──── rfout ─ 2 pF ─ mixer 1 kOhm || 200 fF
 50 Ohm ─ pad 0.5 pF ─ Lg 16.3 nH ─ Rg ─ Cblk ─ g1 ─┐     M2 (70 x 5 um, gate vcas, 1.8 pF to vss)
                                   2.45 pF │        M1 ──┘  (140 x 5 um)
                             Rbig || bypass│        │
 beta_bias ─ Iref ─ Rc / MBc / MB stack ───┘        Ls 1.05 nH ─ vss
                   (vb, vcas)   ▲
          pd_switch: bias_en, bypass  ◄── ophlna_seq (clk, rst_n, en, hold_cycles[1:0])
```

## Results

All figures come from the schematic netlists with junction areas and estimated wire
loads, in the run `make test` (which runs `signoff run signoff/ophlna.toml`) at this
commit. No layout is drawn yet, so no figure is from an extracted netlist, and the
Verilog-A model is not built yet, so none is from the model.

| Figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Gain, source EMF to load, 1.5 GHz | at least 15 dB | 20.2 dB | 18.7 dB (ss_cold) | rf bench, schematic |
| Noise figure, .noise | at most 4.0 dB | 1.51 dB | 1.96 dB (ss_hot) | rf bench, schematic |
| Noise figure, estimate with induced gate noise | printed only | 5.2 dB | 7.4 dB (ff_hot) | rf bench and ophlna.sizing, schematic |
| S11, pad 0.35 to 0.65 pF | at most -10 dB | -15.4 dB | -14.6 dB (ff_hot) | rf bench, schematic |
| IIP3, 1.50 and 1.55 GHz | at least -15 dBm | +1.1 dBm | typical only | twotone bench, schematic |
| Supply power | at most 12 mW | 6.0 mW | 10.6 mW (ff_hot, printed) | wake bench, schematic |
| Wake-up, enable to envelope within 1 dB | at most 250 ns | 193 ns | 194 ns (ff_cold) | wake bench, schematic, sequencer in d_cosim |
| Wake-up at the shortest supported setting (stretch) | at most 100 ns | 115 ns | 118 ns (ff_cold) | wake bench, schematic; unmet |
| Gain after wake-up, whole circuit with logic | at least 15 dB | 20.2 dB | 18.6 dB (ss_cold) | wake bench, schematic |
| Supply current powered down, sequencer included | at most 2 uA | | 0.53 uA (ff_hot) | sleep bench, schematic and the kit's cell transistors |
| Least mu, 10 MHz to 10 GHz | above 1 | 1.005 | 1.004 (ss_cold) | stability bench, schematic |
| Core current after a supply ramp and an enable toggle | at least 1 mA | 3.05 mA | 1.95 mA (ss_cold) | startup bench, schematic |
| Gain, NF and start-up under mismatch, 16 samples | as above | 19.9 dB, 1.55 dB, 2.83 mA (worst samples) | | rf and startup benches, schematic |

The rows that have no bench yet (the model's gain, the sequencer's own bench and reset
test, and the sequencer's layout) are open, and stand in `signoff/pending` with every
other part of the specification that is not built yet. The stretch wake-up row is missed
because the closed bypass costs more than 1 dB of gain at most corners, so the wake-up
ends at the release, which comes 77.9 to 114.4 ns after enable at setting 1. The setting
0 is not supported (see the datasheet).

## Setting up and running

The project needs the machine's own tools: ngspice, Icarus Verilog, Yosys, the sky130A
kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

```
make main     # builds the sequencer and the Python environment, then runs the typical rf and wake benches
make test     # Python tests, then signoff run signoff/ophlna.toml, then prints signoff/pending
```

`make plots` redraws the datasheet plots and `make sizing` runs the sizing sweep. The
Python packages are pinned in `requirements.txt` and installed from PyPI into
`build/venv`; every package named in the specification is served there.

## Noise figure and sizing

A plain ngspice `.noise` has no induced gate noise (the kit's nfet_01v8 uses tnoimod = 1),
so it rewards a vanishing gate width. The `ophlna.sizing` module therefore also applies
Shaeffer and Lee's expressions (Low-Noise Amplifiers, section MOS LNA, equations (25) to
(28) and (44) to (47)), with delta/gamma = 2 and |c| = 0.395 as assumptions. The rf bench
prints both figures: `nf_db` from `.noise`, and `nf_estimate_db`, which multiplies the
simulated channel-noise term of M1 by chi of equation (28) at the simulated operating point
(alpha = gm/gd0 from a one-finger probe at VDS = 0, Q_L = 1/(w0 Cgg Rs)).

The estimate is high (5.2 dB at tt) because the kit's device gives alpha = gm/gd0 of 1.1
to 1.9 over the corners: drain-induced barrier lowering raises gm at M1's 0.4 V of VDS above the
conductance at zero VDS, and chi grows with alpha squared. It is printed, not judged.

The sizing sweep (`make sizing`, one finger against current density at 3.3 mA) gives
Q_L = 3.92 from equation (46), hence W = 793 um, and a swept optimum of 478 um, with
noise figures within 0.05 dB of each other (1.57 and 1.52 dB for the device alone). M1
has 140 fingers of 5 um (700 um, Q_L = 4.3 at the simulated Cgg), on the wide side of
that flat optimum because a wider M1 needs a smaller Lg, whose loss dominates the noise.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | in | RF input at the pad; 50 Ohm source, pad and ESD capacitance 0.35 to 0.65 pF |
| rfout | out | tank node; sits at vdd, so it must be AC-coupled (2 pF in every bench) |
| bias_en | in | from ophlna_seq; high starts the bias |
| byp_in | in | from ophlna_seq; high closes the gate-bias bypass |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer's ports are in `doc/datasheet.rst`.

## Files

- `circuit/`: one block a file (cascode, gate_bias, pd_switch, beta_bias, lna_core, ophlna).
- `rtl/ophlna_seq.sv`: the sequencer. `tools/synth_to_spice.py` types its Yosys netlist out
  as kit cells for the sleep bench.
- `benches/`: ngspice decks, one for each group of figures; `python/ophlna/`: the
  measurement and sizing code that their post steps run.
- `signoff/`: the configuration, the locked limits (an unchanged copy) and the open items.
- `doc/`: datasheet, design review, design failures and bench run times.
