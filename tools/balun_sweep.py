import argparse
import os
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from ophlna import tables, windings  # noqa: E402

SOURCE = "signoff/ophlna_diff.toml"
LIMITS = "signoff/ophlna_diff.limits.toml"
CIRCUITS = ("circuit/balun.spice", "circuit/ophlna_diff.spice")
SWEEP_DIR = "build/sweeps"
DOC = "doc/balun_sweeps.rst"
PLOT = "doc/diff_nf_k_q.png"
MAX_JOBS = 4

# POINTS
# One assumption moves at a time from the product's values; c_wind is in fF.
NOMINAL = {"k": 0.7, "q_scale": 1.0, "c_wind": 100}
SERIES = {
    "k": [0.5, 0.6, 0.7, 0.8, 0.9],
    "q_scale": [0.5, 0.75, 1.0, 1.25, 1.5],
    "c_wind": [50, 71, 100, 141, 200],
}
CORNERS = ("tt", "ss_hot")

# FIGURES
# s11_db comes once for each of the rf bench's three pad capacitances; the table keeps the worst.
COLUMNS = ["gain_db", "nf_db", "nf_half_db", "balun_loss_db", "s11_db", "balance_db", "balance_deg",
           "cmrr_db"]
FIGURES = [column for column in COLUMNS if column != "s11_db"]
PAD_CASES = 3


# CONFIGURATION TEXT

def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    return repr(item)


def table(name, entries):
    lines = [name]
    lines += [f"{key} = {value(item)}" for key, item in entries.items()]
    return "\n".join(lines)


def locked_corner(name):
    corners = tomllib.loads((ROOT / LIMITS).read_text())["corner"]
    found = [corner for corner in corners if corner["name"] == name]
    if len(found) != 1:
        raise ValueError(f"{LIMITS} has {len(found)} corners named {name}")
    return found[0]


# COPY OF THE DESIGN

def balun_text(text, settings):
    """The top level with the parameters of its one instance of balun set; every other line is
    kept."""
    lines = text.splitlines(keepends=True)
    found = [number for number, line in enumerate(lines) if windings.instance_cell(line) == "balun"]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines instantiate balun, one expected")
    number = found[0]
    if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
        raise ValueError("the line that instantiates balun goes on to a + line")

    names = {name.lower() for name in settings}
    line = re.sub(r"\s*=\s*", "=", lines[number])
    words = [word for word in line.split() if word.split("=")[0].lower() not in names]
    words += [f"{name}={setting}" for name, setting in settings.items()]
    lines[number] = " ".join(words) + "\n"
    return "".join(lines)


INCLUDE = re.compile(r"^(\s*\.inc(?:lude)?\s+)(\"[^\"]*\"|'[^']*'|\S+)(.*)$", re.IGNORECASE)


def repoint(text, deck, folder, copies):
    """A deck's .include lines pointed at the copies in folder, or else at the originals."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = ((ROOT / deck).parent / match.group(2).strip("\"'")).resolve()
            target = copies.get(path) or os.path.relpath(path, ROOT / folder)
            line = match.group(1) + target + match.group(3)
        lines.append(line)
    return "\n".join(lines) + "\n"


def copy_design(folder, settings, benches, head):
    """Writes under folder (from the project's root) the circuits with the balun's settings, the
    named benches' decks and a configuration with head in front; gives the configuration's path."""
    source = tomllib.loads((ROOT / SOURCE).read_text())
    target = ROOT / folder
    target.mkdir(parents=True, exist_ok=True)

    copies = {}
    for circuit in CIRCUITS:
        text = (ROOT / circuit).read_text()
        if circuit.endswith("ophlna_diff.spice"):
            text = balun_text(text, settings)
        (target / Path(circuit).name).write_text(text)
        copies[(ROOT / circuit).resolve()] = Path(circuit).name

    entries = []
    for name in benches:
        found = [bench for bench in source["bench"] if bench["name"] == name]
        if len(found) != 1 or "deck" not in found[0]:
            raise ValueError(f"{SOURCE} has no deck for the bench {name}")
        bench = dict(found[0])
        deck = Path(bench["deck"])
        (target / deck.name).write_text(repoint((ROOT / deck).read_text(), deck, folder, copies))
        bench["deck"] = f"{folder}/{deck.name}"
        entries.append(bench)

    parts = list(head) + [table("[library]", source["library"])]
    parts += [table("[[cell]]", cell) for cell in source.get("cell", [])]
    parts += [table("[[bench]]", bench) for bench in entries]
    config = f"{folder}/ophlna_diff.toml"
    changes = " ".join(f"{name}={setting}" for name, setting in settings.items()) or "no change"
    (ROOT / config).write_text(f"# Written by tools/balun_sweep.py from {SOURCE}, balun {changes}\n"
                               + "\n\n".join(parts) + "\n")
    return config


# SWEEP POINTS

def points():
    found = []
    for corner in CORNERS:
        for name, settings in SERIES.items():
            for setting in settings:
                point = dict(NOMINAL, corner=corner)
                point[name] = setting
                if point not in found:
                    found.append(point)
    return found


def point_name(point):
    return f"{point['corner']}_k{point['k']:.2f}_q{point['q_scale']:.2f}_c{point['c_wind']}f"


def point_settings(point):
    # k and k_halves are one assumption, the coupling between any two windings
    return {"k": f"{point['k']:g}", "k_halves": f"{point['k']:g}", "q_scale": f"{point['q_scale']:g}",
            "c_wind": f"{point['c_wind']}f"}


def read_point(text):
    """The sweep's figures from the rf bench's log and its post's output."""
    values = tables.read_figures(text, FIGURES)
    values["s11_db"] = max(tables.read_repeated(text, "s11_db", PAD_CASES))
    return values


def collect(run):
    """The figures of one run folder and no reason, or no figures and the reason."""
    try:
        text = "\n".join((run / name).read_text(errors="replace") for name in ("run.log", "post.log"))
        return read_point(text), None
    except (OSError, ValueError) as error:
        return None, str(error)


def failure_reason(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or ["no output"])[-1]


def run_point(point, signoff):
    name = point_name(point)
    folder = f"{SWEEP_DIR}/{name}"
    try:
        config = copy_design(folder, point_settings(point), ["rf"],
                             ['kind = "models"\nkit = "sky130"',
                              table("[models]", {"no_liberty": "a sweep of the balun's assumptions, with no rows"}),
                              table("[[corner]]", locked_corner(point["corner"]))])
    except (OSError, ValueError) as error:
        return point, None, f"copy: {error}"

    command = [signoff, "sim", config, "rf", "--corner", point["corner"], "--samples", "0", "-j", "1",
               "--out", f"{folder}/run"]
    try:
        with open(ROOT / folder / "sim.log", "w") as log:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        return point, None, f"signoff sim: {error}"
    if status != 0:
        return point, None, f"signoff sim exit {status}: {failure_reason((ROOT / folder / 'sim.log').read_text())}"

    return (point, *collect(ROOT / folder / "run" / "spec" / "rf" / point["corner"]))


# DOCUMENT

def cell(figures, column):
    if figures is None:
        return "failed"
    return f"{figures[column]:.2f}"


def rst_table(results):
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in HEADER), ""]
    for point, figures, _ in results:
        row = [point["corner"], f"{point['k']:g}", f"{point['q_scale']:g}", f"{point['c_wind']}"]
        lines.append("   " + ", ".join(row + [cell(figures, column) for column in COLUMNS]))
    return "\n".join(lines)


def series_results(results, name):
    chosen = [result for result in results
              if all(result[0][other] == NOMINAL[other] for other in SERIES if other != name)]
    return sorted(chosen, key=lambda result: (CORNERS.index(result[0]["corner"]), result[0][name]))


def summary(results, name, column, what, unit):
    ends = {}
    for corner in CORNERS:
        done = [(point[name], figures[column]) for point, figures, _ in series_results(results, name)
                if point["corner"] == corner and figures is not None]
        if len(done) >= 2:
            ends[corner] = (done[0], done[-1])
    if not ends:
        return ""
    parts = [f"from {first[1]:.2f} {unit} at {name} {first[0]:g} to {last[1]:.2f} {unit} at "
             f"{name} {last[0]:g} at {corner}" for corner, (first, last) in ends.items()]
    return f"{what} runs " + ", and ".join(parts) + "."


HEADER = ["Corner", "k", "q_scale", "c_wind (fF)"] + COLUMNS

INTRO = """\
The balun of ophlna_diff is a lumped model fitted to the kit's spirals, with three
assumptions that the sweeps move: the coupling k between the primary and the whole
secondary and between the secondary's halves (0.7), the windings' Q as a multiple q_scale
of 0.8 times the kit's spiral of the same inductance (1), and the capacitance c_wind
between the windings at each end (100 fF). Each winding keeps its inductance at 1.5 GHz
and its self-resonance at every point, so each handle moves one assumption only. The
product is built and signed off at these values, and they are never tuned to meet a row.

Each sweep moves one assumption in a copy of the circuit, in which only the line that
instantiates the balun in ophlna_diff's input_balun is changed, and runs the rf bench at tt
and ss_hot with the extracted half cores and beta_bias as its schematic. The design is not
retuned at any point. The windings, Ctp, the MIM across the secondary, Lg, the gate-source
MIMs, Ls and the tanks stay as they were chosen for the nominal balun, so a better balun
than assumed is not fully used and a worse one is not compensated. The match is not
retuned either, so S11 moves with k and q_scale. The nominal point is one run, shared by
the three sweeps.

Each point is its own run in its own folder (POINT names the corner and the three
settings, for example ss_hot_k0.50_q1.00_c100f)::

    signoff sim build/sweeps/POINT/ophlna_diff.toml rf --corner C --samples 0 --out build/sweeps/POINT/run

The figures are those of the rf bench and its post step, in dB and degrees. s11_db is the
worst of the three pad capacitances (0.35, 0.5 and 0.65 pF), nf_half_db is each half on a
matched source, balun_loss_db is the available-gain loss of the input network ahead of the
gates, and cmrr_db is the ratio of differential to common-mode gain referred to the gate
voltages, which equals the balun's own mode conversion while the halves match."""


def document(results, cpu_seconds):
    failed = [(point, reason) for point, figures, reason in results if figures is None]
    lines = [".. Generated by tools/balun_sweep.py (make balun_sweep). Edit the generator, not",
             "   this file.", "", "Balun assumption sweeps", "=======================", "", INTRO, ""]
    lines += [f"The sweep made {len(results)} runs in {cpu_seconds / 60:.1f} CPU minutes, and "
              + (f"{len(failed)} of them failed:" if failed else "none of them failed."), ""]
    if failed:
        lines += [f"- {point_name(point)}: {reason}" for point, reason in failed]
        lines.append("")

    sections = [("Coupling", "k", "k = 0.5 to 0.9 at q_scale 1 and 100 fF.", [("nf_db", "NF", "dB")]),
                ("Winding Q", "q_scale", "q_scale = 0.5 to 1.5 at k 0.7 and 100 fF.", [("nf_db", "NF", "dB")]),
                ("Capacitance between the windings", "c_wind",
                 "c_wind = 50 to 200 fF at k 0.7 and q_scale 1, for the balance and the common-mode "
                 "rejection.", [("balance_deg", "The phase balance", "degrees"),
                                ("cmrr_db", "The common-mode rejection", "dB")])]
    for title, name, about, summaries in sections:
        text = " ".join([about] + [summary(results, name, *entry) for entry in summaries])
        lines += [title, "-" * len(title), "", textwrap.fill(text.strip(), 90), ""]
        lines += [rst_table(series_results(results, name)), ""]

    lines += ["Noise figure and gain", "---------------------", "", ".. image:: diff_nf_k_q.png", "",
              "Noise figure, gain and the balun's loss against k and q_scale, from the runs above",
              "(solid lines tt, dashed lines ss_hot, extracted half cores). The dotted line is the",
              "specification's 4.0 dB.", ""]
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7, 4.6), dpi=80, sharex="col")
    for column, name in enumerate(("k", "q_scale")):
        for corner, style in zip(CORNERS, ("-", "--")):
            done = [(point[name], figures) for point, figures, _ in series_results(results, name)
                    if point["corner"] == corner and figures is not None]
            if not done:
                continue
            x = [setting for setting, _ in done]
            axes[0][column].plot(x, [figures["nf_db"] for _, figures in done], "o" + style, color="C0",
                                 label=f"NF, {corner}")
            axes[0][column].plot(x, [figures["balun_loss_db"] for _, figures in done], "s" + style,
                                 color="C2", label=f"balun loss, {corner}")
            axes[1][column].plot(x, [figures["gain_db"] for _, figures in done], "o" + style, color="C1",
                                 label=f"gain, {corner}")
        axes[0][column].axhline(4.0, color="grey", linewidth=0.6, linestyle=":")
        axes[1][column].set_xlabel(name)
    axes[0][0].set_ylabel("NF, loss (dB)")
    axes[1][0].set_ylabel("gain (dB)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0][1].legend(fontsize=6)
    axes[1][1].legend(fontsize=6)
    figure.suptitle("ophlna_diff rf bench against the balun's k and q_scale, extracted half cores, "
                    "not retuned", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="rf bench of ophlna_diff over the balun's assumptions")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, at most {MAX_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    signoff = os.environ.get("SIGNOFF", "signoff")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda point: run_point(point, signoff), points()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime

    failed = [(point, reason) for point, figures, reason in results if figures is None]
    for point, figures, reason in results:
        if figures is None:
            print(f"{point_name(point)}: FAILED: {reason}")
        else:
            print(f"{point_name(point)}: " + ", ".join(f"{column}={figures[column]:.3f}" for column in COLUMNS))

    (ROOT / DOC).write_text(document(results, cpu_seconds))
    plot(results, ROOT / PLOT)
    print(f"{len(results)} runs, {len(failed)} failed, {cpu_seconds:.0f} CPU seconds; wrote {DOC} and {PLOT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
