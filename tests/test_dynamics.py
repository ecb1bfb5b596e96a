# ==============================================================================
# test_dynamics.py  Tests of the trial, loop and overload figures
# ==============================================================================

import math

import numpy as np
import pytest

from cuetau import calibrate, measure, post
from cuetau.measure import FULL_SCALE, MeasurementError

TAU     = 1.6e-6
X_TRIAL = 0.5e-6
VDD     = 1.8
WINDOW  = (0.4e-6, 0.7e-6)


# ------------------------------------------------------------------------------
# Trial halves with a rate that falls linearly with the output
# ------------------------------------------------------------------------------
# dy/dt = r0 (1 - a y/FS) after a dead time, so every crossing time is known.

def crossing(level, release, lag, fall, rate=X_TRIAL / TAU):
    if fall == 0:
        return release + lag + level * FULL_SCALE / rate
    return release + lag - FULL_SCALE / (fall * rate) * math.log(1 - fall * level)


def half_output(time, release, end, lag, fall, rate=X_TRIAL / TAU):
    running = np.clip(time - release - lag, 0, None)
    if fall == 0:
        y = rate * running
    else:
        y = FULL_SCALE / fall * (1 - np.exp(-fall * rate * running / FULL_SCALE))
    return np.where((time >= release) & (time < end), y, 0.0)


def trial_record(lag_pos=0.3e-6, fall_pos=0.2, lag_neg=0.2e-6, fall_neg=0.1, common=(0.52e-6, 0.51e-6)):
    halves = ((2e-6, 8e-6), (10e-6, 16e-6))
    time = np.linspace(0, 16e-6, 32001)
    y = (half_output(time, *halves[0], lag_pos, fall_pos) - half_output(time, *halves[1], lag_neg, fall_neg))
    flag_pos = np.where((time > crossing(0.9, halves[0][0], lag_pos, fall_pos) + 25e-9) & (time < 8e-6), VDD, 0.0)
    flag_neg = np.where(time > crossing(0.9, halves[1][0], lag_neg, fall_neg) + 25e-9, VDD, 0.0)
    common_mode = np.where(time < 9e-6, common[0], common[1])
    return time, y, common_mode, flag_pos, flag_neg, halves


def expected_half(release, lag, fall):
    rate_start = 0.1 * FULL_SCALE / (crossing(0.3, release, lag, fall) - crossing(0.2, release, lag, fall))
    rate_end = 0.1 * FULL_SCALE / (crossing(0.9, release, lag, fall) - crossing(0.8, release, lag, fall))
    start = crossing(0.2, release, lag, fall) - 0.2 * FULL_SCALE / rate_start
    return {"ratio": 100 * (rate_end / rate_start - 1), "lag": start - release,
            "time": crossing(0.9, release, lag, fall) + 25e-9 - release, "tau": X_TRIAL / rate_start}


def test_trial_known_halves():
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record()
    found = measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)
    for name, release, lag, fall in (("pos", 2e-6, 0.3e-6, 0.2), ("neg", 10e-6, 0.2e-6, 0.1)):
        expected = expected_half(release, lag, fall)
        assert found[f"rate_ratio_{name}_pct"] == pytest.approx(expected["ratio"], abs=0.02)
        assert found[f"lag_{name}_us"] == pytest.approx(expected["lag"] * 1e6, abs=1e-3)
        assert found[f"time_{name}_us"] == pytest.approx(expected["time"] * 1e6, abs=1e-3)
        assert found[f"tau_{name}_us"] == pytest.approx(expected["tau"] * 1e6, rel=1e-3)
        # local rate r0 (1 - a y) over the rate from 0.2 to 0.3 FS
        rate_start = X_TRIAL / expected["tau"]
        for level in measure.PROFILE_LEVELS:
            low = crossing(level - measure.PROFILE_SPAN, release, lag, fall)
            high = crossing(level + measure.PROFILE_SPAN, release, lag, fall)
            local = 2 * measure.PROFILE_SPAN * FULL_SCALE / (high - low)
            assert found[f"profile_{name}_{round(100 * level)}"] == pytest.approx(local / rate_start, abs=2e-3)
    # 100 (ln(0.96/0.94)/ln(0.84/0.82) - 1) for a = 0.2
    assert found["rate_ratio_pos_pct"] == pytest.approx(-12.63, abs=0.02)
    assert found["common_mode_pos_ua"] == pytest.approx(0.52)
    assert found["common_mode_neg_ua"] == pytest.approx(0.51)


@pytest.mark.parametrize("level", [0.05, -0.05])
def test_trial_read_from_release_level(level):
    # the same halves on a reset level 5% FS off zero, flags unchanged
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record()
    reference = measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)
    shifted = measure.trial(time, y + level * FULL_SCALE, common_mode, flag_pos, flag_neg, halves,
                            X_TRIAL, VDD, WINDOW)
    for key, value in reference.items():
        if key.startswith("release_level"):
            continue
        assert shifted[key] == pytest.approx(value, rel=1e-6, abs=1e-9), key
    assert shifted["release_level_pos_pct"] == pytest.approx(100 * level)
    assert shifted["release_level_neg_pct"] == pytest.approx(-100 * level)
    assert reference["release_level_pos_pct"] == pytest.approx(0)


def test_trial_straight_ramp():
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record(fall_pos=0, fall_neg=0)
    found = measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)
    assert found["rate_ratio_pct"] == pytest.approx(0, abs=0.01)
    assert found["tau_pos_us"] == pytest.approx(TAU * 1e6, rel=1e-3)
    assert found["lag_pos_us"] == pytest.approx(0.3, abs=1e-3)
    assert found["flag_over_tau_pos"] == pytest.approx((1.8 * TAU + 0.3e-6 + 25e-9) / TAU, abs=2e-3)


@pytest.mark.parametrize("falls", [(0.2, 0.1), (0.1, 0.2)])
def test_trial_worst_ratio_in_both_orders(falls):
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record(fall_pos=falls[0], fall_neg=falls[1])
    found = measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)
    worse = min(found["rate_ratio_pos_pct"], found["rate_ratio_neg_pct"])
    assert found["rate_ratio_pct"] == worse
    assert found["rate_ratio_pct"] == pytest.approx(expected_half(2e-6, 0.3e-6, 0.2)["ratio"], abs=0.5)


def test_trial_worst_ratio_keeps_sign():
    # a rate that rises near full scale gives a positive deviation
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record(fall_pos=-0.2, fall_neg=0.1)
    found = measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)
    assert found["rate_ratio_pct"] > 10


def test_trial_swapped_flags_fail():
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record()
    with pytest.raises(MeasurementError):
        measure.trial(time, y, common_mode, flag_neg, flag_pos, halves, X_TRIAL, VDD, WINDOW)


def test_trial_inverted_output_fails():
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record()
    with pytest.raises(MeasurementError):
        measure.trial(time, -y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)


def test_trial_disturbed_release_fails():
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record(common=(0.52e-6, 0.36e-6))
    with pytest.raises(MeasurementError, match="neg release"):
        measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)


def test_trial_half_short_of_full_scale_fails():
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record()
    halves = ((2e-6, 3.2e-6), halves[1])
    with pytest.raises(MeasurementError):
        measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)


def test_trial_nan_fails():
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record()
    y[5000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.trial(time, y, common_mode, flag_pos, flag_neg, halves, X_TRIAL, VDD, WINDOW)


# ------------------------------------------------------------------------------
# Loop gain: integrator with known poles
# ------------------------------------------------------------------------------

def pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def loop_chain(frequency, f_unity=100e3, poles=(800e3, 250e3, 1.5e6)):
    jw = 2j * math.pi * frequency
    error = np.ones_like(jw)
    core_in = error * pole(frequency, poles[0])
    capacitor = -core_in * 2 * math.pi * f_unity / jw
    source = capacitor * pole(frequency, poles[1])
    y = -source * pole(frequency, poles[2])
    closed = y / (1 + y)
    chain = [("error", error, 0), ("input", core_in, 0), ("integration", capacitor, 90),
             ("tuning", source, 0), ("output", y, 180)]
    # scale the chain to the closed-loop error, as a bench records it
    chain = [(name, signal * (1 - closed), nominal) for name, signal, nominal in chain]
    return closed, chain


FREQUENCY = np.logspace(3, 7, 161)


def test_excess_phase_one_pole():
    for corner in (300e3, 1e6):
        jw = 2j * math.pi * FREQUENCY
        loop = 2 * math.pi * 100e3 / jw * pole(FREQUENCY, corner)
        excess = measure.excess_phase(FREQUENCY, loop / (1 + loop), 100e3)
        assert excess == pytest.approx(math.degrees(math.atan(100e3 / corner)), abs=0.02)


def test_excess_phase_between_sweep_points():
    jw = 2j * math.pi * FREQUENCY
    loop = 2 * math.pi * 100e3 / jw * pole(FREQUENCY, 400e3)
    excess = measure.excess_phase(FREQUENCY, loop / (1 + loop), 123e3)
    assert excess == pytest.approx(math.degrees(math.atan(123 / 400)), abs=0.05)


def test_excess_phase_positive_feedback_fails():
    jw = 2j * math.pi * FREQUENCY
    loop = -2 * math.pi * 100e3 / jw * pole(FREQUENCY, 400e3)
    with pytest.raises(MeasurementError, match="not an integrator"):
        measure.excess_phase(FREQUENCY, loop / (1 + loop), 100e3)


def test_excess_phase_outside_sweep_fails():
    closed, _ = loop_chain(FREQUENCY)
    with pytest.raises(MeasurementError, match="outside"):
        measure.excess_phase(FREQUENCY, closed, 20e6)


def test_loop_stage_lags():
    closed, chain = loop_chain(FREQUENCY)
    found = measure.loop_phases(FREQUENCY, closed, chain, 100e3)
    expected = [math.degrees(math.atan(100e3 / corner)) for corner in (800e3, 250e3, 1.5e6)]
    assert found["lag_input_deg"] == pytest.approx(expected[0], abs=0.02)
    assert found["lag_integration_deg"] == pytest.approx(0, abs=0.02)
    assert found["lag_tuning_deg"] == pytest.approx(expected[1], abs=0.02)
    assert found["lag_output_deg"] == pytest.approx(expected[2], abs=0.02)
    assert found["excess_phase_deg"] == pytest.approx(sum(expected), abs=0.05)
    assert 70 < found["loop_unity_khz"] < 100


def test_loop_error_taken_as_input_fails():
    closed, chain = loop_chain(FREQUENCY)
    chain[0] = ("error", np.ones_like(closed), 0)
    with pytest.raises(MeasurementError, match="add to"):
        measure.loop_phases(FREQUENCY, closed, chain, 100e3)


def test_loop_inverted_probe_fails():
    closed, chain = loop_chain(FREQUENCY)
    chain[2] = (chain[2][0], -chain[2][1], chain[2][2])
    with pytest.raises(MeasurementError, match="add to"):
        measure.loop_phases(FREQUENCY, closed, chain, 100e3)


def test_loop_nan_fails():
    closed, chain = loop_chain(FREQUENCY)
    closed = closed.copy()
    closed[10] = complex(np.nan, 0)
    with pytest.raises(MeasurementError, match="not finite"):
        measure.loop_phases(FREQUENCY, closed, chain, 100e3)


# ------------------------------------------------------------------------------
# Overload recovery: exponential returns of output and common mode
# ------------------------------------------------------------------------------

def overload_record(tau_y=(1e-6, 1.5e-6), tau_cm=(3e-6, 2e-6), peak=1.5e-6, stop=40e-6):
    time = np.linspace(0, stop, 40001)
    y = np.zeros_like(time)
    common_mode = np.full_like(time, 0.55e-6)
    events = ((5e-6, 10e-6, 20e-6, 1), (20e-6, 25e-6, stop, -1))
    for (start, end, _, sign), t_y, t_cm in zip(events, tau_y, tau_cm):
        during = (time >= start) & (time < end)
        y[during] = sign * peak * np.clip((time[during] - start) / 2e-6, 0, 1)
        common_mode[during] = 0.55e-6 + 0.5e-6 * np.clip((time[during] - start) / 2e-6, 0, 1)
        after = time >= end
        y[after] += sign * peak * np.exp(-(time[after] - end) / t_y)
        common_mode[after] += 0.5e-6 * np.exp(-(time[after] - end) / t_cm)
    return time, y, common_mode, events


def expected_recovery(tau_y, tau_cm, peak=1.5e-6):
    return max(tau_y * math.log(peak / 1e-8), tau_cm * math.log(0.5 / 0.15)) * 1e6


def test_overload_known_recovery():
    time, y, common_mode, events = overload_record()
    found = measure.overload(time, y, common_mode, events, 1e-8, WINDOW)
    assert found["recovery_pos_us"] == pytest.approx(expected_recovery(1e-6, 3e-6), abs=0.01)
    assert found["recovery_neg_us"] == pytest.approx(expected_recovery(1.5e-6, 2e-6), abs=0.01)
    assert found["peak_common_mode_ua"] == pytest.approx(1.05, abs=0.01)


def test_overload_common_mode_sets_recovery():
    time, y, common_mode, events = overload_record(tau_y=(0.3e-6, 0.3e-6), tau_cm=(5e-6, 4e-6))
    found = measure.overload(time, y, common_mode, events, 1e-8, WINDOW)
    assert found["recovery_pos_us"] == pytest.approx(5 * math.log(0.5 / 0.15), abs=0.01)


@pytest.mark.parametrize("taus", [(1e-6, 1.5e-6), (1.5e-6, 1e-6)])
def test_overload_worst_in_both_orders(taus):
    time, y, common_mode, events = overload_record(tau_y=taus, tau_cm=(1e-6, 1e-6))
    found = measure.overload(time, y, common_mode, events, 1e-8, WINDOW)
    assert found["recovery_us"] == pytest.approx(expected_recovery(1.5e-6, 1e-6), abs=0.01)


def test_overload_no_recovery_in_record_fails():
    time, y, common_mode, events = overload_record(tau_y=(1e-6, 3e-6), stop=35e-6)
    with pytest.raises(MeasurementError, match="no recovery|record ends"):
        measure.overload(time, y, common_mode, events, 1e-8, WINDOW)


def test_overload_common_mode_left_outside_fails():
    time, y, common_mode, events = overload_record()
    common_mode[time > 30e-6] = 0.3e-6
    with pytest.raises(MeasurementError, match="no recovery"):
        measure.overload(time, y, common_mode, events, 1e-8, WINDOW)


def test_overload_swapped_sign_fails():
    time, y, common_mode, events = overload_record()
    with pytest.raises(MeasurementError, match="never reaches"):
        measure.overload(time, -y, common_mode, events, 1e-8, WINDOW)


def test_overload_nan_fails():
    time, y, common_mode, events = overload_record()
    common_mode[300] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.overload(time, y, common_mode, events, 1e-8, WINDOW)


# ------------------------------------------------------------------------------
# Controller count and self-calibrated frequency
# ------------------------------------------------------------------------------

def test_controller_count_known():
    # floor(331.95) + 3 - 5 and floor(332.35) + 3 - 5
    assert measure.controller_count((3.3195e-6, 3.3235e-6), 10e-9, 5) == 329 + 330


def test_controller_count_floors_at_zero():
    assert measure.controller_count((15e-9, 3.0049e-6), 10e-9, 5) == 0 + 298


@pytest.mark.parametrize("times, offset", [((), 5), ((3e-6, 0.0), 5), ((3e-6, 3e-6), -1), ((3e-6, 3e-6), 2.5)])
def test_controller_count_rejects(times, offset):
    with pytest.raises(MeasurementError):
        measure.controller_count(times, 10e-9, offset)


def test_self_calibrated_frequency():
    assert measure.self_calibrated(99.94, 600, 573) == pytest.approx(99.94 * 600 / 573)
    assert measure.self_calibrated(99.94, 546, 573) < 99.94
    with pytest.raises(MeasurementError):
        measure.self_calibrated(99.94, 0, 573)


def test_controller_parameters_from_rtl():
    found = calibrate.controller_parameters()
    assert found["TARGET"] == 573
    assert found["COUNT_OFFSET"] == 3 + found["FLAG_DELAY"] + found["TRIAL_EXCESS"]


def test_controller_parameters_signed(tmp_path, monkeypatch):
    rtl = tmp_path / "controller.sv"
    rtl.write_text("parameter int TARGET = 573,\nparameter int FLAG_DELAY = -2,\n"
                   "parameter int TRIAL_EXCESS = 7,\nparameter int COUNT_OFFSET = 3 + FLAG_DELAY + TRIAL_EXCESS\n")
    monkeypatch.setattr(calibrate, "CONTROLLER", rtl)
    assert calibrate.controller_parameters() == {"TARGET": 573, "FLAG_DELAY": -2, "TRIAL_EXCESS": 7,
                                                 "COUNT_OFFSET": 8}


@pytest.mark.parametrize("text", ["", "parameter int TARGET = 573,\n",
                                  "parameter int TARGET = 573,\nparameter int FLAG_DELAY = 1,\n"
                                  "parameter int TRIAL_EXCESS = 2,\nparameter int COUNT_OFFSET = 5\n",
                                  "parameter int TARGET = 573,\nparameter int FLAG_DELAY = 1,\n"
                                  "parameter int FLAG_DELAY = 2,\nparameter int TRIAL_EXCESS = 2,\n"
                                  "parameter int COUNT_OFFSET = 3 + FLAG_DELAY + TRIAL_EXCESS\n"])
def test_controller_parameters_garbled(tmp_path, monkeypatch, text):
    rtl = tmp_path / "controller.sv"
    rtl.write_text(text)
    monkeypatch.setattr(calibrate, "CONTROLLER", rtl)
    with pytest.raises(calibrate.RunError):
        calibrate.controller_parameters()


def test_controller_parameters_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(calibrate, "CONTROLLER", tmp_path / "absent.sv")
    with pytest.raises(OSError):
        calibrate.controller_parameters()


# ------------------------------------------------------------------------------
# Command line on run folders
# ------------------------------------------------------------------------------

def write_columns(path, names, *columns):
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_trial_folder(folder):
    time, y, common_mode, flag_pos, flag_neg, halves = trial_record()
    write_columns(folder / "trial.dat", ("time", "y", "common_mode", "ovf_pos", "ovf_neg"),
                  time, y, common_mode, flag_pos, flag_neg)
    (folder / "trial.par").write_text(
        f"t_release_pos {halves[0][0]}\nt_reset_pos {halves[0][1]}\nt_release_neg {halves[1][0]}\n"
        f"t_reset_neg {halves[1][1]}\nx_trial {X_TRIAL}\nvdd {VDD}\ncm_low 0.4e-6\ncm_high 0.7e-6\n")


def write_loop_folder(folder, common_mode=0.55e-6):
    closed, chain = loop_chain(FREQUENCY, poles=(800e3, 250e3, 1.5e6))
    error, core_in, capacitor, source, y = (signal for _, signal, _ in chain)
    core_out = y * (1 + 1j * FREQUENCY / 1e6)
    names = ["frequency"]
    columns = [FREQUENCY]
    for name, signal in (("error", error), ("core_in", core_in), ("capacitor", capacitor),
                         ("source", source), ("core_out", core_out), ("y", y)):
        names += [name, name]
        columns += [signal.real, signal.imag]
    write_columns(folder / "loop.dat", names, *columns)
    (folder / "loop.par").write_text(f"common_mode {common_mode}\ny_dc 0\ncm_low 0.4e-6\ncm_high 0.7e-6\nx_ac 1\n")


def write_overload_folder(folder):
    time, y, common_mode, events = overload_record()
    write_columns(folder / "overload.dat", ("time", "y", "common_mode"), time, y, common_mode)
    (folder / "overload.par").write_text(
        f"t_start_pos {events[0][0]}\nt_end_pos {events[0][1]}\nt_start_neg {events[1][0]}\n"
        f"t_end_neg {events[1][1]}\nt_stop {events[1][2]}\nband 1e-8\ncm_low 0.4e-6\ncm_high 0.7e-6\n")


def run(capsys, *arguments):
    code = post.main(list(arguments))
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


def test_post_trial(capsys, tmp_path):
    write_trial_folder(tmp_path)
    code, figures, _ = run(capsys, "trial", str(tmp_path))
    assert code == 0
    assert figures["rate_ratio_pct"] == pytest.approx(expected_half(2e-6, 0.3e-6, 0.2)["ratio"], abs=0.05)


def test_post_loop(capsys, tmp_path):
    write_loop_folder(tmp_path)
    code, figures, _ = run(capsys, "loop", str(tmp_path))
    assert code == 0
    expected = [math.degrees(math.atan(0.1 / ratio)) for ratio in (0.8, 0.25, 1.0, 1.5)]
    assert figures["excess_phase_deg"] == pytest.approx(expected[0] + expected[1] + expected[3], abs=0.05)
    assert figures["lag_output_device_deg"] == pytest.approx(expected[3] - expected[2], abs=0.02)
    assert figures["lag_output_mirror_deg"] == pytest.approx(expected[2], abs=0.02)
    assert figures["common_mode_ua"] == pytest.approx(0.55)


def test_post_loop_locked_operating_point_fails(capsys, tmp_path):
    write_loop_folder(tmp_path, common_mode=4.7e-6)
    code, figures, error = run(capsys, "loop", str(tmp_path))
    assert code == 1 and not figures and "operating point" in error


def test_post_overload(capsys, tmp_path):
    write_overload_folder(tmp_path)
    code, figures, _ = run(capsys, "overload", str(tmp_path))
    assert code == 0
    assert figures["recovery_us"] == pytest.approx(expected_recovery(1.5e-6, 2e-6), abs=0.01)


@pytest.mark.parametrize("bench, writer, data, key", [
    ("trial", write_trial_folder, "trial", "t_reset_neg"),
    ("loop", write_loop_folder, "loop", "x_ac"),
    ("overload", write_overload_folder, "overload", "t_stop"),
])
def test_post_missing_key_fails(capsys, tmp_path, bench, writer, data, key):
    writer(tmp_path)
    path = tmp_path / f"{data}.par"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(key)))
    code, figures, error = run(capsys, bench, str(tmp_path))
    assert code == 1 and not figures and key in error


@pytest.mark.parametrize("bench, writer", [("trial", write_trial_folder), ("loop", write_loop_folder),
                                           ("overload", write_overload_folder)])
def test_post_garbled_record_fails(capsys, tmp_path, bench, writer):
    writer(tmp_path)
    path = tmp_path / f"{bench}.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(capsys, bench, str(tmp_path))
    assert code == 1 and not figures


@pytest.mark.parametrize("bench", ["trial", "loop", "overload"])
def test_post_missing_record_fails(capsys, tmp_path, bench):
    code, figures, _ = run(capsys, bench, str(tmp_path))
    assert code == 1 and not figures
