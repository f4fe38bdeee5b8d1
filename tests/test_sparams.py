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

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STABILITY_DECK = ROOT / "benches" / "stability.sp"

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


def fail_if(condition, message):
    if condition:
        pytest.fail(message, pytrace=False)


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
