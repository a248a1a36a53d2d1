import shutil
import subprocess
from pathlib import Path

import pytest

from ophlna import seq

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"

LOGIC_GOOD = """\
FAIL en low 5 ns, 2.0 ns after the release, hold 1 | ready as the model | 812.000 ns | en 1 rst_n 1 hold 1
FAIL en low 5 ns, 2.0 ns after the release, hold 1 | release window | 900.000 ns | release 40.000 ns after the wake
FAIL release, hold 2, en 1.000 ns after an edge | no clock edge at the flops after ready | 1000.000 ns | en 1
FAIL release, hold 2, en 1.000 ns after an edge | no clock edge at the flops after ready | 1038.462 ns | en 1
FAIL release, hold 2, en 1.000 ns after an edge | no clock edge at the flops after ready | 1076.923 ns | en 1
FAIL reset 5 ns asleep, hold 0 | no clock edge at the flops asleep | 1200.000 ns | en 0
SUMMARY cases 12 checks 340 releases 11 failures 6 gated_edges 90 edges_after_ready 3 edges_asleep 1
seq_tb.sv:369: $finish called at 130023100750 (1fs)
"""

RESET_GOOD = """\
UNKNOWN 2 | in reset | unit 5 (en 1, hold 1, clock running, rst_n low from time zero) | 11.000 ns | bias_en 0 bypass x ready x
SUMMARY units 192 samples 181 unknown_bits 6
"""


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


# The bank around the model needs signoff's netlist and corner, and has its own tests.
def run_seq(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(seq, "FAILURE_PARTS", (seq.logic_part,))
    code = seq.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def project_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    for name in ("rtl", "benches"):
        shutil.copytree(ROOT / name, copy / name)
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(FAULTS / patch)], check=True)
    return copy


# PARSERS

def test_logic_parser_counts_failures():
    assert seq.logic_failures(LOGIC_GOOD) == 6
    counts = seq.logic_counts(LOGIC_GOOD)
    assert (counts["gated_edges"], counts["edges_after_ready"], counts["edges_asleep"]) == (90, 3, 1)
    clean = "\n".join(line for line in LOGIC_GOOD.splitlines() if not line.startswith("FAIL"))
    clean = clean.replace("failures 6", "failures 0").replace("ready 3", "ready 0").replace("asleep 1", "asleep 0")
    assert seq.logic_failures(clean) == 0


def test_reset_parser_counts_unknown_bits():
    assert seq.reset_unknowns(RESET_GOOD) == 6
    assert seq.reset_unknowns("SUMMARY units 192 samples 181 unknown_bits 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    LOGIC_GOOD.replace("SUMMARY", "SUMMARY_"),
    LOGIC_GOOD + "SUMMARY cases 12 checks 340 releases 11 failures 2\n",
    LOGIC_GOOD.replace("failures 6", "failures two"),
    LOGIC_GOOD.replace("failures 6", "failures 0"),
    LOGIC_GOOD.replace("releases 11", "releases 0"),
    LOGIC_GOOD.replace("checks 340 ", ""),
    LOGIC_GOOD.replace("gated_edges 90", "gated_edges 0"),
    LOGIC_GOOD.replace(" edges_asleep 1", ""),
    # the late edges listed under another check, and the two kinds swapped
    LOGIC_GOOD.replace("flops after ready | 1000", "flops asleep | 1000"),
    LOGIC_GOOD.replace("edges_after_ready 3 edges_asleep 1", "edges_after_ready 1 edges_asleep 3"),
])
def test_logic_parser_refuses_missing_or_garbled(text):
    with pytest.raises(seq.SeqError):
        seq.logic_failures(text)


@pytest.mark.parametrize("text", [
    "",
    RESET_GOOD.replace("SUMMARY units 192 samples 181 unknown_bits 6\n", ""),
    RESET_GOOD.replace("unknown_bits 6", "unknown_bits x"),
    RESET_GOOD.replace("unknown_bits 6", "unknown_bits 0"),
    RESET_GOOD.replace("samples 181", "samples 0"),
    RESET_GOOD.replace("UNKNOWN 2 |", "UNKNOWN |"),
    "SUMMARY units 192 samples 181 unknown_bits 3\n",
])
def test_reset_parser_refuses_missing_or_garbled(text):
    with pytest.raises(seq.SeqError):
        seq.reset_unknowns(text)


# BENCHES

def test_product_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code, out, _ = run_seq(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures(out) == {"failures": "0", "reset_unknowns": "0", "edges_after_ready": "0",
                            "edges_asleep": "0"}


def test_count_kept_over_en_low_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(project_copy(tmp_path, "seq_count_kept_over_en_low.patch"))
    code, out, err = run_seq(tmp_path, monkeypatch, capsys)
    assert code == 0
    values = figures(out)
    assert int(values["failures"]) > 0
    assert values["reset_unknowns"] == "0"
    assert "| ready as the model |" in err


def test_clock_gate_left_open_after_ready_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(project_copy(tmp_path, "seq_clock_gate_open_after_ready.patch"))
    code, out, err = run_seq(tmp_path, monkeypatch, capsys)
    assert code == 0
    values = figures(out)
    assert int(values["edges_after_ready"]) > 0
    assert values["edges_asleep"] == "0"
    assert int(values["failures"]) == int(values["edges_after_ready"])


def test_ready_without_reset_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(project_copy(tmp_path, "seq_ready_without_reset.patch"))
    code, out, err = run_seq(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert int(figures(out)["reset_unknowns"]) > 0
    assert "UNKNOWN" in err


def test_compile_error_gives_no_figure(tmp_path, monkeypatch, capsys):
    copy = project_copy(tmp_path)
    (copy / "rtl/ophlna_seq.sv").write_text("module ophlna_seq (\n")
    monkeypatch.chdir(copy)
    code, out, err = run_seq(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert "does not compile" in err


def test_missing_simulator_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out, err = run_seq(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert "iverilog is not on the PATH" in err


def test_unfinished_simulation_gives_no_figure(tmp_path, monkeypatch, capsys):
    copy = project_copy(tmp_path)
    bench = copy / "benches/seq_tb.sv"
    text = bench.read_text()
    assert "localparam real FINISH = 200000.0;" in text
    bench.write_text(text.replace("localparam real FINISH = 200000.0;", "localparam real FINISH = 1000.0;"))
    monkeypatch.chdir(copy)
    code, out, err = run_seq(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert "seq_tb stopped" in err
