Design failures
===============

Each failure met while building ophlna, with its cause and fix. Figures name the run that
showed them.

Replica stack out of headroom at ss_cold
----------------------------------------

The plan stacked a diode-connected MBc on a diode-connected MB, so that vcas = VGS(MB) +
VGS(MBc). An operating point of that stack alone (165 uA, six 5 um fingers each, plain
ngspice at ss, -40 C) put vcas at 1.69 V, above the 1.62 V supply, before the current
source that feeds it had any headroom. With an lvt MBc it was still 1.58 V.

Cause: two gate-source voltages at the cold slow corner, one of them raised by body effect.

Fix: the stack is now a resistor-biased high-swing mirror. Iref enters the cascode gate
node through Rc (about 2.7 kOhm of res_high_po), so vcas = vb + Iref Rc and MB's gate
sits at vb. MB and M1 both run near 0.36 to 0.40 V of VDS, which keeps the intent of the
replica (the same drain voltage for MB and M1), and the stack top is near 1.2 V at
ss_cold. The rf bench prints mirror_ratio at every corner (0.97 at tt, schematic).

IM3 slope of 2 in the two-tone bench
------------------------------------

The first twotone record started 6 ns after the tones and gave im3_slope = 1.98 at tt
(schematic, `signoff sim ... twotone --corner tt`), so no IIP3 was printed.

Cause: second-order rectification moves the DC level on M1's gate, which settles through
Rbig and Cblk with a time constant near 116 ns. The drifting gain leaked into the IM3
bins.

Fix: the record now starts at 86 ns. Records from 86 ns and from 286 ns gave the same
IM3 lines within 0.3%, with a slope of 3.0.

mu at 1.00001 with the second port behind the coupling capacitor
----------------------------------------------------------------

With port 2 placed behind the mixer's 2 pF coupling capacitor, mu_min was 1.000009 at
10 MHz (tt, schematic).

Cause: at 10 MHz that two-port is a lossless series capacitor at each port, and mu tends
to 1 from above for any circuit. The figure said nothing about the amplifier and could
fall below 1 on rounding alone.

Fix: the stability two-port is the die itself, from the pad to rfout, with an ideal 1 uF
DC block standing for the bias tee at port 2. mu_min is then set near 10 GHz, where the
pad and Ct make both ports reactive.

Wake-up of 289 ns at ss_cold through a bypass switch that did not conduct
-------------------------------------------------------------------------

The first wake run at every corner (``signoff sim signoff/ophlna.toml wake``, schematic)
read wakeup_ns = 289 ns at ss_cold, over the 250 ns limit, with settle_margin_ns =
-325 ns. At 160 ns after enable, vb was settled at 0.783 V while g1 lagged at 0.734 V,
and after the release g1 crept up through Rbig for another 500 ns.

Cause: the bypass transmission gate was a 2 um nfet_01v8 and a 4 um pfet_01v8. With the
gate near 0.78 V at ss_cold and 1.62 V of drive, the nfet had 0.84 V of VGS against a
threshold near 0.85 V with body effect, and the pfet was off. An operating point at ss,
-40 C gave 41 kOhm for the nfet.

Fix: the switch is now nfet_01v8_lvt (8 um) and pfet_01v8_lvt (16 um at L = 0.35 um),
about 1 kOhm at ss_cold.

Stack settling too slow for hold setting 1 at ss_cold
-----------------------------------------------------

With the switch mended and a mirror ratio of 20 (Iref 165 uA at tt, 105 uA at ss_cold),
vcas at ss_cold still moved by more than 5 mV until about 78 ns after enable, the
earliest release of setting 1, so DR3's 15 ns margin was not there.

Cause: Iref alone charges the cascode decoupling (1.8 pF to about 1.1 V), the blocking
capacitor and Cgs (about 3 pF to 0.78 V) at ss_cold.

Fix: the mirror ratio is 14 (MB 10 fingers, MBc 5, M2 70), with Iref about 223 uA at tt,
inside the 0.3 mA bias budget with the cell's own 62 uA. settle_margin_ns is now 21.8 ns
at ss_cold and 23.8 ns at ss_hot.

Four Icarus co-simulations in one ngspice run
---------------------------------------------

The wake bench first held four copies of the sequencer wrapper, each with its own d_cosim
instance. ngspice printed "This VVP simulation has already run and can not be reused" for
the second instance, and the bench gave no figure.

Cause: Icarus's libvvp holds one simulation in each process.

Fix: one d_cosim instance runs ``benches/seq_quad.sv``, which holds four ophlna_seq
instances side by side.

IM3 lines under the solver's error
----------------------------------

At reltol 1e-5 and -35 dBm per tone the IM3 line was 30 uV against a floor of 4.5 uV,
and the bench refused it. At reltol 1e-6 a level sweep showed IM3 lines under about
30 uV scattering by several dB from one level to the next, with slopes from 2.7 to 3.6.

Cause: IIP3 is near +1 dBm, so at -35 dBm the IM3 lines are as small as the numerical
error, which is set by the supply node's 1.8 V rather than by the load's swing.

Fix: the bench runs at reltol 1e-6, takes its floor from the supply node, and measures at
-32 and -26 dBm, where the IM3 lines are 45 to 590 uV.

Stretch wake-up row missed
--------------------------

wakeup_shortest_ns is 115 to 118 ns at tt, ss_hot and the fast corners against the
100 ns stretch row (``signoff run``, schematic). While the bypass is closed the gate
sees vb through the switch, and the gain is 2.4 dB short of final at tt, so the envelope
enters the 1 dB band only at the release, which comes 77.9 to 114.4 ns after enable at
setting 1.

Attempt 1: 1.6 kOhm of res_high_po in series with the switch, to load the gate less
while it charges. The wake bench at tt, ss_cold and ff_cold gave the same wake-up
figures within 2 ns, so the change was taken out. The input resonance puts the gate near
900 Ohm, so the switch path would have to be near 8 kOhm to cost under 1 dB, and the gate
would then settle in about 120 ns.

The row stays printed as missed. Meeting it needs setting 0, which needs the stack to
settle within about 23 ns at ss_cold, against 56 ns now.
