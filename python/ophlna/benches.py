import math
import os
import sys

import numpy as np

from . import noise, sizing, stability, supply, tables, twotone, wake
from .post import figure, log_figures, run_dir, run_post

MIN_CORE_MA = 1.0


# RF

PROBE_FIGURES = ["m1_fingers", "m1_vgs", "m1_vds", "probe_vth", "probe_vdsat", "probe_gm", "probe_cgg",
                 "probe_cgso", "probe_cgdo", "probe_cgbo", "probe_gds", "probe_ohm", "probe_noise", "temp_c",
                 "gds0_at_vgs", "gd0_vgs", "gd0_vth", "gd0_gds", "channel_transfer_ohm"]
GATE_FIGURES = ["inoise_gate", "inoise_replica", "inoise_gate_uncorrelated", "gate_transfer_ohm"]
OVERDRIVE_TOLERANCE = 1e-3
INJECTION_TOLERANCE = 0.02


def rf():
    values = log_figures(["rs_ohm", "f0_hz", "inoise_emf", "gain_emf"])
    rs = values["rs_ohm"]
    gain = values["gain_emf"]
    if gain <= 0:
        raise ValueError(f"gain_emf {gain} is not positive")
    f_sim = noise.noise_factor(values["inoise_emf"] ** 2, rs)
    output = [figure("nf_db", noise.to_db(f_sim))]

    try:
        probe = log_figures(PROBE_FIGURES)
        m1 = m1_figures(probe, rs, gain)
    except ValueError as error:
        return output + [f"no nf_gate_db: {error}", f"no nf_estimate_db: {error}"]
    output += [figure(name, m1[name]) for name in
               ("m1_gm", "m1_cgg", "m1_cgate", "m1_gd0", "gamma", "m1_channel_factor")]
    output += gate_lines(m1, values["inoise_emf"] ** 2, gain, rs, values["f0_hz"])
    return output + estimate_lines(probe, m1, f_sim, rs, values["f0_hz"])


def m1_figures(probe, rs, gain):
    """M1 as the probe finger times the finger count."""
    fingers = probe["m1_fingers"]
    resistor = probe["probe_ohm"]
    if fingers < 1 or fingers != round(fingers) or resistor <= 0:
        raise ValueError(f"{fingers:g} fingers and a {resistor:g} Ohm probe resistor make no device")
    gd0 = fingers * probe["gd0_gds"]
    if gd0 <= 0:
        raise ValueError(f"gd0 of {gd0:g} S is not positive")

    # finger's drain noise current, read across the probe resistor in parallel with its own gds
    current = probe["probe_noise"] * (1 + resistor * probe["probe_gds"]) / resistor
    drain_density = fingers * current ** 2
    kelvin = probe["temp_c"] + 273.15
    return {"m1_gm": fingers * probe["probe_gm"],
            "m1_cgg": fingers * probe["probe_cgg"],
            "m1_cgate": fingers * (probe["probe_cgg"] + probe["probe_cgso"] + probe["probe_cgdo"]
                                   + probe["probe_cgbo"]),
            "m1_gd0": gd0,
            "kelvin": kelvin,
            "drain_density": drain_density,
            "gamma": drain_density / (4 * noise.BOLTZMANN * kelvin * gd0),
            "m1_channel_factor": drain_density * probe["channel_transfer_ohm"] ** 2
                                 / (4 * noise.BOLTZMANN * noise.T0 * rs * gain ** 2)}


def gate_lines(m1, main, gain, rs, f0, devices=1):
    """Noise figures with the injected gate noise, once the injection is seen to be M1's size.
    devices is the number of equal input devices, each with its own injection."""
    try:
        gate = log_figures(GATE_FIGURES)
    except ValueError as error:
        return [f"no nf_gate_db: {error}"]
    source = 4 * noise.BOLTZMANN * noise.T0 * rs
    referral = gate["gate_transfer_ohm"] / gain
    replica_factor = (gate["inoise_replica"] ** 2 - main) / source
    gate_factor = (gate["inoise_gate_uncorrelated"] ** 2 - main) / source
    density = noise.gate_noise_density(m1["drain_density"], m1["m1_gd0"], m1["m1_cgate"], f0,
                                       sizing.DELTA_OVER_GAMMA)
    expected = devices * referral ** 2 * density / source
    channel = devices * m1["m1_channel_factor"]
    output = [figure("gate_referral_ohm", referral), figure("replica_channel_factor", replica_factor),
              figure("gate_uncorrelated_factor", gate_factor)]

    reasons = []
    if abs(replica_factor - channel) > INJECTION_TOLERANCE * channel:
        reasons.append(f"the drain-noise replica adds {replica_factor:.4g}, not M1's channel term "
                       f"{channel:.4g}")
    if abs(gate_factor - expected) > INJECTION_TOLERANCE * expected:
        reasons.append(f"the uncorrelated gate noise adds {gate_factor:.4g}, not the {expected:.4g} "
                       f"that M1's gate noise through {referral:.4g} Ohm gives")
    if reasons:
        return output + ["no nf_gate_db: " + "; ".join(reasons)]
    factor = noise.injected_noise_factor(main, gate["inoise_replica"] ** 2, gate["inoise_gate"] ** 2, rs)
    return output + [figure("nf_gate_db", noise.to_db(factor)),
                     figure("nf_gate_uncorrelated_db",
                            noise.noise_figure_db(gate["inoise_gate_uncorrelated"] ** 2, rs))]


def estimate_lines(probe, m1, f_sim, rs, f0):
    """alpha, Q_L and the estimate with induced gate noise, or the reason for none."""
    gm, cgate, gd0, kelvin = m1["m1_gm"], m1["m1_cgate"], m1["m1_gd0"], m1["kelvin"]
    output = []
    if probe["gds0_at_vgs"] > 0:
        output += [figure("alpha", gm / gd0), figure("alpha_at_vgs", probe["probe_gm"] / probe["gds0_at_vgs"])]
    q_l = sizing.quality_factor(f0, cgate, rs) if cgate > 0 else None
    if q_l is not None:
        output.append(figure("q_l", q_l))

    reasons = []
    if m1["m1_channel_factor"] > (f_sim - 1.0) * (1.0 + 1e-6):
        reasons.append(f"M1 channel term {m1['m1_channel_factor']:.4g} exceeds the excess noise factor "
                       f"{f_sim - 1.0:.4g}")
    try:
        shift = sizing.dibl_shift(probe["probe_gm"], probe["probe_gds"], probe["m1_vds"], probe["probe_vdsat"])
        overdrive = probe["m1_vgs"] - probe["probe_vth"] + shift
        gd0_overdrive = probe["gd0_vgs"] - probe["gd0_vth"]
        output += [figure("dibl_shift_mv", shift * 1e3), figure("m1_overdrive_mv", overdrive * 1e3)]
        if abs(gd0_overdrive - overdrive) > OVERDRIVE_TOLERANCE:
            reasons.append(f"the gd0 finger's overdrive of {gd0_overdrive * 1e3:.4g} mV "
                           f"is not M1's {overdrive * 1e3:.4g} mV")
    except ValueError as error:
        reasons.append(str(error))

    if not reasons:
        try:
            f_estimate = sizing.noise_factor_estimate(f_sim, m1["gamma"], gm, gd0, cgate, f0, rs, kelvin)
        except ValueError as error:
            reasons.append(str(error))
        else:
            output += [figure("m1_channel_factor_eq15",
                              sizing.channel_factor(m1["gamma"], gm, gd0, cgate, f0, rs, kelvin)),
                       figure("chi", sizing.chi(q_l, gm / gd0)),
                       figure("nf_estimate_db", noise.to_db(f_estimate))]
    if reasons:
        output.append("no nf_estimate_db: " + "; ".join(reasons))
    return output


def rf_bench():
    return rf() + supply.tone_lines()


# STABILITY

def stability_bench():
    core_ma = log_figures(["core_ma"])["core_ma"]
    if core_ma < MIN_CORE_MA:
        # A zero-current two-port is passive and would pass.
        return [f"no mu_min: core current of {core_ma:.3g} mA is under {MIN_CORE_MA:g} mA"]
    frequency, s = stability.read_touchstone(run_dir() / "lna.s2p")
    values = stability.band_figures(frequency, s)
    output = [figure(name, value) for name, value in values.items()]
    if "mu_gain_min" not in values:
        output.append("no mu_gain_min: abs(S21) stays at or under 1 over the band")
    return output


# TWO-TONE

def twotone_bench():
    values = log_figures(["pin_a_dbm", "pin_b_dbm", "f1_hz", "f2_hz", "im3_floor_v"])
    lines = {}
    for level in ("a", "b"):
        data = tables.read_table(run_dir() / f"twotone_{level}.dat", ["time", "vout"])
        lines[level] = twotone.line_amplitudes(data["time"], data["vout"],
                                               values["f1_hz"], values["f2_hz"])

    iip3, im3_slope, fund_slope, reason = twotone.intercept(
        values["pin_a_dbm"], lines["a"], values["pin_b_dbm"], lines["b"], values["im3_floor_v"])
    output = [figure("im3_slope", im3_slope), figure("fund_slope", fund_slope)]
    output.append(f"no iip3_dbm: {reason}" if reason else figure("iip3_dbm", iip3))
    return output


# SIZING

def sizing_bench():
    values = log_figures(["f0_hz", "drain_ma"])
    temperature = corner_kelvin()
    table = sweep_table((run_dir() / "run.log").read_text(errors="replace"), temperature)
    f0 = values["f0_hz"]

    width, factor, q_l = sizing.power_constrained_sweep(table, values["drain_ma"] * 1e-3, f0, temperature)
    best = sizing.optimum(width, factor)
    q_target = sizing.quality_factor_optimum()
    width_target = sizing.width_at_quality_factor(width, q_l, q_target)
    order = np.argsort(width)
    factor_target = float(np.interp(width_target, width[order], factor[order]))
    return [figure("ql_optimum", q_target),
            figure("width_ql_um", width_target),
            figure("nf_at_ql_db", noise.to_db(factor_target)),
            figure("width_optimum_um", width[best]),
            figure("ql_at_optimum", q_l[best]),
            figure("alpha_at_optimum", table["gm_s_um"][best] / table["gd0_s_um"][best]),
            figure("nf_optimum_db", noise.to_db(factor[best]))]


def corner_kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise ValueError("SIGNOFF_TEMP is not set")
    try:
        return float(text) + 273.15
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP of {text!r} is not a number") from None


def sweep_table(text, temperature):
    """Rows 'm1_sweep density gm cgs gd0 gds overdrive gd0_overdrive', each followed, before the
    next, by 'm1_drain_noise = V/rtHz'.

    The drain noise reaches the output through 1 Ohm in parallel with the finger's own gds
    (5 um), so S_id = (v (1 + 5 gds))^2 and gamma = S_id / (4 k T gd0). The gd0 twin must sit
    at the finger's overdrive.
    """
    rows, lines = [], text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] != "m1_sweep":
            continue
        if len(words) != 8:
            raise ValueError(f"sweep line {index + 1} has {len(words) - 1} values, not 7: {line!r}")
        try:
            density, gm, cgs, gd0, gds, overdrive, gd0_overdrive = (float(word) for word in words[1:])
        except ValueError:
            raise ValueError(f"sweep line {index + 1} is not seven numbers: {line!r}") from None
        if not all(map(math.isfinite, (density, gm, cgs, gd0, gds, overdrive, gd0_overdrive))):
            raise ValueError(f"sweep line {index + 1} has a value that is not finite: {line!r}")
        if abs(overdrive - gd0_overdrive) > OVERDRIVE_TOLERANCE:
            raise ValueError(f"sweep line {index + 1}: the gd0 twin's overdrive of {gd0_overdrive:.4g} V "
                             f"is not the finger's {overdrive:.4g} V")
        following = []
        for later in lines[index + 1:]:
            if later.split()[:1] == ["m1_sweep"]:
                break
            following.append(later)
        noise_value = tables.read_figures("\n".join(following), ["m1_drain_noise"])["m1_drain_noise"]
        drain_noise = (noise_value * (1 + 5 * gds)) ** 2
        gamma = drain_noise / (4 * noise.BOLTZMANN * temperature * 5 * gd0)
        rows.append((density, gm, cgs, gd0, gamma))
    if len(rows) < 3:
        raise ValueError(f"the sweep has {len(rows)} rows, fewer than 3")
    columns = np.array(rows).T
    return dict(zip(sizing.TABLE_COLUMNS, columns))


BENCHES = {"rf": rf_bench, "stability": stability_bench, "twotone": twotone_bench,
           "wake": wake.wake_bench, "sizing": sizing_bench}


def main(argv=None):
    return run_post("ophlna.benches", BENCHES, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
