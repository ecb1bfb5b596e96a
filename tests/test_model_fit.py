# ==============================================================================
# test_model_fit.py  Tests of the model settings and the model itself
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cuetau import model_fit
from cuetau.measure import FULL_SCALE, MeasurementError

ROOT  = Path(__file__).resolve().parent.parent
I_LSB = 200e-9 / 1024
DRIVE = 0.5e-6
VDD   = 1.8
STEP  = 1e-9


# ------------------------------------------------------------------------------
# Records made from the law itself
# ------------------------------------------------------------------------------
# dy/dt = (u - g y - q y|y|/FS)/tau after a dead time, from a release level

def law_rate(y, drive, loss, bend, tau):
    return (drive - loss * y - bend * y * np.abs(y) / FULL_SCALE) / tau


def half_output(drive, loss, bend, tau, lag, start, length):
    time = np.arange(0.0, length, STEP)
    y = np.empty_like(time)
    y[0] = start
    for index in range(1, len(time)):
        now = y[index - 1]
        if time[index] < lag + STEP / 2:
            y[index] = start
            continue
        k1 = law_rate(now, drive, loss, bend, tau)
        k2 = law_rate(now + STEP / 2 * k1, drive, loss, bend, tau)
        k3 = law_rate(now + STEP / 2 * k2, drive, loss, bend, tau)
        k4 = law_rate(now + STEP * k3, drive, loss, bend, tau)
        y[index] = now + STEP / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return time, y


def half_record(sign, tau, lag, bend, loss=0.02, start=0.0, threshold=0.9e-6, delay=20e-9, release=1e-6):
    length = 3.0 * tau + lag
    time, y = half_output(sign * DRIVE, loss, bend, tau, lag, start, length)
    time = np.concatenate([[0.0], time + release])
    y = np.concatenate([[start], y])
    crossed = time[np.flatnonzero(sign * y >= threshold)[0]]
    flag = np.where(time > crossed + delay, VDD, 0.0)
    return time, y, flag, release, time[-1]


def half_of(sign, tau, lag, bend, **keys):
    time, y, flag, release, end = half_record(sign, tau, lag, bend, **keys)
    return model_fit.trial_half(time, y, flag, release, end, sign, keys.get("threshold", 0.9e-6), VDD)


# ------------------------------------------------------------------------------
# DAC law
# ------------------------------------------------------------------------------

def dac_currents(errors, zero=40e-12):
    return {0: zero, **{1 << k: zero + I_LSB * (1 << k) * (1 + errors[k]) for k in range(10)}}


def test_bit_errors_known():
    errors = [0.1 * (k - 5) / 5 for k in range(10)]
    zero, found = model_fit.bit_errors(dac_currents(errors), I_LSB)
    assert zero == pytest.approx(40e-12)
    assert found == pytest.approx(errors, abs=1e-9)
    assert model_fit.dac_current(3, zero, found, I_LSB) == pytest.approx(40e-12 + I_LSB * (0.9 + 2 * 0.92))


def test_bit_errors_missing_word_fails():
    currents = dac_currents([0.0] * 10)
    del currents[64]
    with pytest.raises(MeasurementError):
        model_fit.bit_errors(currents, I_LSB)


def test_bit_errors_dead_bit_fails():
    currents = dac_currents([0.0] * 10)
    currents[8] = currents[0]
    with pytest.raises(MeasurementError):
        model_fit.bit_errors(currents, I_LSB)


# ------------------------------------------------------------------------------
# Trial halves
# ------------------------------------------------------------------------------

def test_trial_half_linear_ramp():
    tau = 1.5e-6
    time, y, flag, release, end = half_record(1, tau, 50e-9, 0.0, loss=0.0, delay=30e-9)
    half = model_fit.trial_half(time, y, flag, release, end, 1, 0.9e-6, VDD)
    expected = [50e-9 + level * FULL_SCALE * tau / DRIVE for level in model_fit.LEVELS]
    assert half["times"] == pytest.approx(expected, abs=1.5e-9)
    assert half["delay"] == pytest.approx(30e-9, abs=1.5e-9)
    assert half["flag"] == pytest.approx(expected[-1] + 30e-9, abs=2e-9)


def test_trial_half_negative_from_its_release_level():
    half = half_of(-1, 1.5e-6, 50e-9, 0.0, loss=0.0, start=-0.05e-6, delay=10e-9)
    expected = [50e-9 + (level * FULL_SCALE - 0.05e-6) * 1.5e-6 / DRIVE for level in model_fit.LEVELS]
    assert half["start"] == pytest.approx(-0.05e-6)
    assert half["times"] == pytest.approx(expected, abs=1.5e-9)
    assert half["delay"] == pytest.approx(10e-9, abs=1.5e-9)


def test_trial_half_inverted_output_fails():
    time, y, flag, release, end = half_record(1, 1.5e-6, 50e-9, 0.0)
    with pytest.raises(MeasurementError):
        model_fit.trial_half(time, -y, flag, release, end, 1, 0.9e-6, VDD)


def test_trial_half_release_beyond_first_level_fails():
    time, y, flag, release, end = half_record(1, 1.5e-6, 50e-9, 0.0, start=0.25e-6)
    with pytest.raises(MeasurementError):
        model_fit.trial_half(time, y, flag, release, end, 1, 0.9e-6, VDD)


def test_trial_half_nan_fails():
    time, y, flag, release, end = half_record(1, 1.5e-6, 50e-9, 0.0)
    y[500] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.trial_half(time, y, flag, release, end, 1, 0.9e-6, VDD)


# ------------------------------------------------------------------------------
# Rate law of one half
# ------------------------------------------------------------------------------

def test_fit_half_recovers_the_law():
    halves = [half_of(1, 2.1e-6, 60e-9, 0.03), half_of(1, 1.3e-6, 60e-9, 0.03)]
    fit = model_fit.fit_half(halves, DRIVE, 0.02, 1)
    assert fit["bend"] == pytest.approx(0.03, abs=1e-3)
    assert fit["lag"] == pytest.approx(60e-9, abs=1.5e-9)
    assert fit["taus"] == pytest.approx([2.1e-6, 1.3e-6], rel=1e-3)


def test_fit_half_words_in_both_orders():
    halves = [half_of(-1, 1.3e-6, 40e-9, -0.02), half_of(-1, 2.1e-6, 40e-9, -0.02)]
    fit = model_fit.fit_half(halves, -DRIVE, 0.02, -1)
    assert fit["bend"] == pytest.approx(-0.02, abs=1e-3)
    assert fit["taus"] == pytest.approx([1.3e-6, 2.1e-6], rel=1e-3)


def test_fit_half_one_word_fails():
    with pytest.raises(MeasurementError):
        model_fit.fit_half([half_of(1, 1.5e-6, 60e-9, 0.0)], DRIVE, 0.02, 1)


def test_fit_half_drive_of_the_other_sign_fails():
    halves = [half_of(1, 2.1e-6, 60e-9, 0.0), half_of(1, 1.3e-6, 60e-9, 0.0)]
    with pytest.raises(MeasurementError):
        model_fit.fit_half(halves, -DRIVE, 0.02, 1)


def test_delay_law_known():
    delay, slope = model_fit.delay_law([1 / 2e-6, 1 / 1e-6], [30e-9, 10e-9])
    assert slope == pytest.approx(-20e-9 / 0.5e6)
    assert delay == pytest.approx(50e-9)
    with pytest.raises(MeasurementError):
        model_fit.delay_law([1e6, 1e6], [30e-9, 10e-9])


# ------------------------------------------------------------------------------
# Whole settings
# ------------------------------------------------------------------------------

def known_tile():
    k_tau, i_zero = 2.0e-13, 5e-9
    errors = [0.01 * ((-1) ** k) for k in range(10)]
    currents = dac_currents(errors, zero=0.0)
    taus = {word: k_tau / (model_fit.dac_current(word, 0.0, errors, I_LSB) + i_zero) for word in (459, 811)}
    trials = {word: {"pos": half_of(1, taus[word] * 0.99, 60e-9, 0.02, start=3e-9, delay=10e-9),
                     "neg": half_of(-1, taus[word] * 1.01, 70e-9, 0.01, start=-1e-9, delay=20e-9)}
              for word in taus}
    return k_tau, i_zero, errors, currents, trials


def test_model_settings_known_tile():
    k_tau, i_zero, errors, currents, trials = known_tile()
    settings, quality = model_fit.model_settings(currents, trials, 0.0, 0.02, (0.9e-6, 0.9e-6), DRIVE, I_LSB)
    assert settings["k_tau"] == pytest.approx(k_tau, rel=2e-3)
    assert settings["i_zero"] == pytest.approx(i_zero, abs=0.3e-9)
    assert [settings[f"bit_error{k}"] for k in range(10)] == pytest.approx(errors, abs=1e-9)
    assert settings["scale_pos"] == pytest.approx(0.99, abs=1e-3)
    assert settings["scale_neg"] == pytest.approx(1.01, abs=1e-3)
    assert settings["lag_pos"] == pytest.approx(60e-9, abs=2e-9)
    assert settings["lag_neg"] == pytest.approx(70e-9, abs=2e-9)
    assert settings["bend_pos"] == pytest.approx(0.02, abs=1e-3)
    assert settings["bend_neg"] == pytest.approx(0.01, abs=1e-3)
    assert settings["flag_delay_pos"] == pytest.approx(10e-9, abs=2e-9)
    assert settings["flag_delay_neg"] == pytest.approx(20e-9, abs=2e-9)
    assert settings["y0"] == pytest.approx(1e-9)
    assert settings["reset_gain"] == pytest.approx(4e-9 / (2 * DRIVE))
    assert quality["fit_rms_ns"] < 1.0


def test_model_settings_one_word_fails():
    _, _, _, currents, trials = known_tile()
    del trials[811]
    with pytest.raises(MeasurementError):
        model_fit.model_settings(currents, trials, 0.0, 0.02, (0.9e-6, 0.9e-6), DRIVE, I_LSB)


# ------------------------------------------------------------------------------
# The model against its own law
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def trial_image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path_factory.mktemp("model") / "trial_tb"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image),
                    str(ROOT / "model" / "integrator_model.sv"), str(ROOT / "tb" / "trial_tb.sv")], check=True)
    return image


def model_times(image, word, settings):
    done = subprocess.run(["vvp", "-n", str(image), f"+word={word}",
                           *(f"+{key}={value:.9g}" for key, value in settings.items())],
                          capture_output=True, text=True, check=True)
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return float(found["time_pos_ns"]) * 1e-9, float(found["time_neg_ns"]) * 1e-9


def law_time(drive, loss, bend, tau, lag, start, level, delay):
    time, y = half_output(drive, loss, bend, tau, lag, start, 3.0 * tau + lag)
    sign = 1 if drive > 0 else -1
    index = np.flatnonzero(sign * y >= level)[0]
    fraction = (sign * level - y[index - 1]) / (y[index] - y[index - 1])
    return time[index - 1] + fraction * STEP + delay


def test_model_linear_law_closed_form(trial_image):
    k_tau, loss = 2.0e-13, 0.03
    settings = {"k_tau": k_tau, "loss": loss, "flag_delay_pos": 25e-9, "flag_delay_neg": 15e-9,
                "th_pos": 0.9e-6, "th_neg": 0.88e-6, "y0": 0.0}
    tau = k_tau / (512 * I_LSB)
    time_pos, time_neg = model_times(trial_image, 512, settings)
    assert time_pos == pytest.approx(tau / loss * math.log(DRIVE / (DRIVE - loss * 0.9e-6)) + 25e-9, abs=0.2e-9)
    assert time_neg == pytest.approx(tau / loss * math.log(DRIVE / (DRIVE - loss * 0.88e-6)) + 15e-9, abs=0.2e-9)


def test_model_every_term_against_the_law(trial_image):
    settings = {"k_tau": 2.0e-13, "i_zero": 4e-9, "bit_error9": 0.02, "offset": 5e-9, "loss": 0.02,
                "bend_pos": 0.04, "bend_neg": -0.02, "scale_pos": 0.99, "scale_neg": 1.02,
                "lag_pos": 60e-9, "lag_neg": 90e-9, "th_pos": 0.9e-6, "th_neg": 0.89e-6,
                "flag_delay_pos": 40e-9, "flag_delay_neg": 30e-9,
                "flag_slope_pos": -2e-14, "flag_slope_neg": -1e-14, "y0": 2e-9, "reset_gain": 0.01}
    rate = (512 * I_LSB * 1.02 + 4e-9) / 2.0e-13
    expected = []
    for sign, name, level in ((1, "pos", 0.9e-6), (-1, "neg", 0.89e-6)):
        tau = settings[f"scale_{name}"] / rate
        delay = settings[f"flag_delay_{name}"] + settings[f"flag_slope_{name}"] / tau
        start = 2e-9 + 0.01 * sign * DRIVE
        expected.append(law_time(sign * DRIVE + 5e-9, 0.02, settings[f"bend_{name}"], tau,
                                 settings[f"lag_{name}"], start, level, delay))
    found = model_times(trial_image, 512, settings)
    assert found == pytest.approx(expected, abs=0.5e-9)


def test_model_negative_flag_delay_leads_the_crossing(trial_image):
    settings = {"k_tau": 2.0e-13, "flag_delay_pos": -20e-9, "flag_delay_neg": -10e-9, "y0": 0.0}
    tau = 2.0e-13 / (512 * I_LSB)
    time_pos, time_neg = model_times(trial_image, 512, settings)
    assert time_pos == pytest.approx(0.9e-6 * tau / DRIVE - 20e-9, abs=0.2e-9)
    assert time_neg == pytest.approx(0.9e-6 * tau / DRIVE - 10e-9, abs=0.2e-9)


@pytest.mark.parametrize("hysteresis, latched", [(0.5e-6, False), (1.85e-6, True)])
def test_model_flag_holds_until_its_release(trial_image, hysteresis, latched):
    # The positive flag falls once y is under 0.9 uA less the hysteresis. At
    # 1.85 uA that is -0.95 uA, which the negative half never reaches before
    # its own flag, so the positive flag is still up there.
    settings = {"k_tau": 2.0e-13, "y0": 0.0, "th_pos": 0.9e-6, "hyst_pos": hysteresis}
    arguments = ["vvp", "-n", str(trial_image), "+word=512",
                 *(f"+{key}={value:.9g}" for key, value in settings.items())]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if latched:
        assert "wrong flag" in done.stdout + done.stderr
    else:
        assert done.returncode == 0 and "time_neg_ns" in done.stdout
