# Datasheet plots

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf


def read(path):
    print(f"plots: reading {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows:
        sys.exit(f"plots: {path} has no rows")
    data = np.array(rows)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} is garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_wide(path):
    print(f"plots: reading {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    expected = ["frequency"] + [name for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for part in (0, 1)] + ["kf"]
    data = np.array(rows)
    if names != expected or not rows or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} is garbled")
    table = {"frequency": data[:, 0], "k": data[:, 9]}
    for index, name in enumerate(("s11", "s21", "s12", "s22")):
        table[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return table


def read_touchstone(path):
    print(f"plots: reading {path}")
    if not path.is_file():
        sys.exit(f"plots: no Touchstone file at {path}")
    network = skrf.Network(str(path))
    if network.nports != 2 or not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.f)):
        sys.exit(f"plots: {path} is garbled")
    header = {}
    for line in network.comments.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("corner", "code"):
            header[words[0]] = words[1]
    if set(header) != {"corner", "code"}:
        sys.exit(f"plots: {path} does not name its corner and code")
    if header["corner"] != "tt":
        sys.exit(f"plots: {path} holds corner {header['corner']}, not tt")
    header["source"] = "extracted core" if "extracted core" in network.comments else "schematic"
    return network, header


def read_levels(path):
    print(f"plots: reading {path}")
    levels = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 2:
                sys.exit(f"plots: {path} is garbled")
            levels[words[0]] = float(words[1])
    names = {"input_dbm", "output1_dbm", "output2_dbm", "lower_dbm", "upper_dbm", "iip3_dbm"}
    if set(levels) != names or not all(np.isfinite(list(levels.values()))):
        sys.exit(f"plots: {path} is garbled")
    return levels


def plot_model(model_folder, out):
    """Model against transistors at tt: wideband S21, compression and two tones."""
    model_folder = Path(model_folder)
    columns = ["frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im"]
    curves = {}
    for name in ("transistor", "model"):
        table = read(model_folder / f"{name}_small" / "wide_sp.txt")
        if list(table) != columns:
            sys.exit(f"plots: {name}_small/wide_sp.txt is garbled")
        curves[name] = table

    # Plot S21 of both from 0.1 to 40 GHz
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.axvspan(3.1, 10.6, color="0.9")
    for name, style in (("transistor", "C0-"), ("model", "C3--")):
        table = curves[name]
        axis.semilogx(table["frequency"] / 1e9, 20 * np.log10(np.hypot(table["s21_re"], table["s21_im"])),
                      style, label=f"S21, {'extracted transistors' if name == 'transistor' else 'model'}")
    axis.set_xlabel("frequency, GHz")
    axis.set_ylabel("dB")
    axis.set_ylim(-20, 25)
    axis.grid(True, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_s21_tt.png", dpi=80)
    print(f"plots: wrote {out / 'model_s21_tt.png'}")

    # Plot compression of both and the two-tone intercept
    steps = read(model_folder / "steps.txt")
    model_steps = read(model_folder / "model_steps.txt")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    left.plot(steps["input_dbm"], steps["output_dbm"] - steps["input_dbm"], "C0o-",
              label="extracted transistors")
    left.plot(model_steps["input_dbm"], model_steps["output_dbm"] - model_steps["input_dbm"], "C3s--",
              label="model")
    left.set_xlabel("available input power at 7 GHz, dBm")
    left.set_ylabel("gain, dB")
    left.grid(True)
    left.legend(fontsize=7)
    runs = [("model", "C3", "--")]
    if (model_folder / "transistor_tones.txt").is_file():
        runs.insert(0, ("transistor", "C0", "-"))
    for name, colour, style in runs:
        levels = read_levels(model_folder / f"{name}_tones.txt")
        gain = levels["output1_dbm"] - levels["input_dbm"]
        iip3 = levels["iip3_dbm"]
        inputs = np.array([levels["input_dbm"] - 10, iip3])
        label = "extracted transistors" if name == "transistor" else "model"
        right.plot(inputs, inputs + gain, colour + style, linewidth=0.8)
        right.plot(inputs, 3 * inputs - 2 * iip3 + gain, colour + style, linewidth=0.8)
        right.plot([levels["input_dbm"]] * 2, [levels["output1_dbm"], max(levels["lower_dbm"], levels["upper_dbm"])],
                   colour + "o", label=f"{label}, IIP3 {iip3:.1f} dBm")
    right.set_xlabel("available power of each tone, dBm")
    right.set_ylabel("output power, dBm")
    right.grid(True)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "compression_tt.png", dpi=80)
    print(f"plots: wrote {out / 'compression_tt.png'}")


def main(folder, wide_folder, out, touchstone=None, model_folder=None):
    folder = Path(folder)
    out = Path(out)
    touchstone = Path(touchstone) if touchstone else folder / "lna_tt.s2p"

    # Read the curves and band averages that the lna bench wrote
    curves = {code: read(folder / f"curves_code{code}.txt") for code in (0, 8, 15)}
    averages = read(folder / "averages.txt")

    # Plot S-parameters and noise at three codes
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for code, style in ((0, ":"), (8, "-"), (15, "--")):
        frequency = curves[code]["frequency"] / 1e9
        top.plot(frequency, curves[code]["s21"], "C0" + style, label=f"S21, code {code}")
        top.plot(frequency, curves[code]["s11"], "C1" + style, label=f"S11, code {code}")
        top.plot(frequency, curves[code]["s22"], "C2" + style, label=f"S22, code {code}")
        bottom.plot(frequency, curves[code]["nf"], "C3" + style, label=f"code {code}")
    top.set_ylabel("dB")
    top.grid(True)
    top.legend(fontsize=7, ncol=3)
    bottom.set_ylabel("noise figure, dB")
    bottom.set_xlabel("frequency, GHz")
    bottom.grid(True)
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "sparams_tt.png", dpi=80)
    print(f"plots: wrote {out / 'sparams_tt.png'}")

    # Plot the band average against the code
    figure, axis = plt.subplots(figsize=(6, 3))
    order = np.argsort(averages["code"])
    axis.plot(averages["code"][order], averages["average"][order], "o-")
    axis.set_xlabel("trim code")
    axis.set_ylabel("band-average S21, dB")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(out / "trim_tt.png", dpi=80)
    print(f"plots: wrote {out / 'trim_tt.png'}")

    # Plot the wideband S-parameters, K and delta at code 8 from the stability bench
    wide = read_wide(Path(wide_folder) / "stability_code8.txt")
    frequency = wide["frequency"] / 1e9
    delta = np.abs(wide["s11"] * wide["s22"] - wide["s12"] * wide["s21"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for axis in (top, bottom):
        axis.axvspan(3.1, 10.6, color="0.9")
        axis.grid(True, which="both")
    for name, colour in (("s21", "C0"), ("s11", "C1"), ("s22", "C2")):
        top.semilogx(frequency, 20 * np.log10(np.abs(wide[name])), colour, label=name.upper())
    top.set_ylabel("dB")
    top.legend(fontsize=7)
    bottom.semilogx(frequency, wide["k"], "C3", label="K")
    bottom.semilogx(frequency, delta, "C4", label="|delta|")
    bottom.axhline(1, color="k", linewidth=0.8)
    bottom.set_ylim(0, 4)
    bottom.set_xlabel("frequency, GHz")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "wideband_tt.png", dpi=80)
    print(f"plots: wrote {out / 'wideband_tt.png'}")

    # Draw S11 and S22 at the trimmed code on a Smith chart, the band heavier with its ends dotted
    network, header = read_touchstone(touchstone)
    band = network["3.1-10.6ghz"]
    figure, axis = plt.subplots(figsize=(4.5, 4.7))
    for index, name, colour in ((0, "S11", "C1"), (1, "S22", "C2")):
        network.plot_s_smith(m=index, n=index, ax=axis, color=colour, linewidth=0.8,
                             label=f"{name}, 0.1 to 40 GHz")
        band.plot_s_smith(m=index, n=index, ax=axis, color=colour, linewidth=2.5,
                          label=f"{name}, 3.1 to 10.6 GHz")
        ends = band.s[[0, -1], index, index]
        axis.plot(ends.real, ends.imag, "o", color=colour, markersize=4)
    axis.set_title(f"S11 and S22 at tt, trim code {header['code']}\n"
                   f"lna bench on the {header['source']}", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "smith_tt.png", dpi=80)
    print(f"plots: wrote {out / 'smith_tt.png'}")

    if model_folder:
        plot_model(model_folder, out)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5, 6):
        sys.exit("usage: plots.py LNA_RUN_FOLDER STABILITY_RUN_FOLDER OUT_FOLDER [TOUCHSTONE [MODEL_RUN_FOLDER]]")
    main(*sys.argv[1:])
