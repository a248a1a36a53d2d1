import math

import numpy as np
import pytest

from ophlna.noise import to_db
from ophlna.sizing import (channel_factor, chi, dibl_shift, noise_factor_estimate, optimum,
                           power_constrained_sweep, quality_factor_optimum, width_at_quality_factor,
                           width_for_quality_factor)
from test_gate_noise import hand_noise_factor

F0 = 1.5e9
RS = 50.0
CGS_Q4 = 5.305165e-13  # Cgs for Q_L = 4 at 1.5 GHz and 50 Ohm
T290 = 290.0


def square_law_table(points=2001, cgs_per_um=1e-15):
    """Per-um data of a square-law device: gm per um grows as the root of the density."""
    density = np.geomspace(0.5, 100.0, points)
    gm = 2e-5 * np.sqrt(density)
    return {"density_ua_um": density, "gm_s_um": gm, "cgs_f_um": np.full(points, cgs_per_um),
            "gd0_s_um": gm, "gamma": np.full(points, 1.0)}


# EQUATIONS

def test_quality_factor_optimum():
    # A = 1 - 2 * 0.395 * sqrt(0.4) + 0.4 = 0.900360, Q_L = sqrt(3 * 0.900360 / 0.4)
    assert quality_factor_optimum() == pytest.approx(2.598596, abs=1e-6)
    assert quality_factor_optimum(0.395, 2.0) == quality_factor_optimum()
    # without correlation: sqrt(3 * 1.4 / 0.4)
    assert quality_factor_optimum(0.0) == pytest.approx(3.240370, abs=1e-6)


def test_chi():
    # 1 - 2 * 0.395 * sqrt(0.4) + 0.4 * 17
    assert chi(4.0, 1.0) == pytest.approx(7.300360, abs=1e-6)
    # 1 - 2 * 0.395 * sqrt(0.1) + 0.1 * 17
    assert chi(4.0, 0.5) == pytest.approx(2.450180, abs=1e-6)
    assert chi(4.0, 1.0, delta_over_gamma=0.0) == 1.0


def test_chi_cross_term_has_no_q_l_and_falls_for_plus_j():
    # 2 * 0.395 * sqrt(0.4) = 0.499640 at every Q_L
    for q_l in (2.0, 4.0, 8.0):
        assert chi(q_l, 1.0, c=-0.395) - chi(q_l, 1.0, c=0.395) == pytest.approx(2 * 0.499640, abs=1e-6)
    assert chi(4.0, 1.0, c=-0.395) == pytest.approx(8.299640, abs=1e-6)


def test_width_for_quality_factor():
    # 1 / (2 pi 1.5 GHz * 50 Ohm * 4 * 1 fF/um)
    assert width_for_quality_factor(F0, RS, 4.0, 1e-15) == pytest.approx(530.516, abs=1e-3)
    assert width_for_quality_factor(F0, RS, 2.0, 1e-15) == pytest.approx(1061.033, abs=1e-3)
    with pytest.raises(ValueError):
        width_for_quality_factor(F0, RS, 0.0, 1e-15)


# NOISE ESTIMATE

def test_channel_factor_of_equation_15():
    # gamma 2, gd0 100 mS, w0 Cgs/gm = 0.005/0.05 at Q_L = 4: 2 * 0.1 * 50 * 0.1^2
    assert channel_factor(2.0, 0.05, 0.1, CGS_Q4, F0, RS, T290) == pytest.approx(0.1, rel=1e-6)
    # the same as gamma/alpha w0/(Q_L wT) = 4 * 0.1 / 4
    assert channel_factor(1.0, 0.05, 0.1, CGS_Q4, F0, RS, T290) == pytest.approx(0.05, rel=1e-6)


def test_channel_factor_scales_with_the_device_temperature():
    # 0.1 at 290 K, times 358.15/290 at 85 C and 233.15/290 at -40 C
    assert channel_factor(2.0, 0.05, 0.1, CGS_Q4, F0, RS, 358.15) == pytest.approx(0.1235, abs=1e-6)
    assert channel_factor(2.0, 0.05, 0.1, CGS_Q4, F0, RS, 233.15) == pytest.approx(0.0803966, abs=1e-6)
    for temperature in (0.0, -10.0, math.nan):
        with pytest.raises(ValueError, match="temperature"):
            channel_factor(2.0, 0.05, 0.1, CGS_Q4, F0, RS, temperature)


def test_estimate_adds_the_excess_of_chi():
    # alpha 0.5 and Q_L 4, so chi is 2.450180, times equation (15)'s term of 0.1
    estimate = noise_factor_estimate(1.2, 2.0, 0.05, 0.1, CGS_Q4, F0, RS, T290)
    assert estimate == pytest.approx(1.2 + 1.450180 * 0.1, abs=1e-6)


def test_estimate_without_gate_noise_is_the_simulation():
    assert noise_factor_estimate(1.2, 2.0, 0.05, 0.1, CGS_Q4, F0, RS, T290, delta_over_gamma=0.0) == 1.2


def test_estimate_at_the_optimum():
    # only M1's channel noise, at alpha = 1 and the optimum Q_L of 2.598596 with wT = 10 w0:
    # chi = 0.900360 + 0.4 * 6.752701 = 3.601441, so F - 1 = 1.385918 gamma/alpha w0/wT,
    # where equation (48) has 2.4 from the cross term as printed
    q_l = quality_factor_optimum()
    cgs = 1 / (2 * math.pi * F0 * RS * q_l)
    gm = 2 * math.pi * F0 * cgs / 0.1
    gamma = 1.3
    channel = gamma * 0.1 / q_l
    estimate = noise_factor_estimate(1 + channel, gamma, gm, gm, cgs, F0, RS, T290)
    assert (estimate - 1) / (gamma * 0.1) == pytest.approx(1.385918, abs=1e-6)


# The ideal stage of the gate-noise test: gm 50 mS, gd0 62.5 mS, Cgs 500 fF, gamma 1.25 at the
# device's temperature. Its .noise run holds the drain noise alone, 0.0346978 T/290 K.
@pytest.mark.parametrize("celsius, hand_db", [(85.0, 0.914), (-40.0, 0.617), (16.85, 0.754)])
def test_estimate_of_the_ideal_stage_at_its_temperature(celsius, hand_db):
    kelvin = celsius + 273.15
    f_sim = 1 + 0.0346978 * kelvin / 290
    estimate = noise_factor_estimate(f_sim, 1.25, 0.05, 0.0625, 500e-15, F0, RS, kelvin)
    assert estimate == pytest.approx(hand_noise_factor(0.395, celsius), abs=2e-6)
    assert to_db(estimate) == pytest.approx(hand_db, abs=1e-3)


@pytest.mark.parametrize("arguments", [
    (0.9, 2.0, 0.05, 0.1, CGS_Q4, F0, RS, T290),
    (1.2, 0.0, 0.05, 0.1, CGS_Q4, F0, RS, T290),
    (1.2, -2.0, 0.05, 0.1, CGS_Q4, F0, RS, T290),
    (1.2, 2.0, 0.0, 0.1, CGS_Q4, F0, RS, T290),
    (1.2, 2.0, 0.05, 0.1, math.nan, F0, RS, T290),
    (1.2, math.inf, 0.05, 0.1, CGS_Q4, F0, RS, T290),
    (1.2, 2.0, 0.05, 0.1, CGS_Q4, F0, RS, 0.0),
    (1.2, 2.0, 0.05, 0.1, CGS_Q4, F0, RS, math.nan),
])
def test_estimate_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        noise_factor_estimate(*arguments)


def test_estimate_refuses_alpha_above_one():
    with pytest.raises(ValueError, match="alpha"):
        noise_factor_estimate(1.2, 2.0, 0.1001, 0.1, CGS_Q4, F0, RS, T290)


# THRESHOLD SHIFT

def test_dibl_shift():
    # 50 uS / 1 mS * (0.4 - 0.1) V
    assert dibl_shift(1e-3, 5e-5, 0.4, 0.1) == pytest.approx(0.015, rel=1e-12)
    assert dibl_shift(5e-5, 1e-3, 0.4, 0.1) == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("arguments", [(1e-3, 5e-5, 0.1, 0.4), (0.0, 5e-5, 0.4, 0.1),
                                       (1e-3, -5e-5, 0.4, 0.1), (1e-3, math.nan, 0.4, 0.1)])
def test_dibl_shift_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        dibl_shift(*arguments)


# POWER-CONSTRAINED SWEEP

def test_sweep_at_the_optimum():
    # one row at alpha = 1, sized for the optimum Q_L, with wT = 10 w0
    q_l = quality_factor_optimum()
    cgs_per_um = 1e-15
    width = width_for_quality_factor(F0, RS, q_l, cgs_per_um)
    gm_per_um = 2 * math.pi * F0 * cgs_per_um * 10
    table = {"density_ua_um": [3.3e3 / width], "gm_s_um": [gm_per_um], "cgs_f_um": [cgs_per_um],
             "gd0_s_um": [gm_per_um], "gamma": [1.3]}
    width_row, factor, q_row = power_constrained_sweep(table, 3.3e-3, F0, T290)
    assert q_row[0] == pytest.approx(q_l, rel=1e-9)
    assert (factor[0] - 1) / (1.3 * 0.1) == pytest.approx(1.385918, abs=1e-6)


def test_sweep_refuses_alpha_above_one():
    table = square_law_table(points=5)
    table["gd0_s_um"] = table["gm_s_um"] * 0.8
    with pytest.raises(ValueError, match="alpha"):
        power_constrained_sweep(table, 3.3e-3, F0, T290)

def test_one_row_by_hand():
    table = {"density_ua_um": [10.0], "gm_s_um": [1e-4], "cgs_f_um": [1e-15],
             "gd0_s_um": [2e-4], "gamma": [1.0]}
    width, factor, q_l = power_constrained_sweep(table, 1e-3, F0, T290)
    # W = 100 um, gm = 10 mS, Cgs = 100 fF, alpha = 0.5, Q_L = 21.2207,
    # chi = 1 - 2 * 0.395 * sqrt(0.1) + 0.1 * (1 + 21.2207^2) = 45.88182,
    # F - 1 = gamma gd0 Rs (w0 Cgs/gm)^2 chi = 1 * 20m * 50 * 0.0942478^2 * 45.88182
    assert width[0] == pytest.approx(100.0)
    assert q_l[0] == pytest.approx(21.2207, abs=1e-4)
    assert factor[0] == pytest.approx(1.407552, abs=1e-6)

    # the same row at 85 C and -40 C: F - 1 times 358.15/290 and 233.15/290
    _, factor, _ = power_constrained_sweep(table, 1e-3, F0, 358.15)
    assert factor[0] == pytest.approx(1.503327, abs=1e-6)
    _, factor, _ = power_constrained_sweep(table, 1e-3, F0, 233.15)
    assert factor[0] == pytest.approx(1.327658, abs=1e-6)
    with pytest.raises(ValueError, match="temperature"):
        power_constrained_sweep(table, 1e-3, F0, 0.0)


def test_square_law_device_gives_the_optimum_q_l():
    table = square_law_table()
    width, factor, q_l = power_constrained_sweep(table, 3.3e-3, F0, T290)
    best = optimum(width, factor)
    assert q_l[best] == pytest.approx(quality_factor_optimum(), rel=0.005)
    assert width[best] == pytest.approx(width_for_quality_factor(F0, RS, quality_factor_optimum(), 1e-15),
                                        rel=0.005)
    # 1 / (2 pi 1.5 GHz * 50 Ohm * 2.598596 * 1 fF/um)
    assert width_at_quality_factor(width, q_l, quality_factor_optimum()) == pytest.approx(816.6, abs=0.5)


def test_optimum_in_either_row_order():
    table = square_law_table(points=401)
    width, factor, _ = power_constrained_sweep(table, 3.3e-3, F0, T290)
    reversed_table = {name: values[::-1] for name, values in table.items()}
    width_reversed, factor_reversed, _ = power_constrained_sweep(reversed_table, 3.3e-3, F0, T290)
    assert width[optimum(width, factor)] == width_reversed[optimum(width_reversed, factor_reversed)]


def test_optimum_outside_the_table():
    table = {name: values[:200] for name, values in square_law_table().items()}
    width, factor, q_l = power_constrained_sweep(table, 3.3e-3, F0, T290)
    with pytest.raises(ValueError, match="edge"):
        optimum(width, factor)
    with pytest.raises(ValueError, match="outside"):
        width_at_quality_factor(width, q_l, 100.0)


def test_table_with_a_zero():
    table = square_law_table(points=5)
    table["cgs_f_um"][2] = 0.0
    with pytest.raises(ValueError, match="cgs_f_um"):
        power_constrained_sweep(table, 3.3e-3, F0, T290)
