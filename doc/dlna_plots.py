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


def read_levels(path, names):
    print(f"dlna plots: reading {path}")
    if not path.is_file():
        fail(f"no file at {path}")
    levels = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            fail(f"{path} has a garbled line: {line!r}")
        levels[words[0]] = float(words[1])
    if set(levels) != set(names) or not all(np.isfinite(list(levels.values()))):
        fail(f"{path} is garbled")
    return levels


def read_steps(path):
    print(f"dlna plots: reading {path}")
    if not path.is_file():
        fail(f"no file at {path}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["input_dbm", "output_dbm"]:
        fail(f"{path} has no header")
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 3 or not np.all(np.isfinite(rows)):
        fail(f"{path} is garbled")
    return rows[:, 0], rows[:, 1]


TONE_NAMES = ("input_dbm", "output1_dbm", "output2_dbm", "lower_dbm", "upper_dbm", "iip3_dbm")


def plot_compression(model_folder, low_folder, out):
    """Gain against input power and the two-tone intercept at 7 GHz, both modes, transistors and model."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.6))
    runs = ((Path(model_folder), "high gain", "transistor_tones.txt", "C0"),
            (Path(low_folder), "low gain", "tones.txt", "C2"))
    for folder, mode, transistor_tones, colour in runs:
        for name, marker, style, label in (("steps.txt", "o", "-", "extracted transistors"),
                                           ("model_steps.txt", "s", "--", "model")):
            inputs, outputs = read_steps(folder / name)
            left.plot(inputs, outputs - inputs, colour + marker + style, markersize=3, linewidth=1,
                      label=f"{mode}, {label}")
        tones = [("model_tones.txt", "--", "model")]
        if (folder / transistor_tones).is_file():
            tones.insert(0, (transistor_tones, "-", "extracted transistors"))
        for name, style, label in tones:
            levels = read_levels(folder / name, TONE_NAMES)
            gain = levels["output1_dbm"] - levels["input_dbm"]
            iip3 = levels["iip3_dbm"]
            inputs = np.array([levels["input_dbm"] - 10, iip3])
            right.plot(inputs, inputs + gain, colour + style, linewidth=0.8)
            right.plot(inputs, 3 * inputs - 2 * iip3 + gain, colour + style, linewidth=0.8)
            right.plot([levels["input_dbm"]] * 2,
                       [levels["output1_dbm"], max(levels["lower_dbm"], levels["upper_dbm"])],
                       colour + ("o" if style == "-" else "s"), markersize=4,
                       label=f"{mode}, {label}, IIP3 {iip3:+.1f} dBm")
    left.set_xlabel("available differential input power at 7 GHz, dBm")
    left.set_ylabel("gain, dB")
    left.grid(True)
    left.legend(fontsize=6)
    right.set_xlabel("available differential power of each tone, dBm")
    right.set_ylabel("output power, dBm")
    right.grid(True)
    right.legend(fontsize=6)
    save(figure, out, "dlna_compression_tt.png")


def group_delay_ps(network):
    """Group delay of Sdd21 in ps, from the unwrapped phase by centred differences."""
    dd21 = mixed(network)["dd"][:, 1, 0]
    phase = np.unwrap(np.angle(dd21))
    return -np.gradient(phase, 2 * np.pi * network.f) * 1e12


def plot_group_delay(dlna_folder, model_folder, low_folder, out):
    """Group delay of Sdd21 in the band, both modes, transistors and model, with the HRP channels marked."""
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for centre in (3494.4, 3993.6, 4492.8, 6489.6, 6988.8, 7488.0, 7987.2, 8486.4, 8985.6, 9484.8, 9984.0):
        axis.axvline(centre / 1e3, color="0.85", linewidth=0.8)
    models = {"high": Path(model_folder) / "model_small", "low": Path(low_folder) / "model"}
    for mode, colour in (("high", "C0"), ("low", "C2")):
        network, _ = read_touchstone(Path(dlna_folder) / f"dlna_{mode}_tt.s4p")
        band = network["3.1-10.6ghz"]
        axis.plot(band.f / 1e9, group_delay_ps(band), colour + "-", linewidth=1,
                  label=f"{mode} gain, extracted transistors")
        model = read_fourport_table(models[mode] / "band_sp.txt")
        axis.plot(model.f / 1e9, group_delay_ps(model), colour + "--", linewidth=1, label=f"{mode} gain, model")
    axis.set_xlabel("frequency, GHz (grey lines at the HRP channel centres)")
    axis.set_ylabel("group delay of Sdd21, ps")
    axis.grid(True)
    axis.legend(fontsize=7)
    save(figure, out, "dlna_group_delay_tt.png")


def main(arguments):
    if len(arguments) != 5:
        fail("usage: dlna_plots.py DLNA_RUN_FOLDER STABILITY_RUN_FOLDER MODEL_RUN_FOLDER MODEL_LOW_RUN_FOLDER OUT_FOLDER")
    dlna_folder, stability_folder, model_folder, low_folder, out = (Path(argument) for argument in arguments)
    plot_band(dlna_folder, out)
    plot_smith(dlna_folder, out)
    plot_wideband(stability_folder, out)
    plot_compression(model_folder, low_folder, out)
    plot_group_delay(dlna_folder, model_folder, low_folder, out)


if __name__ == "__main__":
    main(sys.argv[1:])
