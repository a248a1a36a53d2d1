import math

import pytest

from bench_run import log_text, run, supply_record
from test_benches import RF_LOG, SOURCE_DENSITY


def rf_lines(tmp_path, monkeypatch, capsys, values, text=None):
    supply_record(tmp_path)
    code, figures, out = run("rf", tmp_path, monkeypatch, capsys, text or log_text(values))
    assert code == 0
    assert figures["nf_db"] == pytest.approx(1.7609, abs=1e-4)
    return figures, [line for line in out.splitlines() if line.startswith("no nf_gate_db: ")]


def test_gate_figures(tmp_path, monkeypatch, capsys):
    figures, refusals = rf_lines(tmp_path, monkeypatch, capsys, RF_LOG)
    assert not refusals
    # gate_transfer_ohm 1000 over a gain of 10
    assert figures["gate_referral_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert figures["replica_channel_factor"] == pytest.approx(0.1, rel=1e-6)
    assert figures["gate_uncorrelated_factor"] == pytest.approx(0.04, rel=1e-6)
    # F = 1.5 + 0.63 - 0.6 with correlation, 1.54 without
    assert figures["nf_gate_db"] == pytest.approx(1.84691, abs=1e-5)
    assert figures["nf_gate_uncorrelated_db"] == pytest.approx(1.87521, abs=1e-5)


@pytest.mark.parametrize("edit, reason", [
    ("replica_twice", "drain-noise replica adds 0.2"),
    ("gate_half", "uncorrelated gate noise adds 0.02"),
    ("gate_through_twice_the_ohms", "not the 0.16"),
    ("swapped_runs", "drain-noise replica adds 0.13"),
    ("missing", "not printed: inoise_gate"),
    ("garbled", "gate_transfer_ohm is not a number"),
])
def test_gate_figures_refused(tmp_path, monkeypatch, capsys, edit, reason):
    values = dict(RF_LOG)
    if edit == "replica_twice":
        values["inoise_replica"] = math.sqrt(SOURCE_DENSITY * 0.7)
    elif edit == "gate_half":
        values["inoise_gate_uncorrelated"] = math.sqrt(SOURCE_DENSITY * 0.52)
    elif edit == "gate_through_twice_the_ohms":
        values["gate_transfer_ohm"] = 2000.0
    elif edit == "swapped_runs":
        values["inoise_replica"], values["inoise_gate"] = values["inoise_gate"], values["inoise_replica"]
    text = log_text(values)
    if edit == "missing":
        text = text.replace("inoise_gate =", "inoise_other =")
    elif edit == "garbled":
        text = text.replace(f"gate_transfer_ohm = {1000.0!r}", "gate_transfer_ohm = failed")

    figures, refusals = rf_lines(tmp_path, monkeypatch, capsys, values, text)
    assert "nf_gate_db" not in figures and "nf_gate_uncorrelated_db" not in figures
    assert len(refusals) == 1 and reason in refusals[0]
    assert "nf_estimate_db" in figures


def test_gate_figures_without_the_probe(tmp_path, monkeypatch, capsys):
    text = log_text(RF_LOG).replace("probe_cgso", "probe_cgxx")
    figures, refusals = rf_lines(tmp_path, monkeypatch, capsys, RF_LOG, text)
    assert "nf_gate_db" not in figures and "nf_estimate_db" not in figures
    assert len(refusals) == 1 and "not printed: probe_cgso" in refusals[0]
