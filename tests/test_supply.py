import math
from pathlib import Path

import numpy as np
import pytest

from bench_run import log_text, supply_record
from ophlna import supply, tables

CASES = Path(__file__).parent / "cases"
FREQUENCY = 0.1e9 + 10e6 * np.arange(291)


# WORST OF A SWEEP

def test_resonance_and_high_pass_from_ngspice():
    # 1 nH and 0.5 Ohm into 25.33 pF resonate at 1 GHz, a point of the sweep, with
    # Q = w0 L / r = 4 pi; the 50 Ohm, 1 pF high-pass is highest at the sweep's last point.
    record = tables.read_table(CASES / "supply_divider.dat", supply.COLUMNS)
    assert supply.worst(record["frequency"], record["vdd_db"]) == pytest.approx(
        20 * math.log10(4 * math.pi), abs=1e-4)
    corner = 2 * math.pi * 3e9 * 50 * 1e-12
    assert supply.worst(record["frequency"], record["load_db"]) == pytest.approx(
        20 * math.log10(corner / math.hypot(1, corner)), abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_either_end(order):
    values = np.linspace(-6.0, 2.5, len(FREQUENCY))[::order]
    assert supply.worst(FREQUENCY, values) == 2.5


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_of_two_peaks(first, second):
    values = np.full(len(FREQUENCY), -10.0)
    values[40] = first
    values[140] = second
    assert supply.worst(FREQUENCY, values) == 3.0


def test_points_outside_the_band_are_left_out():
    frequency = 50e6 + 10e6 * np.arange(346)
    values = np.full(len(frequency), -10.0)
    values[0] = 9.0
    values[-1] = 8.0
    values[100] = -1.0
    assert supply.worst(frequency, values) == -1.0


@pytest.mark.parametrize("frequency, reason", [
    (FREQUENCY[:191], "does not cover"),
    (FREQUENCY[10:], "does not cover"),
    (FREQUENCY[::2], "steps"),
])
def test_worst_refuses_a_short_or_coarse_sweep(frequency, reason):
    with pytest.raises(ValueError, match=reason):
        supply.worst(frequency, np.zeros(len(frequency)))


def test_worst_refuses_a_value_that_is_not_finite():
    values = np.zeros(len(FREQUENCY))
    values[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        supply.worst(FREQUENCY, values)


def test_worst_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        supply.worst(FREQUENCY, np.zeros(len(FREQUENCY) - 1))


# POST LINES

def lines(folder, monkeypatch, values):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    (folder / "run.log").write_text(log_text(values))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in supply.tone_lines()}


@pytest.mark.parametrize("gain, tone, rejection", [(19.0, -9.0, 28.0), (16.5, 2.0, 14.5)])
def test_rejection_is_the_gain_over_the_tone(tmp_path, monkeypatch, gain, tone, rejection):
    supply_record(tmp_path, vdd_peak=2.5, load_peak=-4.0)
    figures = lines(tmp_path, monkeypatch, {"gain_supply_db": gain, "tone_load_db": tone})
    assert figures == pytest.approx({"tone_vdd_worst_db": 2.5, "tone_load_worst_db": -4.0,
                                     "tone_rejection_db": rejection}, abs=1e-9)


def test_missing_record_fails(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        lines(tmp_path, monkeypatch, {"gain_supply_db": 19.0, "tone_load_db": -9.0})


def test_garbled_record_fails(tmp_path, monkeypatch):
    supply_record(tmp_path)
    path = tmp_path / "supply_tone.dat"
    rows = path.read_text().splitlines()
    rows[5] = rows[5].split()[0] + " failed -1.0"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        lines(tmp_path, monkeypatch, {"gain_supply_db": 19.0, "tone_load_db": -9.0})


def test_missing_figure_fails(tmp_path, monkeypatch):
    supply_record(tmp_path)
    with pytest.raises(ValueError, match="tone_load_db"):
        lines(tmp_path, monkeypatch, {"gain_supply_db": 19.0})
