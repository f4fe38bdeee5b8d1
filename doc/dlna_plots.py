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


def read_touchstone(path):
    """Read a four-port of the dlna bench, with the corner and code its comments name."""
    print(f"dlna plots: reading {path}")
    if not path.is_file():
        fail(f"no Touchstone file at {path}")
    network = skrf.Network(str(path))
    if network.nports != 4 or not np.all(np.isfinite(network.s)):
        fail(f"{path} is garbled")
    figures = read_figures(path.with_name(path.stem + "_figures.txt"))
    if figures.get("corner") != "tt":
        fail(f"{path} holds corner {figures.get('corner')}, not tt")
    return network, figures


def read_figures(path):
    print(f"dlna plots: reading {path}")
    if not path.is_file():
        fail(f"no figures file at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            fail(f"{path} has a garbled line: {line!r}")
        figures[words[0]] = words[2]
    return figures


def read_noise(path):
    print(f"dlna plots: reading {path}")
    if not path.is_file():
        fail(f"no noise file at {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    data = np.array(rows)
    if names != ["frequency", "inoise_spectrum"] or not rows or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        fail(f"{path} is garbled")
    return data[:, 0], data[:, 1]


def noise_figure_db(density, source_ohm=100.0):
    """Noise figure from the input-referred density of the differential EMF, with a 290 K source."""
    return 10 * np.log10(1 + density ** 2 / (4 * 1.380649e-23 * 290 * source_ohm))


def plot_band(dlna_folder, out):
    """Sdd21, Sdd11, Sdd22 and noise figure in the band, trimmed high gain and low gain."""
    dlna_folder = Path(dlna_folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for mode, noise_step, style in (("high", "0", "-"), ("low", "low", "--")):
        network, figures = read_touchstone(dlna_folder / f"dlna_{mode}_tt.s4p")
        if mode == "high" and figures["code"] != "8":
            fail("the trim session's first step is code 8, which is not the trimmed code at tt")
        band = network["3.1-10.6ghz"]
        dd = mixed(band)["dd"]
        frequency = band.f / 1e9
        label = f"{mode} gain, code {figures['code']}"
        for (m, n), colour in (((1, 0), "C0"), ((0, 0), "C1"), ((1, 1), "C2")):
            top.plot(frequency, db(dd[:, m, n]), colour + style, label=f"Sdd{m + 1}{n + 1}, {label}")
        freqs, density = read_noise(dlna_folder / f"noise_{noise_step}.txt")
        bottom.plot(freqs / 1e9, noise_figure_db(density), "C3" + style, label=label)
    top.set_ylabel("dB")
    top.grid(True)
    top.legend(fontsize=6, ncol=2)
    bottom.set_ylabel("noise figure, dB")
    bottom.set_xlabel("frequency, GHz")
    bottom.grid(True)
    bottom.legend(fontsize=7)
    save(figure, out, "dlna_sparams_tt.png")


def plot_smith(dlna_folder, out):
    """Sdd11 and Sdd22 of both modes from 0.1 to 40 GHz, the band heavier with its ends marked."""
    figure, axis = plt.subplots(figsize=(4.8, 5))
    for mode, style in (("high", "-"), ("low", "--")):
        network, figures = read_touchstone(Path(dlna_folder) / f"dlna_{mode}_tt.s4p")
        converted = network.copy()
        converted.se2gmm(p=2)
        band = converted["3.1-10.6ghz"]
        for index, name, colour in ((0, "Sdd11", "C1"), (1, "Sdd22", "C2")):
            converted.plot_s_smith(m=index, n=index, ax=axis, color=colour, linestyle=style, linewidth=0.7,
                                   label=f"{name}, {mode} gain, 0.1 to 40 GHz")
            band.plot_s_smith(m=index, n=index, ax=axis, color=colour, linestyle=style, linewidth=2.2,
                              label=f"{name}, {mode} gain, 3.1 to 10.6 GHz")
            ends = band.s[[0, -1], index, index]
            axis.plot(ends.real, ends.imag, "o", color=colour, markersize=3)
    axis.set_title("Sdd11 and Sdd22 at tt, dlna bench on the extracted core", fontsize=9)
    axis.legend(fontsize=5.5, loc="lower left")
    save(figure, out, "dlna_smith_tt.png")


def main(arguments):
    if len(arguments) != 3:
        fail("usage: dlna_plots.py DLNA_RUN_FOLDER STABILITY_RUN_FOLDER OUT_FOLDER")
    dlna_folder, stability_folder, out = (Path(argument) for argument in arguments)
    plot_band(dlna_folder, out)
    plot_smith(dlna_folder, out)
    plot_wideband(stability_folder, out)


if __name__ == "__main__":
    main(sys.argv[1:])
