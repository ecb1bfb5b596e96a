# cuetau: calibrated log-domain integrator tile

cuetau is a current-mode integrator tile on SKY130 for the analog ODE
co-processor of an accelerator chip. A MOS log-domain (translinear) core in
weak inversion integrates a class-A differential input current with the time
constant tau = n phi_t C / I_TUNE, on two 5 pF `cap_mim_m3_1` capacitors. A
10-bit tuning DAC sets I_TUNE near 110 nA, and a start-up successive
approximation search over the DAC word holds the unity-gain frequency
1/(2 pi tau) at 100 kHz. Full scale is 1 uA differential, from a 1 uA bench
bias, on a 1.8 V supply (1.62 to 1.98 V) from 0 to 85 C.

```
              ibias                                  d0..d9 (word)
                |                                         |
            +------+   ib  ir  ith  iref             +--------+  itl itr itx
            | bias |-------------------------------->| tuning |------------+
            +------+                                 |  DAC   |            |
                                                     +--------+            |
 inp -->+---------+ ilp irn  +---------------------------------+ yl  +----------+
        |  input  |--------->| integrator core                 |---->|  output  |--> outp
 inn -->| mirrors | iln irp  | 2 x 5 pF MIM, replica half,      | yr  | mirrors  |--> outn
        +---------+          | reset buffer, start-up followers |---->+----------+
                             +---------------------------------+       cms | ovs ovk
                                  ^ ilp irp            rst                 |   |
                               +------+                                    |   v
                               | cmfb |<-----------------------------------+ +----------+
                               +------+   (off in reset)                     | overflow |--> ovf_pos
 clk, start, run --> calibration_controller --> word, rst, step_pos/neg      +----------+--> ovf_neg
```

## 1. Results

The table gives the rows of the specification as the last whole sign-off run
measured them, on the schematic (no cell is drawn yet), at the three locked
corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff,
1.98 V, 85 C). Rows with mismatch ran 20 fixed-seed samples at tt. A row
marked "missed" stands in `signoff/pending` with its figure and reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Unity-gain frequency after calibration (kHz) | 95 to 105 | 99.94 (word 597) | 96.07 (word 662) | 103.36 (word 602) | met |
| Linearity, steps of 25% and 50% (% FS) | 0.5 | 0.005 | 0.004 | 0.011 | met |
| Loss g, open-loop ramp | -0.02 to 0.02 | 0.020 | 0.002 | 0.041 | missed |
| Loss g, 20 mismatch samples | -0.02 to 0.02 | -0.010 to 0.037 | | | missed |
| Input offset sigma, 20 samples (% FS) | 2 | 2.25 | | | missed |
| Output noise, 1 kHz to 1 MHz (nA) | 2 | 2.49 (27 C), 2.45 (85 C) | | | missed |
| Overflow threshold, both signs (% FS) | 89 to 91 | 89.30 | 88.48 | 90.16 | missed |
| Overflow threshold sigma, 20 samples (% FS, project row) | 0.3 | not measured, 19 of 20 thresholds outside the sweep | | | missed |
| Supply power (uW) | 50 | 33.0 | | | met |
| Time constant over n phi_t C / I_TUNE | 0.9 to 1.1 | 0.969 | | | met |
| Final error of a 50% step in unity feedback (% FS) | 2 | 0.23 | 0.14 | 0.34 | met |
| Least regulator phase margin (deg) | 45 | 61.5 | 64.3 | 58.2 | met |
| Common-mode feedback phase margin (deg) | 45 | 82.5 | 81.7 | 83.4 | met |
| Settling after power-up and reset release (us) | 20 | 38.9 | locked | 31.1 | missed |
| Model against transistors, time to overflow (%) | 1 | 11.3 | 10.7 | 11.5 | missed |
| Controller bench and reset test, in sign-off | 0 | not a sign-off bench yet | | | open |
| Controller flow, violations and slack | 0 | not built | | | open |
| Stretch: calibrated frequency within 2% (kHz) | 98 to 102 | 99.94 | 96.07 | 103.36 | missed |
| Stretch: linearity at 75% (% FS) | 0.5 | 0.024 | 0.011 | 0.045 | met |

Every figure above comes from one run of `.ci/run` on a clean clone of
commit e13d523 (`signoff run signoff/cuetau.toml`, 24.5 minutes on 8 cores),
on the schematic with estimated wire capacitance. The commits after it
change documents and the list of open items only. The controller's
own testbench (`failures = 0`) and reset test (`unknown_outputs = 0`) pass in
`make test`, but are not yet sign-off benches. The output noise at 27 C
splits into 1.54 nA from the tuning devices, 1.50 nA from the output path,
0.79 nA from the DAC and 0.78 nA from the capacitor mirrors (noise bench
shares of the same run).

## 2. Ports

The tile `integrator_tile` has the ports below, in this order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 1 uA sourced into the pin, sets full scale |
| clk | in | 100 MHz clock of the calibration controller |
| rst | in | holds both capacitors at the reset level, and the common-mode feedback off |
| d0 to d9 | in | DAC word, d9 the MSB |
| inp, inn | in | PMOS diode inputs; the driver sinks I_B + x/2 and I_B - x/2 |
| outp, outn | out | NMOS drains; each sinks I_B + y/2 and I_B - y/2 from the next stage |
| ovf_pos, ovf_neg | out | 1.8 V flags at y > 0.9 FS and y < -0.9 FS |

Unity feedback connects outp to inn and outn to inp. After power-up, rst
must be held until the DAC and the reset level have settled (see the open
points in section 4).

## 3. Build and test

The project needs ngspice, Icarus Verilog, Python 3 with numpy and pytest,
and the project's sign-off command `signoff`, which is installed on the
project's machines. `signoff run signoff/cuetau.toml` judges every row of
the specification at every corner; its last line is the verdict, and only
SIGNOFF PASS is signed off.

On a fresh machine, this runs every testbench of the tile at the typical
corner:

    python3 -m pip install numpy pytest && make typical

and this passes the tests (measurement code, controller testbench and reset
test):

    python3 -m pip install numpy pytest && make test

Continuous integration (`.ci/run`) runs `make test` and then `signoff run`
on the whole configuration. `make optable` writes the operating-point table
in `doc/operating_points.rst`.

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a cell, and the top `integrator_tile` |
| `benches/` | ngspice testbenches, one a row group, and their shared stimulus |
| `rtl/`, `model/`, `tb/` | calibration controller, real-number model, their testbenches |
| `cuetau/` | measurement code run after the benches, the calibration and model benches |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes, plan changes, operating points |

## 4. Open points

The open items are listed in `signoff/pending`, each with its figure and
reason; continuous integration prints the list. The main ones are the
layouts and the extracted tile, the planted faults, the controller's
sign-off benches and flow, the output noise (the tuning devices alone give
about 1.7 nA), the overflow threshold's mismatch, the agreement of the model
with the transistors, the spread of a trial's time over the ramp time
constant across the corners, the open-loop rate near full scale and the
loop's excess phase. The design review (`doc/design_review.rst`) lists every
finding with the test or run that covers it, and the design notes
(`doc/design_notes.rst`) record each failure and each attempt on a missed
row.
