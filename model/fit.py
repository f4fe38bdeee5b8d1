# Model parameter fit

import argparse
import math
import sys

import numpy as np

SOURCE_OHM = 50.0
BAND = (3.1e9, 10.6e9)

# Gain fit span and weights
FIT_SPAN = (0.3e9, 40e9)
WEIGHT_SPAN = (2.5e9, 12e9)
WEIGHT_IN_BAND = 5.0
SCALE_RAD = 2 * math.pi * 10e9
ITERATIONS = 30

# Steps used for the cubic, down to this compression
CUBIC_DEPTH_DB = 1.5


class FitError(Exception):
    pass


def say(text):
    print(f"fit: {text}", file=sys.stderr)


def read_table(path, columns):
    """Read a wrdata table with a header line; every value must be finite."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise FitError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise FitError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise FitError(f"{path} line {number} has {len(words)} fields, the header {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path} line {number} is not numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise FitError(f"{path} has {len(rows)} rows, at least 3 are needed")
    data = np.array(rows)
    table = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(table[columns[0]]) <= 0):
        raise FitError(f"{path}: {columns[0]} does not rise")
    return table


def impedance(reflection):
    return SOURCE_OHM * (1 + reflection) / (1 - reflection)


def series_rlc(freqs, z):
    """Fit Z = R + j(wL - 1/(wC)) over the band, with L and 1/C at or above 0.

    R is the mean real part. A capacitance of 0 stands for no series
    capacitor, as lna.va reads it.
    """
    inside = (freqs >= BAND[0]) & (freqs <= BAND[1])
    if np.count_nonzero(inside) < 3:
        raise FitError("fewer than 3 points in the band for the port fit")
    resistance = float(np.mean(z[inside].real))
    if resistance <= 0:
        raise FitError(f"port resistance {resistance:.3g} ohm is not positive")

    # Scale both columns to the band centre so that the solve is well conditioned
    centre = 2 * math.pi * math.sqrt(BAND[0] * BAND[1])
    omega = 2 * math.pi * freqs[inside]
    basis = np.column_stack([omega / centre, -centre / omega])
    reactance = z[inside].imag

    # Try both elements, then each alone, and keep the best fit with no negative element
    best = (float(np.sum(reactance ** 2)), 0.0, 0.0)
    for columns in ((0, 1), (0,), (1,)):
        solution, *_ = np.linalg.lstsq(basis[:, columns], reactance, rcond=None)
        if np.any(solution < 0):
            continue
        error = float(np.sum((basis[:, columns] @ solution - reactance) ** 2))
        if error < best[0]:
            values = [0.0, 0.0]
            for column, value in zip(columns, solution):
                values[column] = float(value)
            best = (error, values[0], values[1])
    _, rising, falling = best
    inductance = rising / centre
    capacitance = 1 / (falling * centre) if falling > 0 else 0.0
    return resistance, inductance, capacitance


def port_impedance(freqs, resistance, inductance, capacitance):
    omega = 2 * math.pi * freqs
    reactance = omega * inductance
    if capacitance > 0:
        reactance = reactance - 1 / (omega * capacitance)
    return resistance + 1j * reactance


def fit_ports(sp):
    freqs = sp["frequency"]
    r_in, l_in, c_in = series_rlc(freqs, impedance(sp["s11"]))
    r_out, l_out, c_out = series_rlc(freqs, impedance(sp["s22"]))
    return {"r_in": r_in, "l_in": l_in, "c_in": c_in, "r_out": r_out, "l_out": l_out, "c_out": c_out}


def rational(freqs, target, weights):
    """Fit s^2 (c0 + c1 s + c2 s^2) / (1 + d1 s + ... + d4 s^4) by Sanathanan-Koerner iteration.

    s is scaled by SCALE_RAD. Returns the numerator and denominator
    coefficients, lowest power first, in the scaled variable.
    """
    s = 2j * math.pi * freqs / SCALE_RAD
    last = np.ones(len(s))
    for _ in range(ITERATIONS):
        columns = [s ** (2 + power) for power in range(3)] + [-target * s ** power for power in range(1, 5)]
        scale = weights / np.abs(last)
        matrix = np.array(columns).T * scale[:, None]
        right = target * scale
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([right.real, right.imag]), rcond=None)
        numerator = solution[:3]
        denominator = np.concatenate([[1.0], solution[3:]])
        last = np.polyval(denominator[::-1], s)
    return numerator, denominator


def refit_numerator(freqs, target, weights, denominator):
    s = 2j * math.pi * freqs / SCALE_RAD
    below = np.polyval(denominator[::-1], s)
    matrix = np.array([s ** (2 + power) / below for power in range(3)]).T * weights[:, None]
    right = target * weights
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([right.real, right.imag]), rcond=None)
    return solution


def pole_pair(first, second):
    """Frequency in Hz and Q of 1 + s/(Q w) + s^2/w^2 with the two roots in rad/s."""
    product = (first * second).real
    total = -(first + second).real
    if product <= 0 or total <= 0:
        raise FitError("a fitted pole pair is not stable")
    omega = math.sqrt(product)
    return omega / (2 * math.pi), omega / total


def fit_gain(sp, span=FIT_SPAN):
    freqs = sp["frequency"]
    inside = (freqs >= span[0]) & (freqs <= span[1])
    if np.count_nonzero(inside) < 12:
        raise FitError(f"fewer than 12 points from {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz for the gain fit")
    freqs = freqs[inside]
    target = sp["s21"][inside]
    weights = np.where((freqs >= WEIGHT_SPAN[0]) & (freqs <= WEIGHT_SPAN[1]), WEIGHT_IN_BAND, 1.0)

    # Fit, then reflect any right-half-plane pole and fit the numerator again
    numerator, denominator = rational(freqs, target, weights)
    poles = np.roots(denominator[::-1])
    if np.any(poles.real > 0):
        say("reflected a right-half-plane pole into the left half")
        poles = -np.abs(poles.real) + 1j * poles.imag
        denominator = np.real(np.poly(poles))[::-1]
        denominator = denominator / denominator[0]
        numerator = refit_numerator(freqs, target, weights, denominator)

    # Split the poles into the low and high pairs, smallest magnitude first
    poles = sorted(poles * SCALE_RAD, key=abs)
    f_low, q_low = pole_pair(poles[0], poles[1])
    f_high, q_high = pole_pair(poles[2], poles[3])

    # Refer the numerator to the low pair's s^2/w^2
    omega_scale = SCALE_RAD
    omega_low = 2 * math.pi * f_low
    c0, c1, c2 = numerator
    if c0 == 0:
        raise FitError("the fitted midband numerator is zero")
    gain = c0 * omega_low ** 2 / omega_scale ** 2
    return {
        "gain": float(gain),
        "f_low": f_low, "q_low": q_low,
        "f_high": f_high, "q_high": q_high,
        "zero_a1": float(c1 / c0 / omega_scale),
        "zero_a2": float(c2 / c0 / omega_scale ** 2),
    }


def model_s21(freqs, parameters):
    """S21 as lna.va writes it."""
    s = 2j * math.pi * freqs
    low = 2 * math.pi * parameters["f_low"]
    high = 2 * math.pi * parameters["f_high"]
    low_section = (s / low) ** 2 / (1 + s / (parameters["q_low"] * low) + (s / low) ** 2)
    high_section = (1 + parameters["zero_a1"] * s + parameters["zero_a2"] * s ** 2) \
        / (1 + s / (parameters["q_high"] * high) + (s / high) ** 2)
    return parameters["gain"] * low_section * high_section


def fit_noise(noise):
    """Fit the noise density of the source EMF as white, rising and falling parts, each at or above 0.

    The model adds it to the incident wave, which is the EMF, so it is the
    square of ngspice's inoise_spectrum referred to the port source. The
    rising part goes as f squared and the falling part as 1/f squared.
    """
    freqs = noise["frequency"]
    density = noise["inoise_spectrum"] ** 2
    centre = math.sqrt(BAND[0] * BAND[1])
    basis = np.column_stack([np.ones_like(freqs), (freqs / centre) ** 2, (centre / freqs) ** 2])

    # Try every set of parts and keep the best fit with no negative part
    best = None
    for columns in ((0, 1, 2), (0, 1), (0, 2), (1, 2), (0,), (1,), (2,)):
        solution, *_ = np.linalg.lstsq(basis[:, columns], density, rcond=None)
        if np.any(solution < 0):
            continue
        error = float(np.sum((basis[:, columns] @ solution - density) ** 2))
        if best is None or error < best[0]:
            values = [0.0, 0.0, 0.0]
            for column, value in zip(columns, solution):
                values[column] = float(value)
            best = (error, values)
    if best is None:
        raise FitError("no noise fit with parts at or above 0")
    white, rising, falling = best[1]
    return {"noise_white": white, "noise_f2": rising / centre ** 2, "noise_f_2": falling * centre ** 2}


def fit_cubic(steps):
    """Fit the knee of x - x^3/(3 v_knee^2) to the stepped compression.

    steps holds input_dbm (available power from 50 ohm) and output_dbm. The
    fundamental of the cubic is A (1 - A^2 / (4 v_knee^2)) for an EMF
    amplitude A, so the linear gain falls along a straight line in A^2.
    """
    inputs = np.asarray(steps["input_dbm"], dtype=float)
    outputs = np.asarray(steps["output_dbm"], dtype=float)
    gains = outputs - inputs
    used = gains >= gains[0] - CUBIC_DEPTH_DB
    if np.count_nonzero(used) < 3:
        raise FitError(f"fewer than 3 steps within {CUBIC_DEPTH_DB} dB of the first gain")
    amplitude = np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (inputs[used] / 10))
    linear = 10 ** (gains[used] / 20)
    slope, intercept = np.polyfit(amplitude ** 2, linear, 1)
    if slope >= 0:
        raise FitError("the gain does not fall with level, so there is no cubic to fit")
    return {"v_knee": float(math.sqrt(intercept / (-4 * slope)))}


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("* coil-span model parameters, written by model/fit.py\n")
        for name in PARAMETER_ORDER:
            handle.write(f"+ {name}={parameters[name]:.8g}\n")


PARAMETER_ORDER = ("r_in", "l_in", "c_in", "r_out", "l_out", "c_out", "gain", "f_low", "q_low",
                   "f_high", "q_high", "zero_a1", "zero_a2", "v_knee", "noise_white", "noise_f2", "noise_f_2")


def main(arguments):
    parser = argparse.ArgumentParser(description="Fit the coil-span model from transistor runs")
    parser.add_argument("--sp", required=True, help="wrdata table: frequency and real, imaginary S11 S21 S22")
    parser.add_argument("--noise", required=True, help="wrdata table: frequency inoise_spectrum")
    parser.add_argument("--steps", required=True, help="table: input_dbm output_dbm of a stepped tone")
    parser.add_argument("--out", required=True, help="parameter lines for a .model card")
    options = parser.parse_args(arguments)

    try:
        say(f"reading {options.sp}")
        table = read_table(options.sp, ["frequency", "s11_re", "s11_im", "s21_re", "s21_im",
                                        "s22_re", "s22_im"])
        sp = {"frequency": table["frequency"]}
        for name in ("s11", "s21", "s22"):
            sp[name] = table[f"{name}_re"] + 1j * table[f"{name}_im"]
        say(f"reading {options.noise}")
        noise = read_table(options.noise, ["frequency", "inoise_spectrum"])
        say(f"reading {options.steps}")
        steps = read_table(options.steps, ["input_dbm", "output_dbm"])

        parameters = fit_ports(sp)
        say("ports: in {r_in:.2f} ohm {l_in:.3g} H {c_in:.3g} F, out {r_out:.2f} ohm {l_out:.3g} H {c_out:.3g} F"
            .format(**parameters))
        parameters.update(fit_gain(sp))
        say("gain {gain:.4g}, low pair {f_low:.4g} Hz Q {q_low:.3f}, high pair {f_high:.4g} Hz Q {q_high:.3f}"
            .format(**parameters))
        parameters.update(fit_noise(noise))
        parameters.update(fit_cubic(steps))
        say("noise {noise_white:.4g} V2/Hz + {noise_f2:.4g} f2 + {noise_f_2:.4g} / f2, knee {v_knee:.4g} V"
            .format(**parameters))
    except FitError as error:
        say(f"FAILED: {error}")
        return 1

    # Report the fit over the band
    freqs = sp["frequency"]
    inside = (freqs >= BAND[0]) & (freqs <= BAND[1])
    error = 20 * np.log10(np.abs(model_s21(freqs[inside], parameters) / sp["s21"][inside]))
    say(f"S21 fit error in the band: largest {np.max(np.abs(error)):.3f} dB")
    write_parameters(options.out, parameters)
    say(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
