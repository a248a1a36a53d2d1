import warnings
from pathlib import Path

import numpy as np
import skrf

BAND_HZ = (10e6, 10e9)


def mu(s):
    """Edwards-Sinsky mu for S-matrices of shape (n, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    options = [line for line in path.read_text(errors="replace").splitlines() if line.startswith("#")]
    if len(options) != 1 or "S" not in options[0].upper().split():
        # Without its option line skrf would take the frequencies as GHz.
        raise ValueError(f"{path}: no option line of S-parameters")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports} ports, 2 expected")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: fewer than two points or values that are not finite")
    if np.any(np.diff(network.f) <= 0):
        raise ValueError(f"{path}: frequencies are not increasing")
    return network.f, network.s


def mu_minimum(frequency, s, band=BAND_HZ):
    """Least mu over the band and the frequency where it occurs."""
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"data covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    values = mu(s[inside])
    worst = int(np.argmin(values))
    return float(values[worst]), float(frequency[inside][worst])


def determinant(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    """Rollett's k; a unilateral point (S12 S21 = 0) reads infinite."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    numerator = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(determinant(s)) ** 2
    loop = 2.0 * np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        return np.where(loop > 0, numerator / np.where(loop > 0, loop, 1.0), np.inf)


def band_figures(frequency, s, band=BAND_HZ):
    """mu_min with k and abs(Delta) where it occurs, the least k and largest abs(Delta) over
    the band, and the least mu where abs(S21) > 1 (None when the gain never exceeds 1)."""
    value, where = mu_minimum(frequency, s, band)
    low, high = band
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    f, s = frequency[inside], s[inside]
    worst = int(np.argmin(np.abs(f - where)))
    k, delta, values = rollett_k(s), np.abs(determinant(s)), mu(s)
    figures = {"mu_min": value, "mu_min_hz": where, "k_at_mu_min": float(k[worst]),
               "delta_at_mu_min": float(delta[worst]), "k_min": float(np.min(k)),
               "delta_max": float(np.max(delta))}
    gain = np.abs(s[:, 1, 0]) > 1.0
    if np.any(gain):
        least = int(np.argmin(np.where(gain, values, np.inf)))
        figures.update(mu_gain_min=float(values[least]), mu_gain_min_hz=float(f[least]),
                       gain_low_hz=float(f[gain][0]), gain_high_hz=float(f[gain][-1]))
    return figures
