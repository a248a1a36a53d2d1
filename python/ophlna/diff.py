import importlib
import sys

from .post import run_post

# Posts of the differential version's benches, one module each (diff_NAME.bench)
POSTS = ("rf", "stability", "twotone", "wake")


def bench(name):
    return lambda: importlib.import_module(f"ophlna.diff_{name}").bench()


def main(argv=None):
    return run_post("ophlna.diff", {name: bench(name) for name in POSTS}, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
