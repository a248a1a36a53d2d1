from pathlib import Path

import numpy as np
import pytest

from ophlna.stability import band_figures, mu, mu_minimum, read_touchstone, rollett_k

CASES = Path(__file__).parent / "cases"


def write_s2p(path, frequency, s11, s21, s12, s22):
    """Touchstone in the layout that ngspice's wrs2p writes."""
    rows = ["!2-port S-parameter file", "# Hz S RI R 50",
            "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for f, *parameters in zip(*np.broadcast_arrays(frequency, s11, s21, s12, s22)):
        rows.append(f" {f:e} " + " ".join(f"{complex(p).real:e} {complex(p).imag:e}" for p in parameters))
    path.write_text("\n".join(rows) + "\n")
    return path


def matrix(s11, s21, s12, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


# FORMULA

def test_matched_attenuator():
    assert mu(matrix(0, 0.5, 0.5, 0))[0] == pytest.approx(4.0)


def test_unilateral_amplifier_is_one_over_s22():
    assert mu(matrix(0.5, 5.0, 0.0, 0.25))[0] == pytest.approx(4.0)
    assert mu(matrix(0.25, 5.0, 0.0, 0.5))[0] == pytest.approx(2.0)


def test_potentially_unstable():
    # Delta = 0.25 - 0.6, |0.5 + 0.35 * 0.5| + 0.6 = 1.275
    assert mu(matrix(0.5, 3.0, 0.2, 0.5))[0] == pytest.approx(0.75 / 1.275)


def test_complex_reflection():
    # Delta = -0.2 + 0.25j, Delta conj(S11) = 0.125 + 0.1j, |0.375 - 0.1j| + 0.2 = 0.588104
    assert mu(matrix(0.5j, 2.0, 0.1, 0.5))[0] == pytest.approx(0.75 / 0.588104, rel=1e-6)


def test_negative_resistance_input():
    # S11 = 1.2 from a negative resistance: Delta = -0.01, |0.01 * 1.2| + 0.01 = 0.022
    assert mu(matrix(1.2, 0.1, 0.1, 0.0))[0] == pytest.approx(-0.44 / 0.022)


# ROLLETT K AND DELTA

def test_k_of_a_matched_attenuator():
    assert rollett_k(matrix(0, 0.5, 0.5, 0))[0] == pytest.approx(2.125)


def test_k_of_a_potentially_unstable_pair():
    # |Delta| = 0.35, (1 - 0.25 - 0.25 + 0.1225) / (2 * 0.6)
    assert rollett_k(matrix(0.5, 3.0, 0.2, 0.5))[0] == pytest.approx(0.6225 / 1.2)


def test_unilateral_k_is_infinite():
    assert np.isinf(rollett_k(matrix(0.5, 5.0, 0.0, 0.25))[0])


# GAIN BAND

@pytest.mark.parametrize("order", [1, -1])
def test_least_mu_where_there_is_gain(tmp_path, order):
    # S21 above 1 only at points 10 to 20; S22 rises along the sweep, in either order
    frequency = np.geomspace(10e6, 10e9, 31)
    s21 = np.where((np.arange(31) >= 10) & (np.arange(31) <= 20), 3.0, 0.5)
    s22 = np.linspace(0.2, 0.8, 31)[::order]
    path = write_s2p(tmp_path / "band.s2p", frequency, 0.1, s21, 0.0, s22)
    figures = band_figures(*read_touchstone(path))
    assert figures["mu_min"] == pytest.approx(1 / 0.8, rel=1e-6)
    worst = 20 if order == 1 else 10
    assert figures["mu_gain_min"] == pytest.approx(1 / s22[worst], rel=1e-6)
    assert figures["mu_gain_min_hz"] == pytest.approx(frequency[worst], rel=1e-6)
    assert figures["gain_low_hz"] == pytest.approx(frequency[10], rel=1e-6)
    assert figures["gain_high_hz"] == pytest.approx(frequency[20], rel=1e-6)


def test_delta_and_k_at_the_worst_point(tmp_path):
    frequency = np.geomspace(10e6, 10e9, 3)
    s11 = np.array([0.0, 0.5, 0.0])
    s21 = np.array([0.5, 3.0, 0.5])
    s12 = np.array([0.5, 0.2, 0.5])
    path = write_s2p(tmp_path / "mixed.s2p", frequency, s11, s21, s12, s11)
    figures = band_figures(*read_touchstone(path))
    assert figures["mu_min_hz"] == pytest.approx(frequency[1], rel=1e-6)
    assert figures["delta_at_mu_min"] == pytest.approx(0.35, rel=1e-6)
    assert figures["k_at_mu_min"] == pytest.approx(0.6225 / 1.2, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.35, rel=1e-6)
    assert figures["mu_gain_min"] == pytest.approx(figures["mu_min"], rel=1e-9)


# FILES FROM NGSPICE

def test_ngspice_attenuator():
    frequency, s = read_touchstone(CASES / "attenuator_6db.s2p")
    assert frequency[0] == 10e6 and frequency[-1] == 10e9
    assert mu_minimum(frequency, s)[0] == pytest.approx(4.0, rel=1e-6)


def test_ngspice_unilateral_amplifier():
    frequency, s = read_touchstone(CASES / "unilateral_amplifier.s2p")
    assert np.allclose(s[:, 0, 1], 0)
    assert mu_minimum(frequency, s)[0] == pytest.approx(2.0, rel=1e-6)


# WORST FREQUENCY

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    frequency = np.geomspace(10e6, 10e9, 31)
    s22 = np.linspace(0.2, 0.8, 31)[::order]
    path = write_s2p(tmp_path / "sweep.s2p", frequency, 0.1, 2.0, 0.0, s22)
    value, where = mu_minimum(*read_touchstone(path))
    assert value == pytest.approx(1 / 0.8, rel=1e-6)
    assert where == pytest.approx(frequency[0] if order == -1 else frequency[-1], rel=1e-6)


def test_points_outside_the_band_are_ignored(tmp_path):
    frequency = np.array([1e6, 10e6, 1e9, 10e9, 20e9])
    s22 = np.array([0.9, 0.5, 0.4, 0.5, 0.95])
    path = write_s2p(tmp_path / "wide.s2p", frequency, 0.0, 2.0, 0.0, s22)
    assert mu_minimum(*read_touchstone(path))[0] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(100e6, 10e9), (10e6, 5e9)])
def test_band_not_covered(tmp_path, low, high):
    path = write_s2p(tmp_path / "short.s2p", np.geomspace(low, high, 11), 0.0, 0.5, 0.5, 0.0)
    with pytest.raises(ValueError, match="covers"):
        mu_minimum(*read_touchstone(path))


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_touchstone(tmp_path / "lna.s2p")


@pytest.mark.parametrize("edit", ["truncate", "text", "nan", "no_option", "empty", "one_port"])
def test_garbled_file(tmp_path, edit):
    lines = (CASES / "attenuator_6db.s2p").read_text().splitlines()
    if edit == "truncate":
        lines[8] = " ".join(lines[8].split()[:5])
    elif edit == "text":
        lines[8] = lines[8].replace("5.000000e-01", "abc", 1)
    elif edit == "nan":
        lines[8] = lines[8].replace("5.000000e-01", "nan", 1)
    elif edit == "no_option":
        lines = [line for line in lines if not line.startswith("#")]
    elif edit == "empty":
        lines = []
    elif edit == "one_port":
        lines = [line if line.startswith(("!", "#")) else " ".join(line.split()[:3]) for line in lines]
    path = tmp_path / "lna.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_touchstone(path)
