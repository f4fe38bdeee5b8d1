# Touchstone read-back of the trimmed amplifier

import math
import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from reading import fail_if, read_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "touchstone"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# Format that the lna bench writes
OPTION_LINE = "# GHz S RI R 50"
HEADER_NAMES = ("corner", "code", "seed")
Z0 = 50.0

# Sweeps of the Touchstone session
WIDE_START_HZ = 0.1e9
WIDE_STOP_HZ = 40e9
WIDE_PER_DECADE = 40
BAND_HZ = (3.1e9, 10.6e9)
BAND_COUNT = 61

# Band points of coilspan::measure::band_average, and its relative match
BAND_POINTS_HZ = (3.1e9, 6.85e9, 10.6e9)
FREQUENCY_TOLERANCE = 1e-9

# Agreement of the Touchstone figures with the bench's
FIGURE_TOLERANCE_DB = 0.01
COMPARED = ("s21_min_db", "s11_max_db", "s22_max_db", "average_db")

# Figures file
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
WORDS = ("corner", "seed")
NUMBERS = ("code", "s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db", "nf_max_db",
           "trim_error_db", "average_db")

# Known answers of the two hand-written cases
KNOWN = {
    "s21_min_db": 20 * math.log10(5),
    "s11_max_db": 20 * math.log10(0.3),
    "s22_max_db": 20 * math.log10(0.35),
    "average_db": (20 * math.log10(5) + 20 * math.log10(8) + 20 * math.log10(10)) / 3,
}
KNOWN_TOLERANCE_DB = 1e-9


def read_touchstone(path):
    """Read a Touchstone 1.x two-port of the lna bench and return (network, header, comments).

    Every line is checked here first, since scikit-rf takes nan and inf as
    numbers. scikit-rf must then read the same frequencies and S-parameters.
    header holds the corner, code and seed that the comment lines name.
    """

    # Read the lines
    path = Path(path)
    fail_if(not path.is_file(), f"no Touchstone file at {path}")
    comments, options, rows = [], [], []
    for number, line in enumerate(path.read_text(encoding="latin-1").splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("!"):
            comments.append(text[1:].strip())
            continue
        if text.startswith("#"):
            fail_if(rows, f"{path} line {number} is an option line after the data")
            options.append(text)
            continue
        fields = text.split()
        fail_if(len(fields) != 9, f"{path} line {number} has {len(fields)} fields, a two-port line has 9")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            pytest.fail(f"{path} line {number} holds a field that is not a number: {text}", pytrace=False)
        fail_if(not all(math.isfinite(value) for value in values),
                f"{path} line {number} holds a value that is not finite: {text}")
        rows.append(values)
    fail_if(options != [OPTION_LINE], f"{path} has the option lines {options}, not one {OPTION_LINE!r}")
    fail_if(not rows, f"{path} has no data lines")

    # Check the frequencies
    data = np.array(rows)
    frequency = data[:, 0] * 1e9
    fail_if(frequency[0] <= 0, f"{path} starts at {data[0, 0]:g} GHz")
    steps = np.diff(frequency)
    fail_if(np.any(steps <= 0),
            f"{path}: frequencies do not rise after {data[np.argmax(steps <= 0), 0]:.12g} GHz")

    # Read it with scikit-rf and hold it to the lines
    network = skrf.Network(str(path))
    fail_if(network.nports != 2, f"scikit-rf reads {path} as a {network.nports}-port")
    fail_if(len(network.f) != len(frequency) or np.any(np.abs(network.f - frequency) > 1e-12 * frequency),
            f"scikit-rf reads other frequencies from {path}")
    fail_if(np.any(np.abs(network.z0 - Z0) > 1e-12), f"scikit-rf reads another reference impedance from {path}")
    for index, (row, column) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        expected = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        error = np.abs(network.s[:, row, column] - expected)
        fail_if(np.any(error > 1e-12 * np.maximum(np.abs(expected), 1.0)),
                f"scikit-rf reads S{row + 1}{column + 1} of {path} as other numbers")

    # Read the header
    header = {}
    for comment in comments:
        words = comment.split()
        if len(words) == 2 and words[0] in HEADER_NAMES:
            fail_if(words[0] in header, f"{path} names its {words[0]} twice")
            header[words[0]] = words[1]
    missing = [name for name in HEADER_NAMES if name not in header]
    fail_if(missing, f"{path} has no comment line naming its {', '.join(missing)}")
    return network, header, comments


def read_figures(path):
    """Read the figures file that the lna bench writes beside its Touchstone file."""
    path = Path(path)
    fail_if(not path.is_file(), f"no figures file at {path}")
    figures = {}
    for number, line in enumerate(path.read_text(encoding="latin-1").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = FIGURE_LINE.match(text)
        fail_if(match is None, f"{path} line {number} does not parse: {text}")
        fail_if(match[1] in figures, f"{path} line {number} repeats {match[1]}")
        figures[match[1]] = match[2]
    missing = [name for name in WORDS + NUMBERS if name not in figures]
    fail_if(missing, f"{path} has no line for {', '.join(missing)}")
    for name in NUMBERS:
        figures[name] = read_number(figures[name], f"{path}: {name}")
    code = figures["code"]
    fail_if(not code.is_integer() or not 0 <= code <= 15, f"{path}: code {code:g} is not a trim code")
    figures["code"] = int(code)
    return figures


def band_figures(network):
    """S21 minimum, S11 and S22 maxima from 3.1 to 10.6 GHz, and the band average, in dB."""
    frequency = network.f
    inside = ((frequency >= BAND_HZ[0] * (1 - FREQUENCY_TOLERANCE))
              & (frequency <= BAND_HZ[1] * (1 + FREQUENCY_TOLERANCE)))
    fail_if(not inside.any(), "no point from 3.1 to 10.6 GHz")
    s_db = network.s_db

    # Take the band average from the three band points, each there once
    picked = []
    for point in BAND_POINTS_HZ:
        hits = np.flatnonzero(np.abs(frequency - point) <= FREQUENCY_TOLERANCE * point)
        fail_if(len(hits) != 1, f"{len(hits)} points at {point / 1e9:g} GHz, the band average needs one")
        picked.append(s_db[hits[0], 1, 0])
    return {
        "s21_min_db": s_db[inside, 1, 0].min(),
        "s11_max_db": s_db[inside, 0, 0].max(),
        "s22_max_db": s_db[inside, 1, 1].max(),
        "average_db": float(np.mean(picked)),
    }


def compare_figures(network, figures):
    measured = band_figures(network)
    misses = []
    for name in COMPARED:
        difference = measured[name] - figures[name]
        print(f"  {name}: Touchstone {measured[name]:.4f} dB, bench {figures[name]:.6g} dB,"
              f" difference {difference:+.2g} dB")
        if not abs(difference) <= FIGURE_TOLERANCE_DB:
            misses.append(f"{name} {difference:+.3g} dB")
    fail_if(misses, f"Touchstone figures off the bench's by more than {FIGURE_TOLERANCE_DB} dB: {', '.join(misses)}")
    return measured


def expected_grid():
    wide = [WIDE_START_HZ * 10 ** (step / WIDE_PER_DECADE)
            for step in range(int(WIDE_PER_DECADE * math.log10(WIDE_STOP_HZ / WIDE_START_HZ)) + 1)]
    band = list(np.linspace(BAND_HZ[0], BAND_HZ[1], BAND_COUNT))
    grid = []
    for frequency in sorted(band + wide + [WIDE_STOP_HZ]):
        if grid and frequency - grid[-1] <= FREQUENCY_TOLERANCE * frequency:
            continue
        grid.append(frequency)
    return np.array(grid)


def built(corner):
    """The Touchstone and figures files of one corner.

    tt must be there. Another corner that make touchstone has not written is
    skipped, and the skip names the file.
    """
    touchstone = BUILD / f"lna_{corner}.s2p"
    figures = BUILD / f"lna_{corner}_figures.txt"
    if corner != "tt" and not touchstone.exists() and not figures.exists():
        pytest.skip(f"{touchstone} is not there, so {corner} is not read back; make touchstone writes it")
    return touchstone, figures


def check_corner(corner):
    touchstone, figures_path = built(corner)
    print(f"\n{corner}: {touchstone.name} against {figures_path.name}")
    network, header, _ = read_touchstone(touchstone)
    figures = read_figures(figures_path)
    fail_if(int(header["code"]) != figures["code"],
            f"{touchstone.name} holds code {header['code']}, its figures code {figures['code']}")
    print(f"  code {figures['code']}, {len(network.f)} points")
    return compare_figures(network, figures)


# Figures of the built files

@pytest.mark.parametrize("corner", CORNERS)
def test_touchstone_matches_bench_figures(corner):
    check_corner(corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_touchstone_frequency_grid(corner):
    touchstone, _ = built(corner)
    print(f"\n{corner}: frequencies of {touchstone.name}")
    network, _, _ = read_touchstone(touchstone)
    grid = expected_grid()
    frequency = network.f
    print(f"  {len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz,"
          f" expected {len(grid)} from {grid[0] / 1e9:g} to {grid[-1] / 1e9:g} GHz")
    assert abs(frequency[0] - WIDE_START_HZ) <= FREQUENCY_TOLERANCE * WIDE_START_HZ
    assert abs(frequency[-1] - WIDE_STOP_HZ) <= FREQUENCY_TOLERANCE * WIDE_STOP_HZ
    assert len(frequency) == len(grid)
    off = np.abs(frequency - grid) > FREQUENCY_TOLERANCE * grid
    assert not off.any(), f"frequencies off the grid at {frequency[off][:5] / 1e9} GHz"


@pytest.mark.parametrize("corner", CORNERS)
def test_touchstone_header(corner):
    touchstone, figures_path = built(corner)
    print(f"\n{corner}: header of {touchstone.name}")
    _, header, comments = read_touchstone(touchstone)
    figures = read_figures(figures_path)
    print(f"  corner {header['corner']}, code {header['code']}, seed {header['seed']}")
    assert header["corner"] == corner == figures["corner"]
    assert header["code"] == str(figures["code"])
    assert header["seed"] == figures["seed"]
    text = " ".join(comments)
    assert "lna bench" in text, "the header does not name the lna bench"
    assert "extracted core" in text, "the header does not say that the extracted core was simulated"


# Known answers

@pytest.mark.parametrize("case", ["touchstone_known_rising.s2p", "touchstone_known_falling.s2p"])
def test_known_two_port(case):
    print(f"\nknown two-port: {case}")
    network, header, _ = read_touchstone(CASES / case)
    measured = band_figures(network)
    for name, value in KNOWN.items():
        print(f"  {name}: {measured[name]:.9f} dB, expected {value:.9f} dB")
    assert header == {"corner": "tt", "code": "5", "seed": "none"}
    for name, value in KNOWN.items():
        assert abs(measured[name] - value) <= KNOWN_TOLERANCE_DB, name


@pytest.mark.parametrize("name", COMPARED)
@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_shifted_figure_fails(name, shift):
    print(f"\nknown two-port with {name} moved by {shift:+g} dB in its figures")
    network, _, _ = read_touchstone(CASES / "touchstone_known_rising.s2p")
    figures = dict(KNOWN)
    compare_figures(network, figures)
    figures[name] += shift
    with pytest.raises(pytest.fail.Exception, match=name):
        compare_figures(network, figures)


# Inputs that must fail

def test_missing_touchstone_fails(tmp_path):
    print("\nreader: no Touchstone file")
    with pytest.raises(pytest.fail.Exception, match="no Touchstone file"):
        read_touchstone(tmp_path / "lna_tt.s2p")


def test_missing_tt_build_fails(tmp_path, monkeypatch):
    print(f"\nbuilt files: none in {tmp_path}")
    monkeypatch.setitem(globals(), "BUILD", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="no Touchstone file"):
        check_corner("tt")


def data_lines(text):
    return [index for index, line in enumerate(text.splitlines())
            if line.strip() and line.strip()[0] not in "!#"]


def edit_field(value):
    def edit(text):
        lines = text.splitlines()
        index = data_lines(text)[10]
        fields = lines[index].split()
        fields[3] = value
        lines[index] = " ".join(fields)
        return "\n".join(lines) + "\n"
    return edit


def drop_field(text):
    lines = text.splitlines()
    index = data_lines(text)[10]
    lines[index] = " ".join(lines[index].split()[:-1])
    return "\n".join(lines) + "\n"


def repeat_line(text):
    lines = text.splitlines()
    index = data_lines(text)[10]
    lines.insert(index, lines[index])
    return "\n".join(lines) + "\n"


def replace(old, new):
    def edit(text):
        fail_if(text.count(old) != 1, f"{old!r} does not occur once")
        return text.replace(old, new)
    return edit


@pytest.mark.parametrize("edit, message", [
    (edit_field("1.2.3e-01"), "not a number"),
    (edit_field("0.1O"), "not a number"),
    (drop_field, "has 8 fields"),
    (edit_field("nan"), "not finite"),
    (edit_field("-inf"), "not finite"),
    (repeat_line, "do not rise"),
    (replace("# GHz S RI R 50", "# GHz S MA R 50"), "option lines"),
    (replace("\n! corner tt\n", "\n"), "naming its corner"),
    (replace("\n! code ", "\n! trim code "), "naming its code"),
], ids=["garbled number", "letter in a number", "short line", "nan", "inf", "repeated frequency",
        "magnitude and angle", "no corner", "no code"])
def test_bad_touchstone_fails(tmp_path, edit, message):
    good, _ = built("tt")
    text = good.read_text(encoding="latin-1")
    path = tmp_path / "lna_tt.s2p"

    # Check that the copy reads before it is edited
    path.write_text(text)
    read_touchstone(path)
    path.write_text(edit(text))
    print(f"\nreader: {good.name} with {message}")
    with pytest.raises(pytest.fail.Exception, match=message):
        read_touchstone(path)


@pytest.mark.parametrize("edit, message", [
    (None, "no figures file"),
    (replace("s21_min_db = ", "s21_min_db: "), "does not parse"),
    (lambda text: re.sub(r"s11_max_db = \S+", "s11_max_db = nan", text), "not finite"),
    (lambda text: re.sub(r"s22_max_db = \S+", "s22_max_db = -1.2.3", text), "not a number"),
    (lambda text: re.sub(r"average_db = \S+\n", "", text), "no line for average_db"),
    (lambda text: re.sub(r"code = \S+", "code = 8.5", text), "not a trim code"),
], ids=["missing", "garbled line", "nan", "garbled number", "no band average", "fractional code"])
def test_bad_figures_fail(tmp_path, edit, message):
    _, good = built("tt")
    path = tmp_path / good.name
    if edit is not None:
        text = good.read_text(encoding="latin-1")
        path.write_text(text)
        read_figures(path)
        path.write_text(edit(text))
    print(f"\nfigures: {good.name} with {message}")
    with pytest.raises(pytest.fail.Exception, match=message):
        read_figures(path)
