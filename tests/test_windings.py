import math

import numpy as np
import pytest

from ophlna import windings

# IDEAL WINDING
# 5 nH with 2 Ohm in series (Q 23.6 at 1.5 GHz) and 50 fF across it
L = 5e-9
R = 2.0
C = 50e-15
F0 = 1.5e9
GRID = np.arange(1, 601) * 50e6


def winding(frequency, inductance=L, resistance=R, capacitance=C):
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    series = resistance + 1j * w * inductance
    if capacitance == 0:
        return series
    return series / (1 + 1j * w * capacitance * series)


def resonance(inductance=L, resistance=R, capacitance=C):
    # zero phase of R + jwL in parallel with C
    return math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)


# SERIES FIGURES

def test_series_resistor_and_inductor():
    inductance, q = windings.series_figures(winding(F0, capacitance=0), F0)
    assert inductance == pytest.approx(L, rel=1e-12)
    assert q == pytest.approx(2 * math.pi * F0 * L / R, rel=1e-12)


def test_capacitance_across_raises_the_inductance_seen():
    # 1/(1 - w^2 L C) to first order: 2.3% more inductance, 2.3% less Q
    inductance, q = windings.series_figures(winding(F0), F0)
    rise = 1 / (1 - (2 * math.pi * F0) ** 2 * L * C)
    assert inductance == pytest.approx(L * rise, rel=1e-3)
    assert q == pytest.approx(2 * math.pi * F0 * L / R / rise, rel=2e-3)


@pytest.mark.parametrize("impedance", [2 - 47j, -2 + 47j, 0 + 47j, complex(math.nan, 47), complex(2, math.inf)])
def test_series_figures_refuse_an_impossible_winding(impedance):
    with pytest.raises(ValueError):
        windings.series_figures(impedance, F0)


@pytest.mark.parametrize("frequency", [0.0, -F0, math.nan])
def test_series_figures_refuse_a_frequency(frequency):
    with pytest.raises(ValueError, match="frequency"):
        windings.series_figures(2 + 47j, frequency)


# SELF-RESONANCE

def test_self_resonance_of_the_ideal_winding():
    # 10.07 GHz, within 0.1% of 1/(2 pi sqrt(L C))
    expected = resonance()
    assert expected == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C)), rel=1e-3)
    assert windings.self_resonance(GRID, winding(GRID)) == pytest.approx(expected, rel=2e-3)


def test_self_resonance_of_a_lossy_winding():
    # 100 Ohm moves the zero phase 5.1% under 1/(2 pi sqrt(L C))
    expected = resonance(resistance=100.0)
    assert expected < 0.96 / (2 * math.pi * math.sqrt(L * C))
    assert windings.self_resonance(GRID, winding(GRID, resistance=100.0)) == pytest.approx(expected, rel=2e-3)


def test_lowest_crossing_is_taken():
    # a second winding in series with its own resonance at 4.5 GHz
    second = winding(GRID, inductance=25e-9, capacitance=50e-15)
    found = windings.self_resonance(GRID, winding(GRID) + second)
    assert found == pytest.approx(resonance(inductance=25e-9), rel=0.02)


def test_rising_crossing_is_not_a_self_resonance():
    # a series R, L, C: capacitive below 3.18 GHz, inductive above
    w = 2 * np.pi * GRID
    series = 2 + 1j * (w * 5e-9 - 1 / (w * 0.5e-12))
    with pytest.raises(ValueError, match="going down"):
        windings.self_resonance(GRID, series)


def test_sweep_that_stops_short_fails():
    short = GRID[GRID < 8e9]
    with pytest.raises(ValueError, match="does not cross"):
        windings.self_resonance(short, winding(short))


@pytest.mark.parametrize("edit", ["descending", "repeated", "nan", "short", "lengths", "negative"])
def test_garbled_sweep_fails(edit):
    frequency, impedance = GRID.copy(), winding(GRID)
    if edit == "descending":
        frequency, impedance = frequency[::-1], impedance[::-1]
    elif edit == "repeated":
        frequency[10] = frequency[9]
    elif edit == "nan":
        impedance[300] = complex(math.nan, 0)
    elif edit == "short":
        frequency, impedance = frequency[:1], impedance[:1]
    elif edit == "lengths":
        impedance = impedance[:-1]
    elif edit == "negative":
        frequency = frequency - 100e6
    with pytest.raises(ValueError):
        windings.self_resonance(frequency, impedance)


# FIGURES FROM A SWEEP

def test_winding_figures():
    figures = windings.winding_figures(GRID, winding(GRID))
    inductance, q = windings.series_figures(winding(F0), F0)
    assert figures["nh"] == pytest.approx(inductance * 1e9, rel=1e-9)
    assert figures["q"] == pytest.approx(q, rel=1e-9)
    assert figures["srf_ghz"] == pytest.approx(resonance() * 1e-9, rel=2e-3)


def test_winding_figures_need_the_point_at_1p5_ghz():
    grid = GRID + 10e6
    with pytest.raises(ValueError, match="no point"):
        windings.winding_figures(grid, winding(grid))


def test_impedances_from_a_table(tmp_path):
    impedance = winding(GRID)
    rows = ["frequency primary_re primary_im"]
    rows += [f"{f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(GRID, impedance)]
    (tmp_path / "windings.dat").write_text("\n".join(rows) + "\n")
    frequency, found = windings.read_impedances(tmp_path / "windings.dat", ["primary"])
    assert np.allclose(frequency, GRID, rtol=1e-10)
    assert np.allclose(found["primary"], impedance, rtol=1e-9)
    with pytest.raises(ValueError, match="secondary_re"):
        windings.read_impedances(tmp_path / "windings.dat", ["secondary"])
    with pytest.raises(FileNotFoundError):
        windings.read_impedances(tmp_path / "missing.dat", ["primary"])


# INSTANCE LINES

@pytest.mark.parametrize("line, cell", [
    ("Xwindings p pn sp sn ct vss balun lp=2.5n ls=12n", "balun"),
    ("xw p pn sp sn ct vss BALUN", "balun"),
    ("Xw p pn sp sn ct vss balun lp = 2.5n ls= 12n", "balun"),
    ("Xbalun np vss sp sn vss vss input_balun", "input_balun"),
    ("XCtp np vss sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 mult=1 m=1", "sky130_fd_pr__cap_mim_m3_1"),
    ("Lp p np 2.5n", None),
    ("* Xw p pn sp sn ct vss balun", None),
    ("", None),
])
def test_instance_cell(line, cell):
    assert windings.instance_cell(line) == cell
