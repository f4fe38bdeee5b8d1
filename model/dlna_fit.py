# Differential model parameter fit

import argparse
import math
import sys

import numpy as np

import fit
from fit import FitError, say

DIFFERENTIAL_OHM = 100.0
HALF_OHM = 50.0

# Gain fit spans of both modes, widest first
# Two pole pairs cannot always follow the low-gain path up to 40 GHz: at ff_cold the widest fit put a
# pole in the right half plane and, reflected, missed Sdd21 by 14.6 dB in the band. The fit takes the
# first span whose largest error in the band stays within BAND_ERROR_DB.
FIT_SPAN = (0.1e9, 40e9)
FALLBACK_SPANS = ((0.1e9, 30e9), (0.1e9, 20e9))
BAND_ERROR_DB = 1.0

# Ports of the four-port, in the order of its table
PORTS = ("inp", "inn", "outp", "outn")

# Steps used for the cubic, down to this compression
# The bench steps 3 to 4 times around the compression point, so the cubic reads a little deeper
# than the single-ended fit, which keeps three steps at a corner that compresses 2 dB early.
CUBIC_DEPTH_DB = 2.5

# Wake fit: the part of the rise used, as the stages' current product over its final value
WAKE_SPAN = (0.02, 0.8)
WAKE_POINTS = 5

# Window at the end of the high-gain phase that gives the final currents, in s
FINAL_WINDOW_S = 50e-9

# Stage current columns of the mode transient
STAGES = ("i_q1p", "i_q1n", "i_q2p", "i_q2n")

SMALL_ORDER = ("r_in", "l_in", "c_in", "r_out", "l_out", "c_out", "gain", "f_low", "q_low",
               "f_high", "q_high", "zero_a1", "zero_a2", "noise_white", "noise_f2", "noise_f_2")


# Referral of differential figures to one half
#
# A differential source of available power P behind 100 ohm has an EMF of
# sqrt(8 x 100 ohm x P) at its peak, split equally between the halves, so
# each half sees half of it behind its 50 ohm, which is half the power.
# The halves' noise is uncorrelated, so each carries half the differential
# input-referred noise density. Each half's port sees 50 ohm of the 100 ohm
# differential reference, so Sdd11, Sdd21 and Sdd22 are the half's S11,
# S21 and S22.

def half_emf_amplitude(differential_dbm):
    """Peak EMF of one half in V for a differential available power in dBm."""
    power = 1e-3 * 10 ** (np.asarray(differential_dbm, dtype=float) / 10)
    return np.sqrt(8 * DIFFERENTIAL_OHM * power) / 2


def differential_dbm(half_emf):
    """Differential available power in dBm that gives one half a peak EMF in V."""
    amplitude = np.asarray(half_emf, dtype=float)
    return 10 * np.log10((2 * amplitude) ** 2 / (8 * DIFFERENTIAL_OHM) / 1e-3)


def half_dbm(differential_dbm):
    """Power of one half in dBm, available or delivered, for a differential power in dBm."""
    return np.asarray(differential_dbm, dtype=float) - 10 * math.log10(2)


def half_noise_density(differential_density):
    """Input-referred EMF noise density of one half for the differential density, both in V^2/Hz."""
    return np.asarray(differential_density, dtype=float) / 2


def mixed_mode(fourport):
    """Sdd11, Sdd21 and Sdd22 of a four-port given as s11 to s44, ports in PORTS order."""
    def differential(out_p, out_n, in_p, in_n):
        return (fourport[f"s{out_p}{in_p}"] - fourport[f"s{out_p}{in_n}"]
                - fourport[f"s{out_n}{in_p}"] + fourport[f"s{out_n}{in_n}"]) / 2
    return {
        "frequency": fourport["frequency"],
        "sdd11": differential(1, 2, 1, 2),
        "sdd21": differential(3, 4, 1, 2),
        "sdd22": differential(3, 4, 3, 4),
    }


def half_sparameters(fourport):
    """S11, S21 and S22 of one half at 50 ohm from the four-port."""
    mixed = mixed_mode(fourport)
    return {"frequency": mixed["frequency"], "s11": mixed["sdd11"], "s21": mixed["sdd21"],
            "s22": mixed["sdd22"]}


def half_noise(noise):
    """The .noise table of the differential input referred to one half's EMF."""
    density = half_noise_density(np.asarray(noise["inoise_spectrum"], dtype=float) ** 2)
    return {"frequency": noise["frequency"], "inoise_spectrum": np.sqrt(density)}


def half_steps(steps):
    """A stepped tone in differential dBm, input available and output delivered, as one half's."""
    return {"input_dbm": half_dbm(steps["input_dbm"]), "output_dbm": half_dbm(steps["output_dbm"])}


# Reading

def read_fourport(path):
    columns = ["frequency"] + [f"s{i}{j}_{part}" for i in range(1, 5) for j in range(1, 5)
                               for part in ("re", "im")]
    table = fit.read_table(path, columns)
    fourport = {"frequency": table["frequency"]}
    for i in range(1, 5):
        for j in range(1, 5):
            fourport[f"s{i}{j}"] = table[f"s{i}{j}_re"] + 1j * table[f"s{i}{j}_im"]
    return fourport


# Fits

def fit_small_signal(fourport, noise, mode):
    """Ports, gain and noise of one mode's path of a half, named as dlna_half takes them."""
    if mode not in ("high", "low"):
        raise FitError(f"mode {mode!r} is neither high nor low")
    sp = half_sparameters(fourport)
    freqs = sp["frequency"]
    if freqs[0] > FIT_SPAN[0] * 1.01 or freqs[-1] < FIT_SPAN[1] * 0.99:
        raise FitError(f"the four-port runs from {freqs[0]:.4g} to {freqs[-1]:.4g} Hz, "
                       f"not over {FIT_SPAN[0]:.4g} to {FIT_SPAN[1]:.4g} Hz")
    parameters = fit.fit_ports(sp)
    parameters.update(fit_band_gain(sp))
    parameters.update(fit.fit_noise(half_noise(noise)))
    prefix = "" if mode == "high" else "low_"
    return {prefix + name: parameters[name] for name in SMALL_ORDER}, sp, parameters


def band_error_db(sp, parameters):
    """Largest error of the fitted S21 in the band, in dB."""
    freqs = sp["frequency"]
    inside = (freqs >= fit.BAND[0]) & (freqs <= fit.BAND[1])
    return float(np.max(np.abs(20 * np.log10(np.abs(fit.model_s21(freqs[inside], parameters)
                                                     / sp["s21"][inside])))))


def fit_band_gain(sp):
    """Poles and zeros over the widest span that holds the band within BAND_ERROR_DB."""
    misses = []
    for span in (FIT_SPAN, *FALLBACK_SPANS):
        try:
            parameters = fit.fit_gain(sp, span)
        except FitError as error:
            misses.append(f"{span[1] / 1e9:g} GHz: {error}")
            continue
        error = band_error_db(sp, parameters)
        if error <= BAND_ERROR_DB:
            if misses:
                say(f"the gain fit holds the band to {error:.3f} dB over 0.1 to {span[1] / 1e9:g} GHz")
            return parameters
        misses.append(f"{span[1] / 1e9:g} GHz: {error:.3f} dB in the band")
        say(f"the gain fit up to {span[1] / 1e9:g} GHz misses the band by {error:.3f} dB, trying a narrower span")
    raise FitError("no gain fit holds the band within "
                   f"{BAND_ERROR_DB} dB ({'; '.join(misses)})")


def fit_half_cubic(steps):
    """v_knee of a half from a differential stepped tone."""
    return fit.fit_cubic(half_steps(steps), CUBIC_DEPTH_DB)


def fit_wake(table):
    """tau_bias and wake_steepness from a tone-free mode transient.

    table holds time, v_driver and the stage currents. After the lowgain
    driver falls, the product of Q1's and Q2's currents, each over its
    final value, stands for the amplifier's gain. The model's gain is
    exp(-k exp(-t / tau)) from the edge, so ln(-ln r) falls on a line of
    slope -1/tau through ln k at the edge.
    """
    times = np.asarray(table["time"], dtype=float)
    driver = np.asarray(table["v_driver"], dtype=float)
    middle = (driver.min() + driver.max()) / 2
    if driver.max() - driver.min() <= 0:
        raise FitError("the lowgain driver never moves")
    above = driver >= middle
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises) != 1 or rises[0] > falls[0]:
        raise FitError("the lowgain driver must rise once and then fall once")
    index = falls[0]
    edge = times[index] + (times[index + 1] - times[index]) * (middle - driver[index]) \
        / (driver[index + 1] - driver[index])

    # Normalise each stage to its final value
    final = times >= times[-1] - FINAL_WINDOW_S
    if times[-1] - edge < 2 * FINAL_WINDOW_S:
        raise FitError("the high-gain phase after the edge is too short for its final values")
    ratio = np.ones_like(times)
    for stage in STAGES:
        current = np.asarray(table[stage], dtype=float)
        level = float(np.mean(current[final]))
        if not level > 0:
            raise FitError(f"{stage} ends the high-gain phase at {level:.4g} A, not on")
        ratio = ratio * np.clip(current / level, 1e-30, None)
    ratio = np.sqrt(ratio)

    # Fit the rise after the edge
    used = (times > edge) & (ratio > WAKE_SPAN[0]) & (ratio < WAKE_SPAN[1])
    if np.count_nonzero(used) < WAKE_POINTS:
        raise FitError(f"fewer than {WAKE_POINTS} samples of the wake between "
                       f"{WAKE_SPAN[0]} and {WAKE_SPAN[1]} of the final gain")
    slope, intercept = np.polyfit(times[used] - edge, np.log(-np.log(ratio[used])), 1)
    if slope >= 0:
        raise FitError("the amplifier does not wake after the edge to high gain")
    return {"tau_bias": float(-1 / slope), "wake_steepness": float(math.exp(intercept))}


def p1db_estimate(v_knee):
    """Differential input P1dB in dBm of the half's cubic with its knee in V.

    The cubic's fundamental gain is 1 dB down where the EMF amplitude is
    v_knee sqrt(4 (1 - 10^(-1/20))).
    """
    return float(differential_dbm(v_knee * math.sqrt(4 * (1 - 10 ** (-1 / 20)))))


def write_parameters(path, parameters, order):
    with open(path, "w") as handle:
        handle.write("* coil-span differential model parameters, written by model/dlna_fit.py\n")
        for name in order:
            handle.write(f"+ {name}={parameters[name]:.8g}\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="Fit one half of the coil-span differential model")
    parser.add_argument("--mode", required=True, choices=("high", "low"), help="the path to fit")
    parser.add_argument("--sp", required=True,
                        help="wrdata table: frequency and sIJ_re sIJ_im, ports rfinp rfinn rfoutp rfoutn")
    parser.add_argument("--noise", required=True, help="wrdata table: frequency inoise_spectrum, differential")
    parser.add_argument("--steps", help="table: input_dbm output_dbm, differential, high gain only")
    parser.add_argument("--transient", help="tone-free mode transient: time v_driver and stage currents")
    parser.add_argument("--estimate", help="file for the cubic's differential P1dB, with --steps")
    parser.add_argument("--out", required=True, help="parameter lines for a .model card")
    options = parser.parse_args(arguments)

    try:
        if options.mode == "low" and (options.steps or options.transient):
            raise FitError("the low-gain path takes no --steps or --transient here")
        say(f"reading {options.sp}")
        fourport = read_fourport(options.sp)
        say(f"reading {options.noise}")
        noise = fit.read_table(options.noise, ["frequency", "inoise_spectrum"])
        parameters, sp, plain = fit_small_signal(fourport, noise, options.mode)
        order = list(parameters)
        say("{mode} gain ports: in {r_in:.2f} ohm {l_in:.3g} H {c_in:.3g} F, out {r_out:.2f} ohm {l_out:.3g} H "
            "{c_out:.3g} F".format(mode=options.mode, **plain))
        say("gain {gain:.4g}, low pair {f_low:.4g} Hz Q {q_low:.3f}, high pair {f_high:.4g} Hz Q {q_high:.3f}, "
            "noise {noise_white:.4g} V2/Hz".format(**plain))
        if options.steps:
            say(f"reading {options.steps}")
            steps = fit.read_table(options.steps, ["input_dbm", "output_dbm"])
            parameters.update(fit_half_cubic(steps))
            order.append("v_knee")
            say(f"knee {parameters['v_knee']:.4g} V")
        if options.estimate and not options.steps:
            raise FitError("--estimate needs --steps")
        if options.transient:
            say(f"reading {options.transient}")
            table = fit.read_table(options.transient, ["time", "v_driver", *STAGES])
            parameters.update(fit_wake(table))
            order += ["tau_bias", "wake_steepness"]
            say(f"bias state {parameters['tau_bias'] * 1e9:.3f} ns, wake steepness {parameters['wake_steepness']:.3f}")
    except FitError as error:
        say(f"FAILED: {error}")
        return 1

    # Report the fit over the band
    freqs = sp["frequency"]
    inside = (freqs >= fit.BAND[0]) & (freqs <= fit.BAND[1])
    error = 20 * np.log10(np.abs(fit.model_s21(freqs[inside], plain) / sp["s21"][inside]))
    say(f"Sdd21 fit error in the band: largest {np.max(np.abs(error)):.3f} dB")
    write_parameters(options.out, parameters, order)
    say(f"wrote {options.out}")
    if options.estimate:
        estimate = p1db_estimate(parameters["v_knee"])
        with open(options.estimate, "w") as handle:
            handle.write(f"p1db_estimate_dbm {estimate:.4f}\n")
        say(f"the cubic puts the differential P1dB at {estimate:.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
