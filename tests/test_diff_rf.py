import math
import re

import pytest

from bench_run import log_text, supply_record
from ophlna import diff, diff_rf
from ophlna.noise import BOLTZMANN, T0
from test_benches import RF_LOG, SOURCE_DENSITY
from test_windings import GRID, resonance, winding

# AVAILABLE LOSS


def test_series_resistor_halves_the_available_power():
    # 1 V behind 50 Ohm, then 50 Ohm in series: Voc 1 V, Rout 100 Ohm, loss 2
    assert diff_rf.available_loss(1.0, 100.0, 50.0) == pytest.approx(2.0, rel=1e-12)


def test_lossless_transformer_has_no_loss():
    # an ideal 1:2 transformer: Voc 2 V, Rout 200 Ohm
    assert diff_rf.available_loss(2.0, 200.0, 50.0) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("voc, rout", [(0.0, 100.0), (1.0, -100.0), (1.0, 0.0), (3.0, 100.0)])
def test_loss_refuses_an_impossible_network(voc, rout):
    with pytest.raises(ValueError):
        diff_rf.available_loss(voc, rout, 50.0)


def test_passive_noise_factor_at_the_chip_temperature():
    assert diff_rf.passive_noise_factor(2.0, T0) == pytest.approx(2.0)
    assert diff_rf.passive_noise_factor(2.0, 358.15) == pytest.approx(1 + 358.15 / 290)


def test_cascade_of_a_loss_and_the_halves():
    # loss 2 at 290 K, then halves with F = 1.5: 2 + 2 * 0.5 = 3
    assert diff_rf.cascade_db(2.0, T0, 1.5) == pytest.approx(10 * math.log10(3.0))


# BENCH

# The single-ended rf test's M1 and injection with two devices: the replica adds twice the
# channel term and the uncorrelated gate noise twice its 0.04.
DIFF_LOG = dict(RF_LOG, rs_half_ohm=100.0, inoise_half=math.sqrt(4 * BOLTZMANN * T0 * 100 * 0.25),
                side_a_ma=1.9, side_b_ma=1.8, balun_voc=1.0, balun_rout=100.0, vout_dm=3.0, vgate_dm=1.5,
                vout_cm=0.03, vgate_cm=0.15, vgate_cm_dm=0.0075, ct_out=0.1, ct_side_a_ma=1.7, ct_side_b_ma=1.95,
                inoise_replica=math.sqrt(SOURCE_DENSITY * 0.7),
                inoise_gate_uncorrelated=math.sqrt(SOURCE_DENSITY * 0.58),
                inoise_gate=math.sqrt(SOURCE_DENSITY * 0.76), windings_mutual_h=0.0, windings_between_f=0.0)

# WINDINGS ALONE
# a 3 nH primary and a 10 nH secondary, each with its own Q and capacitance
PRIMARY = {"inductance": 3e-9, "resistance": 4.0, "capacitance": 30e-15}
SECONDARY = {"inductance": 10e-9, "resistance": 9.0, "capacitance": 150e-15}


def windings_table(primary=PRIMARY, secondary=SECONDARY):
    rows = ["frequency primary_re primary_im secondary_re secondary_im"]
    for f, first, second in zip(GRID, winding(GRID, **primary), winding(GRID, **secondary)):
        rows.append(f"{f:.10e} {first.real:.10e} {first.imag:.10e} {second.real:.10e} {second.imag:.10e}")
    return "\n".join(rows) + "\n"


def run(tmp_path, monkeypatch, capsys, values, table=None, celsius="85"):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", celsius)
    (tmp_path / "run.log").write_text(log_text(values))
    supply_record(tmp_path, vdd_peak=1.5, load_peak=-3.0)
    if table is None:
        table = windings_table()
    if table:
        (tmp_path / "windings.dat").write_text(table)
    code = diff.main(["rf"])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


def test_rf(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, DIFF_LOG)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-4)
    assert figures["nf_half_db"] == pytest.approx(10 * math.log10(1.25), abs=1e-4)
    assert figures["balun_cost_db"] == pytest.approx(10 * math.log10(1.5 / 1.25), abs=1e-4)
    assert figures["balun_loss_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-4)
    # loss 2 at 85 C, then halves with F = 1.25: 1 + 358.15/290 + 0.25 * 2 = 2.735
    assert figures["nf_cascade_db"] == pytest.approx(4.36957, abs=1e-4)
    assert figures["nf_cascade_db"] == pytest.approx(10 * math.log10(1 + (2 - 1) * 358.15 / 290 + (1.25 - 1) * 2),
                                                     abs=1e-4)
    # outputs 40 dB apart, gates 20 dB apart
    assert figures["cmrr_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["balun_conversion_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-4)
    assert figures["ct_transfer_db"] == pytest.approx(-20.0, abs=1e-4)
    assert figures["ct_rejection_db"] == pytest.approx(40.0, abs=1e-4)
    assert figures["replica_channel_factor"] == pytest.approx(0.2, rel=1e-6)
    # main 0.5, correlated 0.76 less replica 0.7
    assert figures["nf_gate_db"] == pytest.approx(10 * math.log10(1.56), abs=1e-4)
    assert figures["tone_vdd_worst_db"] == pytest.approx(1.5, abs=1e-9)
    assert figures["tone_load_worst_db"] == pytest.approx(-3.0, abs=1e-9)
    assert figures["tone_rejection_db"] == pytest.approx(28.0, abs=1e-9)


def test_rf_with_one_device_injection_is_refused(tmp_path, monkeypatch, capsys):
    values = dict(DIFF_LOG, inoise_replica=math.sqrt(SOURCE_DENSITY * 0.6))
    code, figures = run(tmp_path, monkeypatch, capsys, values)
    assert code == 0 and "nf_gate_db" not in figures and "nf_db" in figures


def test_cascade_follows_the_corner_temperature(tmp_path, monkeypatch, capsys):
    code, hot = run(tmp_path, monkeypatch, capsys, DIFF_LOG)
    code, cold = run(tmp_path, monkeypatch, capsys, DIFF_LOG, celsius="-40")
    # 1 + 233.15/290 + 0.5 = 2.304
    assert cold["nf_cascade_db"] == pytest.approx(10 * math.log10(2.30397), abs=1e-4)
    assert hot["nf_cascade_db"] - cold["nf_cascade_db"] > 0.7


@pytest.mark.parametrize("name", ["side_a_ma", "side_b_ma", "ct_side_a_ma", "ct_side_b_ma"])
def test_rf_with_a_dead_half_fails(tmp_path, monkeypatch, capsys, name):
    code, figures = run(tmp_path, monkeypatch, capsys, dict(DIFF_LOG, **{name: 0.5}))
    assert code == 1 and not figures


def test_rf_without_the_balun_figures_fails(tmp_path, monkeypatch, capsys):
    values = dict(DIFF_LOG)
    del values["balun_rout"]
    code, figures = run(tmp_path, monkeypatch, capsys, values)
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["vout_cm", "vgate_dm", "ct_out"])
def test_rf_with_a_garbled_figure_fails(tmp_path, monkeypatch, capsys, name):
    code, figures = run(tmp_path, monkeypatch, capsys, dict(DIFF_LOG, **{name: "nan%"}))
    assert code == 1 and not figures


# COMMON-MODE REJECTION

def test_rejection_referred_to_the_gates(tmp_path, monkeypatch, capsys):
    # opposite currents give 15 times the gate voltage of equal ones, outputs 42.2 dB apart
    values = dict(DIFF_LOG, vout_dm=3.0, vgate_dm=15.0, vout_cm=3.0 / 10 ** (42.2 / 20), vgate_cm=1.0)
    code, figures = run(tmp_path, monkeypatch, capsys, values)
    assert code == 0
    assert figures["cmrr_db"] == pytest.approx(18.68, abs=0.01)
    assert figures["cmrr_db"] == pytest.approx(42.2 - 20 * math.log10(15), abs=1e-4)


def rejection_log(gain_a, gain_b, conversion, ratio=15.0):
    """The bench's magnitudes for halves whose outputs are gain_a v_sp - gain_b v_sn, gates that
    take the opposite currents at ratio times the voltage of the equal ones, and a balun that
    turns the equal currents' common-mode voltage into conversion times that much difference."""
    sp, sn = ratio / 2, -ratio / 2
    opposite = {"vout_dm": abs(gain_a * sp - gain_b * sn), "vgate_dm": abs(sp - sn)}
    sp, sn = 1 + conversion / 2, 1 - conversion / 2
    equal = {"vout_cm": abs(gain_a * sp - gain_b * sn), "vgate_cm": abs((sp + sn) / 2),
             "vgate_cm_dm": abs(sp - sn)}
    return dict(DIFF_LOG, **opposite, **equal)


def test_balanced_halves_reject_what_the_balun_does_not_convert(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, rejection_log(3.0, 3.0, 0.05j))
    assert code == 0
    assert figures["cmrr_db"] == pytest.approx(-20 * math.log10(0.05), abs=1e-4)
    assert figures["balun_conversion_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-4)


@pytest.mark.parametrize("gain_a, gain_b", [(2.7, 3.0), (3.0, 2.7)])
def test_half_gain_low_lowers_the_rejection(tmp_path, monkeypatch, capsys, gain_a, gain_b):
    code, balanced = run(tmp_path, monkeypatch, capsys, rejection_log(3.0, 3.0, 0.05j))
    code, unequal = run(tmp_path, monkeypatch, capsys, rejection_log(gain_a, gain_b, 0.05j))
    assert code == 0
    # 0.1 of the common-mode voltage beside 0.05 converted: about 7 dB less
    assert unequal["cmrr_db"] < balanced["cmrr_db"] - 6
    assert unequal["balun_conversion_db"] == pytest.approx(balanced["balun_conversion_db"], abs=1e-9)


@pytest.mark.parametrize("name", ["vgate_dm", "vgate_cm", "vgate_cm_dm", "ct_out", "ct_side_b_ma"])
def test_rejection_without_its_figures_fails(tmp_path, monkeypatch, capsys, name):
    values = dict(DIFF_LOG)
    del values[name]
    code, figures = run(tmp_path, monkeypatch, capsys, values)
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["vgate_dm", "vgate_cm", "vout_cm", "ct_out"])
def test_rejection_with_a_zero_fails(tmp_path, monkeypatch, capsys, name):
    code, figures = run(tmp_path, monkeypatch, capsys, dict(DIFF_LOG, **{name: 0.0}))
    assert code == 1 and not figures


# WINDINGS ALONE

def test_winding_figures(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, DIFF_LOG)
    assert code == 0
    for name, winding_values in (("primary", PRIMARY), ("secondary", SECONDARY)):
        inductance = winding_values["inductance"]
        capacitance = winding_values["capacitance"]
        w = 2 * math.pi * 1.5e9
        rise = 1 / (1 - w ** 2 * inductance * capacitance)
        assert figures[f"{name}_nh"] == pytest.approx(inductance * 1e9 * rise, rel=2e-3)
        assert figures[f"{name}_q"] == pytest.approx(w * inductance / winding_values["resistance"] / rise, rel=3e-3)
        assert figures[f"{name}_srf_ghz"] == pytest.approx(resonance(**winding_values) * 1e-9, rel=2e-3)


def test_swapped_windings_read_swapped(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, DIFF_LOG, windings_table(SECONDARY, PRIMARY))
    assert code == 0
    assert figures["primary_nh"] > 9 and figures["secondary_nh"] < 4


@pytest.mark.parametrize("name", ["windings_mutual_h", "windings_between_f"])
def test_windings_left_coupled_fail(tmp_path, monkeypatch, capsys, name):
    code, figures = run(tmp_path, monkeypatch, capsys, dict(DIFF_LOG, **{name: 1e-13}))
    assert code == 1 and not figures


def test_windings_without_their_table_fail(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, DIFF_LOG, table="")
    assert code == 1 and not figures


def test_windings_swept_short_of_their_resonance_fail(tmp_path, monkeypatch, capsys):
    rows = windings_table().splitlines()
    short = [rows[0]] + [row for row in rows[1:] if float(row.split()[0]) < 5e9]
    code, figures = run(tmp_path, monkeypatch, capsys, DIFF_LOG, "\n".join(short) + "\n")
    assert code == 1 and not figures


def test_windings_with_a_garbled_table_fail(tmp_path, monkeypatch, capsys):
    table = windings_table().replace("frequency primary_re", "frequency primary_xx")
    code, figures = run(tmp_path, monkeypatch, capsys, DIFF_LOG, table)
    assert code == 1 and not figures
