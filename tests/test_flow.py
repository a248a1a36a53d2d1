import json
import os
import subprocess
from pathlib import Path

import pytest

from ophlna import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def make_odb(verilog, odb):
    script = odb.with_suffix(".tcl")
    script.write_text(
        f"read_lef {KIT}/techlef/sky130_fd_sc_hd__nom.tlef\n"
        f"read_lef {KIT}/lef/sky130_fd_sc_hd.lef\n"
        f"read_verilog {verilog}\n"
        "link_design flow_case\n"
        f"write_db {odb}\n")
    subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                   check=True, capture_output=True)
    return odb


@pytest.fixture(scope="module")
def odbs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flow")
    return {name: make_odb(CASES / f"flow_{name}.v", folder / f"{name}.odb") for name in ("gated", "ungated")}


# KNOWN ANSWER
# Recorded from OpenSTA with the kit's views. The worst setup path is second/CLK to q:
# 10 - 3 - 1.05 (gate + clock to Q) ns. Without the derate both slacks read 0.03 to 0.04 ns higher.
@pytest.mark.parametrize("view, setup, hold", [
    ("ss_n40C_1v60", 6.108, 0.661),
    ("ff_n40C_1v95", 6.739, 0.191),
])
def test_corner_slack_known_answer(odbs, view, setup, hold):
    liberty = KIT / "lib" / f"sky130_fd_sc_hd__{view}.lib"
    result = flow.corner_slack(ROOT, odbs["gated"], CASES / "flow_case.spef", CASES / "flow_case.sdc", liberty)
    assert result == pytest.approx((setup, hold), abs=0.01)


def test_corner_slack_without_parasitics_fails(odbs, tmp_path):
    liberty = KIT / "lib" / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    with pytest.raises(flow.FlowError):
        flow.corner_slack(ROOT, odbs["gated"], tmp_path / "none.spef", CASES / "flow_case.sdc", liberty)


# UNGATED CLOCK
def test_gate_alone_on_clock_passes(odbs):
    flow.judge_clock_pins(flow.clock_pins(ROOT, odbs["gated"]))


def test_flop_on_clock_fails(odbs):
    with pytest.raises(flow.FlowError, match="first/CLK"):
        flow.judge_clock_pins(flow.clock_pins(ROOT, odbs["ungated"]))


@pytest.mark.parametrize("pins", [
    [("sky130_fd_sc_hd__dlclkp_1", "clock_gate", "CLK"), ("sky130_fd_sc_hd__clkbuf_1", "buffer", "A")],
    [("sky130_fd_sc_hd__clkbuf_1", "buffer", "A"), ("sky130_fd_sc_hd__dlclkp_1", "clock_gate", "CLK")],
    [],
])
def test_other_cells_on_clock_fail_in_either_order(pins):
    with pytest.raises(flow.FlowError):
        flow.judge_clock_pins(pins)


# TOOL OUTPUT
def test_values_read():
    text = "[INFO] start\nsetup_slack = 21.5\nhold_slack = -0.25\n"
    assert flow.read_values(text, ("setup_slack", "hold_slack")) == {"setup_slack": 21.5, "hold_slack": -0.25}


@pytest.mark.parametrize("text", [
    "setup_slack = 1.0\n",
    "setup_slack = 1.0\nhold_slack = fast\n",
    "setup_slack = 1.0\nhold_slack = nan\n",
    "setup_slack = 1.0\nhold_slack = 0.2\nhold_slack = 0.3\n",
    "",
])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(flow.FlowError):
        flow.read_values(text, ("setup_slack", "hold_slack"))


def test_antenna_summary():
    assert flow.read_antenna_log("[INFO ANT-0002] Found 3 net violations.\n") == 3
    with pytest.raises(flow.FlowError):
        flow.read_antenna_log("antenna_violations = 0\n")


# ROUTE DRC
DRC_REPORT = """violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2
"""


def test_route_drc_known_answer():
    assert flow.route_drc(json.dumps({flow.DRC_METRIC: 2}), DRC_REPORT) == 2
    assert flow.route_drc(json.dumps({flow.DRC_METRIC: 0}), "") == 0


@pytest.mark.parametrize("metrics, report", [
    (json.dumps({flow.DRC_METRIC: 0}), DRC_REPORT),
    (json.dumps({flow.DRC_METRIC: 3}), DRC_REPORT),
    (json.dumps({"other": 0}), ""),
    (json.dumps({flow.DRC_METRIC: "none"}), ""),
    ("{garbled", ""),
])
def test_route_drc_disagreement_or_garble_fails(metrics, report):
    with pytest.raises(flow.FlowError):
        flow.route_drc(metrics, report)


# MISSING BUILD
def test_missing_flow_results_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.measure(tmp_path)


def test_bench_prints_nothing_without_results(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert flow.main(["--scratch", str(tmp_path / "check")]) == 1
    assert capsys.readouterr().out == ""
