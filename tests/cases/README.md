# Test cases

The decks here are written for the tests. Every other file here, the flow tests' cases
aside, is generated from the deck of the same stem by `ngspice -b DECK` in this folder, and
is kept as ngspice wrote it:

| Generated file | Deck |
|---|---|
| attenuator_6db.s2p | attenuator_6db.sp |
| unilateral_amplifier.s2p | unilateral_amplifier.sp |
| rc_tran.dat | rc_tran.sp |
| rc_ac_real.dat, rc_ac_complex.dat | rc_ac.sp |
| measures.log | measures.sp (the log is ngspice's output) |
| supply_divider.dat | supply_divider.sp |

attenuator_3db.sp is run by the tests themselves at three temperatures, so it has no
stored output. gate_noise_ideal.sp, an ideal inductively degenerated stage with the rf
bench's induced gate noise injection, is also run by the tests themselves, at two
temperatures and with its correlations in both orders, and has no stored output either.

The flow tests' cases are written by hand: two small gate netlists (flow_gated.v with only the
clock gate on clk, flow_ungated.v with a flop on clk as well), their constraints
(flow_case.sdc) and one net's parasitics (flow_case.spef).
