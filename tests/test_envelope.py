import math

import numpy as np
import pytest

from ophlna.envelope import demodulate, settling

F0 = 1.5e9
STEP = 1 / (F0 * 40)
LENGTH = 600e-9


def carrier(amplitude, f0=F0, step=STEP, length=LENGTH, offset=0.0):
    """Carrier whose peak amplitude is a function of time."""
    time = np.arange(round(length / step) + 1) * step
    return time, amplitude(time) * np.sin(2 * math.pi * f0 * time + 0.4) + offset


def step_at(moment, height=0.5):
    return lambda time: np.where(time >= moment, height, 0.0)


# KNOWN ANSWERS

def test_steady_carrier_amplitude():
    start, end, amplitude = demodulate(*carrier(lambda time: 0.3 + 0 * time), F0)
    assert np.allclose(np.abs(amplitude), 0.3, rtol=1e-9)
    assert end[0] - start[0] == pytest.approx(1 / F0, rel=1e-9)


@pytest.mark.parametrize("moment", [100.0e-9, 100.3e-9, 100.6e-9])
def test_step_in_amplitude(moment):
    final, entry = settling(*carrier(step_at(moment)), F0)
    assert final == pytest.approx(0.5, rel=1e-9)
    assert abs(entry - moment) <= 1 / F0


def test_exponential_approach():
    tau, start = 40e-9, 50e-9
    amplitude = lambda time: np.where(time > start, 0.5 * (1 - np.exp(-(time - start) / tau)), 0.0)
    final, entry = settling(*carrier(amplitude), F0)
    # 1 - exp(-t / tau) = 10^(-1/20) at t = 2.21855 tau
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert expected == pytest.approx(88.742e-9, rel=1e-4, abs=0)
    assert (entry - start) * 1e9 == pytest.approx(expected * 1e9, abs=1e9 / F0)
    assert final == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("excursion", [1.3, 0.8])
def test_late_excursion_gives_the_last_entry(excursion):
    def amplitude(time):
        level = np.where(time >= 50e-9, 0.5, 0.0)
        return np.where((time >= 150e-9) & (time < 200e-9), excursion * 0.5, level)
    _, entry = settling(*carrier(amplitude), F0)
    assert entry * 1e9 == pytest.approx(200.0, abs=1e9 / F0)


def test_excursion_within_the_band_is_ignored():
    def amplitude(time):
        level = np.where(time >= 50e-9, 0.5, 0.0)
        return np.where((time >= 150e-9) & (time < 200e-9), 1.1 * 0.5, level)
    _, entry = settling(*carrier(amplitude), F0)
    assert entry * 1e9 == pytest.approx(50.0, abs=1e9 / F0)


def test_dc_offset_cancels():
    with_offset = settling(*carrier(step_at(100e-9), offset=0.9), F0)
    assert with_offset == pytest.approx(settling(*carrier(step_at(100e-9)), F0), rel=1e-9)


def test_still_growing_at_the_end():
    _, entry = settling(*carrier(lambda time: 0.5 * np.exp((time - LENGTH) / 20e-9)), F0)
    assert entry is None


# BAD INPUT

def test_wrong_f0_off_the_sample_grid():
    with pytest.raises(ValueError, match="samples per carrier"):
        settling(*carrier(step_at(100e-9)), 1.45e9)


def test_wrong_f0_on_the_sample_grid():
    with pytest.raises(ValueError, match="phase"):
        settling(*carrier(step_at(100e-9)), F0 * 40 / 41)


def test_garbled_record():
    time, voltage = carrier(step_at(100e-9))
    bad = voltage.copy()
    bad[500] = np.nan
    with pytest.raises(ValueError, match="finite"):
        settling(time, bad, F0)
    uneven = time.copy()
    uneven[500] += 0.1 * STEP
    with pytest.raises(ValueError, match="uniformly"):
        settling(uneven, voltage, F0)
    with pytest.raises(ValueError, match="short"):
        settling(time[:1000], voltage[:1000], F0)
    with pytest.raises(ValueError, match="carrier"):
        settling(time, 0 * voltage, F0)
