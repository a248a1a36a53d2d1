import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noise, tables, twotone
from .post import figure

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build" / "model" / "ophlna.osdi"
F0 = 1.5e9
W0 = 2 * math.pi * F0
RS = 50.0
SETTLE_BAND = 5e-3
SETTLE_NODES = ("g1", "vb")
CLOCK_PERIOD = 38.4615e-9       # sequencer clock, 26 MHz
SHORTEST_SETTING = 1            # shortest supported hold setting
UNSUPPORTED_SETTING = 0         # margin printed, not judged
FIT_SPAN = 0.1
NGSPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Nets of the drawn core that the model keeps; every other net of the core is an AC ground
# (supplies, the mirror and the switch drivers).
SIGNAL_NETS = {"gin": "gin", "g1": "g1", "s1": "s1", "xcascode_d1": "d1", "out": "out", "vcas": "vcas"}
GROUND_CAP = {"gin": "cgin", "g1": "cg1", "s1": "csb1", "d1": "cd1", "out": "cout", "vcas": "cvcas"}
COUPLING_CAP = {
    ("g1", "gin"): "cblk", ("g1", "s1"): "cgs1", ("d1", "g1"): "cgd1",
    ("gin", "s1"): "c_gin_s1", ("d1", "gin"): "c_gin_d1", ("gin", "out"): "c_gin_out",
    ("g1", "out"): "c_g1_out", ("d1", "s1"): "c_s1_d1", ("out", "s1"): "c_s1_out",
    ("d1", "out"): "c_d1_out", ("d1", "vcas"): "cgs2", ("out", "vcas"): "cgd2",
    ("gin", "vcas"): "c_gin_vcas", ("g1", "vcas"): "c_g1_vcas", ("s1", "vcas"): "c_s1_vcas",
}


# NETLIST OF THE DRAWN CORE

def joined_lines(text):
    """Lines of a netlist with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckt_lines(text, name):
    """Element lines of one .subckt, with continuation lines joined."""
    body = None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None and not line.startswith("*"):
            body.append(line)
    raise ValueError(f"no complete .subckt {name} in the netlist")


def core_structure(lines):
    """Fingers, wiring capacitance and the passive devices of the extracted lna_core."""
    if any(line.split()[0].lower() == "xcascode" for line in lines):
        raise ValueError("lna_core is a schematic here; the model bench reads its extraction")

    fingers = {"m1": 0, "m2": 0}
    junctions = {}
    wiring = {}
    devices = {"cblk": [], "rbig": [], "rsw": [], "switch": [], "rvcas": []}
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line not understood: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"capacitor value not understood: {line}") from None
            if not value >= 0:
                raise ValueError(f"negative capacitance: {line}")
            pair = tuple(sorted(SIGNAL_NETS.get(net) or "ground" for net in words[1:3]))
            if pair != ("ground", "ground"):
                wiring[pair] = wiring.get(pair, 0.0) + value
            continue
        if not first.startswith("x"):
            continue

        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        nets = words[1:words.index(model)] if model else []
        if "fet_01v8" in model and len(nets) == 4:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
                if net in SIGNAL_NETS:
                    total = junctions.setdefault(SIGNAL_NETS[net], [0.0, 0.0, 0])
                    total[0] += spice_number(sizes.get(area, "0"))
                    total[1] += spice_number(sizes.get(perimeter, "0"))
                    total[2] += 1
        if model == "sky130_fd_pr__nfet_01v8" and len(nets) == 4:
            drain, gate, source, _ = nets
            channel = {drain, source}
            if gate == "g1" and channel == {"s1", "xcascode_d1"}:
                fingers["m1"] += 1
            elif gate == "vcas" and channel == {"xcascode_d1", "out"}:
                fingers["m2"] += 1
        elif model == "sky130_fd_pr__cap_mim_m3_1" and set(nets) == {"g1", "gin"}:
            devices["cblk"].append(line)
        elif model.startswith("sky130_fd_pr__res_high_po") and set(nets[:2]) == {"g1", "vb"}:
            devices["rbig"].append(line)
        elif model.startswith("sky130_fd_pr__res_high_po") and set(nets[:2]) == {"vb", "xgate_bias_sw"}:
            devices["rsw"].append(line)
        elif model.startswith("sky130_fd_pr__res_high_po") and set(nets[:2]) in ({"iref", "vcas"}, {"iref", "vb"}):
            devices["rvcas"].append(line)
        elif model.endswith("_lvt") and len(nets) == 4 and {nets[0], nets[2]} == {"g1", "xgate_bias_sw"}:
            devices["switch"].append(line)

    for name, count in fingers.items():
        if count == 0:
            raise ValueError(f"no finger of {name.upper()} found in lna_core")
    for name, found in devices.items():
        if not found:
            raise ValueError(f"no {name} device found in lna_core")
    for net in ("s1", "d1", "out"):
        if net not in junctions:
            raise ValueError(f"no junction on {net} found in lna_core")
    return fingers, junctions, wiring, devices


def wiring_parameters(wiring):
    """Model parameters that carry each capacitance of the extraction, in farads."""
    parameters = {}
    for pair, value in wiring.items():
        if "ground" in pair:
            net = pair[0] if pair[1] == "ground" else pair[1]
            name = GROUND_CAP[net]
        else:
            name = COUPLING_CAP[pair]
        parameters[name] = parameters.get(name, 0.0) + value
    return parameters


def renamed(line, nets, prefix):
    """A device line of the core with its nets replaced, for a block simulation."""
    words = line.split()
    model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
    count = model - 1
    if len(nets) < count:
        raise ValueError(f"{len(nets)} nets given for {count}: {line}")
    return " ".join([words[0][0] + prefix + words[0][1:]] + list(nets[:count]) + words[model:])


def circuit_value(text, element):
    """Value of a plain R, L or C element, or the W and L of a MIM, in circuit/ophlna.spice."""
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != element.lower():
            continue
        if element[0].lower() == "x":
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            return float(sizes["w"]), float(sizes["l"])
        return spice_number(words[3])
    raise ValueError(f"no element {element} in the top netlist")


def kit_device(text, element):
    """The line of one kit device in a netlist of circuit/, continuation lines joined."""
    found = [line for line in joined_lines(text)
             if line.split() and line.split()[0].lower() == element.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} elements {element} in the netlist, one expected")
    words = found[0].split()
    model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), 0)
    if model < 3 or any("=" in word for word in words[1:model]):
        raise ValueError(f"not a kit device with its nets: {found[0]}")
    return found[0]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


# MEASUREMENTS

def drain_polynomial(vgs, current, vgs0, span=FIT_SPAN):
    """gm, a2 and a3 of the drain current about vgs0, from a fifth-order least-squares fit."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("the drain current must be finite and match the gate sweep")
    inside = np.abs(vgs - vgs0) <= span + 1e-12
    if inside.sum() < 12 or vgs[inside].min() > vgs0 - 0.9 * span or vgs[inside].max() < vgs0 + 0.9 * span:
        raise ValueError(f"the gate sweep does not cover {vgs0:.4g} V +- {span:g} V")
    coefficients = np.polynomial.polynomial.polyfit(vgs[inside] - vgs0, current[inside], 5)
    return float(coefficients[1]), float(coefficients[2]), float(coefficients[3])


def settling(time, voltage, start, band=SETTLE_BAND):
    """Last time after start that the voltage leaves the band about its final value,
    and the time constant of an exponential that settles into the band at that time."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or len(time) < 3:
        raise ValueError("the settling record is too short or its columns differ")
    final = float(voltage[-1])
    swing = abs(final - float(np.interp(start, time, voltage)))
    if swing <= band:
        raise ValueError(f"the voltage moves by {swing * 1e3:.3g} mV, not more than the band")
    outside = np.nonzero((np.abs(voltage - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        raise ValueError("the voltage is in the band from the start")
    last = outside[-1]
    settled = float(time[last]) - start
    # the final value is the last sample, so it holds only with a settled last quarter
    if settled > 0.75 * (float(time[-1]) - start):
        raise ValueError("the voltage has not settled in the first three quarters of the record")
    return settled, settled / math.log(swing / band), swing


def bias_settling(time, nodes, start, band=SETTLE_BAND):
    """settling() of each bias node, and the name of the node that settles last."""
    if not nodes:
        raise ValueError("no bias node to settle")
    results = {name: settling(time, voltage, start, band) for name, voltage in nodes.items()}
    return results, max(results, key=lambda name: results[name][0])


# SETTLING AT THE RELEASE

def earliest_release(setting, period=CLOCK_PERIOD):
    """Earliest release of a hold setting after enable, with en just before a clock edge."""
    if setting not in (0, 1, 2, 3):
        raise ValueError(f"no hold setting {setting}")
    return (setting + 1) * period


def state_error(time, state, moment, swing):
    """The model's bias error at a moment: the unsettled share of its bias state times the
    swing of the node that the state was fitted to."""
    time = np.asarray(time, dtype=float)
    state = np.asarray(state, dtype=float)
    if time.shape != state.shape or len(time) < 2 or not np.all(np.isfinite(state)):
        raise ValueError("the bias state must be finite and match its time scale")
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment * 1e9:.2f} ns is outside the bias state record")
    if np.any(state < -0.01) or np.any(state > 1.01):
        raise ValueError("the bias state leaves 0 to 1")
    return (1 - float(np.interp(moment, time, state))) * swing


def release_figures(settled, swing, time, state, start):
    """Each setting's earliest release less the transistors' settling time (both from enable),
    and the model's bias error at that release, with start the enable time of its record."""
    margins, errors = {}, {}
    for setting in (UNSUPPORTED_SETTING, SHORTEST_SETTING):
        release = earliest_release(setting)
        margins[setting] = release - settled
        errors[setting] = state_error(time, state, start + release, swing)
    return margins, errors


def settle_failures(margins, errors, band=SETTLE_BAND):
    """Failed settle checks of the supported settings, from the figures of release_figures().

    The shortest supported setting must have g1 and vb within the band at its earliest
    release, on the transistors and in the model. The longer settings release later, and
    setting 0 is not supported, so neither is judged.
    """
    setting = SHORTEST_SETTING
    if setting not in margins or setting not in errors:
        raise ValueError(f"no settle figures for setting {setting}")
    margin, error = margins[setting], errors[setting]
    if not (math.isfinite(margin) and math.isfinite(error)):
        raise ValueError(f"setting {setting}: settle figures {margin} s and {error} V are not finite")

    failures = []
    if margin < 0:
        failures.append(f"setting {setting}: g1 and vb settle {-margin * 1e9:.1f} ns "
                        "after the earliest release")
    if error > band:
        failures.append(f"setting {setting}: the model's bias is {error * 1e3:.2f} mV "
                        "short at the earliest release")
    return failures


# SIMULATION

def ngspice(folder, name, deck):
    """Runs one deck in batch mode; a missing figure later fails the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(NGSPICE_INIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                            stderr=subprocess.PIPE, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise RuntimeError(f"ngspice {name}.sp exited with {result.returncode}: {result.stderr[-400:]}")
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE) and "measure" not in line.lower():
            raise RuntimeError(f"ngspice {name}.sp: {line.strip()}")
    return text


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


FIXTURE = """\
* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {enable}
Ren en_src en 2k
Vbyp byp_src 0 {bypass}
Rbyp byp_src byp 2k

* SOURCE, PAD AND MIXER LOAD
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
Cpad rfin 0 0.5p
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load 0 1k
Cload load 0 200f
"""

# The transistors' settling run and the model's state run are woken alike, bypass closed,
# with en crossing mid-supply at 5.5 ns
WAKE_FIXTURE = FIXTURE.format(vdd="{vdd}", enable="pwl(0 0 5n 0 6n {vdd})", bypass="{vdd}")
WAKE_ECHO = "echo enable_ns = 5.5"


def includes(env):
    return (f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include {ROOT / 'circuit' / 'ophlna.spice'}\n")


def block_deck(env, devices, fingers, junctions, top, cascode):
    ct_w, ct_l = circuit_value(top, "XCt")
    dec_w, dec_l = circuit_value(top, "XCdec")
    rct = renamed(kit_device(top, "Rct"), ["rct_a", "0"], "B")
    cvcas = renamed(kit_device(cascode, "XCvcas"), ["cv_a", "0"], "B")
    chain = {"vcas": "rv_a", "iref": "rv_m", "vb": "0", "vss": "0"}
    rvcas = "\n".join(renamed(line, [chain[net] for net in line.split()[1:4]], "B")
                      for line in devices["rvcas"])
    cblk = "\n".join(renamed(line, ["cb_a", "0"], "B") for line in devices["cblk"])
    rbig = "\n".join(renamed(line, ["rb_a", "0", "0"], "B") for line in devices["rbig"])
    rsw = "\n".join(renamed(line, ["rs_a", "0", "0"], "B") for line in devices["rsw"])
    switch = []
    for line in devices["switch"]:
        words = line.split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        bulk, gate = ("0", "vdd") if "nfet" in model else ("vdd", "0")
        switch.append(renamed(line, ["sw_a", gate, "sw_b", bulk], "B"))
    switch = "\n".join(switch)
    # the extraction's own junction area and perimeter of each net, on one device a net with
    # as many 5 um fingers as the net has, so the gate edges are left out as in the core
    diodes = []
    for net in ("s1", "d1", "out"):
        area, perimeter, count = junctions[net]
        diodes.append(f"XJ{net} j_{net} 0 j_{net} 0 sky130_fd_pr__nfet_01v8 L=0.15 W={5 * count:g} nf={count}\n"
                      f"+ ad={area:.6g} pd={perimeter:.6g} as=0 ps=0 mult=1 m=1\n"
                      f"Vj{net} j_{net} 0 0")
    diodes = "\n".join(diodes)
    return f"""model block simulations
{includes(env)}.options sparse
{FIXTURE.format(vdd="{vdd}", enable="{vdd}", bypass="0")}
Xdut rfin rfout en byp vdd 0 ophlna

* M1 AND M2 FINGERS
* one finger of each at its device's terminal voltages, with no junctions; a noiseless
* 1 Ohm resistor carries the drain noise to a node
Vg1 m1_g 0 dc 0 ac 0
Vs1 m1_s 0 dc 0 ac 0
Vd1 m1_dc 0 dc 0 ac 0
Rd1 m1_dc m1_d 1 noisy=0
XM1 m1_d m1_g m1_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Vg2 m2_g 0 dc 0 ac 0
Vs2 m2_s 0 dc 0 ac 0
Vd2 m2_dc 0 dc 0 ac 0
Rd2 m2_dc m2_d 1 noisy=0
XM2 m2_d m2_g m2_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* JUNCTIONS OF THE CASCODE NETS
{diodes}

* PASSIVES OF THE CORE AND THE TANK
Vct ct_a 0 dc 0 ac 0
XCt ct_a 0 sky130_fd_pr__cap_mim_m3_1 W={ct_w:g} L={ct_l:g} mult=1 m=1
Vrct rct_a 0 dc 0.01
{rct}
Vdec dec_a 0 dc 0 ac 0
XCdec dec_a 0 sky130_fd_pr__cap_mim_m3_1 W={dec_w:g} L={dec_l:g} mult=1 m=1
Vcv cv_a 0 dc 0 ac 0
{cvcas}
Vcb cb_a 0 dc 0 ac 0
{cblk}
Vrv rv_a 0 dc 0.1
{rvcas}
Vrb rb_a 0 dc 0.1
{rbig}
Vrs rs_a 0 dc 0.1
{rsw}
Vsw sw_a 0 dc 0 ac 0
Vswb sw_b 0 dc 0
{switch}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
op
let g1 = v(xdut.xcore.g1)
let s1 = v(xdut.s1)
let d1 = v(xdut.xcore.xcascode_d1)
let vcas = v(xdut.vcas)
let core_ma = 1000*@l.xdut.lld[i]
print g1 s1 d1 vcas core_ma
alter Vg1 dc = g1
alter Vs1 dc = s1
alter Vd1 dc = d1
alter Vg2 dc = vcas
alter Vs2 dc = d1
alter Vd2 dc = {env['SIGNOFF_VDD']}
alter Vsw dc = g1
alter Vswb dc = g1
alter Vjs1 dc = s1
alter Vjd1 dc = d1
alter Vjout dc = {env['SIGNOFF_VDD']}

* GAIN AND NOISE OF THE TRANSISTORS
ac lin 1 {F0:g} {F0:g}
let tran_gain_db = db(v(load)/v(emf))
print tran_gain_db
noise v(load) Vemf lin 1 {F0:g} {F0:g} 1
let tran_inoise = inoise_spectrum
print tran_inoise

* SMALL-SIGNAL PARAMETERS
op
let rbig_ohm = -0.1/i(Vrb)
let rsw_ohm = -0.1/i(Vrs)
let rvcas_ohm = -0.1/i(Vrv)
let rct_ohm = -0.01/i(Vrct)
let m1_gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_gmb = @m.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let m1_gds = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let m1_id = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let m2_gm = @m.xm2.msky130_fd_pr__nfet_01v8[gm]
let m2_gmb = @m.xm2.msky130_fd_pr__nfet_01v8[gmbs]
let m2_gds = @m.xm2.msky130_fd_pr__nfet_01v8[gds]
let js1_f = @m.xjs1.msky130_fd_pr__nfet_01v8[capbd]
let jd1_f = @m.xjd1.msky130_fd_pr__nfet_01v8[capbd]
let jout_f = @m.xjout.msky130_fd_pr__nfet_01v8[capbd]
print js1_f jd1_f jout_f
print rbig_ohm rsw_ohm rvcas_ohm rct_ohm m1_gm m1_gmb m1_gds m1_id m2_gm m2_gmb m2_gds

* CAPACITANCES AT 1.5 GHZ
* each terminal is driven in turn and the currents of the others read
alter Vemf acmag = 0
alter Vg1 acmag = 1
alter Vg2 acmag = 1
alter Vct acmag = 1
alter Vdec acmag = 1
alter Vcv acmag = 1
alter Vcb acmag = 1
alter Vsw acmag = 1
ac lin 1 {F0:g} {F0:g}
let m1_cgg = imag(-i(Vg1))/{W0:.10g}
let m2_cgg = imag(-i(Vg2))/{W0:.10g}
let ct_f = imag(-i(Vct))/{W0:.10g}
let cdec_f = imag(-i(Vdec))/{W0:.10g}
let cvcas_mim_f = imag(-i(Vcv))/{W0:.10g}
let cblk_f = imag(-i(Vcb))/{W0:.10g}
let switch_ohm = 1/real(-i(Vsw))
print m1_cgg m2_cgg ct_f cdec_f cvcas_mim_f cblk_f switch_ohm
alter Vg1 acmag = 0
alter Vg2 acmag = 0
alter Vct acmag = 0
alter Vdec acmag = 0
alter Vcv acmag = 0
alter Vcb acmag = 0
alter Vsw acmag = 0
alter Vd1 acmag = 1
alter Vd2 acmag = 1
ac lin 1 {F0:g} {F0:g}
let m1_cdd = imag(-i(Vd1))/{W0:.10g}
let m1_cgd = imag(i(Vg1))/{W0:.10g}
let m2_cgd = imag(i(Vg2))/{W0:.10g}
let m2_cdd = imag(-i(Vd2))/{W0:.10g}
print m1_cdd m2_cdd m1_cgd m2_cgd
alter Vd1 acmag = 0
alter Vd2 acmag = 0
alter Vs1 acmag = 1
alter Vs2 acmag = 1
ac lin 1 {F0:g} {F0:g}
let m1_css = imag(-i(Vs1))/{W0:.10g}
let m1_cgs = imag(i(Vg1))/{W0:.10g}
let m2_cgs = imag(i(Vg2))/{W0:.10g}
let m2_css = imag(-i(Vs2))/{W0:.10g}
print m1_css m2_css m1_cgs m2_cgs
alter Vs1 acmag = 0
alter Vs2 acmag = 0

* DRAIN NOISE
noise v(m1_d) Vg1 lin 1 {F0:g} {F0:g} 1
let m1_sid = onoise_spectrum
print m1_sid
noise v(m2_d) Vg2 lin 1 {F0:g} {F0:g} 1
let m2_sid = onoise_spectrum
print m2_sid

* DRAIN CURRENT AGAINST VGS
op
let lo = v(m1_g) - {FIT_SPAN + 0.02:g}
let hi = v(m1_g) + {FIT_SPAN + 0.02:g}
dc Vg1 $&lo $&hi 0.005
let vgs = v(m1_g) - v(m1_s)
let drain = -i(Vd1)
wrdata m1_sweep.dat vgs drain
echo m1_fingers = {fingers['m1']}
echo m2_fingers = {fingers['m2']}
.endc
.end
"""


def settling_deck(env):
    return f"""model block simulation of the bias settling
{includes(env)}
{WAKE_FIXTURE}
Xdut rfin rfout en byp vdd 0 ophlna

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 305n 0 0.2n
linearize v(xdut.xcore.g1) v(xdut.xcore.vb)
let g1 = v(xdut.xcore.g1)
let vb = v(xdut.xcore.vb)
wrdata settling.dat g1 vb
{WAKE_ECHO}
.endc
.end
"""


def state_deck(env, card):
    """The model woken as the transistors are in settling_deck, with the bypass closed."""
    return f"""ophlna model bias wake-up
.control
pre_osdi {OSDI}
.endc
.include {env['SIGNOFF_HEADER']}
{card}
{WAKE_FIXTURE}
Ndut rfin rfout en byp vdd 0 lna

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 120n 0 0.1n
linearize v(ndut#state)
let state = v(ndut#state)
wrdata state.dat state
{WAKE_ECHO}
.endc
.end
"""


def model_card(parameters):
    words = [f"{name}={value:.6g}" for name, value in sorted(parameters.items())]
    lines = [".model lna ophlna_lna"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines) + "\n"


def model_deck(env, card, analyses):
    return f"""ophlna model
.control
pre_osdi {OSDI}
.endc
.include {env['SIGNOFF_HEADER']}
{card}
{FIXTURE.format(vdd="{vdd}", enable="{vdd}", bypass="0")}
Ndut rfin rfout en byp vdd 0 lna

.control
set numdgt=10
{analyses}
.endc
.end
"""


def twotone_deck(dut, extra):
    """The two-tone bench's own deck, with its includes and its device under test replaced."""
    text = (ROOT / "benches" / "twotone.sp").read_text()
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            continue
        if line.startswith("Xdut "):
            lines.append(dut)
            continue
        lines.append(line)
    if dut not in lines:
        raise ValueError("the two-tone deck has no Xdut line")
    lines[1:1] = extra.splitlines()
    return "\n".join(lines) + "\n"


def twotone_figures(folder, log):
    values = tables.read_figures(log, ["pin_a_dbm", "pin_b_dbm", "f1_hz", "f2_hz", "im3_floor_v"])
    lines = {}
    for level in ("a", "b"):
        data = tables.read_table(folder / f"twotone_{level}.dat", ["time", "vout"])
        lines[level] = twotone.line_amplitudes(data["time"], data["vout"], values["f1_hz"], values["f2_hz"])
    return twotone.intercept(values["pin_a_dbm"], lines["a"], values["pin_b_dbm"], lines["b"],
                             values["im3_floor_v"])


# PARAMETERS FROM THE BLOCKS

BLOCK_FIGURES = ["g1", "s1", "d1", "vcas", "core_ma", "tran_gain_db", "tran_inoise",
                 "js1_f", "jd1_f", "jout_f", "rbig_ohm", "rsw_ohm", "rvcas_ohm", "rct_ohm",
                 "m1_gm", "m1_gmb", "m1_gds", "m1_id", "m2_gm", "m2_gmb", "m2_gds",
                 "m1_cgg", "m1_cgd", "m1_cgs", "m2_cgg", "m2_cgd", "m2_cgs",
                 "ct_f", "cdec_f", "cvcas_mim_f", "cblk_f", "switch_ohm",
                 "m1_cdd", "m2_cdd", "m1_css", "m2_css", "m1_sid", "m2_sid",
                 "m1_fingers", "m2_fingers"]


def parameters(blocks, wiring, sweep, settle, top):
    """The model card's values: devices times their fingers, plus the core's wiring."""
    n1, n2 = blocks["m1_fingers"], blocks["m2_fingers"]
    gm1, a2, a3 = drain_polynomial(sweep["vgs"], sweep["drain"], blocks["g1"] - blocks["s1"])
    cgd1 = n1 * blocks["m1_cgd"]
    cgs1 = n1 * blocks["m1_cgs"]
    cgd2 = n2 * blocks["m2_cgd"]
    cgs2 = n2 * blocks["m2_cgs"]
    values = {
        "lg": circuit_value(top, "Llg"), "rlg": circuit_value(top, "Rlg"),
        "rg": circuit_value(top, "Rrg"), "ls": circuit_value(top, "Lls"),
        "rls": circuit_value(top, "Rls"), "ld": circuit_value(top, "Lld"),
        "rld": circuit_value(top, "Rld"), "ct": blocks["ct_f"], "rct": blocks["rct_ohm"],
        "cblk": blocks["cblk_f"], "rbig": blocks["rbig_ohm"],
        "rclosed": blocks["rsw_ohm"] + blocks["switch_ohm"],
        "gm1": n1 * gm1, "a2": n1 * a2, "a3": n1 * a3,
        "gmb1": n1 * blocks["m1_gmb"], "gds1": n1 * blocks["m1_gds"],
        "cgs1": cgs1, "cgd1": cgd1,
        # junction and gate-bulk charge at each node, less what is counted between terminals
        "cg1": n1 * blocks["m1_cgg"] - cgs1 - cgd1,
        "csb1": n1 * blocks["m1_css"] - cgs1,
        "cd1": n1 * blocks["m1_cdd"] - cgd1 + n2 * blocks["m2_css"] - cgs2,
        "cgs2": cgs2, "cgd2": cgd2,
        "cvcas": n2 * blocks["m2_cgg"] - cgs2 - cgd2,
        # XCdec of the top level and XCvcas inside the core
        "cdec": blocks["cdec_f"] + blocks["cvcas_mim_f"], "rvcas": blocks["rvcas_ohm"],
        "gm2": n2 * blocks["m2_gm"], "gmb2": n2 * blocks["m2_gmb"], "gds2": n2 * blocks["m2_gds"],
        "cout": n2 * blocks["m2_cdd"] - cgd2,
        "sid1": n1 * blocks["m1_sid"] ** 2, "sid2": n2 * blocks["m2_sid"] ** 2,
        "cgin": circuit_value(top, "Cw_gin"),
    }
    values["csb1"] += circuit_value(top, "Cw_s1") + blocks["js1_f"]
    values["cd1"] += blocks["jd1_f"]
    values["cout"] += circuit_value(top, "Cw_rfout") + blocks["jout_f"]
    for name, value in wiring_parameters(wiring).items():
        values[name] = values.get(name, 0.0) + value

    _, tau, _ = settle
    values["tau_closed"] = tau
    values["tau_open"] = values["rbig"] * (values["cblk"] + n1 * blocks["m1_cgg"] + values["cg1"])
    for name in ("cg1", "csb1", "cd1", "cout", "cvcas"):
        if values[name] < 0:
            raise ValueError(f"{name} = {values[name]:.3g} F is negative")
    if not values["rct"] > 0:
        raise ValueError(f"rct = {values['rct']:.3g} Ohm is not positive")
    return values


def fit(folder, env):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    top = (ROOT / "circuit" / "ophlna.spice").read_text()
    cascode = (ROOT / "circuit" / "cascode.spice").read_text()
    fingers, junctions, wiring, devices = core_structure(subckt_lines(netlist, "lna_core"))

    log = ngspice(folder, "blocks", block_deck(env, devices, fingers, junctions, top, cascode))
    blocks = tables.read_figures(log, BLOCK_FIGURES)
    sweep = tables.read_table(folder / "m1_sweep.dat", ["vgs", "drain"])

    # The model's one bias state is fitted to the node that settles last.
    log = ngspice(folder, "settling", settling_deck(env))
    start = tables.read_figures(log, ["enable_ns"])["enable_ns"] * 1e-9
    record = tables.read_table(folder / "settling.dat", ["time", *SETTLE_NODES])
    nodes, last = bias_settling(record["time"], {name: record[name] for name in SETTLE_NODES}, start)

    values = parameters(blocks, wiring, sweep, nodes[last], top)
    (folder / "model_card.spice").write_text(model_card(values))
    return blocks, values, {"nodes": nodes, "last": last}


# BENCH

def gain_error_db(model_db, transistors_db):
    return abs(model_db - transistors_db)


def bench():
    env = environment()
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI}: no such file (make model)")
    folder = Path(env["SIGNOFF_DIR"])
    blocks, values, settle = fit(folder, env)
    card = model_card(values)

    analyses = f"""ac lin 1 {F0:g} {F0:g}
let model_gain_db = db(v(load)/v(emf))
print model_gain_db
noise v(load) Vemf lin 1 {F0:g} {F0:g} 1
let model_inoise = inoise_spectrum
print model_inoise"""
    log = ngspice(folder, "model", model_deck(env, card, analyses))
    model = tables.read_figures(log, ["model_gain_db", "model_inoise"])

    output = [
        figure("gain_error_db", gain_error_db(model["model_gain_db"], blocks["tran_gain_db"])),
        figure("model_gain_db", model["model_gain_db"]),
        figure("tran_gain_db", blocks["tran_gain_db"]),
        figure("model_nf_db", noise.noise_figure_db(model["model_inoise"] ** 2, RS)),
        figure("tran_nf_db", noise.noise_figure_db(blocks["tran_inoise"] ** 2, RS)),
        figure("core_ma", blocks["core_ma"]),
    ]
    output += settle_figures(folder, env, card, settle)

    extra = f".control\npre_osdi {OSDI}\n.endc\n.include {env['SIGNOFF_HEADER']}\n{card}"
    tone_folder = folder / "model_twotone"
    log = ngspice(tone_folder, "twotone", twotone_deck("Ndut rfin rfout en byp vdd 0 lna", extra))
    iip3, slope, _, reason = twotone_figures(tone_folder, log)
    output.append(f"no model_iip3_dbm: {reason}" if reason else figure("model_iip3_dbm", iip3))
    output.append(figure("model_im3_slope", slope))

    tone_folder = folder / "tran_twotone"
    log = ngspice(tone_folder, "twotone", twotone_deck("Xdut rfin rfout en byp vdd 0 ophlna",
                                                      includes(env)))
    iip3, slope, _, reason = twotone_figures(tone_folder, log)
    output.append(f"no tran_iip3_dbm: {reason}" if reason else figure("tran_iip3_dbm", iip3))
    output.append(figure("tran_im3_slope", slope))
    return output


def settle_figures(folder, env, card, settle):
    """Settling of g1 and vb at the earliest release of settings 0 and 1, on the transistors
    and on the model fitted at this corner."""
    nodes, last = settle["nodes"], settle["last"]
    settled = nodes[last][0]
    run = folder / "model_state"
    log = ngspice(run, "state", state_deck(env, card))
    start = tables.read_figures(log, ["enable_ns"])["enable_ns"] * 1e-9
    record = tables.read_table(run / "state.dat", ["time", "state"])

    margins, errors = release_figures(settled, nodes[last][2], record["time"], record["state"], start)
    failures = settle_failures(margins, errors)
    for line in failures:
        print(f"model: settle check: {line}", file=sys.stderr)

    output = [figure(f"{name}_settle_ns", nodes[name][0] * 1e9) for name in SETTLE_NODES]
    output += [figure("bias_settle_ns", settled * 1e9),
               figure("tau_closed_ns", nodes[last][1] * 1e9)]
    for setting in (UNSUPPORTED_SETTING, SHORTEST_SETTING):
        output.append(figure(f"setting{setting}_settle_margin_ns", margins[setting] * 1e9))
        output.append(figure(f"setting{setting}_model_error_mv", errors[setting] * 1e3))
    output.append(f"settle_failures = {len(failures)}")
    return output


# LONG RECORDS ON THE MODEL

RECORD_LEVELS_DBM = list(range(-44, -7, 2))
BLOCKER_LEVELS_DBM = list(range(-40, 1, 2))
SIGNAL_DBM = -50
BLOCKER_HZ = 1.8e9


def tone_volts(dbm):
    """Peak EMF of a 50 Ohm source that makes this available power."""
    return math.sqrt(8 * RS * 1e-3 * 10 ** (dbm / 10))


def record_deck(env, card, sources, stop, record_from, step):
    return f"""ophlna model record
.control
pre_osdi {OSDI}
.endc
.include {env['SIGNOFF_HEADER']}
{card}
.options reltol=1e-6 vntol=1e-8 abstol=1e-14 method=gear maxord=2
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vbyp byp 0 0
{sources}
Rs emf rfin 50
Cpad rfin 0 0.5p
Ndut rfin rfout en byp vdd 0 lna
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load 0 1k
Cload load 0 200f

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
tran {step:.10g} {stop:.10g} {record_from:.10g} {step / 2:.10g}
linearize v(load) v(ndut#g1) v(ndut#s1)
let vout = v(load)
let vgs = v(ndut#g1) - v(ndut#s1)
wrdata record.dat vout vgs
echo record_done = 1
.endc
.end
"""


def line_amplitude(time, voltage, frequency):
    """Peak amplitude of one line by a coherent FFT over whole periods of the record."""
    step = tables.uniform_step(time)
    samples = len(time) - 1
    bins = frequency * samples * step
    if abs(bins - round(bins)) > 1e-6:
        raise ValueError(f"{frequency / 1e9:g} GHz is not coherent with the record")
    spectrum = np.fft.rfft(np.asarray(voltage, dtype=float)[:samples]) * 2.0 / samples
    return float(abs(spectrum[round(bins)]))


def records():
    env = environment()
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI}: no such file (make model)")
    folder = Path(env["SIGNOFF_DIR"])
    _, values, _ = fit(folder, env)
    card = model_card(values)
    output = []

    # IIP3 AGAINST INPUT POWER
    # tones at 1.50 and 1.55 GHz, one 20 ns period recorded after 86 ns
    rows = ["pin_dbm fund_dbv im3_dbv iip3_dbm vgs_peak_v"]
    for level in RECORD_LEVELS_DBM:
        volts = tone_volts(level)
        sources = (f"Vtone1 emf1 0 sin(0 {volts:.6g} 1.50g)\n"
                   f"Vtone2 emf emf1 sin(0 {volts:.6g} 1.55g)")
        run = folder / f"iip3_{level + 100}"
        ngspice(run, "record", record_deck(env, card, sources, 106e-9, 86e-9, 9.765625e-12))
        data = tables.read_table(run / "record.dat", ["time", "vout", "vgs"])
        lines = twotone.line_amplitudes(data["time"], data["vout"], 1.50e9, 1.55e9)
        fund = 20 * math.log10(min(lines["f1"], lines["f2"]))
        im3 = 20 * math.log10(max(lines["im3_low"], lines["im3_high"]))
        rows.append(f"{level} {fund:.4f} {im3:.4f} {level + (fund - im3) / 2:.4f} "
                    f"{swing(data['vgs']):.5f}")
    (folder / "iip3_sweep.dat").write_text("\n".join(rows) + "\n")
    table = tables.read_table(folder / "iip3_sweep.dat",
                              ["pin_dbm", "fund_dbv", "im3_dbv", "iip3_dbm", "vgs_peak_v"])
    index = first_clean_level(table["pin_dbm"], table["im3_dbv"], table["vgs_peak_v"],
                              1e-6 * float(env["SIGNOFF_VDD"]) + 1e-8)
    output.append(figure("iip3_dbm", float(table["iip3_dbm"][index])))
    output.append(figure("iip3_level_dbm", float(table["pin_dbm"][index])))
    output.append(figure("fit_span_level_dbm", valid_up_to(table["pin_dbm"], table["vgs_peak_v"])))

    # NF AND GAIN AGAINST FREQUENCY
    analyses = """set wr_singlescale
set wr_vecnames
ac lin 101 1g 2g
let gain_db = db(v(load)/v(emf))
wrdata gain_sweep.dat gain_db
noise v(load) Vemf lin 101 1g 2g
setplot noise1
let inoise_emf = inoise_spectrum
wrdata noise_sweep.dat inoise_emf
echo sweep_done = 1"""
    sweep = folder / "sweep"
    ngspice(sweep, "sweep", model_deck(env, card, analyses))
    spectrum = tables.read_table(sweep / "noise_sweep.dat", ["frequency", "inoise_emf"])
    gains = tables.read_table(sweep / "gain_sweep.dat", ["frequency", "gain_db"])
    nf = np.array([noise.noise_figure_db(value ** 2, RS) for value in spectrum["inoise_emf"]])
    rows = ["frequency gain_db nf_db"]
    rows += [f"{f:.6g} {g:.4f} {n:.4f}" for f, g, n in zip(spectrum["frequency"], gains["gain_db"], nf)]
    (folder / "frequency_sweep.dat").write_text("\n".join(rows) + "\n")
    band = (spectrum["frequency"] >= 1.4e9) & (spectrum["frequency"] <= 1.6e9)
    output.append(figure("nf_1p4_to_1p6_ghz_max_db", float(nf[band].max())))
    output.append(figure("nf_min_db", float(nf.min())))
    output.append(figure("nf_min_ghz", float(spectrum["frequency"][np.argmin(nf)] / 1e9)))

    # GAIN WITH A BLOCKER AT 1.8 GHZ
    # both lines are whole periods of a 10 ns record, taken after 90 ns
    rows = ["blocker_dbm gain_db vgs_peak_v"]
    signal = tone_volts(SIGNAL_DBM)
    for level in BLOCKER_LEVELS_DBM:
        sources = (f"Vsig emf1 0 sin(0 {signal:.6g} 1.5g)\n"
                   f"Vblock emf emf1 sin(0 {tone_volts(level):.6g} {BLOCKER_HZ:g})")
        run = folder / f"blocker_{level + 100}"
        ngspice(run, "record", record_deck(env, card, sources, 100e-9, 90e-9, 5e-12))
        data = tables.read_table(run / "record.dat", ["time", "vout", "vgs"])
        gain = 20 * math.log10(line_amplitude(data["time"], data["vout"], F0) / signal)
        rows.append(f"{level} {gain:.4f} {swing(data['vgs']):.5f}")
    (folder / "blocker_sweep.dat").write_text("\n".join(rows) + "\n")
    table = tables.read_table(folder / "blocker_sweep.dat", ["blocker_dbm", "gain_db", "vgs_peak_v"])
    limit = valid_up_to(table["blocker_dbm"], table["vgs_peak_v"])
    inside = table["blocker_dbm"] <= limit
    output.append(figure("small_blocker_gain_db", float(table["gain_db"][0])))
    output.append(figure("blocker_fit_span_level_dbm", limit))
    output.append(figure("blocker_gain_change_db", float(table["gain_db"][inside][-1] - table["gain_db"][0])))
    return output


def swing(vgs):
    """Peak gate-source swing about its mean."""
    vgs = np.asarray(vgs, dtype=float)
    return float(np.max(np.abs(vgs - vgs.mean())))


def valid_up_to(levels, peaks, span=FIT_SPAN):
    """Highest level whose gate swing stays inside the span of the drain-current fit."""
    inside = np.nonzero(np.asarray(peaks) <= span)[0]
    if len(inside) == 0:
        raise ValueError(f"every level swings the gate beyond the {span:g} V of the fit")
    return float(levels[inside[-1]])


def first_clean_level(levels, im3_dbv, peaks, floor_v, span=FIT_SPAN):
    """Lowest level whose IM3 line stands ten times above the solver's floor and rises at
    3 dB/dB to the next level, with the gate inside the fit."""
    floor_dbv = 20 * math.log10(10 * floor_v)
    for index in range(len(levels) - 1):
        slope = (im3_dbv[index + 1] - im3_dbv[index]) / (levels[index + 1] - levels[index])
        if im3_dbv[index] > floor_dbv and abs(slope - 3) <= twotone.SLOPE_TOLERANCE and peaks[index] <= span:
            return index
    raise ValueError("no level has an IM3 line above the floor with a slope of 3")


COMMANDS = {"bench": bench, "records": records}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python -m ophlna.model {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        output = COMMANDS[argv[0]]()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
