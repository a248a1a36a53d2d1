import os
import re
from pathlib import Path

import numpy as np

from . import model, tables

PERIOD = 38.4615e-9
FIRST_EDGE = 10.25e-9           # mid-supply crossing of the first rising clock edge
EDGE_GAP = 1e-9                 # enable 1 ns before or after a clock edge
DELAY = 1e-9                    # bridges, 300 ps output delay and 100 ps edges
SUPPORTED_SETTINGS = (1, 2, 3)
COPIES = 6
BANK = Path("benches/seq_bank_cosim.spice")
BANK_VVP = "$ROOT/build/rtl/seq_bank.vvp"
VVP_LINK = "seq_bank.vvp"


# CASES
# Each case is one copy of the bank: its hold setting and its enable as (time, level) steps.
# The clock edges are FIRST_EDGE + k PERIOD.
def edge(k):
    return FIRST_EDGE + k * PERIOD


CASE_RUNS = {
    "phases_low_settings": [
        ("hold0_early", 0, [(edge(2) - EDGE_GAP, 1)]),
        ("hold1_early", 1, [(edge(2) - EDGE_GAP, 1)]),
        ("hold2_early", 2, [(edge(2) - EDGE_GAP, 1)]),
        ("hold3_early", 3, [(edge(2) - EDGE_GAP, 1)]),
        ("hold0_late", 0, [(edge(2) + EDGE_GAP, 1)]),
        ("hold1_late", 1, [(edge(2) + EDGE_GAP, 1)]),
    ],
    "phases_high_settings_and_pulses": [
        ("hold2_late", 2, [(edge(2) + EDGE_GAP, 1)]),
        ("hold3_late", 3, [(edge(2) + EDGE_GAP, 1)]),
        ("hold1_drop20_after_ready", 1, [(edge(2) - EDGE_GAP, 1), (edge(7) + 5e-9, 0),
                                         (edge(7) + 25e-9, 1)]),
        ("hold1_drop5_during_count", 1, [(edge(2) + EDGE_GAP, 1), (edge(3) + 12e-9, 0),
                                         (edge(3) + 17e-9, 1)]),
        ("hold3_drop45_after_ready", 3, [(edge(2) - EDGE_GAP, 1), (edge(8) + 2e-9, 0),
                                         (edge(8) + 47e-9, 1)]),
        ("hold2_drop20_during_count", 2, [(edge(2) - EDGE_GAP, 1), (edge(4) + 30e-9, 0),
                                          (edge(4) + 50e-9, 1)]),
    ],
}
STOP = edge(16)


def enable_source(name, steps, vdd):
    points = ["0 0"]
    level = 0
    for time, new in steps:
        points.append(f"{time - 0.25e-9:.6g} {level * vdd:g}")
        points.append(f"{time + 0.25e-9:.6g} {new * vdd:g}")
        level = new
    return f"V{name} {name}_src 0 pwl({' '.join(points)})\nR{name} {name}_src {name} 1k"


def deck(env, card, cases, vdd):
    # ngspice lowercases a .model line, quoted sim_args too, so a path with capitals would
    # not open; the run folder holds a link to the bank, named in lower case
    bank = BANK.read_text()
    if BANK_VVP not in bank:
        raise ValueError(f"{BANK}: no d_cosim of {BANK_VVP}")
    bank = bank.replace(BANK_VVP, f"./{VVP_LINK}")
    lines = [f"sequencer bank with the LNA model, {len(cases)} copies",
             ".control", f"pre_osdi {model.OSDI}", ".endc",
             f".include {env['SIGNOFF_HEADER']}", bank, card,
             "* gear, because trapezoidal steps collapse on the models' supply current when the",
             "* sequencer's edges meet the tanks",
             ".options method=gear",
             "Vdd vdd 0 {vdd}",
             "Vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 18.73n 38.4615n)",
             "Rclk clk_src clk 50",
             "Vrst rst_src 0 pwl(0 0 5n 0 5.5n {vdd})",
             "Rrst rst_src rst_n 1k",
             "Rhold_low hold_low 0 1k",
             "Rhold_high hold_high vdd 1k"]
    ports = []
    holds = []
    for number, (_, hold, steps) in enumerate(cases, start=1):
        lines.append(enable_source(f"en{number}", steps, vdd))
        holds += ["hold_high" if hold & 2 else "hold_low", "hold_high" if hold & 1 else "hold_low"]
        ports += [f"bias_en{number}", f"bypass{number}", f"ready{number}"]
        lines.append(f"Rs{number} rfin{number} 0 50")
        lines.append(f"N{number} rfin{number} rfout{number} bias_en{number} bypass{number} vdd 0 lna")
    enables = [f"en{number}" for number in range(1, len(cases) + 1)]
    lines.append("Xbank clk rst_n " + " ".join(enables) + " " + " ".join(holds) + " "
                 + " ".join(ports) + " vdd 0 seq_bank_cosim")
    saved = []
    for number in range(1, len(cases) + 1):
        saved += [f"v(en{number})", f"v(bias_en{number})", f"v(bypass{number})",
                  f"v(ready{number})", f"v(n{number}#state)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.1n {STOP:.6g} 0 0.1n", f"wrdata bank.dat {' '.join(saved)}",
              f"echo vdd_run = {vdd:g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORM CHECKS

def crossings(time, voltage, level, rising):
    """Times at which the voltage crosses the level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or len(time) < 2 or not np.all(np.isfinite(voltage)):
        raise ValueError("the waveform must be finite and match its time scale")
    above = voltage > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return list(time[index] + share * (time[index + 1] - time[index]))


def away_from(time, edges, margin):
    """Samples more than margin from every edge."""
    keep = np.ones(len(time), dtype=bool)
    for moment in edges:
        keep &= np.abs(time - moment) > margin
    return keep


def copy_failures(name, hold, time, waves, vdd, swing, period=PERIOD, band=model.SETTLE_BAND):
    """Failed checks of one copy: release against its setting, bypass against ready, the
    bias never off with the bypass open, and at a supported setting the model's bias within
    the band at the release. swing is the step of the node that the bias state was fitted
    to, so that the state's unsettled share reads in volts."""
    half = vdd / 2
    en_rise = crossings(time, waves["en"], half, True)
    en_fall = crossings(time, waves["en"], half, False)
    ready_rise = crossings(time, waves["ready"], half, True)
    failures = []
    if not en_rise:
        return [f"{name}: en never rises"]

    # RELEASE AGAINST THE SETTING
    # every enable that stays high for the whole hold must give one release in its window
    for start in en_rise:
        following_fall = [moment for moment in en_fall if moment > start]
        end = min(following_fall) if following_fall else time[-1]
        earliest, latest = start + (hold + 1) * period, start + (hold + 2) * period + DELAY
        inside = [moment for moment in ready_rise if start < moment <= end]
        if end < latest:
            if inside:
                failures.append(f"{name}: ready rose at {inside[0] * 1e9:.2f} ns, during an enable "
                                f"of {(end - start) * 1e9:.1f} ns, shorter than the hold")
            continue
        if len(inside) != 1 or not earliest < inside[0] <= latest:
            seen = ", ".join(f"{moment * 1e9:.2f}" for moment in inside) or "none"
            failures.append(f"{name}: release after en at {start * 1e9:.2f} ns expected in "
                            f"({earliest * 1e9:.2f}, {latest * 1e9:.2f}] ns, seen {seen}")
        elif hold in SUPPORTED_SETTINGS:
            error = model.state_error(time, waves["state"], inside[0], swing)
            if error > band:
                failures.append(f"{name}: model bias {error * 1e3:.2f} mV short at the release "
                                f"{inside[0] * 1e9:.2f} ns, over {band * 1e3:g} mV")

    # BYPASS AND READY
    switching = (crossings(time, waves["ready"], half, True) + crossings(time, waves["ready"], half, False)
                 + crossings(time, waves["bypass"], half, True) + crossings(time, waves["bypass"], half, False))
    steady = away_from(time, switching, DELAY)
    ready_high = waves["ready"] > half
    bypass_closed = waves["bypass"] > half
    if np.any(steady & ready_high & bypass_closed):
        moment = time[np.argmax(steady & ready_high & bypass_closed)]
        failures.append(f"{name}: bypass closed with ready high at {moment * 1e9:.2f} ns")
    if np.any(steady & ~ready_high & ~bypass_closed):
        moment = time[np.argmax(steady & ~ready_high & ~bypass_closed)]
        failures.append(f"{name}: bypass open with ready low at {moment * 1e9:.2f} ns")

    # BIAS OFF WITH THE GATE ON RBIG ALONE
    bias_edges = crossings(time, waves["bias_en"], half, True) + crossings(time, waves["bias_en"], half, False)
    steady = away_from(time, switching + bias_edges, DELAY)
    off_and_open = steady & (waves["bias_en"] < half) & ~bypass_closed
    if np.any(off_and_open):
        moment = time[np.argmax(off_and_open)]
        failures.append(f"{name}: bias off with the bypass open at {moment * 1e9:.2f} ns")
    return failures


def run_failures(folder, cases, vdd, swing):
    names = []
    for number in range(1, len(cases) + 1):
        names += [f"v(en{number})", f"v(bias_en{number})", f"v(bypass{number})",
                  f"v(ready{number})", f"v(n{number}#state)"]
    data = tables.read_table(folder / "bank.dat", ["time"] + names)
    failures = []
    for number, (name, hold, _) in enumerate(cases, start=1):
        waves = {"en": data[f"v(en{number})"], "bias_en": data[f"v(bias_en{number})"],
                 "bypass": data[f"v(bypass{number})"], "ready": data[f"v(ready{number})"],
                 "state": data[f"v(n{number}#state)"]}
        failures += copy_failures(name, hold, data["time"], waves, vdd, swing)
    return failures


def model_failures(folder):
    """Runs the sequencer bank around the model fitted at this corner; returns the failures."""
    env = model.environment()
    if not model.OSDI.is_file():
        raise FileNotFoundError(f"{model.OSDI}: no such file (make model)")
    vdd = float(env["SIGNOFF_VDD"])
    fit_folder = folder / "model_fit"
    _, values, settle = model.fit(fit_folder, env)
    card = model.model_card(values)
    swing = settle["nodes"][settle["last"]][2]

    failures = []
    for run, cases in CASE_RUNS.items():
        if len(cases) != COPIES:
            raise ValueError(f"{run}: {len(cases)} cases for a bank of {COPIES}")
        run_folder = folder / run
        run_folder.mkdir(parents=True, exist_ok=True)
        vvp = model.ROOT / BANK_VVP.removeprefix("$ROOT/")
        if not vvp.is_file():
            raise FileNotFoundError(f"{vvp}: no such file (make rtl)")
        link = run_folder / VVP_LINK
        link.unlink(missing_ok=True)
        link.symlink_to(vvp)
        log = model.ngspice(run_folder, "bank", deck(env, card, cases, vdd))
        if not re.search(r"^vdd_run = ", log, re.MULTILINE):
            raise RuntimeError(f"{run}: the simulation did not finish")
        failures += run_failures(run_folder, cases, vdd, swing)
    return failures
