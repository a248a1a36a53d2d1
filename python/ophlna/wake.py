import math

import numpy as np

from . import envelope, tables
from .post import figure, log_figures, run_dir

MAX_COPIES = 6
SETTINGS = (0, 1, 2, 3)
COPY_SIGNALS = ("out", "byp", "rdy", "g1", "vb", "idd")
SETTLE_SIGNALS = ("g1", "vb")
SETTLE_TOLERANCE = 5e-3
CLOSED_WINDOW = 5e-9
STEP_WINDOW = 40e-9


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


def release_figures(start, end, magnitude, release, final):
    """Closed-bypass deficit, release step and release dip of one copy, in dB.

    The release is the bypass output's last fall through half supply, and the envelope is
    the carrier's amplitude over each whole period. The closed envelope is the mean over
    the periods that start at or after release - CLOSED_WINDOW and end at or before the
    release, and the deficit is 20 log10(final / closed), positive below final. The
    reference for the step is the last period that ends at or before the release. Over the
    periods that end after the release and start before release + STEP_WINDOW, the step is
    the largest |20 log10(envelope / reference)|, which takes in the rise to final as well
    as any ringing, and the dip is the largest 20 log10(reference / envelope), or zero when
    the envelope never falls below the reference. Both windows are fixed in time, the same
    at every corner. Returns the figures, or None and the reason.
    """
    if start[0] > release - CLOSED_WINDOW or end[-1] < release + STEP_WINDOW:
        return None, "the release is too close to an end of the record"
    margin = 1e-6 * CLOSED_WINDOW
    closed_periods = (start >= release - CLOSED_WINDOW - margin) & (end <= release + margin)
    after_periods = (end > release + margin) & (start < release + STEP_WINDOW)
    closed = float(np.mean(magnitude[closed_periods]))
    reference = float(magnitude[np.flatnonzero(closed_periods)[-1]])
    if not (closed > 0 and reference > 0 and np.all(magnitude[after_periods] > 0)):
        return None, "the output has no carrier around the release"
    excursion = 20 * np.log10(magnitude[after_periods] / reference)
    return {"deficit": 20 * math.log10(final / closed),
            "step": float(np.max(np.abs(excursion))),
            "dip": max(0.0, -float(np.min(excursion)))}, None


def wake_copy(time, signals, f0, en_time, supply, settle_signals=SETTLE_SIGNALS):
    """Figures of one copy: wake-up, closed-bypass deficit, release step and dip, final
    envelope, supply current, settle margin.

    The settle margin is the release minus the time after which g1 and vb, averaged over
    each carrier period, stay within SETTLE_TOLERANCE of their final values (settle_signals
    names them, one g1 and vb for each half of the differential version). vcas has a
    time constant of its own near 10 ns and does not gate the release. The deficit stands
    only when g1 and vb have settled by the start of the closed window; otherwise it is
    kept as "early_deficit", because it then holds some of the bias settling as well.
    """
    final, entry = envelope.settling(time, signals["out"], f0)
    start, end, amplitude = envelope.demodulate(time, signals["out"], f0)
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

    around = None
    if release is not None:
        around, reason = release_figures(start, end, np.abs(amplitude), release, final)
        if around is None:
            reasons.append(reason)

    settled = settle_time(time, [signals[name] for name in settle_signals], f0)
    margin = release - settled if release is not None and settled is not None else None
    result = {"wakeup": None, "deficit": None, "early_deficit": None, "step": None, "dip": None,
              "reasons": reasons, "final": final, "idd": tail_mean(time, signals["idd"]),
              "margin": margin}
    if not reasons:
        result.update(wakeup=entry - en_time, step=around["step"], dip=around["dip"])
        if margin is not None and margin >= CLOSED_WINDOW:
            result["deficit"] = around["deficit"]
        else:
            result["early_deficit"] = around["deficit"]
    return result


def hold_setting(name, value):
    if value not in SETTINGS:
        raise ValueError(f"{name} is {value:g}, not a setting from {SETTINGS[0]} to {SETTINGS[-1]}")
    return int(value)


def copy_count():
    count = log_figures(["copies"])["copies"]
    if count != round(count) or not 1 <= count <= MAX_COPIES:
        raise ValueError(f"copies is {count:g}, not a whole number from 1 to {MAX_COPIES}")
    return tuple(range(1, int(count) + 1))


def bench_settings():
    """Copy numbers, the log's figures, each copy's hold setting and the shortest supported
    setting, as the wake deck printed them."""
    numbers = copy_count()
    names = ["f0_hz", "emf_amplitude_v", "supply_v", "shortest_supported_hold"]
    names += [f"copy{k}_en_ns" for k in numbers] + [f"copy{k}_hold" for k in numbers]
    values = log_figures(names)
    if values["supply_v"] <= 0 or values["emf_amplitude_v"] <= 0:
        raise ValueError("supply_v and emf_amplitude_v must be positive")
    holds = {k: hold_setting(f"copy{k}_hold", values[f"copy{k}_hold"]) for k in numbers}
    shortest = hold_setting("shortest_supported_hold", values["shortest_supported_hold"])
    return numbers, values, holds, shortest


def wake_bench():
    numbers, values, holds, shortest = bench_settings()
    supply = values["supply_v"]
    amplitude = values["emf_amplitude_v"]

    columns = ["time"] + [f"{name}{k}" for k in numbers for name in COPY_SIGNALS]
    data = tables.read_table(run_dir() / "wake.dat", columns)
    time = data["time"]
    copies = {}
    for k in numbers:
        signals = {name: data[f"{name}{k}"] for name in COPY_SIGNALS}
        copies[k] = wake_copy(time, signals, values["f0_hz"], values[f"copy{k}_en_ns"] * 1e-9, supply)
    return wake_lines(copies, holds, shortest, amplitude, supply)


def copy_names(numbers):
    if len(numbers) == 1:
        return f"copy {numbers[0]}"
    return f"copies {', '.join(map(str, numbers))}"


def copy_list(numbers):
    return copy_names(numbers) + (" has" if len(numbers) == 1 else " have")


def wake_lines(copies, holds, shortest, amplitude, supply):
    """Printed figures.

    Settings from shortest up are supported. wakeup_ns, release_step_db and release_dip_db
    are the largest over the copies at supported settings, wakeup_shortest_ns the largest
    over the copies at the shortest supported setting, and settle_margin_ns the least.
    closed_deficit_db is the largest over the supported copies whose g1 and vb settle before
    their closed window, and the others are named. Each setting below shortest that is run
    gets its own worst wake-up and settle margin (setting0_wakeup_ns and so on) and moves no
    other figure but tran_gain_db and power_mw, which are over every copy.
    """
    if shortest not in holds.values():
        raise ValueError(f"no copy runs the shortest supported setting {shortest}")
    supported = [k for k in copies if holds[k] >= shortest]
    output = []

    # PER COPY
    for k, result in copies.items():
        if result["reasons"]:
            output.append(f"copy {k}: no wake-up, deficit, step or dip figure, because "
                          + " and ".join(result["reasons"]))
        else:
            output.append(figure(f"copy{k}_wakeup_ns", result["wakeup"] * 1e9))
            if result["deficit"] is not None:
                output.append(figure(f"copy{k}_closed_deficit_db", result["deficit"]))
            else:
                output.append(f"copy {k}: no closed_deficit_db, because g1 and vb are not within "
                              f"{SETTLE_TOLERANCE * 1e3:g} mV by {CLOSED_WINDOW * 1e9:g} ns before the "
                              f"release; the envelope there is {result['early_deficit']:.3g} dB below final")
            output.append(figure(f"copy{k}_release_step_db", result["step"]))
            output.append(figure(f"copy{k}_release_dip_db", result["dip"]))
        if result["margin"] is not None:
            output.append(figure(f"copy{k}_settle_margin_ns", result["margin"] * 1e9))

    # WORST OVER COPIES
    def worst(group, key, label, scale=1.0, pick=max):
        missing = [k for k in group if copies[k][key] is None]
        if missing:
            return f"no {label}: {copy_list(missing)} no figure"
        return figure(label, pick(copies[k][key] for k in group) * scale)

    def least_margin(group, label):
        unsettled = [k for k in group if copies[k]["margin"] is None]
        if unsettled:
            return (f"no {label}: {copy_list(unsettled)} no bypass release, or a g1 or vb "
                    f"that does not stay within {SETTLE_TOLERANCE * 1e3:g} mV of its final value")
        return worst(group, "margin", label, 1e9, min)

    output.append(worst(supported, "wakeup", "wakeup_ns", 1e9))
    output.append(worst([k for k in copies if holds[k] == shortest], "wakeup", "wakeup_shortest_ns", 1e9))

    early = [k for k in supported if copies[k]["early_deficit"] is not None]
    judged = [k for k in supported if k not in early]
    if judged:
        output.append(worst(judged, "deficit", "closed_deficit_db"))
    else:
        output.append("no closed_deficit_db: no copy at a supported setting has g1 and vb "
                      "settled before its closed window")
    if early and judged:
        output.append(f"closed_deficit_db leaves out {copy_names(early)}, released before g1 and vb settled")
    output.append(worst(supported, "step", "release_step_db"))
    output.append(worst(supported, "dip", "release_dip_db"))

    least_final = min(result["final"] for result in copies.values())
    output.append(figure("tran_gain_db", 20 * math.log10(least_final / amplitude)))
    output.append(figure("power_mw", supply * max(result["idd"] for result in copies.values()) * 1e3))
    output.append(least_margin(supported, "settle_margin_ns"))

    # SETTINGS RUN BUT NOT SUPPORTED
    for setting in sorted({hold for hold in holds.values() if hold < shortest}):
        group = [k for k in copies if holds[k] == setting]
        output.append(worst(group, "wakeup", f"setting{setting}_wakeup_ns", 1e9))
        output.append(least_margin(group, f"setting{setting}_settle_margin_ns"))
    return output
