import math

import numpy as np

from .tables import uniform_step

FINAL_WINDOW = 20e-9
BAND_DB = 1.0
COHERENCE = 0.99


def demodulate(time, voltage, f0):
    """I/Q envelope averaged over each whole carrier period.

    Returns the start time of each period, its end time and the complex
    amplitude (peak volts, phase against the time origin).
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.shape != time.shape or not np.all(np.isfinite(voltage)):
        raise ValueError("voltage must be finite and match the time record")
    if not f0 > 0:
        raise ValueError(f"carrier frequency {f0} Hz is not positive")
    step = uniform_step(time)
    per_period = 1.0 / (f0 * step)
    count = round(per_period)
    if count < 4 or abs(per_period - count) > 1e-3:
        # The carrier cancels exactly only over a whole number of samples.
        raise ValueError(f"{per_period:.4f} samples per carrier period; the time step "
                         f"must divide 1/f0 into at least 4 samples")

    periods = len(time) // count
    if periods < 2:
        raise ValueError("record is shorter than two carrier periods")
    used = periods * count
    mixed = voltage[:used] * np.exp(-2j * math.pi * f0 * time[:used])
    amplitude = 2.0 * mixed.reshape(periods, count).mean(axis=1)
    start = time[:used:count]
    return start, start + count * step, amplitude


def settling(time, voltage, f0, band_db=BAND_DB, window=FINAL_WINDOW):
    """Final envelope and the time of the last entry into its band.

    The final value is the mean envelope over the last window. The entry time is
    the end of the last carrier period outside the band, or the record start, and
    None when the envelope has not settled by the end of the record.
    """
    start, end, amplitude = demodulate(time, voltage, f0)
    envelope = np.abs(amplitude)
    last = end[-1] - window
    final_periods = start >= last - 1e-6 * window
    if end[-1] - start[0] < 2 * window or np.count_nonzero(final_periods) < 2:
        raise ValueError("record is too short for a final value")

    tail = amplitude[final_periods]
    if np.mean(np.abs(tail)) <= 0:
        raise ValueError("no carrier in the final window")
    if abs(np.mean(tail)) < COHERENCE * np.mean(np.abs(tail)):
        raise ValueError(f"envelope phase drifts over the final window, so the output "
                         f"is not at {f0:.6g} Hz")

    final = float(np.mean(envelope[final_periods]))
    ratio = 10.0 ** (band_db / 20.0)
    outside = (envelope < final / ratio) | (envelope > final * ratio)
    if outside[-1]:
        return final, None
    entry = float(end[np.flatnonzero(outside)[-1]]) if outside.any() else float(start[0])
    return final, entry
