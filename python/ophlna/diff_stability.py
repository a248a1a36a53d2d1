import warnings

import numpy as np
import skrf

from . import stability, tables
from .benches import MIN_CORE_MA
from .post import figure, log_figures, run_dir

PORTS = 3
COLUMNS = [f"{part}_s{row}{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)
           for part in ("re", "im")]


def read_three_port(path):
    """Frequencies and S-matrices (n, 3, 3) from the bench's table, ports in, out_p, out_n."""
    data = tables.read_table(path, ["frequency"] + COLUMNS)
    frequency = data["frequency"]
    s = np.empty((len(frequency), PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            name = f"s{row + 1}{column + 1}"
            s[:, row, column] = data[f"re_{name}"] + 1j * data[f"im_{name}"]
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    return frequency, s


def mixed_mode_two_ports(frequency, s, z0):
    """The single-ended input to the differential output and to the common-mode output, each a
    two-port with the input as port 1; the other output mode is terminated in its own reference
    (2 z0 differential, z0/2 common)."""
    if not z0 > 0:
        raise ValueError(f"reference impedance {z0} Ohm is not positive")
    if s.ndim != 3 or s.shape[1:] != (PORTS, PORTS) or len(s) != len(frequency):
        raise ValueError(f"S-parameters of shape {s.shape} are not {len(frequency)} three-ports")

    # se2gmm pairs ports 0 and 1 and leaves the last one single-ended
    order = [1, 2, 0]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=s[:, order][:, :, order], z0=z0)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        network.se2gmm(p=1)
    mixed = network.s
    differential = mixed[:, [2, 0]][:, :, [2, 0]]
    common = mixed[:, [2, 1]][:, :, [2, 1]]
    return differential, common


def mu_figures(frequency, s, z0, band=stability.BAND_HZ):
    """Least mu of each two-port over the band, where it occurs, and the lesser of the two."""
    differential, common = mixed_mode_two_ports(frequency, s, z0)
    figures = {}
    for name, two_port in (("differential", differential), ("common", common)):
        value, where = stability.mu_minimum(frequency, two_port, band)
        figures[f"mu_{name}_min"] = value
        figures[f"mu_{name}_min_hz"] = where
    figures["mu_min"] = min(figures["mu_differential_min"], figures["mu_common_min"])
    return figures


def bench():
    values = log_figures(["core_a_ma", "core_b_ma", "z0_ohm"])
    least = min(values["core_a_ma"], values["core_b_ma"])
    if least < MIN_CORE_MA:
        # A zero-current half makes a passive network, which would pass.
        return [f"no mu_min: a half core carries {least:.3g} mA, under {MIN_CORE_MA:g} mA"]
    frequency, s = read_three_port(run_dir() / "lna_s3p.dat")
    figures = mu_figures(frequency, s, values["z0_ohm"])
    return [figure(name, value) for name, value in figures.items()]
