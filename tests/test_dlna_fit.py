# Differential model fit tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import dlna_fit  # noqa: E402
import fit  # noqa: E402

BOLTZMANN = 1.380649e-23

HALF = {
    "r_in": 41.0, "l_in": 0.0, "c_in": 2.2e-12,
    "r_out": 47.0, "l_out": 0.35e-9, "c_out": 1.6e-12,
    "gain": 6.4, "f_low": 1.6e9, "q_low": 0.9, "f_high": 15.0e9, "q_high": 0.8,
    "zero_a1": -1.0e-11, "zero_a2": 3.5e-23,
}


def frequencies():
    return np.logspace(math.log10(0.1e9), math.log10(40e9), 105)


def reflection(freqs, resistance, inductance, capacitance):
    z = fit.port_impedance(freqs, resistance, inductance, capacitance)
    return (z - 50) / (z + 50)


def half_sparameters(parameters, freqs):
    return {
        "s11": reflection(freqs, parameters["r_in"], parameters["l_in"], parameters["c_in"]),
        "s21": fit.model_s21(freqs, parameters),
        "s22": reflection(freqs, parameters["r_out"], parameters["l_out"], parameters["c_out"]),
    }


def fourport(half_p, half_n, freqs):
    """Four-port of two uncoupled halves, ports rfinp, rfinn, rfoutp, rfoutn."""
    result = {"frequency": freqs}
    zero = np.zeros(len(freqs), dtype=complex)
    for i in range(1, 5):
        for j in range(1, 5):
            result[f"s{i}{j}"] = zero
    result["s11"], result["s31"], result["s33"] = half_p["s11"], half_p["s21"], half_p["s22"]
    result["s22"], result["s42"], result["s44"] = half_n["s11"], half_n["s21"], half_n["s22"]
    return result


def write_fourport(path, table):
    names = ["frequency"] + [f"s{i}{j}_{part}" for i in range(1, 5) for j in range(1, 5) for part in ("re", "im")]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, freq in enumerate(table["frequency"]):
            values = [freq]
            for i in range(1, 5):
                for j in range(1, 5):
                    value = table[f"s{i}{j}"][index]
                    values += [value.real, value.imag]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def write_noise(path, density):
    with open(path, "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        for freq in np.linspace(3.1e9, 10.6e9, 61):
            handle.write(f"{freq:.10e} {math.sqrt(density):.10e}\n")


def differential_steps(knee, gain, inputs):
    """A half's cubic driven by a differential source, read as differential powers in 100 ohm."""
    inputs = np.asarray(inputs, dtype=float)
    emf = np.sqrt(8 * 100 * 1e-3 * 10 ** (inputs / 10)) / 2
    half_output = gain * emf * (1 - emf ** 2 / (4 * knee ** 2)) / 2
    differential = 2 * half_output
    return {"input_dbm": inputs, "output_dbm": 10 * np.log10(differential ** 2 / (2 * 100) / 1e-3)}


def test_half_emf_known_values():
    print("dlna_fit: 0 dBm differential gives each half 0.4472 V peak, -20 dBm 0.04472 V")
    assert dlna_fit.half_emf_amplitude(0.0) == pytest.approx(math.sqrt(0.2), rel=1e-12)
    found = dlna_fit.half_emf_amplitude(np.array([-20.0, 0.0, 10.0]))
    assert found == pytest.approx([math.sqrt(0.002), math.sqrt(0.2), math.sqrt(2.0)], rel=1e-12)
    assert dlna_fit.differential_dbm(found) == pytest.approx([-20.0, 0.0, 10.0], abs=1e-12)


def test_half_emf_is_half_the_differential_emf():
    print("dlna_fit: a half's EMF is half the 100 ohm source's, not the 50 ohm one's or the whole")
    emf = dlna_fit.half_emf_amplitude(-12.0)
    whole = math.sqrt(8 * 100 * 1e-3 * 10 ** (-1.2))
    single = math.sqrt(8 * 50 * 1e-3 * 10 ** (-1.2))
    assert emf == pytest.approx(whole / 2, rel=1e-12)
    assert abs(emf / single - 1) > 0.2
    assert abs(emf * 2 / whole - 1) < 1e-12


def test_half_noise_keeps_the_noise_figure():
    print("dlna_fit: a differential 3.0 dB noise figure at 100 ohm is 3.0 dB for each half at 50 ohm")
    source = 4 * BOLTZMANN * 290 * 100
    differential = (10 ** 0.3 - 1) * source
    half = float(dlna_fit.half_noise_density(differential))
    assert half == pytest.approx(differential / 2, rel=1e-12)
    assert 10 * math.log10(1 + half / (4 * BOLTZMANN * 290 * 50)) == pytest.approx(3.0, abs=1e-9)
    noise = {"frequency": np.linspace(3.1e9, 10.6e9, 61), "inoise_spectrum": np.full(61, math.sqrt(differential))}
    found = fit.fit_noise(dlna_fit.half_noise(noise))
    assert found["noise_white"] == pytest.approx(differential / 2, rel=1e-9)


def test_equal_halves_give_the_half():
    print("dlna_fit: two equal halves refer back to that half exactly")
    freqs = frequencies()
    half = half_sparameters(HALF, freqs)
    referred = dlna_fit.half_sparameters(fourport(half, half, freqs))
    for name in ("s11", "s21", "s22"):
        assert np.allclose(referred[name], half[name], rtol=1e-12, atol=1e-15), name


@pytest.mark.parametrize("order", ["p stronger", "n stronger"])
def test_unequal_halves_average(order):
    print(f"dlna_fit: unequal halves, {order}, refer to their mean in either order")
    freqs = frequencies()
    strong = half_sparameters(dict(HALF, gain=8.0, r_in=35.0), freqs)
    weak = half_sparameters(dict(HALF, gain=4.0, r_in=55.0), freqs)
    halves = (strong, weak) if order == "p stronger" else (weak, strong)
    referred = dlna_fit.half_sparameters(fourport(*halves, freqs))
    for name in ("s11", "s21", "s22"):
        assert np.allclose(referred[name], (strong[name] + weak[name]) / 2, rtol=1e-12, atol=1e-15), name
    assert np.allclose(referred["s21"], fit.model_s21(freqs, dict(HALF, gain=6.0)), rtol=1e-12)


def test_knee_from_differential_steps():
    print("dlna_fit: a half's knee from differential steps, not sqrt(2) or 2 off")
    knee = 0.1312
    steps = differential_steps(knee, 6.0, [-26, -16, -14, -12])
    found = dlna_fit.fit_half_cubic(steps)["v_knee"]
    assert found == pytest.approx(knee, rel=1e-6)

    # The single-ended fit on differential dBm reads the knee sqrt(2) high
    single = fit.fit_cubic(steps)["v_knee"]
    assert single == pytest.approx(knee * math.sqrt(2), rel=1e-6)


def test_p1db_estimate_is_one_db_down():
    print("dlna_fit: the estimate is where the differential steps are 1 dB compressed")
    knee = 0.1312
    estimate = dlna_fit.p1db_estimate(knee)
    steps = differential_steps(knee, 6.0, [-80.0, estimate])
    gains = steps["output_dbm"] - steps["input_dbm"]
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("mode, prefix", [("high", ""), ("low", "low_")])
def test_small_signal_round_trip(mode, prefix):
    print(f"dlna_fit: the {mode}-gain path's ports, gain and noise from a four-port")
    freqs = frequencies()
    known = HALF if mode == "high" else dict(HALF, gain=0.55, f_low=0.8e9, q_low=0.6, f_high=24e9, q_high=0.7,
                                             zero_a1=3e-12, zero_a2=0.0, r_in=44.0, r_out=52.0)
    half = half_sparameters(known, freqs)
    noise = {"frequency": np.linspace(3.1e9, 10.6e9, 61), "inoise_spectrum": np.full(61, math.sqrt(8e-19))}
    parameters, _, _ = dlna_fit.fit_small_signal(fourport(half, half, freqs), noise, mode)
    for name in ("r_in", "c_in", "r_out", "l_out", "c_out", "gain", "f_low", "q_low", "f_high", "q_high"):
        assert parameters[prefix + name] == pytest.approx(known[name], rel=1e-4), name
    assert parameters[prefix + "noise_white"] == pytest.approx(4e-19, rel=1e-6)
    assert all(name.startswith(prefix) for name in parameters)


def test_wake_known():
    print("dlna_fit: a wake of exp(-18 exp(-t / 11 ns)) after the edge gives 11 ns and 18")
    times = np.linspace(0, 1500e-9, 15001)
    driver = np.where((times > 500e-9) & (times < 1000e-9), 1.2, 0.0)
    after = np.clip(times - 1000e-9, 0, None)
    gain = np.where(times > 1000e-9, np.exp(-18 * np.exp(-after / 11e-9)), 1.0)
    table = {"time": times, "v_driver": driver}
    for stage in dlna_fit.STAGES:
        table[stage] = 5e-3 * np.sqrt(gain)
    found = dlna_fit.fit_wake(table)
    assert found["tau_bias"] == pytest.approx(11e-9, rel=2e-3)
    assert found["wake_steepness"] == pytest.approx(18, rel=1e-2)


def test_wake_needs_edges():
    print("dlna_fit: a driver that never moves must fail")
    times = np.linspace(0, 1500e-9, 101)
    table = {"time": times, "v_driver": np.zeros(101)}
    for stage in dlna_fit.STAGES:
        table[stage] = np.full(101, 1e-3)
    with pytest.raises(fit.FitError, match="never moves"):
        dlna_fit.fit_wake(table)


def test_narrow_fourport_fails():
    print("dlna_fit: a four-port from 3.1 to 10.6 GHz only must fail")
    freqs = np.linspace(3.1e9, 10.6e9, 61)
    half = half_sparameters(HALF, freqs)
    noise = {"frequency": freqs, "inoise_spectrum": np.full(61, 1e-9)}
    with pytest.raises(fit.FitError, match="not over"):
        dlna_fit.fit_small_signal(fourport(half, half, freqs), noise, "high")


def test_whole_fit_from_files(tmp_path):
    print("dlna_fit: the command writes the half that made its differential inputs")
    freqs = frequencies()
    half = half_sparameters(HALF, freqs)
    write_fourport(tmp_path / "sp.txt", fourport(half, half, freqs))
    write_noise(tmp_path / "noise.txt", 8e-19)
    steps = differential_steps(0.1312, 6.0, [-26, -16, -14, -12])
    with open(tmp_path / "steps.txt", "w") as handle:
        handle.write("input_dbm output_dbm\n")
        for level, output in zip(steps["input_dbm"], steps["output_dbm"]):
            handle.write(f"{level} {output}\n")
    out = tmp_path / "parameters.txt"
    estimate = tmp_path / "estimate.txt"
    status = dlna_fit.main(["--mode", "high", "--sp", str(tmp_path / "sp.txt"), "--noise", str(tmp_path / "noise.txt"),
                            "--steps", str(tmp_path / "steps.txt"), "--estimate", str(estimate), "--out", str(out)])
    assert status == 0
    written = {}
    for line in out.read_text().splitlines()[1:]:
        name, value = line.lstrip("+ ").split("=")
        written[name] = float(value)
    assert written["gain"] == pytest.approx(6.4, rel=1e-4)
    assert written["v_knee"] == pytest.approx(0.1312, rel=1e-4)
    assert written["noise_white"] == pytest.approx(4e-19, rel=1e-4)
    assert float(estimate.read_text().split()[1]) == pytest.approx(dlna_fit.p1db_estimate(0.1312), abs=1e-3)


@pytest.mark.parametrize("case", ["dlna_fit_missing.txt", "dlna_fit_garbled.txt", "dlna_fit_no_column.txt"])
def test_bad_fourport_fails_the_command(tmp_path, case):
    print(f"dlna_fit: the command exits 1 on {case} and writes nothing")
    write_noise(tmp_path / "noise.txt", 8e-19)
    out = tmp_path / "parameters.txt"
    status = dlna_fit.main(["--mode", "low", "--sp", str(CASES / case), "--noise", str(tmp_path / "noise.txt"),
                            "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_low_mode_refuses_steps(tmp_path):
    print("dlna_fit: low gain takes no stepped tone here, its nonlinearity is fitted elsewhere")
    freqs = frequencies()
    half = half_sparameters(HALF, freqs)
    write_fourport(tmp_path / "sp.txt", fourport(half, half, freqs))
    write_noise(tmp_path / "noise.txt", 8e-19)
    out = tmp_path / "parameters.txt"
    status = dlna_fit.main(["--mode", "low", "--sp", str(tmp_path / "sp.txt"), "--noise", str(tmp_path / "noise.txt"),
                            "--steps", str(tmp_path / "noise.txt"), "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_knee_of_an_early_compression():
    print("dlna_fit: the bench's steps still fit a half that compresses 2.5 dB before the typical -12 dBm")
    knee = float(dlna_fit.half_emf_amplitude(-14.5)) / math.sqrt(4 * (1 - 10 ** (-1 / 20)))
    assert dlna_fit.p1db_estimate(knee) == pytest.approx(-14.5, abs=1e-9)
    steps = differential_steps(knee, 6.0, [-24, -14, -12, -10])
    assert dlna_fit.fit_half_cubic(steps)["v_knee"] == pytest.approx(knee, rel=1e-6)


def test_gain_fit_narrows_its_span():
    print("dlna_fit: a resonance near 35 GHz moves the gain fit to a narrower span")
    freqs = frequencies()
    known = dict(HALF, gain=0.55, f_low=0.3e9, q_low=0.9, f_high=13e9, q_high=0.85, zero_a1=-7e-12, zero_a2=1.5e-23)
    resonance = 1 / (1 + 1j * 8 * (freqs / 35e9 - 35e9 / freqs))
    sp = {"frequency": freqs, "s21": half_sparameters(known, freqs)["s21"] * (1 + 2 * resonance)}
    assert dlna_fit.band_error_db(sp, fit.fit_gain(sp, dlna_fit.FIT_SPAN)) > 10
    narrowed = dlna_fit.fit_band_gain(sp)
    assert dlna_fit.band_error_db(sp, narrowed) < 0.1
    assert narrowed["gain"] == pytest.approx(known["gain"], rel=0.05)


def test_gain_fit_fails_off_the_band():
    print("dlna_fit: a gain that no two pole pairs follow fails the fit")
    freqs = frequencies()
    rising = np.exp(1j * freqs / 0.3e9) * (1 + 0.8 * np.sin(freqs / 0.2e9))
    with pytest.raises(fit.FitError, match="no gain fit holds the band"):
        dlna_fit.fit_band_gain({"frequency": freqs, "s21": rising})
