import numpy as np
import pytest

from ophlna.diff_stability import bench, mixed_mode_two_ports, mu_figures, read_three_port

FREQUENCY = np.geomspace(10e6, 10e9, 25)
ROOT_HALF = np.sqrt(0.5)
# single-ended waves (in, p, n) to mixed-mode waves (in, d, c)
TO_MIXED = np.array([[1, 0, 0], [0, ROOT_HALF, -ROOT_HALF], [0, ROOT_HALF, ROOT_HALF]])


def write_table(path, frequency, s):
    """The table in the layout that the bench's wrdata writes."""
    names = [f"{part}_s{row}{column}" for row in (1, 2, 3) for column in (1, 2, 3) for part in ("re", "im")]
    rows = [" frequency " + " ".join(names)]
    for f, matrix in zip(frequency, s):
        values = [part(matrix[row, column]) for row in range(3) for column in range(3)
                  for part in (np.real, np.imag)]
        rows.append(f" {f:.10e} " + " ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def single_ended(mixed):
    """Single-ended S from mixed-mode S ordered (in, d, c), for real reference impedances."""
    return TO_MIXED.T @ mixed @ TO_MIXED


def lossy_balun(differential, common, count=len(FREQUENCY)):
    """Matched reciprocal network: the input reaches the differential output with gain
    `differential` and the common-mode output with `common`, nothing else."""
    s = np.zeros((count, 3, 3), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = (differential + common) * ROOT_HALF
    s[:, 0, 2] = s[:, 2, 0] = (common - differential) * ROOT_HALF
    return s


# KNOWN NETWORKS

def test_lossy_balun_mixed_mode():
    differential, common = mixed_mode_two_ports(FREQUENCY, lossy_balun(0.5, 0.1), 50.0)
    assert np.allclose(differential[:, 1, 0], 0.5) and np.allclose(differential[:, 0, 1], 0.5)
    assert np.allclose(common[:, 1, 0], 0.1)
    assert np.allclose(differential[:, [0, 1], [0, 1]], 0) and np.allclose(common[:, [0, 1], [0, 1]], 0)


def test_lossy_balun_mu():
    # matched: mu = 1 / |S21 S12|
    figures = mu_figures(FREQUENCY, lossy_balun(0.5, 0.1), 50.0)
    assert figures["mu_differential_min"] == pytest.approx(4.0, rel=1e-9)
    assert figures["mu_common_min"] == pytest.approx(100.0, rel=1e-9)
    assert figures["mu_min"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("output_reflection", [(0.5, 0.25), (0.25, 0.5)])
def test_unilateral_amplifier_with_mode_conversion(output_reflection):
    # unilateral: mu = 1 / |S22| whatever S11 and the gain; the d-c conversion stays outside
    # both two-ports
    differential_reflection, common_reflection = output_reflection
    mixed = np.zeros((len(FREQUENCY), 3, 3), dtype=complex)
    mixed[:, 0, 0] = 0.3j
    mixed[:, 1, 0] = 5.0
    mixed[:, 2, 0] = -0.5
    mixed[:, 1, 1] = differential_reflection
    mixed[:, 2, 2] = common_reflection
    mixed[:, 1, 2] = mixed[:, 2, 1] = 0.2
    figures = mu_figures(FREQUENCY, single_ended(mixed), 50.0)
    assert figures["mu_differential_min"] == pytest.approx(1 / differential_reflection, rel=1e-9)
    assert figures["mu_common_min"] == pytest.approx(1 / common_reflection, rel=1e-9)
    assert figures["mu_min"] == pytest.approx(2.0, rel=1e-9)


# WORST OF BOTH

@pytest.mark.parametrize("gains, worst", [((0.5, 0.1), "differential"), ((0.1, 0.5), "common")])
def test_the_lesser_two_port_is_picked(tmp_path, gains, worst):
    path = write_table(tmp_path / "lna_s3p.dat", FREQUENCY, lossy_balun(*gains))
    figures = mu_figures(*read_three_port(path), 50.0)
    other = "common" if worst == "differential" else "differential"
    assert figures["mu_min"] == pytest.approx(4.0, rel=1e-6)
    assert figures[f"mu_{worst}_min"] == pytest.approx(4.0, rel=1e-6)
    assert figures[f"mu_{other}_min"] == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_frequency_in_either_order(order):
    # the differential output reflection rises along the sweep, or falls
    reflection = np.linspace(0.2, 0.8, len(FREQUENCY))[::order]
    mixed = np.zeros((len(FREQUENCY), 3, 3), dtype=complex)
    mixed[:, 1, 0] = 3.0
    mixed[:, 1, 1] = reflection
    mixed[:, 2, 0] = 0.1
    mixed[:, 0, 2] = 0.1
    figures = mu_figures(FREQUENCY, single_ended(mixed), 50.0)
    assert figures["mu_differential_min"] == pytest.approx(1 / 0.8, rel=1e-9)
    assert figures["mu_differential_min_hz"] == pytest.approx(FREQUENCY[-1 if order == 1 else 0])
    assert figures["mu_common_min"] == pytest.approx(100.0, rel=1e-9)


def test_band_not_covered():
    frequency = np.geomspace(100e6, 10e9, 11)
    with pytest.raises(ValueError, match="covers"):
        mu_figures(frequency, lossy_balun(0.5, 0.1, len(frequency)), 50.0)


def test_reference_impedance_must_be_positive():
    with pytest.raises(ValueError):
        mixed_mode_two_ports(FREQUENCY, lossy_balun(0.5, 0.1), 0.0)


# POST

def write_log(directory, core_a, core_b):
    (directory / "run.log").write_text(f"core_a_ma = {core_a}\ncore_b_ma = {core_b}\nz0_ohm = 50\n")


def test_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_log(tmp_path, 1.9, 1.8)
    write_table(tmp_path / "lna_s3p.dat", FREQUENCY, lossy_balun(0.1, 0.5))
    lines = bench()
    assert "mu_min = 4" in lines
    assert "mu_differential_min = 100" in lines


@pytest.mark.parametrize("currents", [(0.4, 1.9), (1.9, 0.4)])
def test_dead_half_gives_no_mu(tmp_path, monkeypatch, currents):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_log(tmp_path, *currents)
    write_table(tmp_path / "lna_s3p.dat", FREQUENCY, lossy_balun(0.5, 0.1))
    lines = bench()
    assert len(lines) == 1 and lines[0].startswith("no mu_min") and "0.4 mA" in lines[0]


def test_current_not_printed(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("core_a_ma = 1.9\nz0_ohm = 50\n")
    write_table(tmp_path / "lna_s3p.dat", FREQUENCY, lossy_balun(0.5, 0.1))
    with pytest.raises(ValueError, match="core_b_ma"):
        bench()


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_three_port(tmp_path / "lna_s3p.dat")


@pytest.mark.parametrize("edit", ["truncate", "text", "nan", "no_column", "empty", "header_only", "reversed"])
def test_garbled_file(tmp_path, edit):
    path = write_table(tmp_path / "lna_s3p.dat", FREQUENCY, lossy_balun(0.5, 0.1))
    lines = path.read_text().splitlines()
    if edit == "truncate":
        lines[5] = " ".join(lines[5].split()[:12])
    elif edit == "text":
        words = lines[5].split()
        words[3] = "abc"
        lines[5] = " ".join(words)
    elif edit == "nan":
        words = lines[5].split()
        words[3] = "nan"
        lines[5] = " ".join(words)
    elif edit == "no_column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif edit == "empty":
        lines = []
    elif edit == "header_only":
        lines = lines[:1]
    elif edit == "reversed":
        lines = lines[:1] + lines[:0:-1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_three_port(path)
