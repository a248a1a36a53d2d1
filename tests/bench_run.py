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
