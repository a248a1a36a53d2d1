import numpy as np

from . import tables
from .post import figure, log_figures, run_dir

# SUPPLY TONE SWEEP
# The rf benches write the tone's transfer from the supply pin, in dB, to this record.
RECORD = "supply_tone.dat"
COLUMNS = ["frequency", "vdd_db", "load_db"]
START_HZ = 0.1e9
STOP_HZ = 3e9
MAX_STEP_HZ = 10e6
SLACK = 1e-9


def worst(frequency, values):
    """Largest value of a sweep that covers START_HZ to STOP_HZ in steps of at most
    MAX_STEP_HZ. A coarser sweep could step over a resonance, so it is refused."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 2:
        raise ValueError("the sweep needs one value at each of at least two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ValueError("the sweep has a value that is not finite")
    if frequency[0] > START_HZ * (1 + SLACK) or frequency[-1] < STOP_HZ * (1 - SLACK):
        raise ValueError(f"the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not "
                         f"cover {START_HZ:.4g} to {STOP_HZ:.4g} Hz")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        raise ValueError("the sweep's frequencies are not increasing")
    if np.max(steps) > MAX_STEP_HZ * (1 + SLACK):
        raise ValueError(f"the sweep steps {np.max(steps):.4g} Hz, over {MAX_STEP_HZ:.4g} Hz")

    inside = (frequency >= START_HZ * (1 - SLACK)) & (frequency <= STOP_HZ * (1 + SLACK))
    return float(np.max(values[inside]))


def tone_lines():
    """The sweep's worst transfers to the chip's vdd and to the load, and how far the tone at
    the load at 1.5 GHz stays under the signal gain, both taken with the same supply wire."""
    record = tables.read_table(run_dir() / RECORD, COLUMNS)
    values = log_figures(["gain_supply_db", "tone_load_db"])
    return [figure("tone_vdd_worst_db", worst(record["frequency"], record["vdd_db"])),
            figure("tone_load_worst_db", worst(record["frequency"], record["load_db"])),
            figure("tone_rejection_db", values["gain_supply_db"] - values["tone_load_db"])]
