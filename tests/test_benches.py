import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bench_run import log_text, run, supply_record
from ophlna import benches
from ophlna.noise import BOLTZMANN, T0

CASES = Path(__file__).parent / "cases"
SOURCE_DENSITY = 4 * BOLTZMANN * T0 * 50.0


# RF

# 100 fingers: gm 50 mS, gate capacitance with overlaps for Q_L = 4, gd0 100 mS (alpha 0.5),
# gd0 at M1's VGS 40 mS; shift 25 uS / 0.5 mS * 0.3 V = 15 mV, so both overdrives are 65 mV;
# the finger's drain noise across 40 kOhm and its own 25 uS reads half its current, which with
# 50 Ohm of transfer and a gain of 10 gives an M1 channel term of 0.1, and gamma = 2 at 290 K.
# The injection: the replica adds 0.1 and the uncorrelated gate noise 0.04 (through 100 Ohm,
# 2 S_id (w0 Cgs)^2/(5 gd0^2) = 0.4 S_id 0.005^2/0.01^2), the correlated run 0.13.
PROBE_OHM = 4e4
PROBE_CURRENT = math.sqrt(SOURCE_DENSITY * 0.1 * 100 / (100 * 50.0 ** 2))
RF_LOG = {"rs_ohm": 50.0, "f0_hz": 1.5e9, "inoise_emf": math.sqrt(SOURCE_DENSITY / 2),
          "gain_emf": 10.0, "m1_fingers": 100.0, "m1_vgs": 0.75, "m1_vds": 0.4,
          "probe_vth": 0.7, "probe_vdsat": 0.1, "probe_gm": 5e-4, "probe_cgg": 3.305165e-15,
          "probe_cgso": 1e-15, "probe_cgdo": 1e-15, "probe_cgbo": 0.0,
          "probe_gds": 2.5e-5, "probe_ohm": PROBE_OHM, "probe_noise": PROBE_CURRENT * PROBE_OHM / 2,
          "temp_c": 16.85, "gds0_at_vgs": 4e-4, "gd0_vgs": 0.78, "gd0_vth": 0.715, "gd0_gds": 1e-3,
          "channel_transfer_ohm": 50.0, "gate_transfer_ohm": 1000.0,
          "inoise_replica": math.sqrt(SOURCE_DENSITY * 0.6),
          "inoise_gate_uncorrelated": math.sqrt(SOURCE_DENSITY * 0.54),
          "inoise_gate": math.sqrt(SOURCE_DENSITY * 0.63),
          "gain_supply_db": 19.0, "tone_load_db": -9.0}


@pytest.fixture(autouse=True)
def supply_tone(tmp_path):
    supply_record(tmp_path)


def test_rf(tmp_path, monkeypatch, capsys):
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys, log_text(RF_LOG))
    assert code == 0
    # F = 1.5 and F_channel = 0.1, equation (15)'s term 2 * 0.1 * 50 * 0.1^2 = 0.1;
    # chi = 1 - 2 * 0.395 * sqrt(0.1) + 0.1 * 17 = 2.450180 at alpha 0.5 and Q_L 4
    assert figures["nf_db"] == pytest.approx(1.7609, abs=1e-4)
    assert figures["m1_channel_factor"] == pytest.approx(0.1, rel=1e-6)
    assert figures["alpha"] == pytest.approx(0.5, rel=1e-5)
    assert figures["alpha_at_vgs"] == pytest.approx(1.25, rel=1e-5)
    assert figures["q_l"] == pytest.approx(4.0, rel=1e-5)
    assert figures["dibl_shift_mv"] == pytest.approx(15.0, rel=1e-5)
    assert figures["m1_overdrive_mv"] == pytest.approx(65.0, rel=1e-5)
    assert figures["m1_gm"] == pytest.approx(0.05, rel=1e-5)
    assert figures["gamma"] == pytest.approx(2.0, rel=1e-5)
    assert figures["m1_cgate"] == pytest.approx(5.305165e-13, rel=1e-6, abs=0)
    assert figures["m1_channel_factor_eq15"] == pytest.approx(0.1, rel=1e-5)
    assert figures["chi"] == pytest.approx(2.450180, abs=1e-5)
    assert figures["nf_estimate_db"] == pytest.approx(10 * math.log10(1.5 + 1.450180 * 0.1), abs=1e-4)
    assert figures["nf_gate_db"] == pytest.approx(10 * math.log10(1.53), abs=1e-4)
    assert figures["nf_gate_uncorrelated_db"] == pytest.approx(10 * math.log10(1.54), abs=1e-4)
    assert figures["tone_vdd_worst_db"] == pytest.approx(2.0, abs=1e-9)
    assert figures["tone_load_worst_db"] == pytest.approx(1.0, abs=1e-9)
    assert figures["tone_rejection_db"] == pytest.approx(28.0, abs=1e-9)


def test_rf_without_the_supply_tone_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "supply_tone.dat").unlink()
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys, log_text(RF_LOG))
    assert code == 1 and not figures


def test_rf_estimate_at_85_c(tmp_path, monkeypatch, capsys):
    # The same drain noise at 358.15 K is gamma = 2 * 290/358.15, and the channel term
    # stays 0.1, so the estimate is the one at 16.85 C.
    values = dict(RF_LOG, temp_c=85.0)
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys, log_text(values))
    assert code == 0
    assert figures["gamma"] == pytest.approx(1.619433, rel=1e-5)
    assert figures["m1_channel_factor"] == pytest.approx(0.1, rel=1e-6)
    assert figures["m1_channel_factor_eq15"] == pytest.approx(0.1, rel=1e-5)
    assert figures["nf_estimate_db"] == pytest.approx(10 * math.log10(1.5 + 1.450180 * 0.1), abs=1e-4)


@pytest.mark.parametrize("edit, reason", [
    ("missing", "not printed: probe_cgg"),
    ("garbled", "probe_gm is not a number"),
    ("alpha_above_one", "alpha"),
    ("overdrive", "overdrive"),
    ("not_saturated", "not saturated"),
    ("channel_too_large", "exceeds"),
    ("no_fingers", "no device"),
])
def test_rf_refuses_the_estimate(tmp_path, monkeypatch, capsys, edit, reason):
    values = dict(RF_LOG)
    if edit == "alpha_above_one":
        values["gd0_gds"] = 4e-4
    elif edit == "overdrive":
        values["gd0_vgs"] = 0.75
    elif edit == "not_saturated":
        values["m1_vds"] = 0.05
    elif edit == "channel_too_large":
        values["probe_noise"] *= 3
    elif edit == "no_fingers":
        values["m1_fingers"] = 0.0
    text = log_text(values)
    if edit == "missing":
        text = text.replace("probe_cgg", "probe_cgd")
    elif edit == "garbled":
        text = text.replace(f"probe_gm = {5e-4!r}", "probe_gm = failed")
    code, figures, out = run("rf", tmp_path, monkeypatch, capsys, text)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(1.7609, abs=1e-4)
    assert "nf_estimate_db" not in figures
    refusal = [line for line in out.splitlines() if line.startswith("no nf_estimate_db: ")]
    assert len(refusal) == 1 and reason in refusal[0]


def test_rf_prints_alpha_that_it_refuses(tmp_path, monkeypatch, capsys):
    values = dict(RF_LOG, gd0_gds=4e-4)
    _, figures, _ = run("rf", tmp_path, monkeypatch, capsys, log_text(values))
    assert figures["alpha"] == pytest.approx(1.25, rel=1e-5)


@pytest.mark.parametrize("edit", ["missing", "failed"])
def test_rf_refuses_a_log_without_the_noise_figure(tmp_path, monkeypatch, capsys, edit):
    text = log_text(RF_LOG)
    if edit == "missing":
        text = text.replace("inoise_emf", "inoise_total")
    else:
        text = text.replace(f"gain_emf = {10.0!r}", "gain_emf = failed")
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys, text)
    assert code == 1 and not figures


def test_missing_run_log(tmp_path, monkeypatch, capsys):
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures


# STABILITY

def test_stability(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "attenuator_6db.s2p", tmp_path / "lna.s2p")
    code, figures, out = run("stability", tmp_path, monkeypatch, capsys, "core_ma = 3.4\n")
    assert code == 0
    # matched 6 dB attenuator: k = (1 + 1/16) / (2/4), Delta = -S12 S21
    assert figures["mu_min"] == pytest.approx(4.0, rel=1e-6)
    assert figures["k_at_mu_min"] == pytest.approx(2.125, rel=1e-6)
    assert figures["k_min"] == pytest.approx(2.125, rel=1e-6)
    assert figures["delta_at_mu_min"] == pytest.approx(0.25, rel=1e-6)
    assert "mu_gain_min" not in figures
    assert "no mu_gain_min" in out


def test_stability_without_current(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "attenuator_6db.s2p", tmp_path / "lna.s2p")
    code, figures, out = run("stability", tmp_path, monkeypatch, capsys, "core_ma = 0.02\n")
    assert code == 0 and not figures
    assert "under 1 mA" in out


def test_stability_without_touchstone(tmp_path, monkeypatch, capsys):
    code, figures, _ = run("stability", tmp_path, monkeypatch, capsys, "core_ma = 3.4\n")
    assert code == 1 and not figures


# TWO-TONE

def write_twotone(folder, level, emf, a3):
    time = np.arange(8001) * 5e-12
    x = emf * (np.cos(2 * math.pi * 1.5e9 * time) + np.cos(2 * math.pi * 1.55e9 * time))
    np.savetxt(folder / f"twotone_{level}.dat", np.column_stack([time, 10 * x + a3(emf) * x ** 3]),
               fmt="%.8e", header="time vout", comments="")


TWOTONE_LOG = {"pin_a_dbm": 10 * math.log10(0.01 ** 2 / 400 / 1e-3),
               "pin_b_dbm": 10 * math.log10(0.02 ** 2 / 400 / 1e-3),
               "f1_hz": 1.5e9, "f2_hz": 1.55e9, "im3_floor_v": 1e-6}


def test_twotone(tmp_path, monkeypatch, capsys):
    for level, emf in (("a", 0.01), ("b", 0.02)):
        write_twotone(tmp_path, level, emf, lambda emf: -1000 / 3)
    code, figures, _ = run("twotone", tmp_path, monkeypatch, capsys, log_text(TWOTONE_LOG))
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert "fund_slope" in figures


def test_twotone_with_a_slope_of_two(tmp_path, monkeypatch, capsys):
    # a3 falling as 1/A gives IM3 lines that grow as A^2
    for level, emf in (("a", 0.01), ("b", 0.02)):
        write_twotone(tmp_path, level, emf, lambda emf: -1000 / 3 * 0.01 / emf)
    code, figures, out = run("twotone", tmp_path, monkeypatch, capsys, log_text(TWOTONE_LOG))
    assert code == 0
    assert "iip3_dbm" not in figures
    assert figures["im3_slope"] == pytest.approx(2.0, abs=0.01)
    assert "no iip3_dbm" in out


def test_twotone_missing_record(tmp_path, monkeypatch, capsys):
    write_twotone(tmp_path, "a", 0.01, lambda emf: -1000 / 3)
    code, figures, _ = run("twotone", tmp_path, monkeypatch, capsys, log_text(TWOTONE_LOG))
    assert code == 1 and not figures


# SIZING

def test_sizing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    lines = []
    for density in np.geomspace(0.5, 100.0, 801):
        gm = 2e-5 * math.sqrt(density)
        volts = math.sqrt(4 * BOLTZMANN * 300.15 * 5 * gm)
        lines += [f"m1_sweep {density:.8e} {gm:.8e} 1e-15 {gm:.8e} 0 0.05 0.05", f"m1_drain_noise = {volts:.10e}"]
    log = "\n".join(lines) + "\nf0_hz = 1.5e9\ndrain_ma = 3.3\n"
    code, figures, _ = run("sizing", tmp_path, monkeypatch, capsys, log)
    assert code == 0
    assert figures["ql_optimum"] == pytest.approx(2.59860, abs=1e-5)
    assert figures["width_ql_um"] == pytest.approx(816.6, abs=0.5)
    assert figures["width_optimum_um"] == pytest.approx(816.6, rel=0.01)
    assert figures["ql_at_optimum"] == pytest.approx(2.59860, rel=0.01)
    assert figures["nf_optimum_db"] <= figures["nf_at_ql_db"] + 1e-6
    assert figures["alpha_at_optimum"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("temperature", [None, "hot"])
def test_sizing_without_the_corner_temperature(tmp_path, monkeypatch, capsys, temperature):
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    log = sweep_lines(1.0) + "f0_hz = 1.5e9\ndrain_ma = 3.3\n"
    code, figures, _ = run("sizing", tmp_path, monkeypatch, capsys, log)
    assert code == 1 and not figures


def test_unknown_bench(capsys):
    assert benches.main(["noise"]) == 2


# SIZING SWEEP

def sweep_lines(gamma, gd0=2e-5, gds=1e-6, temperature=300.15, gd0_overdrive=0.05):
    """Three sweep rows whose drain noise stands for a known gamma."""
    lines = []
    for density in (1.0, 4.0, 9.0):
        drain_noise = 4 * BOLTZMANN * temperature * 5 * gd0 * gamma
        volts = math.sqrt(drain_noise) / (1 + 5 * gds)
        lines += [f"m1_sweep {density} 1e-5 7e-16 {gd0} {gds} 0.05 {gd0_overdrive}",
                  f"m1_drain_noise = {volts:.10e}"]
    return "\n".join(lines) + "\n"


def test_sweep_table_gives_known_gamma():
    table = benches.sweep_table(sweep_lines(1.3), 300.15)
    assert table["gamma"] == pytest.approx([1.3, 1.3, 1.3], rel=1e-6)
    assert list(table["density_ua_um"]) == [1.0, 4.0, 9.0]


def test_sweep_table_takes_the_temperature():
    table = benches.sweep_table(sweep_lines(1.0, temperature=300.15), 600.3)
    assert table["gamma"] == pytest.approx([0.5, 0.5, 0.5], rel=1e-6)


def test_sweep_table_refuses_a_missing_noise_line():
    text = sweep_lines(1.0).replace("m1_drain_noise", "m1_other", 1)
    with pytest.raises(ValueError):
        benches.sweep_table(text, 300.15)


def test_sweep_table_refuses_a_garbled_row():
    with pytest.raises(ValueError):
        benches.sweep_table(sweep_lines(1.0).replace("m1_sweep 4.0", "m1_sweep four", 1), 300.15)


def test_sweep_table_refuses_a_gd0_twin_at_another_overdrive():
    with pytest.raises(ValueError, match="overdrive"):
        benches.sweep_table(sweep_lines(1.0, gd0_overdrive=0.03), 300.15)


def test_sweep_table_refuses_too_few_rows():
    with pytest.raises(ValueError):
        benches.sweep_table("\n".join(sweep_lines(1.0).splitlines()[:2]), 300.15)
