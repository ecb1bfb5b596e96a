# ==============================================================================
# post.py  Command line printing figures from a bench run folder
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from cuetau import measure
from cuetau.data import DataError, parse_number, read_lines, read_parameters, read_waveform
from cuetau.measure import MeasurementError


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def function_bench(folder):
    wave = read_waveform(folder / "function.dat")
    keys = ("t_step", "x_step", "nphit", "c", "i_tune")
    par = read_parameters(folder / "function.par", keys)
    return measure.function(wave.scale, wave.real("y"), *(par[key] for key in keys))


LINEARITY_PAIRS = (   # figure prefix, smaller and larger step
    ("error",   "quarter",       "half"),
    ("error75", "three_eighths", "three_quarters"),
)


def linearity_bench(folder):
    """Largest |y2 - 2 y1| of each step pair, over the 10% to 90% part of the larger step."""
    par = read_parameters(folder / "linearity.par", ("t_step", "full_scale"))
    records = {}
    for name in ("zero", *(step for _, *pair in LINEARITY_PAIRS for step in pair)):
        wave = read_waveform(folder / f"linearity_{name}.dat")
        records[name] = (wave.scale, wave.real("y"))
    figures = {}
    for prefix, small, large in LINEARITY_PAIRS:
        pair = measure.step_linearity(records["zero"], records[small], records[large], par["t_step"])
        figures.update({
            f"{prefix}_pct":          100 * pair["error"] / par["full_scale"],
            f"{prefix}_signed_pct":   100 * pair["error_signed"] / par["full_scale"],
            f"{prefix}_peak_us":      1e6 * pair["peak_time"],
            f"{prefix}_from_us":      1e6 * pair["window"][0],
            f"{prefix}_to_us":        1e6 * pair["window"][1],
            f"{prefix}_final_pct":    100 * pair["final_large"] / par["full_scale"],
        })
    return figures


def ramp_bench(folder):
    """Ramp fit at the word, and the frequency at which the tile's own trial
    there would leave the controller's count at its target."""
    from cuetau.calibrate import CLOCK_PERIOD, controller_parameters

    wave = read_waveform(folder / "ramp.dat")
    keys = ("t_pos_start", "t_pos_stop", "t_neg_start", "t_neg_stop", "x_pos", "x_neg",
            "t_release_pos", "t_reset_pos", "t_release_neg", "t_reset_neg", "vdd")
    par = read_parameters(folder / "ramp.par", keys)
    window_pos = (par["t_pos_start"], par["t_pos_stop"])
    window_neg = (par["t_neg_start"], par["t_neg_stop"])
    figures = measure.ramp(wave.scale, wave.real("y"), window_pos, window_neg, par["x_pos"], par["x_neg"])

    halves = ((par["t_release_pos"], par["t_reset_pos"]), (par["t_release_neg"], par["t_reset_neg"]))
    flag_times = measure.trial_flags(wave.scale, wave.real("ovf_pos"), wave.real("ovf_neg"), halves, par["vdd"])
    controller = controller_parameters()
    count = measure.controller_count(flag_times, CLOCK_PERIOD, controller["COUNT_OFFSET"])
    figures.update({
        "trial_time_pos_us": flag_times[0] * 1e6,
        "trial_time_neg_us": flag_times[1] * 1e6,
        "count":             count,
        "ugf_own_khz":       measure.self_calibrated(figures["ugf_khz"], count, controller["TARGET"]),
    })
    return figures


def overflow_bench(folder):
    """Thresholds and releases at the pins, and thresholds in calibration mode at
    the pin devices."""
    par = read_parameters(folder / "overflow.par", ("vdd",))
    figures = {}
    for prefix, stem, returns in (("", "overflow", True), ("cal_", "overflow_cal", False)):
        up = read_waveform(folder / f"{stem}_up.dat")
        down = read_waveform(folder / f"{stem}_down.dat")
        found = measure.overflow_sweeps((up.scale, up.real("y"), up.real("ovf_pos")),
                                        (down.scale, down.real("y"), down.real("ovf_neg")), par["vdd"], returns)
        figures.update({prefix + key: value for key, value in found.items()})
    return figures


def startup_bench(folder):
    wave = read_waveform(folder / "startup.dat")
    keys = ("t_release", "y_target", "band", "cm_low", "cm_high", "cm_band")
    par = read_parameters(folder / "startup.par", keys)
    return measure.startup(wave.scale, wave.real("y"), wave.real("common_mode"), par["t_release"],
                           par["y_target"], par["band"], (par["cm_low"], par["cm_high"]), par["cm_band"])


def dac_settling_bench(folder):
    wave = read_waveform(folder / "dac_settling.dat")
    keys = ("t_first", "t_second", "t_third", "t_stop", "reset", "half")
    par = read_parameters(folder / "dac_settling.par", keys)
    edges = [par[key] for key in keys[:4]]
    outputs = {name: wave.real(name) for name in ("itl", "itr")}
    return measure.dac_settling(wave.scale, outputs, list(zip(edges[:-1], edges[1:])),
                                par["reset"], par["half"])


def trial_bench(folder):
    wave = read_waveform(folder / "trial.dat")
    keys = ("t_release_pos", "t_reset_pos", "t_release_neg", "t_reset_neg", "x_trial", "vdd",
            "cm_low", "cm_high")
    par = read_parameters(folder / "trial.par", keys)
    halves = ((par["t_release_pos"], par["t_reset_pos"]), (par["t_release_neg"], par["t_reset_neg"]))
    return measure.trial(wave.scale, wave.real("y"), wave.real("common_mode"), wave.real("ovf_pos"),
                         wave.real("ovf_neg"), halves, par["x_trial"], par["vdd"],
                         (par["cm_low"], par["cm_high"]))


def overload_bench(folder):
    wave = read_waveform(folder / "overload.dat")
    keys = ("t_start_pos", "t_end_pos", "t_start_neg", "t_end_neg", "t_stop", "band", "cm_low", "cm_high")
    par = read_parameters(folder / "overload.par", keys)
    overloads = ((par["t_start_pos"], par["t_end_pos"], par["t_start_neg"], 1),
                 (par["t_start_neg"], par["t_end_neg"], par["t_stop"], -1))
    return measure.overload(wave.scale, wave.real("y"), wave.real("common_mode"), overloads, par["band"],
                            (par["cm_low"], par["cm_high"]))


def ac_vectors(wave, names):
    vectors = [wave.column(name) for name in names]
    for name, values in zip(names, vectors):
        if not np.iscomplexobj(values):
            raise DataError(f"{wave.path}: vector {name!r} is not complex")
    return vectors


def two_node_gain(path):
    wave = read_waveform(path)
    vectors = ac_vectors(wave, ("v1a", "v2a", "v1b", "v2b"))
    return wave.scale, measure.two_node_loop_gain(wave.scale, *vectors)


def tian_gain(path):
    wave = read_waveform(path)
    vectors = ac_vectors(wave, ("v1", "i1", "v2", "i2"))
    return wave.scale, measure.tian_loop_gain(wave.scale, *vectors)


LOOP_FREQUENCY = 100e3   # Hz, the calibrated unity-gain frequency
LOOP_CHAIN     = (       # stage, the signal it ends on, its nominal phase in degrees
    ("error",          "error",     0),
    ("input_mirror",   "core_in",   0),
    ("integration",    "capacitor", 90),
    ("tuning",         "source",    0),
    ("output_device",  "core_out",  180),
    ("output_mirror",  "y",         0),
)


def loop_bench(folder):
    wave = read_waveform(folder / "loop.dat")
    par = read_parameters(folder / "loop.par", ("common_mode", "cm_low", "cm_high", "x_ac"))
    if not par["cm_low"] <= par["common_mode"] <= par["cm_high"]:
        raise MeasurementError(f"common mode {par['common_mode']:.4g} A at the operating point is outside "
                               f"{par['cm_low']:g} to {par['cm_high']:g} A")
    if par["x_ac"] == 0:
        raise MeasurementError("drive amplitude is zero")
    signals = ac_vectors(wave, [signal for _, signal, _ in LOOP_CHAIN])
    chain = [(name, signal, nominal) for (name, _, nominal), signal in zip(LOOP_CHAIN, signals)]
    figures = measure.loop_phases(wave.scale, signals[-1] / par["x_ac"], chain, LOOP_FREQUENCY)
    figures["common_mode_ua"] = par["common_mode"] * 1e6
    return figures


def stability_bench(folder):
    """Least margins of the core's regulators, the common-mode loop and the
    overflow comparator's clamp loops, and each loop's own record."""
    regulator_paths = sorted(folder.glob("stability_reg*.dat"))
    cmfb_paths = sorted(folder.glob("stability_cmfb*.dat"))
    clamp_paths = sorted(folder.glob("stability_clamp*.dat"))
    if not regulator_paths or not cmfb_paths or not clamp_paths:
        raise DataError(f"{folder}: a stability_reg*.dat, stability_cmfb*.dat or stability_clamp*.dat file "
                        "is missing")
    regulators = {path.stem: two_node_gain(path) for path in regulator_paths}
    cmfb = {path.stem: tian_gain(path) for path in cmfb_paths}
    clamps = {path.stem: two_node_gain(path) for path in clamp_paths}

    figures = measure.stability(list(regulators.values()), list(cmfb.values()))
    figures["comparator_margin_deg"] = min(measure.phase_margin(frequency, gain) for frequency, gain in clamps.values())
    for name, (frequency, gain) in (regulators | cmfb | clamps).items():
        figures.update(measure.loop_record(name, frequency, gain))
    return figures


BUFFER_TRACKING = 0.05   # V, reset level against the replica diode at the operating point


def buffer_bench(folder):
    wave = read_waveform(folder / "buffer.dat")
    par = read_parameters(folder / "buffer.par", ("buffer_in_v", "buffer_out_v"))
    if abs(par["buffer_out_v"] - par["buffer_in_v"]) > BUFFER_TRACKING:
        raise MeasurementError(f"reset level {par['buffer_out_v']:.4g} V does not follow the buffer input "
                               f"{par['buffer_in_v']:.4g} V")
    v_in, v_out = ac_vectors(wave, ("v_in", "v_out"))
    return measure.buffer_margin(wave.scale, v_in, v_out)


COMPONENTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
              "thermal"}


def noise_contributions(path):
    """Device totals of ngspice's 'print all' in the noise2 plot, and the output total.

    Transistors are listed as onoise_total.DEVICE with parts .PART, resistors
    as onoise_total_DEVICE with parts _PART.
    """
    devices, total = {}, None
    for number, line in enumerate(read_lines(path), 1):
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if not match:
            raise DataError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        name, value = match[1], parse_number(match[2], f"{path}:{number}")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total."):
            device = name[len("onoise_total."):]
            if device.rsplit(".", 1)[-1] not in COMPONENTS:
                devices[device] = value
        elif name.startswith("onoise_total_"):
            device = name[len("onoise_total_"):]
            if device.rsplit("_", 1)[-1] not in COMPONENTS:
                devices[device] = value
    if total is None:
        raise DataError(f"{path}: no onoise_total line")
    return devices, total


def noise_bench(folder):
    devices, total = noise_contributions(folder / "noise_contributions.txt")
    scale = 1 / read_parameters(folder / "noise.par", ("transresistance",))["transresistance"]
    shares = measure.noise_shares({name: value * scale for name, value in devices.items()}, total * scale)
    return {f"share_{name}_na": value * 1e9 for name, value in shares.items()}


BENCHES = {
    "function":  function_bench,
    "linearity": linearity_bench,
    "ramp":      ramp_bench,
    "overflow":  overflow_bench,
    "startup":   startup_bench,
    "loop":      loop_bench,
    "trial":     trial_bench,
    "overload":  overload_bench,
    "stability": stability_bench,
    "buffer":    buffer_bench,
    "noise":     noise_bench,
    "dac_settling": dac_settling_bench,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def fail(bench, message):
    print(f"cuetau.post {bench}: {message}", file=sys.stderr)
    return 1


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuetau.post",
                                     description="Print the figures measured from a bench run.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail(options.bench, "no folder given and SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        return fail(options.bench, f"{folder}: not a folder")

    # All figures are computed before any is printed, so a failure prints none.
    try:
        figures = BENCHES[options.bench](Path(folder))
    except (OSError, DataError, MeasurementError) as error:
        return fail(options.bench, error)
    for name, value in figures.items():
        if not math.isfinite(value):
            return fail(options.bench, f"{name} is not finite")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
