import math

import numpy as np
import pytest

from ophlna.noise import BOLTZMANN, T0, noise_factor, noise_figure_db

RS = 50.0
SOURCE_DENSITY = 4 * BOLTZMANN * T0 * RS


def attenuator_input_noise(loss_db, z0=50.0):
    """Input-referred noise of a matched tee attenuator between a noiseless source and load."""
    k = 10 ** (loss_db / 20)
    series = z0 * (k - 1) / (k + 1)
    shunt = 2 * z0 * k / (k * k - 1)

    # nodes: input, centre, output
    g = np.array([[1 / z0 + 1 / series, -1 / series, 0],
                  [-1 / series, 2 / series + 1 / shunt, -1 / series],
                  [0, -1 / series, 1 / series + 1 / z0]])
    z = np.linalg.inv(g)
    gain = z[2, 0] / z0
    resistors = [(0, 1, series), (1, None, shunt), (1, 2, series)]
    output = 0.0
    for a, b, r in resistors:
        transfer = z[2, a] - (z[2, b] if b is not None else 0.0)
        output += 4 * BOLTZMANN * T0 / r * transfer ** 2
    return output / gain ** 2


def test_matched_3db_attenuator():
    s_in = attenuator_input_noise(10 * math.log10(2))
    assert noise_figure_db(s_in, RS) == pytest.approx(3.0103, abs=0.001)


def test_matched_6db_attenuator():
    s_in = attenuator_input_noise(20 * math.log10(2))
    assert noise_factor(s_in, RS) == pytest.approx(4.0, rel=1e-9)


def test_noiseless_two_port():
    assert noise_figure_db(0.0, RS) == 0.0


def test_density_is_a_power():
    assert noise_factor(SOURCE_DENSITY, RS) == pytest.approx(2.0, rel=1e-12)
    assert noise_factor(SOURCE_DENSITY / 2, RS) == pytest.approx(1.5, rel=1e-12)
    assert noise_figure_db(SOURCE_DENSITY / 2, RS) == pytest.approx(1.7609, abs=1e-4)


def test_reference_temperature_is_290_kelvin():
    assert SOURCE_DENSITY == pytest.approx(8.00776e-19, rel=1e-5, abs=0)


@pytest.mark.parametrize("s_in, rs", [(-1e-19, RS), (math.nan, RS), (math.inf, RS),
                                      (1e-19, 0.0), (1e-19, -50.0), (1e-19, math.nan)])
def test_bad_input(s_in, rs):
    with pytest.raises(ValueError):
        noise_factor(s_in, rs)
