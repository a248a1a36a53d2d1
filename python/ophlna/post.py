import os
import sys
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


def run_post(program, posts, argv):
    """Runs the post named by argv's one word from posts (name to a function of no arguments
    that returns the output lines), and gives the exit status."""
    if len(argv) != 1 or argv[0] not in posts:
        print(f"usage: python -m {program} {{{','.join(posts)}}}", file=sys.stderr)
        return 2
    try:
        output = posts[argv[0]]()
    except (OSError, ValueError) as error:
        print(f"{argv[0]}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0
