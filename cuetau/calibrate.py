# ==============================================================================
# calibrate.py  Block runs, model search and transistor trial
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cuetau import measure, post
from cuetau.data import DataError, read_parameters, read_waveform
from cuetau.measure import MeasurementError

ROOT          = Path(__file__).resolve().parent.parent
BUILD         = ROOT / "build" / "logic"
CONTROLLER    = ROOT / "rtl" / "calibration_controller.sv"
MODEL_WORDS   = (448, 704)      # two words bracket the calibrated range
DELAY_WORD    = 704             # trial word for the flag delay
I_LSB         = 200e-9 / 1024   # A, nominal DAC step
NGSPICE_LIMIT = 1800            # s, one block run
VVP_LIMIT     = 600             # s, one model run
CLOCK_PERIOD  = 10e-9           # s, controller clock


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Context:
    folder: Path
    header: Path
    netlist: Path
    vdd: float


def context_from_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {' '.join(missing)}")
    return Context(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


# ------------------------------------------------------------------------------
# Decks built from the project's benches
# ------------------------------------------------------------------------------

def bench_body(bench):
    """The bench deck without its title, with its includes made absolute."""
    path = ROOT / "benches" / f"{bench}.sp"
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            line = f".include {(path.parent / match[1]).resolve()}"
        body.append(line)
    return body


def write_deck(context, bench, name, settings):
    """A bench deck at this corner, its .param lines followed by the given values."""
    folder = context.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    body = bench_body(bench)
    overrides = [f".param {key}={value}" for key, value in settings.items()]
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise RunError(f"benches/{bench}.sp has no .control section")
    deck = [f"{bench} at {name}", f".include {context.header}", f".include {context.netlist}",
            f".param vdd={context.vdd}", *body[:control], *overrides, *body[control:]]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    return folder


def run_ngspice(folder, name):
    deck = folder / f"{name}.sp"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=NGSPICE_LIMIT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck}: ngspice ran past {NGSPICE_LIMIT} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    problems = re.findall(r"(?im)^(error.*|.*measure.*failed.*|.*simulation\(s\) aborted.*)$", text)
    if done.returncode != 0 or problems:
        raise RunError(f"{deck}: ngspice failed: {problems[:2] or done.returncode}")
    return text


def simulate(context, bench, name, settings):
    folder = write_deck(context, bench, name, settings)
    return folder, run_ngspice(folder, name)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def ramp_run(context, word):
    folder, _ = simulate(context, "ramp", f"ramp_{word}", {"word": word, "retune": 0})
    wave = read_waveform(folder / "ramp.dat")
    keys = ("t_pos_start", "t_pos_stop", "t_neg_start", "t_neg_stop", "x_pos", "x_neg")
    par = read_parameters(folder / "ramp.par", keys)
    return measure.ramp(wave.scale, wave.real("y"), (par["t_pos_start"], par["t_pos_stop"]),
                        (par["t_neg_start"], par["t_neg_stop"]), par["x_pos"], par["x_neg"])


def threshold_run(context):
    folder, _ = simulate(context, "overflow", "overflow", {})
    return post.overflow_bench(folder)


def delay_run(context, word, thresholds):
    folder, _ = simulate(context, "trial", f"trial_{word}", {"word": word})
    wave = read_waveform(folder / "trial.dat")
    par = read_parameters(folder / "trial.par", ("t_release_pos", "t_release_neg", "vdd"))
    return measure.flag_delays(wave.scale, wave.real("y"), wave.real("ovf_pos"), wave.real("ovf_neg"),
                               par["t_release_pos"], par["t_release_neg"],
                               thresholds["positive_pct"] * measure.FULL_SCALE / 100,
                               thresholds["negative_pct"] * measure.FULL_SCALE / 100, par["vdd"])


def trial_run(context, word):
    folder, _ = simulate(context, "trial", f"trial_{word}", {"word": word})
    return post.trial_bench(folder)


def controller_parameters():
    """TARGET and COUNT_OFFSET as the controller RTL declares them."""
    text = CONTROLLER.read_text()
    values = {}
    for name in ("TARGET", "COUNT_OFFSET"):
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise RunError(f"{CONTROLLER}: {len(found)} declarations of {name}, one expected")
        values[name] = int(found[0])
    return values


def model_parameters(context):
    """Model settings of this corner from transistor block runs."""
    ramps = {word: ramp_run(context, word) for word in MODEL_WORDS}
    thresholds = threshold_run(context)
    delays = delay_run(context, DELAY_WORD, thresholds)
    law = measure.tuning_law(MODEL_WORDS, [ramps[word]["tau_us"] * 1e-6 for word in MODEL_WORDS], I_LSB)
    settings = {
        "k_tau":      law["k_tau"],
        "i_lsb":      I_LSB,
        "i_zero":     law["i_zero"],
        "offset":     sum(ramps[word]["offset_pct"] for word in MODEL_WORDS) / len(MODEL_WORDS) * measure.FULL_SCALE / 100,
        "loss":       sum(ramps[word]["loss"] for word in MODEL_WORDS) / len(MODEL_WORDS),
        "th_pos":     thresholds["positive_pct"] * measure.FULL_SCALE / 100,
        "th_neg":     thresholds["negative_pct"] * measure.FULL_SCALE / 100,
        "flag_delay": (delays["delay_pos_ns"] + delays["delay_neg_ns"]) / 2 * 1e-9,
    }
    return settings, delays


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

def run_model(program, settings, extra=()):
    image = BUILD / program
    if not image.exists():
        raise RunError(f"{image} is missing: run make logic first")
    arguments = ["vvp", "-n", str(image), *(f"+{key}={value:.9g}" for key, value in settings.items()), *extra]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True, timeout=VVP_LIMIT)
    except subprocess.TimeoutExpired:
        raise RunError(f"{program} ran past {VVP_LIMIT} s") from None
    if done.returncode != 0:
        raise RunError(f"{program} failed: {done.stdout[-300:]}{done.stderr[-300:]}")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def search(settings):
    result = run_model("search_tb", settings)
    if result.get("error") != "0" or "word" not in result:
        raise RunError(f"the model search ended without a word: {result}")
    return int(result["word"])


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def calibration(context):
    settings, _ = model_parameters(context)
    word = search(settings)
    confirm = ramp_run(context, word)
    figures = {"ugf_khz": confirm["ugf_khz"], "word": word, "loss_at_word": confirm["loss"],
               "model_k_tau": settings["k_tau"], "model_i_zero_na": settings["i_zero"] * 1e9,
               "model_flag_delay_ns": settings["flag_delay"] * 1e9}

    # Frequency that the controller would settle on, from a transistor trial at the word
    controller = controller_parameters()
    trial = trial_run(context, word)
    count = measure.controller_count((trial["time_pos_us"] * 1e-6, trial["time_neg_us"] * 1e-6),
                                     CLOCK_PERIOD, controller["COUNT_OFFSET"])
    figures.update({
        "ugf_self_khz":        measure.self_calibrated(confirm["ugf_khz"], count, controller["TARGET"]),
        "count_at_word":       count,
        "trial_time_pos_us":   trial["time_pos_us"],
        "trial_time_neg_us":   trial["time_neg_us"],
        "trial_over_ramp_tau": (trial["time_pos_us"] + trial["time_neg_us"]) / 2 / confirm["tau_us"],
    })
    return figures


def model(context):
    settings, delays = model_parameters(context)
    folder = write_deck(context, "model_trial", "model_trial", {})
    image = BUILD / "controller_cosim.vvp"
    if not image.exists():
        raise RunError(f"{image} is missing: run make logic first")
    link = folder / image.name
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    run_ngspice(folder, "model_trial")
    trial = read_parameters(folder / "model_trial.par", ("time_pos", "time_neg", "word", "common_mode"))
    predicted = run_model("trial_tb", settings, (f"+word={int(trial['word'])}",))
    error_pos = 100 * abs(float(predicted["time_pos_ns"]) * 1e-9 - trial["time_pos"]) / trial["time_pos"]
    error_neg = 100 * abs(float(predicted["time_neg_ns"]) * 1e-9 - trial["time_neg"]) / trial["time_neg"]
    return {"overflow_time_error_pct": error_pos, "overflow_time_error_neg_pct": error_neg,
            "trial_time_pos_us": trial["time_pos"] * 1e6, "model_time_pos_us": float(predicted["time_pos_ns"]) * 1e-3,
            "flag_delay_ns": (delays["delay_pos_ns"] + delays["delay_neg_ns"]) / 2,
            "release_common_mode_ua": trial["common_mode"] * 1e6}


BENCHES = {"calibration": calibration, "model": model}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuetau.calibrate",
                                     description="Run a command bench in $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=BENCHES)
    options = parser.parse_args(arguments)
    try:
        figures = BENCHES[options.bench](context_from_environment())
    except (OSError, RunError, DataError, MeasurementError, ValueError) as error:
        print(f"cuetau.calibrate {options.bench}: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print(f"cuetau.calibrate {options.bench}: a figure is not finite: {figures}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
