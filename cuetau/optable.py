# ==============================================================================
# optable.py  Operating-point table of the tile at the three corners
# ==============================================================================

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from cuetau.data import DataError, parse_number

ROOT    = Path(__file__).resolve().parent.parent
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = (("tt", "tt", 1.80, 27), ("ss_cold", "ss", 1.62, 0), ("ff_hot", "ff", 1.98, 85))
POINTS  = (("-0.9 FS", -0.45e-6), ("0", 0.0), ("+0.9 FS", 0.45e-6))
SLOPE   = 1.3          # subthreshold slope factor assumed for the inversion coefficient
BOLTZMANN_Q = 8.617333e-5

# Headroom: each stack's limiting device, as the margin VDS - VDSAT
STACKS = (
    ("Tile to tile, output NMOS",        "xtile.xoutp.xmno",  "nfet_01v8"),
    ("Tile to tile, output NMOS (n)",    "xtile.xoutn.xmno",  "nfet_01v8"),
    ("Core output, M4",                  "xtile.xcore.xm4",   "nfet_01v8_lvt"),
    ("Core output, M12",                 "xtile.xcore.xm12",  "nfet_01v8_lvt"),
    ("Core output, regulator M14",       "xtile.xcore.xm14",  "nfet_01v8"),
    ("Core input, mirror copy into M1",  "xtile.xinp.xm1",    "pfet_01v8"),
    ("Core input, mirror copy into M6",  "xtile.xinn.xm1",    "pfet_01v8"),
    ("Core input, regulator M13",        "xtile.xcore.xm13",  "nfet_01v8"),
    ("vg window, M1",                    "xtile.xcore.xm1",   "nfet_01v8_lvt"),
    ("vg window, M6",                    "xtile.xcore.xm6",   "nfet_01v8_lvt"),
    ("Capacitor mirror, M2 below M2C",   "xtile.xcore.xm2",   "nfet_01v8_lvt"),
)

# Core devices for the inversion coefficient
CORE = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10", "xm11", "xm12")


def instance(path, kind):
    return f"@m.{path}.msky130_fd_pr__{kind}"


def deck(process, vdd, temp, listing):
    probes = [f"{instance(path, kind)}[{field}]" for _, path, kind in STACKS for field in ("vds", "vdsat")]
    probes += [f"{instance('xtile.xcore.' + name, 'nfet_01v8_lvt')}[{field}]" for name in CORE for field in ("gm", "id")]
    lines = [
        "operating points of the tile",
        f".lib {LIBRARY} {process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {ROOT / 'spice'}/bias.spice",
        *(f".include {ROOT / 'spice'}/{cell}.spice" for cell in
          ("tuning_dac", "integrator_core", "input_mirror", "output_mirror", "cmfb", "overflow_comparator",
           "integrator_tile")),
        f".include {ROOT / 'benches'}/stimulus.spice",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 1u",
        "Vcal cal 0 0",
        "Vrst rst 0 0",
        "xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word=563 high={vdd}",
        "xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile",
        "Vfp inn outp 0",
        "Vfn inp outn 0",
        "Ix inp inn dc 0",
        ".option reltol=1e-4",
        ".control",
        "set num_threads=1",
    ]
    # Each point starts from the solution at y = 0. At the default tolerance
    # Newton stopped on false points near full scale (design note 50), and at
    # 1e-5 the ss point did not converge in this plain deck.
    for label, half_x in POINTS:
        lines += ["alter Ix dc = 0", "op", f"alter Ix dc = {half_x}", "op", f"echo point {label.replace(' ', '_')}",
                  "let y = i(Vfp) - i(Vfn)", "let cm = (i(Vfp) + i(Vfn))/2", "print y cm"]
        lines += [f"print {probe}" for probe in probes]
    lines += [".endc", ".end"]
    listing.write_text("\n".join(lines) + "\n")


def simulate(process, vdd, temp):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "op.sp"
        deck(process, vdd, temp, path)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise DataError(f"ngspice failed at {process}: {(done.stdout + done.stderr)[-400:]}")
    return parse(done.stdout)


def parse(text):
    points, current = {}, None
    for line in text.splitlines():
        if line.startswith("point "):
            current = points.setdefault(line.split()[1].replace("_", " "), {})
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)", line)
        if match and current is not None:
            current[match[1].lower()] = parse_number(match[2], "ngspice output")
    if len(points) != len(POINTS):
        raise DataError(f"found {len(points)} operating points, expected {len(POINTS)}")
    return points


def inversion(gm, current, temp):
    """Inversion coefficient from gm/Id, with the slope factor SLOPE."""
    efficiency = gm * SLOPE * BOLTZMANN_Q * (temp + 273.15) / abs(current)
    return max(0.0, ((2 / efficiency - 1) ** 2 - 1) / 4) if efficiency > 0 else math.inf


def table(results):
    heads = [f"{corner} {label}" for corner, *_ in CORNERS for label, _ in POINTS]
    rows = [["Output y (uA)"] + [f"{results[c][p]['y'] * 1e6:.3f}" for c, *_ in CORNERS for p, _ in POINTS],
            ["Common mode (uA)"] + [f"{results[c][p]['cm'] * 1e6:.3f}" for c, *_ in CORNERS for p, _ in POINTS]]
    for label, path, kind in STACKS:
        probe = instance(path, kind).lower()
        rows.append([label] + [f"{abs(results[c][p][probe + '[vds]']) - abs(results[c][p][probe + '[vdsat]']):.3f}"
                               for c, *_ in CORNERS for p, _ in POINTS])
    for name in CORE:
        probe = instance("xtile.xcore." + name, "nfet_01v8_lvt").lower()
        rows.append([f"IC of {name.upper()[1:]}"] +
                    [f"{inversion(results[c][p][probe + '[gm]'], results[c][p][probe + '[id]'], temp):.3f}"
                     for c, _, _, temp in CORNERS for p, _ in POINTS])
    return heads, rows


def rst(heads, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [["Quantity"] + heads] + rows:
        out.append("   * - " + row[0])
        out += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(out)


def main():
    results = {corner: simulate(process, vdd, temp) for corner, process, vdd, temp in CORNERS}
    heads, rows = table(results)
    astray = [f"{corner} at {label}" for corner, *_ in CORNERS for label, half_x in POINTS
              if abs(results[corner][label]['y'] - 2 * half_x) > 0.02e-6]
    caveat = ("" if not astray else
              "\n\nThe solver did not reach the drive at " + ", ".join(astray) +
              ". The solver stopped there away from the drive, and that column does not describe "
              "operation at that point.")
    text = f"""..
   Generated by python3 -m cuetau.optable (make optable); do not edit by hand.

=======================================
Integrator tile: operating-point table
=======================================

The tile was simulated in unity feedback at word 563, with its DC operating
point at y = 0 and at y = +-0.9 FS, at the three locked corners (schematic,
cuetau.optable). The headroom rows give VDS - VDSAT, in volts, of the
device that limits each stack of the plan's headroom budget. The inversion
coefficient is taken from gm/Id with a slope factor of {SLOPE}, so values
below about 0.01 only say that a device is deep in weak inversion.{caveat}

{rst(heads, rows)}
"""
    (ROOT / "doc" / "operating_points.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
