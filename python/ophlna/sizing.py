import math

import numpy as np

# Shaeffer and Lee's power-constrained noise optimisation as given in Low-Noise
# Amplifiers (LNA), lecture notes, section MOS LNA, equations (25) to (28) and (44) to (47)
CORRELATION = 0.395
DELTA_OVER_GAMMA = 2.0
TABLE_COLUMNS = ("density_ua_um", "gm_s_um", "cgs_f_um", "gd0_s_um", "gamma")


def quality_factor_optimum(c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    ratio = delta_over_gamma / 5.0
    return c / math.sqrt(ratio) * (1.0 + math.sqrt(1.0 + 3.0 / c ** 2 * (1.0 + ratio)))


def chi(q_l, alpha, c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    gate = delta_over_gamma * np.square(alpha) / 5.0
    return 1.0 + 2.0 * c * q_l * np.sqrt(gate) + gate * (1.0 + np.square(q_l))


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


def noise_factor_estimate(f_sim, f_channel_sim, gm, gd0, cgs, f0, rs,
                          c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    """Adds induced gate noise to a noise factor from .noise.

    The simulated M1 channel term is gamma/alpha * w0/(Q_L wT) (equation (15) without
    Rg and Rl), which equation (25) multiplies by chi, so only chi - 1 times it is added.
    """
    values = (f_sim, f_channel_sim, gm, gd0, cgs, f0, rs)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("noise estimate inputs must be finite")
    if min(gm, gd0, cgs, f0, rs) <= 0 or f_channel_sim < 0 or f_sim < 1:
        raise ValueError("noise estimate inputs out of range")
    if f_channel_sim > (f_sim - 1.0) * (1.0 + 1e-6):
        raise ValueError(f"M1 channel term {f_channel_sim:g} exceeds the excess noise factor {f_sim - 1.0:g}")
    alpha = gm / gd0
    check_alpha(alpha)
    q_l = quality_factor(f0, cgs, rs)
    return f_sim + (chi(q_l, alpha, c, delta_over_gamma) - 1.0) * f_channel_sim


def power_constrained_sweep(table, drain_current, f0, rs=50.0,
                            c=CORRELATION, delta_over_gamma=DELTA_OVER_GAMMA):
    """Equation (25) over the rows of a per-um table at a fixed drain current in A.

    Returns the widths in um, the noise factors and Q_L, one per row.
    """
    density, gm_per_um, cgs_per_um, gd0_per_um, gamma = (
        np.asarray(table[name], dtype=float) for name in TABLE_COLUMNS)
    if drain_current <= 0 or f0 <= 0 or rs <= 0:
        raise ValueError("drain current, f0 and rs must be positive")
    for name in TABLE_COLUMNS:
        if np.any(np.asarray(table[name]) <= 0):
            raise ValueError(f"column {name} has values that are not positive")

    width = drain_current / (density * 1e-6)
    gm = gm_per_um * width
    cgs = cgs_per_um * width
    alpha = gm / (gd0_per_um * width)
    for value in alpha:
        check_alpha(value)
    omega0 = 2.0 * math.pi * f0
    omega_t = gm / cgs
    q_l = 1.0 / (omega0 * cgs * rs)
    factor = 1.0 + gamma * chi(q_l, alpha, c, delta_over_gamma) * omega0 / (alpha * q_l * omega_t)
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
