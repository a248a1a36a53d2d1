import os
import re
import sys
import tomllib
from pathlib import Path

from balun_sweep import LIMITS, ROOT, SOURCE, copy_design, table

# CROSSINGS
# Corners that the specification's ranges allow beyond the locked five: passives against
# transistors, and fast and hot at the low supply.
CROSSINGS = [
    ("ss_cold_low_rc", "ss", 1.62, -40, "low"),
    ("ss_hot_low_rc", "ss", 1.62, 85, "low"),
    ("ff_hot_high_rc", "ff", 1.98, 85, "high"),
    ("ff_hot_low_vdd", "ff", 1.62, 85, "low"),
]

# DIFFERENTIAL CROSSINGS
# Slow and cold is the locked ss_cold. The passives go against the transistors at the locked
# corners whose rows are tightest with them: ss_hot (noise) and ff_cold (mu and S11).
DIFF_BENCHES = ["rf", "stability", "startup", "sleep", "wake"]
DIFF_CROSSINGS = [
    ("ff_hot_low_vdd", "ff", 1.62, 85, "low"),
    ("ff_cold_low_vdd", "ff", 1.62, -40, "low"),
    ("ss_hot_high_vdd", "ss", 1.98, 85, "high"),
]
DIFF_PASSIVES = [
    ("ss_hot_low_rc", "ss", 1.62, 85, "low"),
    ("ff_cold_high_rc", "ff", 1.98, -40, "high"),
]
RESCAP = "sky130A/libs.tech/combined/rescap/res_{0}__cap_{0}.spice"


def corner(name, process, vdd, temp, passives):
    return table("[[corner]]", {"name": name, "process": process, "vdd": vdd, "temp": temp,
                                "res": passives, "cap": passives})


def main(source, target):
    config = tomllib.loads(Path(source).read_text())
    parts = ['kind = "models"', 'kit = "sky130"',
             table("[models]", {"no_liberty": "the crossings are simulated only, with no rows"})]
    parts += [corner(*crossing) for crossing in CROSSINGS]
    parts.append(table("[library]", config["library"]))
    parts += [table("[[cell]]", cell) for cell in config.get("cell", [])]
    parts += [table("[[bench]]", bench) for bench in config["bench"]]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("# Written by tools/crossings.py from " + source + "\n"
                            + "\n\n".join(parts) + "\n")


# BALUN METAL
# The balun's windings are met5 with no corner of their own, so their Q follows met5's
# sheet resistance (rm5) in the kit's rescap corner files.
def sheet_resistance(passives):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / RESCAP.format(passives)
    found = re.findall(r"\brm5\s*=\s*([-+0-9.eE]+)", path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} values of rm5, one expected")
    return float(found[0])


def balun_q_scale(passives):
    return sheet_resistance("typical") / sheet_resistance(passives)


def differential(folder):
    """Configurations of ophlna_diff at its crossings, which include the locked rows: one of the
    circuit as built, and one copy for each passives crossing with the balun's Q moved."""
    source = tomllib.loads((ROOT / SOURCE).read_text())
    head = [f'include = "{LIMITS}"']
    benches = [bench for bench in source["bench"] if bench["name"] in DIFF_BENCHES]
    parts = head + [corner(*crossing) for crossing in DIFF_CROSSINGS]
    parts.append(table("[library]", source["library"]))
    parts += [table("[[cell]]", cell) for cell in source.get("cell", [])]
    parts += [table("[[bench]]", bench) for bench in benches]
    (ROOT / folder / "ophlna_diff").mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "ophlna_diff" / "ophlna_diff.toml").write_text(
        f"# Written by tools/crossings.py from {SOURCE}\n" + "\n\n".join(parts) + "\n")

    for crossing in DIFF_PASSIVES:
        q_scale = balun_q_scale(crossing[4])
        copy_design(f"{folder}/ophlna_diff_{crossing[4]}_rc", {"q_scale": f"{q_scale:.4f}"}, DIFF_BENCHES,
                    head + [corner(*crossing)])
        print(f"{crossing[0]}: balun q_scale = {q_scale:.4f}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--differential":
        differential(sys.argv[2])
    elif len(sys.argv) == 3:
        main(*sys.argv[1:])
    else:
        sys.exit("usage: crossings.py CONFIG.toml OUT.toml\n       crossings.py --differential FOLDER")
