import math

import numpy as np

from .tables import uniform_step

SLOPE_TOLERANCE = 0.3
FLOOR_RATIO = 10.0


def whole_periods(time, period):
    """Number of samples that span a whole number of periods, endpoint excluded."""
    step = uniform_step(time)
    span = time[-1] - time[0]
    for samples, length in ((len(time) - 1, span), (len(time), span + step)):
        count = round(length / period)
        if count >= 1 and abs(length - count * period) <= step / 2:
            return samples
    raise ValueError(f"record of {span * 1e9:.4g} ns is not a whole number of "
                     f"{period * 1e9:.4g} ns periods")


def line_amplitudes(time, voltage, f1, f2):
    """Peak amplitudes of f1, f2, 2f1-f2 and 2f2-f1 by a coherent FFT."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.shape != np.shape(time) or not np.all(np.isfinite(voltage)):
        raise ValueError("voltage must be finite and match the time record")
    if not 0 < f1 < f2:
        raise ValueError("tones must satisfy 0 < f1 < f2")
    spacing = f2 - f1
    if abs(f1 / spacing - round(f1 / spacing)) > 1e-6:
        raise ValueError("f1 is not a whole multiple of the tone spacing, so no record is coherent")

    samples = whole_periods(time, 1.0 / spacing)
    step = uniform_step(time)
    per_period = 1.0 / (spacing * step)
    if abs(per_period - round(per_period)) > 1e-3:
        # A step that does not divide the period leaks each tone into its
        # neighbours' bins at about the size of the IM3 lines.
        raise ValueError(f"time step {step * 1e12:.4g} ps does not divide the "
                         f"{1e9 / spacing:.4g} ns period")
    frequencies = {"f1": f1, "f2": f2, "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    if frequencies["im3_high"] >= 0.5 / step:
        raise ValueError("2f2-f1 is above the Nyquist frequency")

    spectrum = np.fft.rfft(voltage[:samples]) * 2.0 / samples
    bins = {name: round(frequency * samples * step) for name, frequency in frequencies.items()}
    return {name: float(abs(spectrum[index])) for name, index in bins.items()}


def intercept(pin_a, lines_a, pin_b, lines_b, floor_v):
    """IIP3 in dBm referred to the available input power per tone, at the lower level.

    Returns (iip3_dbm or None, im3_slope, fund_slope, reason or None).
    """
    if not pin_a < pin_b:
        raise ValueError(f"input levels must rise: pin_a {pin_a} dBm, pin_b {pin_b} dBm")
    if not floor_v > 0:
        raise ValueError(f"noise floor {floor_v} V is not positive")

    def levels(lines):
        if min(lines.values()) <= 0:
            raise ValueError("a spectral line is exactly zero")
        fund = min(lines["f1"], lines["f2"])
        im3 = max(lines["im3_low"], lines["im3_high"])
        return 20 * math.log10(fund), 20 * math.log10(im3), im3

    fund_a, im3_a, im3_volts_a = levels(lines_a)
    fund_b, im3_b, im3_volts_b = levels(lines_b)
    im3_slope = (im3_b - im3_a) / (pin_b - pin_a)
    fund_slope = (fund_b - fund_a) / (pin_b - pin_a)

    reason = None
    if min(im3_volts_a, im3_volts_b) < FLOOR_RATIO * floor_v:
        reason = (f"IM3 line of {min(im3_volts_a, im3_volts_b):.3g} V is less than "
                  f"{FLOOR_RATIO:g} times the {floor_v:.3g} V floor")
    elif abs(im3_slope - 3.0) > SLOPE_TOLERANCE:
        reason = f"IM3 slope of {im3_slope:.3g} dB/dB is not 3 within {SLOPE_TOLERANCE}"
    if reason:
        return None, im3_slope, fund_slope, reason
    return pin_a + (fund_a - im3_a) / 2.0, im3_slope, fund_slope, None
