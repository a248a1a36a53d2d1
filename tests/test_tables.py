import math
from pathlib import Path

import numpy as np
import pytest

from ophlna.tables import read_figures, read_repeated, read_table

CASES = Path(__file__).parent / "cases"


# FIGURES

def test_figures_from_ngspice_log():
    text = (CASES / "measures.log").read_text()
    values = read_figures(text, ["vmax", "tcross", "vavg", "tau_ns", "flag"])
    assert values == {"vmax": 0.9936635, "tcross": 1.74335e-09, "vavg": 0.5109816,
                      "tau_ns": 1.0, "flag": 1.0}


def test_failed_measure_is_refused():
    text = (CASES / "measures.log").read_text()
    with pytest.raises(ValueError, match="never"):
        read_figures(text, ["never"])


def test_failed_measure_with_a_stale_value_is_refused():
    text = "x = 1.0\n meas tran x when v(out)=5 failed!\n"
    with pytest.raises(ValueError, match="failed"):
        read_figures(text, ["x"])


def test_missing_figure():
    with pytest.raises(ValueError, match="gain_db"):
        read_figures("nf_db = 1.5\n", ["nf_db", "gain_db"])


def test_repeated_figure():
    assert read_figures("a = 2\na = 2.0\n", ["a"]) == {"a": 2.0}
    with pytest.raises(ValueError, match="twice"):
        read_figures("a = 2\na = 3\n", ["a"])


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "-inf", "1.5meg", ""])
def test_value_that_is_not_a_number(value):
    with pytest.raises(ValueError, match="not"):
        read_figures(f"a = {value}\n", ["a"])


def test_other_names_are_ignored():
    text = "ab = failed\nTotal analysis time (seconds) = 0.1\na = 4e-3 at= 1e-9\n"
    assert read_figures(text, ["a"]) == {"a": 4e-3}


# TABLES

def test_transient_table_from_ngspice():
    table = read_table(CASES / "rc_tran.dat", ["time", "v(out)", "v(in)"])
    assert len(table["time"]) == 41
    assert np.allclose(np.diff(table["time"]), 0.5e-9, rtol=1e-9)
    assert table["v(in)"].max() == 1.0
    assert table["v(out)"][0] == 0.0


def test_ac_real_parts_from_ngspice():
    table = read_table(CASES / "rc_ac_real.dat", ["frequency", "out_re", "out_im"])
    corner = 1.0 / (2 * math.pi * 1e3 * 1e-12)
    expected = 1.0 / np.sqrt(1.0 + (table["frequency"] / corner) ** 2)
    assert np.allclose(np.hypot(table["out_re"], table["out_im"]), expected, rtol=1e-6)
    assert np.all(table["out_im"] < 0)


def test_complex_vector_is_refused():
    with pytest.raises(ValueError, match="complex"):
        read_table(CASES / "rc_ac_complex.dat", ["frequency", "v(out)"])


def test_comma_separated_table(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("x,y\n1,10\n2,20\n")
    table = read_table(path, ["x", "y"])
    assert list(table["y"]) == [10.0, 20.0]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.dat", ["time"])


@pytest.mark.parametrize("text, message", [
    ("time vout\n0 1\n1 2\n", "vin"),
    ("time vin\n0 1\n1\n", "values under"),
    ("time vin\n0 1\n1 2 3\n", "values under"),
    ("time vin\n0 1\n1 abc\n", "abc"),
    ("time vin\n0 1\n1 nan\n", "finite"),
    ("time vin\n0 1\n", "at least 2"),
    ("time vin\n0 1\n0 2\n", "increasing"),
    ("time vin\n0 1\n2 2\n1 3\n", "increasing"),
    ("", "empty"),
])
def test_garbled_table(tmp_path, text, message):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path, ["time", "vin"])


def test_repeated_figure_in_order():
    text = "s11_db = -15\nnf_db = 3\ns11_db = -12.5\ns11_db = -14\n"
    assert read_repeated(text, "s11_db", 3) == [-15.0, -12.5, -14.0]


@pytest.mark.parametrize("text", ["s11_db = -15\ns11_db = -12.5\n", "s11_db = -15\ns11_db = nan\ns11_db = -1\n"])
def test_repeated_figure_short_or_garbled_fails(text):
    with pytest.raises(ValueError, match="s11_db"):
        read_repeated(text, "s11_db", 3)
