# ==============================================================================
# test_measure.py  Tests of the figures on signals with known answers
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from cuetau import measure
from cuetau.data import read_waveform
from cuetau.measure import FULL_SCALE, MeasurementError

TAU      = 1.6e-6
LOOPGAIN = Path(__file__).parent / "cases" / "loopgain"


def uneven_time(stop, seed=1, start=0.0):
    steps = np.random.default_rng(seed).uniform(5e-9, 60e-9, int(2 * (stop - start) / 30e-9))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# ------------------------------------------------------------------------------
# Function (unity-feedback step)
# ------------------------------------------------------------------------------

def step(time, t_step, final, tau=TAU):
    return np.where(time > t_step, final * (1 - np.exp(-(time - t_step) / tau)), 0.0)


def test_step_time_constant():
    time = uneven_time(30e-6)
    y = step(time, 2e-6, 0.5 * FULL_SCALE)
    figures = measure.function(time, y, 2e-6, 0.5 * FULL_SCALE, 0.0352, 5e-12, 1.1e-7)
    assert figures["tau_us"] == pytest.approx(1.6, rel=1e-3)
    assert figures["tau_expected_us"] == pytest.approx(1.6, rel=1e-9)
    assert figures["tau_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["final_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_step_final_error_and_expected_tau():
    time = uneven_time(30e-6)
    y = step(time, 2e-6, 0.52 * FULL_SCALE, tau=0.8e-6)
    figures = measure.function(time, y, 2e-6, 0.5 * FULL_SCALE, 0.0352, 5e-12, 1.1e-7)
    assert figures["tau_us"] == pytest.approx(0.8, rel=1e-3)
    assert figures["tau_ratio"] == pytest.approx(0.5, rel=1e-3)
    assert figures["final_error_pct"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("t_step", [-1e-6, 29.5e-6, 40e-6])
def test_step_outside_record(t_step):
    time = uneven_time(30e-6)
    with pytest.raises(MeasurementError):
        measure.step_area(time, step(time, 2e-6, 0.5 * FULL_SCALE), t_step)


def test_step_rejects_nan():
    time = uneven_time(30e-6)
    y = step(time, 2e-6, 0.5 * FULL_SCALE)
    y[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.step_area(time, y, 2e-6)


# ------------------------------------------------------------------------------
# Step linearity
# ------------------------------------------------------------------------------

T_STEP = 10e-6


def start_drift(time):
    # what is left of the reset release, the same in every run
    return 5e-9 + 3e-9 * np.exp(-time / 3e-6)


def step_run(height, tau=TAU, seed=3, extra=None):
    time = uneven_time(26e-6, seed=seed, start=9e-6)
    y = start_drift(time) + step(time, T_STEP, height, tau)
    if extra is not None:
        y = y + extra(time - T_STEP)
    return time, y


def bump(at, height, width=0.2e-6):
    return lambda after: height * np.exp(-((after - at) / width) ** 2)


def slow_pair_error(height, tau_large):
    # 2 h (exp(-t/tau) - exp(-t/tau_large)) peaks where its derivative is zero
    peak = math.log(tau_large / TAU) * TAU * tau_large / (tau_large - TAU)
    return peak, 2 * height * (math.exp(-peak / TAU) - math.exp(-peak / tau_large))


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_slower_large_step(sign):
    height, tau_large = sign * 0.25 * FULL_SCALE, 1.05 * TAU
    figures = measure.step_linearity(step_run(0, seed=4), step_run(height, seed=5),
                                     step_run(2 * height, tau_large, seed=6), T_STEP)
    peak, error = slow_pair_error(height, tau_large)
    assert figures["error"] == pytest.approx(abs(error), rel=2e-3)
    assert figures["error_signed"] == pytest.approx(error, rel=2e-3)
    assert figures["peak_time"] == pytest.approx(peak, abs=0.05e-6)
    assert figures["window"] == pytest.approx((tau_large * math.log(1 / 0.9), tau_large * math.log(10)),
                                              rel=2e-3)
    assert figures["final_large"] == pytest.approx(2 * height, rel=1e-4)


def test_linearity_linear_pair_is_zero():
    height = 0.25 * FULL_SCALE
    figures = measure.step_linearity(step_run(0), step_run(height, seed=7), step_run(2 * height, seed=8), T_STEP)
    assert figures["error"] < 1e-4 * FULL_SCALE


@pytest.mark.parametrize("first, second", [(0.015, -0.01), (-0.015, 0.01)])
def test_linearity_takes_the_larger_magnitude(first, second):
    height = 0.25 * FULL_SCALE
    extra = lambda after: bump(1e-6, first * FULL_SCALE)(after) + bump(2.5e-6, second * FULL_SCALE)(after)
    figures = measure.step_linearity(step_run(0), step_run(height), step_run(2 * height, extra=extra), T_STEP)
    assert figures["error"] == pytest.approx(0.015 * FULL_SCALE, rel=1e-2)
    assert figures["error_signed"] == pytest.approx(first * FULL_SCALE, rel=1e-2)
    assert figures["peak_time"] == pytest.approx(1e-6, abs=0.03e-6)


def test_linearity_window_ends_at_90_percent():
    height = 0.25 * FULL_SCALE
    late = bump(8e-6, 0.05 * FULL_SCALE)
    figures = measure.step_linearity(step_run(0), step_run(height), step_run(2 * height, extra=late), T_STEP)
    assert figures["error"] < 1e-4 * FULL_SCALE


@pytest.mark.parametrize("small, large", [(0.5, 0.25), (0.25, 0.25), (0.25, -0.5)])
def test_linearity_needs_a_step_and_its_double(small, large):
    with pytest.raises(MeasurementError):
        measure.step_linearity(step_run(0), step_run(small * FULL_SCALE), step_run(large * FULL_SCALE), T_STEP)


def test_linearity_large_step_never_settles():
    with pytest.raises(MeasurementError):
        measure.step_linearity(step_run(0), step_run(0.25 * FULL_SCALE),
                               step_run(0.5 * FULL_SCALE, tau=40 * TAU), T_STEP)


@pytest.mark.parametrize("t_step", [5e-6, 26e-6])
def test_linearity_step_outside_records(t_step):
    with pytest.raises(MeasurementError):
        measure.step_linearity(step_run(0), step_run(0.25 * FULL_SCALE), step_run(0.5 * FULL_SCALE), t_step)


def test_linearity_rejects_nan_and_empty():
    time, y = step_run(0.5 * FULL_SCALE)
    y[50] = np.nan
    with pytest.raises(MeasurementError):
        measure.step_linearity(step_run(0), step_run(0.25 * FULL_SCALE), (time, y), T_STEP)
    with pytest.raises(MeasurementError):
        measure.step_linearity((np.array([]), np.array([])), step_run(0.25 * FULL_SCALE),
                               step_run(0.5 * FULL_SCALE), T_STEP)


# ------------------------------------------------------------------------------
# Ramp (open-loop linear ODE)
# ------------------------------------------------------------------------------

def ode_solution(time, start, x, offset, loss, tau=TAU):
    # dy/dt = (x + e - g*y)/tau from y = 0 at the start time
    settled = (x + offset) / loss
    return settled * (1 - np.exp(-loss * (time - start) / tau))


def ramp_record(offset, loss):
    time = uneven_time(10e-6, seed=2)
    y = np.zeros_like(time)
    first, second = time <= 4e-6, time >= 5e-6
    y[first] = ode_solution(time[first], 0.0, 0.25 * FULL_SCALE, offset, loss)
    y[second] = ode_solution(time[second], 5e-6, -0.25 * FULL_SCALE, offset, loss)
    return time, y


@pytest.mark.parametrize("offset_pct", [2.0, -3.0])
def test_ramp_law(offset_pct):
    time, y = ramp_record(offset_pct / 100 * FULL_SCALE, 0.05)
    figures = measure.ramp(time, y, (0.2e-6, 3.8e-6), (5.2e-6, 9.8e-6),
                           0.25 * FULL_SCALE, -0.25 * FULL_SCALE)
    assert figures["loss"] == pytest.approx(0.05, rel=1e-3)
    assert figures["offset_pct"] == pytest.approx(offset_pct, rel=1e-3)
    assert figures["tau_us"] == pytest.approx(1.6, rel=1e-4)
    assert figures["ugf_khz"] == pytest.approx(1e-3 / (2 * math.pi * TAU), rel=1e-4)


def test_ramp_law_from_exact_terms():
    tau, offset, loss = 2e-6, 0.01 * FULL_SCALE, 0.1
    x_pos, x_neg = 0.25 * FULL_SCALE, -0.25 * FULL_SCALE
    terms = ((x_pos + offset) / tau, -loss / tau, (x_neg + offset) / tau, -loss / tau)
    assert measure.ramp_law(*terms, x_pos, x_neg) == pytest.approx((tau, offset, loss))


def test_ramp_window_too_short():
    time, y = ramp_record(0.0, 0.05)
    with pytest.raises(MeasurementError):
        measure.ode_fit(time, y, 1e-6, 1.01e-6)


def test_ramp_inverted_polarity():
    time, y = ramp_record(0.0, 0.05)
    with pytest.raises(MeasurementError):
        measure.ramp(time, y, (5.2e-6, 9.8e-6), (0.2e-6, 3.8e-6),
                     0.25 * FULL_SCALE, -0.25 * FULL_SCALE)


# ------------------------------------------------------------------------------
# Overflow flags
# ------------------------------------------------------------------------------

VDD = 1.8


def flag(y, threshold, rising_up):
    slope = VDD / (0.02 * FULL_SCALE) * (1 if rising_up else -1)
    return np.clip(VDD / 2 + slope * (y - threshold), 0.0, VDD)


def overflow_sweeps(order=1):
    """Ramps from 0.7 to 1.2 FS in 50 us, in time order."""
    time = np.linspace(0, 50e-6, 501)
    up = np.linspace(0.7, 1.2, 501)[::order] * FULL_SCALE
    down = -up
    return ((time, up, flag(up, 1.05 * FULL_SCALE, True)),
            (time, down, flag(down, -0.95 * FULL_SCALE, False)))


def test_overflow_thresholds():
    figures = measure.overflow_sweeps(*overflow_sweeps(), VDD)
    assert figures["positive_pct"] == pytest.approx(105.0, rel=1e-6)
    assert figures["negative_pct"] == pytest.approx(95.0, rel=1e-6)


def test_overflow_release_on_the_way_back():
    time = np.linspace(0, 70e-6, 701)
    level = np.interp(time, [0, 40e-6, 70e-6], [0.7, 1.2, 0.5]) * FULL_SCALE
    back = time > 40e-6
    flag_pos = np.where(back, flag(level, 0.85 * FULL_SCALE, True), flag(level, 1.05 * FULL_SCALE, True))
    flag_neg = np.where(back, flag(-level, -0.75 * FULL_SCALE, False), flag(-level, -0.95 * FULL_SCALE, False))
    figures = measure.overflow_sweeps((time, level, flag_pos), (time, -level, flag_neg), VDD, returns=True)
    assert figures["positive_pct"] == pytest.approx(105.0, rel=1e-6)
    assert figures["positive_release_pct"] == pytest.approx(85.0, rel=1e-6)
    assert figures["negative_pct"] == pytest.approx(95.0, rel=1e-6)
    assert figures["negative_release_pct"] == pytest.approx(75.0, rel=1e-6)

    # a release outside the threshold, as with swapped releases, fails
    flag_pos = np.where(back, flag(level, 1.1 * FULL_SCALE, True), flag(level, 1.05 * FULL_SCALE, True))
    with pytest.raises(MeasurementError, match="inside"):
        measure.overflow_sweeps((time, level, flag_pos), (time, -level, flag_neg), VDD, returns=True)


def test_overflow_reversed_ramps_fail():
    # ramps back toward zero would read each flag on its fall
    with pytest.raises(MeasurementError, match="falls"):
        measure.overflow_sweeps(*overflow_sweeps(-1), VDD)


def test_overflow_disturbance_at_the_trip():
    # y steps back by 3% FS once the flag leaves zero, as a trip moves the pin devices
    (time, up, flag_pos), down = overflow_sweeps()
    up = np.where(flag_pos > measure.QUIET_LEVEL * VDD, up - 0.03 * FULL_SCALE, up)
    figures = measure.overflow_sweeps((time, up, flag_pos), down, VDD)
    assert figures["positive_pct"] == pytest.approx(105.0, rel=1e-6)


def test_overflow_flag_up_from_the_start_fails():
    (time, up, _), down = overflow_sweeps()
    early = np.where(time > 0.5e-6, VDD, VDD / 4)
    with pytest.raises(MeasurementError, match="settle"):
        measure.overflow_sweeps((time, up, early), down, VDD)


def test_overflow_swapped_flags():
    # pins swapped: each sweep records the other sign's flag, which stays low there
    (time, up, _), (_, down, _) = overflow_sweeps()
    with pytest.raises(MeasurementError):
        measure.overflow_sweeps((time, up, flag(up, -0.95 * FULL_SCALE, False)),
                                (time, down, flag(down, 1.05 * FULL_SCALE, True)), VDD)


def test_overflow_swapped_sweeps():
    up, down = overflow_sweeps()
    with pytest.raises(MeasurementError):
        measure.overflow_sweeps(down, up, VDD)


def test_overflow_chatter():
    (time, up, flag_pos), down = overflow_sweeps()
    flag_pos = flag_pos.copy()
    flag_pos[450] = 0.0
    with pytest.raises(MeasurementError, match="3 times"):
        measure.overflow_sweeps((time, up, flag_pos), down, VDD)


def test_overflow_never_switches():
    (time, up, _), down = overflow_sweeps()
    with pytest.raises(MeasurementError, match="never"):
        measure.overflow_sweeps((time, up, np.zeros_like(up)), down, VDD)


# ------------------------------------------------------------------------------
# Start-up settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [0.0, 1.0])
def test_settle_time(start):
    time = np.linspace(0, 20e-6, 4001)
    target, band = 0.3 * FULL_SCALE, 0.003 * FULL_SCALE
    release = 2e-6
    y = np.where(time < release, start * FULL_SCALE,
                 target + (start * FULL_SCALE - target) * np.exp(-(time - release) / TAU))
    expected = TAU * math.log(abs(start * FULL_SCALE - target) / band)
    steady = np.full_like(time, 0.55 * FULL_SCALE)
    figures = measure.startup(time, y, steady, release, target, band, (0.4e-6, 0.7e-6), 0.01e-6)
    assert figures["settle_us"] == pytest.approx(expected * 1e6, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_the_later_settling(order):
    time = np.linspace(0, 80e-6, 16001)
    release = 2e-6
    fast = np.where(time < release, 0.0, 0.3e-6 * (1 - np.exp(-(time - release) / 1e-6)))
    slow = np.where(time < release, 0.2e-6, 0.55e-6 - 0.35e-6 * np.exp(-(time - release) / 4e-6))
    y, common_mode = (fast, slow) if order == 1 else (slow - 0.55e-6 + 0.3e-6, fast + 0.25e-6)
    figures = measure.startup(time, y, common_mode, release, 0.3e-6, 3e-9, (0.4e-6, 0.7e-6), 3e-9)
    assert figures["settle_us"] == pytest.approx(4 * math.log(0.35e-6 / 3e-9), rel=2e-3)


def test_startup_latched_common_mode_fails():
    time = np.linspace(0, 20e-6, 2001)
    y = np.zeros_like(time)
    latched = np.full_like(time, 8e-6)
    with pytest.raises(MeasurementError, match="common mode"):
        measure.startup(time, y, latched, 2e-6, 0.0, 1e-8, (0.4e-6, 0.7e-6), 1e-8)


def test_never_settles():
    time = np.linspace(0, 20e-6, 401)
    with pytest.raises(MeasurementError, match="never"):
        measure.settle_time(time, 1e-7 * time / time[-1], 1e-6, 0.5e-6, 1e-9)


def test_settles_too_late():
    time = np.linspace(0, 20e-6, 4001)
    y = 0.3e-6 * (1 - np.exp(-time / 3e-6))
    with pytest.raises(MeasurementError, match="after settling"):
        measure.settle_time(time, y, 0.0, 0.3e-6, 0.3e-6 * math.exp(-19.5 / 3))


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

FREQUENCY = np.logspace(0, 9, 1801)


def loop(gain, *poles):
    response = np.full(FREQUENCY.shape, complex(gain))
    for pole in poles:
        response /= 1 + 1j * FREQUENCY / pole
    return FREQUENCY, response


def test_single_pole_margin():
    expected = 180 - math.degrees(math.atan(math.sqrt(10 ** 2 - 1)))
    assert measure.phase_margin(*loop(10, 1e4)) == pytest.approx(expected, abs=0.02)


def test_margin_past_180_is_unwrapped():
    crossing = math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing))
    margin = measure.phase_margin(*loop(100, 1e3, 1e3, 1e3))
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.05)


def test_never_crosses():
    with pytest.raises(MeasurementError, match="never"):
        measure.phase_margin(*loop(0.9, 1e3))


def test_least_regulator_margin_in_both_orders():
    wide, narrow, cmfb = loop(1000, 100, 1e6), loop(1000, 1e3, 1e6), loop(10, 1e4)
    first = measure.stability([wide, narrow], [cmfb])
    second = measure.stability([narrow, wide], [cmfb])
    assert first == second
    assert first["regulator_margin_deg"] == pytest.approx(measure.phase_margin(*narrow))
    assert first["regulator_margin_deg"] == pytest.approx(51.90, abs=0.02)
    assert first["cmfb_margin_deg"] == pytest.approx(95.74, abs=0.02)


def test_no_regulator():
    with pytest.raises(MeasurementError):
        measure.stability([], [loop(10, 1e4)])


def test_least_cmfb_margin_in_both_orders():
    regulator, wide, narrow = loop(10, 1e4), loop(1000, 100, 1e6), loop(1000, 1e3, 1e6)
    first = measure.stability([regulator], [wide, narrow])
    second = measure.stability([regulator], [narrow, wide])
    assert first == second
    assert first["cmfb_margin_deg"] == pytest.approx(51.90, abs=0.02)


def test_crossover_frequency():
    unity, margin = measure.crossover(*loop(10, 1e4))
    assert unity == pytest.approx(1e4 * math.sqrt(99), rel=1e-3)
    assert margin == pytest.approx(measure.phase_margin(*loop(10, 1e4)))


def follower(gain, *poles):
    frequency, loop_gain = loop(gain, *poles)
    return frequency, np.full(frequency.shape, 0.3 + 0j), 0.3 * loop_gain / (1 + loop_gain)


def test_follower_margin_from_closed_loop():
    figures = measure.buffer_margin(*follower(1000, 1e3, 1e6))
    assert figures["buffer_margin_deg"] == pytest.approx(51.90, abs=0.05)
    assert figures["buffer_crossover_khz"] == pytest.approx(measure.crossover(*loop(1000, 1e3, 1e6))[0] * 1e-3,
                                                            rel=1e-3)


def test_follower_swapped_input_and_output():
    frequency, v_in, v_out = follower(1000, 1e3, 1e6)
    with pytest.raises(MeasurementError):
        measure.buffer_margin(frequency, v_out, v_in)


def test_follower_zero_input():
    frequency, v_in, v_out = follower(1000, 1e3, 1e6)
    v_in[5] = 0
    with pytest.raises(MeasurementError, match="zero"):
        measure.buffer_margin(frequency, v_in, v_out)


def test_loop_record_names():
    figures = measure.loop_record("stability_reg1", *loop(10, 1e4))
    assert list(figures) == ["margin_stability_reg1_deg", "crossover_stability_reg1_khz"]
    assert figures["crossover_stability_reg1_khz"] == pytest.approx(99.50, rel=1e-3)


# ------------------------------------------------------------------------------
# Loop gain from probe records (decks in cases/loopgain)
# ------------------------------------------------------------------------------

TWO_PI = 2 * math.pi


def two_node_analytic(frequency, gm, g12, c3):
    s = 2j * math.pi * frequency
    y11 = 1 / 100e3 + s / (TWO_PI * 100e3 * 100)
    y22 = 1 / 10e3 + s / (TWO_PI * 10e3 * 1e6) + s * c3 / (1 + s * 1e3 * c3)
    return -(g12 * gm) / (y11 * y22)


def tian_analytic(frequency):
    s = 2j * math.pi * frequency
    load = 1 / (1 / 100e3 + s / (TWO_PI * (10e3 * 50e3 / 60e3) * 200e3) + 1 / 100e3)
    return 1000 * 0.1 / (1 + s / (TWO_PI * 1e3)) * load / (10e3 + load)


def analytic_crossover(gain):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(np.angle(gain(low)))


def record(name, names):
    wave = read_waveform(LOOPGAIN / name)
    return wave.scale, *(wave.column(vector) for vector in names)


def two_node_record(name):
    frequency, *vectors = record(name, ("v1a", "v2a", "v1b", "v2b"))
    return frequency, measure.two_node_loop_gain(frequency, *vectors)


def tian_record(name):
    frequency, *vectors = record(name, ("v1", "i1", "v2", "i2"))
    return frequency, measure.tian_loop_gain(frequency, *vectors)


def assert_matches(measured, expected):
    assert np.all(np.abs(np.abs(measured / expected) - 1) < 0.01)
    assert np.all(np.abs(np.degrees(np.angle(measured / expected))) < 1)


TWO_NODE_LOOPS = {
    "stability_reg1.dat":    (1e-3, -1e-3, 100e-12),
    "stability_reg2.dat":    (2e-3, -2e-3, 47e-12),
    "two_node_pull.dat":     (1e-3, -1e-3, 100e-12),
    "two_node_positive.dat": (1e-3, 1e-3, 100e-12),
}


@pytest.mark.parametrize("name", TWO_NODE_LOOPS)
def test_two_node_matches_analytic(name):
    frequency, gain = two_node_record(name)
    assert_matches(gain, two_node_analytic(frequency, *TWO_NODE_LOOPS[name]))


@pytest.mark.parametrize("name, sign", [("stability_reg1.dat", 1), ("two_node_pull.dat", 1),
                                        ("two_node_positive.dat", -1)])
def test_two_node_sign(name, sign):
    _, gain = two_node_record(name)
    assert sign * gain[0].real > 0.99 * abs(gain[0])


@pytest.mark.parametrize("name", ["stability_reg1.dat", "stability_reg2.dat"])
def test_two_node_margin(name):
    frequency, gain = two_node_record(name)
    unity, margin = measure.crossover(frequency, gain)
    expected_unity, expected_margin = analytic_crossover(
        lambda f: two_node_analytic(f, *TWO_NODE_LOOPS[name]))
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_two_node_equals_reduced_admittance_form():
    rng = np.random.default_rng(3)
    frequency = np.logspace(1, 6, 11)
    admittance = rng.normal(size=(11, 2, 2)) + 1j * rng.normal(size=(11, 2, 2))
    impedance = np.linalg.inv(admittance)
    gain = measure.two_node_loop_gain(frequency, impedance[:, 0, 0], impedance[:, 1, 0],
                                      impedance[:, 0, 1], impedance[:, 1, 1])
    expected = -(admittance[:, 0, 1] * admittance[:, 1, 0]
                 / (admittance[:, 0, 0] * admittance[:, 1, 1]))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_two_node_zero_impedance():
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasurementError, match="driving-point"):
        measure.two_node_loop_gain([1.0, 2.0, 3.0], ones, ones, ones, np.zeros(3))


def test_two_node_short_vector():
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasurementError):
        measure.two_node_loop_gain([1.0, 2.0, 3.0], ones, ones, ones, ones[:2])


@pytest.mark.parametrize("name", ["stability_cmfb.dat", "tian_load.dat"])
def test_tian_matches_analytic(name):
    frequency, gain = tian_record(name)
    assert_matches(gain, tian_analytic(frequency))


def test_tian_margin():
    frequency, gain = tian_record("stability_cmfb.dat")
    unity, margin = measure.crossover(frequency, gain)
    expected_unity, expected_margin = analytic_crossover(tian_analytic)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=2e-3)


def test_tian_differs_from_voltage_ratio():
    frequency, v1, _, _, _ = record("stability_cmfb.dat", ("v1", "i1", "v2", "i2"))
    ratio = -v1 / (v1 - 1)
    expected = tian_analytic(frequency)
    assert abs(ratio[0] / expected[0] - 1) > 0.1


def test_tian_swapped_probe_fails():
    frequency, gain = tian_record("tian_swap.dat")
    assert np.max(np.abs(gain / tian_analytic(frequency) - 1)) > 0.1


def test_tian_infinite_gain():
    ones = np.ones(2, dtype=complex)
    zeros = np.zeros(2, dtype=complex)
    with pytest.raises(MeasurementError, match="infinite"):
        measure.tian_loop_gain([1.0, 2.0], ones, zeros, zeros, zeros)


def test_tian_rejects_nan():
    frequency, *vectors = record("stability_cmfb.dat", ("v1", "i1", "v2", "i2"))
    vectors[3] = vectors[3].copy()
    vectors[3][5] = complex(np.nan, 0)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.tian_loop_gain(frequency, *vectors)


# ------------------------------------------------------------------------------
# DAC law
# ------------------------------------------------------------------------------

def test_tuning_law_known():
    k_tau, i_lsb, i_zero = 1.7e-13, 200e-9 / 1024, 3e-9
    words = (448, 704)
    taus = [k_tau / (i_lsb * word + i_zero) for word in words]
    law = measure.tuning_law([i_lsb * word for word in words], taus)
    assert law["k_tau"] == pytest.approx(k_tau, rel=1e-9)
    assert law["i_zero"] == pytest.approx(i_zero, rel=1e-6)


def test_tuning_law_order_does_not_matter():
    k_tau, i_lsb = 2.0e-13, 200e-9 / 1024
    taus = [k_tau / (i_lsb * word) for word in (704, 448)]
    law = measure.tuning_law((i_lsb * 704, i_lsb * 448), taus)
    assert law["k_tau"] == pytest.approx(k_tau, rel=1e-9)
    assert law["i_zero"] == pytest.approx(0, abs=1e-15)


def test_tuning_law_rising_tau_fails():
    with pytest.raises(MeasurementError):
        measure.tuning_law((87.5e-9, 137.5e-9), (1.5e-6, 2.0e-6))


def test_tuning_law_one_word_fails():
    with pytest.raises(MeasurementError):
        measure.tuning_law((87.5e-9, 87.5e-9), (2.0e-6, 1.5e-6))


# ------------------------------------------------------------------------------
# Noise shares
# ------------------------------------------------------------------------------

def test_noise_shares_group_and_add():
    devices = {"m.xtile.xcore.xm3.m": 3e-9, "m.xtile.xcore.xm11.m": 0.0, "m.xtile.xoutp.xmno.m": 4e-9,
               "m.xtile.xdac.xpl.m": 0.0}
    shares = measure.noise_shares(devices, 5e-9)
    assert shares["tuning"] == pytest.approx(3e-9)
    assert shares["output"] == pytest.approx(4e-9)
    assert shares["dac"] == 0 and shares["other"] == 0


def test_noise_shares_must_add_to_total():
    with pytest.raises(MeasurementError, match="add to"):
        measure.noise_shares({"m.xtile.xcore.xm3.m": 3e-9}, 5e-9)


def test_noise_shares_reject_negative():
    with pytest.raises(MeasurementError):
        measure.noise_shares({"m.xtile.xcore.xm3.m": -3e-9, "m.xtile.xoutp.xmno.m": 4e-9}, 5e-9)


# ------------------------------------------------------------------------------
# Tuning current after word steps (dac_settling bench)
# ------------------------------------------------------------------------------

RESET = 2e-6
HALF  = 2.865e-6
EDGES = (10e-6, 25e-6, 40e-6, 55e-6)


def word_steps(time, levels, taus):
    current = np.full_like(time, levels[0])
    for t_step, before, after, tau in zip(EDGES[:-1], levels[:-1], levels[1:], taus):
        later = time >= t_step
        current[later] = after + (before - after) * np.exp(-(time[later] - t_step) / tau)
    return current


def window_error(before, after, tau, start, stop):
    return (before - after) / after * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


def expected_error(before, after, tau):
    first = window_error(before, after, tau, RESET, RESET + HALF)
    second = window_error(before, after, tau, 2 * RESET + HALF, 2 * (RESET + HALF))
    return (first + second) / 2, first


def test_dac_settling_known():
    time = uneven_time(EDGES[-1])
    current = word_steps(time, (100e-9, 150e-9, 150e-9, 150e-9), (0.6e-6, 0.6e-6, 0.6e-6))
    figures = measure.dac_settling(time, {"itl": current}, list(zip(EDGES[:-1], EDGES[1:])), RESET, HALF)
    error, first = expected_error(100e-9, 150e-9, 0.6e-6)
    assert figures["error_pct"] == pytest.approx(100 * abs(error), rel=2e-3)
    assert figures["first_half_pct"] == pytest.approx(100 * abs(first), rel=2e-3)
    assert figures["settle_us"] == pytest.approx(0.6 * math.log((50 / 150) / 0.002), rel=2e-3)


def test_dac_settling_step_down_is_a_magnitude():
    time = uneven_time(EDGES[-1])
    current = word_steps(time, (150e-9, 100e-9, 100e-9, 100e-9), (0.6e-6, 0.6e-6, 0.6e-6))
    figures = measure.dac_settling(time, {"itl": current}, list(zip(EDGES[:-1], EDGES[1:])), RESET, HALF)
    error, _ = expected_error(150e-9, 100e-9, 0.6e-6)
    assert error > 0
    assert figures["error_pct"] == pytest.approx(100 * error, rel=2e-3)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_dac_settling_worst_in_both_orders(order):
    time = uneven_time(EDGES[-1])
    taus = {"fast": (0.3e-6,) * 3, "slow": (0.3e-6, 0.8e-6, 0.3e-6)}
    levels = (100e-9, 120e-9, 160e-9, 140e-9)
    outputs = {name: word_steps(time, levels, taus[name]) for name in order}
    figures = measure.dac_settling(time, outputs, list(zip(EDGES[:-1], EDGES[1:])), RESET, HALF)
    error, _ = expected_error(120e-9, 160e-9, 0.8e-6)
    assert figures["error_pct"] == pytest.approx(100 * abs(error), rel=2e-3)


def test_dac_settling_unsettled_tail_fails():
    time = uneven_time(EDGES[-1])
    current = word_steps(time, (100e-9, 150e-9, 150e-9, 150e-9), (5e-6, 0.3e-6, 0.3e-6))
    with pytest.raises(MeasurementError, match="still moves"):
        measure.dac_settling(time, {"itl": current}, list(zip(EDGES[:-1], EDGES[1:])), RESET, HALF)


def test_dac_settling_short_segment_fails():
    time = uneven_time(EDGES[-1])
    current = word_steps(time, (100e-9, 150e-9, 150e-9, 150e-9), (0.3e-6,) * 3)
    with pytest.raises(MeasurementError, match="settled tail"):
        measure.dac_settling(time, {"itl": current}, [(10e-6, 18e-6)], RESET, HALF)


def test_dac_settling_rejects_nan():
    time = uneven_time(EDGES[-1])
    current = word_steps(time, (100e-9, 150e-9, 150e-9, 150e-9), (0.3e-6,) * 3)
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasurementError):
        measure.dac_settling(time, {"itl": current}, list(zip(EDGES[:-1], EDGES[1:])), RESET, HALF)


def test_dac_settling_step_outside_record_fails():
    time = uneven_time(EDGES[-1])
    current = word_steps(time, (100e-9, 150e-9, 150e-9, 150e-9), (0.3e-6,) * 3)
    with pytest.raises(MeasurementError, match="outside"):
        measure.dac_settling(time, {"itl": current}, [(40e-6, 60e-6)], RESET, HALF)
