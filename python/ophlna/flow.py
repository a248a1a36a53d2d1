import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "ophlna_seq"
CLOCK_PORT = "clk"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_"
DRC_METRIC = "detailedroute__route__drc_errors"
THREADS = 2
TIMEOUT_S = 600

FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "route_drc_violations", "antenna_violations")


class FlowError(RuntimeError):
    pass


class Layout:
    def __init__(self, root, work):
        self.root = Path(root).resolve()
        tail = Path("sky130hd") / DESIGN / "base"
        work = self.root / work
        self.results = work / "results" / tail
        self.reports = work / "reports" / tail
        self.logs = work / "logs" / tail
        self.odb = self.results / "6_final.odb"
        self.spef = self.results / "6_final.spef"
        self.drc_report = self.reports / "5_route_drc.rpt"
        self.route_metrics = self.logs / "5_2_route.json"
        self.sdc = self.root / "flow" / "constraint.sdc"
        self.config = self.root / "flow" / "config.mk"
        self.sources = [self.root / "rtl" / f"{DESIGN}.sv", self.config, self.sdc]


# TOOL OUTPUT

def read_values(text, names):
    """The value printed as 'name = number' for each name, each exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in values:
            raise FlowError(f"{name} printed twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise FlowError(f"unreadable {name}: {word}") from None
        if not math.isfinite(values[name]):
            raise FlowError(f"{name} is {word}")
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the tool's output")
    return values


def read_count(value, name):
    if value != int(value) or value < 0:
        raise FlowError(f"{name} is not a count: {value}")
    return int(value)


def read_clock_pins(text):
    pins = []
    for line in text.splitlines():
        if line.startswith("clock_pin"):
            match = re.fullmatch(r"clock_pin = (\S+) (\S+) (\S+)", line.strip())
            if not match:
                raise FlowError(f"unreadable clock pin line: {line}")
            pins.append(match.groups())
    return pins


def judge_clock_pins(pins):
    """Only the clock gate may hang on the ungated clock."""
    problems = []
    others = [f"{instance}/{pin} ({master})" for master, instance, pin in pins
              if not master.startswith(CLOCK_GATE)]
    if others:
        problems.append(f"cells other than the clock gate on the ungated clock {CLOCK_PORT}: "
                        + ", ".join(others))
    if len(pins) == len(others):
        problems.append(f"the clock gate is not on the ungated clock {CLOCK_PORT}")
    if problems:
        raise FlowError("; ".join(problems))


def read_antenna_log(text):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna summary from check_antennas, found {len(counts)}")
    return int(counts[0])


def route_drc(metrics_text, report_text):
    """Detailed-route violations, from the flow's metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"no {DRC_METRIC} in the route metrics")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{DRC_METRIC} is not a count: {value!r}")
    listed = len(re.findall(r"^\s*violation type:", report_text, flags=re.M))
    if listed != value:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics {value}")
    return value


# OPENROAD SESSIONS

def run_openroad(script, variables):
    executable = shutil.which("openroad")
    if executable is None:
        raise FlowError("openroad is not on the PATH")
    environment = dict(os.environ, **{name: str(value) for name, value in variables.items()})
    result = subprocess.run([executable, "-exit", "-no_init", "-threads", str(THREADS), str(script)],
                            env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or "[ERROR" in result.stdout:
        raise FlowError(f"openroad {Path(script).name} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def corner_slack(root, odb, spef, sdc, liberty):
    """Worst setup and hold slack with one corner's Liberty loaded."""
    text = run_openroad(Path(root) / "flow" / "corner_slack.tcl",
                        {"FLOW_ODB": odb, "FLOW_SPEF": spef, "FLOW_SDC": sdc, "FLOW_LIBERTY": liberty})
    values = read_values(text, ("setup_slack", "hold_slack"))
    for name, value in values.items():
        if abs(value) > 1e6:
            raise FlowError(f"{name} is {value}: no path was timed")
    return values["setup_slack"], values["hold_slack"]


def clock_pins(root, odb):
    """Master, instance and pin of every cell pin on the ungated clock."""
    text = run_openroad(Path(root) / "flow" / "clock_pins.tcl",
                        {"FLOW_ODB": odb, "FLOW_CLOCK_PORT": CLOCK_PORT})
    return read_clock_pins(text)


def antenna_violations(root, odb, report):
    text = run_openroad(Path(root) / "flow" / "antennas.tcl",
                        {"FLOW_ODB": odb, "FLOW_ANTENNA_REPORT": report})
    count = read_count(read_values(text, ("antenna_violations",))["antenna_violations"],
                       "antenna_violations")
    if read_antenna_log(text) != count:
        raise FlowError("check_antennas returned a count other than the one it printed")
    return count


def flow_variable(config, name):
    """A variable of the flow's configuration, as make expands it."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(config), "-f", "-", "value"],
                            input=f"value:\n\t@echo $({name})\n", capture_output=True, text=True,
                            env=environment, timeout=60)
    words = result.stdout.split()
    if result.returncode != 0 or len(words) != 1:
        raise FlowError(f"cannot read {name} from {config}: {result.stderr.strip() or result.stdout.strip()}")
    return Path(words[0])


# FIGURES

def measure(root=".", work="build/flow", scratch="build/flow/check"):
    layout = Layout(root, work)
    for path in (layout.odb, layout.spef, layout.drc_report, layout.route_metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}: run make flow first")
    newest = max(source.stat().st_mtime for source in layout.sources)
    if layout.odb.stat().st_mtime < newest:
        raise FlowError(f"{layout.odb} is older than its sources: run make flow again")

    figures = {}
    for corner in ("slow", "fast"):
        liberty = flow_variable(layout.config, f"{corner.upper()}_LIB_FILES")
        if not liberty.is_file():
            raise FlowError(f"missing Liberty {liberty}")
        setup, hold = corner_slack(root, layout.odb, layout.spef, layout.sdc, liberty)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    figures["route_drc_violations"] = route_drc(layout.route_metrics.read_text(),
                                                layout.drc_report.read_text())

    scratch = Path(root) / scratch
    scratch.mkdir(parents=True, exist_ok=True)
    figures["antenna_violations"] = antenna_violations(root, layout.odb, scratch / "antennas.log")

    judge_clock_pins(clock_pins(root, layout.odb))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack and violations of the routed sequencer")
    parser.add_argument("--work", default="build/flow")
    parser.add_argument("--scratch", default=os.environ.get("SIGNOFF_DIR", "build/flow/check"))
    args = parser.parse_args(argv)
    try:
        figures = measure(".", args.work, args.scratch)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
