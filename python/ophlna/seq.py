import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import seq_model

RTL = Path("rtl/ophlna_seq.sv")
LOGIC_BENCH = Path("benches/seq_tb.sv")
RESET_BENCH = Path("benches/seq_reset_tb.sv")
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

LOGIC_SUMMARY = re.compile(r"SUMMARY cases (\d+) checks (\d+) releases (\d+) failures (\d+) "
                           r"gated_edges (\d+) edges_after_ready (\d+) edges_asleep (\d+)")
QUIET_CLOCK_CHECKS = {"edges_after_ready": "| no clock edge at the flops after ready |",
                    "edges_asleep": "| no clock edge at the flops asleep |"}
RESET_SUMMARY = re.compile(r"SUMMARY units (\d+) samples (\d+) unknown_bits (\d+)")
UNKNOWN_LINE = re.compile(r"UNKNOWN (\d+) \| .+")


class SeqError(RuntimeError):
    pass


# TOOLS AND FILES
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SeqError(f"{name} is not on the PATH")
    return path


def cell_verilog():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = [folder / name for name in CELL_FILES]
    for path in paths:
        if not path.is_file():
            raise SeqError(f"{path}: no such file")
    return paths


def simulate(top, bench, folder):
    """Compiles the bench with the sequencer and the kit's cell models, runs it, and
    returns what it printed. Both tools' output is kept in folder/top.log."""
    for path in (bench, RTL):
        if not path.is_file():
            raise SeqError(f"{path}: no such file")
    image = folder / f"{top}.vvp"
    compile_command = [tool("iverilog"), "-g2012", *DEFINES, "-s", top, "-o", str(image), str(bench), str(RTL)]
    for path in cell_verilog():
        compile_command += ["-l", str(path)]
    run_command = [tool("vvp"), "-n", str(image)]

    log = folder / f"{top}.log"
    with log.open("w") as out:
        compiled = subprocess.run(compile_command, capture_output=True, text=True)
        out.write(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise SeqError(f"{bench} does not compile (exit {compiled.returncode}), see {log}")
        ran = subprocess.run(run_command, capture_output=True, text=True)
        out.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SeqError(f"{top} stopped with exit {ran.returncode}, see {log}")
    return ran.stdout


# PARSERS
def summary(text, pattern, top):
    lines = [line for line in text.splitlines() if line.startswith("SUMMARY")]
    if len(lines) != 1:
        raise SeqError(f"{top} printed {len(lines)} summary lines, not one")
    match = pattern.fullmatch(lines[0].strip())
    if match is None:
        raise SeqError(f"{top}: unreadable summary: {lines[0]!r}")
    return [int(group) for group in match.groups()]


def logic_counts(text):
    """Counts of the logic bench's summary, which must agree with its FAIL lines."""
    values = summary(text, LOGIC_SUMMARY, "seq_tb")
    counts = dict(zip(("cases", "checks", "releases", "failures", "gated_edges",
                       "edges_after_ready", "edges_asleep"), values))
    if min(counts["cases"], counts["checks"], counts["releases"]) == 0:
        raise SeqError(f"seq_tb ran {counts['cases']} cases, {counts['checks']} checks and "
                       f"{counts['releases']} releases")
    # a probe that never sees an edge would pass the quiet-clock checks on a dead net
    if counts["gated_edges"] == 0:
        raise SeqError("seq_tb saw no edge of the gated clock")
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(failed) != counts["failures"]:
        raise SeqError(f"seq_tb counts {counts['failures']} failures but lists {len(failed)}")
    for name, check in QUIET_CLOCK_CHECKS.items():
        listed = sum(1 for line in failed if check in line)
        if listed != counts[name]:
            raise SeqError(f"seq_tb counts {counts[name]} {name} but lists {listed}")
    return counts


def logic_failures(text):
    return logic_counts(text)["failures"]


def reset_unknowns(text):
    """Unknown output bits of the reset test, which must agree with its UNKNOWN lines."""
    units, samples, unknown_bits = summary(text, RESET_SUMMARY, "seq_reset_tb")
    if units == 0 or samples == 0:
        raise SeqError(f"seq_reset_tb sampled {units} units {samples} times")
    listed = 0
    for line in text.splitlines():
        if line.startswith("UNKNOWN"):
            match = UNKNOWN_LINE.fullmatch(line.strip())
            if match is None or not 1 <= int(match.group(1)) <= 3:
                raise SeqError(f"seq_reset_tb: unreadable line: {line!r}")
            listed += int(match.group(1))
    # Only the first unknown sample of each unit and phase is listed.
    if (listed == 0) != (unknown_bits == 0) or listed > unknown_bits:
        raise SeqError(f"seq_reset_tb counts {unknown_bits} unknown bits but lists {listed}")
    return unknown_bits


# Failed checks go to stderr, away from the figures.
def report(text, prefix):
    for line in text.splitlines():
        if line.startswith(prefix):
            print(line, file=sys.stderr)


# FAILURE PARTS
# Each part returns its count of failed checks and any figures of its own; the failures
# figure is the sum of the counts.
def logic_part(folder):
    text = simulate("seq_tb", LOGIC_BENCH, folder)
    counts = logic_counts(text)
    report(text, "FAIL ")
    report(text, "SUMMARY")
    return counts["failures"], [f"{name} = {counts[name]}" for name in QUIET_CLOCK_CHECKS]


def model_part(folder):
    failures = seq_model.model_failures(folder)
    for line in failures:
        print(f"FAIL model | {line}", file=sys.stderr)
    return len(failures), []


FAILURE_PARTS = (logic_part, model_part)


def figures(folder):
    failures = 0
    lines = []
    for part in FAILURE_PARTS:
        count, own = part(folder)
        failures += count
        lines += own
    text = simulate("seq_reset_tb", RESET_BENCH, folder)
    unknowns = reset_unknowns(text)
    report(text, "UNKNOWN")
    report(text, "SUMMARY")
    return [f"failures = {failures}", f"reset_unknowns = {unknowns}"] + lines


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            lines = figures(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="seq_") as folder:
                lines = figures(Path(folder))
    except (OSError, SeqError, ValueError, RuntimeError) as error:
        print(f"seq: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
