import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import balun_sweep  # noqa: E402
from ophlna import windings  # noqa: E402
from balun_sweep import balun_text, collect, document, points, read_point, rst_table  # noqa: E402

# RF BENCH OUTPUT
# run.log lines of the deck, then the post step's lines
RUN_LOG = """\
gain_db = 2.1975098713e+01
s11_db = -1.496786417e+01
balance_db = -1.207843971e-01
balance_deg = -7.584428210e-01
s11_db = {second}
s11_db = {third}
"""
POST_LOG = """\
nf_db = 3.22029
nf_half_db = 1.05188
balun_loss_db = 1.95971
cmrr_db = 42.088
"""


def bench_text(second="-1.544224937e+01", third="-1.415845308e+01"):
    return RUN_LOG.format(second=second, third=third) + POST_LOG


# FIGURES

def test_figures_of_one_run():
    values = read_point(bench_text())
    assert values["gain_db"] == pytest.approx(21.975098713)
    assert values["nf_db"] == 3.22029
    assert values["nf_half_db"] == 1.05188
    assert values["balun_loss_db"] == 1.95971
    assert values["balance_db"] == pytest.approx(-0.1207843971)
    assert values["balance_deg"] == pytest.approx(-0.758442821)
    assert values["cmrr_db"] == 42.088


@pytest.mark.parametrize("second, third", [("-10.5", "-20.5"), ("-20.5", "-10.5")])
def test_s11_keeps_the_worst_pad(second, third):
    assert read_point(bench_text(second, third))["s11_db"] == -10.5


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="cmrr_db"):
        read_point(bench_text().replace("cmrr_db = 42.088\n", ""))


@pytest.mark.parametrize("garbled", ["nan", "failed", "4.2dB", ""])
def test_garbled_figure_fails(garbled):
    with pytest.raises(ValueError, match="nf_db"):
        read_point(bench_text().replace("nf_db = 3.22029", f"nf_db = {garbled}"))


@pytest.mark.parametrize("garbled", ["inf", "x"])
def test_garbled_s11_fails(garbled):
    with pytest.raises(ValueError, match="s11_db"):
        read_point(bench_text(third=garbled))


def test_lost_pad_case_fails():
    with pytest.raises(ValueError, match="2 times"):
        read_point(bench_text().replace("s11_db = -1.544224937e+01\n", ""))


def test_failed_s11_measure_fails():
    with pytest.raises(ValueError, match="failed"):
        read_point(bench_text() + "meas ac s11_db find vdb(s11) at=1.5e9 failed!\n")


def test_run_folder_without_post_is_a_failed_point(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG.format(second="-15", third="-14"))
    figures, reason = collect(tmp_path)
    assert figures is None
    assert "post.log" in reason


def test_complete_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG.format(second="-15", third="-14"))
    (tmp_path / "post.log").write_text(POST_LOG)
    figures, reason = collect(tmp_path)
    assert reason is None
    assert figures["s11_db"] == -14
    assert figures["nf_db"] == 3.22029


# BALUN LINE

TOP = """\
.subckt input_balun p pn sp sn ct vss
Xwindings p pn sp sn ct vss balun lp=2.5n ls=12n
XCtp p pn sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 mult=1 m=1
.ends input_balun
"""


def test_balun_settings_added():
    text = balun_text(TOP, {"k": "0.5", "q_scale": "1", "c_wind": "100f"})
    lines = text.splitlines()
    assert lines[1] == "Xwindings p pn sp sn ct vss balun lp=2.5n ls=12n k=0.5 q_scale=1 c_wind=100f"
    assert lines[0] == TOP.splitlines()[0]
    assert lines[2:] == TOP.splitlines()[2:]


@pytest.mark.parametrize("written", ["K=0.7", "k = 0.7", "k= 0.7"])
def test_balun_setting_replaced(written):
    text = balun_text(TOP.replace("ls=12n", f"ls=12n {written}"), {"k": "0.9"})
    assert text.splitlines()[1] == "Xwindings p pn sp sn ct vss balun lp=2.5n ls=12n k=0.9"


def test_k_handle_moves_both_couplings():
    point = dict(balun_sweep.NOMINAL, corner="tt", k=0.5)
    text = balun_text(TOP.replace("ls=12n", "ls=12n k_halves=0.7"), balun_sweep.point_settings(point))
    words = text.splitlines()[1].split()
    assert "k=0.5" in words and "k_halves=0.5" in words
    assert "k_halves=0.7" not in words


def test_only_the_balun_line_changes():
    top = TOP.replace("XCtp p pn", "Xbalun p pn sp sn vss vss input_balun\nXCtp p pn")
    text = balun_text(top, {"k": "0.9"})
    assert [line for line in text.splitlines() if line not in top.splitlines()] == [
        "Xwindings p pn sp sn ct vss balun lp=2.5n ls=12n k=0.9"]


@pytest.mark.parametrize("top", [TOP.replace(" balun lp", " other lp"), TOP + TOP.splitlines()[1] + "\n",
                                 TOP.replace("ls=12n\n", "ls=12n\n+ k=0.7\n")])
def test_balun_line_must_be_one(top):
    with pytest.raises(ValueError, match="instantiate"):
        balun_text(top, {"k": "0.5"})


def test_balun_line_of_the_design():
    root = balun_sweep.ROOT
    text = balun_text((root / "circuit/ophlna_diff.spice").read_text(), {"q_scale": "0.5"})
    changed = [line for line in text.splitlines() if "q_scale=0.5" in line]
    assert len(changed) == 1 and windings.instance_cell(changed[0]) == "balun"


# POINTS AND TABLE

def test_points():
    found = points()
    assert len(found) == 26
    for corner in ("tt", "ss_hot"):
        assert sum(point["corner"] == corner for point in found) == 13
        assert found.count(dict(balun_sweep.NOMINAL, corner=corner)) == 1


def test_failed_point_is_listed_and_not_zero():
    good = dict(balun_sweep.NOMINAL, corner="tt")
    bad = dict(balun_sweep.NOMINAL, corner="tt", k=0.5)
    figures = read_point(bench_text())
    results = [(bad, None, "nf_db is not finite"), (good, figures, None)]
    table = rst_table(results)
    row = [line for line in table.splitlines() if line.strip().startswith("tt, 0.5,")]
    assert row == ["   tt, 0.5, 1, 100, " + ", ".join(["failed"] * 8)]
    assert "0.00" not in table
    text = document(results, 60)
    assert "1 of them failed" in text
    assert "tt_k0.50_q1.00_c100f: nf_db is not finite" in text


# COPIED DECK

def test_includes_point_at_copies_and_originals():
    root = balun_sweep.ROOT
    deck = "benches/diff/rf.sp"
    folder = "build/sweeps/tt_k0.50_q1.00_c100f"
    copies = {(root / "circuit/balun.spice").resolve(): "balun.spice",
              (root / "circuit/ophlna_diff.spice").resolve(): "ophlna_diff.spice"}
    text = balun_sweep.repoint((root / deck).read_text(), Path(deck), folder, copies)
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes == [".include ../../../circuit/beta_bias.spice", ".include balun.spice",
                        ".include ophlna_diff.spice", ".include ../../../circuit/decoupling.spice"]
    assert text.splitlines()[0] == (root / deck).read_text().splitlines()[0]
