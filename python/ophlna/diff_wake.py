from . import tables, wake
from .post import figure, run_dir

HALVES = ("a", "b")
COPY_COLUMNS = ("outp", "outn", "byp", "rdy", "g1a", "g1b", "vba", "vbb", "idd", "ia", "ib")
SETTLE_SIGNALS = ("g1a", "g1b", "vba", "vbb")


def copy_signals(columns):
    """Signals of one copy for wake.wake_copy, with out the voltage across the load."""
    signals = dict(columns)
    signals["out"] = columns["outp"] - columns["outn"]
    return signals


def current_lines(currents):
    """Each half's stack current and the rest of the supply current, in mA.

    currents holds, for each copy, the final mean of each half's Ld current and of the
    copy's supply current. half_a_ma and half_b_ma are the least over the copies. bias_ma,
    the supply current less both stacks (beta_bias and the replicas), is the largest.
    """
    output = []
    for k, copy in currents.items():
        for half in HALVES:
            output.append(figure(f"copy{k}_half_{half}_ma", copy[half] * 1e3))
    for half in HALVES:
        output.append(figure(f"half_{half}_ma", min(copy[half] for copy in currents.values()) * 1e3))
    rest = max(copy["idd"] - sum(copy[half] for half in HALVES) for copy in currents.values())
    output.append(figure("bias_ma", rest * 1e3))
    return output


def bench():
    numbers, values, holds, shortest = wake.bench_settings()
    columns = ["time"] + [f"{name}{k}" for k in numbers for name in COPY_COLUMNS]
    data = tables.read_table(run_dir() / "wake.dat", columns)
    time = data["time"]

    copies, currents = {}, {}
    for k in numbers:
        signals = copy_signals({name: data[f"{name}{k}"] for name in COPY_COLUMNS})
        copies[k] = wake.wake_copy(time, signals, values["f0_hz"], values[f"copy{k}_en_ns"] * 1e-9,
                                   values["supply_v"], SETTLE_SIGNALS)
        currents[k] = {half: wake.tail_mean(time, signals[f"i{half}"]) for half in HALVES}
        currents[k]["idd"] = copies[k]["idd"]

    output = wake.wake_lines(copies, holds, shortest, values["emf_amplitude_v"], values["supply_v"])
    return output + current_lines(currents)
