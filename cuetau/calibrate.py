# ==============================================================================
# calibrate.py  Block runs, model search and transistor trial
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cuetau import measure, model_fit, post
from cuetau.data import DataError, read_parameters, read_waveform
from cuetau.measure import MeasurementError

ROOT          = Path(__file__).resolve().parent.parent
BUILD         = ROOT / "build" / "logic"
CONTROLLER    = ROOT / "rtl" / "calibration_controller.sv"
MODEL_WORDS   = (459, 811)      # bracket midscale and the calibrated range, lower bits set
I_LSB         = 200e-9 / 1024   # A, nominal DAC step
TRIAL_DRIVE   = 0.5e-6          # A, differential trial step
BLOCK_JOBS    = 2               # block runs at once, each ngspice run holds 0.8 GB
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

RAMP_STEP = 5e-9   # s, time step of the block runs, whose trial times the model fit takes


def ramp_run(context, word):
    """Ramp fit and trial at a fixed word, with the run folder for the trial record."""
    folder, _ = simulate(context, "ramp", f"ramp_{word}", {"word": word, "retune": 0, "step": RAMP_STEP})
    return folder, post.ramp_bench(folder)


def threshold_run(context):
    folder, _ = simulate(context, "overflow", "overflow", {})
    return post.overflow_bench(folder)


def dac_run(context):
    folder, _ = simulate(context, "dac_law", "dac_law", {})
    keys = [f"word_{word}" for word in [0] + [1 << k for k in range(10)]]
    values = read_parameters(folder / "dac_law.par", keys)
    return {int(key[5:]): value for key, value in values.items()}


def trial_record(folder, thresholds):
    """Both halves of the trial that follows the ramps, read for the model fit."""
    wave = read_waveform(folder / "ramp.dat")
    keys = ("t_release_pos", "t_release_neg", "t_reset_pos", "t_reset_neg", "vdd")
    par = read_parameters(folder / "ramp.par", keys)
    halves = {}
    for name, sign, flag in (("pos", 1, "ovf_pos"), ("neg", -1, "ovf_neg")):
        halves[name] = model_fit.trial_half(
            wave.scale, wave.real("y_cal"), wave.real(flag), par[f"t_release_{name}"], par[f"t_reset_{name}"],
            sign, thresholds[f"cal_{'positive' if sign > 0 else 'negative'}_pct"] * measure.FULL_SCALE / 100,
            par["vdd"])
    return halves


def in_parallel(jobs):
    """Run {name: callable} side by side, each ngspice run in its own folder."""
    with ThreadPoolExecutor(min(BLOCK_JOBS, len(jobs))) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def controller_parameters():
    """TARGET, FLAG_DELAY, TRIAL_EXCESS and the COUNT_OFFSET built from them,
    as the controller RTL declares them."""
    text = CONTROLLER.read_text()
    values = {}
    for name in ("TARGET", "FLAG_DELAY", "TRIAL_EXCESS"):
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(-?\d+)", text)
        if len(found) != 1:
            raise RunError(f"{CONTROLLER}: {len(found)} declarations of {name}, one expected")
        values[name] = int(found[0])
    offset = re.findall(r"\bparameter\s+int\s+COUNT_OFFSET\s*=\s*([^,\n)]+)", text)
    if [part.strip() for part in offset] != [f"{measure.SAMPLE_LATENCY} + FLAG_DELAY + TRIAL_EXCESS"]:
        raise RunError(f"{CONTROLLER}: COUNT_OFFSET is not {measure.SAMPLE_LATENCY} + FLAG_DELAY + TRIAL_EXCESS")
    values["COUNT_OFFSET"] = measure.SAMPLE_LATENCY + values["FLAG_DELAY"] + values["TRIAL_EXCESS"]
    return values


def model_parameters(context):
    """Model settings of this corner from transistor block runs."""
    jobs = {"thresholds": lambda: threshold_run(context), "dac": lambda: dac_run(context)}
    for word in MODEL_WORDS:
        jobs[f"ramp_{word}"] = lambda word=word: ramp_run(context, word)
    blocks = in_parallel(jobs)
    thresholds = blocks["thresholds"]
    trials = {word: trial_record(blocks[f"ramp_{word}"][0], thresholds) for word in MODEL_WORDS}
    ramps = {word: blocks[f"ramp_{word}"][1] for word in MODEL_WORDS}

    offset = sum(ramps[word]["offset_pct"] for word in MODEL_WORDS) / len(MODEL_WORDS)
    loss = sum(ramps[word]["loss"] for word in MODEL_WORDS) / len(MODEL_WORDS)
    settings, quality = model_fit.model_settings(
        blocks["dac"], trials, offset * measure.FULL_SCALE / 100, loss,
        (thresholds["cal_positive_pct"] * measure.FULL_SCALE / 100,
         thresholds["cal_negative_pct"] * measure.FULL_SCALE / 100),
        TRIAL_DRIVE, I_LSB)
    for name, sign in (("pos", "positive"), ("neg", "negative")):
        settings[f"hyst_{name}"] = (thresholds[f"{sign}_pct"] - thresholds[f"{sign}_release_pct"]) \
            * measure.FULL_SCALE / 100
    report = {"model_fit_rms_ns": quality["fit_rms_ns"],
              **{f"ramp_loss_{word}": ramps[word]["loss"] for word in MODEL_WORDS}}
    return settings, report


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

def model_report(settings):
    """The model's settings in the units of the datasheet."""
    nano = 1e9
    midscale = 512 * settings["i_lsb"] * (1 + settings["bit_error9"]) + settings["i_zero"]
    report = {"model_tau_512_us": 1e6 * settings["k_tau"] / midscale,
              "model_hysteresis_pos_pct": 100 * settings["hyst_pos"] / measure.FULL_SCALE,
              "model_hysteresis_neg_pct": 100 * settings["hyst_neg"] / measure.FULL_SCALE,
              "model_i_zero_na": nano * settings["i_zero"], "model_offset_na": nano * settings["offset"],
              "model_y0_na": nano * settings["y0"], "model_reset_gain": settings["reset_gain"],
              "model_loss": settings["loss"]}
    for name in ("pos", "neg"):
        report.update({f"model_bend_{name}": settings[f"bend_{name}"],
                       f"model_scale_{name}": settings[f"scale_{name}"],
                       f"model_lag_{name}_ns": nano * settings[f"lag_{name}"],
                       f"model_flag_delay_{name}_ns": nano * settings[f"flag_delay_{name}"],
                       f"model_flag_slope_{name}_ns_us": 1e15 * settings[f"flag_slope_{name}"]})
    return report


def calibration(context):
    settings, report = model_parameters(context)
    word = search(settings)
    folder, confirm = ramp_run(context, word)
    figures = {"ugf_khz": confirm["ugf_khz"], "word": word, "loss_at_word": confirm["loss"],
               **model_report(settings), **report}

    # Frequency that the controller would settle on, from the transistor trial at the word
    controller = controller_parameters()
    figures.update({
        "ugf_self_khz":        confirm["ugf_own_khz"],
        "count_at_word":       confirm["count"],
        "trial_time_pos_us":   confirm["trial_time_pos_us"],
        "trial_time_neg_us":   confirm["trial_time_neg_us"],
        "trial_over_ramp_tau": (confirm["trial_time_pos_us"] + confirm["trial_time_neg_us"]) / 2
                               / confirm["tau_us"],
    })

    # Flag delay at the word against the one that the count offset assumes
    thresholds = {"cal_positive_pct": 100 * settings["th_pos"] / measure.FULL_SCALE,
                  "cal_negative_pct": 100 * settings["th_neg"] / measure.FULL_SCALE}
    halves = trial_record(folder, thresholds)
    assumed = controller["FLAG_DELAY"] * CLOCK_PERIOD
    for name, half in halves.items():
        figures[f"flag_delay_{name}_ns"] = 1e9 * half["delay"]
    figures["flag_delay_assumed_ns"] = 1e9 * assumed
    figures["flag_delay_error_ns"] = max((1e9 * (half["delay"] - assumed) for half in halves.values()), key=abs)
    return figures


def model(context):
    folder = write_deck(context, "model_trial", "model_trial", {})
    image = BUILD / "controller_cosim.vvp"
    if not image.exists():
        raise RunError(f"{image} is missing: run make logic first")
    link = folder / image.name
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    # The controller's trial on transistors needs no model settings, so it
    # runs beside the block runs.
    runs = in_parallel({"settings": lambda: model_parameters(context),
                        "transistors": lambda: run_ngspice(folder, "model_trial")})
    settings, report = runs["settings"]
    lines = [f"{key} {value:.9g}" for key, value in settings.items()]
    (context.folder / "model_settings.par").write_text("\n".join(lines) + "\n")
    trial = read_parameters(folder / "model_trial.par", ("time_pos", "time_neg", "word", "common_mode"))
    predicted = run_model("trial_tb", settings, (f"+word={int(trial['word'])}",))
    errors = {name: 100 * abs(float(predicted[f"time_{name}_ns"]) * 1e-9 - trial[f"time_{name}"])
                    / trial[f"time_{name}"] for name in ("pos", "neg")}
    return {"overflow_time_error_pct":     max(errors.values()),
            "overflow_time_error_pos_pct": errors["pos"],
            "overflow_time_error_neg_pct": errors["neg"],
            "trial_word":                  trial["word"],
            "trial_time_pos_us":           trial["time_pos"] * 1e6,
            "trial_time_neg_us":           trial["time_neg"] * 1e6,
            "model_time_pos_us":           float(predicted["time_pos_ns"]) * 1e-3,
            "model_time_neg_us":           float(predicted["time_neg_ns"]) * 1e-3,
            "release_common_mode_ua":      trial["common_mode"] * 1e6,
            **model_report(settings), **report}


def linearity(context):
    """Step linearity at the word that the calibration returns at this corner."""
    settings, _ = model_parameters(context)
    word = search(settings)
    folder, _ = simulate(context, "linearity", "linearity", {"word": word})
    return {"word": word, **post.linearity_bench(folder)}


BENCHES = {"calibration": calibration, "model": model, "linearity": linearity}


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
