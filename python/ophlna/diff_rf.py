import math

from . import noise, supply, windings
from .benches import MIN_CORE_MA, PROBE_FIGURES, corner_kelvin, gate_lines, m1_figures
from .post import figure, log_figures, run_dir

FIGURES = ["rs_ohm", "rs_half_ohm", "inoise_emf", "inoise_half", "gain_emf", "side_a_ma", "side_b_ma",
           "balun_voc", "balun_rout", "vout_dm", "vgate_dm", "vout_cm", "vgate_cm", "vgate_cm_dm", "ct_out",
           "ct_side_a_ma", "ct_side_b_ma"]
WINDINGS = ("primary", "secondary")


def available_loss(voc, rout, rs):
    """Available-power loss of a passive two-port driven by a 1 V EMF behind rs, from its
    open-circuit output voltage and the real part of its output impedance."""
    if voc <= 0 or rout <= 0 or rs <= 0:
        raise ValueError(f"open-circuit voltage {voc:g} V, output resistance {rout:g} Ohm and source "
                         f"{rs:g} Ohm must be positive")
    gain = voc ** 2 / (4 * rout) / (1 / (4 * rs))
    if gain > 1:
        raise ValueError(f"available gain {gain:.4g} of a passive network is above 1")
    return 1 / gain


def passive_noise_factor(loss, kelvin):
    """A matched passive loss at kelvin, with the source at 290 K."""
    return 1 + (loss - 1) * kelvin / noise.T0


def cascade_db(loss, kelvin, half_factor):
    """The passive loss ahead of the halves, whose noise factor on their source is half_factor."""
    return noise.to_db(passive_noise_factor(loss, kelvin) + loss * (half_factor - 1))


def rejection_db(vout_dm, vgate_dm, vout_cm, vgate_cm):
    """Differential over common-mode gain, each referred to the gates: the output over the gates'
    difference under opposite test currents, and over their mean under equal ones."""
    for name, value in (("vout_dm", vout_dm), ("vgate_dm", vgate_dm), ("vout_cm", vout_cm),
                        ("vgate_cm", vgate_cm)):
        if not value > 0:
            raise ValueError(f"{name} of {value:g} V must be positive")
    return 20 * math.log10((vout_dm / vgate_dm) / (vout_cm / vgate_cm))


def winding_lines():
    """Each winding of the input balun alone, from the bench's table."""
    left = log_figures(["windings_mutual_h", "windings_between_f"])
    if left["windings_mutual_h"] != 0 or left["windings_between_f"] != 0:
        raise ValueError(f"the windings alone keep {left['windings_mutual_h']:.3g} H of mutual inductance "
                         f"and {left['windings_between_f']:.3g} F between them")
    frequency, impedances = windings.read_impedances(run_dir() / "windings.dat", WINDINGS)
    lines = []
    for name in WINDINGS:
        figures = windings.winding_figures(frequency, impedances[name])
        lines += [figure(f"{name}_{key}", value) for key, value in figures.items()]
    return lines


def bench():
    return rf_lines() + supply.tone_lines()


def rf_lines():
    values = log_figures(FIGURES)
    least = min(values[name] for name in ("side_a_ma", "side_b_ma", "ct_side_a_ma", "ct_side_b_ma"))
    if least < MIN_CORE_MA:
        raise ValueError(f"a half carries {least:.3g} mA, under {MIN_CORE_MA:g} mA")
    if values["gain_emf"] <= 0 or values["ct_out"] <= 0 or values["vgate_cm_dm"] <= 0:
        raise ValueError("the gain, the output from the centre tap and the gates' difference under equal "
                         "currents must be positive")

    nf = noise.noise_figure_db(values["inoise_emf"] ** 2, values["rs_ohm"])
    half_factor = noise.noise_factor(values["inoise_half"] ** 2, values["rs_half_ohm"])
    loss = available_loss(values["balun_voc"], values["balun_rout"], values["rs_ohm"])
    kelvin = corner_kelvin()
    output = [figure("nf_db", nf),
            figure("nf_half_db", noise.to_db(half_factor)),
            figure("balun_cost_db", nf - noise.to_db(half_factor)),
            figure("balun_loss_db", 10 * math.log10(loss)),
            figure("nf_cascade_db", cascade_db(loss, kelvin, half_factor)),
            figure("cmrr_db", rejection_db(values["vout_dm"], values["vgate_dm"], values["vout_cm"],
                                           values["vgate_cm"])),
            figure("balun_conversion_db", 20 * math.log10(values["vgate_cm_dm"] / values["vgate_cm"])),
            figure("ct_transfer_db", 20 * math.log10(values["ct_out"])),
            figure("ct_rejection_db", 20 * math.log10(values["gain_emf"] / values["ct_out"]))]
    output += winding_lines()

    # induced gate noise in both halves, each sized from half a's M1
    try:
        m1 = m1_figures(log_figures(PROBE_FIGURES), values["rs_ohm"], values["gain_emf"])
    except ValueError as error:
        return output + [f"no nf_gate_db: {error}"]
    output += [figure(name, m1[name]) for name in ("m1_gm", "m1_cgate", "m1_gd0", "gamma", "m1_channel_factor")]
    return output + gate_lines(m1, values["inoise_emf"] ** 2, values["gain_emf"], values["rs_ohm"],
                               log_figures(["f0_hz"])["f0_hz"], devices=2)
