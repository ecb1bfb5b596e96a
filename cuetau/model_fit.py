# ==============================================================================
# model_fit.py  Tile model settings from transistor block runs
# ==============================================================================

import math

import numpy as np

from cuetau import measure
from cuetau.measure import FULL_SCALE, MeasurementError, check_record, first_crossing, require_positive

LEVELS      = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9)   # of FS, trial fit points
BEND_GRID   = np.arange(-0.2, 0.2001, 0.0005)
SHAPE_NODES = 4000
EDGE_MARGIN = 1e-3      # share of the grid span kept clear of a fit's edge


# ------------------------------------------------------------------------------
# DAC law
# ------------------------------------------------------------------------------

def bit_errors(currents, i_lsb):
    """Relative weight error of each bit from the zero word and the ten
    single-bit words, {word: current}."""
    require_positive(i_lsb=i_lsb)
    needed = [0] + [1 << k for k in range(10)]
    missing = [word for word in needed if word not in currents]
    if missing:
        raise MeasurementError(f"no tuning current at words {missing}")
    zero = currents[0]
    errors = []
    for k in range(10):
        weight = currents[1 << k] - zero
        if not weight > 0:
            raise MeasurementError(f"bit {k} adds {weight:g} A")
        errors.append(weight / (i_lsb * (1 << k)) - 1)
    return zero, errors


def dac_current(word, zero, errors, i_lsb):
    return zero + sum(i_lsb * (1 << k) * (1 + errors[k]) for k in range(10) if word >> k & 1)


# ------------------------------------------------------------------------------
# Trial records
# ------------------------------------------------------------------------------

def trial_half(time, y, flag, release, end, sign, threshold, vdd):
    """Crossing times of each fit level, the release level, and the flag delay
    against the static threshold, for one half of a trial."""
    require_positive(threshold=threshold, vdd=vdd)
    if sign not in (1, -1):
        raise MeasurementError(f"sign {sign!r} is not +1 or -1")
    time, y = check_record(time, y)
    _, flag = check_record(time, flag)
    if not time[0] <= release < end <= time[-1]:
        raise MeasurementError(f"half from {release:g} s to {end:g} s is outside the record")

    inside = (time >= release) & (time <= end)
    start = float(np.interp(release, time, y))
    if sign * start >= LEVELS[0] * FULL_SCALE:
        raise MeasurementError(f"released at {start:g} A, beyond the first fit level")
    crossings = []
    for level in LEVELS:
        crossed = first_crossing(time[inside], y[inside], sign * level * FULL_SCALE, release, rising=sign > 0)
        crossings.append(crossed - release)
    if np.any(np.diff(crossings) <= 0):
        raise MeasurementError("the fit levels are not crossed in order")
    static = first_crossing(time[inside], y[inside], sign * threshold, release, rising=sign > 0)
    rise = first_crossing(time[inside], flag[inside], vdd / 2, release, rising=True)
    return {"times": np.array(crossings), "start": start, "flag": rise - release, "delay": rise - static}


# ------------------------------------------------------------------------------
# Rate law of one half
# ------------------------------------------------------------------------------

def shape(drive, loss, bend, start, sign):
    """Time in units of tau from the release level to each fit level, for
    dy/dt = (u - g y - q y|y|/FS)/tau, or None where the rate reaches zero."""
    top = sign * (LEVELS[-1] + 0.02) * FULL_SCALE
    y = np.linspace(start, top, SHAPE_NODES)
    rate = drive - loss * y - bend * y * np.abs(y) / FULL_SCALE
    if np.any(sign * rate <= 0):
        return None
    inverse = 1 / rate
    elapsed = np.concatenate([[0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(y))])
    return np.interp(np.array(LEVELS) * FULL_SCALE, sign * y, elapsed)


def lag_and_taus(halves, drive, loss, bend, sign):
    """Least-squares lag and time constant at each word for a given loss and bend."""
    rows = len(LEVELS)
    matrix = np.zeros((rows * len(halves), 1 + len(halves)))
    target = np.zeros(rows * len(halves))
    for index, half in enumerate(halves):
        profile = shape(drive, loss, bend, half["start"], sign)
        if profile is None:
            return None
        block = slice(index * rows, (index + 1) * rows)
        matrix[block, 0] = 1.0
        matrix[block, 1 + index] = profile
        target[block] = half["times"]
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    residual = matrix @ solution - target
    return math.sqrt(float(np.mean(residual ** 2))), solution


def fit_half(halves, drive, loss, sign):
    """Bend, lag and the time constant at each word, from the same half of
    trials at several words, for the ramp's loss. The lag is shared by the
    words."""
    if len(halves) < 2:
        raise MeasurementError("the law needs trials at two words at least")
    if sign * drive <= 0:
        raise MeasurementError(f"drive {drive:g} A does not head to the {'positive' if sign > 0 else 'negative'} half")

    best = None
    for bend in BEND_GRID:
        found = lag_and_taus(halves, drive, loss, bend, sign)
        if found and (best is None or found[0] < best[0]):
            best = (found[0], bend, found[1])
    if best is None:
        raise MeasurementError("no bend on the grid keeps the rate from reaching zero")
    rms, bend, solution = best
    if min(bend - BEND_GRID[0], BEND_GRID[-1] - bend) < EDGE_MARGIN * (BEND_GRID[-1] - BEND_GRID[0]):
        raise MeasurementError(f"the bend ends on the edge of its grid at {bend:.4g}")
    taus = solution[1:]
    if np.any(taus <= 0):
        raise MeasurementError(f"a fitted time constant is not positive: {taus}")
    return {"bend": float(bend), "lag": float(solution[0]), "taus": [float(tau) for tau in taus], "rms": rms}


def delay_law(rates, delays):
    """Flag delay and its slope against the ramp rate 1/tau through two words."""
    if len(rates) != 2 or len(delays) != 2 or rates[0] == rates[1]:
        raise MeasurementError("the flag law needs delays at two rates")
    slope = (delays[1] - delays[0]) / (rates[1] - rates[0])
    return delays[0] - slope * rates[0], slope


# ------------------------------------------------------------------------------
# Whole model
# ------------------------------------------------------------------------------

def model_settings(dac, trials, offset, loss, thresholds, drive, i_lsb):
    """Settings of integrator_model from the DAC law, the two halves of
    trials at two words {word: {"pos": half, "neg": half}}, the ramp offset
    and loss, and the static thresholds."""
    words = sorted(trials)
    if len(words) != 2:
        raise MeasurementError(f"trials at {len(words)} words, two expected")
    require_positive(drive=drive)
    zero, errors = bit_errors(dac, i_lsb)
    currents = [dac_current(word, zero, errors, i_lsb) for word in words]

    fits = {name: fit_half([trials[word][name] for word in words], sign * drive + offset, loss, sign)
            for name, sign in (("pos", 1), ("neg", -1))}

    # One law through the mean rate of both halves, and a scale for each half
    mean_taus = [2 / (1 / fits["pos"]["taus"][index] + 1 / fits["neg"]["taus"][index])
                 for index in range(len(words))]
    law = measure.tuning_law(currents, mean_taus)
    k_tau, i_zero = law["k_tau"], law["i_zero"]
    settings = {"k_tau": k_tau, "i_lsb": i_lsb, "i_zero": i_zero + zero, "offset": offset, "loss": loss,
                **{f"bit_error{k}": errors[k] for k in range(10)}}
    for name in ("pos", "neg"):
        fit = fits[name]
        scale = float(np.mean([tau / mean for tau, mean in zip(fit["taus"], mean_taus)]))
        rates = [1 / tau for tau in fit["taus"]]
        delay, slope = delay_law(rates, [trials[word][name]["delay"] for word in words])
        settings.update({f"bend_{name}": fit["bend"], f"scale_{name}": scale,
                         f"lag_{name}": fit["lag"], f"flag_delay_{name}": delay, f"flag_slope_{name}": slope})
    settings["th_pos"], settings["th_neg"] = thresholds

    # Reset level and its pull by the drive, from the release levels
    starts = {name: np.mean([trials[word][name]["start"] for word in words]) for name in ("pos", "neg")}
    settings["y0"] = float((starts["pos"] + starts["neg"]) / 2)
    settings["reset_gain"] = float((starts["pos"] - starts["neg"]) / (2 * drive))
    fit_rms = max(fits["pos"]["rms"], fits["neg"]["rms"])
    return settings, {"fit_rms_ns": 1e9 * fit_rms}
