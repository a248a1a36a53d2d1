import math
import re

import numpy as np

from . import tables

F0_HZ = 1.5e9
GRID_TOLERANCE = 1e-6


def series_figures(impedance, frequency):
    """Series inductance in H and Q of an impedance taken at frequency in Hz."""
    impedance = complex(impedance)
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)):
        raise ValueError(f"impedance {impedance} Ohm is not finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} Hz is not positive")
    if impedance.imag <= 0:
        raise ValueError(f"impedance {impedance:.4g} Ohm at {frequency:.4g} Hz is not inductive")
    if impedance.real <= 0:
        raise ValueError(f"impedance {impedance:.4g} Ohm at {frequency:.4g} Hz has no loss")
    return impedance.imag / (2 * math.pi * frequency), impedance.imag / impedance.real


def checked_sweep(frequency, impedance):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or impedance.shape != frequency.shape:
        raise ValueError(f"{frequency.shape} frequencies against {impedance.shape} impedances")
    if len(frequency) < 2:
        raise ValueError(f"a sweep of {len(frequency)} points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep's frequencies are not positive and increasing")
    return frequency, impedance


def self_resonance(frequency, impedance):
    """The lowest frequency at which the phase of a swept impedance crosses zero going down,
    from inductive to capacitive, read linearly between the two points around it."""
    frequency, impedance = checked_sweep(frequency, impedance)
    phase = np.angle(impedance)
    for index in range(len(frequency) - 1):
        upper, lower = phase[index], phase[index + 1]
        if upper > 0 >= lower and impedance[index].real > 0 and impedance[index + 1].real > 0:
            return float(frequency[index] + (frequency[index + 1] - frequency[index]) * upper / (upper - lower))
    raise ValueError(f"the phase does not cross zero going down between {frequency[0]:.4g} and "
                     f"{frequency[-1]:.4g} Hz")


def winding_figures(frequency, impedance, f0=F0_HZ):
    """Inductance in nH and Q at f0, which must be a point of the sweep, and the self-resonance
    in GHz."""
    frequency, impedance = checked_sweep(frequency, impedance)
    index = int(np.argmin(np.abs(frequency - f0)))
    if abs(frequency[index] - f0) > GRID_TOLERANCE * f0:
        raise ValueError(f"the sweep has no point at {f0:.4g} Hz (nearest {frequency[index]:.6g} Hz)")
    inductance, q = series_figures(impedance[index], frequency[index])
    return {"nh": inductance * 1e9, "q": q, "srf_ghz": self_resonance(frequency, impedance) * 1e-9}


def read_impedances(path, names):
    """Frequencies and, for each name, the complex impedance from the columns NAME_re and NAME_im
    of a wrdata table."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = tables.read_table(path, ["frequency"] + columns)
    return data["frequency"], {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names}


def instance_cell(line):
    """The subcircuit that one SPICE instance line names (its word before the first parameter),
    or None for a line that is not an instance."""
    words = re.sub(r"\s*=\s*", "=", line.split("$")[0]).split()
    if len(words) < 2 or words[0][0].lower() != "x":
        return None
    ends = [index for index, word in enumerate(words) if "=" in word]
    return words[(ends[0] if ends else len(words)) - 1].lower()
