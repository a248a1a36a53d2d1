import math

import numpy as np
import pytest

from ophlna import model

CORE = """\
* an extracted core in the form that Magic writes
.subckt lna_core gin s1 out iref vcas bias_en byp_in pd pd_b vdd vss
X0 out vcas xcascode_d1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 xcascode_d1 vcas out vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 xcascode_d1 xcascode_d1 xcascode_d1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=213.5
+ ps=1.3854k w=5 l=0.15
X6 s1 g1 xcascode_d1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X7 xcascode_d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 s1 g1 xcascode_d1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X13 vb iref vss sky130_fd_pr__res_high_po_0p69 l=3.2
X153 xgate_bias_sw byp g1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X176 vb xgate_bias_sw vss sky130_fd_pr__res_high_po_0p69 l=2.4
X200 g1 gin sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X222 g1 vb vss sky130_fd_pr__res_high_po_0p35 l=36
X253 vcas iref vss sky130_fd_pr__res_high_po_0p69 l=2.4
Cw0 g1 xcascode_d1 2e-15
Cw1 g1 vss 3e-15
Cw2 vss g1 1e-15
Cw3 s1 xcascode_d1 4e-15
Cw4 bias_en byp 5e-17
.ends
"""


def structure(text=CORE):
    return model.core_structure(model.subckt_lines(text, "lna_core"))


# NETLIST OF THE DRAWN CORE

def test_fingers_counted_by_gate_and_channel():
    fingers, _, _, devices = structure()
    assert fingers == {"m1": 3, "m2": 2}
    assert len(devices["cblk"]) == 1 and len(devices["rvcas"]) == 2
    assert len(devices["switch"]) == 1


def test_junctions_summed_over_the_net_with_continuation_lines():
    _, junctions, _, _ = structure()
    area, perimeter, count = junctions["d1"]
    assert area == pytest.approx(0.825 * 6 + 213.5)
    assert perimeter == pytest.approx(5.33 * 6 + 1385.4)
    assert count == 7


def test_wiring_goes_to_the_model_parameter_of_its_nets():
    _, _, wiring, _ = structure()
    parameters = model.wiring_parameters(wiring)
    assert parameters["cgd1"] == pytest.approx(2e-15)
    assert parameters["cg1"] == pytest.approx(4e-15)
    assert parameters["c_s1_d1"] == pytest.approx(4e-15)
    assert "cgs1" not in parameters


def test_schematic_core_is_refused():
    text = CORE.replace("X0 out vcas", "xcascode g1 s1 out vcas vss cascode\nX0 out vcas")
    with pytest.raises(ValueError, match="schematic"):
        structure(text)


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="capacitor"):
        structure(CORE.replace("Cw1 g1 vss 3e-15", "Cw1 g1 vss 3e-15x"))


def test_missing_device_fails():
    with pytest.raises(ValueError, match="rbig"):
        structure(CORE.replace("X222 g1 vb vss sky130_fd_pr__res_high_po_0p35 l=36\n", ""))


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="lna_core"):
        model.subckt_lines(CORE.replace(".ends", ""), "lna_core")


def test_device_line_renamed_for_a_block():
    line = "X222 g1 vb vss sky130_fd_pr__res_high_po_0p35 l=36"
    assert model.renamed(line, ["a", "0", "0"], "B") == "XB222 a 0 0 sky130_fd_pr__res_high_po_0p35 l=36"


def test_spice_numbers():
    assert model.spice_number("14.8n") == pytest.approx(14.8e-9)
    assert model.spice_number("1.3854k") == pytest.approx(1385.4)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        model.spice_number("14.8nH")


def test_top_netlist_values():
    top = "Llg rfin nlg 14.8n\nXCt rfout vdd sky130_fd_pr__cap_mim_m3_1 W=31 L=31 mult=1 m=1\n"
    assert model.circuit_value(top, "Llg") == pytest.approx(14.8e-9)
    assert model.circuit_value(top, "XCt") == (31.0, 31.0)
    with pytest.raises(ValueError, match="Rlg"):
        model.circuit_value(top, "Rlg")


TOP = """\
Lld vdd nld 4.5n
XCt nct vdd sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 mult=1 m=1
Rct rfout nct sky130_fd_pr__res_generic_m4
+ w=2 l=24
"""


def test_kit_device_line_with_its_continuation():
    line = model.kit_device(TOP, "Rct")
    assert line == "Rct rfout nct sky130_fd_pr__res_generic_m4 w=2 l=24"
    assert model.renamed(line, ["rct_a", "0"], "B") == "RBct rct_a 0 sky130_fd_pr__res_generic_m4 w=2 l=24"
    cascode = "XCvcas vcas vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 mult=1 m=1\n"
    assert model.renamed(model.kit_device(cascode, "XCvcas"), ["cv_a", "0"], "B") == \
        "XBCvcas cv_a 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 mult=1 m=1"


@pytest.mark.parametrize("text, element", [
    (TOP, "Rct2"),
    (TOP, "Lld"),
    (TOP.replace("Rct rfout nct", "Rct rfout"), "Rct"),
    (TOP + "Rct a b sky130_fd_pr__res_generic_m4 w=2 l=24\n", "Rct"),
])
def test_kit_device_missing_twice_or_garbled_fails(text, element):
    with pytest.raises(ValueError, match=element):
        model.kit_device(text, element)


# MEASUREMENTS

def test_drain_polynomial_known_answer():
    vgs0 = 0.73
    vgs = np.arange(vgs0 - 0.12, vgs0 + 0.12, 0.005)
    x = vgs - vgs0
    current = 3e-3 + 0.052 * x + 0.36 * x**2 - 1.1 * x**3 + 0.4 * x**4
    gm, a2, a3 = model.drain_polynomial(vgs, current, vgs0)
    assert gm == pytest.approx(0.052, rel=1e-3)
    assert a2 == pytest.approx(0.36, rel=1e-3)
    assert a3 == pytest.approx(-1.1, rel=1e-3)


def test_drain_polynomial_needs_the_whole_span():
    vgs = np.arange(0.6, 0.75, 0.005)
    with pytest.raises(ValueError, match="cover"):
        model.drain_polynomial(vgs, vgs**2, 0.73)


def test_drain_polynomial_refuses_nan():
    vgs = np.arange(0.5, 0.9, 0.005)
    current = vgs**2
    current[10] = math.nan
    with pytest.raises(ValueError, match="finite"):
        model.drain_polynomial(vgs, current, 0.7)


@pytest.mark.parametrize("final, start_level", [(0.73, 0.0), (0.1, 0.83)])
def test_settling_of_a_known_exponential_either_way(final, start_level):
    time = np.arange(0, 300e-9, 0.1e-9)
    start, tau = 5e-9, 8e-9
    voltage = np.where(time < start, start_level,
                       final + (start_level - final) * np.exp(-(time - start) / tau))
    settled, fitted, swing = model.settling(time, voltage, start)
    assert settled == pytest.approx(tau * math.log(abs(final - start_level) / 5e-3), abs=0.2e-9)
    assert fitted == pytest.approx(tau, rel=0.03)
    assert swing == pytest.approx(abs(final - start_level))


def test_settling_refuses_an_unsettled_record():
    time = np.arange(0, 30e-9, 0.1e-9)
    voltage = 0.73 * (1 - np.exp(-time / 20e-9)) + 0.01 * np.sin(time / 1e-9)
    with pytest.raises(ValueError, match="settled|band"):
        model.settling(time, voltage, 0.0)


def test_settling_refuses_a_flat_record():
    time = np.arange(0, 30e-9, 0.1e-9)
    with pytest.raises(ValueError, match="band"):
        model.settling(time, np.full_like(time, 0.7), 0.0)


def exponential(time, start, tau, final=0.7):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


@pytest.mark.parametrize("g1_tau, vb_tau, last", [(13e-9, 6e-9, "g1"), (6e-9, 13e-9, "vb")])
def test_bias_settling_takes_the_later_node_either_way(g1_tau, vb_tau, last):
    time = np.arange(0, 300e-9, 0.1e-9)
    nodes = {"g1": exponential(time, 5e-9, g1_tau), "vb": exponential(time, 5e-9, vb_tau)}
    results, found = model.bias_settling(time, nodes, 5e-9)
    assert found == last
    assert results[last][0] == pytest.approx(13e-9 * math.log(0.7 / 5e-3), abs=0.2e-9)


def test_bias_settling_without_nodes_fails():
    with pytest.raises(ValueError):
        model.bias_settling(np.arange(0, 1e-7, 1e-9), {}, 0.0)


def test_earliest_release_of_each_setting():
    assert model.earliest_release(0) == pytest.approx(38.4615e-9)
    assert model.earliest_release(1) == pytest.approx(76.923e-9)
    assert model.earliest_release(3) == pytest.approx(153.846e-9)
    with pytest.raises(ValueError):
        model.earliest_release(4)


def test_state_error_known_answer():
    time = np.arange(0, 120e-9, 0.1e-9)
    state = exponential(time, 5e-9, 13.4e-9, final=1.0)
    # 0.7 V exp(-76.9 / 13.4) at setting 1, and exp(-38.5 / 13.4) at setting 0
    assert model.state_error(time, state, 5e-9 + 76.923e-9, 0.7) == pytest.approx(2.25e-3, rel=0.02)
    assert model.state_error(time, state, 5e-9 + 38.4615e-9, 0.7) == pytest.approx(39.6e-3, rel=0.02)


@pytest.mark.parametrize("moment, state", [
    (130e-9, None),
    (50e-9, "nan"),
    (50e-9, "over"),
])
def test_state_error_refuses_a_bad_record(moment, state):
    time = np.arange(0, 120e-9, 0.1e-9)
    values = exponential(time, 5e-9, 13.4e-9, final=1.0)
    if state == "nan":
        values[100] = math.nan
    if state == "over":
        values = 2 * values
    with pytest.raises(ValueError):
        model.state_error(time, values, moment, 0.7)


# Settle margins in seconds and model errors in volts, as at ss_cold.
SS_COLD_MARGINS = {0: -29e-9, 1: 9e-9}
SS_COLD_ERRORS = {0: 40e-3, 1: 2.3e-3}
START = 5e-9                    # enable, in the record's time


def release_check(g1_tau, vb_tau, state_tau):
    """settle_failures() on exponential records of g1 and vb and of the model's bias state."""
    time = np.arange(0, 600e-9, 0.1e-9)
    nodes = {"g1": exponential(time, START, g1_tau), "vb": exponential(time, START, vb_tau, final=0.45)}
    results, last = model.bias_settling(time, nodes, START)
    state = exponential(time, START, state_tau, final=1.0)
    margins, errors = model.release_figures(results[last][0], results[last][2], time, state, START)
    return model.settle_failures(margins, errors), margins, errors


def test_settle_check_ignores_setting_0():
    assert model.settle_failures(SS_COLD_MARGINS, SS_COLD_ERRORS) == []
    assert model.settle_failures({0: 1e-9, 1: 40e-9}, {0: 1e-4, 1: 1e-4}) == []
    assert model.settle_failures({1: 9e-9}, {1: 2.3e-3}) == []


@pytest.mark.parametrize("margin, error", [(-1e-9, 2.3e-3), (9e-9, 5.5e-3)])
def test_settle_check_fails_an_unsettled_setting_1(margin, error):
    failures = model.settle_failures({0: -29e-9, 1: margin}, {0: 40e-3, 1: error})
    assert len(failures) == 1 and "setting 1" in failures[0]


# g1 to 0.7 V and vb to 0.45 V, the later of them settling at tau ln(0.7 V/5 mV) after enable:
# 64.2 ns for 13 ns, 12.7 ns before setting 1's earliest release at 76.9 ns, and 79.1 ns for
# 16 ns, after it. The model's error at that release is the later node's swing times
# exp(-76.9 ns/tau).
LATE_VB = math.log(140) / math.log(90)


@pytest.mark.parametrize("g1_tau, vb_tau", [(16e-9, 6e-9), (6e-9, 16e-9 * LATE_VB)])
def test_settle_check_fails_a_record_settled_after_the_release(g1_tau, vb_tau):
    failures, margins, errors = release_check(g1_tau, vb_tau, 13e-9)
    assert margins[1] == pytest.approx(76.923e-9 - 16e-9 * math.log(140), abs=0.2e-9)
    assert errors[1] < 5e-3
    assert len(failures) == 1 and "g1 and vb settle 2." in failures[0]


@pytest.mark.parametrize("g1_tau, vb_tau, swing", [(13e-9, 6e-9, 0.7), (6e-9, 13e-9 * LATE_VB, 0.45)])
def test_settle_check_passes_a_record_settled_before_the_release(g1_tau, vb_tau, swing):
    failures, margins, errors = release_check(g1_tau, vb_tau, 13e-9)
    assert margins[1] == pytest.approx(76.923e-9 - 13e-9 * math.log(140), abs=0.2e-9)
    assert errors[1] == pytest.approx(swing * math.exp(-76.923 / 13), rel=0.02)
    # setting 0 releases at 38.5 ns, before either node settles, and is not judged
    assert margins[0] < 0 and errors[0] > 5e-3
    assert failures == []


def test_settle_check_fails_a_model_settled_after_the_release():
    # 0.7 V exp(-76.9/16) = 5.72 mV
    failures, margins, errors = release_check(13e-9, 6e-9, 16e-9)
    assert margins[1] > 0
    assert errors[1] == pytest.approx(5.72e-3, rel=0.02)
    assert len(failures) == 1 and "model's bias is 5.7" in failures[0]


@pytest.mark.parametrize("margins, errors", [
    ({0: -29e-9}, {0: 40e-3, 1: 2.3e-3}),
    ({0: -29e-9, 1: 9e-9}, {0: 40e-3}),
    ({}, {}),
    ({1: math.nan}, {1: 2.3e-3}),
    ({1: 9e-9}, {1: math.inf}),
])
def test_settle_check_without_its_figures_fails(margins, errors):
    with pytest.raises(ValueError, match="setting 1"):
        model.settle_failures(margins, errors)


# PARAMETERS FROM THE BLOCKS

PASSIVES = """\
Llg rfin nlg 14.8n
Rlg nlg nrg 4.65
Rrg nrg gin 2.3
Lls s1 nls 1.05n
Rls nls vss 1.24
Lld vdd nld 4.5n
Rld nld rfout 5.3
Cw_gin gin vss 30f
Cw_s1 s1 vss 20f
Cw_rfout rfout vss 30f
"""


def fitted(**changes):
    blocks = {name: 1e-15 for name in model.BLOCK_FIGURES}
    blocks.update({"g1": 0.73, "s1": 0.0, "m1_fingers": 140, "m2_fingers": 70,
                   "m1_cgg": 4e-15, "m2_cgg": 4e-15, "m1_cdd": 3e-15, "m2_cdd": 3e-15,
                   "m1_css": 3e-15, "m2_css": 3e-15, "rbig_ohm": 60e3,
                   "ct_f": 2.05e-12, "rct_ohm": 0.56, "cdec_f": 1.83e-12, "cvcas_mim_f": 0.035e-12})
    blocks.update(changes)
    vgs = np.arange(0.58, 0.88, 0.005)
    sweep = {"vgs": vgs, "drain": 3e-3 + 0.05 * (vgs - 0.73)}
    return model.parameters(blocks, {}, sweep, (40e-9, 8e-9, 0.7), PASSIVES)


def test_tank_and_vcas_decoupling_from_the_blocks():
    values = fitted()
    assert values["ct"] == pytest.approx(2.05e-12)
    assert values["rct"] == pytest.approx(0.56)
    assert values["cdec"] == pytest.approx(1.865e-12)
    assert values["gm1"] == pytest.approx(140 * 0.05)


@pytest.mark.parametrize("resistance", [0.0, -0.56])
def test_tank_resistor_that_is_not_positive_fails(resistance):
    with pytest.raises(ValueError, match="rct"):
        fitted(rct_ohm=resistance)


@pytest.mark.parametrize("model_db, transistors_db", [(19.9, 19.4), (19.4, 19.9)])
def test_gain_error_either_order(model_db, transistors_db):
    assert model.gain_error_db(model_db, transistors_db) == pytest.approx(0.5)


# DECKS AND COMMAND

def test_twotone_deck_takes_its_device_under_test():
    deck = model.twotone_deck("Ndut rfin rfout en byp vdd 0 lna", "* extra line")
    assert "Xdut" not in deck and "Ndut rfin rfout en byp vdd 0 lna" in deck
    assert ".include" not in deck
    assert deck.splitlines()[1] == "* extra line"


def test_model_card_carries_every_value():
    card = model.model_card({"gm1": 0.0518, "ls": 1.05e-9, "cblk": 2.64e-12})
    assert card.startswith(".model lna ophlna_lna")
    assert "cblk=2.64e-12" in card and "gm1=0.0518" in card and "ls=1.05e-09" in card


def test_bench_without_its_environment_prints_nothing(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


# LONG RECORDS

def test_tone_volts_for_a_known_power():
    # 0 dBm available from 50 Ohm is 1 mW, that is 0.632 V peak of EMF
    assert model.tone_volts(0) == pytest.approx(0.6325, rel=1e-3)
    assert model.tone_volts(-20) == pytest.approx(0.06325, rel=1e-3)


def test_line_amplitude_of_two_known_lines():
    time = np.arange(0, 10e-9 + 2.5e-12, 5e-12)
    voltage = 0.3 * np.sin(2 * np.pi * 1.5e9 * time) + 0.02 * np.cos(2 * np.pi * 1.8e9 * time)
    assert model.line_amplitude(time, voltage, 1.5e9) == pytest.approx(0.3, rel=1e-6)
    assert model.line_amplitude(time, voltage, 1.8e9) == pytest.approx(0.02, rel=1e-6)
    with pytest.raises(ValueError, match="coherent"):
        model.line_amplitude(time, voltage, 1.55e9)


def test_swing_about_the_mean():
    time = np.linspace(0, 1, 1001)
    assert model.swing(0.7 + 0.05 * np.sin(2 * np.pi * 5 * time)) == pytest.approx(0.05, rel=1e-3)


def test_valid_up_to_takes_the_last_level_inside_the_span():
    levels = np.array([-30.0, -20.0, -10.0])
    assert model.valid_up_to(levels, np.array([0.02, 0.09, 0.2])) == -20.0
    with pytest.raises(ValueError):
        model.valid_up_to(levels, np.array([0.2, 0.3, 0.4]))


def test_first_clean_level_skips_the_floor_and_a_wrong_slope():
    levels = np.array([-40.0, -38.0, -36.0, -34.0, -32.0])
    im3 = np.array([-112.0, -110.0, -92.0, -86.0, -80.0])
    peaks = np.full(5, 0.02)
    # -40 is under the floor, -38 rises at 9 dB/dB, -36 is the first clean level
    assert model.first_clean_level(levels, im3, peaks, 1.8e-6) == 2
    with pytest.raises(ValueError):
        model.first_clean_level(levels, im3 - 40, peaks, 1.8e-6)
