# ==============================================================================
# measure.py  Figures from the integrator tile testbench records
# ==============================================================================

import math
import re

import numpy as np

FULL_SCALE          = 1e-6    # A, differential
SETTLED_FRACTION    = 0.05    # tail of the record averaged for the final value
SETTLED_HOLD        = 1e-6    # s, record needed after settling
MINIMUM_FIT_SAMPLES = 4


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record helpers
# ------------------------------------------------------------------------------

def check_record(scale, values, minimum=2):
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise MeasurementError("scale and values differ in shape")
    if len(scale) < minimum:
        raise MeasurementError(f"{len(scale)} samples, at least {minimum} needed")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(np.diff(scale) < 0):
        raise MeasurementError("scale is not ascending")
    return scale, values


def check_vectors(frequency, *vectors):
    for values in vectors:
        check_record(frequency, values)
    return np.asarray(frequency, dtype=float), [np.asarray(values) for values in vectors]


def cumulative_integral(time, values):
    areas = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(areas)))


def interval(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"interval {start:g} s to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def mean_over(time, values, start, stop):
    points, samples = interval(time, values, start, stop)
    return cumulative_integral(points, samples)[-1] / (stop - start)


def require_positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise MeasurementError(f"{name} = {value:g} is not positive")


# ------------------------------------------------------------------------------
# Unity-feedback step (function bench)
# ------------------------------------------------------------------------------

def step_area(time, y, t_step):
    time, y = check_record(time, y)
    end = time[-1]
    tail_start = end - SETTLED_FRACTION * (end - time[0])
    if not time[0] <= t_step < tail_start:
        raise MeasurementError(f"step at {t_step:g} s leaves no settled tail in the record")

    y_final = mean_over(time, y, tail_start, end)
    if y_final == 0:
        raise MeasurementError("final value is zero")

    points, samples = interval(time, y, t_step, end)
    tau = cumulative_integral(points, 1 - samples / y_final)[-1]
    return tau, y_final


def function(time, y, t_step, x_step, nphit, capacitance, i_tune):
    require_positive(nphit=nphit, c=capacitance, i_tune=i_tune)
    tau, y_final = step_area(time, y, t_step)
    tau_expected = nphit * capacitance / i_tune
    return {
        "tau_ratio":       tau / tau_expected,
        "tau_us":          tau * 1e6,
        "final_error_pct": 100 * abs(y_final - x_step) / FULL_SCALE,
        "tau_expected_us": tau_expected * 1e6,
    }


# ------------------------------------------------------------------------------
# Step linearity (linearity bench)
# ------------------------------------------------------------------------------

RISE_LOW   = 0.1    # part of the larger step response that is compared
RISE_HIGH  = 0.9
PAIR_SPAN  = 0.25   # final values of a pair may stand this far off a ratio of 2


def step_responses(reference, small, large, t_step):
    """Both step responses less the run without a step, on their joined time points.

    Each record is (time, y) of one run, every run from the same start."""
    records = [check_record(*record) for record in (reference, small, large)]
    start = max(time[0] for time, _ in records)
    end = min(time[-1] for time, _ in records)
    if not start <= t_step < end:
        raise MeasurementError(f"step at {t_step:g} s is outside the records")
    grid = np.union1d(records[1][0], records[2][0])
    grid = np.union1d(grid[(grid > t_step) & (grid < end)], [t_step, end])
    base = np.interp(grid, *records[0])
    return grid, np.interp(grid, *records[1]) - base, np.interp(grid, *records[2]) - base


def final_value(time, values, t_step):
    end = time[-1]
    return mean_over(time, values, end - SETTLED_FRACTION * (end - t_step), end)


def step_linearity(reference, small, large, t_step):
    """Largest |y2 - 2 y1| over the part of the larger step response between
    10% and 90% of its final value."""
    time, y1, y2 = step_responses(reference, small, large, t_step)
    final_small = final_value(time, y1, t_step)
    final_large = final_value(time, y2, t_step)
    if final_small == 0 or abs(final_large / final_small - 2) > PAIR_SPAN:
        raise MeasurementError(f"final values {final_small:.4g} A and {final_large:.4g} A are not a step "
                               "and its double, in that order")

    rising = final_large > 0
    start = first_crossing(time, y2, RISE_LOW * final_large, t_step, rising)
    stop = first_crossing(time, y2, RISE_HIGH * final_large, t_step, rising)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    error = np.interp(points, time, y2) - 2 * np.interp(points, time, y1)
    peak = int(np.argmax(np.abs(error)))
    return {
        "error":        abs(error[peak]),
        "error_signed": error[peak],
        "peak_time":    points[peak] - t_step,
        "window":       (start - t_step, stop - t_step),
        "final_small":  final_small,
        "final_large":  final_large,
    }


# ------------------------------------------------------------------------------
# Open-loop ramps (ramp bench)
# ------------------------------------------------------------------------------

def ode_fit(time, y, start, stop):
    # Fit the integral form y(t) - y(t0) = a*(t - t0) + b*integral(y dt) by
    # least squares, so uneven time steps need no derivative estimate.
    time, y = check_record(time, y)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MINIMUM_FIT_SAMPLES:
        raise MeasurementError(f"fewer than {MINIMUM_FIT_SAMPLES} samples "
                               f"from {start:g} s to {stop:g} s")
    t, v = time[inside], y[inside]

    design = np.column_stack((t - t[0], cumulative_integral(t, v)))
    norms = np.linalg.norm(design, axis=0)
    if np.any(norms == 0):
        raise MeasurementError(f"window {start:g} s to {stop:g} s has no extent")
    solution, _, rank, _ = np.linalg.lstsq(design / norms, v - v[0], rcond=None)
    if rank < 2:
        raise MeasurementError(f"window {start:g} s to {stop:g} s does not fix both terms")

    slope, rate = solution / norms
    return slope, rate


def ramp_law(slope_pos, rate_pos, slope_neg, rate_neg, x_pos, x_neg):
    # dy/dt = (x + e - g*y)/tau gives a = (x + e)/tau and b = -g/tau
    if slope_pos == slope_neg:
        raise MeasurementError("both ramps have the same slope")
    tau = (x_pos - x_neg) / (slope_pos - slope_neg)
    if not tau > 0:
        raise MeasurementError(f"time constant {tau:g} s is not positive")

    offset = 0.5 * tau * (slope_pos + slope_neg) - 0.5 * (x_pos + x_neg)
    loss = -0.5 * tau * (rate_pos + rate_neg)
    return tau, offset, loss


def ramp(time, y, window_pos, window_neg, x_pos, x_neg):
    slope_pos, rate_pos = ode_fit(time, y, *window_pos)
    slope_neg, rate_neg = ode_fit(time, y, *window_neg)
    tau, offset, loss = ramp_law(slope_pos, rate_pos, slope_neg, rate_neg, x_pos, x_neg)
    return {
        "loss":       loss,
        "offset_pct": 100 * offset / FULL_SCALE,
        "tau_us":     tau * 1e6,
        "ugf_khz":    1e-3 / (2 * math.pi * tau),
    }


# ------------------------------------------------------------------------------
# Overflow flags (overflow bench)
# ------------------------------------------------------------------------------

TREND_POINTS = 20     # points of y before the flag leaves zero, for its trend
QUIET_LEVEL  = 0.05   # of vdd, the flag still counts as low below it


def trend_at(time, y, settled, start, index, crossing):
    """y of a line through the settled points before the flag first leaves
    its level after start, at crossing."""
    calm = np.flatnonzero(settled[start:index + 1])
    if len(calm) == 0:
        raise MeasurementError("the flag never settles before an edge")
    begin = start + calm[0]
    unsettled = np.flatnonzero(~settled[begin:index + 1])
    departure = begin + unsettled[0] if len(unsettled) else index + 1
    if departure - begin < TREND_POINTS:
        raise MeasurementError(f"fewer than {TREND_POINTS} settled points before a flag edge")
    window = slice(departure - TREND_POINTS, departure)
    slope, intercept = np.polyfit(time[window], y[window], 1)
    return slope * crossing + intercept


def switch_points(time, y, flag, vdd, returns):
    """y of the ramp's trend where the flag passes vdd/2, on its rise and,
    for a ramp that turns back, on its fall.

    A trip moves the compare node and the pin devices on it before the flag
    is up, so y is taken from a line through the points before the flag
    leaves its level, not from the points at the edge."""
    level = vdd / 2
    high = flag > level
    edges = np.flatnonzero(high[1:] != high[:-1])
    expected = 2 if returns else 1
    if len(edges) == 0:
        raise MeasurementError("flag never switches")
    if len(edges) != expected:
        raise MeasurementError(f"flag switches {len(edges)} times")
    if high[edges[0]]:
        raise MeasurementError("flag falls where it must rise")

    points = []
    start = 0
    for index, settled in zip(edges, (flag < QUIET_LEVEL * vdd, flag > (1 - QUIET_LEVEL) * vdd)):
        fraction = (level - flag[index]) / (flag[index + 1] - flag[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        points.append(trend_at(time, y, settled, start, index, crossing))
        start = index + 1
    return points


def overflow_sweeps(up, down, vdd, returns=False):
    """Thresholds from two ramps out of the middle, each flag read on its rise.

    up and down hold (time, y, flag) of each ramp in time order. The flag
    must rise once and not fall again, or, where the ramps turn back, fall
    once more, which gives the release level."""
    require_positive(vdd=vdd)
    records = []
    for time, y, flag in (up, down):
        time, y = check_record(time, y)
        _, flag = check_record(time, flag)
        records.append((time, y, flag))
    points_pos = switch_points(*records[0], vdd, returns)
    points_neg = switch_points(*records[1], vdd, returns)
    y_pos, y_neg = points_pos[0], points_neg[0]
    if not (y_pos > 0 and y_neg < 0):
        raise MeasurementError(f"thresholds at {y_pos:g} A and {y_neg:g} A lie on the wrong side of zero")
    figures = {
        "positive_pct": 100 * y_pos / FULL_SCALE,
        "negative_pct": 100 * abs(y_neg) / FULL_SCALE,
    }
    if returns:
        release_pos, release_neg = points_pos[1], points_neg[1]
        if not (0 < release_pos < y_pos and y_neg < release_neg < 0):
            raise MeasurementError(f"releases at {release_pos:g} A and {release_neg:g} A are not inside "
                                   "their thresholds")
        figures["positive_release_pct"] = 100 * release_pos / FULL_SCALE
        figures["negative_release_pct"] = 100 * abs(release_neg) / FULL_SCALE
    return figures


# ------------------------------------------------------------------------------
# Level crossings
# ------------------------------------------------------------------------------

def first_crossing(time, values, level, after, rising):
    """First time after the given one at which values pass the level in the given sense."""
    later = time >= after
    time, values = time[later], values[later]
    above = values > level if rising else values < level
    if len(above) < 2 or above[0]:
        raise MeasurementError(f"{'above' if rising else 'below'} {level:g} already at {after:g} s, or no record after it")
    index = np.flatnonzero(above)
    if len(index) == 0:
        raise MeasurementError(f"never passes {level:g} after {after:g} s")
    index = index[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# ------------------------------------------------------------------------------
# Trial rate profile (trial bench)
# ------------------------------------------------------------------------------

PROFILE_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.8, 0.9)   # of FS
PROFILE_SPAN   = 0.025                                      # FS either side of a level


def level_time(time, values, level, release):
    return first_crossing(time, values, level * FULL_SCALE, release, rising=True)


def level_rate(time, values, low, high, release):
    """Mean rate between two output levels, in A/s, from their first crossings."""
    duration = level_time(time, values, high, release) - level_time(time, values, low, release)
    if not duration > 0:
        raise MeasurementError(f"the output passes {high:g} FS before {low:g} FS")
    return (high - low) * FULL_SCALE / duration


def trial_half(time, y, flag, release, end, x, vdd, name):
    """Flag time, start lag and rate profile of one half, y taken positive-going."""
    require_positive(x=x, vdd=vdd)
    time, y = check_record(time, y)
    _, flag = check_record(time, flag)
    if not time[0] <= release < end <= time[-1]:
        raise MeasurementError(f"half from {release:g} s to {end:g} s is outside the record")

    # A mismatched tile sits up to a few % FS off zero in reset, so every
    # level of the profile counts from the output at the release.
    release_level = float(np.interp(release, time, y))
    inside = (time >= release) & (time <= end)
    time, y, flag = time[inside], y[inside] - release_level, flag[inside]

    flag_time = first_crossing(time, flag, vdd / 2, release, rising=True) - release
    rate_start = level_rate(time, y, 0.2, 0.3, release)
    rate_end = level_rate(time, y, 0.8, 0.9, release)

    # tau of the half is the one that gives its 0.2 to 0.3 FS rate
    tau = x / rate_start
    lag = level_time(time, y, 0.2, release) - 0.2 * FULL_SCALE / rate_start - release
    figures = {
        f"time_{name}_us":        flag_time * 1e6,
        f"lag_{name}_us":         lag * 1e6,
        f"tau_{name}_us":         tau * 1e6,
        f"flag_over_tau_{name}":  flag_time / tau,
        f"rate_ratio_{name}_pct": 100 * (rate_end / rate_start - 1),
        f"release_level_{name}_pct": 100 * release_level / FULL_SCALE,
    }
    for level in PROFILE_LEVELS:
        local = level_rate(time, y, level - PROFILE_SPAN, level + PROFILE_SPAN, release)
        figures[f"profile_{name}_{round(100 * level)}"] = local / rate_start
    return figures


def trial(time, y, common_mode, flag_pos, flag_neg, halves, x, vdd, window):
    """Both halves of a trial, each from its own reset.

    halves holds (release, end) of the positive and the negative half. The
    common mode at each release must lie inside the class-A window, or the
    half did not start from a proper reset.
    """
    time, common_mode = check_record(time, common_mode)
    (release_pos, end_pos), (release_neg, end_neg) = halves
    if not end_pos <= release_neg:
        raise MeasurementError("the negative half must follow the positive one")
    y = np.asarray(y)

    figures = {}
    for name, sign, flag, release, end in (("pos", 1, flag_pos, release_pos, end_pos),
                                           ("neg", -1, flag_neg, release_neg, end_neg)):
        common = float(np.interp(release, time, common_mode))
        if not window[0] <= common <= window[1]:
            raise MeasurementError(f"common mode {common:.4g} A at the {name} release is outside "
                                   f"{window[0]:g} to {window[1]:g} A")
        figures.update(trial_half(time, sign * y, flag, release, end, x, vdd, name))
        figures[f"common_mode_{name}_ua"] = common * 1e6
    figures["rate_ratio_pct"] = max(figures["rate_ratio_pos_pct"], figures["rate_ratio_neg_pct"], key=abs)
    return figures


# ------------------------------------------------------------------------------
# Controller count of a trial (calibration bench)
# ------------------------------------------------------------------------------

SAMPLE_LATENCY = 3   # cycles, the sampling edge and two synchroniser stages


def trial_flags(time, flag_pos, flag_neg, halves, vdd):
    """Flag time of each half after its release, in the order of the halves."""
    require_positive(vdd=vdd)
    time, flag_pos = check_record(time, flag_pos)
    _, flag_neg = check_record(time, flag_neg)
    times = []
    for name, flag, (release, end) in (("positive", flag_pos, halves[0]), ("negative", flag_neg, halves[1])):
        if not time[0] <= release < end <= time[-1]:
            raise MeasurementError(f"{name} half from {release:g} s to {end:g} s is outside the record")
        rise = first_crossing(time, flag, vdd / 2, release, rising=True)
        if rise > end:
            raise MeasurementError(f"the {name} flag rises after the half ends")
        times.append(rise - release)
    return times


def controller_count(flag_times, period, offset):
    """Summed count of the halves, as the controller takes it.

    A flag rising t after the release edge is sampled on edge floor(t/T) + 1
    and seen two edges later, and the controller then removes its offset.
    """
    require_positive(period=period)
    if not flag_times:
        raise MeasurementError("no half given")
    if offset < 0 or offset != int(offset):
        raise MeasurementError(f"count offset {offset!r} is not a whole number of cycles")
    total = 0
    for flag_time in flag_times:
        require_positive(flag_time=flag_time)
        total += max(0, math.floor(flag_time / period) + SAMPLE_LATENCY - int(offset))
    return total


def self_calibrated(ugf_khz, count, target):
    """Unity-gain frequency at which the controller's count would equal its target."""
    require_positive(ugf_khz=ugf_khz, count=count, target=target)
    return ugf_khz * count / target


# ------------------------------------------------------------------------------
# DAC law from two ramp fits (calibration and model benches)
# ------------------------------------------------------------------------------

def tuning_law(currents, taus):
    """k_tau and i_zero of tau = k_tau/(I + i_zero) through two tuning currents."""
    if len(currents) != 2 or len(taus) != 2 or currents[0] == currents[1]:
        raise MeasurementError("the law needs two fits at two different currents")
    require_positive(tau_low=taus[0], tau_high=taus[1])
    slope = (1 / taus[1] - 1 / taus[0]) / (currents[1] - currents[0])
    if slope <= 0:
        raise MeasurementError("tau does not fall as the tuning current rises")
    k_tau = 1 / slope
    return {"k_tau": k_tau, "i_zero": k_tau / taus[0] - currents[0]}


# ------------------------------------------------------------------------------
# Start-up settling (startup bench)
# ------------------------------------------------------------------------------

def settle_time(time, y, t_release, y_target, band):
    require_positive(band=band)
    time, y = check_record(time, y)
    if not time[0] <= t_release < time[-1]:
        raise MeasurementError(f"release at {t_release:g} s is outside the record")

    after = time >= t_release
    t, deviation = time[after], y[after] - y_target
    outside = np.flatnonzero(np.abs(deviation) > band)

    settled = t_release
    if len(outside):
        last = outside[-1]
        if last == len(t) - 1:
            raise MeasurementError("output never settles within the band")
        edge = math.copysign(band, deviation[last])
        fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
        settled = t[last] + fraction * (t[last + 1] - t[last])

    if time[-1] - settled < SETTLED_HOLD:
        raise MeasurementError(f"record ends {(time[-1] - settled) * 1e6:.3g} us after settling")
    return settled - t_release


def startup(time, y, common_mode, t_release, y_target, band, cm_window, cm_band):
    """Settling of the output and of its common mode, which must end inside the class-A window."""
    time, common_mode = check_record(time, common_mode)
    tail = time >= time[-1] - SETTLED_FRACTION * (time[-1] - time[0])
    cm_final = float(np.mean(common_mode[tail]))
    if not cm_window[0] <= cm_final <= cm_window[1]:
        raise MeasurementError(f"common mode ends at {cm_final:.4g} A, outside {cm_window[0]:g} to {cm_window[1]:g} A")
    settled = max(settle_time(time, y, t_release, y_target, band),
                  settle_time(time, common_mode, t_release, cm_final, cm_band))
    return {"settle_us": settled * 1e6, "common_mode_final_ua": cm_final * 1e6}


# ------------------------------------------------------------------------------
# Tuning current after a word step (dac_settling bench)
# ------------------------------------------------------------------------------

SETTLE_BAND  = 0.002     # relative band of the settling time
SETTLED_TAIL = 2e-6      # s, end of each word's record averaged for its settled value
TAIL_GUARD   = 0.1e-6    # s, kept clear of the next word's edge
TAIL_DRIFT   = 2e-4      # relative change allowed between the last two tails


def trial_error(time, current, t_step, t_next, reset, half):
    """Relative error of a trial's count that starts on a word step, and the 0.2% settling time.

    A trial holds the tile in reset, integrates one half, resets again and
    integrates the other. Each half counts in proportion to the inverse of
    the mean tuning current over its window, so the summed count is off by
    the mean of the two windows' errors.
    """
    require_positive(reset=reset, half=half)
    windows = ((t_step + reset, t_step + reset + half),
               (t_step + 2 * reset + half, t_step + 2 * (reset + half)))
    tail_stop = t_next - TAIL_GUARD
    tail_start = tail_stop - SETTLED_TAIL
    if not windows[1][1] <= tail_start - SETTLED_TAIL:
        raise MeasurementError(f"the trial after {t_step:g} s runs into the settled tail")

    settled = mean_over(time, current, tail_start, tail_stop)
    earlier = mean_over(time, current, tail_start - SETTLED_TAIL, tail_start)
    require_positive(settled_current=settled)
    if abs(earlier / settled - 1) > TAIL_DRIFT:
        raise MeasurementError(f"current still moves at {t_next:g} s: {earlier:.6g} A then {settled:.6g} A")

    errors = [mean_over(time, current, *window) / settled - 1 for window in windows]
    before = time <= tail_stop
    settle = settle_time(time[before], current[before], t_step, settled, SETTLE_BAND * settled)
    return sum(errors) / 2, errors[0], settle


def dac_settling(time, outputs, steps, reset, half):
    """Worst trial error and settling time over every output and word step."""
    if not outputs or not steps:
        raise MeasurementError("no output or no word step")
    worst = {"error_pct": 0.0, "first_half_pct": 0.0, "settle_us": 0.0}
    for name, current in outputs.items():
        times, current = check_record(time, current)
        for t_step, t_next in steps:
            if not times[0] < t_step < t_next <= times[-1]:
                raise MeasurementError(f"{name}: step at {t_step:g} s is outside the record")
            error, first, settle = trial_error(times, current, t_step, t_next, reset, half)
            worst["error_pct"] = max(worst["error_pct"], 100 * abs(error))
            worst["first_half_pct"] = max(worst["first_half_pct"], 100 * abs(first))
            worst["settle_us"] = max(worst["settle_us"], 1e6 * settle)
    return worst


# ------------------------------------------------------------------------------
# Recovery from overload (overload bench)
# ------------------------------------------------------------------------------

OVERLOAD_REACH = 0.9   # of FS, output needed during an overload


def recovery_time(time, y, common_mode, start, end, stop, sign, band, window):
    """Time from the end of an overload until the output is back within the
    band around zero with its common mode inside the window, for good."""
    require_positive(band=band)
    if sign not in (1, -1):
        raise MeasurementError(f"sign {sign!r} is not +1 or -1")
    if not time[0] <= start < end < stop <= time[-1]:
        raise MeasurementError(f"overload from {start:g} s to {end:g} s, record to {stop:g} s, is outside the record")
    during = (time >= start) & (time <= end)
    if not np.max(sign * y[during], initial=-np.inf) >= OVERLOAD_REACH * FULL_SCALE:
        raise MeasurementError(f"output never reaches {sign * OVERLOAD_REACH:g} FS during the overload at {start:g} s")

    after = (time >= end) & (time <= stop)
    t = time[after]
    excess = np.maximum.reduce([np.abs(y[after]) - band, window[0] - common_mode[after],
                                common_mode[after] - window[1]])
    outside = np.flatnonzero(excess > 0)
    recovered = end
    if len(outside):
        last = outside[-1]
        if last == len(t) - 1:
            raise MeasurementError(f"no recovery within {(stop - end) * 1e6:.3g} us of the overload at {start:g} s")
        fraction = excess[last] / (excess[last] - excess[last + 1])
        recovered = t[last] + fraction * (t[last + 1] - t[last])
    if stop - recovered < SETTLED_HOLD:
        raise MeasurementError(f"record ends {(stop - recovered) * 1e6:.3g} us after recovery")
    return recovered - end


def overload(time, y, common_mode, overloads, band, window):
    """Worst recovery over overloads given as (start, end, stop, sign)."""
    time, y = check_record(time, y)
    _, common_mode = check_record(time, common_mode)
    if not overloads:
        raise MeasurementError("no overload given")
    figures = {}
    for start, end, stop, sign in overloads:
        name = "pos" if sign > 0 else "neg"
        if f"recovery_{name}_us" in figures:
            raise MeasurementError(f"two overloads of sign {sign}")
        figures[f"recovery_{name}_us"] = 1e6 * recovery_time(time, y, common_mode, start, end, stop, sign,
                                                             band, window)
    figures["recovery_us"] = max(figures.values())
    figures["peak_common_mode_ua"] = 1e6 * float(np.max(common_mode))
    return figures


# ------------------------------------------------------------------------------
# Loop stability (stability bench)
# ------------------------------------------------------------------------------

def crossover(frequency, gain):
    # T is real and positive at low frequency for negative feedback, so the
    # margin is 180 degrees plus the unwrapped phase where |T| falls through 1.
    frequency, gain = check_record(frequency, gain)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies are not positive and strictly ascending")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        raise MeasurementError("loop gain magnitude never falls through 1")

    # crossover interpolated in log magnitude and log frequency
    index = falls[0]
    above, below = magnitude[index], magnitude[index + 1]
    if below == 0:
        raise MeasurementError(f"loop gain is zero at {frequency[index + 1]:g} Hz")
    fraction = math.log(above) / math.log(above / below)
    crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    unity = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
    return unity, 180 + crossing


def phase_margin(frequency, gain):
    return crossover(frequency, gain)[1]


def two_node_loop_gain(frequency, v1a, v2a, v1b, v2b):
    # T = -(y12*y21)/(y11*y22) with Y = Z^-1, positive at low frequency for negative feedback
    # The determinant of Z cancels from that ratio, so T is taken from Z
    # directly and a nearly singular Z costs no precision.
    frequency, (z11, z21, z12, z22) = check_vectors(frequency, v1a, v2a, v1b, v2b)
    driving = z11 * z22
    if np.any(driving == 0):
        raise MeasurementError("a driving-point impedance is zero")
    return -(z12 * z21) / driving


def tian_loop_gain(frequency, v1, i1, v2, i2):
    # Vi has its + terminal on x (Vi x y) and Ii pushes current into x
    # (Ii 0 x), with x on either side of the break and i1, i2 the ngspice
    # branch current of Vi. Any other orientation gives a wrong T, not just
    # one of opposite sign.
    frequency, (v1, i1, v2, i2) = check_vectors(frequency, v1, i1, v2, i2)
    ratio = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    infinite = np.flatnonzero(ratio == 1)
    if len(infinite):
        raise MeasurementError(f"loop gain is infinite at {frequency[infinite[0]]:g} Hz")
    # same as -1/(1 - 1/ratio), without the division by a zero ratio
    return ratio / (1 - ratio)


def follower_loop_gain(frequency, v_in, v_out):
    # T = H/(1 - H) holds for a unity-gain follower whose output is its own
    # feedback input; the load mirror's doublet is left out.
    frequency, (v_in, v_out) = check_vectors(frequency, v_in, v_out)
    if np.any(v_in == 0):
        raise MeasurementError("follower input is zero")
    closed = v_out / v_in
    if np.any(closed == 1):
        raise MeasurementError("follower response is exactly 1, loop gain is infinite")
    gain = closed / (1 - closed)
    if not gain[0].real > 0:
        raise MeasurementError(f"follower loop gain {gain[0]:.3g} at {frequency[0]:g} Hz is not negative feedback")
    return gain


def buffer_margin(frequency, v_in, v_out):
    unity, margin = crossover(frequency, follower_loop_gain(frequency, v_in, v_out))
    return {"buffer_margin_deg": margin, "buffer_crossover_khz": unity * 1e-3}


def stability(regulators, cmfb):
    if not regulators or not cmfb:
        raise MeasurementError("a regulator or common-mode loop gain is missing")
    return {
        "regulator_margin_deg": min(phase_margin(frequency, gain) for frequency, gain in regulators),
        "cmfb_margin_deg":      min(phase_margin(frequency, gain) for frequency, gain in cmfb),
    }


def loop_record(name, frequency, gain):
    unity, margin = crossover(frequency, gain)
    return {
        f"margin_{name}_deg":    margin,
        f"crossover_{name}_khz": unity * 1e-3,
    }


# ------------------------------------------------------------------------------
# Excess phase of the unity-feedback loop (loop bench)
# ------------------------------------------------------------------------------

STAGE_TOLERANCE = 1.0   # deg, stage lags against the loop's excess phase


def wrap_degrees(angle):
    return (angle + 180) % 360 - 180


def phase_at(frequency, ratio, at):
    """Unwrapped phase of a response in degrees, interpolated in log frequency."""
    frequency, ratio = check_record(frequency, ratio)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies are not positive and strictly ascending")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the sweep")
    if np.any(ratio == 0):
        raise MeasurementError("a response is zero")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    return float(np.interp(math.log(at), np.log(frequency), phase))


def open_loop(closed):
    """Loop gain A = H/(1 - H) of a unity-feedback loop from its closed-loop response H."""
    closed = np.asarray(closed)
    if np.any(closed == 1):
        raise MeasurementError("closed-loop response of exactly 1 gives an infinite loop gain")
    return closed / (1 - closed)


def excess_phase(frequency, closed, at):
    """Phase lag of the loop gain beyond an ideal integrator's 90 degrees."""
    frequency, (closed,) = check_vectors(frequency, closed)
    excess = wrap_degrees(-90 - phase_at(frequency, open_loop(closed), at))
    if not -90 < excess < 90:
        raise MeasurementError(f"loop gain at {at:g} Hz is {excess:.1f} deg past -90 deg, "
                               "not an integrator with negative feedback")
    return excess


def loop_phases(frequency, closed, chain, at):
    """Excess phase at one frequency, and the lag of each stage of the loop.

    chain lists (name, signal, nominal phase in degrees) around the loop from
    the error current to the output, the output being the last. The stage
    lags must add up to the excess phase, so a misread probe fails.
    """
    if len(chain) < 2:
        raise MeasurementError("the chain needs an error signal and at least one stage")
    excess = excess_phase(frequency, closed, at)
    unity, _ = crossover(frequency, open_loop(np.asarray(closed)))
    figures = {"excess_phase_deg": excess, "loop_unity_khz": unity * 1e-3}
    total = 0.0
    for (_, before, _), (name, after, nominal) in zip(chain, chain[1:]):
        ratio = np.asarray(after) / np.asarray(before)
        lag = wrap_degrees(nominal - phase_at(frequency, ratio, at))
        figures[f"lag_{name}_deg"] = lag
        total += lag
    if abs(total - excess) > STAGE_TOLERANCE:
        raise MeasurementError(f"stage lags add to {total:.2f} deg, the loop's excess phase is {excess:.2f} deg")
    return figures


# ------------------------------------------------------------------------------
# Noise shares (noise bench)
# ------------------------------------------------------------------------------

NOISE_GROUPS = (
    ("tuning",    r"xcore\.xm(3|11)\."),
    ("dac",       r"xdac\."),
    ("capacitor", r"xcore\.xm(2|5|8|9|19|20|21|22)c?\."),
    ("output",    r"xcore\.xm(4|12)\.|xout[pn]\."),
    ("input",     r"xcore\.xm(1|6|7|10)\.|xin[pn]\."),
    ("regulator", r"xcore\.xm1[3-8]\."),
    ("common",    r"xcmfb\.|xbias\."),
)


def noise_shares(contributions, total):
    """Root-sum-square output noise of each device group, in amperes, and the remainder."""
    require_positive(total=total)
    if not contributions:
        raise MeasurementError("no device contributions")
    shares = {name: 0.0 for name, _ in NOISE_GROUPS}
    shares["other"] = 0.0
    for device, value in contributions.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{device}: contribution {value!r} is not a finite rms value")
        group = next((name for name, pattern in NOISE_GROUPS if re.search(pattern, device)), "other")
        shares[group] += value ** 2
    summed = math.sqrt(sum(shares.values()))
    if abs(summed - total) > 0.02 * total:
        raise MeasurementError(f"contributions add to {summed:.4g}, the total is {total:.4g}")
    return {name: math.sqrt(power) for name, power in shares.items()}
