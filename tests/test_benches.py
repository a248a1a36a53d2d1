import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ophlna import benches
from ophlna.noise import BOLTZMANN, T0

CASES = Path(__file__).parent / "cases"
SOURCE_DENSITY = 4 * BOLTZMANN * T0 * 50.0


def run(bench, folder, monkeypatch, capsys, log=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if log is not None:
        (folder / "run.log").write_text(log)
    code = benches.main([bench])
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    return code, figures, out


def log_text(values):
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


# RF

RF_LOG = {"rs_ohm": 50.0, "f0_hz": 1.5e9, "inoise_emf": math.sqrt(SOURCE_DENSITY / 2),
          "gain_emf": 10.0, "onoise_m1": 10.0 * math.sqrt(SOURCE_DENSITY * 0.1),
          "m1_gm": 0.05, "m1_gd0": 0.1, "m1_cgs": 5.305165e-13}


def test_rf(tmp_path, monkeypatch, capsys):
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys, log_text(RF_LOG))
    assert code == 0
    # F = 1.5 and F_channel = 0.1; chi = 3.69928 at alpha 0.5 and Q_L 4
    assert figures["nf_db"] == pytest.approx(1.7609, abs=1e-4)
    assert figures["nf_estimate_db"] == pytest.approx(10 * math.log10(1.5 + 2.69928 * 0.1), abs=1e-4)


@pytest.mark.parametrize("edit", ["missing", "failed", "channel_too_large"])
def test_rf_refuses_bad_logs(tmp_path, monkeypatch, capsys, edit):
    values = dict(RF_LOG)
    text = log_text(values)
    if edit == "missing":
        text = text.replace("m1_cgs", "m1_cgd")
    elif edit == "failed":
        text = text.replace(f"gain_emf = {10.0!r}", "gain_emf = failed")
    elif edit == "channel_too_large":
        values["onoise_m1"] *= 3
        text = log_text(values)
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys, text)
    assert code == 1 and not figures


def test_missing_run_log(tmp_path, monkeypatch, capsys):
    code, figures, _ = run("rf", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures


# STABILITY

def test_stability(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "attenuator_6db.s2p", tmp_path / "lna.s2p")
    code, figures, _ = run("stability", tmp_path, monkeypatch, capsys, "core_ma = 3.4\n")
    assert code == 0
    assert figures == {"mu_min": pytest.approx(4.0, rel=1e-6)}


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
        lines += [f"m1_sweep {density:.8e} {gm:.8e} 1e-15 {gm:.8e} 0", f"m1_drain_noise = {volts:.10e}"]
    log = "\n".join(lines) + "\nf0_hz = 1.5e9\ndrain_ma = 3.3\n"
    code, figures, _ = run("sizing", tmp_path, monkeypatch, capsys, log)
    assert code == 0
    assert figures["ql_optimum"] == pytest.approx(3.92456, abs=1e-5)
    assert figures["width_ql_um"] == pytest.approx(540.7, abs=0.5)
    assert figures["width_optimum_um"] == pytest.approx(540.7, rel=0.01)
    assert figures["ql_at_optimum"] == pytest.approx(3.92456, rel=0.01)
    assert figures["nf_optimum_db"] <= figures["nf_at_ql_db"] + 1e-6


# WAKE-UP

F0 = 1.5e9
STEP = 1 / (F0 * 24)
LENGTH = 400e-9
SUPPLY = 1.8
EMF = 0.01


def copy_signals(time, en, release, ready, wake, gain, idd, tau=5e-9):
    def bias(final):
        return np.where(time > en, final * (1 - np.exp(-(time - en) / tau)), 0.0)
    return {"out": np.where(time >= wake, gain * EMF, 0.0) * np.sin(2 * math.pi * F0 * time),
            "byp": np.where(time < release, SUPPLY, 0.0),
            "rdy": np.where(time >= ready, SUPPLY, 0.0),
            "g1": bias(0.7), "vb": bias(0.6), "vcas": bias(1.2),
            "idd": np.full(len(time), idd)}


# copy: en, hold, release, wake, gain, idd (times in ns)
COPIES = {1: (10, 1, 90, 100, 10.0, 3.5e-3),
          2: (11, 1, 100, 120, 9.0, 3.6e-3),
          3: (10, 3, 160, 180, 11.0, 3.4e-3),
          4: (11, 3, 170, 200, 12.0, 3.3e-3)}


def wake_results(copies):
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    results, holds = {}, {}
    for k, (en, hold, release, wake, gain, idd) in copies.items():
        signals = copy_signals(time, en * 1e-9, release * 1e-9, release * 1e-9 + 1e-9,
                               wake * 1e-9, gain, idd)
        results[k] = benches.wake_copy(time, signals, F0, en * 1e-9, SUPPLY)
        holds[k] = hold
    return results, holds


def lines_to_figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


def swapped(first, second):
    copies = dict(COPIES)
    copies[first], copies[second] = COPIES[second], COPIES[first]
    return copies


@pytest.mark.parametrize("copies", [COPIES, swapped(1, 2), swapped(3, 4), swapped(1, 4)])
def test_wake_worst_copies_in_either_order(copies):
    figures = lines_to_figures(benches.wake_lines(*wake_results(copies), EMF, SUPPLY))
    period = 1e9 / F0
    assert figures["wakeup_ns"] == pytest.approx(189.0, abs=period)
    assert figures["wakeup_shortest_ns"] == pytest.approx(109.0, abs=period)
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(9.0), abs=1e-4)
    assert figures["power_mw"] == pytest.approx(1.8 * 3.6, rel=1e-5)
    # bias settled at en + 5 ns * ln(1.2 / 0.005) = en + 27.4 ns
    assert figures["settle_margin_ns"] == pytest.approx(90 - 10 - 27.4, abs=0.2)
    for k, (en, _, _, wake, _, _) in copies.items():
        assert figures[f"copy{k}_wakeup_ns"] == pytest.approx(wake - en, abs=period)


def test_wake_copy_with_ready_low():
    results, holds = wake_results(COPIES)
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    signals = copy_signals(time, 10e-9, 160e-9, 1.0, 180e-9, 11.0, 3.4e-3)
    results[3] = benches.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    lines = benches.wake_lines(results, holds, EMF, SUPPLY)
    figures = lines_to_figures(lines)
    assert "wakeup_ns" not in figures and "copy3_wakeup_ns" not in figures
    assert any("copy 3" in line and "ready is low" in line for line in lines)
    assert figures["wakeup_shortest_ns"] == pytest.approx(109.0, abs=1e9 / F0)
    assert "settle_margin_ns" in figures


@pytest.mark.parametrize("bypass", ["never_fell", "asserted_again"])
def test_wake_copy_whose_bypass_is_not_released(bypass):
    results, holds = wake_results(COPIES)
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    signals = copy_signals(time, 11e-9, 100e-9, 101e-9, 120e-9, 9.0, 3.6e-3)
    if bypass == "never_fell":
        signals["byp"] = np.full(len(time), SUPPLY)
    else:
        signals["byp"] = np.where((time >= 100e-9) & (time < 250e-9), 0.0, SUPPLY)
    results[2] = benches.wake_copy(time, signals, F0, 11e-9, SUPPLY)
    lines = benches.wake_lines(results, holds, EMF, SUPPLY)
    figures = lines_to_figures(lines)
    for name in ("wakeup_ns", "wakeup_shortest_ns", "copy2_wakeup_ns", "settle_margin_ns"):
        assert name not in figures
    assert any("copy 2" in line and "bypass never fell" in line for line in lines)
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(9.0), abs=1e-4)


def test_wake_settle_margin_is_negative_when_the_bias_moves_after_release():
    results, holds = wake_results(COPIES)
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    signals = copy_signals(time, 10e-9, 90e-9, 91e-9, 100e-9, 10.0, 3.5e-3)
    signals["g1"] = signals["g1"] + np.where(time >= 95e-9, 0.01, 0.0)
    results[1] = benches.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    figures = lines_to_figures(benches.wake_lines(results, holds, EMF, SUPPLY))
    # the settle time is resolved to one carrier period (0.67 ns)
    assert figures["settle_margin_ns"] == pytest.approx(90 - 95, abs=0.7)


def test_wake_carrier_on_the_gate_is_not_unsettled():
    results, holds = wake_results(COPIES)
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    signals = copy_signals(time, 10e-9, 90e-9, 91e-9, 100e-9, 10.0, 3.5e-3)
    plain = benches.wake_copy(time, signals, F0, 10e-9, SUPPLY)["margin"]
    signals["g1"] = signals["g1"] + 0.008 * np.sin(2 * math.pi * F0 * time)
    carried = benches.wake_copy(time, signals, F0, 10e-9, SUPPLY)["margin"]
    assert carried == pytest.approx(plain, abs=1e-12)
    # vcas, the largest of the three, settles last: 1.2 V exp(-t/5 ns) falls under 5 mV
    assert plain == pytest.approx(90e-9 - 10e-9 - 5e-9 * math.log(1.2 / 5e-3), abs=0.7e-9)


def test_wake_bias_that_never_settles():
    results, holds = wake_results(COPIES)
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    signals = copy_signals(time, 10e-9, 90e-9, 91e-9, 100e-9, 10.0, 3.5e-3)
    signals["vb"] = signals["vb"] + 0.1 * np.exp((time - LENGTH) / 5e-9)
    results[1] = benches.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    lines = benches.wake_lines(results, holds, EMF, SUPPLY)
    assert "settle_margin_ns" not in lines_to_figures(lines)
    assert any(line.startswith("no settle_margin_ns: copy 1 has") for line in lines)


def test_wake_release_is_the_last_fall_of_the_bypass():
    results, holds = wake_results(COPIES)
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    signals = copy_signals(time, 10e-9, 90e-9, 91e-9, 100e-9, 10.0, 3.5e-3)
    signals["byp"] = np.where((time >= 30e-9) & (time < 32e-9), 0.0, signals["byp"])
    results[1] = benches.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    figures = lines_to_figures(benches.wake_lines(results, holds, EMF, SUPPLY))
    assert figures["settle_margin_ns"] == pytest.approx(90 - 10 - 27.4, abs=0.2)


def test_wake_from_files(tmp_path, monkeypatch, capsys):
    time = np.arange(round(LENGTH / STEP) + 1) * STEP
    columns, names = [time], ["time"]
    log = {"f0_hz": F0, "emf_amplitude_v": EMF, "supply_v": SUPPLY}
    for k, (en, hold, release, wake, gain, idd) in COPIES.items():
        signals = copy_signals(time, en * 1e-9, release * 1e-9, release * 1e-9 + 1e-9,
                               wake * 1e-9, gain, idd)
        for name in benches.COPY_SIGNALS:
            columns.append(signals[name])
            names.append(f"{name}{k}")
        log[f"copy{k}_en_ns"] = float(en)
        log[f"copy{k}_hold"] = float(hold)
    np.savetxt(tmp_path / "wake.dat", np.column_stack(columns), fmt="%.8e",
               header=" ".join(names), comments="")

    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 0
    assert figures["wakeup_ns"] == pytest.approx(189.0, abs=1e9 / F0)
    assert figures["wakeup_shortest_ns"] == pytest.approx(109.0, abs=1e9 / F0)

    log["copy2_hold"] = 1.5
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures

    log["copy2_hold"] = 1.0
    (tmp_path / "wake.dat").write_text((tmp_path / "wake.dat").read_text().replace("vcas4", "vcasx"))
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures


def test_unknown_bench(capsys):
    assert benches.main(["noise"]) == 2


# SIZING SWEEP

def sweep_lines(gamma, gd0=2e-5, gds=1e-6, temperature=300.15):
    """Three sweep rows whose drain noise stands for a known gamma."""
    lines = []
    for density in (1.0, 4.0, 9.0):
        drain_noise = 4 * BOLTZMANN * temperature * 5 * gd0 * gamma
        volts = math.sqrt(drain_noise) / (1 + 5 * gds)
        lines += [f"m1_sweep {density} 1e-5 7e-16 {gd0} {gds}", f"m1_drain_noise = {volts:.10e}"]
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


def test_sweep_table_refuses_too_few_rows():
    with pytest.raises(ValueError):
        benches.sweep_table("\n".join(sweep_lines(1.0).splitlines()[:2]), 300.15)
