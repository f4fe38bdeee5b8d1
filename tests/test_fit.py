# Model fit tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

KNOWN = {
    "r_in": 38.0, "l_in": 0.0, "c_in": 2.5e-12,
    "r_out": 36.0, "l_out": 0.12e-9, "c_out": 1.9e-12,
    "gain": 5.8, "f_low": 1.8e9, "q_low": 0.95, "f_high": 14.0e9, "q_high": 0.85,
    "zero_a1": -1.1e-11, "zero_a2": 3.9e-23,
}


def frequencies():
    return np.logspace(math.log10(0.1e9), math.log10(40e9), 105)


def reflection(freqs, resistance, inductance, capacitance):
    z = fit.port_impedance(freqs, resistance, inductance, capacitance)
    return (z - 50) / (z + 50)


def sparameters(parameters):
    freqs = frequencies()
    return {
        "frequency": freqs,
        "s11": reflection(freqs, parameters["r_in"], parameters["l_in"], parameters["c_in"]),
        "s21": fit.model_s21(freqs, parameters),
        "s22": reflection(freqs, parameters["r_out"], parameters["l_out"], parameters["c_out"]),
    }


def write_sp(path, sp):
    with open(path, "w") as handle:
        handle.write("frequency s11_re s11_im s21_re s21_im s22_re s22_im\n")
        for index, freq in enumerate(sp["frequency"]):
            values = [freq]
            for name in ("s11", "s21", "s22"):
                values += [sp[name][index].real, sp[name][index].imag]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def cubic_steps(knee, inputs):
    """Fundamental of x - x^3/(3 knee^2) for an EMF of the available power, gain 1, in 50 ohm."""
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(inputs) / 10))
    output = amplitude * (1 - amplitude ** 2 / (4 * knee ** 2)) / 2
    return {"input_dbm": np.asarray(inputs, dtype=float),
            "output_dbm": 10 * np.log10(output ** 2 / (2 * 50) / 1e-3)}


def test_known_pole_pairs():
    print("fit: a known low and high pole pair with the coupling zeros")
    sp = sparameters(KNOWN)
    found = fit.fit_gain(sp)
    for name in ("gain", "f_low", "q_low", "f_high", "q_high", "zero_a1", "zero_a2"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-4), name


def test_pole_pairs_keep_sign_and_scale():
    print("fit: an inverting gain twice as large, pairs swapped in size")
    known = dict(KNOWN, gain=-11.6, f_low=1.2e9, q_low=0.6, f_high=20e9, q_high=1.3)
    found = fit.fit_gain(sparameters(known))
    for name in ("gain", "f_low", "q_low", "f_high", "q_high"):
        assert found[name] == pytest.approx(known[name], rel=1e-4), name


def test_known_ports():
    print("fit: series R-L-C ports, with and without each element")
    freqs = frequencies()
    for resistance, inductance, capacitance in ((38.0, 0.0, 2.5e-12), (36.0, 0.12e-9, 1.9e-12),
                                                (45.0, 0.3e-9, 0.0), (60.0, 0.0, 0.0)):
        z = fit.port_impedance(freqs, resistance, inductance, capacitance)
        found = fit.series_rlc(freqs, z)
        assert found[0] == pytest.approx(resistance, rel=1e-9)
        assert found[1] == pytest.approx(inductance, rel=1e-6, abs=1e-18)
        assert found[2] == pytest.approx(capacitance, rel=1e-6, abs=1e-18)


def test_known_noise():
    print("fit: white, rising and falling noise recovered")
    freqs = np.linspace(3.1e9, 10.6e9, 61)
    for white, rising, falling in ((6e-19, 0.0, 0.7), (4e-19, 3e-39, 0.0), (5e-19, 0.0, 0.0)):
        density = white + rising * freqs ** 2 + falling / freqs ** 2
        found = fit.fit_noise({"frequency": freqs, "inoise_spectrum": np.sqrt(density)})
        assert found["noise_white"] == pytest.approx(white, rel=1e-6, abs=1e-30)
        assert found["noise_f2"] == pytest.approx(rising, rel=1e-6, abs=1e-50)
        assert found["noise_f_2"] == pytest.approx(falling, rel=1e-6, abs=1e-12)


def test_cubic_knee_and_intercept():
    print("fit: a pure cubic's knee, its P1dB and IIP3 9.64 dB apart")
    knee = 0.1434
    found = fit.fit_cubic(cubic_steps(knee, np.arange(-34, -15, 2)))
    assert found["v_knee"] == pytest.approx(knee, rel=1e-6)

    # P1dB where A^2/(4 knee^2) = 1 - 10^(-1/20); IIP3 where A^2 = 4 knee^2, both in EMF
    p1db = 10 * math.log10(4 * knee ** 2 * (1 - 10 ** (-1 / 20)) / (8 * 50) / 1e-3)
    iip3 = 10 * math.log10(4 * knee ** 2 / (8 * 50) / 1e-3)
    assert iip3 - p1db == pytest.approx(9.64, abs=0.01)


def test_cubic_needs_compression():
    print("fit: steps that do not compress must fail")
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_cubic({"input_dbm": np.array([-30.0, -28.0, -26.0]),
                       "output_dbm": np.array([-14.0, -11.9, -9.8])})


def test_cubic_needs_three_steps():
    print("fit: fewer than three usable steps must fail")
    with pytest.raises(fit.FitError, match="fewer than 3"):
        fit.fit_cubic({"input_dbm": np.array([-30.0, -20.0, -10.0]),
                       "output_dbm": np.array([-14.0, -7.0, 0.0])})


def test_whole_fit_from_files(tmp_path):
    print("fit: the command writes the parameters that made its inputs")
    write_sp(tmp_path / "sp.txt", sparameters(KNOWN))
    freqs = np.linspace(3.1e9, 10.6e9, 61)
    with open(tmp_path / "noise.txt", "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        for freq in freqs:
            handle.write(f"{freq:.10e} {math.sqrt(6e-19):.10e}\n")
    steps = cubic_steps(0.1434, np.arange(-30, -13, 2))
    with open(tmp_path / "steps.txt", "w") as handle:
        handle.write("input_dbm output_dbm\n")
        for level, output in zip(steps["input_dbm"], steps["output_dbm"]):
            handle.write(f"{level} {output}\n")
    out = tmp_path / "parameters.txt"
    status = fit.main(["--sp", str(tmp_path / "sp.txt"), "--noise", str(tmp_path / "noise.txt"),
                       "--steps", str(tmp_path / "steps.txt"), "--out", str(out)])
    assert status == 0
    written = {}
    for line in out.read_text().splitlines()[1:]:
        name, value = line.lstrip("+ ").split("=")
        written[name] = float(value)
    assert list(written) == list(fit.PARAMETER_ORDER)
    for name in ("r_in", "c_in", "r_out", "l_out", "c_out", "gain", "f_low", "q_low", "f_high", "q_high"):
        assert written[name] == pytest.approx(KNOWN[name], rel=1e-4), name
    assert written["v_knee"] == pytest.approx(0.1434, rel=1e-4)
    assert written["noise_white"] == pytest.approx(6e-19, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("fit_missing.txt", "cannot read"),
    ("fit_garbled.txt", "is not numbers"),
    ("fit_nan.txt", "not finite"),
    ("fit_inf.txt", "not finite"),
    ("fit_short_row.txt", "fields"),
    ("fit_no_column.txt", "has no column"),
    ("fit_falling.txt", "does not rise"),
])
def test_bad_tables_fail(case, message):
    print(f"fit: {case} must fail")
    with pytest.raises(fit.FitError, match=message):
        fit.read_table(CASES / case, ["frequency", "inoise_spectrum"])


def test_bad_input_fails_the_command(tmp_path):
    print("fit: the command exits 1 on a garbled input and writes nothing")
    out = tmp_path / "parameters.txt"
    status = fit.main(["--sp", str(CASES / "fit_garbled.txt"), "--noise", str(CASES / "fit_garbled.txt"),
                       "--steps", str(CASES / "fit_garbled.txt"), "--out", str(out)])
    assert status == 1
    assert not out.exists()
