==========================================
Integrator tile: changes to the block plan
==========================================

The transistor-level design changed the block plan in the places listed
below. Everything not listed is built as planned. The reasons are the
faults D1 to D4 of the design review and, for the second core, the trial
count, rate fall and loop phase findings E1 to E6.

1. Cells and ports
==================

The common-mode feedback cell gains a reset input. Its port order is now
vdd, vss, rst, cms, ir, cfl, cfr, and the tile connects rst to the tile's
own rst pin. All other cells keep their ports.

.. list-table:: The changed cells are listed below.
   :header-rows: 1

   * - Cell
     - Change
   * - ``cmfb``
     - One NMOS sink of i_CM is shared by both + inputs through a split pair
       of stacked 8/16 devices. A replica stack fed with I_R/4 biases the
       pair's gate near 1.1 V, which holds the shared sink node at 0.32 to
       0.44 V over the corners (DC operating point of the tile). A starved +
       input then stops above its loop source and the other half takes the
       rest of the correction. In reset every gate stays biased and the
       sink and source currents are steered to dump nodes through
       transmission gates. The sense diode and the reference diode are each
       two unit devices, so the full-size sense copies of the output mirrors
       and the full-size reference copies give exactly half.
   * - ``integrator_core``
     - The reset switches connect the capacitors to vrst, the output of a
       unity-gain five-transistor buffer (low-threshold NMOS pair, PMOS
       mirror load, tail 4 I_B) whose input is the replica diode node itx.
   * - ``integrator_core``
     - Two start-up followers (nfet_01v8, W/L 0.42/8) run from vdd to each
       capacitor, with their gates on that half's tuning input (itl, itr).
   * - ``integrator_core``
     - Cascodes M2C, M5C, M8C and M9C sit between M2, M5, M8, M9 and their
       loads, with their gates on the buffer's tail-bias diode (about 0.1 V
       above vg).
   * - ``integrator_core``
     - Each signal input (ilp, iln, irp, irn) carries a 0.25 pF MIM
       capacitor to vss as the dominant pole of its regulation loop. The
       tuning inputs itl and itr carry 0.1 pF, because their lag reaches the
       output directly.
   * - ``integrator_core``
     - A 45 kohm ``res_high_po`` resistor (0.35/45) sits between each
       capacitor node (capl, capr) and its MIM plates. In the log domain the
       zero it makes advances the output by R C, about 0.22 us, for every
       state in a slow ramp, and R C^2/(C + C_p), about 0.17 us, in small
       signal with the 1.8 pF on the node side. It cancels the start lag of
       the capacitor mirror after a reset release and part of the loop's
       excess phase. The reset switches stay on capl and capr.
   * - ``integrator_core``
     - vg is the gate-source voltage of a regular-threshold NMOS diode (W/L
       1) at I_B, which places the loop sources near 0.24 V at all three
       corners.

2. Sizes
========

Every device of a translinear loop has L = 2 um. The sizes are
S1 = 50 (W/L 100/2), S2 = 25 (50/2), S3 = 15.5 (31/2) and S4 = 25 (50/2).
The gates, the capacitor mirror and the cascodes add about 1.8 pF to each
5 pF capacitor (function bench with the capacitors halved). The sizes give
k = S2 S4/(S1 S3) = 0.81, and the slope of tau against the capacitance in
the same runs puts the working k near 0.71, because the width and length
effects of the different devices do not cancel. The tile's tau is then
0.97 n phi_t C/I_TUNE with C = 5 pF (function bench at tt). The cascodes M2C, M5C, M8C and M9C are 25/1, which keeps M2 to M9
saturated up to 0.7 uA. The capacitor mirror M19 to M22 is PMOS 40/2.5
(100 um2, weakly inverted over its whole range). The regulators stay 1/4.
The input mirrors are PMOS 8/8. The output mirrors are PMOS 4/4, with a
full 4/4 common-mode sense copy, and NMOS 2/8. The short PMOS side keeps its
lag at 0.1 uA small, and the long NMOS side keeps the pin's drain voltage out
of the overflow threshold. The comparator's fine threshold unit is 1/5.8
(68 nA), which centers the thresholds over the corners.

3. Peripheral cells
===================

The bias cell makes every output from 20 cascoded NMOS units of 50 nA. The
DAC reference is 200 nA (four bias units). The DAC has 25 nA units for the
upper five bits and a sub-reference of 32 units for the lower five. Every
bit steers its current between the tuning mirror and the supply, so the
unit nodes do not move when the word changes. The tuning mirror divides the
DAC current by four. Each input unit and each of the three outputs is a
pfet_01v8 0.42/16 under a 1/0.5 self cascode, and all gates sit on one line
(pg). A 0.42/16 pfet_01v8 needs up to 1.44 V of gate-source voltage at
ss_cold, so the mirror is not diode-connected. An nfet_01v8_lvt follower with
a 200 nA sink drives pg from the summing node and holds that node about
0.55 V above pg, and a 0.45 pF MIM capacitor on the summing node sets the
dominant pole of that loop. The DAC full scale stays 200 nA at the outputs. The PMOS diode pins of
the comparator sit near vdd - 1.1 V, not vdd - 0.75 V, because pfet_01v8
needs about 1.0 to 1.2 V of gate-source voltage at these currents.

4. Calibration
==============

4.1 Calibration mode
--------------------

The tile's clk pin, which no cell used, is replaced by a cal input. The
controller drives it with busy, so it is high for the whole search. In
calibration mode the overflow comparator steers the output pins' own NMOS
devices into its compare nodes and sends the output mirrors' sinking sense
copies to the pins instead, so the trial's count follows the current that
the next stage receives, not a separately drawn copy of it. The next stage
is idle during the search and sees the sense copies.

.. list-table:: Ports of the tile that changed.
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - cal
     - in
     - high during the calibration search (controller busy); low in use

The overflow comparator compares currents in both modes. Each sign has one
compare node. For the positive flag the node is sunk by the positive output
device (the pin device in calibration mode, its sense copy otherwise) and
sourced by the sourcing sense copy of the negative output and by nine
threshold units copied from the bias cell's threshold current. A
five-transistor amplifier holds the node at the threshold diode's voltage
through a clamp device, which takes the excess current, and 0.2 pF in
series with 250 kohm from the amplifier's output to the node compensates
the loop. A copy of the
clamp four times its size, against four threshold units, trips the flag
when the clamp current falls to one unit, so the threshold is eight units,
0.9 uA. At the node the balance of currents sets the threshold, and the
amplifier's offset moves it only through the node's output resistance.
After a trip two of the nine units are switched off, which keeps the clamp
off, and a follower holds the node just under the diode voltage so that
the pin devices stay in saturation. The flag falls again near 79% FS.

In use (cal low) the pins carry the pin devices and the comparator sees the
sinking sense copies, whose mismatch against the pin devices remains in the
flag thresholds. In calibration mode only the sourcing copy of the far
output enters, at a tenth of full scale.

4.2 Count and sequence
----------------------

The controller has the run input of the second review. Its count offset D
is 13 cycles: 3 for the sampling edge and the synchroniser, -2 for the flag,
which leads the static crossing by about 31 ns at tt and ss_cold and by
about nothing at ff_hot, and 12 for the trial's
excess over 1.8 tau at 100 kHz, from its start lag and the fall of its rate
toward full scale (design note 77). The controller declares the three parts
as parameters.

The sequence of the plan changed in three places, listed below.

.. list-table:: Changes to the calibration sequence.
   :header-rows: 1

   * - Change
     - Reason
   * - No search begins within 4096 cycles (41 us) of the release of
       rst_n. A start edge inside that hold-off is kept and served when it
       ends.
     - The tuning current is zero for about 24 us after the supply ramp
       (design review C6).
   * - The trial at midscale is repeated once when either of its halves
       times out. A second time-out, a time-out at any other word or the
       wrong flag stops the search with error.
     - A first trial that starts while the tuning current is still coming
       up would otherwise end the search.
   * - Each half is held in reset for 600 cycles (6 us) with its step
       applied, in place of 200.
     - After a 2 us hold the -50% half ran 0.2 to 0.6% of the summed count
       long (design note 64). A search takes at most 4096 + 11 x 2 x
       (600 + 2047) cycles, 0.62 ms, and about 0.22 ms at a calibrated
       corner.

The model is characterised at the same corner by block runs on
transistors, all made by the command bench that uses it:

- the DAC's output current at word 0 and at each single-bit word, from
  which every word's current is built;
- the +-25% open-loop ramps at words 459 and 811 for the offset and loss;
- the thresholds in calibration mode from slow ramps in unity feedback,
  and the hysteresis from ramps at the pins that turn back;
- +-50% trials at words 459 and 811, which bracket midscale and every
  calibrated word with their lower bits set, run in calibration mode after
  the ramps at each word. Each half's start lag, the bend of its rate near
  full scale and its time constant at each word come from a least-squares
  fit of its crossing times from 0.2 to 0.9 FS, read at the mode
  switches, and the flag delay against the static threshold is taken
  linear in the ramp rate between the two words.

5. Known open points
====================

The output noise is 2.52 nA at 27 C and 2.60 nA at 85 C against 2 nA. The
trial time over the ramp time constant is 1.75 at tt, 1.72 at ss_cold and
1.80 at ff_hot, and the loop's excess phase at 100 kHz is 15 to 17 deg.
The cascodes hold M2 to M9 at 0.06 to 0.08 V of drain voltage in the low
half at 0.9 FS, under the 4.6 phi_t that weak-inversion saturation asks
for. An output
copy of the DAC needs about 0.5 V between vdd and its tuning input. At
ss_cold and word 384 an output held at 1.1 V gives 0.21% less than one at
0.7 V, and at 0.6 V and 0.8 V it is within 0.05% (DC operating point of the
bias and DAC cells), so the tuning inputs should stay below about 1.0 V
there.
