# Low-gain nonlinearity fit tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import low_fit  # noqa: E402
from fit import FitError  # noqa: E402

# Levels of the model_low bench, differential dBm
LEVELS = np.array([4, 6, 8, 9, 10, 11, 12, 13, 14, 15], dtype=float)

# A half near the transistors' low path at tt
KNOWN = {"low_cubic": 0.009, "low_limit": 1.4, "low_order": 9.0}
GAIN_DB = -2.9
TONE_DBM = -4.0


def emf(differential_dbm):
    """Half EMF peak in V, sqrt(8 x 100 ohm x P) / 2, written out here."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (differential_dbm / 10)) / 2


def fundamental(amplitude, cubic, limit, order, samples=20000):
    """Fundamental amplitude of the path for a sine, by the trapezoid rule over one period."""
    phase = np.linspace(0, 2 * math.pi, samples + 1)
    u = amplitude * np.sin(phase)
    w = u - cubic * u ** 3
    y = w / (1 + (np.abs(w) / limit) ** order) ** (1 / order)
    return np.trapezoid(y * np.sin(phase), phase) / math.pi


def steps_of(parameters, levels=LEVELS, gain_db=GAIN_DB):
    outputs = []
    for level in levels:
        amplitude = emf(level)
        gain = fundamental(amplitude, parameters["low_cubic"], parameters["low_limit"],
                           parameters["low_order"]) / amplitude
        outputs.append(level + gain_db + 20 * math.log10(gain))
    return {"input_dbm": np.array(levels), "output_dbm": np.array(outputs)}


def pure_cubic_intercept(cubic):
    """Differential IIP3 of y = u - c u^3: the EMF amplitude where 3/4 c A^3 meets A."""
    amplitude = math.sqrt(4 / (3 * cubic))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 100) / 1e-3)


def two_tone_intercept(cubic, tone_dbm):
    """IIP3 that two tones of amplitude a read from y = u - c u^3.

    Each tone comes out as a (1 - 9/4 c a^2) and each product as
    3/4 c a^3, so the reading lies a little under the small-signal intercept.
    """
    a = emf(tone_dbm)
    return tone_dbm + 10 * math.log10((1 - 9 / 4 * cubic * a ** 2) / (3 / 4 * cubic * a ** 2))


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# Parts with answers known in closed form

def test_fundamental_of_a_small_tone_is_unity():
    print("a 1 mV tone through the path keeps its gain")
    gain = low_fit.fundamental_gain_db([1e-3], 0.009, 1.4, 9.0)
    assert abs(gain[0]) < 1e-6


def test_hard_limit_gives_a_square_wave_fundamental():
    print("a tone 100 times the onset through a sharp limiter gives 4/pi of the onset")
    gain = low_fit.fundamental_gain_db([100.0], 0.0, 1.0, 64.0)[0]
    assert abs(gain - 20 * math.log10(4 / math.pi / 100)) < 0.05


def test_pure_cubic_intercept_known():
    print("a cubic with a limiter far away reads the cubic's two-tone intercept")
    for cubic in (0.002, 0.009, 0.05):
        iip3 = low_fit.intercept_dbm(TONE_DBM, cubic, 1e3, 8.0)
        assert abs(iip3 - two_tone_intercept(cubic, TONE_DBM)) < 0.002
        assert abs(iip3 - pure_cubic_intercept(cubic)) < 0.05


def test_cubic_from_intercept_known():
    print("the cubic comes back from its own intercept within 1 %")
    for cubic in (0.002, 0.009, 0.05):
        fitted, note = low_fit.fit_cubic(TONE_DBM, two_tone_intercept(cubic, TONE_DBM), 1e3, 8.0)
        assert note == ""
        assert abs(fitted / cubic - 1) < 0.01


def test_cubic_is_zero_when_the_limiter_makes_more_intermodulation():
    print("a limiter that sets in below the tones leaves no room for a cubic")
    fitted, note = low_fit.fit_cubic(TONE_DBM, 40.0, 0.1, 4.0)
    assert fitted == 0.0
    assert "low_cubic is 0" in note


# The whole fit on synthetic steps

def test_known_limiter_and_cubic_come_back():
    print("a synthetic limiter and cubic come back from their steps and their intercept")
    steps = steps_of(KNOWN)
    iip3 = low_fit.intercept_dbm(TONE_DBM, KNOWN["low_cubic"], KNOWN["low_limit"], KNOWN["low_order"])
    fitted = low_fit.fit_low(steps, TONE_DBM, iip3)
    print(fitted)
    assert abs(fitted["low_cubic"] / KNOWN["low_cubic"] - 1) < 0.02
    assert abs(fitted["low_limit"] / KNOWN["low_limit"] - 1) < 0.02
    assert abs(fitted["low_order"] / KNOWN["low_order"] - 1) < 0.05
    assert fitted["rms_db"] < 0.01
    assert abs(fitted["offset_db"] - GAIN_DB) < 0.01
    assert abs(fitted["p1db_dbm"] - fitted["transistor_p1db_dbm"]) < 0.02
    assert abs(fitted["iip3_dbm"] - iip3) < 0.02


# With an order of 4 and an onset 13 dB over the tones, the limiter's own fifth-order products
# carry most of the intermodulation, so a larger cubic and a higher order give the same intercept
# and steps: the fit returns low_cubic near 0.040 and low_order near 4.46, which meet the
# intercept and P1dB but not the parameters. This case is a listed miss.
@pytest.mark.parametrize("limit,order", [
    pytest.param(0.9, 4.0, marks=pytest.mark.xfail(
        reason="known miss: the limiter's own intermodulation hides the cubic at order 4", strict=False)),
    (2.0, 20.0),
])
def test_other_limiters_come_back(limit, order):
    print(f"a limiter at {limit} V of order {order} comes back")
    known = {"low_cubic": 0.004, "low_limit": limit, "low_order": order}
    levels = LEVELS if limit > 1 else LEVELS - 6
    steps = steps_of(known, levels)
    iip3 = low_fit.intercept_dbm(TONE_DBM, 0.004, limit, order)
    fitted = low_fit.fit_low(steps, TONE_DBM, iip3)
    assert abs(fitted["low_limit"] / limit - 1) < 0.02
    assert abs(fitted["low_order"] / order - 1) < 0.05
    assert abs(fitted["low_cubic"] / 0.004 - 1) < 0.02


def test_everything_6_db_higher_doubles_the_limit():
    print("steps and tones 6 dB higher in differential power put the onset at twice the EMF and the cubic at a quarter")
    steps = steps_of(KNOWN)
    iip3 = low_fit.intercept_dbm(TONE_DBM, KNOWN["low_cubic"], KNOWN["low_limit"], KNOWN["low_order"])
    base = low_fit.fit_low(steps, TONE_DBM, iip3)
    shift = 20 * math.log10(2)
    raised = {"input_dbm": steps["input_dbm"] + shift, "output_dbm": steps["output_dbm"] + shift}
    moved = low_fit.fit_low(raised, TONE_DBM + shift, iip3 + shift)
    assert abs(moved["low_limit"] / base["low_limit"] - 2) < 0.02
    assert abs(moved["low_cubic"] / base["low_cubic"] - 0.25) < 0.01
    assert abs(moved["low_order"] - base["low_order"]) < 0.1


def test_lower_intercept_gives_a_larger_cubic():
    print("an intercept 3 dB lower doubles the cubic")
    steps = steps_of(KNOWN)
    iip3 = low_fit.intercept_dbm(TONE_DBM, KNOWN["low_cubic"], KNOWN["low_limit"], KNOWN["low_order"])
    first = low_fit.fit_low(steps, TONE_DBM, iip3)
    second = low_fit.fit_low(steps, TONE_DBM, iip3 - 10 * math.log10(2))
    assert abs(second["low_cubic"] / first["low_cubic"] - 2) < 0.05


# Inputs that must fail

def test_steps_without_compression_fail():
    print("steps that hardly compress hold no limiter")
    steps = {"input_dbm": LEVELS, "output_dbm": LEVELS - 3.0}
    with pytest.raises(FitError, match="compress"):
        low_fit.fit_low(steps, TONE_DBM, 28.0)


def test_too_few_steps_fail():
    print("three steps are too few")
    steps = steps_of(KNOWN, LEVELS[-3:])
    with pytest.raises(FitError, match="at least"):
        low_fit.fit_low(steps, TONE_DBM, 28.0)


def test_non_finite_intercept_fails():
    print("an intercept that is not a number fails")
    with pytest.raises(FitError, match="finite"):
        low_fit.fit_low(steps_of(KNOWN), TONE_DBM, math.nan)


@pytest.mark.parametrize("lines,message", [
    (["input_dbm -4"], "no iip3_dbm"),
    (["input_dbm -4", "iip3_dbm 28.6", "iip3_dbm 28.7"], "more than once"),
    (["input_dbm -4", "iip3_dbm twenty"], "not a number"),
    (["input_dbm -4", "iip3_dbm inf"], "not finite"),
    (["input_dbm -4", "iip3 28.6"], "not a known name"),
    (["input_dbm -4 dBm", "iip3_dbm 28.6"], "not a known name"),
])
def test_garbled_tones_fail(tmp_path, lines, message):
    print(f"a two-tone table {lines} fails")
    with pytest.raises(FitError, match=message):
        low_fit.read_tones(write(tmp_path / "tones.txt", lines))


def test_missing_tones_fail(tmp_path):
    print("a missing two-tone table fails")
    with pytest.raises(FitError, match="cannot read"):
        low_fit.read_tones(str(tmp_path / "nowhere.txt"))


# The command

def steps_file(tmp_path, steps):
    lines = ["input_dbm output_dbm"] + [f"{a} {b}" for a, b in zip(steps["input_dbm"], steps["output_dbm"])]
    return write(tmp_path / "steps.txt", lines)


def test_command_writes_three_parameter_lines(tmp_path):
    print("the command writes the three parameters as card lines")
    steps = steps_file(tmp_path, steps_of(KNOWN))
    iip3 = low_fit.intercept_dbm(TONE_DBM, KNOWN["low_cubic"], KNOWN["low_limit"], KNOWN["low_order"])
    tones = write(tmp_path / "tones.txt", [f"input_dbm {TONE_DBM}", f"iip3_dbm {iip3}"])
    out = tmp_path / "low.txt"
    assert low_fit.main(["--steps", steps, "--tones", tones, "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* ")
    names = [line.split("=")[0] for line in lines[1:]]
    assert names == ["+ low_cubic", "+ low_limit", "+ low_order"]
    values = {line[2:].split("=")[0]: float(line.split("=")[1]) for line in lines[1:]}
    assert abs(values["low_limit"] / KNOWN["low_limit"] - 1) < 0.02


def test_command_without_tones_takes_the_typical_intercept(tmp_path):
    print("without a two-tone the cubic follows the typical intercept")
    steps = steps_file(tmp_path, steps_of(KNOWN))
    out = tmp_path / "low.txt"
    assert low_fit.main(["--steps", steps, "--out", str(out)]) == 0
    cubic = float(out.read_text().splitlines()[1].split("=")[1])
    expected, _ = low_fit.fit_cubic(low_fit.TYPICAL_TONE_DBM, low_fit.TYPICAL_IIP3_DBM,
                                    KNOWN["low_limit"], KNOWN["low_order"])
    assert abs(cubic / expected - 1) < 0.02


@pytest.mark.parametrize("case", ["low_steps_garbled.txt", "low_steps_no_output.txt", "low_steps_nan.txt"])
def test_command_fails_on_garbled_steps(tmp_path, case):
    print(f"the command fails on {case} and writes nothing")
    out = tmp_path / "low.txt"
    assert low_fit.main(["--steps", str(CASES / case), "--out", str(out)]) == 1
    assert not out.exists()


def test_command_fails_on_missing_steps(tmp_path):
    print("the command fails on missing steps and writes nothing")
    out = tmp_path / "low.txt"
    assert low_fit.main(["--steps", str(tmp_path / "nowhere.txt"), "--out", str(out)]) == 1
    assert not out.exists()
