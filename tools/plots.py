import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from ophlna import envelope, noise, tables  # noqa: E402

F0 = 1.5e9
EMF = 2e-3

# copies of both wake benches that are enabled at 47.7 ns
WAKE_COPIES = ((1, "setting 0 (not supported)"), (3, "setting 1"), (5, "setting 3"))


def sweep_plot(run, gain_label, title, path):
    ac = tables.read_table(run / "rf_sweep" / "tt" / "rf_sweep_ac.dat", ["frequency", "gain_db", "s11_db"])
    spectrum = tables.read_table(run / "rf_sweep" / "tt" / "rf_sweep_noise.dat", ["frequency", "inoise_emf"])
    nf = [noise.noise_figure_db(value ** 2, 50.0) for value in spectrum["inoise_emf"]]

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(ac["frequency"] / 1e9, ac["gain_db"], label=gain_label)
    axis.plot(ac["frequency"] / 1e9, ac["s11_db"], label="S11")
    axis.plot(spectrum["frequency"] / 1e9, nf, label="NF (.noise)")
    axis.axvline(1.5, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def rf_plot(run, out):
    sweep_plot(run, "gain, EMF to load", "ophlna, tt, extracted core (signoff sim rf_sweep --corner tt)",
               out / "rf_tt.png")


def rf_diff_plot(run, out):
    sweep_plot(run, "gain, EMF to load_p - load_n",
               "ophlna_diff, tt, extracted half cores\n(signoff sim signoff/ophlna_diff.toml rf_sweep --corner tt)",
               out / "rf_diff_tt.png")


def envelope_plot(time, copies, title, path):
    """copies holds, for each label, the output across the load and the bypass output."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, (output, bypass) in copies.items():
        start, _, amplitude = envelope.demodulate(time, output, F0)
        gain = 20 * np.log10(np.maximum(np.abs(amplitude), 1e-9) / EMF)
        line, = axis.plot(start * 1e9, gain, label=f"gain, {label}")
        release = time[np.flatnonzero(bypass > 0.9)[-1]]
        axis.axvline(release * 1e9, color=line.get_color(), linewidth=0.6, linestyle="--")
    axis.set_ylim(-10, 25)
    axis.set_xlim(30, 300)
    axis.set_xlabel("time (ns); en rises at 47.7 ns, dashed lines mark the releases")
    axis.set_ylabel("envelope gain (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def wake_plot(run, out):
    names = ["time"] + [f"{name}{k}" for k, _ in WAKE_COPIES for name in ("out", "byp")]
    data = tables.read_table(run / "wake" / "tt" / "wake.dat", names)
    copies = {label: (data[f"out{k}"], data[f"byp{k}"]) for k, label in WAKE_COPIES}
    envelope_plot(data["time"], copies, "ophlna wake-up, tt, extracted core (signoff sim wake --corner tt)",
                  out / "wake_tt.png")


def wake_diff_plot(run, out):
    names = ["time"] + [f"{name}{k}" for k, _ in WAKE_COPIES for name in ("outp", "outn", "byp")]
    data = tables.read_table(run / "wake" / "tt" / "wake.dat", names)
    copies = {label: (data[f"outp{k}"] - data[f"outn{k}"], data[f"byp{k}"]) for k, label in WAKE_COPIES}
    envelope_plot(data["time"], copies,
                  "ophlna_diff wake-up, tt, extracted half cores\n"
                  "(signoff sim signoff/ophlna_diff.toml wake --corner tt)",
                  out / "wake_diff_tt.png")


def model_plot(run, out):
    ac = tables.read_table(run / "rf_sweep" / "tt" / "rf_sweep_ac.dat", ["frequency", "gain_db"])
    spectrum = tables.read_table(run / "rf_sweep" / "tt" / "rf_sweep_noise.dat", ["frequency", "inoise_emf"])
    nf = [noise.noise_figure_db(value ** 2, 50.0) for value in spectrum["inoise_emf"]]
    records = run / "model_records" / "tt"
    sweep = tables.read_table(records / "frequency_sweep.dat", ["frequency", "gain_db", "nf_db"])
    tones = tables.read_table(records / "iip3_sweep.dat", ["pin_dbm", "fund_dbv", "im3_dbv", "vgs_peak_v"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    left.plot(ac["frequency"] / 1e9, ac["gain_db"], color="C0", label="gain, transistors")
    left.plot(sweep["frequency"] / 1e9, sweep["gain_db"], color="C0", linestyle="--", label="gain, model")
    left.plot(spectrum["frequency"] / 1e9, nf, color="C2", label="NF, transistors")
    left.plot(sweep["frequency"] / 1e9, sweep["nf_db"], color="C2", linestyle="--", label="NF, model")
    left.set_xlim(1.0, 2.0)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)

    inside = tones["vgs_peak_v"] <= 0.1
    right.plot(tones["pin_dbm"], tones["fund_dbv"], color="C0", label="fundamental")
    right.plot(tones["pin_dbm"], tones["im3_dbv"], color="C3", label="IM3")
    right.axvline(tones["pin_dbm"][inside][-1], color="grey", linewidth=0.6, linestyle="--")
    right.set_xlabel("power per tone (dBm); dashed: edge of the fit")
    right.set_ylabel("line at the load (dBV)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    figure.suptitle("ophlna model against transistors, tt (signoff sim rf_sweep model_records --corner tt)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_tt.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots at tt from a signoff sim run folder")
    parser.add_argument("run", type=Path, help="holds rf_sweep/tt and wake/tt, and model_records/tt for ophlna")
    parser.add_argument("doc", type=Path)
    parser.add_argument("--differential", action="store_true", help="the run is of signoff/ophlna_diff.toml")
    arguments = parser.parse_args()

    if arguments.differential:
        rf_diff_plot(arguments.run, arguments.doc)
        wake_diff_plot(arguments.run, arguments.doc)
    else:
        rf_plot(arguments.run, arguments.doc)
        wake_plot(arguments.run, arguments.doc)
        model_plot(arguments.run, arguments.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
