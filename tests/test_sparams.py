# S-parameter cross-check against scikit-rf

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from reading import fail_if, read_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STABILITY_DECK = ROOT / "benches" / "stability.sp"
STANDIN_LNA = CASES / "stability_lna.spice"
STANDIN_FIXTURE = CASES / "stability_fixture.spice"
WORST_LOG = CASES / "stability_worst.log"

# Typical corner
CORNER_LIBS = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]
OSDI_MODELS = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]

# Log lines that mark a failed run
FATAL_PATTERNS = [
    re.compile(pattern)
    for pattern in (
        r"(?i)\berror:",
        r"^\s*Error on line",
        r"(?i)\bfatal",
        r"(?i)\bcould not find",
        r"\bno such vector",
        r"is not available or has zero length",
        r"Timestep too small",
        r"simulation\(s\) aborted",
    )
]

# Tolerances
#
# Both sides are exact to double precision, so they can differ only by the
# rounding of the written numbers. wrdata keeps 9 significant digits and echo
# keeps 6. The stability checks allow RELATIVE_TOLERANCE plus that rounding
# carried through the formula under test. The passive check allows
# RELATIVE_TOLERANCE plus 1e-8, which covers the rounding of S and of the
# frequency column.
RELATIVE_TOLERANCE = 1e-6
WRDATA_DIGITS = 9
ECHO_DIGITS = 6
PASSIVE_ABSOLUTE_TOLERANCE = 1e-8
Z0 = 50.0

# Worst-value lines of the stability log
WORST_NAMES = ("k_worst_freq_ghz", "k_worst_code", "delta_worst_freq_ghz", "delta_worst_code",
               "i1_code8_ma", "i2_code8_ma")

# Stand-in two-port, the values of its case file
STANDIN_R1 = 500.0
STANDIN_R2 = 50.0
STANDIN_GM = 40e-3
STANDIN_GR = 0.8e-3
STANDIN_GD = 0.1
STANDIN_Q = 10.0
K_BANDS_HZ = (1e9, 10e9)
DELTA_BANDS_HZ = (0.316227766016838e9, 3.16227766016838e9)
STANDIN_I1_CODE8_MA = 2.0 + 0.5 * 8
STANDIN_I2_MA = 7.5

# A known answer must beat the next value by this share, or its case is ambiguous
STANDIN_MARGIN = 1e-3


def half_unit(value, digits):
    """Half a unit in the last of `digits` significant digits of each value."""
    value = np.abs(np.asarray(value, dtype=float))
    exponent = np.floor(np.log10(np.where(value > 0, value, 1.0)))
    return np.where(value > 0, 0.5 * 10.0 ** (exponent - digits + 1), 0.0)


def run_ngspice(deck, folder, timeout_s):
    """Run one deck in batch mode from folder and return its log text."""

    # Check the tool and the deck
    ngspice = shutil.which("ngspice")
    fail_if(ngspice is None, "ngspice is not on PATH")
    deck = Path(deck)
    fail_if(not deck.is_file(), f"no deck at {deck}")

    # Shadow any ~/.spiceinit so that the run depends only on its folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text("set num_threads=1\n")

    # Run it
    log = folder / "ngspice.log"
    print(f"  ngspice -b {deck.name} in {folder}")
    with open(log, "w") as stream:
        try:
            result = subprocess.run(
                [ngspice, "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                stdout=stream, stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            pytest.fail(f"{deck.name} was killed after {timeout_s} s, log {log}", pytrace=False)
    text = log.read_text(encoding="latin-1")

    # Judge the exit and the log
    first = first_fatal_line(text)
    detail = "" if first is None else f", line {first[0]}: {first[1]}"
    fail_if(result.returncode != 0,
            f"ngspice exited with status {result.returncode} on {deck.name}{detail}, log {log}")
    fail_if(first is not None, f"{deck.name} failed, log {log}{detail}")
    return text


def first_fatal_line(text):
    for number, line in enumerate(text.splitlines(), start=1):
        if any(pattern.search(line) for pattern in FATAL_PATTERNS):
            return number, line.strip()
    return None


def read_wrdata(path):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    A complex vector is written as two columns of the same name, real then
    imaginary, and comes back as one complex array.
    """

    # Read the file
    path = Path(path)
    fail_if(not path.is_file(), f"no table at {path}")
    lines = [line for line in path.read_text(encoding="latin-1").splitlines() if line.strip()]
    fail_if(not lines, f"{path} is empty")

    # Name the columns
    names = lines[0].split()
    fail_if(re.fullmatch(r"[-+0-9.eE]+", names[0]) is not None,
            f"{path} starts with numbers, not vector names")
    groups = []
    index = 0
    while index < len(names):
        paired = index + 1 < len(names) and names[index + 1] == names[index]
        groups.append((names[index], index, paired))
        index += 2 if paired else 1
    keys = [name for name, _, _ in groups]
    fail_if(len(set(keys)) != len(keys), f"{path} names a column more than once: {keys}")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        fail_if(len(fields) != len(names),
                f"{path} line {number} has {len(fields)} fields, the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            pytest.fail(f"{path} line {number} holds a field that is not a number: {line.strip()}",
                        pytrace=False)
        fail_if(not all(math.isfinite(value) for value in values),
                f"{path} line {number} holds a value that is not finite: {line.strip()}")
        rows.append(values)
    fail_if(not rows, f"{path} has a header but no rows")

    # Build the columns
    data = np.array(rows)
    table = {}
    for name, column, paired in groups:
        table[name] = data[:, column] + 1j * data[:, column + 1] if paired else data[:, column]
    return table


def two_port(table, path):
    """Build a 50 ohm skrf two-port from the S_i_j columns of a wrdata table."""
    fail_if("frequency" not in table, f"{path} has no frequency column")
    s = np.zeros((len(table["frequency"]), 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            name = f"S_{row + 1}_{column + 1}"
            fail_if(name not in table, f"{path} has no column {name}")
            fail_if(np.isrealobj(table[name]), f"{path} holds {name} as a real column, not complex")
            s[:, row, column] = table[name]
    frequency = skrf.Frequency.from_f(table["frequency"], unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0)


def delta_magnitude(s):
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rounding_bound(network, measure):
    """Bound the change of measure(network) that the printed S digits allow.

    Each real and imaginary part moves by half a unit in its last digit in turn,
    and the changes add up, which bounds a first-order error from above.
    """
    base = measure(network)
    bound = np.zeros_like(base)
    for row in range(2):
        for column in range(2):
            entry = network.s[:, row, column]
            for step in (half_unit(entry.real, WRDATA_DIGITS),
                         1j * half_unit(entry.imag, WRDATA_DIGITS)):
                moved = network.copy()
                moved.s[:, row, column] = entry + step
                bound += np.abs(measure(moved) - base)
    return bound


def parse_stability_log(text):
    """Return {code: (k_min, delta_max)} from the stability deck's log.

    Each code prints one summary line and one k_min and delta_max line, and
    all 16 codes must appear in order with the same values in both forms.
    """
    summaries, k_mins, delta_maxes = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("code "):
            match = re.fullmatch(r"code (\d+): k_min (\S+), delta_max (\S+)", line)
            fail_if(match is None, f"stability log line {number} does not parse: {line}")
            summaries.append((int(match[1]), match[2], match[3]))
        elif line.startswith("k_min"):
            match = re.fullmatch(r"k_min = (\S+)", line)
            fail_if(match is None, f"stability log line {number} does not parse: {line}")
            k_mins.append(match[1])
        elif line.startswith("delta_max"):
            match = re.fullmatch(r"delta_max = (\S+)", line)
            fail_if(match is None, f"stability log line {number} does not parse: {line}")
            delta_maxes.append(match[1])

    # Check the order and the agreement of both forms
    codes = [code for code, _, _ in summaries]
    fail_if(codes != list(range(16)), f"stability log has codes {codes}, not 0 to 15 in order")
    fail_if(len(k_mins) != 16 or len(delta_maxes) != 16,
            f"stability log has {len(k_mins)} k_min and {len(delta_maxes)} delta_max lines, not 16")
    results = {}
    for (code, k_min, delta_max), k_line, delta_line in zip(summaries, k_mins, delta_maxes):
        fail_if((k_min, delta_max) != (k_line, delta_line),
                f"code {code}: summary says {k_min}, {delta_max}"
                f" but the lines say {k_line}, {delta_line}")
        try:
            values = (float(k_min), float(delta_max))
        except ValueError:
            pytest.fail(f"code {code}: k_min {k_min} or delta_max {delta_max} is not a number",
                        pytrace=False)
        fail_if(not all(math.isfinite(value) for value in values),
                f"code {code}: k_min {k_min} or delta_max {delta_max} is not finite")
        results[code] = values
    return results


def build_stability_run(folder):
    """Copy the stability deck into folder with the typical corner and the OSDI models."""

    # Find the kit
    pdk_root = os.environ.get("PDK_ROOT", "")
    fail_if(not pdk_root, "PDK_ROOT is not set, so the kit's models cannot be found")
    ngspice_tech = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    needed = [ngspice_tech / "models" / name for name, _ in CORNER_LIBS]
    needed += [ngspice_tech / "osdi" / f"{name}.osdi" for name in OSDI_MODELS]
    missing = [str(path) for path in needed if not path.is_file()]
    fail_if(missing, f"kit files missing: {', '.join(missing)}")

    # Write the init file
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
             for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # Write the header
    fail_if(not STABILITY_DECK.is_file(), f"no stability deck at {STABILITY_DECK}")
    title, *body = STABILITY_DECK.read_text().splitlines()
    header = [f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/{name} {section}"
              for name, section in CORNER_LIBS]
    header += [".temp 27", ".param vdd=1.2", f".include {ROOT}/spice/lna_core.spice"]

    # Anchor the deck's relative includes at the project root
    include = re.compile(r"^(\s*\.include\s+)([\"']?)([^\"'\s]+)([\"']?)\s*$", re.IGNORECASE)
    lines = []
    for line in body:
        match = include.match(line)
        if match and not Path(match[3]).is_absolute():
            line = f"{match[1]}{match[2]}{ROOT / match[3]}{match[4]}"
        lines.append(line)
    deck = folder / "stability.sp"
    deck.write_text("\n".join([title, *header, *lines]) + "\n")
    return deck


def parse_stability_worst(text):
    """Return the worst-value positions and the stage currents from the stability deck's log.

    The result holds 'positions', {code: (K GHz, delta GHz)} for all 16 codes
    in order, and one number for each of WORST_NAMES. The summary line must
    agree with the name lines, each worst code must hold the lowest printed
    k_min or the highest printed delta_max, and its frequency must be that
    code's own position.
    """
    per_code = parse_stability_log(text)

    # Read the lines
    positions, figures, summaries = {}, {}, []
    order = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        name = line.split(" ", 1)[0]
        if line.startswith("positions at code"):
            match = re.fullmatch(r"positions at code (\d+): K lowest at (\S+) GHz,"
                                 r" delta highest at (\S+) GHz", line)
            fail_if(match is None, f"stability log line {number} does not parse: {line}")
            order.append(int(match[1]))
            positions[int(match[1])] = (match[2], match[3])
        elif line.startswith("worst K at code"):
            match = re.fullmatch(r"worst K at code (\S+) and (\S+) GHz,"
                                 r" worst delta at code (\S+) and (\S+) GHz", line)
            fail_if(match is None, f"stability log line {number} does not parse: {line}")
            summaries.append(match.groups())
        elif name in WORST_NAMES:
            match = re.fullmatch(rf"{name} = (\S+)", line)
            fail_if(match is None, f"stability log line {number} does not parse: {line}")
            fail_if(name in figures, f"stability log line {number} repeats {name}")
            figures[name] = match[1]

    # Check that every line is there
    fail_if(order != list(range(16)),
            f"stability log has position lines for codes {order}, not 0 to 15 in order")
    for name in WORST_NAMES:
        fail_if(name not in figures, f"stability log has no {name} line")
    fail_if(len(summaries) != 1, f"stability log has {len(summaries)} worst summary lines, not 1")

    # Convert the numbers
    result = {name: read_number(figures[name], name) for name in WORST_NAMES}
    result["positions"] = {
        code: (read_number(k_text, f"code {code}: K position"),
               read_number(delta_text, f"code {code}: delta position"))
        for code, (k_text, delta_text) in positions.items()}
    for name in ("k_worst_code", "delta_worst_code"):
        value = result[name]
        fail_if(not value.is_integer() or not 0 <= value <= 15,
                f"{name} = {figures[name]} is not a code from 0 to 15")
        result[name] = int(value)
    for code, pair in result["positions"].items():
        fail_if(min(pair) <= 0, f"code {code}: a position of {pair} GHz is not a frequency")
    fail_if(min(result["k_worst_freq_ghz"], result["delta_worst_freq_ghz"]) <= 0,
            "a worst frequency is not above 0 GHz")

    # Check the summary against the name lines
    lines = tuple(figures[name] for name in WORST_NAMES[:4])
    summary = (summaries[0][1], summaries[0][0], summaries[0][3], summaries[0][2])
    fail_if(summary != lines, f"worst summary says {summary} but the lines say {lines}")

    # Check each worst against its code
    k_code, delta_code = result["k_worst_code"], result["delta_worst_code"]
    lowest = min(k_min for k_min, _ in per_code.values())
    highest = max(delta_max for _, delta_max in per_code.values())
    fail_if(per_code[k_code][0] != lowest,
            f"k_worst_code {k_code} holds k_min {per_code[k_code][0]:g}, not the lowest {lowest:g}")
    fail_if(per_code[delta_code][1] != highest,
            f"delta_worst_code {delta_code} holds delta_max {per_code[delta_code][1]:g},"
            f" not the highest {highest:g}")
    k_position = result["positions"][k_code][0]
    delta_position = result["positions"][delta_code][1]
    fail_if(result["k_worst_freq_ghz"] != k_position,
            f"k_worst_freq_ghz {figures['k_worst_freq_ghz']} is not the K position"
            f" {k_position:g} GHz of code {k_code}")
    fail_if(result["delta_worst_freq_ghz"] != delta_position,
            f"delta_worst_freq_ghz {figures['delta_worst_freq_ghz']} is not the delta position"
            f" {delta_position:g} GHz of code {delta_code}")
    return result


def same_frequency(printed_ghz, frequency_hz):
    """Whether an echoed frequency in GHz is frequency_hz to its printed digits."""
    expected = frequency_hz / 1e9
    limit = RELATIVE_TOLERANCE * expected + float(half_unit(expected, ECHO_DIGITS))
    return abs(printed_ghz - expected) <= limit


def band_pass(frequency, centre):
    return 1 / (1 + 1j * STANDIN_Q * (frequency / centre - centre / frequency))


def standin_network(frequency, row):
    """The stand-in two-port at one code as a scikit-rf network, from its weights.

    row holds (wk1, wk2, wd1, wd2). The reverse transadmittance passes through
    the 1 and 10 GHz band-pass filters, and the output admittance gains the
    0.316 and 3.16 GHz filters.
    """
    wk1, wk2, wd1, wd2 = row
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / STANDIN_R1
    y[:, 0, 1] = STANDIN_GR * (wk1 * band_pass(frequency, K_BANDS_HZ[0])
                               + wk2 * band_pass(frequency, K_BANDS_HZ[1]))
    y[:, 1, 0] = STANDIN_GM
    y[:, 1, 1] = 1 / STANDIN_R2 + STANDIN_GD * (wd1 * band_pass(frequency, DELTA_BANDS_HZ[0])
                                                + wd2 * band_pass(frequency, DELTA_BANDS_HZ[1]))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=skrf.network.y2s(y, z0=Z0), z0=Z0)


def trim_rows(k_depth, delta_depth, copies=()):
    """Return the weights (wk1, wk2, wd1, wd2) of each code.

    An even code has its deepest K dip at 1 GHz and an odd code at 10 GHz.
    A code with bit 1 low has its highest delta at 0.316 GHz, with bit 1 high
    at 3.16 GHz. The other filter of each pair gets half the weight, so that
    every code has a shallower dip or peak on the other side of its worst.
    copies lists (code, copy) pairs whose copy repeats the code's row exactly.
    """
    rows = []
    for code in range(16):
        k_weights = [0.5 * k_depth[code]] * 2
        k_weights[code % 2] = k_depth[code]
        delta_weights = [0.5 * delta_depth[code]] * 2
        delta_weights[(code >> 1) % 2] = delta_depth[code]
        rows.append((*k_weights, *delta_weights))
    for code, copy in copies:
        rows[copy] = rows[code]
    return rows


def depth_ramp(start, step, worst_code):
    depth = [start + step * code for code in range(16)]
    depth[worst_code] = 1.0
    return depth


def build_standin_run(folder, rows, bug=None, lna_edit=None):
    """Copy the stability deck into folder with the stand-in two-port and its trim table.

    bug names a patch file that plants a deliberate fault in the copy.
    lna_edit is an (old, new) pair of text that must occur once in the stand-in.
    """

    # Copy the deck as it is
    fail_if(not STABILITY_DECK.is_file(), f"no stability deck at {STABILITY_DECK}")
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    deck = folder / "stability.sp"
    shutil.copyfile(STABILITY_DECK, deck)

    # Plant the bug
    if bug is not None:
        patch = shutil.which("patch")
        fail_if(patch is None, "patch is not on PATH")
        result = subprocess.run(
            [patch, "--batch", "--forward", "--no-backup-if-mismatch", str(deck), str(CASES / bug)],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        fail_if(result.returncode != 0,
                f"{bug} does not apply to the stability deck: {result.stdout}{result.stderr}")
        print(f"  planted {bug}")

    # Write the stand-in
    lna = STANDIN_LNA.read_text()
    if lna_edit is not None:
        old, new = lna_edit
        fail_if(lna.count(old) != 1, f"{old!r} does not occur once in {STANDIN_LNA.name}")
        lna = lna.replace(old, new)
    (folder / "spice" / "lna.spice").write_text(lna)
    shutil.copyfile(STANDIN_FIXTURE, folder / "benches" / "fixture.spice")

    # Write the trim table, flat for a quarter code either side of each code
    lines = ["* Trim table of one stand-in case, written by test_sparams.py", ""]
    for index, name in enumerate(("wk1", "wk2", "wd1", "wd2")):
        lines.append(f"B{name} {name} gnd V = pwl(v(code),")
        for code, row in enumerate(rows):
            end = ")" if code == 15 else ","
            lines.append(f"+ {code - 0.25:g}, {row[index]!r}, {code + 0.25:g}, {row[index]!r}{end}")
    (folder / "spice" / "trim_table.spice").write_text("\n".join(lines) + "\n")
    return deck


def check_standin_run(folder, rows, known):
    """Run the deck on the stand-in and hold its log to scikit-rf and to the known answer.

    known is (K code, K frequency, delta code, delta frequency) in Hz.
    """
    log = run_ngspice(folder / "stability.sp", folder, timeout_s=60)
    per_code = parse_stability_log(log)
    worst = parse_stability_worst(log)

    # Check the model against the deck's code-8 table
    table_path = folder / "stability_code8.txt"
    spice = two_port(read_wrdata(table_path), table_path)
    frequency = spice.f
    model = standin_network(frequency, rows[8])
    error = np.abs(spice.s - model.s)
    limit = RELATIVE_TOLERANCE * np.abs(model.s) + PASSIVE_ABSOLUTE_TOLERANCE
    fail_if(np.any(error > limit),
            f"stand-in S-parameters at code 8 are off their scikit-rf model by up to {error.max():.3g}")

    # Work out every code's answer and check that it is unambiguous
    expected = []
    for code, row in enumerate(rows):
        network = standin_network(frequency, row)
        k = network.stability
        delta = delta_magnitude(network.s)
        k_sorted, delta_sorted = np.sort(k), np.sort(delta)
        fail_if(k_sorted[1] < k_sorted[0] * (1 + STANDIN_MARGIN),
                f"code {code}: the stand-in's two lowest K are too close")
        fail_if(delta_sorted[-2] > delta_sorted[-1] * (1 - STANDIN_MARGIN),
                f"code {code}: the stand-in's two highest delta are too close")
        expected.append((k.min(), frequency[np.argmin(k)], delta.max(), frequency[np.argmax(delta)]))

    # Check the known answer against the model, where only equal rows may tie
    k_code, k_hz, delta_code, delta_hz = known
    k_values = np.array([row[0] for row in expected])
    delta_values = np.array([row[2] for row in expected])
    fail_if(int(np.argmin(k_values)) != k_code
            or not math.isclose(expected[k_code][1], k_hz, rel_tol=RELATIVE_TOLERANCE),
            f"scikit-rf puts the worst K of the stand-in elsewhere than code {k_code}"
            f" at {k_hz / 1e9:.6g} GHz")
    fail_if(int(np.argmax(delta_values)) != delta_code
            or not math.isclose(expected[delta_code][3], delta_hz, rel_tol=RELATIVE_TOLERANCE),
            f"scikit-rf puts the worst delta of the stand-in elsewhere than code {delta_code}"
            f" at {delta_hz / 1e9:.6g} GHz")
    for code in range(16):
        close_k = k_values[code] < k_values[k_code] * (1 + STANDIN_MARGIN)
        close_delta = delta_values[code] > delta_values[delta_code] * (1 - STANDIN_MARGIN)
        fail_if(close_k and rows[code] != rows[k_code],
                f"code {code} comes too close to the worst K of code {k_code}")
        fail_if(close_delta and rows[code] != rows[delta_code],
                f"code {code} comes too close to the worst delta of code {delta_code}")

    # Compare every code
    for code, (k_min, k_at, delta_max, delta_at) in enumerate(expected):
        k_printed, delta_printed = per_code[code]
        k_position, delta_position = worst["positions"][code]
        fail_if(abs(k_printed - k_min) > RELATIVE_TOLERANCE * k_min + half_unit(k_printed, ECHO_DIGITS),
                f"code {code}: k_min {k_printed:g}, scikit-rf {k_min:.6g}")
        fail_if(abs(delta_printed - delta_max)
                > RELATIVE_TOLERANCE * delta_max + half_unit(delta_printed, ECHO_DIGITS),
                f"code {code}: delta_max {delta_printed:g}, scikit-rf {delta_max:.6g}")
        fail_if(not same_frequency(k_position, k_at),
                f"code {code}: K position {k_position:g} GHz, expected {k_at / 1e9:.6g} GHz")
        fail_if(not same_frequency(delta_position, delta_at),
                f"code {code}: delta position {delta_position:g} GHz, expected {delta_at / 1e9:.6g} GHz")

    # Compare the worst values
    print(f"  worst K at code {worst['k_worst_code']} and {worst['k_worst_freq_ghz']:g} GHz,"
          f" expected code {k_code} and {k_hz / 1e9:.6g} GHz")
    print(f"  worst delta at code {worst['delta_worst_code']} and"
          f" {worst['delta_worst_freq_ghz']:g} GHz, expected code {delta_code} and"
          f" {delta_hz / 1e9:.6g} GHz")
    fail_if(worst["k_worst_code"] != k_code,
            f"k_worst_code {worst['k_worst_code']}, expected {k_code}")
    fail_if(not same_frequency(worst["k_worst_freq_ghz"], k_hz),
            f"k_worst_freq_ghz {worst['k_worst_freq_ghz']:g}, expected {k_hz / 1e9:.6g}")
    fail_if(worst["delta_worst_code"] != delta_code,
            f"delta_worst_code {worst['delta_worst_code']}, expected {delta_code}")
    fail_if(not same_frequency(worst["delta_worst_freq_ghz"], delta_hz),
            f"delta_worst_freq_ghz {worst['delta_worst_freq_ghz']:g}, expected {delta_hz / 1e9:.6g}")

    # Compare the stage currents
    print(f"  stage currents at code 8: I1 {worst['i1_code8_ma']:g} mA, I2 {worst['i2_code8_ma']:g} mA,"
          f" expected {STANDIN_I1_CODE8_MA:g} and {STANDIN_I2_MA:g}")
    for name, value in (("i1_code8_ma", STANDIN_I1_CODE8_MA), ("i2_code8_ma", STANDIN_I2_MA)):
        fail_if(abs(worst[name] - value) > RELATIVE_TOLERANCE * value + half_unit(value, ECHO_DIGITS),
                f"{name} {worst[name]:g}, expected {value:g}")


# Passive two-port

def test_passive_two_port_matches_scikit_rf(tmp_path):
    print("\npassive two-port: ngspice .sp against scikit-rf")
    run_ngspice(CASES / "sp_passive.sp", tmp_path, timeout_s=30)
    table_path = tmp_path / "sp_passive.txt"
    spice = two_port(read_wrdata(table_path), table_path)

    # Build the same ladder in scikit-rf
    media = DefinedGammaZ0(frequency=spice.frequency, z0=Z0)
    ladder = (media.resistor(12) ** media.inductor(3e-9)
              ** media.shunt_capacitor(1.5e-12) ** media.shunt_resistor(220)
              ** media.inductor(1.2e-9) ** media.resistor(4.7)
              ** media.shunt_capacitor(0.6e-12))

    # Check that a swap of the ports would show
    asymmetry = np.abs(ladder.s[:, 0, 0] - ladder.s[:, 1, 1]).min()
    print(f"  {len(spice.f)} points, smallest |S11 - S22| {asymmetry:.3g}")
    assert asymmetry > 1e3 * PASSIVE_ABSOLUTE_TOLERANCE

    # Compare all four
    worst = {}
    for row in range(2):
        for column in range(2):
            name = f"S{row + 1}{column + 1}"
            expected = ladder.s[:, row, column]
            error = np.abs(spice.s[:, row, column] - expected)
            limit = RELATIVE_TOLERANCE * np.abs(expected) + PASSIVE_ABSOLUTE_TOLERANCE
            worst[name] = (error / limit).max()
            print(f"  {name}: worst error {error.max():.3g}, {worst[name]:.3g} of its limit")
    assert max(worst.values()) <= 1.0, f"S-parameters off scikit-rf: {worst}"


# Stability at the typical corner

def test_stability_code8_matches_scikit_rf(tmp_path):
    print("\nstability, typical corner: deck's K and delta against scikit-rf")
    deck = build_stability_run(tmp_path)
    log = run_ngspice(deck, tmp_path, timeout_s=120)
    printed = parse_stability_log(log)
    k_printed, delta_printed = printed[8]
    table_path = tmp_path / "stability_code8.txt"
    table = read_wrdata(table_path)
    network = two_port(table, table_path)
    fail_if("kf" not in table or np.iscomplexobj(table["kf"]),
            f"{table_path} has no real kf column")
    kf = table["kf"]
    print(f"  code 8: {len(kf)} points, {network.f[0]:.4g} Hz to {network.f[-1]:.4g} Hz")

    # Compare K at every frequency
    k = network.stability
    k_rounding = (rounding_bound(network, lambda moved: moved.stability)
                  + half_unit(kf, WRDATA_DIGITS))
    k_error = np.abs(k - kf)
    k_limit = RELATIVE_TOLERANCE * np.abs(kf) + k_rounding
    worst = int(np.argmax(k_error / k_limit))
    print(f"  K: worst at {network.f[worst]:.4g} Hz, scikit-rf {k[worst]:.9g},"
          f" deck {kf[worst]:.9g}, {k_error[worst] / k_limit[worst]:.3g} of its limit")
    assert np.all(k_error <= k_limit), f"K off the deck's kf at {np.sum(k_error > k_limit)} points"

    # Compare the minimum of K
    #
    # The two minima may sit at different frequencies, so the limit takes the
    # larger rounding of the two points.
    k_min = k.min()
    at = [int(np.argmin(k)), int(np.argmin(kf))]
    k_min_limit = (RELATIVE_TOLERANCE * abs(k_printed) + half_unit(k_printed, ECHO_DIGITS)
                   + k_rounding[at].max())
    print(f"  k_min: scikit-rf {k_min:.9g}, deck {k_printed:g}, limit {k_min_limit:.3g}")
    assert abs(k_min - k_printed) <= k_min_limit

    # Compare the maximum of |delta|
    delta = delta_magnitude(network.s)
    delta_max = delta.max()
    delta_limit = (RELATIVE_TOLERANCE * abs(delta_printed) + half_unit(delta_printed, ECHO_DIGITS)
                   + rounding_bound(network, lambda moved: delta_magnitude(moved.s)).max())
    print(f"  delta_max: scikit-rf {delta_max:.9g}, deck {delta_printed:g},"
          f" limit {delta_limit:.3g}")
    assert abs(delta_max - delta_printed) <= delta_limit

    # Compare the code-8 positions
    #
    # The deck picks from its own unrounded values, so any point that the
    # rounding leaves within reach of the extreme may be its pick.
    worst = parse_stability_worst(log)
    k_position, delta_position = worst["positions"][8]
    k_reach = k_rounding + k_rounding[np.argmin(k)] + RELATIVE_TOLERANCE * np.abs(k)
    k_candidates = network.f[k - k_min <= k_reach]
    delta_rounding = rounding_bound(network, lambda moved: delta_magnitude(moved.s))
    delta_reach = delta_rounding + delta_rounding[np.argmax(delta)] + RELATIVE_TOLERANCE * delta
    delta_candidates = network.f[delta_max - delta <= delta_reach]
    print(f"  positions at code 8: deck K {k_position:g} GHz and delta {delta_position:g} GHz,"
          f" scikit-rf K {k_candidates / 1e9} GHz and delta {delta_candidates / 1e9} GHz")
    assert any(same_frequency(k_position, f) for f in k_candidates)
    assert any(same_frequency(delta_position, f) for f in delta_candidates)
    print(f"  worst K at code {worst['k_worst_code']} and {worst['k_worst_freq_ghz']:g} GHz,"
          f" worst delta at code {worst['delta_worst_code']} and"
          f" {worst['delta_worst_freq_ghz']:g} GHz, I1 {worst['i1_code8_ma']:g} mA,"
          f" I2 {worst['i2_code8_ma']:g} mA")


# Worst-value positions on a stand-in two-port
#
# The stand-in's K dips and delta peaks sit at the centres of band-pass
# filters, 1 and 10 GHz for K and 0.316 and 3.16 GHz for delta, all points of
# the deck's 40-a-decade grid from 0.1 GHz. At a K filter of weight w, y11 is
# 1/500 S, y22 is close to 1/50 S and y12 y21 is close to the real 3.2e-5 w S^2,
# so K = (2 Re(y11) Re(y22) - Re(y12 y21)) / |y12 y21| comes to about
# 2.5 / w - 1. At a delta filter of weight w, |delta| comes to about
# (9/11) 5 w / (2 + 5 w). The deepest weight of a case, 1, therefore holds its
# worst, about K 1.5 and |delta| 0.584, against 1.63 and 0.576 at the next
# weight, 0.95. scikit-rf gives the exact figures from the same Y matrix.
STANDIN_CASES = {
    "worst first": (
        trim_rows(depth_ramp(0.80, 0.01, 0), depth_ramp(0.95, -0.01, 15)),
        (0, K_BANDS_HZ[0], 15, DELTA_BANDS_HZ[1])),
    "worst in the middle": (
        trim_rows(depth_ramp(0.80, 0.01, 7), depth_ramp(0.95, -0.01, 8)),
        (7, K_BANDS_HZ[1], 8, DELTA_BANDS_HZ[0])),
    "worst last": (
        trim_rows(depth_ramp(0.95, -0.01, 15), depth_ramp(0.80, 0.01, 0)),
        (15, K_BANDS_HZ[1], 0, DELTA_BANDS_HZ[0])),
    "tie keeps the first code": (
        trim_rows(depth_ramp(0.80, 0.01, 4), depth_ramp(0.95, -0.01, 2), copies=((4, 11), (2, 9))),
        (4, K_BANDS_HZ[0], 2, DELTA_BANDS_HZ[1])),
}


@pytest.mark.parametrize("case", list(STANDIN_CASES))
def test_stability_worst_positions_on_standin(tmp_path, case):
    rows, known = STANDIN_CASES[case]
    print(f"\nstability positions, stand-in two-port: {case}")
    build_standin_run(tmp_path, rows)
    check_standin_run(tmp_path, rows, known)


@pytest.mark.parametrize("bug, case, message", [
    ("stability_bug_position_sign.diff", "worst in the middle", "code 0: K position 0.1 GHz"),
    ("stability_bug_delta_position_sign.diff", "worst in the middle", "code 0: delta position 0.1 GHz"),
    ("stability_bug_frequency_scale.diff", "worst in the middle", "code 0: K position 0.5 GHz"),
    ("stability_bug_keep_last.diff", "tie keeps the first code", "k_worst_code 11, expected 4"),
    ("stability_bug_stale_frequency.diff", "worst first", "k_worst_freq_ghz 10 is not the K position"),
    ("stability_bug_current_sign.diff", "worst in the middle", "i1_code8_ma -6, expected 6"),
])
def test_stability_planted_bug_is_caught(tmp_path, bug, case, message):
    rows, known = STANDIN_CASES[case]
    print(f"\nstability positions, stand-in two-port: {case}, with {bug}")
    build_standin_run(tmp_path, rows, bug=bug)
    with pytest.raises(pytest.fail.Exception, match=message):
        check_standin_run(tmp_path, rows, known)


@pytest.mark.parametrize("edit, message", [
    (("XLd2 vcc c2 coil", "XLo2 vcc c2 coil"), "does not parse: i2_code8_ma ="),
    (("Brev rfin gnd I = 0.8m*", "Brev rfin gnd I = 0*"), "does not parse: code 0: k_min ,"),
], ids=["no stage-two coil", "no reverse transfer"])
def test_stability_standin_without_input_fails(tmp_path, edit, message):
    rows, known = STANDIN_CASES["worst in the middle"]
    print(f"\nstability positions, stand-in two-port with {edit[1]!r}")
    build_standin_run(tmp_path, rows, lna_edit=edit)

    # Check that the run fails, and that its log fails the parser too
    with pytest.raises(pytest.fail.Exception, match="stability.sp failed"):
        run_ngspice(tmp_path / "stability.sp", tmp_path, timeout_s=60)
    with pytest.raises(pytest.fail.Exception, match=message):
        parse_stability_worst((tmp_path / "ngspice.log").read_text(encoding="latin-1"))


def test_stability_worst_log_parses():
    print(f"\nstability worst log: {WORST_LOG.name}")
    worst = parse_stability_worst(WORST_LOG.read_text())
    print(f"  worst K at code {worst['k_worst_code']} and {worst['k_worst_freq_ghz']:g} GHz,"
          f" worst delta at code {worst['delta_worst_code']} and {worst['delta_worst_freq_ghz']:g} GHz")
    assert (worst["k_worst_code"], worst["k_worst_freq_ghz"]) == (7, 10.0)
    assert (worst["delta_worst_code"], worst["delta_worst_freq_ghz"]) == (8, 0.316228)
    assert (worst["i1_code8_ma"], worst["i2_code8_ma"]) == (6.0, 7.5)
    assert worst["positions"][9] == (10.0, 0.316228)


@pytest.mark.parametrize("edits, message", [
    ([("k_worst_code = 7\n", "")], "no k_worst_code line"),
    ([("delta_worst_freq_ghz = 0.316228", "delta_worst_freq_ghz = 0.3l6228")], "not a number"),
    ([("code 7 and", "code -1 and"), ("k_worst_code = 7", "k_worst_code = -1")],
     "k_worst_code = -1 is not a code from 0 to 15"),
    ([("code 8 and", "code 8.5 and"), ("delta_worst_code = 8", "delta_worst_code = 8.5")],
     "delta_worst_code = 8.5 is not a code from 0 to 15"),
    ([("positions at code 9: K lowest at 10 GHz, delta highest at 0.316228 GHz\n", "")],
     "position lines for codes"),
    ([("positions at code 3: K lowest at 10 GHz", "positions at code 3: K lowest at  GHz")],
     "does not parse: positions at code 3"),
    ([("i2_code8_ma = 7.5", "i2_code8_ma = ")], "does not parse: i2_code8_ma ="),
    ([("i1_code8_ma = 6", "i1_code8_ma = nan")], "i1_code8_ma nan is not finite"),
    ([("k_worst_freq_ghz = 10\n", "k_worst_freq_ghz = 10\nk_worst_freq_ghz = 10\n")],
     "repeats k_worst_freq_ghz"),
    ([("worst K at code 7 and 10 GHz, worst delta at code 8 and 0.316228 GHz\n", "")],
     "0 worst summary lines"),
    ([("worst K at code 7", "worst K at code 6")], "worst summary says"),
    ([("code 7 and", "code 3 and"), ("k_worst_code = 7", "k_worst_code = 3")],
     "k_worst_code 3 holds k_min 2.027, not the lowest 1.514"),
    ([("code 7 and 10 GHz", "code 7 and 1 GHz"), ("k_worst_freq_ghz = 10", "k_worst_freq_ghz = 1")],
     "k_worst_freq_ghz 1 is not the K position 10 GHz of code 7"),
], ids=["no worst code", "garbled frequency", "unset code", "fractional code", "missing position",
        "empty position", "empty current", "nan current", "repeated line", "no summary",
        "summary disagrees", "worst not lowest", "frequency of another code"])
def test_bad_stability_worst_log_fails(edits, message):
    print(f"\nstability worst log: {WORST_LOG.name} with {edits}")
    text = WORST_LOG.read_text()
    for old, new in edits:
        fail_if(text.count(old) != 1, f"{old!r} does not occur once in {WORST_LOG.name}")
        text = text.replace(old, new)
    with pytest.raises(pytest.fail.Exception, match=re.escape(message)):
        parse_stability_worst(text)


# Checks that cannot run

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("\nrunner: no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_ngspice(CASES / "sp_passive.sp", tmp_path, timeout_s=30)


@pytest.mark.parametrize("deck, message", [
    ("sp_one_port.sp", "exited with status 1"),
    ("missing_vector.cir", "no such vector"),
    ("sp_absent.sp", "no deck"),
])
def test_failing_deck_fails(tmp_path, deck, message):
    print(f"\nrunner: {deck}")
    with pytest.raises(pytest.fail.Exception, match=message):
        run_ngspice(CASES / deck, tmp_path, timeout_s=30)


def test_long_deck_times_out(tmp_path):
    print("\nrunner: long_tran.cir against a 2 s limit")
    with pytest.raises(pytest.fail.Exception, match="killed after 2 s"):
        run_ngspice(CASES / "long_tran.cir", tmp_path, timeout_s=2)


@pytest.mark.parametrize("case, message", [
    ("table_absent.txt", "no table"),
    ("table_no_header.txt", "starts with numbers"),
    ("table_header_only.txt", "no rows"),
    ("table_short_row.txt", "line 3 has 3 fields"),
    ("table_garbled.txt", "not a number"),
    ("table_nan.txt", "not finite"),
])
def test_bad_table_fails(case, message):
    print(f"\nreader: {case}")
    with pytest.raises(pytest.fail.Exception, match=message):
        read_wrdata(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("sp_stability_missing_code.log", "not 0 to 15"),
    ("sp_stability_nan.log", "code 8: k_min nan .* not finite"),
])
def test_bad_stability_log_fails(case, message):
    print(f"\nstability log: {case}")
    with pytest.raises(pytest.fail.Exception, match=message):
        parse_stability_log((CASES / case).read_text())
