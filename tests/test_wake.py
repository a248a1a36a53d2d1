import math

import numpy as np
import pytest

from bench_run import log_text, run
from ophlna import wake

F0 = 1.5e9
PERIOD = 1 / F0
STEP = PERIOD / 24
LENGTH = 400e-9
SUPPLY = 1.8
EMF = 0.01
DIP_START = 2e-9    # after the release
DIP_END = 5e-9


def record_time(length=LENGTH):
    return np.arange(round(length / STEP) + 1) * STEP


def copy_signals(time, en, release, ready, rise, gain, deficit_db, dip_db, idd, phase=0.0, tau=5e-9):
    """Carrier at the closed level (deficit_db below final) from rise to the release, at
    dip_db below the closed level from DIP_START to DIP_END after the release, and final
    after that; g1 and vb approach 0.7 and 0.6 V with tau from en."""
    def bias(final):
        return np.where(time > en, final * (1 - np.exp(-(time - en) / tau)), 0.0)
    final = gain * EMF
    closed = final * 10 ** (-deficit_db / 20)
    level = np.where(time >= rise, closed, 0.0)
    level = np.where(time >= release + DIP_START, closed * 10 ** (-dip_db / 20), level)
    level = np.where(time >= release + DIP_END, final, level)
    return {"out": level * np.sin(2 * math.pi * F0 * time + math.radians(phase)),
            "byp": np.where(time < release, SUPPLY, 0.0),
            "rdy": np.where(time >= ready, SUPPLY, 0.0),
            "g1": bias(0.7), "vb": bias(0.6),
            "idd": np.full(len(time), idd)}


# copy: en, hold, release, rise, gain, deficit, dip, idd, RF phase (times in ns, levels in dB)
# Setting 0 is run but not supported. Its copies hold the largest deficit, step, dip and
# supply current, the least gain and the least settle margin, so that leaving them out of
# the supported worsts shows.
SHORTEST = 1
COPIES = {1: (10, 0, 50, 40, 10.0, 0.6, 0.3, 3.5e-3, 0),
          2: (11, 0, 90, 41, 9.0, 2.0, 1.8, 3.6e-3, 90),
          3: (10, 1, 100, 40, 10.5, 0.9, 0.2, 3.45e-3, 30),
          4: (11, 1, 130, 41, 9.5, 0.2, 0.7, 3.3e-3, 120),
          5: (10, 3, 160, 40, 11.0, 1.5, 0.0, 3.4e-3, 60),
          6: (11, 3, 170, 41, 12.0, 0.8, 0.5, 3.3e-3, 150)}

# copies 1 and 4 stay in the band through their dips, so they are awake at their rise; the
# others enter the band at the end of the dip, or of the closed level where there is no dip
WAKEUP_NS = {1: 30, 2: 84, 3: 95, 4: 30, 5: 155, 6: 164}

# g1, the larger bias, is within 5 mV at en + 5 ns * ln(0.7 / 0.005) = en + 24.7 ns
SETTLE_NS = 5 * math.log(0.7 / 5e-3)


def signals_of(entry, time):
    en, _, release, rise, gain, deficit, dip, idd, phase = entry
    return copy_signals(time, en * 1e-9, release * 1e-9, release * 1e-9 + 1e-9, rise * 1e-9,
                        gain, deficit, dip, idd, phase)


def wake_results(copies):
    time = record_time()
    results, holds = {}, {}
    for k, entry in copies.items():
        results[k] = wake.wake_copy(time, signals_of(entry, time), F0, entry[0] * 1e-9, SUPPLY)
        holds[k] = entry[1]
    return results, holds


def wake_lines(results, holds, shortest=SHORTEST):
    return wake.wake_lines(results, holds, shortest, EMF, SUPPLY)


def lines_to_figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


def swapped(first, second):
    copies = dict(COPIES)
    copies[first], copies[second] = COPIES[second], COPIES[first]
    return copies


# KNOWN ANSWERS

@pytest.mark.parametrize("copies", [COPIES, swapped(1, 2), swapped(3, 4), swapped(5, 6), swapped(1, 6),
                                    swapped(2, 3), swapped(4, 5), swapped(3, 6),
                                    dict(zip(COPIES, reversed(COPIES.values())))])
def test_wake_worst_copies_in_either_order(copies):
    figures = lines_to_figures(wake_lines(*wake_results(copies)))
    assert figures["wakeup_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(95.0, abs=PERIOD * 1e9)
    assert figures["closed_deficit_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["release_step_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["release_dip_db"] == pytest.approx(0.7, abs=1e-6)
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(9.0), abs=1e-4)
    assert figures["power_mw"] == pytest.approx(1.8 * 3.6, rel=1e-5)
    assert figures["settle_margin_ns"] == pytest.approx(100 - 10 - SETTLE_NS, abs=0.2)
    assert figures["setting0_wakeup_ns"] == pytest.approx(84.0, abs=PERIOD * 1e9)
    assert figures["setting0_settle_margin_ns"] == pytest.approx(50 - 10 - SETTLE_NS, abs=0.2)
    for k, entry in copies.items():
        original = next(number for number, value in COPIES.items() if value == entry)
        en, _, release, _, _, deficit, dip, _, _ = entry
        assert figures[f"copy{k}_wakeup_ns"] == pytest.approx(WAKEUP_NS[original], abs=PERIOD * 1e9)
        assert figures[f"copy{k}_closed_deficit_db"] == pytest.approx(deficit, abs=1e-6)
        assert figures[f"copy{k}_release_step_db"] == pytest.approx(max(deficit, dip), abs=1e-6)
        assert figures[f"copy{k}_release_dip_db"] == pytest.approx(dip, abs=1e-6)
        assert figures[f"copy{k}_settle_margin_ns"] == pytest.approx(release - en - SETTLE_NS, abs=PERIOD * 1e9)


# SUPPORTED AND UNSUPPORTED SETTINGS

@pytest.mark.parametrize("slow", [1, 2])
def test_wake_slow_setting0_copy_moves_only_its_own_figures(slow):
    copies = dict(COPIES)
    en, hold, _, rise, gain, _, _, idd, phase = COPIES[slow]
    # closed 3 dB low until a release at 185 ns, as when the gate creeps up through Rbig
    copies[slow] = (en, hold, 185, rise, gain, 3.0, 0.0, idd, phase)
    figures = lines_to_figures(wake_lines(*wake_results(copies)))
    assert figures["setting0_wakeup_ns"] == pytest.approx(185 + 5 - en, abs=PERIOD * 1e9)
    assert figures["wakeup_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(95.0, abs=PERIOD * 1e9)
    assert figures["closed_deficit_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["release_step_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["settle_margin_ns"] == pytest.approx(100 - 10 - SETTLE_NS, abs=0.2)


def test_wake_every_setting_supported():
    lines = wake_lines(*wake_results(COPIES), shortest=0)
    figures = lines_to_figures(lines)
    assert figures["wakeup_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(84.0, abs=PERIOD * 1e9)
    assert figures["closed_deficit_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["release_step_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["release_dip_db"] == pytest.approx(1.8, abs=1e-6)
    assert figures["settle_margin_ns"] == pytest.approx(50 - 10 - SETTLE_NS, abs=0.2)
    assert not any(name.startswith("setting") for name in figures)


def test_wake_only_the_longest_setting_supported():
    figures = lines_to_figures(wake_lines(*wake_results(COPIES), shortest=3))
    assert figures["wakeup_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["closed_deficit_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["release_dip_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["settle_margin_ns"] == pytest.approx(160 - 10 - SETTLE_NS, abs=0.2)
    assert figures["setting0_wakeup_ns"] == pytest.approx(84.0, abs=PERIOD * 1e9)
    assert figures["setting1_wakeup_ns"] == pytest.approx(95.0, abs=PERIOD * 1e9)
    assert figures["setting1_settle_margin_ns"] == pytest.approx(100 - 10 - SETTLE_NS, abs=0.2)


@pytest.mark.parametrize("shortest", [2, 4])
def test_wake_shortest_setting_that_no_copy_runs(shortest):
    with pytest.raises(ValueError, match=f"shortest supported setting {shortest}"):
        wake_lines(*wake_results(COPIES), shortest=shortest)


def test_wake_closed_level_above_final():
    time = record_time()
    signals = signals_of((10, 3, 160, 40, 10.0, -0.7, 0.0, 3.5e-3, 0), time)
    result = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    assert result["deficit"] == pytest.approx(-0.7, abs=1e-6)
    assert result["step"] == pytest.approx(0.7, abs=1e-6)
    assert result["dip"] == pytest.approx(0.7, abs=1e-6)


def test_wake_step_is_taken_from_the_last_closed_period():
    time = record_time()
    release = 160.2e-9
    final = 11.0 * EMF
    # -1.5 dB, then -0.5 dB from 158 ns, three whole periods before the release, then final
    change = 158e-9 - STEP / 2
    level = np.where(time >= 40e-9, final * 10 ** (-1.5 / 20), 0.0)
    level = np.where(time >= change, final * 10 ** (-0.5 / 20), level)
    level = np.where(time >= release + DIP_END, final, level)
    signals = signals_of(COPIES[3], time)
    signals["out"] = level * np.sin(2 * math.pi * F0 * time)
    signals["byp"] = np.where(time < release, SUPPLY, 0.0)
    result = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    assert result["step"] == pytest.approx(0.5, abs=1e-6)
    assert result["dip"] == pytest.approx(0, abs=1e-9)
    # the closed window holds 7 whole periods, 3 of them at -0.5 dB
    closed = (4 * 10 ** (-1.5 / 20) + 3 * 10 ** (-0.5 / 20)) / 7
    assert result["deficit"] == pytest.approx(-20 * math.log10(closed), abs=1e-6)


def test_wake_excursion_after_the_step_window_is_left_out():
    time = record_time()
    signals = signals_of(COPIES[1], time)
    final = 10.0 * EMF
    later = (time >= 50e-9 + wake.STEP_WINDOW + PERIOD) & (time < 50e-9 + wake.STEP_WINDOW + 5e-9)
    signals["out"] = np.where(later, 0.5 * signals["out"], signals["out"])
    result = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    assert result["step"] == pytest.approx(0.6, abs=1e-6)
    assert result["dip"] == pytest.approx(0.3, abs=1e-6)
    # inside the window it counts
    signals = signals_of(COPIES[1], time)
    inside = (time >= 50e-9 + 30e-9) & (time < 50e-9 + 35e-9)
    signals["out"] = np.where(inside, 0.5 * signals["out"], signals["out"])
    result = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    assert result["dip"] == pytest.approx(20 * math.log10(2 * 10 ** (-0.6 / 20)), abs=1e-6)


# RELEASE BEFORE THE BIAS HAS SETTLED

@pytest.mark.parametrize("early", [3, 5])
def test_wake_deficit_leaves_out_a_copy_released_before_the_bias_settled(early):
    copies = dict(COPIES)
    en, hold, _, _, gain, deficit, dip, idd, phase = COPIES[early]
    # released 20 ns after en, before g1 is within 5 mV (24.7 ns)
    copies[early] = (en, hold, en + 20, en + 10, gain, 2.5, dip, idd, phase)
    results, holds = wake_results(copies)
    lines = wake_lines(results, holds)
    figures = lines_to_figures(lines)
    assert f"copy{early}_closed_deficit_db" not in figures
    assert any(line.startswith(f"copy {early}: no closed_deficit_db") and "2.5 dB below final" in line
               for line in lines)
    assert f"closed_deficit_db leaves out copy {early}, released before g1 and vb settled" in lines
    others = [COPIES[k][5] for k in COPIES if k != early and COPIES[k][1] >= SHORTEST]
    assert figures["closed_deficit_db"] == pytest.approx(max(others), abs=1e-6)
    # the step still counts, and is now the 2.5 dB rise to final
    assert figures[f"copy{early}_release_step_db"] == pytest.approx(2.5, abs=1e-6)
    assert figures["release_step_db"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("early", [1, 2])
def test_wake_setting0_copy_released_before_the_bias_settled(early):
    copies = dict(COPIES)
    en, hold, _, _, gain, deficit, dip, idd, phase = COPIES[early]
    copies[early] = (en, hold, en + 20, en + 10, gain, 2.5, dip, idd, phase)
    lines = wake_lines(*wake_results(copies))
    figures = lines_to_figures(lines)
    assert any(line.startswith(f"copy {early}: no closed_deficit_db") for line in lines)
    assert not any(line.startswith("closed_deficit_db leaves out") for line in lines)
    assert figures[f"copy{early}_release_step_db"] == pytest.approx(2.5, abs=1e-6)
    assert figures["closed_deficit_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["release_step_db"] == pytest.approx(1.5, abs=1e-6)
    assert figures["setting0_settle_margin_ns"] == pytest.approx(20 - SETTLE_NS, abs=0.7)


def test_wake_no_deficit_when_every_copy_is_released_early():
    copies = {k: (en, hold, en + 20, en + 10, gain, deficit, dip, idd, phase)
              for k, (en, hold, _, _, gain, deficit, dip, idd, phase) in COPIES.items()}
    lines = wake_lines(*wake_results(copies))
    assert "closed_deficit_db" not in lines_to_figures(lines)
    assert ("no closed_deficit_db: no copy at a supported setting has g1 and vb settled "
            "before its closed window") in lines


# REFUSED FIGURES

def ready_low(results, k):
    time = record_time()
    en, _, release, rise, gain, deficit, dip, idd, phase = COPIES[k]
    signals = copy_signals(time, en * 1e-9, release * 1e-9, 1.0, rise * 1e-9, gain, deficit, dip, idd, phase)
    results[k] = wake.wake_copy(time, signals, F0, en * 1e-9, SUPPLY)


def test_wake_copy_with_ready_low():
    results, holds = wake_results(COPIES)
    ready_low(results, 5)
    lines = wake_lines(results, holds)
    figures = lines_to_figures(lines)
    for name in ("wakeup_ns", "copy5_wakeup_ns", "closed_deficit_db", "release_step_db",
                 "release_dip_db", "copy5_release_step_db"):
        assert name not in figures
    assert any("copy 5" in line and "ready is low" in line for line in lines)
    assert figures["wakeup_shortest_ns"] == pytest.approx(95.0, abs=PERIOD * 1e9)
    assert figures["setting0_wakeup_ns"] == pytest.approx(84.0, abs=PERIOD * 1e9)
    assert "settle_margin_ns" in figures


def test_wake_setting0_copy_with_ready_low():
    results, holds = wake_results(COPIES)
    ready_low(results, 2)
    lines = wake_lines(results, holds)
    figures = lines_to_figures(lines)
    assert "setting0_wakeup_ns" not in figures
    assert "no setting0_wakeup_ns: copy 2 has no figure" in lines
    assert figures["wakeup_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(95.0, abs=PERIOD * 1e9)
    assert figures["release_step_db"] == pytest.approx(1.5, abs=1e-6)


def bypass_not_released(results, k, bypass):
    time = record_time()
    en, _, release = COPIES[k][:3]
    signals = signals_of(COPIES[k], time)
    if bypass == "never_fell":
        signals["byp"] = np.full(len(time), SUPPLY)
    else:
        signals["byp"] = np.where((time >= release * 1e-9) & (time < 250e-9), 0.0, SUPPLY)
    results[k] = wake.wake_copy(time, signals, F0, en * 1e-9, SUPPLY)


@pytest.mark.parametrize("bypass", ["never_fell", "asserted_again"])
def test_wake_copy_whose_bypass_is_not_released(bypass):
    results, holds = wake_results(COPIES)
    bypass_not_released(results, 4, bypass)
    lines = wake_lines(results, holds)
    figures = lines_to_figures(lines)
    for name in ("wakeup_ns", "wakeup_shortest_ns", "copy4_wakeup_ns", "settle_margin_ns",
                 "copy4_closed_deficit_db", "release_step_db", "release_dip_db"):
        assert name not in figures
    assert any("copy 4" in line and "bypass never fell" in line for line in lines)
    assert "no release_step_db: copy 4 has no figure" in lines
    assert figures["tran_gain_db"] == pytest.approx(20 * math.log10(9.0), abs=1e-4)
    assert figures["setting0_wakeup_ns"] == pytest.approx(84.0, abs=PERIOD * 1e9)


@pytest.mark.parametrize("bypass", ["never_fell", "asserted_again"])
def test_wake_setting0_copy_whose_bypass_is_not_released(bypass):
    results, holds = wake_results(COPIES)
    bypass_not_released(results, 1, bypass)
    lines = wake_lines(results, holds)
    figures = lines_to_figures(lines)
    for name in ("setting0_wakeup_ns", "setting0_settle_margin_ns", "copy1_wakeup_ns"):
        assert name not in figures
    assert "no setting0_wakeup_ns: copy 1 has no figure" in lines
    assert any(line.startswith("no setting0_settle_margin_ns: copy 1 has") for line in lines)
    assert figures["wakeup_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["settle_margin_ns"] == pytest.approx(100 - 10 - SETTLE_NS, abs=0.2)


def test_wake_release_too_close_to_the_end():
    time = record_time()
    signals = signals_of((10, 3, LENGTH * 1e9 - 30, 40, 10.0, 0.6, 0.0, 3.5e-3, 0), time)
    result = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    assert result["wakeup"] is None and result["step"] is None and result["deficit"] is None
    assert any("too close" in reason for reason in result["reasons"])


def test_wake_no_carrier_before_the_release():
    time = record_time()
    signals = signals_of((10, 3, 160, 161, 10.0, 0.6, 0.0, 3.5e-3, 0), time)
    result = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    assert result["wakeup"] is None and result["step"] is None and result["deficit"] is None
    assert "the output has no carrier around the release" in result["reasons"]


# SETTLE MARGIN (g1 and vb)

@pytest.mark.parametrize("k, name", [(1, "setting0_settle_margin_ns"), (3, "settle_margin_ns")])
def test_wake_settle_margin_is_negative_when_the_bias_moves_after_release(k, name):
    results, holds = wake_results(COPIES)
    time = record_time()
    en, _, release = COPIES[k][:3]
    signals = signals_of(COPIES[k], time)
    signals["g1"] = signals["g1"] + np.where(time >= (release + 5) * 1e-9, 0.01, 0.0)
    results[k] = wake.wake_copy(time, signals, F0, en * 1e-9, SUPPLY)
    figures = lines_to_figures(wake_lines(results, holds))
    # the settle time is resolved to one carrier period (0.67 ns)
    assert figures[name] == pytest.approx(-5, abs=0.7)


def test_wake_carrier_on_the_gate_is_not_unsettled():
    time = record_time()
    signals = signals_of(COPIES[1], time)
    plain = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)["margin"]
    signals["g1"] = signals["g1"] + 0.008 * np.sin(2 * math.pi * F0 * time)
    carried = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)["margin"]
    assert carried == pytest.approx(plain, abs=1e-12)
    # g1, the larger of the two, settles last: 0.7 V exp(-t/5 ns) falls under 5 mV
    assert plain == pytest.approx(50e-9 - 10e-9 - 5e-9 * math.log(0.7 / 5e-3), abs=0.7e-9)


def test_wake_vcas_is_not_read():
    time = record_time()
    signals = signals_of(COPIES[1], time)
    plain = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    signals["vcas"] = np.full(len(time), np.nan)
    assert wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)["margin"] == plain["margin"]
    assert "vcas" not in wake.COPY_SIGNALS


@pytest.mark.parametrize("node", ["g1", "vb"])
@pytest.mark.parametrize("k, name, other", [(1, "setting0_settle_margin_ns", "settle_margin_ns"),
                                            (6, "settle_margin_ns", "setting0_settle_margin_ns")])
def test_wake_bias_that_never_settles(node, k, name, other):
    results, holds = wake_results(COPIES)
    time = record_time()
    signals = signals_of(COPIES[k], time)
    signals[node] = signals[node] + 0.1 * np.exp((time - LENGTH) / 5e-9)
    results[k] = wake.wake_copy(time, signals, F0, COPIES[k][0] * 1e-9, SUPPLY)
    lines = wake_lines(results, holds)
    figures = lines_to_figures(lines)
    assert name not in figures and other in figures
    assert any(line.startswith(f"no {name}: copy {k} has") for line in lines)


def test_wake_release_is_the_last_fall_of_the_bypass():
    results, holds = wake_results(COPIES)
    time = record_time()
    signals = signals_of(COPIES[1], time)
    signals["byp"] = np.where((time >= 30e-9) & (time < 32e-9), 0.0, signals["byp"])
    results[1] = wake.wake_copy(time, signals, F0, 10e-9, SUPPLY)
    figures = lines_to_figures(wake_lines(results, holds))
    assert figures["setting0_settle_margin_ns"] == pytest.approx(50 - 10 - SETTLE_NS, abs=0.2)
    assert figures["copy1_closed_deficit_db"] == pytest.approx(0.6, abs=1e-6)


# FILES

def write_case(folder):
    time = record_time()
    columns, names = [time], ["time"]
    log = {"f0_hz": F0, "emf_amplitude_v": EMF, "supply_v": SUPPLY, "shortest_supported_hold": float(SHORTEST),
           "copies": float(len(COPIES))}
    for k, entry in COPIES.items():
        signals = signals_of(entry, time)
        for name in wake.COPY_SIGNALS:
            columns.append(signals[name])
            names.append(f"{name}{k}")
        log[f"copy{k}_en_ns"] = float(entry[0])
        log[f"copy{k}_hold"] = float(entry[1])
    np.savetxt(folder / "wake.dat", np.column_stack(columns), fmt="%.10e",
               header=" ".join(names), comments="")
    return log


def test_wake_from_files(tmp_path, monkeypatch, capsys):
    log = write_case(tmp_path)
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 0
    assert figures["wakeup_ns"] == pytest.approx(164.0, abs=PERIOD * 1e9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(95.0, abs=PERIOD * 1e9)
    assert figures["closed_deficit_db"] == pytest.approx(1.5, abs=1e-5)
    assert figures["release_step_db"] == pytest.approx(1.5, abs=1e-5)
    assert figures["setting0_wakeup_ns"] == pytest.approx(84.0, abs=PERIOD * 1e9)
    assert figures["setting0_settle_margin_ns"] == pytest.approx(50 - 10 - SETTLE_NS, abs=0.2)


@pytest.mark.parametrize("name, value", [("copy2_hold", 1.5), ("copy5_hold", 4.0),
                                         ("shortest_supported_hold", 0.5),
                                         ("shortest_supported_hold", -1.0)])
def test_wake_garbled_hold_setting(tmp_path, monkeypatch, capsys, name, value):
    log = write_case(tmp_path)
    log[name] = value
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures


@pytest.mark.parametrize("shortest", [2.0, 3.0])
def test_wake_shortest_setting_missing_from_the_copies(tmp_path, monkeypatch, capsys, shortest):
    log = write_case(tmp_path)
    log["shortest_supported_hold"] = shortest
    if shortest == 3.0:
        log["copy5_hold"] = log["copy6_hold"] = 2.0
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures


@pytest.mark.parametrize("count", [0.0, 2.5, 7.0])
def test_wake_garbled_copy_count(tmp_path, monkeypatch, capsys, count):
    log = write_case(tmp_path)
    log["copies"] = count
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures


def test_wake_single_copy(tmp_path, monkeypatch, capsys):
    # only copy 1 is read; it runs setting 0, so setting 0 is the shortest one here
    log = write_case(tmp_path)
    log.update(copies=1.0, shortest_supported_hold=0.0)
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 0
    assert figures["wakeup_ns"] == pytest.approx(figures["copy1_wakeup_ns"], abs=1e-9)
    assert figures["wakeup_shortest_ns"] == pytest.approx(WAKEUP_NS[1], abs=PERIOD * 1e9)
    assert "copy2_wakeup_ns" not in figures


@pytest.mark.parametrize("name", ["copy3_en_ns", "copy6_hold", "shortest_supported_hold", "copies"])
def test_wake_missing_log_figure(tmp_path, monkeypatch, capsys, name):
    log = write_case(tmp_path)
    del log[name]
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures


def test_wake_missing_column(tmp_path, monkeypatch, capsys):
    log = write_case(tmp_path)
    (tmp_path / "wake.dat").write_text((tmp_path / "wake.dat").read_text().replace("vb6", "vbx"))
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures


def test_wake_garbled_value(tmp_path, monkeypatch, capsys):
    log = write_case(tmp_path)
    lines = (tmp_path / "wake.dat").read_text().splitlines()
    lines[200] = lines[200].replace(lines[200].split()[3], "nan", 1)
    (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    code, figures, _ = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures


def test_wake_missing_record(tmp_path, monkeypatch, capsys):
    log = write_case(tmp_path)
    (tmp_path / "wake.dat").unlink()
    code, figures, out = run("wake", tmp_path, monkeypatch, capsys, log_text(log))
    assert code == 1 and not figures
