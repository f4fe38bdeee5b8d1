# Datasheet plots

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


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


def main(folder, wide_folder, out):
    folder = Path(folder)
    out = Path(out)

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


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py LNA_RUN_FOLDER STABILITY_RUN_FOLDER OUT_FOLDER")
    main(*sys.argv[1:])
