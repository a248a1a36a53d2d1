import math
import re

import numpy as np
import pytest

from ophlna import diff, diff_wake, wake

F0 = 1.5e9
PERIOD = 1 / F0
STEP = PERIOD / 24
LENGTH = 400e-9
SUPPLY = 1.8
EMF = 0.01
CLOSED_DB = 3.0         # closed-bypass level below final
RISE = 30e-9            # carrier appears, after en
BIAS_TAU = 5e-9
G1_FINAL = 0.7
VB_FINAL = 0.6

# From the closed level, final - (final - closed) exp(-t / tau) enters the 1 dB band at
# t = tau ln((1 - 10^(-3/20)) / (1 - 10^(-1/20))), 0.9886 tau.
ENTRY_FACTOR = math.log((1 - 10 ** (-CLOSED_DB / 20)) / (1 - 10 ** (-1 / 20)))

# g1, the larger bias, is within 5 mV at en + 5 ns ln(0.7 / 5 mV)
SETTLE_NS = BIAS_TAU * 1e9 * math.log(G1_FINAL / 5e-3)

SHORTEST = 1

# copy: en, hold, release, envelope tau (ns), gain, half a and half b stack currents and
# supply current (mA). Setting 0 holds the least gain and the largest rest current; copy 6
# the slowest supported wake-up, copy 4 the slowest at setting 1; copy 3 the least half a,
# copy 4 the least half b.
COPIES = {1: (10, 0, 50, 10, 10.0, 1.90, 1.92, 4.30),
          2: (11, 0, 90, 30, 9.0, 1.91, 1.89, 4.40),
          3: (10, 1, 100, 15, 10.5, 1.88, 1.93, 4.20),
          4: (11, 1, 130, 25, 9.5, 1.93, 1.87, 4.25),
          5: (10, 3, 160, 12, 11.0, 1.92, 1.91, 4.35),
          6: (11, 3, 170, 20, 12.0, 1.89, 1.90, 4.30)}


def wakeup_ns(entry):
    en, _, release, tau = entry[:4]
    return release + tau * ENTRY_FACTOR - en


def record_time(length=LENGTH):
    return np.arange(round(length / STEP) + 1) * STEP


def copy_columns(entry, time, common=0.5):
    """Columns of one copy as the bench writes them.

    The differential envelope sits CLOSED_DB below final from en + RISE to the release and
    then rises to final with the entry's tau. Both outputs also carry a common-mode carrier
    of `common` times the final amplitude, starting at the release and decaying with 30 ns,
    which leaves the differential envelope alone.
    """
    en, _, release, tau, gain, half_a, half_b, supply = entry
    en, release, tau = en * 1e-9, release * 1e-9, tau * 1e-9
    final = gain * EMF
    closed = final * 10 ** (-CLOSED_DB / 20)
    level = np.where(time >= en + RISE, closed, 0.0)
    after = np.clip(time - release, 0.0, None)
    level = np.where(time >= release, final - (final - closed) * np.exp(-after / tau), level)
    carrier = 2 * math.pi * F0 * time
    differential = level * np.sin(carrier)
    common_mode = np.where(time >= release, common * final * np.exp(-after / 30e-9), 0.0) * np.cos(carrier)

    def bias(value):
        return np.where(time > en, value * (1 - np.exp(-(time - en) / BIAS_TAU)), 0.0)

    # each half's Ld carries the carrier as well
    ripple = 0.2e-3 * np.sin(carrier)
    return {"outp": common_mode + differential / 2, "outn": common_mode - differential / 2,
            "byp": np.where(time < release, SUPPLY, 0.0),
            "rdy": np.where(time >= release + 1e-9, SUPPLY, 0.0),
            "g1a": bias(G1_FINAL), "g1b": bias(G1_FINAL), "vba": bias(VB_FINAL), "vbb": bias(VB_FINAL),
            "idd": np.full(len(time), supply * 1e-3),
            "ia": half_a * 1e-3 + ripple, "ib": half_b * 1e-3 - ripple}


def copy_result(entry, columns, time):
    return wake.wake_copy(time, diff_wake.copy_signals(columns), F0, entry[0] * 1e-9, SUPPLY,
                          diff_wake.SETTLE_SIGNALS)


def swapped(first, second):
    copies = dict(COPIES)
    copies[first], copies[second] = COPIES[second], COPIES[first]
    return copies


def to_figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


# FILES

def write_case(folder, copies=COPIES, change=None):
    """wake.dat and run.log of the deck; change(k, columns) may alter a copy's columns."""
    time = record_time()
    columns, names = [time], ["time"]
    log = {"f0_hz": F0, "emf_amplitude_v": EMF, "supply_v": SUPPLY,
           "shortest_supported_hold": float(SHORTEST), "copies": float(len(copies))}
    for k, entry in copies.items():
        signals = copy_columns(entry, time)
        if change is not None:
            change(k, signals)
        for name in diff_wake.COPY_COLUMNS:
            columns.append(signals[name])
            names.append(f"{name}{k}")
        log[f"copy{k}_en_ns"] = float(entry[0])
        log[f"copy{k}_hold"] = float(entry[1])
    np.savetxt(folder / "wake.dat", np.column_stack(columns), fmt="%.10e",
               header=" ".join(names), comments="")
    write_log(folder, log)
    return log


def write_log(folder, log):
    (folder / "run.log").write_text("".join(f"{name} = {value!r}\n" for name, value in log.items()))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = diff.main(["wake"])
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    return code, figures


# KNOWN ANSWERS

@pytest.mark.parametrize("copies", [COPIES, swapped(3, 4), swapped(5, 6), swapped(1, 6), swapped(2, 4),
                                    dict(zip(COPIES, reversed(COPIES.values())))])
def test_diff_wake_known_answers_in_either_order(tmp_path, monkeypatch, capsys, copies):
    write_case(tmp_path, copies)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["wakeup_ns"] == pytest.approx(wakeup_ns(COPIES[6]), abs=PERIOD * 1e9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(wakeup_ns(COPIES[4]), abs=PERIOD * 1e9)
    assert figures["setting0_wakeup_ns"] == pytest.approx(wakeup_ns(COPIES[2]), abs=PERIOD * 1e9)
    assert figures["closed_deficit_db"] == pytest.approx(CLOSED_DB, abs=1e-6)
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(9.0), abs=1e-3)
    assert figures["power_mw"] == pytest.approx(SUPPLY * 4.40, rel=1e-6)
    assert figures["settle_margin_ns"] == pytest.approx(100 - 10 - SETTLE_NS, abs=PERIOD * 1e9)
    assert figures["half_a_ma"] == pytest.approx(1.88, rel=1e-3)
    assert figures["half_b_ma"] == pytest.approx(1.87, rel=1e-3)
    assert figures["bias_ma"] == pytest.approx(4.40 - 1.91 - 1.89, abs=2e-3)
    for k, entry in copies.items():
        assert figures[f"copy{k}_wakeup_ns"] == pytest.approx(wakeup_ns(entry), abs=PERIOD * 1e9)
        assert figures[f"copy{k}_half_a_ma"] == pytest.approx(entry[5], rel=1e-3)
        assert figures[f"copy{k}_half_b_ma"] == pytest.approx(entry[6], rel=1e-3)


@pytest.mark.parametrize("tau", [10, 20, 40])
def test_diff_wake_follows_the_envelope_time_constant(tau):
    time = record_time()
    entry = (10, 3, 160, tau, 11.0, 1.9, 1.9, 4.3)
    result = copy_result(entry, copy_columns(entry, time), time)
    assert result["wakeup"] * 1e9 == pytest.approx(150 + tau * ENTRY_FACTOR, abs=PERIOD * 1e9)
    assert result["final"] == pytest.approx(11.0 * EMF, rel=2e-3)


def test_diff_wake_common_mode_is_left_out():
    time = record_time()
    entry = COPIES[5]
    quiet = copy_result(entry, copy_columns(entry, time, common=0.0), time)
    loud = copy_columns(entry, time, common=2.0)
    assert copy_result(entry, loud, time)["wakeup"] == pytest.approx(quiet["wakeup"], abs=1e-12)
    # one side alone would wake later, so the post must take the difference
    one_side = wake.wake_copy(time, dict(loud, out=loud["outp"]), F0, entry[0] * 1e-9, SUPPLY,
                              diff_wake.SETTLE_SIGNALS)
    assert one_side["wakeup"] > quiet["wakeup"] + 20e-9


def test_diff_wake_outputs_swapped_read_the_same(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    _, plain = run(tmp_path, monkeypatch, capsys)

    def swap(k, columns):
        if k == 4:
            columns["outp"], columns["outn"] = columns["outn"], columns["outp"]

    write_case(tmp_path, change=swap)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == pytest.approx(plain, abs=1e-9)


@pytest.mark.parametrize("node", ["g1a", "g1b", "vba", "vbb"])
@pytest.mark.parametrize("k", [3, 4])
def test_diff_wake_settle_margin_reads_every_half(node, k):
    time = record_time()
    results, holds = {}, {}
    for number, entry in COPIES.items():
        columns = copy_columns(entry, time)
        if number == k:
            # one bias node steps by 10 mV 5 ns after the release
            columns[node] = columns[node] + np.where(time >= (entry[2] + 5) * 1e-9, 0.01, 0.0)
        results[number] = copy_result(entry, columns, time)
        holds[number] = entry[1]
    figures = to_figures(wake.wake_lines(results, holds, SHORTEST, EMF, SUPPLY))
    assert figures[f"copy{k}_settle_margin_ns"] == pytest.approx(-5, abs=PERIOD * 1e9)
    assert figures["settle_margin_ns"] == pytest.approx(-5, abs=PERIOD * 1e9)


# REFUSED RECORDS

def test_diff_wake_bypass_rising_at_the_release(tmp_path, monkeypatch, capsys):
    def invert(k, columns):
        if k == 5:
            columns["byp"] = SUPPLY - columns["byp"]

    write_case(tmp_path, change=invert)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "wakeup_ns" not in figures and "copy5_wakeup_ns" not in figures
    assert figures["wakeup_shortest_ns"] == pytest.approx(wakeup_ns(COPIES[4]), abs=PERIOD * 1e9)


def test_diff_wake_halves_in_phase(tmp_path, monkeypatch, capsys):
    # both halves driven alike: no differential carrier at all
    def same(k, columns):
        if k == 2:
            columns["outn"] = columns["outp"]

    write_case(tmp_path, change=same)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures


def test_diff_wake_missing_record(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    (tmp_path / "wake.dat").unlink()
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["outn3", "ib6", "vbb2", "g1a1"])
def test_diff_wake_missing_column(tmp_path, monkeypatch, capsys, name):
    write_case(tmp_path)
    path = tmp_path / "wake.dat"
    header, rest = path.read_text().split("\n", 1)
    path.write_text(re.sub(rf"\b{name}\b", "other", header) + "\n" + rest)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures


def test_diff_wake_garbled_value(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace(lines[300].split()[13], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures


def test_diff_wake_truncated_row(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["copy4_en_ns", "copy2_hold", "emf_amplitude_v", "copies"])
def test_diff_wake_missing_log_figure(tmp_path, monkeypatch, capsys, name):
    log = write_case(tmp_path)
    del log[name]
    write_log(tmp_path, log)
    code, figures = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
