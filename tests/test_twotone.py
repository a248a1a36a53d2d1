import math

import numpy as np
import pytest

from ophlna.twotone import intercept, line_amplitudes

F1 = 1.50e9
F2 = 1.55e9
STEP = 5e-12  # 4000 samples in each 20 ns period


def record(periods=2, endpoint=True, step=STEP):
    samples = round(periods * 20e-9 / step) + (1 if endpoint else 0)
    return np.arange(samples) * step


def tones(time, lines):
    """Sum of cosines: name -> (frequency, amplitude, phase)."""
    return sum(a * np.cos(2 * math.pi * f * time + p) for f, a, p in lines.values())


def available_dbm(emf):
    return 10 * math.log10(emf ** 2 / (8 * 50.0) / 1e-3)


def cubic_output(emf, a1=10.0, a3=-1000.0 / 3.0):
    time = record()
    x = emf * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time + 0.7))
    return time, a1 * x + a3 * x ** 3


def synthetic(f1, f2, low, high):
    time = record()
    return line_amplitudes(time, tones(time, {
        "f1": (F1, f1, 0.3), "f2": (F2, f2, 1.1),
        "low": (2 * F1 - F2, low, 2.0), "high": (2 * F2 - F1, high, -0.4)}), F1, F2)


# CUBIC KNOWN ANSWER

def test_cubic_lines():
    # IM3 = 3/4 |a3| A^3 = 0.25 * 0.01^3 * 1000; fundamental a1 A + 9/4 a3 A^3
    lines = line_amplitudes(*cubic_output(0.01), F1, F2)
    assert lines["im3_low"] == pytest.approx(2.5e-4, rel=1e-6)
    assert lines["im3_high"] == pytest.approx(2.5e-4, rel=1e-6)
    assert lines["f1"] == pytest.approx(0.1 - 0.75e-3, rel=1e-6)


def test_cubic_intercept():
    # A_IIP3 = sqrt(4/3 * 10 / (1000/3)) = 0.2 V of EMF per tone, -10 dBm available
    lines_a = line_amplitudes(*cubic_output(0.01), F1, F2)
    lines_b = line_amplitudes(*cubic_output(0.02), F1, F2)
    iip3, im3_slope, fund_slope, reason = intercept(
        available_dbm(0.01), lines_a, available_dbm(0.02), lines_b, 1e-6)
    assert reason is None
    assert iip3 == pytest.approx(-10.0, abs=0.1)
    assert im3_slope == pytest.approx(3.0, abs=0.01)
    # gain compression of 3 (A / A_IIP3)^2 bends the fundamental slightly
    assert fund_slope == pytest.approx(0.967, abs=0.005)


def test_record_with_or_without_its_endpoint():
    time, voltage = cubic_output(0.01)
    with_endpoint = line_amplitudes(time, voltage, F1, F2)
    without = line_amplitudes(time[:-1], voltage[:-1], F1, F2)
    assert with_endpoint == without


# WORST LINES

@pytest.mark.parametrize("sides", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_larger_im3_and_smaller_tone_in_either_order(sides):
    low, high = sides
    lines_a = synthetic(1.0, 1.2, low, high) if low > high else synthetic(1.2, 1.0, low, high)
    lines_b = synthetic(2.0, 2.4, 8 * low, 8 * high)
    iip3, im3_slope, fund_slope, reason = intercept(-40.0, lines_a, -33.9794, lines_b, 1e-6)
    assert reason is None
    assert im3_slope == pytest.approx(3.0, abs=1e-3)
    assert fund_slope == pytest.approx(1.0, abs=1e-3)
    # -40 + (0 - 20 log10(2e-3)) / 2
    assert iip3 == pytest.approx(-13.0103, abs=1e-3)


# REFUSALS

def test_slope_of_two_is_refused():
    lines_a = synthetic(1.0, 1.0, 1e-3, 1e-3)
    lines_b = synthetic(2.0, 2.0, 4e-3, 4e-3)
    iip3, im3_slope, _, reason = intercept(-40.0, lines_a, -33.9794, lines_b, 1e-6)
    assert iip3 is None
    assert im3_slope == pytest.approx(2.0, abs=1e-3)
    assert "slope" in reason


def test_im3_near_the_floor_is_refused():
    lines_a = synthetic(1.0, 1.0, 1e-4, 1e-4)
    lines_b = synthetic(2.0, 2.0, 8e-4, 8e-4)
    iip3, _, _, reason = intercept(-40.0, lines_a, -33.9794, lines_b, 2e-5)
    assert iip3 is None
    assert "floor" in reason
    assert intercept(-40.0, lines_a, -33.9794, lines_b, 0.9e-5)[0] is not None


def test_levels_must_rise():
    lines = synthetic(1.0, 1.0, 1e-3, 1e-3)
    with pytest.raises(ValueError, match="rise"):
        intercept(-30.0, lines, -36.0, lines, 1e-6)


# BAD RECORDS

def test_record_that_is_not_whole_periods():
    time = record(periods=1.5)
    with pytest.raises(ValueError, match="whole number"):
        line_amplitudes(time, np.cos(2 * math.pi * F1 * time), F1, F2)


def test_step_that_does_not_divide_the_period():
    time = np.arange(round(40e-9 / 3e-12) + 1) * 3e-12
    with pytest.raises(ValueError, match="divide"):
        line_amplitudes(time, np.cos(2 * math.pi * F1 * time), F1, F2)


def test_uneven_sampling():
    time = record()
    time[100] += 1e-12
    with pytest.raises(ValueError, match="uniformly"):
        line_amplitudes(time, np.cos(2 * math.pi * F1 * time), F1, F2)


def test_garbled_voltage():
    time = record()
    voltage = np.cos(2 * math.pi * F1 * time)
    voltage[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        line_amplitudes(time, voltage, F1, F2)
    with pytest.raises(ValueError, match="match"):
        line_amplitudes(time, voltage[:-5], F1, F2)


def test_tone_off_the_spacing_grid():
    time = record()
    with pytest.raises(ValueError, match="multiple"):
        line_amplitudes(time, np.cos(2 * math.pi * F1 * time), 1.51e9, 1.55e9)
