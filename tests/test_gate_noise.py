import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ophlna import noise, tables

ROOT = Path(__file__).parent.parent
DECK = ROOT / "tests/cases/gate_noise_ideal.sp"
BENCH = ROOT / "benches/rf.sp"
LOOP = "foreach c 0.395 -0.395"
BENCH_NODES = {"xdut.xcore.g1": "g", "xdut.s1": "s", "xdut.xcore.xcascode_d1": "d"}
SHARED_BLOCKS = ["* INDUCED GATE NOISE", "* INJECTION SIZE", "* GATE NOISE, CORRELATED",
                 "* DRAIN NOISE REPLICA", "* GATE NOISE, UNCORRELATED"]


def hand_noise_factor(c, celsius):
    """F of the ideal stage with gate noise of correlation j c, worked by hand."""
    # w0 = 9.42478e9 rad/s, wT = 50 mS/500 fF = 1e11 rad/s
    # Q_L = 1/(w0 Cgs Rs) = 1/(9.42478e9 * 500f * 50) = 4.24413
    # delta alpha^2/(5 gamma) = 2/5 * 0.8^2 = 0.256, whose root is 0.505964
    # chi = 1 - 2 c 0.505964 + 0.256 * (1 + 4.24413^2) = 5.86724 - 1.01193 c
    # equation (15): gamma gd0 Rs (w0/wT)^2 = 1.25 * 62.5m * 50 * 0.0942478^2 = 0.0346978
    # the device's noise is at the deck's temperature, the source's at 290 K
    chi = 5.86724 - 1.01193 * c
    return 1 + (celsius + 273.15) / 290 * 0.0346978 * chi


def run_deck(folder, text):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    deck = folder / "gate_noise.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def deck_text(correlations=(0.395, -0.395), celsius=16.85):
    text = DECK.read_text()
    assert LOOP in text and ".temp 16.85" in text
    text = text.replace(LOOP, "foreach c " + " ".join(f"{c:g}" for c in correlations))
    return text.replace(".temp 16.85", f".temp {celsius}")


def correlated_runs(log):
    """(c, F) for each correlated run, in the order the deck ran them."""
    values = tables.read_figures(log, ["inoise_emf", "inoise_replica", "inoise_gate_uncorrelated"])
    correlations = [float(value) for value in re.findall(r"^gate_c = (\S+)$", log, re.MULTILINE)]
    densities = [float(value) ** 2 for value in re.findall(r"^inoise_gate = (\S+)$", log, re.MULTILINE)]
    if not correlations or len(correlations) != len(densities):
        raise ValueError(f"{len(correlations)} correlations against {len(densities)} correlated runs")
    runs = [(c, noise.injected_noise_factor(values["inoise_emf"] ** 2, values["inoise_replica"] ** 2,
                                            density, 50.0))
            for c, density in zip(correlations, densities)]
    return runs, values


def blocks(text, nodes=None):
    """The lines under each shared header, comments and blank lines left out."""
    for old, new in (nodes or {}).items():
        text = text.replace(old, new)
    found = {}
    lines = [line.strip() for line in text.splitlines()]
    for header in SHARED_BLOCKS:
        assert lines.count(header) == 1, header
        body = []
        for line in lines[lines.index(header) + 1:]:
            if not line or line in ("end", ".endc"):
                break
            if not line.startswith("*"):
                body.append(line)
        found[header] = body
    return found


# KNOWN ANSWER

@pytest.mark.parametrize("correlations", [(0.395, -0.395), (-0.395, 0.395)])
@pytest.mark.parametrize("celsius", [16.85, 85.0])
def test_ideal_stage_reads_its_hand_noise_factor(tmp_path, correlations, celsius):
    runs, values = correlated_runs(run_deck(tmp_path, deck_text(correlations, celsius)))
    assert [c for c, _ in runs] == pytest.approx(list(correlations))
    for c, factor in runs:
        assert factor == pytest.approx(hand_noise_factor(c, celsius), abs=1e-4)

    # +j0.395 lowers the noise: 1.18971 against 1.21745 at 290 K
    plus = dict(runs)[0.395]
    minus = dict(runs)[-0.395]
    assert minus - plus == pytest.approx(2 * 1.01193 * 0.395 * 0.0346978 * (celsius + 273.15) / 290, rel=1e-3)

    # c = 0 and the replica alone, which doubles the drain noise
    assert noise.noise_factor(values["inoise_gate_uncorrelated"] ** 2, 50.0) == pytest.approx(
        hand_noise_factor(0.0, celsius), abs=1e-4)
    assert noise.noise_factor(values["inoise_replica"] ** 2, 50.0) - 1 == pytest.approx(
        2 * (celsius + 273.15) / 290 * 0.0346978, rel=1e-4)


def test_full_correlation(tmp_path):
    # |c| = 1 leaves no uncorrelated part: chi = 5.86724 -+ 1.01193
    runs, _ = correlated_runs(run_deck(tmp_path, deck_text((1.0, -1.0))))
    assert dict(runs)[1.0] == pytest.approx(hand_noise_factor(1.0, 16.85), abs=1e-4)
    assert dict(runs)[-1.0] == pytest.approx(hand_noise_factor(-1.0, 16.85), abs=1e-4)


def test_a_swapped_quadrature_copy_is_caught(tmp_path):
    text = deck_text().replace("Gc g s quadrature 0 0", "Gc s g quadrature 0 0")
    runs, _ = correlated_runs(run_deck(tmp_path, text))
    assert dict(runs)[0.395] == pytest.approx(hand_noise_factor(-0.395, 16.85), abs=1e-4)
    assert dict(runs)[0.395] != pytest.approx(hand_noise_factor(0.395, 16.85), abs=1e-4)


# THE BENCH'S OWN INJECTION

def test_the_rf_bench_injects_the_same_way():
    assert blocks(BENCH.read_text(), BENCH_NODES) == blocks(DECK.read_text())


# MISSING OR GARBLED

def test_a_missing_correlated_run_fails(tmp_path):
    log = run_deck(tmp_path, deck_text()).replace("inoise_gate = ", "inoise_other = ", 1)
    with pytest.raises(ValueError, match="correlated runs"):
        correlated_runs(log)


@pytest.mark.parametrize("name", ["inoise_replica", "inoise_emf"])
def test_a_garbled_density_fails(tmp_path, name):
    log = re.sub(rf"^{name} = \S+$", f"{name} = failed", run_deck(tmp_path, deck_text()), flags=re.MULTILINE)
    with pytest.raises(ValueError, match=name):
        correlated_runs(log)


def test_a_deck_without_its_replica_fails(tmp_path):
    text = deck_text().replace("Fdr d s Vdr 0\n", "")
    with pytest.raises(ValueError, match="added no drain noise"):
        correlated_runs(run_deck(tmp_path, text))


@pytest.mark.parametrize("main, replica, correlated", [
    (1e-19, 0.5e-19, 2e-19),
    (1e-19, 1e-19, 2e-19),
    (math.nan, 2e-19, 3e-19),
    (1e-19, 2e-19, -3e-19),
    (1e-19, math.inf, 3e-19),
])
def test_injected_noise_factor_refuses_bad_input(main, replica, correlated):
    with pytest.raises(ValueError):
        noise.injected_noise_factor(main, replica, correlated, 50.0)


def test_injected_noise_factor_takes_the_replica_out():
    source = 4 * noise.BOLTZMANN * noise.T0 * 50.0
    # main 0.5, replica adds 0.1, gate and cross terms add 0.03 on top of it
    factor = noise.injected_noise_factor(0.5 * source, 0.6 * source, 0.63 * source, 50.0)
    assert factor == pytest.approx(1.53, rel=1e-12)
    # the replica and the correlated run swapped read 0.07 lower
    assert noise.injected_noise_factor(0.5 * source, 0.63 * source, 0.6 * source, 50.0) == pytest.approx(
        1.47, rel=1e-12)


def test_gate_noise_density():
    # delta/gamma 2, S_id 1e-22 A^2/Hz, gd0 50 mS, Cgs 800 fF at 1.5 GHz:
    # 2 * 1e-22 * (9.42478e9 * 800f)^2 / (5 * 0.05^2) = 2e-22 * 5.68489e-5 / 0.0125 = 9.09583e-25
    density = noise.gate_noise_density(1e-22, 0.05, 800e-15, 1.5e9, 2.0)
    assert density == pytest.approx(9.09583e-25, rel=1e-5, abs=0)
    with pytest.raises(ValueError):
        noise.gate_noise_density(1e-22, 0.0, 800e-15, 1.5e9, 2.0)
