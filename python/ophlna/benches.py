import math
import os
import sys
from pathlib import Path

import numpy as np

from . import envelope, noise, sizing, stability, tables, twotone

COPIES = (1, 2, 3, 4)
COPY_SIGNALS = ("out", "byp", "rdy", "g1", "vb", "vcas", "idd")
SETTLE_TOLERANCE = 5e-3
MIN_CORE_MA = 1.0


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(path)


def log_figures(names):
    path = run_dir() / "run.log"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    return tables.read_figures(path.read_text(errors="replace"), names)


def figure(name, value):
    return f"{name} = {value:.6g}"


# RF

def rf():
    values = log_figures(["rs_ohm", "f0_hz", "inoise_emf", "gain_emf", "onoise_m1",
                          "m1_gm", "m1_gd0", "m1_cgs"])
    rs = values["rs_ohm"]
    gain = values["gain_emf"]
    if gain <= 0:
        raise ValueError(f"gain_emf {gain} is not positive")

    f_sim = noise.noise_factor(values["inoise_emf"] ** 2, rs)
    f_channel = values["onoise_m1"] ** 2 / (4 * noise.BOLTZMANN * noise.T0 * rs * gain ** 2)
    f_estimate = sizing.noise_factor_estimate(
        f_sim, f_channel, values["m1_gm"], values["m1_gd0"], values["m1_cgs"],
        values["f0_hz"], rs)
    return [figure("nf_db", noise.to_db(f_sim)),
            figure("nf_estimate_db", noise.to_db(f_estimate))]


# STABILITY

def stability_bench():
    core_ma = log_figures(["core_ma"])["core_ma"]
    if core_ma < MIN_CORE_MA:
        # A zero-current two-port is passive and would pass.
        return [f"no mu_min: core current of {core_ma:.3g} mA is under {MIN_CORE_MA:g} mA"]
    frequency, s = stability.read_touchstone(run_dir() / "lna.s2p")
    value, _ = stability.mu_minimum(frequency, s)
    return [figure("mu_min", value)]


# TWO-TONE

def twotone_bench():
    values = log_figures(["pin_a_dbm", "pin_b_dbm", "f1_hz", "f2_hz", "im3_floor_v"])
    lines = {}
    for level in ("a", "b"):
        data = tables.read_table(run_dir() / f"twotone_{level}.dat", ["time", "vout"])
        lines[level] = twotone.line_amplitudes(data["time"], data["vout"],
                                               values["f1_hz"], values["f2_hz"])

    iip3, im3_slope, fund_slope, reason = twotone.intercept(
        values["pin_a_dbm"], lines["a"], values["pin_b_dbm"], lines["b"], values["im3_floor_v"])
    output = [figure("im3_slope", im3_slope), figure("fund_slope", fund_slope)]
    output.append(f"no iip3_dbm: {reason}" if reason else figure("iip3_dbm", iip3))
    return output


# WAKE-UP

def tail_mean(time, signal, window=envelope.FINAL_WINDOW):
    tail = time >= time[-1] - window
    return float(np.mean(signal[tail]))


def falling_crossings(time, signal, level):
    above = signal >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_time(time, signals, f0, tolerance=SETTLE_TOLERANCE, window=envelope.FINAL_WINDOW):
    """Time after which every signal, averaged over each whole carrier period, stays within
    tolerance of its final value, or None.

    The bias nodes carry the carrier too (a few mV on g1), which must not count as unsettled.
    """
    start, end, _ = envelope.demodulate(time, signals[0], f0)
    count = round((end[0] - start[0]) / tables.uniform_step(time))
    periods = len(start)
    outside = np.zeros(periods, dtype=bool)
    for signal in signals:
        average = np.asarray(signal[:periods * count], dtype=float).reshape(periods, count).mean(axis=1)
        final = float(np.mean(average[start >= end[-1] - window - 1e-6 * window]))
        outside |= np.abs(average - final) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return float(start[0])
    return float(end[np.flatnonzero(outside)[-1]])


def wake_copy(time, signals, f0, en_time, supply):
    """Figures of one copy: wake-up, final envelope, supply current, settle margin."""
    final, entry = envelope.settling(time, signals["out"], f0)
    half = supply / 2.0

    reasons = []
    if signals["rdy"][-1] < half:
        reasons.append("ready is low at the end")
    falls = falling_crossings(time, signals["byp"], half)
    release = float(falls[-1]) if falls.size and signals["byp"][-1] < half else None
    if release is None:
        reasons.append("the bypass never fell")
    if entry is None:
        reasons.append("the output envelope has not settled")

    settled = settle_time(time, [signals[name] for name in ("g1", "vb", "vcas")], f0)
    margin = release - settled if release is not None and settled is not None else None
    return {
        "wakeup": None if reasons else entry - en_time,
        "reasons": reasons,
        "final": final,
        "idd": tail_mean(time, signals["idd"]),
        "margin": margin,
    }


def wake():
    names = ["f0_hz", "emf_amplitude_v", "supply_v"]
    names += [f"copy{k}_en_ns" for k in COPIES] + [f"copy{k}_hold" for k in COPIES]
    values = log_figures(names)
    supply = values["supply_v"]
    amplitude = values["emf_amplitude_v"]
    if supply <= 0 or amplitude <= 0:
        raise ValueError("supply_v and emf_amplitude_v must be positive")
    holds = {}
    for k in COPIES:
        hold = values[f"copy{k}_hold"]
        if hold not in (0, 1, 2, 3):
            raise ValueError(f"copy{k}_hold is {hold:g}, not a setting from 0 to 3")
        holds[k] = int(hold)

    columns = ["time"] + [f"{name}{k}" for k in COPIES for name in COPY_SIGNALS]
    data = tables.read_table(run_dir() / "wake.dat", columns)
    time = data["time"]
    copies = {}
    for k in COPIES:
        signals = {name: data[f"{name}{k}"] for name in COPY_SIGNALS}
        copies[k] = wake_copy(time, signals, values["f0_hz"], values[f"copy{k}_en_ns"] * 1e-9, supply)
    return wake_lines(copies, holds, amplitude, supply)


def copy_list(numbers):
    if len(numbers) == 1:
        return f"copy {numbers[0]} has"
    return f"copies {', '.join(map(str, numbers))} have"


def wake_lines(copies, holds, amplitude, supply):
    output = []
    for k, result in copies.items():
        if result["reasons"]:
            output.append(f"copy {k}: no wake-up figure, because " + " and ".join(result["reasons"]))
        else:
            output.append(figure(f"copy{k}_wakeup_ns", result["wakeup"] * 1e9))

    def worst(group, label):
        missing = [k for k in group if copies[k]["wakeup"] is None]
        if missing:
            return f"no {label}: {copy_list(missing)} no wake-up figure"
        return figure(label, max(copies[k]["wakeup"] for k in group) * 1e9)

    output.append(worst(list(copies), "wakeup_ns"))
    shortest = min(holds.values())
    output.append(worst([k for k in copies if holds[k] == shortest], "wakeup_shortest_ns"))

    least_final = min(result["final"] for result in copies.values())
    output.append(figure("tran_gain_db", 20 * math.log10(least_final / amplitude)))
    output.append(figure("power_mw", supply * max(result["idd"] for result in copies.values()) * 1e3))

    unsettled = [k for k, result in copies.items() if result["margin"] is None]
    if unsettled:
        output.append(f"no settle_margin_ns: {copy_list(unsettled)} no bypass release, or a bias "
                      f"that does not stay within {SETTLE_TOLERANCE * 1e3:g} mV of its final value")
    else:
        output.append(figure("settle_margin_ns",
                             min(result["margin"] for result in copies.values()) * 1e9))
    return output


# SIZING

def sizing_bench():
    values = log_figures(["f0_hz", "drain_ma"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    table = sweep_table((run_dir() / "run.log").read_text(errors="replace"), temperature)
    f0 = values["f0_hz"]

    width, factor, q_l = sizing.power_constrained_sweep(table, values["drain_ma"] * 1e-3, f0)
    best = sizing.optimum(width, factor)
    q_target = sizing.quality_factor_optimum()
    width_target = sizing.width_at_quality_factor(width, q_l, q_target)
    order = np.argsort(width)
    factor_target = float(np.interp(width_target, width[order], factor[order]))
    return [figure("ql_optimum", q_target),
            figure("width_ql_um", width_target),
            figure("nf_at_ql_db", noise.to_db(factor_target)),
            figure("width_optimum_um", width[best]),
            figure("ql_at_optimum", q_l[best]),
            figure("nf_optimum_db", noise.to_db(factor[best]))]


def sweep_table(text, temperature):
    """Rows 'm1_sweep density gm cgs gd0 gds', each followed, before the next, by 'm1_drain_noise = V/rtHz'.

    The drain noise reaches the output through 1 Ohm in parallel with the finger's own gds
    (5 um), so S_id = (v (1 + 5 gds))^2 and gamma = S_id / (4 k T gd0).
    """
    rows, lines = [], text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] != "m1_sweep":
            continue
        if len(words) != 6:
            raise ValueError(f"sweep line {index + 1} has {len(words) - 1} values, not 5: {line!r}")
        try:
            density, gm, cgs, gd0, gds = (float(word) for word in words[1:])
        except ValueError:
            raise ValueError(f"sweep line {index + 1} is not five numbers: {line!r}") from None
        if not all(map(math.isfinite, (density, gm, cgs, gd0, gds))):
            raise ValueError(f"sweep line {index + 1} has a value that is not finite: {line!r}")
        following = []
        for later in lines[index + 1:]:
            if later.split()[:1] == ["m1_sweep"]:
                break
            following.append(later)
        noise_value = tables.read_figures("\n".join(following), ["m1_drain_noise"])["m1_drain_noise"]
        drain_noise = (noise_value * (1 + 5 * gds)) ** 2
        gamma = drain_noise / (4 * noise.BOLTZMANN * temperature * 5 * gd0)
        rows.append((density, gm, cgs, gd0, gamma))
    if len(rows) < 3:
        raise ValueError(f"the sweep has {len(rows)} rows, fewer than 3")
    columns = np.array(rows).T
    return dict(zip(sizing.TABLE_COLUMNS, columns))


BENCHES = {"rf": rf, "stability": stability_bench, "twotone": twotone_bench,
           "wake": wake, "sizing": sizing_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m ophlna.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        output = BENCHES[argv[0]]()
    except (OSError, ValueError) as error:
        print(f"{argv[0]}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
