import numpy as np
import pytest

from ophlna import seq_model

VDD = 1.8
SWING = 0.7
PERIOD = seq_model.PERIOD
TIME = np.arange(0, 600e-9, 0.1e-9)


def step(moment, rising=True):
    """A 0.2 ns edge at the given moment."""
    level = np.clip((TIME - moment) / 0.2e-9 + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def waves(en_at=90e-9, release_at=None, hold=1, tau=8e-9, bypass_shift=0.0):
    release_at = en_at + (hold + 1.5) * PERIOD if release_at is None else release_at
    en = step(en_at)
    ready = step(release_at)
    bypass = step(release_at + bypass_shift, rising=False)
    state = np.where(TIME > en_at, 1 - np.exp(-(TIME - en_at) / tau), 0.0)
    return {"en": en, "bias_en": en.copy(), "ready": ready, "bypass": bypass, "state": state}


# CROSSINGS

def test_crossings_of_a_known_ramp_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert seq_model.crossings(time, voltage, 0.9, True) == pytest.approx([0.5])
    assert seq_model.crossings(time, voltage, 0.9, False) == pytest.approx([2.5])


def test_crossings_refuse_a_garbled_record():
    with pytest.raises(ValueError):
        seq_model.crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.8]), 0.9, True)
    with pytest.raises(ValueError):
        seq_model.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0, 1.8]), 0.9, True)


# COPY CHECKS

@pytest.mark.parametrize("hold", [0, 1, 2, 3])
def test_a_correct_copy_passes(hold):
    assert seq_model.copy_failures("case", hold, TIME, waves(hold=hold), VDD, SWING) == []


@pytest.mark.parametrize("offset", [1.9, 3.2])
def test_a_release_out_of_its_window_fails(offset):
    wave = waves(release_at=90e-9 + offset * PERIOD)
    failures = seq_model.copy_failures("case", 1, TIME, wave, VDD, SWING)
    assert len(failures) == 1 and "expected in" in failures[0]


def test_a_release_read_against_another_setting_fails():
    failures = seq_model.copy_failures("case", 2, TIME, waves(hold=1), VDD, SWING)
    assert failures and "expected in" in failures[0]


def test_bypass_closed_with_ready_high_fails():
    failures = seq_model.copy_failures("case", 1, TIME, waves(bypass_shift=5e-9), VDD, SWING)
    assert any("bypass closed with ready high" in failure for failure in failures)


def test_bypass_open_with_ready_low_fails():
    failures = seq_model.copy_failures("case", 1, TIME, waves(bypass_shift=-5e-9), VDD, SWING)
    assert any("bypass open with ready low" in failure for failure in failures)


def test_bias_off_with_the_bypass_open_fails():
    wave = waves()
    wave["bias_en"] = step(300e-9, rising=False)
    failures = seq_model.copy_failures("case", 1, TIME, wave, VDD, SWING)
    assert any("bias off with the bypass open" in failure for failure in failures)


# The release comes 2.5 periods (96.2 ns) after en at setting 1: 0.7 V exp(-96.2 / 18) is
# 3.4 mV and exp(-96.2 / 20) 5.7 mV, against the 5 mV band.
def test_a_model_settled_within_the_band_at_the_release_passes():
    assert seq_model.copy_failures("case", 1, TIME, waves(hold=1, tau=18e-9), VDD, SWING) == []


def test_an_unsettled_model_at_the_release_fails():
    failures = seq_model.copy_failures("case", 1, TIME, waves(hold=1, tau=20e-9), VDD, SWING)
    assert len(failures) == 1 and "model bias" in failures[0]


def test_setting_0_is_not_judged_on_settling():
    assert seq_model.copy_failures("case", 0, TIME, waves(hold=0, tau=60e-9), VDD, SWING) == []


def test_a_release_during_a_short_enable_fails():
    wave = waves(release_at=130e-9)
    wave["en"] = step(90e-9) - step(140e-9)
    failures = seq_model.copy_failures("case", 3, TIME, wave, VDD, SWING)
    assert any("shorter than the hold" in failure for failure in failures)


def test_no_enable_fails():
    wave = waves()
    wave["en"] = np.zeros_like(TIME)
    assert seq_model.copy_failures("case", 1, TIME, wave, VDD, SWING) == ["case: en never rises"]


def test_cases_fill_the_bank():
    for cases in seq_model.CASE_RUNS.values():
        assert len(cases) == seq_model.COPIES
        for _, hold, steps in cases:
            assert 0 <= hold <= 3
            assert [moment for moment, _ in steps] == sorted(moment for moment, _ in steps)
