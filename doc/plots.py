# Datasheet plots

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SEQUENCE = [8, 0, 1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15, 8]
BAND = (3.1e9, 6.85e9, 10.6e9)
BOLTZMANN = 1.380649e-23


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


def step_of(code):
    return SEQUENCE.index(code)


def main(folder, out):
    folder = Path(folder)
    out = Path(out)

    # Read every code
    sp = {code: read(folder / f"sp_{step_of(code)}.txt") for code in range(16)}
    noise = {code: read(folder / f"noise_{step_of(code)}.txt") for code in range(16)}

    # Plot S-parameters and noise at three codes
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for code, style in ((0, ":"), (8, "-"), (15, "--")):
        frequency = sp[code]["frequency"] / 1e9
        top.plot(frequency, sp[code]["s21"], "C0" + style, label=f"S21, code {code}")
        top.plot(frequency, sp[code]["s11"], "C1" + style, label=f"S11, code {code}")
        top.plot(frequency, sp[code]["s22"], "C2" + style, label=f"S22, code {code}")
        density = noise[code]["inoise_spectrum"]
        nf = 10 * np.log10(1 + density**2 / (4 * BOLTZMANN * 290 * 50))
        bottom.plot(noise[code]["frequency"] / 1e9, nf, "C3" + style, label=f"code {code}")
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
    averages = []
    for code in range(16):
        frequency = sp[code]["frequency"]
        points = [int(np.argmin(abs(frequency - f))) for f in BAND]
        averages.append(float(np.mean(sp[code]["s21"][points])))
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(range(16), averages, "o-")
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
