import math
import shutil
import subprocess

import pytest

from ophlna import noise, tables

DECK = "tests/cases/attenuator_3db.sp"
LOSS = 10 ** (3 / 10)


def measured_nf_db(tmp_path, celsius):
    """The rf bench's noise arithmetic on ngspice's .noise of the attenuator at one temperature."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    text = open(DECK).read().replace(".options sparse", f".options sparse\n.temp {celsius}")
    deck = tmp_path / "attenuator.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    inoise = tables.read_figures(done.stdout, ["inoise_emf"])["inoise_emf"]
    return noise.noise_figure_db(inoise ** 2, 50.0)


@pytest.mark.parametrize("celsius", [16.85, 27.0, 85.0])
def test_attenuator_reads_its_known_noise_figure(tmp_path, celsius):
    # An attenuator at T has F = 1 + (L - 1) T / 290 K: 3.01 dB at 290 K, 3.09 dB at 27 C, 3.49 dB at 85 C.
    expected = 10 * math.log10(1 + (LOSS - 1) * (celsius + 273.15) / noise.T0)
    assert measured_nf_db(tmp_path, celsius) == pytest.approx(expected, abs=0.01)

