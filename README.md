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

RESULTS_TABLE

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
layouts, the planted faults, the controller's flow, the output noise, the
loss of the open-loop ramp, the start-up time and the agreement of the model
with the transistors near full scale.
