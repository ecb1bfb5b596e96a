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

The table gives the rows as measured on the schematic (no cell is drawn
yet) at the three locked corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V,
0 C) and ff_hot (ff, 1.98 V, 85 C). Rows with mismatch ran 20 fixed-seed
samples at tt. A row marked "missed" stands in `signoff/pending` with its
figure and reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Unity-gain frequency after calibration (kHz) | 95 to 105 | 97.75 (word 598) | 99.91 (word 741) | 99.91 (word 540) | met |
| Linearity, steps of 25% and 50% (% FS) | 0.5 | 0.004 | 0.002 | 0.006 | met |
| Loss g, open-loop ramp | -0.02 to 0.02 | -0.008 | 0.008 | -0.010 | met |
| Loss g, 20 mismatch samples | -0.02 to 0.02 | -0.018 to 0.020 | | | met |
| Input offset sigma, 20 samples (% FS) | 2 | 1.53 | | | met |
| Output noise, 1 kHz to 1 MHz (nA) | 2 | 2.52 (27 C), 2.60 (85 C) | | | missed |
| Overflow threshold, positive (% FS) | 89 to 91 | 89.94 | 89.16 | 90.84 | met |
| Overflow threshold, negative (% FS) | 89 to 91 | 84.74 | 89.16 | 90.84 | missed |
| Supply power (uW) | 50 | 37.7 | | | met |
| Time constant over n phi_t C / I_TUNE | 0.9 to 1.1 | 0.972 | | | met |
| Final error of a 50% step in unity feedback (% FS) | 2 | 0.013 | 0.045 | 0.008 | met |
| Least regulator phase margin (deg) | 45 | not measured | 58.0 | 53.0 | missed |
| Common-mode feedback phase margin (deg) | 45 | not measured | 85.6 | 79.2 | missed |
| Settling after power-up and reset release (us) | 20 | 0.87 | 5.13 | 0.24 | met |
| Model against transistors, time to overflow (%) | 1 | 2.86 | | 0.83 | missed |
| Controller bench and reset test, in sign-off | 0 | not a sign-off bench yet | | | open |
| Controller flow, violations and slack | 0 | not built | | | open |
| Stretch: calibrated frequency within 2% (kHz) | 98 to 102 | 97.75 | 99.91 | 99.91 | missed |
| Stretch: linearity at 75% (% FS) | 0.5 | 0.023 | 0.014 | 0.038 | met |
| Frequency from the transistor trial count (kHz, project row) | 95 to 105 | 95.5 | 91.7 | 99.7 | missed |
| Trial rate 0.8 to 0.9 FS against 0.2 to 0.3 FS (%, project row) | -2 to 2 | 3.8 | 1.4 | 3.6 | missed |
| Excess phase of the loop gain at 100 kHz (deg, project row) | 10 | 15.5 | 15.2 | 16.5 | missed |
| Overload recovery (us, project row) | 10 | 7.6 | 9.5 | 6.2 | met |
| DAC settling after a word step (%, project row) | 0.2 | 0.005 | 0.008 | 0.005 | met |
| Reset buffer margin (deg, project row) | 45 | | | 107.8 (least) | met |
| Overflow threshold sigma, 20 samples (% FS, project rows) | 0.3 | 7.2 on the first core | | | missed |

The rows down to the stretch rows come from one run of `.ci/run` on a
clean clone of commit 6ceda5d (schematic, estimated wire capacitance). The
project rows from the trial count down to the reset buffer come from
`signoff sim` of the same cells at commit e45cf1e. The stability rows are
not measured at tt because the tile's DC operating point at -0.9 FS settles
in a second state under the sign-off run's compatibility mode (design
notes 46 and 49), and the model bench at ss_cold had not finished when this
table was written. The output noise at 27 C splits into 1.69 nA from the
tuning devices, 1.51 nA from the output path, 0.71 nA from the capacitor
group, 0.57 nA from the DAC and 0.43 nA from the series resistors (noise
bench shares of the same run).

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
