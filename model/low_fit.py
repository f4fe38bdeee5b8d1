# Low-gain nonlinearity fit

import argparse
import math
import sys

import numpy as np

import fit
from dlna_fit import half_emf_amplitude
from fit import FitError, say

# Typical two-tone of the transistors, for corners that run none
# The low-gain IIP3 at 7 GHz, 10 MHz spacing and -4 dBm a tone, 28.59 dBm on the lower side, from
# signoff sim of the model_low bench at tt on the extracted core. The steps cannot resolve the
# switches' weak cubic, whose share of the gain at +8 dBm is under 0.1 dB, so the other corners
# take it from here, each with its own limiter.
TYPICAL_TONE_DBM = -4.0
TYPICAL_IIP3_DBM = 28.59

# Samples a period of the fundamental, and the two-tone record with its tone and product bins
PERIOD_SAMPLES = 512
TWO_TONE_SAMPLES = 4096
TONE_BINS = (100, 102)
PRODUCT_BIN = 98

# Limiter search: onset span about the steps' EMF, order span, and its refinement
LIMIT_SPAN = (0.2, 5.0)
LIMIT_POINTS = 61
ORDERS = (4, 5, 6, 8, 10, 12, 16, 20, 24, 32, 40, 48, 64)
ORDER_SPAN = (4.0, 64.0)
REFINE_STEPS = 60

# Fewest steps, and the least compression across them, in dB
LEAST_STEPS = 4
LEAST_COMPRESSION_DB = 0.5

# Cubic search span about the pure cubic's value, in decades, and its bisection steps
CUBIC_DECADES = 2.0
CUBIC_STEPS = 80

# Rounds of the limiter and cubic fits in turn
ROUNDS = 4

PARAMETER_ORDER = ("low_cubic", "low_limit", "low_order")


def path_output(u, cubic, limit, order):
    """The low path's memoryless part, L(u - cubic u^3), as dlna_half.va writes it."""
    w = u - cubic * u ** 3
    return w / (1 + (np.abs(w) / limit) ** order) ** (1 / order)


def fundamental_gain_db(amplitudes, cubic, limit, order):
    """Gain in dB of the fundamental for sine EMF amplitudes in V."""
    phase = 2 * math.pi * np.arange(PERIOD_SAMPLES) / PERIOD_SAMPLES
    sine = np.sin(phase)
    u = np.asarray(amplitudes, dtype=float)[:, None] * sine[None, :]
    y = path_output(u, cubic, limit, order)
    fundamental = 2 * np.mean(y * sine[None, :], axis=1)
    return 20 * np.log10(fundamental / np.asarray(amplitudes, dtype=float))


def intercept_dbm(tone_dbm, cubic, limit, order):
    """Differential IIP3 in dBm of the memoryless path from two equal tones at tone_dbm each.

    Both tones and the lower product sit on whole bins of one record, so
    the transform reads them without leakage.
    """
    amplitude = float(half_emf_amplitude(tone_dbm))
    time = np.arange(TWO_TONE_SAMPLES) / TWO_TONE_SAMPLES
    u = amplitude * sum(np.cos(2 * math.pi * bin_ * time) for bin_ in TONE_BINS)
    spectrum = np.abs(np.fft.rfft(path_output(u, cubic, limit, order)))
    tone = spectrum[TONE_BINS[0]]
    product = spectrum[PRODUCT_BIN]
    if not product > 0:
        return math.inf
    return tone_dbm + 10 * math.log10(tone / product)


def fit_cubic(tone_dbm, iip3_dbm, limit, order):
    """low_cubic that gives the path the intercept iip3_dbm at tone_dbm, at or above 0.

    Returns the cubic and a note when the limiter alone already makes more
    intermodulation than asked, which leaves the cubic at 0.
    """
    start = 4 / (3 * float(half_emf_amplitude(iip3_dbm)) ** 2)
    low = math.log10(start) - CUBIC_DECADES
    high = math.log10(start) + CUBIC_DECADES
    if intercept_dbm(tone_dbm, 0.0, limit, order) <= iip3_dbm:
        return 0.0, "the limiter alone gives an intercept at or below the transistors', so low_cubic is 0"
    if intercept_dbm(tone_dbm, 10 ** low, limit, order) < iip3_dbm:
        raise FitError(f"even low_cubic={10 ** low:.3g}/V^2 gives an intercept below {iip3_dbm:.2f} dBm")
    if intercept_dbm(tone_dbm, 10 ** high, limit, order) > iip3_dbm:
        raise FitError(f"even low_cubic={10 ** high:.3g}/V^2 gives an intercept above {iip3_dbm:.2f} dBm")

    # Bisect on the logarithm, since the intercept falls as the cubic grows
    for _ in range(CUBIC_STEPS):
        middle = (low + high) / 2
        if intercept_dbm(tone_dbm, 10 ** middle, limit, order) > iip3_dbm:
            low = middle
        else:
            high = middle
    return 10 ** ((low + high) / 2), ""


def limiter_error(amplitudes, gains, cubic, limit, order):
    """Sum of squared gain errors in dB, with the best gain offset, and that offset."""
    model = fundamental_gain_db(amplitudes, cubic, limit, order)
    offset = float(np.mean(gains - model))
    return float(np.sum((model + offset - gains) ** 2)), offset


def fit_limiter(amplitudes, gains, cubic):
    """low_limit and low_order that fit the steps' gains, with the cubic held."""

    # Search a grid of onsets about the steps' EMF and of orders
    limits = np.geomspace(LIMIT_SPAN[0] * amplitudes[0], LIMIT_SPAN[1] * amplitudes[-1], LIMIT_POINTS)
    best = None
    for limit in limits:
        for order in ORDERS:
            error, _ = limiter_error(amplitudes, gains, cubic, limit, order)
            if best is None or error < best[0]:
                best = (error, math.log(limit), float(order))

    # Refine both by a pattern search that halves its steps
    error, log_limit, order = best
    steps = [math.log(limits[1] / limits[0]), 2.0]
    for _ in range(REFINE_STEPS):
        moved = False
        for axis in (0, 1):
            for sign in (-1, 1):
                trial = [log_limit, order]
                trial[axis] += sign * steps[axis]
                trial[1] = min(max(trial[1], ORDER_SPAN[0]), ORDER_SPAN[1])
                value, _ = limiter_error(amplitudes, gains, cubic, math.exp(trial[0]), trial[1])
                if value < error:
                    error, log_limit, order = value, trial[0], trial[1]
                    moved = True
        if not moved:
            steps = [step / 2 for step in steps]
    limit = math.exp(log_limit)
    return limit, order, error, limiter_error(amplitudes, gains, cubic, limit, order)[1]


def compression_point(inputs, gains):
    """Input 1 dB point against the lowest step, interpolated linearly, as the benches read it."""
    target = gains[0] - 1
    for index in range(1, len(inputs)):
        if gains[index] <= target:
            fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return float(inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1]))
    return math.nan


def fit_low(steps, tone_dbm, iip3_dbm):
    """low_cubic, low_limit and low_order from differential steps and a two-tone intercept."""
    inputs = np.asarray(steps["input_dbm"], dtype=float)
    gains = np.asarray(steps["output_dbm"], dtype=float) - inputs
    if len(inputs) < LEAST_STEPS:
        raise FitError(f"{len(inputs)} steps, at least {LEAST_STEPS} are needed")
    if gains[0] - np.min(gains) < LEAST_COMPRESSION_DB:
        raise FitError(f"the steps compress by {gains[0] - np.min(gains):.3f} dB, less than "
                       f"{LEAST_COMPRESSION_DB} dB, so they hold no limiter to fit")
    if not math.isfinite(tone_dbm) or not math.isfinite(iip3_dbm):
        raise FitError("the two-tone level and intercept must be finite")
    amplitudes = half_emf_amplitude(inputs)

    # Fit the cubic and the limiter in turn, starting from a limiter far above the steps
    limit, order = 1e3 * amplitudes[-1], 8.0
    note = ""
    for _ in range(ROUNDS):
        cubic, note = fit_cubic(tone_dbm, iip3_dbm, limit, order)
        limit, order, error, offset = fit_limiter(amplitudes, gains, cubic)
    cubic, note = fit_cubic(tone_dbm, iip3_dbm, limit, order)
    return {
        "low_cubic": cubic, "low_limit": limit, "low_order": order,
        "rms_db": math.sqrt(error / len(inputs)), "offset_db": offset, "note": note,
        "p1db_dbm": compression_point(inputs, fundamental_gain_db(amplitudes, cubic, limit, order)),
        "transistor_p1db_dbm": compression_point(inputs, gains),
        "iip3_dbm": intercept_dbm(tone_dbm, cubic, limit, order),
    }


def read_tones(path):
    """The two-tone table of the model_low bench: one name and value a line."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    known = ("input_dbm", "output1_dbm", "output2_dbm", "lower_dbm", "upper_dbm", "iip3_dbm")
    values = {}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 2 or words[0] not in known:
            raise FitError(f"{path} line {number} is not a known name and a value: {line.strip()!r}")
        if words[0] in values:
            raise FitError(f"{path} names {words[0]} more than once")
        try:
            value = float(words[1])
        except ValueError:
            raise FitError(f"{path} line {number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path} line {number}: {words[0]} is not finite")
        values[words[0]] = value
    for name in ("input_dbm", "iip3_dbm"):
        if name not in values:
            raise FitError(f"{path} has no {name}")
    return values


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("* coil-span low-gain nonlinearity, written by model/low_fit.py\n")
        for name in PARAMETER_ORDER:
            handle.write(f"+ {name}={parameters[name]:.8g}\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="Fit the low-gain path's nonlinearity of one half")
    parser.add_argument("--steps", required=True, help="table: input_dbm output_dbm, differential, low gain")
    parser.add_argument("--tones", help="two-tone table: input_dbm and iip3_dbm lines, differential")
    parser.add_argument("--out", required=True, help="parameter lines for a .model card")
    options = parser.parse_args(arguments)

    try:
        say(f"reading {options.steps}")
        steps = fit.read_table(options.steps, ["input_dbm", "output_dbm"])
        if options.tones:
            say(f"reading {options.tones}")
            tones = read_tones(options.tones)
            tone_dbm, iip3_dbm = tones["input_dbm"], tones["iip3_dbm"]
        else:
            tone_dbm, iip3_dbm = TYPICAL_TONE_DBM, TYPICAL_IIP3_DBM
            say(f"no two-tone here, so the cubic follows the typical IIP3 of {iip3_dbm:.2f} dBm at "
                f"{tone_dbm:.1f} dBm a tone")
        parameters = fit_low(steps, tone_dbm, iip3_dbm)
    except FitError as error:
        say(f"FAILED: {error}")
        return 1

    if parameters["note"]:
        say(parameters["note"])
    say("low_cubic {low_cubic:.4g}/V^2, low_limit {low_limit:.4g} V, low_order {low_order:.3f}, "
        "steps fitted within {rms_db:.3f} dB rms".format(**parameters))
    say("memoryless path: P1dB {p1db_dbm:.2f} dBm against the steps' {transistor_p1db_dbm:.2f} dBm, "
        "IIP3 {iip3_dbm:.2f} dBm".format(**parameters))
    write_parameters(options.out, parameters)
    say(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
