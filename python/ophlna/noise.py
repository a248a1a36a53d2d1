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


def injected_noise_factor(main, replica, correlated, rs):
    """Noise factor with induced gate noise, from three runs of the rf bench's injection.

    Input-referred densities in V^2/Hz: main from .noise alone, replica with the drain-noise
    replica alone, correlated with the replica and both parts of the gate noise. The replica
    repeats M1's own drain noise in the last two, so their difference holds only the gate
    noise and its cross term.
    """
    for name, value in (("main", main), ("replica", replica), ("correlated", correlated)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} density {value} V^2/Hz is not a finite non-negative number")
    if replica <= main:
        raise ValueError(f"the replica's density {replica:.4g} V^2/Hz is not above the main run's {main:.4g}, "
                         "so it added no drain noise")
    return noise_factor(correlated - replica + main, rs)


def gate_noise_density(drain_density, gd0, cgs, f0, delta_over_gamma):
    """Induced gate noise current density in A^2/Hz, 4 k T delta w^2 Cgs^2/(5 gd0).

    With gamma = S_id/(4 k T gd0) the temperature drops out.
    """
    if min(drain_density, gd0, cgs, f0) <= 0:
        raise ValueError("drain noise, gd0, Cgs and f0 must be positive")
    return delta_over_gamma * drain_density * (2.0 * math.pi * f0 * cgs) ** 2 / (5.0 * gd0 ** 2)
