import math

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(s_in, rs):
    """Noise factor of a stage whose source resistor is noiseless in the simulation.

    s_in is the input-referred noise density in V^2/Hz, referred to the source EMF.
    """
    if not (math.isfinite(s_in) and s_in >= 0):
        raise ValueError(f"input-referred noise density {s_in} V^2/Hz is not a finite non-negative number")
    if not (math.isfinite(rs) and rs > 0):
        raise ValueError(f"source resistance {rs} Ohm is not positive")
    return 1.0 + s_in / (4.0 * BOLTZMANN * T0 * rs)


def to_db(factor):
    if not (math.isfinite(factor) and factor >= 1):
        raise ValueError(f"noise factor {factor} is below 1 or not finite")
    return 10.0 * math.log10(factor)


def noise_figure_db(s_in, rs):
    return to_db(noise_factor(s_in, rs))
