import math

import numpy as np

from .noise import T0

# Shaeffer and Lee's power-constrained noise optimisation as given in Low-Noise
# Amplifiers (LNA), lecture notes, section MOS LNA, equations (25) to (28) and (44) to (47),
# with the cross term of chi as an ideal circuit gives it (see chi)
CORRELATION = 0.395
DELTA_OVER_GAMMA = 2.0
TABLE_COLUMNS = ("density_ua_um", "gm_s_um", "cgs_f_um", "gd0_s_um", "gamma")


def gate_ratio(alpha, delta_over_gamma=DELTA_OVER_GAMMA):
    """delta alpha^2/(5 gamma), the gate noise against the drain noise."""
    return delta_over_gamma * np.square(alpha) / 5.0


def quality_factor_optimum(c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    """Q_L of least F for a square-law device (alpha = 1) at a fixed drain current.

    There wT grows as sqrt(Q_L), so F - 1 goes as chi/Q_L^1.5, and chi = A + ratio Q_L^2 has its
    least chi/Q_L^1.5 at Q_L = sqrt(3 A/ratio). The same steps on equation (28) as printed give
    equation (46).
    """
    ratio = gate_ratio(1.0, delta_over_gamma)
    constant = 1.0 - 2.0 * c * math.sqrt(ratio) + ratio
    return math.sqrt(3.0 * constant / ratio)


def chi(q_l, alpha, c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    """Equation (28) with the cross term of an ideal inductively degenerated stage.

    c is the imaginary part of the correlation coefficient, with the gate noise taken as a
    current through the device from gate to source and the drain noise from drain to source.
    Matched at resonance, the output noise current is i_d/2 + (wT/(2 w0)) (j - Q_L) i_g, so the
    cross term is -2 c sqrt(ratio), with no Q_L, and +j0.395 lowers the noise.
    """
    ratio = gate_ratio(alpha, delta_over_gamma)
    return 1.0 - 2.0 * c * np.sqrt(ratio) + ratio * (1.0 + np.square(q_l))


def quality_factor(f0, cgs, rs):
    return 1.0 / (2.0 * math.pi * f0 * cgs * rs)


def width_for_quality_factor(f0, rs, q_l, cgs_per_um):
    """Gate width in um that gives q_l, with cgs_per_um in F/um at the bias."""
    if min(f0, rs, q_l, cgs_per_um) <= 0:
        raise ValueError("f0, rs, q_l and cgs_per_um must be positive")
    return 1.0 / (2.0 * math.pi * f0 * rs * q_l * cgs_per_um)


def dibl_shift(gm, gds, vds, vdsat):
    """Threshold lowering in V that accounts for a saturated device's current rise above VDSAT.

    The kit's nfet_01v8 keeps its DIBL in the output conductance rather than in vth, so
    gds/gm (VDS - VDSAT) stands for the shift that the derivation's threshold would show.
    """
    if not all(math.isfinite(value) for value in (gm, gds, vds, vdsat)):
        raise ValueError("threshold shift inputs must be finite")
    if gm <= 0 or gds < 0:
        raise ValueError(f"gm of {gm:g} S must be positive and gds of {gds:g} S not negative")
    if vds <= vdsat:
        raise ValueError(f"VDS {vds:.4g} V is not above VDSAT {vdsat:.4g} V, so the device is not saturated")
    return gds / gm * (vds - vdsat)


def check_alpha(alpha):
    if not (math.isfinite(alpha) and 0 < alpha <= 1 + 1e-9):
        raise ValueError(f"alpha = gm/gd0 of {alpha:.4g} is outside the derivation's range above 0 and up to 1")


def check_temperature(temperature):
    if not (math.isfinite(temperature) and temperature > 0):
        raise ValueError(f"device temperature of {temperature} K is not positive")


def channel_factor(gamma, gm, gd0, cgs, f0, rs, temperature):
    """M1's channel term of equation (15), gamma gd0 Rs (w0/wT)^2 = gamma/alpha w0/(Q_L wT),
    times T/290 K for a device at temperature (K).

    gamma comes from the drain noise at the device's own temperature, while the noise factor
    is defined with the source at 290 K, so the equation as printed holds only at 290 K.
    """
    check_temperature(temperature)
    return gamma * gd0 * rs * np.square(2.0 * math.pi * f0 * cgs / gm) * temperature / T0


def noise_factor_estimate(f_sim, gamma, gm, gd0, cgs, f0, rs, temperature,
                          c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    """Adds induced gate noise to a noise factor from .noise, for a device at temperature (K).

    Equation (25) is equation (15)'s channel term times chi, so chi - 1 times that term is
    the gate noise and its correlation. cgs is the gate capacitance with overlaps, which
    sets Q_L and wT.
    """
    values = (f_sim, gamma, gm, gd0, cgs, f0, rs)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("noise estimate inputs must be finite")
    if min(gamma, gm, gd0, cgs, f0, rs) <= 0 or f_sim < 1:
        raise ValueError("noise estimate inputs out of range")
    alpha = gm / gd0
    check_alpha(alpha)
    q_l = quality_factor(f0, cgs, rs)
    term = channel_factor(gamma, gm, gd0, cgs, f0, rs, temperature)
    return f_sim + (chi(q_l, alpha, c, delta_over_gamma) - 1.0) * term


def power_constrained_sweep(table, drain_current, f0, temperature, rs=50.0,
                            c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    """Equation (25) over the rows of a per-um table at a fixed drain current in A, for a
    device at temperature (K).

    Returns the widths in um, the noise factors and Q_L, one per row.
    """
    density, gm_per_um, cgs_per_um, gd0_per_um, gamma = (
        np.asarray(table[name], dtype=float) for name in TABLE_COLUMNS)
    if drain_current <= 0 or f0 <= 0 or rs <= 0:
        raise ValueError("drain current, f0 and rs must be positive")
    check_temperature(temperature)
    for name in TABLE_COLUMNS:
        if np.any(np.asarray(table[name]) <= 0):
            raise ValueError(f"column {name} has values that are not positive")

    width = drain_current / (density * 1e-6)
    gm = gm_per_um * width
    cgs = cgs_per_um * width
    gd0 = gd0_per_um * width
    alpha = gm / gd0
    for value in alpha:
        check_alpha(value)
    q_l = 1.0 / (2.0 * math.pi * f0 * cgs * rs)
    term = channel_factor(gamma, gm, gd0, cgs, f0, rs, temperature)
    factor = 1.0 + term * chi(q_l, alpha, c, delta_over_gamma)
    return width, factor, q_l


def optimum(width, factor):
    """Row of least noise factor. The table must bracket it, else the answer is its edge."""
    best = int(np.argmin(factor))
    if best in (0, len(factor) - 1):
        raise ValueError(f"least noise factor at the table's edge ({width[best]:.4g} um), "
                         "so the sweep does not bracket the optimum")
    return best


def width_at_quality_factor(width, q_l, target):
    order = np.argsort(q_l)
    if not q_l[order[0]] <= target <= q_l[order[-1]]:
        raise ValueError(f"Q_L {target:.3g} is outside the table's range "
                         f"{q_l[order[0]]:.3g} to {q_l[order[-1]]:.3g}")
    if np.any(np.diff(q_l[order]) <= 0) or np.any(np.diff(width[order]) >= 0):
        raise ValueError("Q_L does not fall monotonically with width over the table")
    return float(np.interp(target, q_l[order], width[order]))
