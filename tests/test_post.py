# ==============================================================================
# test_post.py  Tests of the post command line on run folders
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cuetau import calibrate, post

ROOT      = Path(__file__).parent.parent
REFERENCE = Path(__file__).parent / "cases" / "ngspice"
LOOPGAIN  = Path(__file__).parent / "cases" / "loopgain"
FS        = 1e-6


def write_waveform(path, names, *columns):
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_parameters(path, **values):
    path.write_text("".join(f"{key} {value:G}\n" for key, value in values.items()))


def run(capsys, *arguments):
    code = post.main(list(arguments))
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


# ------------------------------------------------------------------------------
# Benches on ngspice output
# ------------------------------------------------------------------------------

def test_function_reference(capsys):
    code, figures, _ = run(capsys, "function", str(REFERENCE))
    assert code == 0
    assert list(figures) == ["tau_ratio", "tau_us", "final_error_pct", "tau_expected_us"]
    assert figures["tau_ratio"] == pytest.approx(1.0, rel=2e-3)
    assert figures["tau_expected_us"] == pytest.approx(1.6)
    assert figures["final_error_pct"] < 0.01


def loop_folder(folder, clamp="stability_reg2.dat"):
    for name in ("stability_reg1.dat", "stability_reg2.dat", "stability_cmfb.dat"):
        shutil.copy(LOOPGAIN / name, folder)
    if clamp:
        shutil.copy(LOOPGAIN / clamp, folder / "stability_clamp_a.dat")
    return folder


def test_stability_reference(capsys, tmp_path):
    code, figures, _ = run(capsys, "stability", str(loop_folder(tmp_path)))
    assert code == 0
    assert list(figures) == [
        "regulator_margin_deg", "cmfb_margin_deg", "comparator_margin_deg",
        "margin_stability_reg1_deg", "crossover_stability_reg1_khz",
        "margin_stability_reg2_deg", "crossover_stability_reg2_khz",
        "margin_stability_cmfb_deg", "crossover_stability_cmfb_khz",
        "margin_stability_clamp_a_deg", "crossover_stability_clamp_a_khz",
    ]
    assert figures["comparator_margin_deg"] == pytest.approx(45.28, abs=0.05)
    assert figures["margin_stability_reg1_deg"] == pytest.approx(59.44, abs=0.05)
    assert figures["crossover_stability_reg1_khz"] == pytest.approx(83.74, rel=2e-3)
    assert figures["margin_stability_reg2_deg"] == pytest.approx(45.28, abs=0.05)
    assert figures["crossover_stability_reg2_khz"] == pytest.approx(267.5, rel=2e-3)
    assert figures["margin_stability_cmfb_deg"] == pytest.approx(69.51, abs=0.05)
    assert figures["crossover_stability_cmfb_khz"] == pytest.approx(77.67, rel=2e-3)


@pytest.mark.parametrize("names", [("stability_reg_a", "stability_reg_b"),
                                   ("stability_reg_b", "stability_reg_a")])
def test_stability_least_margin(capsys, tmp_path, names):
    shutil.copy(LOOPGAIN / "stability_reg1.dat", tmp_path / f"{names[0]}.dat")
    shutil.copy(LOOPGAIN / "stability_reg2.dat", tmp_path / f"{names[1]}.dat")
    shutil.copy(LOOPGAIN / "stability_cmfb.dat", tmp_path)
    shutil.copy(LOOPGAIN / "stability_reg1.dat", tmp_path / "stability_clamp_a.dat")
    code, figures, _ = run(capsys, "stability", str(tmp_path))
    assert code == 0
    assert figures["regulator_margin_deg"] == pytest.approx(45.28, abs=0.05)
    assert figures["cmfb_margin_deg"] == pytest.approx(69.51, abs=0.05)
    assert figures[f"margin_{names[1]}_deg"] == figures["regulator_margin_deg"]


def test_stability_needs_clamp(capsys, tmp_path):
    code, figures, message = run(capsys, "stability", str(loop_folder(tmp_path, clamp=None)))
    assert code != 0 and not figures
    assert "stability_clamp" in message


def test_stability_needs_cmfb(capsys, tmp_path):
    shutil.copy(LOOPGAIN / "stability_reg1.dat", tmp_path)
    code, figures, message = run(capsys, "stability", str(tmp_path))
    assert code != 0 and not figures
    assert "stability_cmfb" in message


def test_stability_needs_regulator(capsys, tmp_path):
    shutil.copy(LOOPGAIN / "stability_cmfb.dat", tmp_path)
    code, figures, message = run(capsys, "stability", str(tmp_path))
    assert code != 0 and not figures
    assert "stability_reg" in message


@pytest.mark.parametrize("source, target, text", [
    (LOOPGAIN / "missing_vector.dat",   "stability_reg2.dat", "no vector 'v2b'"),
    (LOOPGAIN / "real_vector.dat",      "stability_cmfb.dat", "'i2' is not complex"),
    (REFERENCE / "stability_reg1.dat",  "stability_reg2.dat", "no vector 'v1a'"),
    (REFERENCE / "stability_cmfb.dat",  "stability_cmfb.dat", "no vector 'v1'"),
])
def test_stability_rejects_record(capsys, tmp_path, source, target, text):
    loop_folder(tmp_path)
    shutil.copy(source, tmp_path / target)
    code, figures, message = run(capsys, "stability", str(tmp_path))
    assert code != 0 and not figures
    assert target in message and text in message


# ------------------------------------------------------------------------------
# Benches on synthetic records
# ------------------------------------------------------------------------------

def ramp_record(folder, flag_delays=(3.305e-6, 3.405e-6)):
    tau, offset, loss = 2e-6, -0.01 * FS, 0.04
    time = np.linspace(0, 30e-6, 30001)
    x = np.where(time < 5e-6, 0.25 * FS, -0.25 * FS)
    start = np.where(time < 5e-6, 0.0, 5e-6)
    y = np.where(time < 10e-6, (x + offset) / loss * (1 - np.exp(-loss * (time - start) / tau)), 0.0)
    ovf_pos = np.where((time > 12e-6 + flag_delays[0]) & (time < 19e-6), 1.8, 0.0)
    ovf_neg = np.where(time > 20e-6 + flag_delays[1], 1.8, 0.0)
    write_waveform(folder / "ramp.dat", ("time", "y", "ovf_pos", "ovf_neg"), time, y, ovf_pos, ovf_neg)
    write_parameters(folder / "ramp.par", t_pos_start=0.5e-6, t_pos_stop=4.5e-6,
                     t_neg_start=5.5e-6, t_neg_stop=9.5e-6, x_pos=0.25 * FS, x_neg=-0.25 * FS,
                     t_release_pos=12e-6, t_reset_pos=17e-6, t_release_neg=20e-6, t_reset_neg=25e-6,
                     vdd=1.8)
    return tau


def test_ramp(capsys, tmp_path):
    tau = ramp_record(tmp_path)
    code, figures, _ = run(capsys, "ramp", str(tmp_path))
    assert code == 0
    assert figures["loss"] == pytest.approx(0.04, rel=1e-3)
    assert figures["offset_pct"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["tau_us"] == pytest.approx(2.0, rel=1e-3)
    assert figures["ugf_khz"] == pytest.approx(1e-3 / (2 * math.pi * tau), rel=1e-3)

    # each half sampled on edge floor(t/T) + 1 and seen two edges later, less the offset
    offset = calibrate.controller_parameters()["COUNT_OFFSET"]
    count = (330 + 3 - offset) + (340 + 3 - offset)
    assert figures["trial_time_pos_us"] == pytest.approx(3.305, abs=2e-3)
    assert figures["count"] == count
    assert figures["ugf_own_khz"] == pytest.approx(figures["ugf_khz"] * count / 573, rel=1e-4)


def test_ramp_flag_after_the_half_fails(capsys, tmp_path):
    ramp_record(tmp_path, flag_delays=(5.5e-6, 3.405e-6))
    code, figures, message = run(capsys, "ramp", str(tmp_path))
    assert code != 0 and not figures
    assert "positive" in message


LINEARITY_STEPS = {"zero": 0, "quarter": 0.25, "half": 0.5, "three_eighths": 0.375, "three_quarters": 0.75}


def linearity_folder(folder, slow=1.0, leave_out=None):
    """Step runs from 15 us, the larger step of each pair slower by the given factor."""
    time = np.linspace(14e-6, 31e-6, 3401)
    after = np.clip(time - 15e-6, 0, None)
    for name, height in LINEARITY_STEPS.items():
        if name == leave_out:
            continue
        tau = 1.6e-6 * (slow if name in ("half", "three_quarters") else 1.0)
        y = 4e-9 + height * FS * (1 - np.exp(-after / tau))
        write_waveform(folder / f"linearity_{name}.dat", ("time", "y"), time, y)
    write_parameters(folder / "linearity.par", t_step=15e-6, full_scale=FS)


def test_linearity(capsys, tmp_path):
    linearity_folder(tmp_path, slow=1.02)
    code, figures, _ = run(capsys, "linearity", str(tmp_path))
    assert code == 0
    # 2 h (exp(-t/1.02 tau) - exp(-t/tau)) at its peak, h of 25% and 37.5% FS
    peak = math.log(1.02) * 1.6e-6 * 1.02 / 0.02
    scale = 2 * (math.exp(-peak / 1.632e-6) - math.exp(-peak / 1.6e-6))
    assert figures["error_pct"] == pytest.approx(25 * scale, rel=1e-2)
    assert figures["error75_pct"] == pytest.approx(37.5 * scale, rel=1e-2)
    assert figures["error_signed_pct"] < 0
    assert figures["error_peak_us"] == pytest.approx(peak * 1e6, abs=0.02)
    assert figures["error_final_pct"] == pytest.approx(50, rel=1e-3)
    assert figures["error75_final_pct"] == pytest.approx(75, rel=1e-3)


def test_linearity_needs_the_run_without_step(capsys, tmp_path):
    linearity_folder(tmp_path, leave_out="zero")
    code, figures, message = run(capsys, "linearity", str(tmp_path))
    assert code != 0 and not figures
    assert "linearity_zero.dat" in message


def write_sweeps(folder, stem, positive, negative, release=None):
    """Ramps from 0.8 to 1.2 FS, and back to 0.5 FS where a release is given."""
    if release is None:
        time = np.linspace(0, 40e-6, 401)
        level = np.linspace(0.8, 1.2, 401)
        rising = np.ones_like(time, dtype=bool)
    else:
        time = np.linspace(0, 70e-6, 701)
        level = np.interp(time, [0, 40e-6, 70e-6], [0.8, 1.2, 0.5])
        rising = time <= 40e-6
    flags = []
    for threshold in (positive, negative):
        up = 0.9 + 18 * (level - threshold)
        if release is not None:
            down = 0.9 + 18 * (level - (threshold - release))
            up = np.where(rising, up, down)
        flags.append(np.clip(up, 0.0, 1.8))
    write_waveform(folder / f"{stem}_up.dat", ("time", "y", "ovf_pos"), time, level * FS, flags[0])
    write_waveform(folder / f"{stem}_down.dat", ("time", "y", "ovf_neg"), time, -level * FS, flags[1])


def test_overflow(capsys, tmp_path):
    write_sweeps(tmp_path, "overflow", 1.1, 0.9, release=0.2)
    write_sweeps(tmp_path, "overflow_cal", 0.95, 0.92)
    write_parameters(tmp_path / "overflow.par", vdd=1.8)
    code, figures, _ = run(capsys, "overflow", str(tmp_path))
    assert code == 0
    assert figures == pytest.approx({"positive_pct": 110.0, "negative_pct": 90.0,
                                     "positive_release_pct": 90.0, "negative_release_pct": 70.0,
                                     "cal_positive_pct": 95.0, "cal_negative_pct": 92.0}, abs=0.01)


def test_overflow_needs_the_release(capsys, tmp_path):
    write_sweeps(tmp_path, "overflow", 1.1, 0.9)
    write_sweeps(tmp_path, "overflow_cal", 0.95, 0.92)
    write_parameters(tmp_path / "overflow.par", vdd=1.8)
    code, figures, message = run(capsys, "overflow", str(tmp_path))
    assert code != 0 and not figures
    assert "1 times" in message


def test_overflow_needs_both_sweeps(capsys, tmp_path):
    time = np.linspace(0, 40e-6, 41)
    up = np.linspace(0.8, 1.2, 41) * FS
    write_waveform(tmp_path / "overflow_up.dat", ("time", "y", "ovf_pos"), time, up, up)
    write_parameters(tmp_path / "overflow.par", vdd=1.8)
    code, figures, message = run(capsys, "overflow", str(tmp_path))
    assert code != 0 and not figures
    assert "overflow_down.dat" in message


def test_overflow_needs_calibration_sweeps(capsys, tmp_path):
    write_sweeps(tmp_path, "overflow", 1.1, 0.9, release=0.2)
    write_parameters(tmp_path / "overflow.par", vdd=1.8)
    code, figures, message = run(capsys, "overflow", str(tmp_path))
    assert code != 0 and not figures
    assert "overflow_cal_up.dat" in message


def test_startup_from_environment(capsys, tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 2001)
    y = np.where(time < 3e-6, 0.0, 0.4 * FS * (1 - np.exp(-(time - 3e-6) / 1.6e-6)))
    common_mode = np.full_like(time, 0.55 * FS)
    write_waveform(tmp_path / "startup.dat", ("time", "y", "common_mode"), time, y, common_mode)
    write_parameters(tmp_path / "startup.par", t_release=3e-6, y_target=0.4 * FS,
                     band=0.004 * FS, cm_low=0.4 * FS, cm_high=0.7 * FS, cm_band=0.004 * FS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run(capsys, "startup")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1.6 * math.log(100), rel=1e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_parameters_file(tmp_path):
    shutil.copy(REFERENCE / "function.dat", tmp_path)
    result = subprocess.run([sys.executable, "-m", "cuetau.post", "function", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "function.par" in result.stderr


def test_garbled_waveform(capsys, tmp_path):
    shutil.copy(REFERENCE / "function.par", tmp_path)
    lines = (REFERENCE / "function.dat").read_text().splitlines()
    lines[50] = lines[50].split()[0]
    (tmp_path / "function.dat").write_text("\n".join(lines) + "\n")
    code, figures, message = run(capsys, "function", str(tmp_path))
    assert code != 0 and not figures
    assert "function.dat:51" in message


def test_missing_key(capsys, tmp_path):
    write_waveform(tmp_path / "startup.dat", ("time", "y"), [0.0, 1e-6], [0.0, 1e-7])
    write_parameters(tmp_path / "startup.par", t_release=0.0, y_target=0.0)
    code, figures, message = run(capsys, "startup", str(tmp_path))
    assert code != 0 and not figures
    assert "band" in message


def test_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, message = run(capsys, "function")
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in message


def test_unknown_bench(capsys):
    with pytest.raises(SystemExit) as exit_info:
        post.main(["nosuchbench", str(REFERENCE)])
    assert exit_info.value.code != 0


NOISE = Path(__file__).parent / "cases" / "noise"


def test_noise_shares(capsys):
    code, figures, _ = run(capsys, "noise", str(NOISE))
    assert code == 0
    assert figures["share_tuning_na"] == pytest.approx(3.0)
    assert figures["share_output_na"] == pytest.approx(4.0)
    assert figures["share_other_na"] == 0


def test_noise_garbled_line(capsys, tmp_path):
    shutil.copy(NOISE / "noise.par", tmp_path)
    (tmp_path / "noise_contributions.txt").write_text("onoise_total = 5e-3\nonoise_total.m.x = \n")
    code, figures, message = run(capsys, "noise", str(tmp_path))
    assert code != 0 and not figures
    assert ":2:" in message


def test_noise_without_total(capsys, tmp_path):
    shutil.copy(NOISE / "noise.par", tmp_path)
    (tmp_path / "noise_contributions.txt").write_text("onoise_total.m.xtile.xcore.xm3.m = 3e-3\n")
    code, figures, message = run(capsys, "noise", str(tmp_path))
    assert code != 0 and not figures
    assert "onoise_total" in message


# ------------------------------------------------------------------------------
# DAC settling
# ------------------------------------------------------------------------------

def write_dac_settling(folder, **parameters):
    time = np.linspace(0, 55e-6, 11001)
    current = np.where(time < 10e-6, 100e-9, 125e-9 - 25e-9 * np.exp(-np.clip(time - 10e-6, 0, None) / 0.5e-6))
    write_waveform(folder / "dac_settling.dat", ("time", "itl", "itr"), time, current, current)
    write_parameters(folder / "dac_settling.par", **parameters)


def test_dac_settling(capsys, tmp_path):
    write_dac_settling(tmp_path, t_first=10e-6, t_second=25e-6, t_third=40e-6, t_stop=55e-6,
                       reset=2e-6, half=2.865e-6)
    code, figures, _ = run(capsys, "dac_settling", str(tmp_path))
    assert code == 0
    first = -0.2 * 0.5 / 2.865 * (math.exp(-2 / 0.5) - math.exp(-4.865 / 0.5))
    second = -0.2 * 0.5 / 2.865 * (math.exp(-6.865 / 0.5) - math.exp(-9.73 / 0.5))
    assert figures["error_pct"] == pytest.approx(100 * abs(first + second) / 2, rel=1e-2)
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(0.2 / 0.002), rel=1e-2)


def test_dac_settling_missing_key(capsys, tmp_path):
    write_dac_settling(tmp_path, t_first=10e-6, t_second=25e-6, t_third=40e-6, t_stop=55e-6, reset=2e-6)
    code, figures, message = run(capsys, "dac_settling", str(tmp_path))
    assert code != 0 and not figures
    assert "half" in message
