# Differential datasheet plots

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

BAND_GHZ = (3.1, 10.6)


def fail(text):
    sys.exit(f"dlna plots: {text}")


def read_fourport_table(path):
    """Read a wrdata table of the sixteen S vectors, real and imaginary columns, into a skrf network."""
    print(f"dlna plots: reading {path}")
    if not path.is_file():
        fail(f"no file at {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    expected = ["frequency"] + [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5) for part in (0, 1)]
    data = np.array(rows)
    if names != expected or not rows or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        fail(f"{path} is garbled")
    s = np.zeros((len(rows), 4, 4), dtype=complex)
    for index in range(16):
        s[:, index // 4, index % 4] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return skrf.Network(frequency=skrf.Frequency.from_f(data[:, 0], unit="hz"), s=s, z0=50)


def mixed(network):
    """Mixed-mode two-ports of a four-port in the port order inp, inn, outp, outn."""
    converted = network.copy()
    converted.se2gmm(p=2)
    s = converted.s
    return {"dd": s[:, 0:2, 0:2], "cc": s[:, 2:4, 2:4], "cd": s[:, 2:4, 0:2]}


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))
    return k, delta


def db(values):
    return 20 * np.log10(np.abs(values))


def shade(axis):
    axis.axvspan(*BAND_GHZ, color="0.9")
    axis.grid(True, which="both")


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=80)
    plt.close(figure)
    print(f"dlna plots: wrote {out / name}")


def plot_wideband(stability_folder, out):
    """Sdd21, Sdd11, Sdd22, K and delta from 0.1 to 40 GHz at code 8 and in low gain."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for axis in (top, bottom):
        shade(axis)
    for name, label, style in (("stability_code_8", "high gain, code 8", "-"), ("stability_code_low", "low gain", "--")):
        network = read_fourport_table(Path(stability_folder) / name)
        dd = mixed(network)["dd"]
        frequency = network.f / 1e9
        for (m, n), colour in (((1, 0), "C0"), ((0, 0), "C1"), ((1, 1), "C2")):
            top.semilogx(frequency, db(dd[:, m, n]), colour + style, linewidth=1,
                         label=f"Sdd{m + 1}{n + 1}, {label}")
        k, delta = rollett(dd)
        bottom.semilogx(frequency, k, "C3" + style, linewidth=1, label=f"K, {label}")
        bottom.semilogx(frequency, delta, "C4" + style, linewidth=1, label=f"|delta|, {label}")
    top.set_ylabel("dB")
    top.set_ylim(-40, 25)
    top.legend(fontsize=6, ncol=2)
    bottom.axhline(1, color="k", linewidth=0.8)
    bottom.set_ylim(0, 4)
    bottom.set_xlabel("frequency, GHz")
    bottom.legend(fontsize=6, ncol=2)
    save(figure, out, "dlna_wideband_tt.png")


def main(arguments):
    if len(arguments) != 2:
        fail("usage: dlna_plots.py STABILITY_RUN_FOLDER OUT_FOLDER")
    stability_folder, out = (Path(argument) for argument in arguments)
    plot_wideband(stability_folder, out)


if __name__ == "__main__":
    main(sys.argv[1:])
