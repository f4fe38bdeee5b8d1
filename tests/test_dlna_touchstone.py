# Mixed-mode cross-check of the differential four-port with scikit-rf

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

# Files that the dlna bench writes, one for each corner and mode
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODES = ("high", "low")

# Format that the dlna bench writes
OPTION_LINE = "# GHz S RI R 50"
PORTS = 4
WIDE_HZ = (0.1e9, 40e9)
BAND_HZ = (3.1e9, 10.6e9)
BAND_COUNT = 61
BAND_POINTS_HZ = (3.1e9, 6.85e9, 10.6e9)
FREQUENCY_TOLERANCE = 1e-9

# Group-delay sweep and the centres of the HRP channels inside 3.1 to 10.6 GHz
DELAY_START_HZ = 3463.2e6
DELAY_STEP_HZ = 15.6e6
DELAY_COUNT = 421
CHANNELS_HZ = {1: 3494.4e6, 2: 3993.6e6, 3: 4492.8e6, 5: 6489.6e6, 6: 6988.8e6, 8: 7488.0e6,
               9: 7987.2e6, 10: 8486.4e6, 12: 8985.6e6, 13: 9484.8e6, 14: 9984.0e6}

# Agreement of scikit-rf's conversion with the bench's figures
FIGURE_TOLERANCE_DB = 0.01
DELAY_TOLERANCE_PS = 0.01
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# Mixed-mode ports after se2gmm with p = 2: differential 0 and 1, then common 0 and 1
DIFFERENTIAL_IN, DIFFERENTIAL_OUT, COMMON_IN, COMMON_OUT = 0, 1, 2, 3

# Crossed order inp, outp, inn, outn, which se2gmm would pair as input with output
CROSSED_ORDER = [0, 2, 1, 3]


def read_fourport(path):
    """Read a Touchstone four-port of the dlna bench and return the scikit-rf network.

    Every number is checked here first, since scikit-rf takes nan and inf as
    numbers, and scikit-rf must then read the same count of frequencies.
    """
    path = Path(path)
    fail_if(not path.is_file(), f"no Touchstone file at {path}")
    numbers, options = [], []
    for number, line in enumerate(path.read_text(encoding="latin-1").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("!"):
            continue
        if text.startswith("#"):
            options.append(text)
            continue
        for field in text.split():
            numbers.append(read_number(field, f"{path} line {number} field"))
    fail_if(options != [OPTION_LINE], f"{path} has option lines {options}, not [{OPTION_LINE!r}]")
    per_frequency = 1 + 2 * PORTS * PORTS
    fail_if(not numbers or len(numbers) % per_frequency,
            f"{path} holds {len(numbers)} numbers, not a whole count of {per_frequency}")
    network = skrf.Network(str(path))
    fail_if(network.nports != PORTS, f"scikit-rf reads {network.nports} ports from {path}")
    fail_if(len(network.f) != len(numbers) // per_frequency,
            f"scikit-rf reads {len(network.f)} frequencies from {path}")
    return network


def read_figures(path):
    """Read the figures file that the dlna bench writes beside its four-port."""
    path = Path(path)
    fail_if(not path.is_file(), f"no figures file at {path}")
    figures = {}
    for line in path.read_text(encoding="latin-1").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) not in ("corner", "seed"):
            figures[match.group(1)] = read_number(match.group(2), f"{path} {match.group(1)}")
    return figures


def on_grid(freqs, start, step, count):
    """Indices of the frequencies that lie on the grid start + k step, k from 0 to count - 1."""
    k = np.rint((freqs - start) / step)
    return np.flatnonzero((k >= 0) & (k < count) & (np.abs(freqs - (start + k * step)) <= FREQUENCY_TOLERANCE * freqs))


def band_part(network):
    """The band sweep's points of a four-port."""
    step = (BAND_HZ[1] - BAND_HZ[0]) / (BAND_COUNT - 1)
    return network[on_grid(network.f, BAND_HZ[0], step, BAND_COUNT)]


def channel_delays_ps(network):
    """Group delay of Sdd21 at each channel centre, in ps, by scikit-rf over the delay sweep's points."""
    index = on_grid(network.f, DELAY_START_HZ, DELAY_STEP_HZ, DELAY_COUNT)
    fail_if(len(index) != DELAY_COUNT, f"{len(index)} points on the group-delay sweep, the bench sweeps {DELAY_COUNT}")
    converted = network[index].copy()
    converted.se2gmm(p=2)
    delay = converted.group_delay[:, DIFFERENTIAL_OUT, DIFFERENTIAL_IN].real
    result = {}
    for channel, centre in CHANNELS_HZ.items():
        found = np.flatnonzero(np.abs(converted.f - centre) <= FREQUENCY_TOLERANCE * centre)
        fail_if(len(found) != 1, f"{len(found)} frequencies match channel {channel}'s centre {centre} Hz")
        result[channel] = float(delay[found[0]] * 1e12)
    return result


def mixed_figures(network, order=None):
    """Convert a four-port with se2gmm and return the bench's figures from it."""
    converted = network.copy()
    if order is not None:
        converted.renumber(list(range(PORTS)), order)
    converted.se2gmm(p=2)
    s = converted.s

    def db(values):
        return 20 * np.log10(np.abs(values))

    sdd21 = db(s[:, DIFFERENTIAL_OUT, DIFFERENTIAL_IN])
    freqs = network.f
    band = []
    for point in BAND_POINTS_HZ:
        found = np.flatnonzero(np.abs(freqs - point) <= FREQUENCY_TOLERANCE * point)
        fail_if(len(found) != 1, f"{len(found)} frequencies match the band point {point} Hz")
        band.append(sdd21[found[0]])
    return {
        "sdd21_min_db": float(sdd21.min()),
        "sdd11_max_db": float(db(s[:, DIFFERENTIAL_IN, DIFFERENTIAL_IN]).max()),
        "sdd22_max_db": float(db(s[:, DIFFERENTIAL_OUT, DIFFERENTIAL_OUT]).max()),
        "sdd12_max_db": float(db(s[:, DIFFERENTIAL_IN, DIFFERENTIAL_OUT]).max()),
        "average_db": float(np.mean(band)),
    }


def single_ended(mixed):
    """Build a single-ended four-port (inp, inn, outp, outn) from mixed-mode parameters.

    mixed holds the 4 x 4 matrix in the order d1, d2, c1, c2 at each
    frequency. The transform is written out here, apart from scikit-rf.
    """
    root = 1 / math.sqrt(2)
    transform = root * np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]])
    return np.array([transform.T @ matrix @ transform for matrix in mixed])


def write_fourport(path, freqs_hz, s):
    """Write a four-port in the dlna bench's layout, one matrix row a line."""
    lines = ["! known four-port written by the test", OPTION_LINE]
    for freq, matrix in zip(freqs_hz, s):
        for row in range(PORTS):
            lead = f"{freq / 1e9:.12g}" if row == 0 else " "
            fields = " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in matrix[row])
            lines.append(f"{lead} {fields}")
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module", params=[(corner, mode) for corner in CORNERS for mode in MODES],
                ids=[f"{mode}-{corner}" for corner in CORNERS for mode in MODES])
def bench(request):
    corner, mode = request.param
    print(f"reading the dlna bench's four-port in {mode} gain at {corner}")
    network = read_fourport(BUILD / f"dlna_{mode}_{corner}.s4p")
    figures = read_figures(BUILD / f"dlna_{mode}_{corner}_figures.txt")
    return mode, network, figures


def test_bench_sweep(bench):
    _, network, _ = bench
    freqs = network.f
    assert freqs[0] == pytest.approx(WIDE_HZ[0], rel=FREQUENCY_TOLERANCE)
    assert freqs[-1] == pytest.approx(WIDE_HZ[1], rel=FREQUENCY_TOLERANCE)
    band = band_part(network).f
    fail_if(len(band) != BAND_COUNT, f"{len(band)} band frequencies, the bench sweeps {BAND_COUNT}")


@pytest.mark.parametrize("name", ["sdd21_min_db", "sdd11_max_db", "sdd22_max_db", "sdd12_max_db", "average_db"])
def test_bench_matches_scikit_rf(bench, name):
    _, network, figures = bench
    converted = mixed_figures(band_part(network))
    print(f"{name}: bench {figures[name]:.4f} dB, scikit-rf {converted[name]:.4f} dB")
    assert converted[name] == pytest.approx(figures[name], abs=FIGURE_TOLERANCE_DB)


@pytest.mark.parametrize("channel", CHANNELS_HZ)
def test_group_delay_matches_scikit_rf(bench, channel):
    mode, network, figures = bench
    name = f"gd_{mode}_ch{channel}_ps"
    fail_if(name not in figures, f"the figures file holds no {name}")
    delay = channel_delays_ps(network)[channel]
    print(f"{name}: bench {figures[name]:.4f} ps, scikit-rf {delay:.4f} ps")
    assert delay == pytest.approx(figures[name], abs=DELAY_TOLERANCE_PS)


def test_crossed_order_differs(bench):
    # scikit-rf 2.3 pairs ports 1 with 2 and 3 with 4, so the crossed order
    # pairs each input with an output.
    _, network, figures = bench
    converted = mixed_figures(band_part(network), CROSSED_ORDER)
    print(f"Sdd21 min in the crossed order: {converted['sdd21_min_db']:.3f} dB, bench {figures['sdd21_min_db']:.3f} dB")
    assert abs(converted["sdd21_min_db"] - figures["sdd21_min_db"]) > 1.0


def test_known_delay(tmp_path):
    # A differential two-port whose Sdd21 is a pure 53 ps delay over the group-delay sweep,
    # its phase crossing -pi near 9.43 GHz, beside a common mode of its own.
    freqs = DELAY_START_HZ + DELAY_STEP_HZ * np.arange(DELAY_COUNT)
    mixed = np.zeros((DELAY_COUNT, 4, 4), dtype=complex)
    mixed[:, 0, 0] = 0.2
    mixed[:, 1, 0] = 8 * np.exp(-2j * math.pi * freqs * 53e-12)
    mixed[:, 1, 1] = 0.3
    mixed[:, 3, 2] = 0.4j
    path = tmp_path / "delay.s4p"
    write_fourport(path, freqs, single_ended(mixed))
    delays = channel_delays_ps(read_fourport(path))
    print(f"known delay of 53 ps: {min(delays.values()):.6f} to {max(delays.values()):.6f} ps")
    for delay in delays.values():
        assert delay == pytest.approx(53.0, abs=1e-3)


def test_known_fourport(tmp_path):
    # A differential two-port with gains of 5, 8 and 10 at the band points and
    # a common-mode part and mode conversion of their own.
    freqs = np.array(BAND_POINTS_HZ)
    mixed = np.zeros((3, 4, 4), dtype=complex)
    for index, gain in enumerate((5.0, 8.0, -10.0j)):
        mixed[index] = [
            [0.3, 0.01, 0.02, 0.0],
            [gain, 0.35j, 0.03, 0.04],
            [0.0, 0.01, 0.5, 0.02],
            [0.05, 0.0, 0.4, -0.2],
        ]
    path = tmp_path / "known.s4p"
    write_fourport(path, freqs, single_ended(mixed))
    converted = mixed_figures(read_fourport(path))
    expected = {
        "sdd21_min_db": 20 * math.log10(5),
        "sdd11_max_db": 20 * math.log10(0.3),
        "sdd22_max_db": 20 * math.log10(0.35),
        "sdd12_max_db": 20 * math.log10(0.01),
        "average_db": (20 * math.log10(5) + 20 * math.log10(8) + 20 * math.log10(10)) / 3,
    }
    for name, value in expected.items():
        print(f"known four-port {name}: {converted[name]:.6f} dB, expected {value:.6f} dB")
        assert converted[name] == pytest.approx(value, abs=1e-9)


def test_missing_fourport_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no Touchstone file"):
        read_fourport(tmp_path / "absent.s4p")


def test_garbled_fourport_fails(tmp_path):
    path = tmp_path / "garbled.s4p"
    path.write_text(OPTION_LINE + "\n3.1 0.1 0.2 nan 0.4\n")
    with pytest.raises(pytest.fail.Exception, match="not finite"):
        read_fourport(path)


def test_short_fourport_fails(tmp_path):
    path = tmp_path / "short.s4p"
    path.write_text(OPTION_LINE + "\n3.1 " + " ".join(["0.1"] * 30) + "\n")
    with pytest.raises(pytest.fail.Exception, match="whole count"):
        read_fourport(path)
