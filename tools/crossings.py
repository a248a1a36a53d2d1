import sys
import tomllib
from pathlib import Path

# CROSSINGS
# Corners that the specification's ranges allow beyond the locked five: passives against
# transistors, and fast and hot at the low supply.
CROSSINGS = [
    ("ss_cold_low_rc", "ss", 1.62, -40, "low"),
    ("ss_hot_low_rc", "ss", 1.62, 85, "low"),
    ("ff_hot_high_rc", "ff", 1.98, 85, "high"),
    ("ff_hot_low_vdd", "ff", 1.62, 85, "low"),
]


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    return repr(item)


def table(name, entries):
    lines = [name]
    lines += [f"{key} = {value(item)}" for key, item in entries.items()]
    return "\n".join(lines)


def main(source, target):
    config = tomllib.loads(Path(source).read_text())
    parts = ['kind = "models"', 'kit = "sky130"',
             table("[models]", {"no_liberty": "the crossings are simulated only, with no rows"})]
    for name, process, vdd, temp, passives in CROSSINGS:
        parts.append(table("[[corner]]", {"name": name, "process": process, "vdd": vdd,
                                          "temp": temp, "res": passives, "cap": passives}))
    parts.append(table("[library]", config["library"]))
    parts += [table("[[cell]]", cell) for cell in config.get("cell", [])]
    parts += [table("[[bench]]", bench) for bench in config["bench"]]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("# Written by tools/crossings.py from " + source + "\n"
                            + "\n\n".join(parts) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings.py CONFIG.toml OUT.toml")
    main(*sys.argv[1:])
