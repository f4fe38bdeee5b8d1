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


def main(folder, out):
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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
