import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ophlna import windings

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
SPIRALS = ("ind_03_90", "ind_05_125", "ind_05_220")

# WINDINGS UNDER TEST
TARGETS_NH = (1.53, 4.5, 6.11, 9.0, 12.08)
LOWEST_NH = 1.53
HIGHEST_NH = 12.08
Q_FRACTION = 0.8
MET5_TC1 = 3.5e-3
SWEEP = "ac lin 600 50meg 30g"

# TOLERANCES
NH_TOLERANCE = 0.03
SRF_TOLERANCE = 0.10
Q_TOLERANCE = 0.05
Q_SCALE_TOLERANCE = 0.01


# SIMULATION

def simulate(folder, ports, includes, celsius):
    """Winding figures of one-ports, each driven by 1 A at its node. ports maps a node name to
    the deck lines that hang the winding on it."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["winding figures"] + [f".include {path}" for path in includes]
    lines += [".options tnom=27", f".temp {celsius}"]
    for node, elements in ports.items():
        lines += [f"I{node} 0 {node} dc 0 ac 1"] + elements
    lines += [".control", "set num_threads=1", SWEEP]
    for node in ports:
        lines += [f"let {node}_re = real(v({node}))", f"let {node}_im = imag(v({node}))"]
    columns = " ".join(f"{node}_re {node}_im" for node in ports)
    lines += ["set numdgt=10", "set wr_singlescale", "set wr_vecnames", f"wrdata windings.dat {columns}",
              ".endc", ".end"]
    (folder / "windings.sp").write_text("\n".join(lines) + "\n")

    done = subprocess.run(["ngspice", "-b", "windings.sp"], capture_output=True, text=True, cwd=folder,
                          timeout=300)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout}{done.stderr}")
    frequency, impedances = windings.read_impedances(folder / "windings.dat", list(ports))
    return {node: windings.winding_figures(frequency, impedance) for node, impedance in impedances.items()}


def primary(node, parameters):
    # the secondary open, held at DC by 1 GOhm from its centre tap
    return [f"X{node} {node} 0 {node}_sp {node}_sn {node}_ct 0 balun {parameters}",
            f"R{node}_open {node}_ct 0 1g"]


def secondary(node, parameters):
    # sn grounded, ct floating, the primary open
    return [f"X{node} {node}_p {node}_pn {node} 0 {node}_ct 0 balun {parameters}",
            f"R{node}_open {node}_pn 0 1g"]


def spiral(node, name):
    # driven at a, b and sub grounded, ct floating
    return [f"X{node} {node} 0 {node}_ct 0 sky130_fd_pr__{name}"]


# KIT SPIRALS

def kit_file(name, kit=KIT):
    path = kit / f"sky130_fd_pr__{name}.model.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    return path


def heated_spiral(name, folder, kit=KIT):
    """A copy of the kit's spiral with met5's tc1 on its winding resistors, the resistors that
    share a node with one of its inductors."""
    lines = kit_file(name, kit).read_text().splitlines()
    nodes = set()
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "l":
            nodes.update(word.lower() for word in words[1:3])

    changed = 0
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0][0].lower() == "r" and nodes & {word.lower() for word in words[1:3]}:
            lines[number] = f"{line.rstrip()} tc1={MET5_TC1}"
            changed += 1
    if changed != 2:
        raise ValueError(f"{name}: {changed} resistors in series with the inductors, 2 expected")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}_met5_tc.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """The kit's three spirals at 27 C, and with met5's temperature coefficient at 85 C."""
    folder = tmp_path_factory.mktemp("kit")
    found = {}
    for celsius in (27, 85):
        if celsius == 27:
            includes = [kit_file(name) for name in SPIRALS]
        else:
            includes = [heated_spiral(name, folder / "heated") for name in SPIRALS]
        figures = simulate(folder / f"t{celsius}", {name: spiral(name, name) for name in SPIRALS}, includes,
                           celsius)
        found[celsius] = [figures[name] for name in SPIRALS]
    return found


def reading(spirals, nh):
    """The kit's figures read linearly in inductance at nh, held at the end spirals outside them."""
    inductances = [figures["nh"] for figures in spirals]
    return {name: float(np.interp(nh, inductances, [figures[name] for figures in spirals]))
            for name in ("nh", "q", "srf_ghz")}


def test_kit_spirals_read_as_the_model_assumes(kit):
    # a slip in the test's setup (ct grounded, sub floating) moves these by far more than 1%
    for figures, (nh, q, ghz) in zip(kit[27], [(1.5336, 6.902, 16.47), (6.1053, 11.773, 6.514),
                                               (12.0822, 12.635, 3.529)]):
        assert figures["nh"] == pytest.approx(nh, rel=1e-3)
        assert figures["q"] == pytest.approx(q, rel=1e-3)
        assert figures["srf_ghz"] == pytest.approx(ghz, rel=1e-2)


def test_heated_spiral_loses_q(kit):
    # the winding resistance rises 20% at 85 C, so Q falls
    for cold, hot in zip(kit[27], kit[85]):
        assert hot["q"] < 0.95 * cold["q"]
        assert hot["nh"] == pytest.approx(cold["nh"], rel=5e-3)


def test_heated_spiral_needs_its_winding_resistors(tmp_path):
    text = kit_file("ind_05_220").read_text()
    edited = re.sub(r"^(\s*L\w*\s+)net39", r"\1net99", text, flags=re.MULTILINE)
    assert edited != text
    (tmp_path / "sky130_fd_pr__ind_05_220.model.spice").write_text(edited)
    with pytest.raises(ValueError, match="1 resistors"):
        heated_spiral("ind_05_220", tmp_path / "heated", tmp_path)


# ONE WINDING AGAINST THE KIT

def node(kind, nh):
    return f"{kind}_{nh:g}".replace(".", "p")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """Every target as a primary and as a whole secondary, each alone, at 27 and 85 C."""
    folder = tmp_path_factory.mktemp("model")
    found = {}
    for celsius in (27, 85):
        ports = {}
        for nh in TARGETS_NH:
            ports[node("primary", nh)] = primary(node("primary", nh), f"lp={nh}n k=0 c_wind=0")
            ports[node("secondary", nh)] = secondary(node("secondary", nh), f"ls={nh}n k=0 c_wind=0")
        found[celsius] = simulate(folder / f"t{celsius}", ports, [ROOT / "circuit" / "balun.spice"], celsius)
    return found


@pytest.mark.parametrize("celsius", [27, 85])
@pytest.mark.parametrize("kind", ["primary", "secondary"])
@pytest.mark.parametrize("nh", TARGETS_NH)
def test_winding_against_the_kit(kit, model, celsius, kind, nh):
    figures = model[celsius][node(kind, nh)]
    reference = reading(kit[celsius], nh)
    about = (f"{kind} of {nh} nH at {celsius} C: {figures['nh']:.4g} nH, Q {figures['q']:.4g}, "
             f"{figures['srf_ghz']:.4g} GHz; kit {reference['nh']:.4g} nH, Q {reference['q']:.4g}, "
             f"{reference['srf_ghz']:.4g} GHz")
    assert figures["nh"] == pytest.approx(reference["nh"], rel=NH_TOLERANCE), about
    assert figures["srf_ghz"] == pytest.approx(reference["srf_ghz"], rel=SRF_TOLERANCE), about
    assert figures["q"] == pytest.approx(Q_FRACTION * reference["q"], rel=Q_TOLERANCE), about


# SWEEP HANDLES

@pytest.fixture(scope="module")
def handles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("handles")
    ports = {}
    for nh in (TARGETS_NH[1], TARGETS_NH[-1]):
        for coupling in (0.5, 0.7, 0.9):
            for q_scale in (0.5, 1.0, 1.5):
                name = f"s{nh:g}_k{coupling:g}_q{q_scale:g}".replace(".", "p")
                ports[name] = secondary(name, f"ls={nh}n k=0 k_halves={coupling} q_scale={q_scale} c_wind=0")
    return simulate(folder, ports, [ROOT / "circuit" / "balun.spice"], 27)


@pytest.mark.parametrize("nh", [TARGETS_NH[1], TARGETS_NH[-1]])
@pytest.mark.parametrize("coupling", [0.5, 0.7, 0.9])
@pytest.mark.parametrize("q_scale", [0.5, 1.0, 1.5])
def test_secondary_q_follows_q_scale_alone(kit, handles, nh, coupling, q_scale):
    figures = handles[f"s{nh:g}_k{coupling:g}_q{q_scale:g}".replace(".", "p")]
    target = Q_FRACTION * q_scale * reading(kit[27], nh)["q"]
    assert figures["q"] == pytest.approx(target, rel=Q_SCALE_TOLERANCE)
    assert figures["nh"] == pytest.approx(nh, rel=NH_TOLERANCE)


# INSTANCES IN THE TOP LEVELS

def logical_lines(text):
    """A netlist's lines with + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def balun_defaults(root):
    for line in logical_lines((root / "circuit" / "balun.spice").read_text()):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0].lower() == ".subckt" and words[1].lower() == "balun":
            return {word.split("=")[0].lower() for word in words if "=" in word}
    raise ValueError("circuit/balun.spice has no .subckt balun")


def balun_instances(root):
    """(file, instance, parameter text) for every line of circuit/*.spice that instantiates the
    subcircuit balun."""
    names = balun_defaults(root)
    found = []
    for path in sorted((root / "circuit").glob("*.spice")):
        for line in logical_lines(path.read_text()):
            if windings.instance_cell(line) != "balun":
                continue
            words = re.sub(r"\s*=\s*", "=", line).split()
            ends = [index for index, word in enumerate(words) if "=" in word]
            settings = " ".join(words[ends[0]:] if ends else [])
            unknown = sorted({name.lower() for name in re.findall(r"(\w+)=", settings)} - names)
            if re.sub(r"\w+=(\{[^}]*\}|\S+)\s*", "", settings) or unknown:
                raise ValueError(f"{path.name}: {words[0]}'s parameters are not read: {settings}")
            found.append((path.name, words[0], settings))
    return found


def check_instances(root, folder):
    """Each winding of every balun instance alone at 27 C, its own parameters kept and the
    defaults for the rest, within the kit's range at 1.5 GHz. Gives the figures."""
    instances = balun_instances(root)
    if not instances:
        raise ValueError(f"no instance of balun in {root / 'circuit'}")
    ports = {}
    for number, (_, _, settings) in enumerate(instances):
        alone = f"{settings} k=0 c_wind=0"
        ports[f"primary_{number}"] = primary(f"primary_{number}", alone)
        ports[f"secondary_{number}"] = secondary(f"secondary_{number}", alone)
    figures = simulate(folder, ports, [root / "circuit" / "balun.spice"], 27)

    outside = []
    for number, (path, name, _) in enumerate(instances):
        for kind in ("primary", "secondary"):
            nh = figures[f"{kind}_{number}"]["nh"]
            if not LOWEST_NH <= nh <= HIGHEST_NH:
                outside.append(f"{path} {name} {kind} {nh:.4g} nH")
    if outside:
        raise ValueError(f"outside {LOWEST_NH} to {HIGHEST_NH} nH: " + ", ".join(outside))
    return figures


def test_every_balun_instance_is_buildable(tmp_path):
    figures = check_instances(ROOT, tmp_path)
    assert len(figures) == 2 * len(balun_instances(ROOT)) > 0


def tree_copy(folder, edit):
    """The project's circuits copied under folder, with edit applied to each balun instance line."""
    (folder / "circuit").mkdir(parents=True)
    edited = 0
    for path in (ROOT / "circuit").glob("*.spice"):
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines):
            if windings.instance_cell(line) == "balun":
                lines[number] = edit(line)
                edited += 1
        (folder / "circuit" / path.name).write_text("\n".join(lines) + "\n")
    assert edited > 0
    return folder


def with_setting(name, setting):
    def edit(line):
        line = re.sub(rf"\s{name}\s*=\s*\S+", "", line, flags=re.IGNORECASE)
        return f"{line} {name}={setting}"
    return edit


@pytest.mark.parametrize("name, setting", [("ls", "13n"), ("lp", "13n"), ("lp", "1n")])
def test_winding_outside_the_kit_fails(tmp_path, name, setting):
    root = tree_copy(tmp_path / "tree", with_setting(name, setting))
    with pytest.raises(ValueError, match="outside"):
        check_instances(root, tmp_path / "run")


def test_no_instance_fails(tmp_path):
    root = tree_copy(tmp_path / "tree", lambda line: "* " + line)
    with pytest.raises(ValueError, match="no instance"):
        check_instances(root, tmp_path / "run")


def test_unread_parameter_fails(tmp_path):
    root = tree_copy(tmp_path / "tree", with_setting("turns", "3"))
    with pytest.raises(ValueError, match="not read"):
        check_instances(root, tmp_path / "run")
