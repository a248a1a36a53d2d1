import re

from ophlna import benches


def run(bench, folder, monkeypatch, capsys, log=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if log is not None:
        (folder / "run.log").write_text(log)
    code = benches.main([bench])
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    return code, figures, out


def log_text(values):
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


def supply_record(folder, vdd_peak=2.0, load_peak=1.0):
    """A supply tone record in the rf benches' format, 0.1 to 3 GHz in 10 MHz steps: -10 dB
    everywhere but the given peaks at 0.5 GHz."""
    rows = [" frequency vdd_db load_db"]
    for step in range(291):
        frequency = 0.1e9 + step * 10e6
        peak = step == 40
        rows.append(f" {frequency:.8e} {vdd_peak if peak else -10.0:.8e} {load_peak if peak else -10.0:.8e}")
    (folder / "supply_tone.dat").write_text("\n".join(rows) + "\n")
