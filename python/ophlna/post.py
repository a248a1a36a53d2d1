import os
from pathlib import Path

from . import tables


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(path)


def log_figures(names):
    path = run_dir() / "run.log"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    return tables.read_figures(path.read_text(errors="replace"), names)


def figure(name, value):
    return f"{name} = {value:.6g}"
