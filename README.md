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
 clk, start, run --> calibration_controller --> word, rst, cal, step_pos/neg +----------+--> ovf_neg
```

## 1. Results

The table gives the rows at the three locked corners: tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low). The core, the input and output mirrors and the
common-mode feedback are simulated as their extracted layouts (Magic, C
only); the bias cell, the tuning DAC and the overflow comparator as their
schematics with junction areas, and the wires between cells as estimated
capacitances. Rows with mismatch ran 20 fixed-seed samples at tt. A row
marked "missed" stands in `signoff/pending` with its figure and reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Unity-gain frequency after calibration (kHz) | 95 to 105 | 99.90 (word 634) | 98.73 (word 741) | 101.88 (word 589) | met |
| Linearity, steps of 25% and 50%, at the returned word (% FS) | 0.5 | 0.393 | 0.343 | 0.492 | met |
| Loss g, open-loop ramp at the word of 100 kHz | -0.02 to 0.02 | 0.0214 | 0.0208 | 0.0223 | missed |
| Loss g, 20 mismatch samples | -0.02 to 0.02 | 0.0082 to 0.035, 10 outside | | | missed |
| Input offset sigma, 20 samples (% FS) | 2 | 1.31 | | | met |
| Output noise, 1 kHz to 1 MHz (nA) | 2 | 2.46 (27 C), 2.52 (85 C) | | | missed |
| Overflow threshold, positive (% FS) | 89 to 91 | 90.32 | 90.71 | 90.13 | met |
| Overflow threshold, negative (% FS) | 89 to 91 | 90.29 | 90.73 | 90.17 | met |
| Supply power (uW) | 50 | 37.4 | | | met |
| Time constant over n phi_t C / I_TUNE | 0.9 to 1.1 | 1.040 | | | met |
| Final error of a 50% step in unity feedback (% FS) | 2 | 0.018 | 0.053 | 0.002 | met |
| Least regulator phase margin (deg) | 45 | 52.1 | 54.3 | 50.2 | met |
| Common-mode feedback phase margin (deg) | 45 | 80.6 | 84.4 | 76.2 | met |
| Settling after power-up and reset release (us) | 20 | 0.44 | 5.33 | 4.67 | met |
| Model against transistors, time to overflow, worse half (%) | 1 | 0.16 | 0.32 | 0.57 | met |
| Controller bench failures and unknown outputs after reset | 0 | 0 and 0 | | | met |
| Controller flow: violations, setup and hold slack (ns) | 0, 0 min., 0 min. | 0, 0.762, 0.199 | | | met |
| Stretch: calibrated frequency within 2% (kHz) | 98 to 102 | 99.90 | 98.73 | 101.88 | met |
| Stretch: linearity at 75% (% FS) | 0.5 | 1.41 | 1.27 | 1.82 | missed |
| Frequency from the transistor trial count (kHz, project row) | 95 to 105 | 100.25 | 99.24 | 101.88 | met |
| Stretch: the same within 2% (kHz) | 98 to 102 | 100.25 | 99.24 | 101.88 | met |
| Frequency from each mismatch sample's own trial at its word (kHz, project row) | 95 to 105 | 98.01 to 103.55, 20 samples | | | met |
| Stretch: the same within 2% (kHz) | 98 to 102 | 98.01 to 103.55, 3 outside | | | missed |
| Flag delay against the count offset's -20 ns (ns, project row) | -30 to 30 | -11.7 | -11.7 | +21.6 | met |
| Calibration-mode threshold, positive (% FS, project row) | 89 to 91 | 90.20 | 90.50 | 90.05 | met |
| Calibration-mode threshold, negative (% FS, project row) | 89 to 91 | 90.17 | 90.52 | 90.09 | met |
| Trial rate 0.8 to 0.9 FS against 0.2 to 0.3 FS (%, project row) | -2 to 2 | -2.42 | -3.71 | +1.07 | missed |
| Excess phase of the loop gain at 100 kHz (deg, project row) | 10 | 20.7 | 20.8 | 21.9 | missed |
| Overload recovery (us, project row) | 10 | 8.49 | 8.50 | 7.47 | met |
| DAC settling after a word step (%, project row) | 0.2 | 0.005 | 0.008 | 0.005 | met |
| Reset buffer margin (deg, project row) | 45 | 104.5 | 108.0 | 100.9 | met |
| Comparator clamp loop phase margin (deg, project row) | 45 | 31.6 | 15.3 | 44.0 | missed |
| Overflow threshold sigma, 20 samples (% FS, project rows) | 0.3 | not measured (sample 15 has no value); 1.99 (positive), 2.01 (negative) over the other 19 | | | missed |
| Calibration-mode threshold sigma, 20 samples (% FS, project rows) | 0.3 | not measured (sample 15 has no value); 1.30 (positive), 1.24 (negative) over the other 19 | | | missed |

Every figure comes from `.ci/run` on a clean clone of commit 983b18b with
an empty HOME (SIGNOFF OPEN, 13.1 minutes on 8 cores, of which 733 s for
the tile's sign-off run). In mismatch sample 15 the negative flag rises
again after its release on the return ramp, so the overflow bench gives
that sample no value and the four threshold-sigma rows are not measured;
the table gives their sigma over the other 19 samples (design note 84).
The loss g and the calibrated frequency
are fitted to dy/dt = (x - g y)/tau on two open-loop ramps, x = +0.25 FS
and then -0.25 FS, each from a reset release and fitted from 0.5 to 3 us
after it, where abs(y) runs from about 0.07 to 0.45 FS. The fitted g grows
with the range of y that the fit spans, because the open-loop rate falls
toward full scale. The ramp bench moves from word
563 to the word that puts its first ramp at 100 kHz, fits the loss there
and then runs one calibration trial at that word (design note 68). The
linearity bench runs at the word that the calibration returns at its
corner, and the other tile benches at word 563. The calibration, model and
trial benches and the ramp bench's trial run the comparator in calibration
mode (cal high), every other bench in use (cal low). The model row gives the worse of the two trial
halves at word 512, with the controller in d_cosim on the transistor tile.
The flow rows time the routed controller at the kit's slow (1.60 V, 100 C)
and fast (1.95 V, -40 C) standard-cell Liberty, the nearest to the tile's
corners that the PDK provides. The frequency from the trial count is the
unity-gain frequency at the returned word times the controller's count
there (575, 576 and 573) over 573. The loss row was met with the previous
comparator, whose summing node swung with y and raised the ramp's late
rate through the capacitance of the devices and of the drawn output mirror;
with the current-balance comparator the ramp shows the tile's own rate
(design note 76). The extracted devices carry no schematic names, so the noise bench's
device-group shares are meaningful only with `signoff sim ... --schematic`.

## 2. Layout

The four cells below are drawn in Magic Tcl from the PDK's device
generators (`layout/*.tcl`, built by `make layout`) and each has its own
sign-off configuration of kind analog. Each passes Magic's full DRC rules,
the PDK's KLayout deck and LVS, and its block row holds at the three
corners (the same `.ci/run`, `signoff run signoff/CELL.toml`).

| Cell | Area (um2) | Wiring (fF) | Block row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| integrator_core | 35248 | 2435 | time constant at 110 nA, 1.2 to 2.2 us | 1.58 | 1.76 | 1.52 |
| input_mirror | 541 | 113 | copy error, at most 1% | 0.013 | 0.097 | 0.075 |
| output_mirror | 745 | 116 | copy error, at most 1% | 0.40 | 0.80 | 0.32 |
| cmfb | 5744 | 568 | split error, -2 to 2 nA | 1.38 | 1.32 | 0.49 |

The core holds the two 5 pF capacitors as eight 1.25 pF units in a common
centroid, with its twin devices split about a shared axis and dummies at
every row end. The plots in `doc/plots/layout_*.png` are generated by
`layout/plot_layout.py` (`make layout-plots`).

## 3. Ports

The tile `integrator_tile` has the ports below, in this order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 1 uA sourced into the pin, sets full scale |
| cal | in | high during the calibration search (the controller's busy); the comparator then takes the pins' own devices and the pins carry the sense copies |
| rst | in | holds both capacitors at the reset level, and the common-mode feedback off |
| d0 to d9 | in | DAC word, d9 the MSB |
| inp, inn | in | PMOS diode inputs; the driver sinks I_B + x/2 and I_B - x/2 |
| outp, outn | out | NMOS drains; each sinks I_B + y/2 and I_B - y/2 from the next stage |
| ovf_pos, ovf_neg | out | 1.8 V flags at y > 0.9 FS and y < -0.9 FS, each falling once y is back inside about 0.79 FS |

Unity feedback connects outp to inn and outn to inp. After power-up, rst
must be held until the DAC and the reset level have settled (see the open
points in section 4).

## 4. Build and test

The project needs ngspice, Icarus Verilog, Magic with the sky130A PDK under
`PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD,
Python 3 with numpy and pytest, and the project's sign-off command
`signoff`, which is installed on the project's machines. `signoff run signoff/cuetau.toml` judges every row of
the specification at every corner; its last line is the verdict, and only
SIGNOFF PASS is signed off.

On a fresh machine, this builds the four layouts and runs every testbench
of the tile at the typical corner, side by side on the machine's cores,
printing every row, met or not (14.6 minutes and 102 core-minutes on 8
cores for commit bf2125d, on a clone whose layouts were already built;
the layouts take about a minute more):

    python3 -m pip install numpy pytest && make typical

and this passes the tests (measurement code, controller testbench and reset
test):

    python3 -m pip install numpy pytest && make test

Continuous integration (`.ci/run`) builds the layouts, runs `make test`
and then `signoff run` on every configuration in `signoff/`: the four drawn
cells (DRC, LVS, their block rows and the layout fault) and the tile (every
row at every corner, the controller's bench and flow, and the planted
circuit and logic faults).

The other targets are listed below.

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make flow` | the kit's stock OpenROAD flow on `calibration_controller` (sky130hd, slow and fast Liberty, 5% derate) into `build/flow` | 7 min on 2 cores |
| `make plots` | the datasheet plots in `doc/plots`, from fresh runs of the function, trial and noise benches at tt (installs matplotlib) | 14 min on 3 cores |
| `make record-range` | the model bench at the three corners, then a model search for tiles whose tau moves the calibrated word across the DAC's range, into `doc/records/calibration_range.rst` | 20 min |
| `make record-mismatch` | the calibration bench on the 20 fixed-seed mismatch samples at tt, into `doc/records/calibration_mismatch.rst` | 44 min |
| `make optable` | the operating-point table in `doc/operating_points.rst` | |

The records keep every run, failures included. The datasheet
(`doc/datasheet.rst`) gives the results, the calibration error budget and
the comparison with the 2.5 V original, and its plots in `doc/plots` are
generated by `doc/plots/make_plots.py`.

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a cell, and the top `integrator_tile` |
| `layout/` | one Magic Tcl script a drawn cell, and the plot script |
| `benches/` | ngspice testbenches, one a row group, and their shared stimulus |
| `rtl/`, `model/`, `tb/` | calibration controller, real-number model, their testbenches |
| `cuetau/` | measurement code run after the benches, the calibration and model benches |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `flow/` | the controller's flow configuration, constraints and script |
| `doc/` | datasheet, design review, design notes, plan changes, operating points, records |

## 5. Open points

The open items are listed in `signoff/pending`, each with its figure and
reason; continuous integration prints the list. The main ones are the loss
at every corner and over the mismatch samples, which follows the tile's
early rate after the reset release, the overflow thresholds' mismatch
(about 1.3% FS sigma in calibration mode, from the bias cell's threshold
current) and a flag that rises again after its release in one mismatch
sample, the comparator's clamp loop, whose phase margin falls to 15 to
44 deg near its trip, the output noise (the tuning devices alone give
about 1.7 nA), the open-loop rate near full scale, the loop's excess
phase, the tile benches that still run at word 563 instead of the
calibrated word, and the start of a search when rst_n is released before
the supply is in range. The model matches the transistor trial, but in
unity feedback its time constant is about 6% short of the tile's (design
note 73). The design review (`doc/design_review.rst`) lists every finding
with the test or run that covers it, the design notes
(`doc/design_notes.rst`) record each failure, and `doc/attempts/` holds one
record for each attempt on a missed row.
