#!/usr/bin/env python3
# ============================================================================
# make_plots.py                     datasheet plots from fresh runs at tt
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cuetau.data import read_parameters, read_waveform  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CONFIG      = "signoff/cuetau.toml"
CORNER      = "tt"
SWEEP_WORDS = (384, 448, 563, 660, 768, 845)
FULL_SCALE  = 1e-6         # A
I_LSB       = 200e-9 / 1024
THRESHOLD   = 0.9          # FS, overflow flags
UGF_TARGET  = 100e3        # Hz
NOISE_BAND  = (1e3, 1e6)   # Hz
RUN_LIMIT   = 3600         # s, one signoff sim call
MAX_BYTES   = 100_000
SIZE        = (6.4, 3.6)   # inches at 100 dpi
SCRIPT      = "doc/plots/make_plots.py"
SIMULATED   = ("spice", "layout", "benches", "cuetau", "signoff")


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def deck_word(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.findall(r"(?im)^\.param\b.*?\bword\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise PlotError(f"benches/{bench}.sp: {len(found)} word parameters, one expected")
    return int(found[0])


def simulate(bench, out, cores, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out), "-j", str(cores)]
    if at:
        command += ["--at", at]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    print(" ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise PlotError(f"{bench}: signoff sim ran past {RUN_LIMIT} s") from None
    except FileNotFoundError:
        raise PlotError("signoff is not on the PATH") from None
    log.write_text(done.stdout + done.stderr)

    # Exit 1 is a missed row, which still leaves its figures
    if done.returncode > 1 or ", not measured" in done.stdout:
        raise PlotError(f"{bench}: signoff sim could not run (exit {done.returncode}), see {log}")
    return out / "spec" / bench


def run_folders(bench_folder, count):
    folders = sorted(path for path in bench_folder.glob(f"{CORNER}*") if path.is_dir())
    if len(folders) != count:
        raise PlotError(f"{bench_folder}: {len(folders)} run folders, {count} expected")
    return folders


def printed(folder):
    """Every 'name = number' line that the deck and its post script printed."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        for match in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text()):
            values[match[1]] = float(match[2])
    return values


def value(values, name, folder):
    if name not in values:
        raise PlotError(f"{folder}: no figure {name}")
    return values[name]


def run_setting(folder, name):
    text = (folder / "run.sp").read_text()
    if name == "temp":
        found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    else:
        found = re.findall(rf"(?im)^\.param\b[^\n]*?\b{name}\s*=\s*([-+0-9.eE]+)(?=\s|$)", text)
    if not found:
        raise PlotError(f"{folder / 'run.sp'}: no setting of {name}")

    # signoff appends the --at values after the deck's own, and the last one holds
    return float(found[-1])


def commit_note():
    """Commit of the tree, and whether the simulated sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SIMULATED], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise PlotError("git cannot name the commit of this tree") from None
    return f"commit {head}" + (" with local changes" if changed else "")


def netlist_note(folder):
    text = (folder / "cells.spice").read_text()
    cells = re.findall(r"(?m)^\* (\w+)(, extracted by Magic)?\n\.subckt \1\b", text)
    if not cells:
        raise PlotError(f"{folder / 'cells.spice'}: no cells found")
    drawn = [name for name, extracted in cells if extracted]
    schematic = [name for name, extracted in cells if not extracted]
    parts = [f"{label} {', '.join(names)}" for label, names in (("extracted", drawn), ("schematic", schematic)) if names]
    return "; ".join(parts)


# ----------------------------------------------------------------------------
# Figure frame
# ----------------------------------------------------------------------------
def new_figure(rows=1, heights=None):
    plot, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False,
                              gridspec_kw={"height_ratios": heights} if heights else None)
    return plot, axes[:, 0]


def save(plot, path, bench, folder, commit):
    footer = (f"Generated by {SCRIPT} at {commit}: signoff sim, bench {bench}, corner {CORNER}\n"
              f"{netlist_note(folder)}")
    plot.text(0.01, 0.01, footer, fontsize=6, color="0.35", ha="left", va="bottom")
    plot.tight_layout(rect=(0, 0.06, 1, 1))
    plot.savefig(path, dpi=100)
    plt.close(plot)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")


# ----------------------------------------------------------------------------
# Unity-feedback step
# ----------------------------------------------------------------------------
def plot_step(folder, path, commit):
    wave = read_waveform(folder / "function.dat")
    par = read_parameters(folder / "function.par", ("t_step", "x_step"))
    values = printed(folder)
    tau = value(values, "tau_us", folder) * 1e-6
    word = run_setting(folder, "word")

    time = wave.scale - par["t_step"]
    y = wave.real("y")
    shown = (time >= -1e-6) & (time <= 10 * tau)
    after = np.clip(time[shown], 0, None)
    first_order = par["x_step"] * (1 - np.exp(-after / tau))

    plot, (axis,) = new_figure()
    axis.plot(time[shown] * 1e6, y[shown] * 1e6, color="C0", label="tile output y")
    axis.plot(time[shown] * 1e6, first_order * 1e6, color="C1", linestyle="--", linewidth=1,
              label=f"first order of the same area, tau = {tau * 1e6:.3f} us")
    axis.axhline(par["x_step"] * 1e6, color="0.6", linewidth=0.8)
    axis.set_xlabel("time after the input step (us)")
    axis.set_ylabel("y (uA)")
    axis.set_title(f"Unity-feedback step of {100 * par['x_step'] / FULL_SCALE:.0f}% FS at word {word:.0f}: "
                   f"tau ratio {value(values, 'tau_ratio', folder):.3f}, "
                   f"final error {value(values, 'final_error_pct', folder):.3f}% FS", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    save(plot, path, "function", folder, commit)


# ----------------------------------------------------------------------------
# Time constant against the DAC word
# ----------------------------------------------------------------------------
def plot_tau(folders, path, commit):
    points = []
    for folder in folders:
        values = printed(folder)
        word = run_setting(folder, "word")

        # A word that never reached the DAC would repeat the deck's own point
        i_tune = read_parameters(folder / "function.par", ("i_tune",))["i_tune"]
        if abs(i_tune / (word * I_LSB) - 1) > 0.1:
            raise PlotError(f"{folder}: I_TUNE {i_tune * 1e9:.1f} nA does not follow word {word:.0f}")
        points.append((word, value(values, "tau_us", folder),
                       value(values, "tau_expected_us", folder)))
    points.sort()
    words, tau, expected = (np.array(column) for column in zip(*points))
    if len(set(words)) != len(words):
        raise PlotError(f"{path.name}: repeated words {words}")
    tau_target = 1e6 / (2 * math.pi * UGF_TARGET)

    plot, (axis,) = new_figure()
    axis.plot(words, tau, "o-", color="C0", label="step area (function bench)")
    axis.plot(words, expected, "s--", color="C1", markersize=4, linewidth=1,
              label=r"$n\phi_t C / I_{TUNE}$, C = 5 pF")
    axis.axhline(tau_target, color="0.5", linewidth=0.8, linestyle=":")
    axis.text(words[-1], tau_target, f"{tau_target:.3f} us (100 kHz)", fontsize=7,
              ha="right", va="bottom", color="0.35")
    axis.set_xlabel("DAC word")
    axis.set_ylabel("tau (us)")
    axis.set_title("Unity-feedback time constant against the DAC word, steps of 50% FS", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    save(plot, path, "function", folders[0], commit)


# ----------------------------------------------------------------------------
# Calibration trial
# ----------------------------------------------------------------------------
def plot_trial(folder, path, commit):
    wave = read_waveform(folder / "trial.dat")
    keys = ("t_release_pos", "t_reset_pos", "t_release_neg", "t_reset_neg", "x_trial")
    par = read_parameters(folder / "trial.par", keys)
    values = printed(folder)
    word = run_setting(folder, "word")
    time = wave.scale * 1e6

    plot, (output, flags) = new_figure(2, heights=(2.2, 1))
    for start, stop in ((0, par["t_release_pos"]), (par["t_reset_pos"], par["t_release_neg"])):
        for axis in (output, flags):
            axis.axvspan(start * 1e6, stop * 1e6, color="0.9", linewidth=0,
                         label="reset" if axis is output and start == 0 else None)
    output.plot(time, wave.real("y") * 1e6, color="C0", label="y")
    for level in (THRESHOLD, -THRESHOLD):
        output.axhline(level * FULL_SCALE * 1e6, color="0.5", linewidth=0.8, linestyle=":",
                       label="±0.9 FS" if level > 0 else None)
    output.set_ylabel("y (uA)")
    output.legend(loc="upper right", fontsize=7)
    output.grid(alpha=0.3)
    output.set_title(f"Calibration trial at word {word:.0f}, ±{100 * par['x_trial'] / FULL_SCALE:.0f}% FS: "
                     f"flags at {value(values, 'time_pos_us', folder):.3f} and "
                     f"{value(values, 'time_neg_us', folder):.3f} us after release", fontsize=9)

    flags.plot(time, wave.real("ovf_pos"), color="C2", label="ovf_pos")
    flags.plot(time, wave.real("ovf_neg"), color="C3", label="ovf_neg")
    flags.set_ylabel("flag (V)")
    flags.set_xlabel("time (us)")
    flags.legend(loc="upper left", fontsize=7, ncol=2)
    flags.grid(alpha=0.3)
    save(plot, path, "trial", folder, commit)


# ----------------------------------------------------------------------------
# Noise spectrum
# ----------------------------------------------------------------------------
def band_integral(frequency, density):
    """Integral of density^2 over frequency, power law between points as ngspice does."""
    power = density ** 2
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def read_spectrum(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path}:{number}: two columns expected, found {len(fields)}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.diff(data[:, 0]) > 0) or not np.all(data[:, 1] > 0):
        raise PlotError(f"{path}: not a rising frequency scale with positive densities")
    return data[:, 0], data[:, 1]


def plot_noise(folders, path, commit):
    plot, (axis,) = new_figure()
    total_axis = axis.twinx()
    for index, folder in enumerate(sorted(folders, key=lambda item: run_setting(item, "temp"))):
        temp = run_setting(folder, "temp")
        scale = 1 / read_parameters(folder / "noise.par", ("transresistance",))["transresistance"]
        frequency, density = read_spectrum(folder / "noise_spectrum.dat")
        density = density * scale
        total = value(printed(folder), "output_na", folder)

        # The spectrum must give the bench's own total
        running = [1e9 * band_integral(frequency[:stop], density[:stop]) for stop in range(2, len(frequency) + 1)]
        if abs(running[-1] / total - 1) > 0.02:
            raise PlotError(f"{folder}: spectrum integrates to {running[-1]:.3f} nA, bench printed {total:.3f} nA")

        axis.semilogx(frequency, density * 1e12, color=f"C{index}", label=f"{temp:.0f} C, density")
        total_axis.semilogx(frequency[1:], running, color=f"C{index}", linestyle="--", linewidth=1,
                            label=f"{temp:.0f} C, rms from 1 kHz: {total:.2f} nA")
    word = run_setting(folders[0], "word")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (pA/sqrt(Hz))")
    total_axis.set_ylabel("integrated noise (nA rms)")
    axis.set_title(f"Output noise in unity feedback at word {word:.0f}, "
                   f"{NOISE_BAND[0] / 1e3:.0f} kHz to {NOISE_BAND[1] / 1e6:.0f} MHz (.noise)", fontsize=9)
    axis.set_ylim(bottom=0)
    total_axis.set_ylim(bottom=0)
    lines = axis.get_legend_handles_labels()
    totals = total_axis.get_legend_handles_labels()
    axis.legend(lines[0] + totals[0], lines[1] + totals[1], loc="upper left", fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(plot, path, "noise", folders[0], commit)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Run the tile's benches at tt and write the datasheet plots.")
    parser.add_argument("--runs", default="build/plots", help="folder for the signoff runs, emptied per bench")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs")
    options = parser.parse_args()
    runs = (ROOT / options.runs).resolve()
    out = (ROOT / options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        commit = commit_note()
        step_word = deck_word("function")
        words = sorted(set(SWEEP_WORDS) | {step_word})

        # At most three ngspice runs at once
        sweep = simulate("function", runs / "function", 3, "word=" + ",".join(str(word) for word in words))
        with ThreadPoolExecutor(max_workers=2) as pool:
            trial = pool.submit(simulate, "trial", runs / "trial", 1)
            noise = pool.submit(simulate, "noise", runs / "noise", 2)
            trial, noise = trial.result(), noise.result()

        sweep_folders = run_folders(sweep, len(words))
        step_folder = [folder for folder in sweep_folders if run_setting(folder, "word") == step_word]
        if len(step_folder) != 1:
            raise PlotError(f"no function run at word {step_word}")

        plot_step(step_folder[0], out / "function_step.png", commit)
        plot_tau(sweep_folders, out / "tau_against_word.png", commit)
        plot_trial(run_folders(trial, 1)[0], out / "calibration_trial.png", commit)
        plot_noise(run_folders(noise, 2), out / "noise_spectrum.png", commit)
    except (PlotError, ValueError, OSError) as error:
        sys.exit(f"make_plots: {error}")


if __name__ == "__main__":
    main()
