=====================================
Integrator tile: design failure notes
=====================================

Each note records a failure met while the tile was designed, its cause and
the fix. Figures name the run that produced them.

1. Loss from the M2 drain
=========================

*Seen.* In the first core, with M2 diode-connected on the capacitor, a unity
feedback step of 50% FS settled 2% short of its target at tt (scratch
transient of the core with ideal bias and tuning currents), a loss of about
0.02.

*Cause.* The capacitor voltage moves with the output, so the drain-source
voltage of M2 moves with it while that of M5 stays at the mirror diode.
Drain-induced barrier lowering then makes i2/i5 depend on y.

*Fix.* Cascodes M2C, M5C, M8C and M9C hold the drains of M2, M5, M8 and M9 at
the same voltage. Their gates sit on the buffer's tail-bias diode, which is
about 0.1 V above vg, so M2 keeps 0.15 V across it. The same step then
settled within 0.25% of its target.

2. Regulator oscillation with large input devices
=================================================

*Seen.* With M1, M4, M6 and their twins at W = 100 um and L = 4 um, the
unity-feedback transient of the core rang at several megahertz at every
corner.

*Cause.* The source nodes s12, s34 and their twins carry the junctions of
the large low-threshold devices. Their pole then came close to the
crossover of the local regulation loops, whose dominant pole is the small
input node.

*Fix.* The loop devices went back to W = 50 um and L = 2 um, and each
regulated input carries a 0.25 pF MIM capacitor, which makes it the
dominant pole. The least regulator phase margin at tt rose from 24 deg to
62 deg (stability bench at tt).

3. Capacitor mirror acting as extra integration capacitance
===========================================================

*Seen.* With M19 to M22 at W = 28 um and L = 7 um, the open-loop ramp started
17% fast after the reset release and then slowed, and the ramp fit gave a
loss of 0.12 (scratch ramp of the core at tt).

*Cause.* In weak inversion the lag of the M19/M20 mirror adds its gate
capacitance to the integration capacitor, and the lag builds up over the
mirror's time constant after release (0.65 us there).

*Fix.* M19 to M22 are W = 10 um and L = 10 um, which keeps 100 um2 for the
offset and halves the gate area. The mirror's time constant is near 0.3 us
at the nominal i5.

4. Core lock-up at power-up
===========================

*Seen.* A supply ramp with reset held left the core with both capacitors
near 0.2 V after release, M3 and M11 off, the tuning inputs at the rail and
an output common mode of several microamperes (scratch power-up run of the
core at tt).

*Cause.* Three effects closed a positive loop. The common-mode feedback
still injected current during reset, and with the capacitors clamped that
current flowed through the reset switches into the reset level. The reset
level, fed only by I_TUNE through the replica diode, could not hold, and
the capacitors could not be precharged within a short reset. With a
capacitor low, M3 turns off, the DAC output rises to the rail, M14 pulls
the loop source down, M4 carries a large current, and the common-mode
feedback then collapses the + inputs.

*Fix.* The common-mode feedback is switched off in reset (port rst of the
cmfb cell). A unity-gain buffer with a 2 I_B tail drives the reset level.
Two long-channel followers lift a capacitor whenever its tuning input rises
a threshold above it, so the core also leaves the locked state by itself.

5. Comparator summing node starved
==================================

*Seen.* In the first overflow comparator the flag never rose at ss_cold
(comparator runs of the cell).

*Cause.* A 0.3 uA supply limit let the summing node fall to about 0.04 V,
and the triode capacitance there took hundreds of nanoseconds to recover.

*Fix.* Smaller sink units and a 0.6 uA limit. The node still falls in reset
and disturbs the threshold bias lines, which moves the dynamic threshold
early at ss_cold and late at ff_hot.

6. Comparator stages held in memory
===================================

*Seen.* The flag delay was about 125 ns, and at ff_hot a mirror-loaded
output stage pulled down only to 0.74 V, so both flags stayed high.

*Cause.* Cross-coupled loads with a ratio of 0.84 held their state, and the
mirror load was too weak at the fast corner.

*Fix.* A load ratio of 0.58 with short loads, and a differential to
single-ended output stage.

7. Bias level shift and unit currents
=====================================

*Seen.* At ss_cold a 0.42/16 triode level shift could not carry 1 uA and the
ibias pin rose to 9.9 V. Half-width units gave currents 13% low.

*Cause.* Too little triode conductance, and narrow-width effects.

*Fix.* A 0.5/4 level shift, identical 50 nA units with real cascodes.

8. DAC lower segment
====================

*Seen.* Without cascodes the lower five bits were 6 to 11% high and the code
was not monotonic from 31 to 32. With a 1.56 nA reference the lower gate
line needed more than 30 us to settle.

*Cause.* Drain voltage mismatch of the units, and a reference current too
small for about 2.8 pF of gates.

*Fix.* Gate-tied cascodes on every unit with a PMOS cascode in the flip, and
a 6.25 nA sub-reference with small lower units.

9. Common-mode feedback dead at ss_cold
=======================================

*Seen.* At ss_cold the output common mode sat at 0.12 uA before the step of
the function bench, and the step settled 7.9% short of its target (signoff
run of the first whole tile).

*Cause.* The reset gating passed the reference gate to the PMOS sources
through a PMOS switch. The gate sits about 1.2 V below vdd at ss_cold, so
that switch never turned on, and the sources' gate floated.

*Fix.* An NMOS switch, driven by the inverted reset, passes the reference
gate. The same step then settled within 0.14% of its target at ss_cold.

10. Attempts on the noise row
=============================

The noise row is not met. The attempts so far are listed below, each with
the figure of the run that measured it (noise bench at tt, 27 C).

.. list-table:: Each attempt changed the design as described.
   :header-rows: 1

   * - Attempt
     - Change
     - Output noise
   * - 1
     - First tile, output mirrors PMOS 12/4 and NMOS 4/4
     - 2.76 nA
   * - 2
     - Output mirrors PMOS 8/8 and NMOS 2/8, closer to strong inversion
     - 2.48 nA

After attempt 2 the tuning devices M3 and M11 give 1.5 nA and the output
path 1.5 nA. A single-device run of the kit's nfet_01v8_lvt at 110 nA gives
a drain noise of 2.48e-13 A/rtHz against 1.88e-13 A/rtHz for 2qI, so the
plan's budget for the tuning devices is low by a factor of 1.3 in rms.

11. Start-up bench passing a locked core
========================================

*Seen.* The first start-up bench gave a settling time of 0 us at tt while
the output common mode ended at 8 uA (signoff sim of the start-up bench at
tt with the first peripheral cells).

*Cause.* It judged only the differential output, which stays at zero when
both halves lock alike.

*Fix.* The bench also requires the common mode to settle and to end inside
0.4 to 0.7 uA; a locked core now gives no figure and fails the row.

12. Operating point in the locked state
=======================================

*Seen.* The controller trial in d_cosim found no overflow flag, with an
output common mode of 4.7 uA at the first release (model bench at tt).

*Cause.* The DC operating point at time zero, with the controller's reset
not yet applied, settled in the locked state, and the first 2 us reset of
the trial could not bring the capacitors back.

*Fix.* The bench holds the controller in reset for 10 us, as after
power-up, before the search starts. The trial then released with a common
mode of 0.52 uA.

13. Threshold sweeps too slow for CI
====================================

*Seen.* One overflow bench run took 6 to 10 minutes, and the 20-sample
threshold rows would have taken about 150 core-minutes (first whole
sign-off run).

*Cause.* Away from the threshold the comparator's DC solution needed gmin
stepping at every point of the 0.80 to 1.00 FS sweeps.

*Fix.* The sweeps cover 0.87 to 0.93 FS, which needs gmin stepping only at
each sweep's first point; one run takes about 16 s.

14. DAC output disturbed by a word change
=========================================

*Seen.* After the word stepped from 511 to 512 the DAC output spiked to
437 nA, fell back within about 2 us and then crept by 1% for more than
20 us. A trial's summed count would have been off by 1.0% after that step,
by 3.4% after 512 to 768 and by 3.1% after 768 to 640 (scratch run of the
settling stimulus on the previous bias and DAC cells at tt, outputs near
1.5 V and 0.3 V).

*Cause.* A bit that turned on had its unit and cascode nodes at 0 V, and
their charge was drawn through the mirror diode. The nodes that turned off
collapsed and coupled into the reference and lower gate lines. The lower
gate line, 63 wide cascodes and 63 units on 6.25 nA, dropped 9 mV and
needed tens of microseconds to recover.

*Fix.* Every bit now steers its current between the mirror and the supply,
through a switch pair driven by the bit and its complement from an inverter
in the cell, so no unit node moves. The units carry 25 nA from a 200 nA
reference, the cascodes are 2/0.5 (upper) and low-threshold 0.42/1
(lower), and the tuning mirror takes the DAC current into four diode stacks
for each output stack (4 to 1). The worst trial error is now 0.019% at tt,
0.022% at ss_cold and 0.023% at ff_hot, and the output is within 0.2% of
its settled value 2.3 us, 3.0 us and 2.3 us after the step
(``signoff sim signoff/cuetau.toml dac_settling --corner C -j 2``).

15. Lower DAC segment stepping down at every 32-code carry
==========================================================

*Seen.* In the first cut of the steered DAC the current fell at every carry
into the upper bits, by 1.45 LSB at word 416 and 0.48 LSB at word 832
(word-by-word DC check of the cells at tt, words 376 to 852).

*Cause.* With 2/0.25 self cascodes the lower units sat at 30 mV of drain
voltage, below four thermal voltages, where their current follows the
drain voltage by about 3% a millivolt. The short cascodes let the units of
the switched bits, whose cascode drains sit at the mirror node, run 3.2%
above those of the lower reference.

*Fix.* Low-threshold cascodes 0.42/1 over 0.42/2 units hold the units at
90 mV. The same check gives a differential nonlinearity of -0.37 to
+0.08 LSB from word 384 to 845, monotonic.

16. Bias pin overdriven at power-up, ss_cold
============================================

*Seen.* With the supply and the bench bias ramped together, the ibias pin
stood at 2.5 V at 12 us and fell by about 0.05 V a microsecond, and the
DAC output wandered between 112 and 121 nA until 40 us (scratch power-up
run of the bias and DAC cells at ss_cold).

*Cause.* The level-shift device XR (0.5/4), with its gate on the rising
supply, could not take the ramping 1 uA early in the ramp, so the pin rose
above the supply. At 1.62 V and 0 C it saturates only just above 1 uA,
which left about 0.1 uA to discharge the 2.2 pF of cascode gates on the
pin.

*Fix.* XR is 1/4. The pin then settles by 13 us at ss_cold. The units keep
0.125 to 0.148 V of drain voltage against a saturation voltage of 0.068 to
0.084 V, and I_B changes by less than 0.05% (DC operating point of the bias
cell at the three locked corners).

17. DAC start-up
================

The previous DAC reached 0.2% of its final output 33.6 us after the supply
ramp began (scratch power-up run of the bias and DAC cells at tt), because
50 nA charged the reference gate line and 6.25 nA the lower one. With the
200 nA reference, the smaller cascodes and the bias fix of note 16, the
whole-tile start-up bench settles 6.6 us after the reset release at tt,
10.8 us at ss_cold and 4.0 us at ff_hot, against 20 us, and the core no
longer locks at ss_cold (``signoff sim signoff/cuetau.toml startup
--corner C -j 2``, final common mode 0.587, 0.615 and 0.549 uA).

18. Attempt 3 on the noise row
==============================

The DAC's share of the output noise came from the channel noise of the two
output copies alone. The part common to itl and itr cancels in the
differential output. The copies were moved from pfet_01v8 1.6/16 (gm/Id
9.9 per volt) to stacks of two pfet_01v8_lvt 0.42/16 with about 0.5 V of
overdrive, which lowers their noise current by a factor of 0.56 in a
single-device .noise run at 110 nA. The table gives the result (noise bench
at tt, ``signoff sim signoff/cuetau.toml noise --corner tt -j 2``).

.. list-table:: The DAC share and the total output noise after attempt 3.
   :header-rows: 1

   * - Temperature
     - DAC share
     - Output noise
   * - 27 C
     - 0.45 nA (was 0.79 nA)
     - 2.40 nA
   * - 85 C
     - 0.44 nA (was 0.77 nA)
     - 2.37 nA

The row is still missed. The tuning devices (1.54 nA) and the output path
(1.50 nA) dominate what remains. The supply power at tt rose from 33.0 uW
to 34.9 uW (``signoff sim signoff/cuetau.toml power --corner tt -j 2``)
with the steered DAC, its 200 nA reference and the 4 to 1 mirror.

19. Second trial half started from a disturbed reset
====================================================

*Seen.* In the first trial bench the -50% half reached its flag 4.20 us
after release and the +50% half 2.90 us after release, at word 704 and tt
(scratch run of that bench's deck). The flag delays of the two halves were
-2.8 ns and +22.0 ns against the static thresholds of the overflow bench.

*Cause.* The +50% half ran to 8 us, far past overflow, and the reset that
followed lasted 2 us. After a half at full scale, the tuning inputs itl and
itr and the output common mode need about 5 us of reset to come back. The
common mode fell to 0.15 uA early in that reset and was 0.36 uA after 2 us
and 0.45 uA after 3 us (scratch trial at word 597, tt).

*Fix.* The trial bench resets each half at 1.25 times its expected flag
time and holds the reset before the -50% half for 6 us. The bench fails
unless the common mode at each release lies within 0.4 to 0.7 uA. At word
704 and tt both halves then reach the flag in 2.89 us, with flag delays of
-3.7 ns and -3.5 ns (calibration bench at tt). The controller's count
offset took 2 cycles for a 24.8 ns flag delay, which came from the
disturbed half. The controller itself holds each reset for 2 us, so on
silicon its -50% halves start from the same disturbed state.

20. Open-loop rate falls toward full scale
==========================================

*Seen.* In the trial at word 563 the open-loop rate from 0.8 to 0.9 FS is
15.2% below the rate from 0.2 to 0.3 FS at tt, 14.6% at ss_cold and 15.9%
at ff_hot (trial bench at each corner). The straight line through the
0.2 and 0.3 FS points crosses zero 0.31 to 0.33 us after release. The
table gives the local rate of the +50% half at tt over its rate from 0.2 to
0.3 FS.

.. list-table:: Local rate of the +50% half at tt, word 563.
   :header-rows: 1

   * - Output (FS)
     - 0.05
     - 0.1
     - 0.2
     - 0.3
     - 0.5
     - 0.7
     - 0.8
     - 0.9
   * - Rate
     - 0.765
     - 0.952
     - 1.023
     - 0.984
     - 0.948
     - 0.892
     - 0.866
     - 0.830

At the calibrated word (600 at tt, 662 at ss_cold, 594 at ff_hot) a half
reaches its flag 2.07, 2.01 and 2.14 ramp time constants after release
instead of 1.8, so the controller would count 656, 662 and 657 cycles
against its target of 573. The frequency that its own count would settle
on is 114.1 kHz at tt, 111.0 kHz at ss_cold and 117.9 kHz at ff_hot
(calibration bench at each corner).

*Cause.* The rate falls with the output as design review C3 predicts for
the drain voltage of M2, and the start lag adds the lags of note 21.

*Fix.* The second core (notes 37 to 43). At word 563 the rate from 0.8 to
0.9 FS is 3.8% above the rate from 0.2 to 0.3 FS at tt, 1.4% at ss_cold
and 3.6% at ff_hot, and a +50% half reaches its flag 1.75, 1.72 and 1.80
ramp time constants after release (trial and ramp benches at each corner,
``signoff sim`` of the tile at commit e45cf1e). The rate row stays missed
against 2%.

21. Excess phase of the unity-feedback loop
===========================================

*Seen.* At word 563 and y = 0 the loop gain lags an ideal integrator by
29.8 deg at 100 kHz at tt, 30.6 deg at ss_cold and 30.7 deg at ff_hot (loop
bench at each corner). The loop bench splits the lag into its stages.

.. list-table:: Stage lags at 100 kHz, tt (loop bench).
   :header-rows: 1

   * - Stage
     - Signals
     - Lag (deg)
   * - Input mirror
     - pin diode current to core input current
     - 4.4
   * - Integration
     - core input current to capacitor voltage
     - 11.3
   * - Tuning loop
     - capacitor to source s34
     - 6.9
   * - Output device
     - source s34 to core output current
     - 0.4
   * - Output mirror
     - core output current to pin current
     - 6.7

*Cause.* Scratch copies of the core, run through the same bench at tt, show
where the lag comes from. Without the 0.25 pF on itl and itr the tuning
loop lags 1.4 deg and the loop 24.2 deg. Without the 0.25 pF on the four
signal inputs the integration stage lags 10.0 deg. With the capacitor
mirror M19 to M22 at W/L 2/2 instead of 10/10, it lags 6.2 deg and the loop
24.7 deg. The capacitor mirror is thus the largest single lag (about 5 deg),
followed by the tuning-loop capacitors (5.5 deg), the output mirror and the
input mirror.

*Fix.* Three attempts are recorded, each measured with the loop bench at
tt on scratch copies of the core unless said.

.. list-table:: Attempts on the excess phase.
   :header-rows: 1

   * - Attempt
     - Change
     - Excess phase (deg)
   * - 1
     - Loop devices at L = 2 um, output mirror 4/4
     - 17.8
   * - 2
     - As 1, capacitor mirror 20/0.5, weakly inverted regulators, no
       capacitors on itl and itr
     - 7.3 to 8.6, with regulator margins of 19 to 46 deg, the common-mode
       loop lost at +-0.9 FS and about 8 nA more offset
   * - 3
     - The committed core (capacitor mirror 100 um2, series resistors,
       0.1 pF on itl and itr)
     - 15.5 at tt, 15.2 at ss_cold, 16.5 at ff_hot (commit e45cf1e)

In the committed core the input mirror lags 4.6 deg, the integration stage
3.5 deg, the tuning loop 3.7 deg, the output device 0.6 deg and the output
mirror 3.1 deg at tt. The input mirror and the capacitor mirror keep their
area for the offset (note 45), so the row stays missed.

22. Slow recovery from overload
===============================

*Seen.* After 5 us at twice full scale in unity feedback the output follows
to about 1.96 uA and the output common mode rises to 1.17 uA at tt. The
output is back within 1% FS of zero 8.2 us after the input returns to zero,
and the common mode re-enters 0.4 to 0.7 uA after 11.9 us. The recovery is
11.9 us at tt, 14.3 us at ss_cold and 11.1 us at ff_hot, against 10 us
(overload bench at each corner).

*Cause.* Not yet analysed. The common mode far above I_B is the state of
design review D4, and the common mode returns with a time constant of about
3 us.

*Fix.* Open.

23. Overflow threshold spread outside the comparator
====================================================

*Seen.* Nineteen of 20 mismatch samples put a threshold outside the 0.87 to
0.93 FS sweep (first whole sign-off run).

*Cause.* Part of the spread is the comparator's own: its threshold passes
single-unit mirrors (XPC, XTD) and its first preamplifier has W = 1 um,
L = 0.15 um inputs. The rest comes from cells outside it. An operating
point of the tile without the comparator, at y = 0.9 FS, with each sense
copy held at the voltage of the device it copies, was run for 20 fixed
seeds at tt. The table gives the sigma of each error term.

.. list-table:: Threshold error terms outside the comparator, 20 seeds at tt.
   :header-rows: 1

   * - Term
     - Sigma
   * - ovsp minus ovkn, against y
     - 17.7 nA
   * - ovsn minus ovkp, against -y
     - 15.6 nA
   * - ith from the bias cell, against 0.9 uA
     - 7.1 nA

The kit's mismatch is a threshold shift only (3.36 mV um for nfet_01v8,
5.86 mV um for pfet_01v8). At 1.05 uA each output mirror device has
gm = 10.7 uS, so the PMOS pair XMPS and XMPC gives 11 nA and the NMOS pair
XMND and XMNO gives 13.6 nA.

*Fix.* Open. The output mirror's copies and the bias cell's threshold units
alone give about 1.9% FS against the 0.3% FS of the project rows. The copies
would need about 80 times their gate area, or a sense path that does not
rely on separately drawn copies.

24. Threshold sweeps too narrow for mismatch
============================================

*Seen.* The same 19 samples gave no figure, so the sigma rows were not
measured.

*Cause.* The 0.87 to 0.93 FS sweeps of note 13 cover about one sigma of the
comparator's spread.

*Fix.* The overflow bench brackets each flag with a coarse sweep of 40 nA in
y from 0.50 to 1.06 FS, then covers the bracket with a fine sweep of 2 nA.
One run takes about 9 s at tt (scratch run of the bench at tt). The
nominal thresholds stay within 0.05% FS of the previous sweeps: 89.25% FS at
tt, 88.43% FS at ss_cold and 90.21% FS at ff_hot (signoff sim of the
overflow bench at each corner). A flag that does not rise below 1.06 FS,
close to the class-A limit, still gives no figure and fails the row. With
the first comparator 16 of 20 tt samples gave a figure between 72% and
103% FS, with a sigma of 7.2% FS for each sign (signoff sim of the overflow
bench with a coarse sweep from 0.70 FS), and 18 of 20 with the sweep from
0.50 FS.

25. Drain voltage of the sense copies
=====================================

*Seen.* With the previous comparator the thresholds were 89.30% FS at tt,
88.48% FS at ss_cold and 90.16% FS at ff_hot (first whole sign-off run).

*Cause.* The copies share one summing node, 0.13 to 0.17 V below the output
mirror's NMOS diode (operating point of the tile at y = 0.9 FS, three
corners). The ovs copy at 1 uA moves by 30 nA/V at tt (32 nA/V at
ss_cold, 26 nA/V at ff_hot), so this alone lowers the threshold by about
0.45% FS. The rest of the spread over corners is in the threshold chain.
The ovk copy at 0.15 uA moves by 8 nA/V.

*Fix.* Open. The summing node must be held at a replica of the NMOS diode
voltage. The ovk copy cannot also be held at the pin voltage by a cascode,
because in unity feedback the pin sits 0.35 V below the diode at ss_cold
and 0.24 V above it at ff_hot. Folding it costs a mirror of about 0.15 uA
in the signal path, whose mismatch (about 2%) and lag exceed the 3 nA that
the pin voltage error costs at ss_cold.

26. Attempts on the overflow rows
=================================

The overflow rows and their mismatch rows are not met. The table lists the
attempts with the figure of the run that measured each.

.. list-table:: Each attempt changed the comparator as described.
   :header-rows: 1

   * - Attempt
     - Change
     - Threshold, positive and negative
   * - 1
     - First comparator, one summing node with sink units and a replica node
     - 89.30 / 89.30% FS at tt, 88.48% FS at ss_cold, 90.16% FS at ff_hot
       (first whole sign-off run)
   * - 2
     - ith steered whole to the summing node of the sign of y by a latch,
       summing nodes held at a replica of the NMOS diode voltage, self bias
       on the follower drains
     - 90.81 / 90.81% FS at tt, 91.12 / 93.38% FS at ff_hot (scratch
       threshold sweeps of the tile); no operating point at ss_cold

*Seen.* With attempt 2 the operating point of the whole tile at ss_cold
needed source stepping and settled at y = 1.33 uA for x = 0.88 uA.

*Cause.* Not found. The tile converges alone, the comparator converges
alone with ideal copies (3.6 to 3.9 uA of supply current), and the tile
converges with the comparator when its preamplifiers are taken out.
Tighter tolerances (reltol 1e-4, abstol 1e-14) moved the failure to other
sweep points.

*Fix.* Attempt 2 was withdrawn and the first comparator restored.

27. Summing node starved by a pfet_01v8 diode
=============================================

*Seen.* A diode-connected pfet_01v8 0.42/16 needs 1.43 V of gate-source
voltage at 200 nA at ss_cold and 1.26 V at 117 nA at tt (single-device DC
runs of the kit's models). As the diode of the tuning mirror it would hold
the summing node at about 0.19 V at full scale and ss_cold, where the
steered DAC current is 0.8% below its value at 0.9 V (DC sweep of the
summing node of the bias and DAC cells at ss_cold, word 1023). A diode short
enough to leave 0.4 V there (0.42/4, 1.18 V) has more channel noise than the
old 1.6/16 copies.

*Cause.* At the same size and current pfet_01v8 needs about 0.35 V more
gate-source voltage than the low-threshold stacks of note 18, and the
mirror's gate sat on the summing node.

*Fix.* The mirror gate line pg is driven by an nfet_01v8_lvt follower (1/1,
200 nA sink of eight bias-line units) whose gate is the summing node, which
then sits 0.54 to 0.58 V above pg. At ss_cold and word 1023 the summing node
is at 0.72 V with pg at 0.18 V, and the DAC current there is within 0.1% of
its value at 0.9 V. A 0.45 pF MIM capacitor on the summing node keeps the
follower loop stable.

28. Input cascode starving the mirror
=====================================

*Seen.* With the output copies cascoded from a separate gate line, made by a
0.42/16 pfet_01v8 diode at 25 nA, the follower loop settled with pg at 0 V
and the summing node at 0.055 V at ss_cold and word 600 (DC operating point
of the bias and DAC cells).

*Cause.* The cascode gate line sat at vdd - 1.08 V while the 1/1 cascodes
needed 1.01 V of gate-source voltage, so the mirror devices had 0.07 V of
drain voltage and could not carry the DAC current.

*Fix.* Every mirror device carries a 1/0.5 self cascode with its gate on pg.
The mirror devices then hold 0.25 to 0.44 V of drain voltage at the three
corners, and the three copies are within 0.09% of each other with itl at
0.8 V, itr at 0.6 V and itx at 0.7 V (note 29).

29. DAC range and copy match with the pfet_01v8 mirror
======================================================

The table gives the word-by-word DC check of the bias and DAC cells, words
376 to 852 with 0 to 3 and 1020 to 1023, outputs held at itl 0.8 V, itr
0.6 V and itx 0.7 V (scratch operating-point deck at each corner).

.. list-table:: DAC range, steps and copy match.
   :header-rows: 1

   * - Corner
     - Word 384 (nA)
     - Word 845 (nA)
     - Word 1023 (nA)
     - Steps 384 to 845 (LSB)
     - Copy mismatch
   * - tt
     - 75.41
     - 165.83
     - 200.72
     - -0.57 to +0.02 (monotonic)
     - 0.048%
   * - ss_cold
     - 75.15
     - 165.14
     - 199.84
     - -0.38 to +0.01 (monotonic)
     - 0.088%
   * - ff_hot
     - 75.61
     - 166.38
     - 201.46
     - -0.89 to +0.03 (monotonic)
     - 0.028%

The low steps fall at the 32-code carries into the upper bits. The same
check of the previous DAC at ff_hot gives -0.72 LSB at word 448 and
-0.75 LSB at word 512, so the lower segment runs about 2.5% high at ff_hot
with either mirror. Its cause is not analysed yet.

The row ``dac_settling`` stays well inside 0.2% with the new mirror, and the
tile's start-up is unchanged. The table gives both runs at each corner
(``signoff sim signoff/cuetau.toml dac_settling --corner C -j 2`` and
``signoff sim signoff/cuetau.toml startup --corner C -j 2``).

.. list-table:: DAC settling and tile start-up with the pfet_01v8 mirror.
   :header-rows: 1

   * - Corner
     - Trial error
     - DAC settling
     - Start-up
   * - tt
     - 0.0054%
     - 0.70 us
     - 3.44 us
   * - ss_cold
     - 0.0082%
     - 1.30 us
     - 0.25 us
   * - ff_hot
     - 0.0052%
     - 1.04 us
     - 7.55 us

With the previous DAC and the present core the start-up bench gives 3.42 us
at tt and 0.02 us at ss_cold, so the start-up times above come from the
core. The supply power at tt is 34.8 uW (``signoff sim signoff/cuetau.toml
power --corner tt -j 2``).

30. Attempt 4 on the noise row
==============================

The low-threshold PMOS copies of attempt 3 were replaced by pfet_01v8. The
DAC's share comes almost only from the channel noise of the output devices
XPL and XPR, which is mostly thermal. Their gm/I is set by the overdrive
that ss_cold allows, since pg must stay above the follower's sink at
1.62 V and 0 C. A 0.42/16 device uses 1.44 V there. A longer device would
leave no headroom at full scale, and L = 20 fails the model's parameter
check in ngspice. The table gives the result (noise bench at tt,
``signoff sim signoff/cuetau.toml noise --corner tt -j 2``).

.. list-table:: The DAC share and the total output noise after attempt 4.
   :header-rows: 1

   * - Temperature
     - DAC share
     - Output noise
   * - 27 C
     - 0.545 nA (0.45 nA in attempt 3, 0.79 nA with the 1.6/16 copies)
     - 2.49 nA
   * - 85 C
     - 0.577 nA
     - 2.54 nA

The row is still missed. The tuning devices (1.61 nA) and the output path
(1.56 nA) dominate the total at 27 C, and the DAC share adds about 0.02 nA
to the total against the low-threshold copies.

31. Common-mode sink discharging a capacitor after overload
===========================================================

*Seen.* In the overload bench at tt with the previous common-mode feedback,
the left + input fell from 0.71 V to 0.25 V once the +2 FS input returned
to zero, and the output kept rising from 1.67 uA to 1.94 uA for another
microsecond. With the sinks raised to 1:1 copies (beta = 1), the + input
fell to 0.08 V and the core stayed locked with its common mode at 3.7 uA
(scratch runs of the overload bench at tt).

*Cause.* At that moment the left + input carries only the right output
current, about 0.01 uA, plus I_R/2, against a sink of i_CM/2 near 0.5 uA.
Its node falls below the loop source s12, M1 conducts backwards, and the sink
draws its current from the capacitor through M2C, M2 and M1. The capacitor
falls, yl and the common mode rise, and the sink grows with them (design
review D4).

*Fix.* One sink of i_CM feeds both + inputs through a split pair with a fixed
gate. A starved + input takes its branch into triode near the pair's source
(0.37 to 0.44 V, above s12), and the rest of the sink moves to the other
+ input, so the common-mode correction keeps its full size. In the same run
the + inputs stayed above 0.43 V, the output turned back at once and the
recovery at tt fell from 11.9 us to 9.24 us. At +-1 FS for 5 us the
previous cell did not collapse (+ inputs above 0.598 V, common mode up to
0.679 uA, 23% above I_B); the new cell gives 0.583 V, 0.645 uA and a
recovery of 6.52 us against 6.50 us (scratch runs of the overload bench at
tt with an overload of 1 uA).

32. Split pair imbalance at 0.9 FS
==================================

*Seen.* A single 4/16 pair with its source at 0.55 V split the sink
unequally by 37 to 45 nA at +-0.9 FS (operating point of the stability
bench at tt), a differential injection of 4% FS.

*Cause.* The two + inputs differ by about 0.09 V at 0.9 FS, and the pair had
only 0.13 to 0.2 V across it.

*Fix.* A low-threshold replica diode puts the pair's source near 0.42 V, and
each branch is two stacked 8/16 devices. The split then differs by 0.4 nA
at 0.9 FS at tt with the present cells and by 0.9 nA with the resized core
and mirrors.

33. Gain error at 0.9 FS with beta = 1
======================================

*Seen.* With a shared sink of 2 i_CM and sources of 1.25 I_R (beta = 1),
the operating point for a 0.9 uA drive in unity feedback gave y = 1.24 uA,
with a + input at 1.09 V. The common-mode loop gain and two regulator loop
gains stayed below 1, so the stability bench gave no margin at tt and
ss_cold (``signoff sim signoff/cuetau.toml stability --corner C -j 2``).
Transmission gates in place of the NMOS pass devices gave 1.20 uA. The same
topology at beta = 1/2 gives 0.896 uA, as the previous cell did.

*Cause.* Not found. The split stays within 6 nA, so the error lies in the
core's operating state at the higher + input currents.

*Fix.* Beta stays 1/2. The transmission gates are kept, because a + input
rises to 1.4 V while the tile recovers from overload.

34. Attempts on the overload recovery row
=========================================

The row is met at tt and ff_hot and missed at ss_cold. The attempts are
listed below with the recovery at tt, ss_cold and ff_hot.

.. list-table:: Overload recovery of each attempt (us).
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - Previous cell, two 1:2 sinks, beta = 1/2 (note 22)
     - 11.9
     - 14.3
     - 11.1
   * - 1
     - Separate 1:1 sinks with low-threshold cascodes, beta = 1
     - locked
     -
     -
   * - 2
     - Shared sink and split pair, beta = 1
     - 8.40
     - 9.29
     - 8.31
   * - 3
     - Shared sink and split pair, beta = 1/2
     - 9.24
     - 10.57
     - 8.56

Attempts 1 and 2 are scratch runs of the overload bench with those cells at
each corner; attempt 2 was dropped for note 33. Attempt 3 is the present
cell (``signoff sim signoff/cuetau.toml overload --corner C -j 2``). At
ss_cold its output is within 1% FS after 8.8 us, and the common mode
re-enters 0.4 to 0.7 uA after 10.56 us. With the resized core and mirrors,
attempt 3 gives 7.15, 10.28 and 8.37 us (the previous cell 8.27 and
10.81 us at tt and ss_cold); there the output itself needs more than 10 us
at ss_cold. The common-mode loop now limits the row at ss_cold, and a higher
beta waits on the cause of note 33.

35. Common mode after the reset release
=======================================

The mirror gates now stay biased in reset, and the sink and source currents
are steered to dump nodes (design review C4). The sinks dump into vdd
through NMOS devices and the sources into vss through PMOS devices, so both
dump nodes sit within about 0.3 V of the + inputs. The table gives the
output common mode of a release in unity feedback with zero input (scratch
run of the overload bench at tt with no overload, reset released at 5 us).

.. list-table:: Output common mode after the reset release at tt (uA).
   :header-rows: 1

   * - Cell
     - In reset
     - First 2 us after release
     - Settled, 25 to 30 us
     - Worst deviation
   * - Previous
     - 0.520
     - 0.519 to 0.555
     - 0.587
     - 11.6%
   * - Present
     - 0.520
     - 0.519 to 0.537
     - 0.543
     - 4.4%

What remains is the step from the replica's reset level to the loop's own
setpoint. The single 8/16 sink copy is an exact 1:1 copy, where each of the
two earlier 4/16 half copies gave 0.46 of the diode current, so the setpoint
moved from 0.587 uA to 0.543 uA. With the resized core and mirrors it is
0.474 uA. The trial bench at tt gives 0.518 and 0.513 uA at its two releases.
The other corners were not run.

36. Reset buffer margin
=======================

The buffer's feedback is inside the core, so the buffer bench takes its loop
gain from the follower's closed-loop response, T = H/(1 - H), with reset
held so that it drives both capacitors. This leaves out the load mirror's
doublet. The margin is 95.7 deg at tt, 96.2 deg at ss_cold and 95.5 deg at
ff_hot, with crossovers of 159, 161 and 146 kHz (``signoff sim
signoff/cuetau.toml buffer --corner C -j 2``). No device of the buffer was
changed.

37. Capacitor mirror: offset against lag
========================================

*Seen.* With the translinear devices at L = 2 um and the capacitor mirror
M19 to M22 at 100 um2 in weak inversion (PMOS 40/2.5), the loop lagged an
ideal integrator by 22 deg at 100 kHz, and the open-loop ramp fit gave a
loss of 0.074 at tt (scratch runs of the loop-phase and ramp decks). With
the mirror at 20/0.5 the lag fell to 8.6 deg, but the offset grew by about
8 nA and the regulators lost their margin in the same scratch copy.

*Cause.* The mirror carries i5 = k I_TUNE at y = 0, which the time constant
fixes at about 60 nA. Its pole is therefore at C_d5 n phi_t/(k I_TUNE), and
the ratio of its time constant to tau is 2 C_d5/C whatever the sizes. A
weakly inverted pair of 100 um2, needed for its share of the offset, has
about 0.48 pF on its gate node, which puts that pole near 0.5 MHz. After a
reset release the mirror needs that time constant to follow the ramp, which
the fit reads as loss.

*Fix.* The mirror keeps 100 um2, and a series resistor on each capacitor
gives back the phase that the mirror costs (note 38).

38. Series resistors on the integration capacitors
==================================================

*Seen.* Without a series resistor the ramp fit of the new core gave a loss of 0.040
at tt, 0.054 at ss_cold and 0.043 at ff_hot, and a half reached its flag
1.91 tau after release at tt (scratch ramp and trial runs of the core of
commit 74efae5 with the resistors removed).

*Cause.* The lag of the capacitor mirror and of the output mirror after
release (note 37).

*Fix.* A res_high_po resistor in series with each capacitor. In the log
domain the output follows the capacitor node, which runs ahead of the plates by
R i_C. Because i_C grows as the output falls, the phase advance is a constant time
advance of R C for every state. The table gives the scratch runs that set
R (ramp bench at each corner, trial bench at tt and ss_cold).

.. list-table:: Loss and trial time over tau against the series resistor.
   :header-rows: 1

   * - R (kohm)
     - Loss tt
     - Loss ss_cold
     - Loss ff_hot
     - Flag over tau, tt
     - Flag over tau, ss_cold
   * - 0
     - 0.040
     - 0.054
     - 0.043
     - 1.91
     - 1.83
   * - 30
     - 0.011
     - 0.016
     - 0.018
     - 1.84
     - 1.75
   * - 45
     - 0.000
     - 0.002
     - 0.009
     - 1.81
     - 1.72
   * - 60
     - -0.009
     - -0.000
     - -0.006
     - 1.76
     - 1.69

45 kohm was kept. The resistor's spread and the MIM's spread move R C by
about 20% between the locked corners, which is part of the spread of the
trial time in note 42.

39. Cascodes starving M2 and M9 near full scale
===============================================

*Seen.* With the cascodes M2C to M9C shrunk to 8/2 the open-loop rate from
0.8 to 0.9 FS was 18.6% below the rate from 0.2 to 0.3 FS at tt (trial
bench on a scratch copy of the core). The product of the right half's
capacitor current and output fell by half between 0.3 and 0.9 FS, so the
translinear relation itself failed there.

*Cause.* At 0.9 FS the low half's M9 carries about 0.7 uA. A cascode of
W/L 4 then needs so much gate-source voltage that M9's drain falls below
its weak-inversion saturation.

*Fix.* Cascodes of 25/1. The rate ratio became +0.9% at tt and -2.0% at
ss_cold (trial bench on the committed core). A self-cascode on M3, tried
first against drain-induced barrier lowering, left the rate ratio at
-18.6% and was dropped.

40. Weakly inverted tuning regulators lock the core
===================================================

*Seen.* With M14 and M18 at 8/1 (and also with all six regulators so) the
DC operating point at +0.9 FS came out in the locked state, with y at
5.8 uA and the common mode at 4 uA, and the common-mode loop gain at
+-0.9 FS fell below 1 (stability and operating-point decks on scratch
copies). With the input regulators weakly inverted as well, the + inputs
sat near 0.45 V and the common-mode sinks left saturation.

*Cause.* A weakly inverted M14 pulls s34 to ground with itl only 0.9 V
high, so the start-up follower on the capacitor never conducts.

*Fix.* The regulators stay at 1/4. Their saturation margin at +-0.9 FS is
kept by the core's vg level, and the tuning inputs carry 0.1 pF.

41. Output mirror size and the loss fit
=======================================

*Seen.* With the output mirror at PMOS 6/6 and NMOS 1.5/6 the ramp fit gave
a loss of 0.016 at tt, 0.029 at ss_cold and 0.021 at ff_hot, against 0.000,
0.002 and 0.009 with PMOS 4/4 and NMOS 1/4 (scratch ramp runs, same core).
The larger mirror gave no less noise (2.48 nA against 2.47 nA).

*Cause.* The mirror's pole at the low branch moves with the output current
and so bends the ramp after release.

*Fix.* PMOS 4/4. The NMOS side went back to 2/8 for the overflow
threshold, which left the loss at -0.010, -0.000 and -0.002 (scratch ramp
runs). The half-width common-mode sense copy of the smaller mirror gave
0.58 to 0.68 of its diode's current, so the sense copy and the common-mode
reference are now built from unit devices, which puts the output common
mode at 0.547, 0.541 and 0.553 uA at tt, ss_cold and ff_hot (DC operating
point of the tile in unity feedback, scratch decks).

42. Trial time over tau across the corners
==========================================

*Seen.* On the committed core a +50% half at word 563 reaches its flag
1.75 ramp time constants after release at tt, 1.72 at ss_cold and 1.80 at
ff_hot (trial and ramp benches at each corner, commit e45cf1e). Before the
common-mode and buffer changes of notes 35, 41 and 43 the same runs gave
1.73, 1.68 and 1.81.

*Cause.* The phase advance of the resistors and the lags of the output mirror and
the tuning loop scale differently from tau over the corners, so a fixed
count offset can center the calibrated frequency at one corner only.

*Fix.* Open. The spread is +-2.3% about its mean, inside the 5% of the
calibrated frequency once the count offset D is centered, but not inside
its 2% stretch.

43. Reset buffer slewing after an overshoot
===========================================

*Seen.* At ff_hot the trial bench's +50% half ran to 1.14 FS before its
reset, and the common mode at the -50% release was 0.35 uA (trial bench on
a scratch copy of the committed core). During that reset the reset level
rose to 0.91 V and fell at about 70 mV/us.

*Cause.* The capacitor of the low half had risen to 1.29 V. Charge sharing
through the reset switches lifted the reset level, and the buffer can sink
only about its tail current of 2 I_B from 10 pF.

*Fix.* A tail of 4 I_B. The common mode at the -50% release became
0.53 uA at ff_hot (same bench).

44. Attempt 5 on the noise row
==============================

The core of commit 74efae5, with the first steered DAC, gave 2.47 nA at
27 C and 2.52 nA at 85 C (noise bench at tt). The tuning devices gave
1.61 nA, the output path 1.56 nA (M4, M12 and the output mirrors), the
capacitor group 0.67 nA, the series resistors 0.41 nA and the DAC 0.46 nA.
Attempt 4 (note 30) has the figures with the pfet_01v8 DAC mirror.

*Attempt 5.* Larger capacitors on the tuning inputs filter the noise of
M3, M11 and the DAC, which the tuning loop passes with gain I_B/I_TUNE
below its bandwidth and with gain near 1 above it. The table gives scratch
copies of the core with the series resistor raised to keep the loss near
zero at tt (noise, loop and ramp decks).

.. list-table:: Tuning-input capacitance against noise, phase and loss.
   :header-rows: 1

   * - C on itl, itr (pF)
     - R (kohm)
     - Noise at tt (nA)
     - Loss tt
     - Loss ss_cold
     - Loss ff_hot
   * - 0.1
     - 60
     - 2.44
     - 0.001
     - 0.005
     - 0.010
   * - 0.5
     - 90
     - 2.17
     - 0.022
     - 0.062
     - -0.008
   * - 1.0
     - 150
     - 2.00
     - -0.056
     - -0.014
     - -0.115
   * - 1.0
     - 200
     - 2.01
     - 0.009
     - 0.058
     - -0.053

The filter brings the noise to 2.0 nA, but the tuning loop's pole is no
longer fixed by the capacitor alone, and the loss then moves by 0.1 over
the corners. None of these copies was kept.

*Analysis.* The tuning devices carry I_TUNE = 110 nA and reach the output
with gain I_B/I_TUNE = 5. The kit's weakly inverted nfet_01v8_lvt gives
about 1.7 times 2qI, so both halves give 1.6 nA over the 0.9 MHz above the
loop's crossover. I_B is fixed by the full scale and I_TUNE by the time
constant and the 5 pF, so 1.6 nA is a floor for this core unless the
output noise is filtered below 1 MHz. With 1.2 nA left for every other
source, the row is not reachable without a filter whose pole is stable
over the corners.

45. Offset shares of the device groups
======================================

The offset of the committed core was split by device with a DC run of the
tile in unity feedback that shifts each gate by 1 mV in turn, each
sensitivity then weighted with the threshold sigma of the plan's AVT
(5.46 mV um for nfet_01v8_lvt, 5.86 mV um for pfet_01v8, 5 mV um assumed
for nfet_01v8). The threshold-only total is 14.9 nA. The 20-sample
mismatch run of the ramp bench gives 1.52% FS (sigma) at tt (commit
74efae5), against 2.25% before.

.. list-table:: Offset shares of the committed core, threshold only.
   :header-rows: 1

   * - Group
     - Sensitivity (nA/mV)
     - Share (nA)
   * - Input mirror diodes (8/8)
     - 6.7
     - 7.0
   * - Input mirror copies (8/8)
     - 3.4
     - 4.9
   * - M2, M5, M8, M9 (50/2)
     - 7.5 to 7.8
     - 8.4
   * - M1, M6, M7, M10 (100/2)
     - 7.6 to 7.9
     - 6.0
   * - M19 to M22 (40/2.5)
     - 4.7 to 4.8
     - 5.6
   * - Common-mode injection
     - 1.9 to 2.5
     - 3.6

46. Operating point of the stability bench at -0.9 FS
======================================================

*Seen.* At tt the stability bench found no crossover for the common-mode
loop and the itl regulator at -0.9 FS, and printed y = -1.02 uA for a
-0.9 uA drive (``signoff sim`` of the stability bench at commit e45cf1e's
parent). The same point reached from y = 0 gave -0.900 uA.

*Cause.* The bench stepped the drive straight from +0.9 FS to -0.9 FS, and
the solver settled in another state of the unity-feedback loop.

*Fix.* Each point starts from the solution at y = 0. As plain decks the
least regulator margin is then 55.3, 58.0 and 53.0 deg and the common-mode
margin 82.2, 85.6 and 79.3 deg at tt, ss_cold and ff_hot. Under the
sign-off run's compatibility mode the point at -0.9 FS at tt still settles
at y = -1.02 uA, also when it is reached in steps of 0.15 FS (``.ci/run``
on a clean clone of commit 6ceda5d, and ``signoff sim`` of the stepped
bench), so the stability rows are not measured at tt. The second DC state
is open (notes 48, 49).

47. Overflow sweeps slow under the simulator's compatibility mode
==================================================================

*Seen.* The overflow bench at ss_cold ran for 14.6 minutes under
``signoff sim`` and 25 s as a plain deck with the same cells.

*Cause.* The sign-off run sets ngspice's HSPICE compatibility mode, under
which most DC points of the sweep at ss_cold need gmin stepping. Neither
raising the iteration limit nor a shunt conductance helped, and the
narrower sweep of note 13 is as slow on these cells.

*Fix.* Open. The bench keeps its coarse and fine sweeps.

48. Crossed corners
===================

Each block's shortest bench was run once, outside the sign-off run, at the
crossings that the specification's ranges allow, with the cells of commit
3d76469 and word 563 (plain ngspice decks with the kit's corner files, not
under ``signoff sim``). The table gives the figures. The word that would
calibrate each case is about 563 times 100 kHz over the unity-gain
frequency at word 563, which stays between 553 and 658, inside the DAC's
range of 384 to 845.

.. list-table:: Crossed corners at word 563.
   :header-rows: 1

   * - Corner
     - tau ratio
     - Loss
     - UGF (kHz)
     - Threshold (% FS)
     - Start-up (us)
     - DAC error (%)
     - Margins (deg)
   * - ss, 1.98 V, 0 C
     - 0.973
     - -0.015
     - 98.7
     - 90.25
     - 0.17
     - 0.004
     - 55.8, 80.8
   * - ff, 1.62 V, 85 C
     - 0.926
     - 0.010
     - 85.7
     - 89.86
     - 3.30
     - 0.012
     - 55.1, 82.9
   * - sf, 1.8 V, 27 C
     - 0.964
     - -0.010
     - 93.3
     - 89.92
     - 1.01
     - 0.013
     - 55.4, 82.4
   * - fs, 1.8 V, 27 C
     - 0.979
     - -0.007
     - 92.4
     - 89.97
     - 0.85
     - 0.003
     - none at -0.9 FS
   * - tt, res and cap high
     - 1.059
     - -0.003
     - 85.5
     - 89.94
     - 1.14
     - 0.006
     - 57.7, 83.3
   * - tt, res and cap low
     - 0.889
     - -0.006
     - 101.9
     - 89.94
     - 0.71
     - 0.005
     - 52.9, 80.9
   * - ss, 1.62 V, 0 C, res and cap low
     - 1.034
     - 0.005
     - 94.2
     - 89.16
     - 3.54
     - 0.007
     - 53.2, 83.5
   * - ff, 1.98 V, 85 C, res and cap high
     - 0.904
     - 0.004
     - 87.7
     - 90.83
     - 0.20
     - 0.006
     - 57.9, 81.9

The margins are the least regulator margin and the common-mode margin of
the stability bench. At fs the operating point at -0.9 FS settled with
y = -1.004 uA and a common mode of 0.507 uA, even when reached from y = 0,
so the bench found no crossover there. The same bench at the locked
corners and at the other crossings found y within 0.2% of the drive. The
overflow bench under ``signoff sim`` at tt found the same kind of state at
one point of its coarse sweep (note 49).

49. Second DC state in the overflow sweeps
==========================================

*Seen.* Under ``signoff sim`` at tt the negative threshold came out at
84.74% FS while the positive one was 89.94% FS. One point of the coarse
sweep, at a drive of -0.744 uA, settled with y = -0.894 uA and the flag
high, and the fine sweep was then placed around that point. The same deck
as a plain ngspice run gives 89.93% FS for both signs, and ``signoff sim``
gives 89.15% FS at ss_cold and 90.84% FS at ff_hot.

*Cause.* The tile in unity feedback has a second DC state near -0.9 FS, in
which y runs past the drive (note 48 at fs). The sweep's solver reaches it
from some starting points under the sign-off run's compatibility mode.

*Fix.* Open. The overflow rows stay listed until the bench cannot land in
that state, for example with a slow transient ramp or a DC state check.

50. False operating points at -0.9 FS
=====================================

*Seen.* The state of notes 46, 48 and 49 (y = -1.02 uA at -0.9 FS at tt
under ``signoff sim``, y = -1.004 uA at fs) is not a state of the circuit.
In the point found at tt, capl sat at 1.370 V and platel at 1.404 V, so
0.76 uA flowed through the 45 kohm series resistor into a plate that has
no other DC path: KCL was broken by about 1 uA. M2 and M5 were in triode
with 1 mV across them. A transient started from that point with every node
voltage as its initial condition returned to y = -0.907 uA in 10 us and to
-0.900 uA in 30 us (scratch deck built from the sign-off run's stability
deck at tt).

*Cause.* Newton's relative voltage tolerance. With the default of 1e-3 the
solver stopped at tt while capl was still moving, and at fs the same
happened with 1e-4. Tolerances of 1e-4 at tt and 1e-5 at fs, or a shunt of
1e14 ohm on every node, gave y = -0.900 uA with no voltage across the
resistors.

*Fix.* The stability bench runs its operating points with a relative
tolerance of 1e-5 and stops with an error when any point leaves more than
1 uV across the series resistors. Under ``signoff sim`` at tt the bench
then gave 55.3 deg for the least regulator margin and 82.2 deg for the
common-mode loop, at 1e-4. At fs (plain deck with the kit's corner files,
schematic cells, word 563) the bench at 1e-5 found y = -0.9007 uA at
-0.9 FS and margins of 55.3 and 82.0 deg, so the crossed corner of note 48
no longer fails. The overflow bench no longer solves DC points of the tile
(note 51).

51. Overflow bench as slow ramps
================================

*Seen.* The DC sweeps of the overflow bench took 14 to 16 minutes a corner
under the sign-off run's compatibility mode (note 47), and one point at tt
settled on a false point (note 49). With a relative tolerance of 1e-4 the
tt sweep took 984 s and its flag switched three times.

*Fix.* The bench ramps y through the threshold in a transient at 4 FS/ms,
from the operating point at y = 0, one ramp a sign, and reads the flag
against y itself, so the lag of y behind the drive does not enter. Three
corners take 43 s on three cores under ``signoff sim``. The schematic
gave 89.11% FS at ss_cold against 89.16% from the old DC sweep.

52. Overflow threshold over the corners
=======================================

*Seen.* With the four drawn cells in the tile the thresholds were 89.90,
88.95 and 90.86% FS at tt, ss_cold and ff_hot (``signoff sim`` of the
overflow bench), so ss_cold missed 89% FS. Lengthening the trim device
only moved all three corners together (l = 5.4 um gave 90.24, 89.31 and
91.21% FS). Replacing the trim with two stacked units made the slope
worse (90.58, 89.07 and 92.45% FS), so the long trim device is what
cancels part of the slope.

*Fix.* One matched unit of each comparator became two stacked units
(75 nA), and the trim became two devices of 1/5.2. The thresholds are now
90.10, 89.68 and 90.27% FS, a spread of 0.6% FS against 1.9%.

53. Overflow threshold mismatch on the second core
==================================================

*Seen.* With the ramps of note 51 reaching 1.06 FS, 19 of 20 samples at tt
gave a threshold, from 74.7 to 104.6% FS positive (sigma 8.4%) and 74.1 to
97.6% FS negative (sigma 6.4%); the ramps now reach 1.2 FS so that every
sample gives a figure. The design review's budget is 0.3% FS a sign.

*Cause.* The comparator's units are 1/2 devices in weak inversion, and a
single reference diode sets every sink, so its mismatch moves the whole
threshold. The sense copies of the output mirror add about 1.9% FS
(note 23).

*Fix.* Open (design review E9). The rows stay listed with their figures.

54. Drawn cells against the schematic
=====================================

*Seen.* The drawn input mirror split each 8/8 device into two fingers of
4/8. Its copy error at ss_cold was 0.10% against 1.07% for the schematic
with the copy drain at 0.7 V (block bench of the input mirror), because
the kit's model for a single W = 8, L = 8 PMOS has about ten times the
output conductance of two W = 4 fingers (scratch sweep at tt: 20 nA/V
against 1.8 nA/V at 0.55 uA). The common-mode feedback's split error read
0.2 nA higher on the layout for the same reason. The drawn core's time
constant at 110 nA is about 8% above the schematic's (1.577 against
1.458 us at tt, core block bench), and about half of that is 54.7 fF that
Magic extracts between the plates of each 24.85 um capacitor unit, about
0.22 pF a side, on top of the device's own capacitance.

*Fix.* None needed in the circuit: the tile benches now simulate the
drawn cells, and the calibration takes up the time constant. The function
bench at tt gives a time constant ratio of 1.037 with all four cells drawn.

55. Layout failures of the four drawn cells
===========================================

- Core: the kit's generators draw at the origin, so devices painted flat in
  the top cell landed on each other. Each distinct device is drawn once
  into its own cell and placed by its origin.
- Core: at a 26 um column pitch one capacitor came within 0.08 um of the
  next column's bottom-plate via strip (capm.5), and via4 could not land on
  a top plate over its contacts. The columns are 35.6 um apart and a metal4
  tab carries each via4 into the gap.
- Core: the ring-tie metal1 covered its contact by only 0.03 um (met1.5).
  The stub extends 0.06 um above the contact.
- Core: the capl and capr tracks ran side by side with 32 fF between two
  nodes that swing in opposite directions. They now sit at the far ends of
  each channel, with 3.9 fF between them.
- Common-mode feedback: rows of 67 um left n-diffusion more than 15 um
  from a p-tap (LU.2, 20 places). A p-tap line runs between the matched
  NMOS rows.
- Common-mode feedback: contacts of crossing tap lines came 0.18 um apart
  diagonally (ct.2, mcon.2). They stop 0.45 um from each line's end.
- Common-mode feedback: saving by path named the GDS top cell
  "build/layout/cmfb", and a device cell drawn after the top cell was open
  received the rest of the layout. The script saves by name from the build
  folder and draws every device cell first.

56. Loss of the drawn core
==========================

*Seen.* With the four drawn cells in the tile the ramp bench gave a loss of
0.015, 0.045 and 0.002 at tt, ss_cold and ff_hot, against -0.006, 0.013 and
-0.010 for the schematic (``signoff sim`` of the ramp bench, with and
without ``--schematic``). The loss_mismatch row at tt spread from -0.003 to
0.040 over 20 samples. The drawn core alone moved the loss by about
+0.05, the drawn mirrors and common-mode feedback by about -0.03.

*Cause.* Capacitors added to the schematic core, one group at a time, each
of the size that the extraction shows, moved the tt loss by less than
0.004, except 75 fF on itl and itr, which moved it by +0.021. Splitting the
core's devices into the drawn fingers moved it by -0.001. The tuning inputs
are the one place where a lag reaches the output directly.

*Fix.* The tuning input capacitors were cut from 0.1 pF to 0.03 pF, in the
schematic and the layout alike. Each attempt is a run of the ramp bench at
the three corners and of the stability bench, on the drawn cells:

======= ======================== ==========================
C       loss (tt, ss_cold, ff)   least regulator margin
======= ======================== ==========================
0.1 pF  0.015, 0.045, 0.002      57.5 deg
none    -0.021, -0.006, -0.024   43.9 deg at tt
0.04 pF -0.003, 0.020, -0.009    52.5 deg
0.03 pF -0.007, 0.014, -0.012    50.7 deg
======= ======================== ==========================

The drawn core also showed an offset of about 1% FS in the ramp fit at
nominal (no mismatch), against 0.003% on the schematic. Note 66 gives its
cause and fix.

57. Trial time over tau across the corners, attempts
====================================================

*Seen.* On the present schematic (``signoff sim --schematic`` of the
calibration bench) a half took 1.731, 1.675 and 1.801 ramp time constants
at tt, ss_cold and ff_hot, so ugf_self was 95.15, 92.10 and 99.09 kHz. On
the drawn cells it is 95.9, 92.8 and 100.1 kHz (sign-off run of commit
4ec8671).

*Cause.* The series resistors give an advance of about R C, 0.32, 0.26 and
0.20 us at ss_cold, tt and ff_hot, because res_high_po and the MIM move by
about 15% and 11% at their corners and together. That is about 0.074 of
the 0.126 spread in trial time over tau. Without the resistors about 0.05
remains: the lag just after release (0.03), the threshold spread (0.012)
and the gap between the ramp-fit tau and the trial's own tau (0.013). A
count offset cannot take it up, because the model's search uses the same
offset.

*Attempts.* Schematic runs at the calibrated words (610, 747, 536); the
trial time is read from the trial bench, ugf_self is the calibration
bench's where marked and otherwise ugf(word) times the count over 573.

=== ================================================ ======================= =====================
#   Change                                           Trial over tau          ugf_self (kHz)
=== ================================================ ======================= =====================
1   Resistors removed                                1.951, 1.927, 1.979     107.3, 106.1, 108.9
2   Resistors of 18 kohm                             1.875, 1.837, 1.919     103.3, 101.2, 105.6
3   Resistors of 33 kohm                             1.809, 1.763, 1.866     99.7, 97.2, 102.9
4   R C held equal at every corner (diagnostic)      1.731, 1.719, 1.757     95.2, 94.6, 96.9
5   Input feed-forward of 1/8 into the outputs       1.630, 1.580, 1.685     89.5, 86.9, 92.6
6   Cascode gate raised                              1.697, 1.614, 1.782     93.3, 88.7, 98.2
7   No resistors, feed-forward of 1/8                1.823, 1.804, 1.836     100.5, 99.1, 101.2
8   As 7, output copies of 1/30 fed back             1.716, 1.698, 1.730     94.6, 93.3, 95.2
9   No resistors, feed-forward 1/10, copies 1/48     1.780, 1.761, 1.799     98.1, 96.8, 99.1
10  No resistors, feed-forward 0.075, copies 1/48    1.805, 1.784, 1.827     99.5, 98.1, 100.6
=== ================================================ ======================= =====================

Attempt 3 missed the loss row at ss_cold (0.026 at word 563). Attempt 7
gave a loss of 0.033 to 0.035. Attempt 10 gave -0.005, 0.021 and -0.016
at word 563, 0.001 over at ss_cold, and ran with ideal sinks for the
feed-forward's common mode. Raising the cascode gate (attempt 6) widened
the spread, and the rate ratio rose to 13.6 to 22.4%.

*Fix.* Open. The direction that brings the trial into line is attempt 10:
no series resistors, a linear copy of the input into the outputs whose
advance is a fixed share of tau, and a small output copy into the core inputs
to cancel the loss. It adds elements to the signal path, so it needs a
review of the changed plan, a real common-mode sink, and trial and
calibration posts that accept the output step at release.

58. Overflow threshold mismatch, attempts
=========================================

*Seen.* Note 53. Mismatch applied to one group at a time (all other
devices at mult = 1e12 in a scratch copy of the sign-off deck, seed 1)
put almost the whole spread in the comparator (-26.8 and +14.3% FS against
-26.0 and +15.6% FS for the whole tile).

*Cause.* The trip path more than the sinks. The flag trips when the
regulating device XAG still carries about 66 nA, and that current moves
exponentially with the offset of the 1/0.15 first-stage inputs. With
matched sinks and the old trip path the sigma stayed at 6.5 and 6.9% FS
over six samples.

*Attempts.* Overflow bench under ``signoff sim`` on the drawn cells:

=== =============================================== ======================== =================
#   Change                                          tt, ss_cold, ff_hot      sigma pos, neg
=== =============================================== ======================== =================
1   Sinks on the bias cell's gate line, 18 units    91.97 at tt              not run
2   17 units and a stack, trip near 22 nA           89.36, 87.96, 89.83      2.47, 3.72 (6)
3   Trip current cut eight times                    91.12, 89.83, 91.34      not run
4   As 3, stack of 5                                90.42, 89.16, 90.65      2.47, 3.72 (6)
5   Replica source as four long units               91.07, 89.87, 91.27      not run
6   As 4, stack of 10                               90.53, 89.35, 90.72      2.83, 2.52 (20)
7   As 6 with the old trip path                     88.54, 86.89, 89.44      6.49, 6.89 (6)
=== =============================================== ======================== =================

Attempt 6 brings the sigma from 10.1 and 7.3% FS to 2.8 and 2.5% FS, but
its flag delay is 245 ns against 7 ns, because the trip current is small.
The drawn output mirror's sense copies alone move the threshold by 2 to
4% FS a sign (three seeds), and the bias cell by about 0.45% FS.

*Fix.* Open. A fast flag with a small spread needs the trip set by a
current comparison rather than by a voltage offset, and the sense copies
need either much more area or a sense path that uses no separate copies.

59. Small capacitor links of the drawn core
===========================================

*Seen.* With the tuning capacitors cut to 3.8 um a side (note 56), LVS of
the core found the top plate of the itr capacitor on a net of its own.

*Cause.* A metal4 link that met the level of a resistor stack was moved
2 um up, which is off a plate of 3.8 um. The first mend moved the whole
column of small capacitors by 1 um, which only avoided the collision.

*Fix.* A link now moves to the side of the stack that stays on its plate,
and the layout script stops with an error when no side does. The make
rule deletes a cell's GDS before Magic runs, so a script that stops can
never leave an older GDS in place. DRC and LVS of the core are clean with
the column back at its first place.

60. Operating-point table at the tighter tolerance
==================================================

*Seen.* With a relative tolerance of 1e-5, the operating-point table's
plain deck (no compatibility mode) did not converge at ss_cold and wrote
no points. At 1e-4 it converged, but at ss_cold +0.9 FS it stopped away
from the drive.

*Fix.* Open. The table runs at 1e-4 and states which point did not reach
its drive. The stability bench, which runs under the sign-off run, holds
1e-5 and checks every point across the series resistors.

61. Mismatch samples follow the extraction's device order
=========================================================

*Seen.* Moving the small capacitors' links (note 59) changed no device,
yet the 20 samples at tt changed: loss over the samples went from -0.023
to 0.028 (4 outside) to -0.026 to 0.023 (2 outside), and the offset sigma
from 1.69 to 1.78% FS (``.ci/run`` of commits 23c8450 and 1b769cf). The
nominal figures moved by less than 0.5%.

*Cause.* Each extracted finger draws its own mismatch, and the order of the
devices in the extracted netlist follows the layout, so the fixed seeds
land on other devices after any layout edit.

*Fix.* None in the circuit. A 20-sample figure on the drawn cells carries
this scatter, so the loss and offset rows need margin beyond it, which the
loss row does not have (design note 56).

62. Crossed corners on the drawn cells
======================================

Note 48 was repeated on the present cells, with the four drawn cells
extracted and bias, DAC and comparator as schematics. Each block's shortest
bench ran once at word 563 under ``signoff sim`` with a scratch
configuration that adds the eight crossings as corners (not committed, not
part of CI). The word that would calibrate each case is 563 times 100 kHz
over the unity-gain frequency of the ramp fit at word 563.

.. list-table:: Crossed corners at word 563, drawn cells (commit 8258b29).
   :header-rows: 1

   * - Corner
     - tau ratio
     - Loss
     - UGF (kHz)
     - Word
     - Threshold +/- (% FS)
     - Start-up (us)
     - DAC error (%)
     - Margins (deg)
   * - ss, 1.98 V, 0 C
     - 1.034
     - -0.018
     - 93.0
     - 605
     - 90.87 / 90.88
     - 5.99
     - 0.004
     - 52.3, 79.7
   * - ff, 1.62 V, 85 C
     - 0.994
     - 0.018
     - 80.6
     - 699
     - 89.29 / 89.28
     - 0.56
     - 0.012
     - 51.9, 82.3
   * - sf, 1.8 V, 27 C
     - 1.035
     - -0.011
     - 87.1
     - 646
     - 89.95 / 89.96
     - 3.12
     - 0.013
     - 51.9, 81.7
   * - fs, 1.8 V, 27 C
     - 1.040
     - -0.001
     - 87.8
     - 642
     - 90.24 / 90.26
     - 0.85
     - 0.003
     - 52.2, 81.1
   * - tt, res and cap high
     - 1.123
     - -0.003
     - 80.8
     - 697
     - 90.10 / 90.11
     - 0.59
     - 0.006
     - 53.0, 82.7
   * - tt, res and cap low
     - 0.956
     - -0.004
     - 95.4
     - 590
     - 90.10 / 90.09
     - 4.06
     - 0.005
     - 51.2, 80.0
   * - ss, 1.62 V, 0 C, res and cap low
     - 1.100
     - 0.015
     - 89.7
     - 628
     - 89.67 / 89.66
     - 1.14
     - 0.007
     - 52.4, 83.0
   * - ff, 1.98 V, 85 C, res and cap high
     - 0.967
     - 0.003
     - 82.1
     - 686
     - 90.27 / 90.28
     - 5.37
     - 0.006
     - 52.4, 80.3

No block stopped working and no row was missed. The stability bench found
every operating point within its check across the series resistors, so
the fs case of note 48 is met (52.2 and 81.1 deg). The tau ratio uses the
nominal 5 pF and therefore carries the capacitor corner, which the
calibration takes up; every word lies between 590 and 699, inside the
DAC's 384 to 845. The closest rows are the loss at ss 1.98 V and at ff
1.62 V (-0.018 and 0.018 against 0.02) and the positive threshold at ss
1.98 V (90.88 against 91% FS). Start-up is set by the common mode reaching
its band, while the output settles in 0.5 to 0.9 us.

63. Common mode, collapse and DAC headroom at the locked corners
================================================================

Three review findings that had been run at tt only were run at ss_cold and
ff_hot on the drawn cells (``signoff sim`` with scratch copies of the
overload, dac_settling and startup benches that save the inner nodes).

The common mode after a release in unity feedback with zero input (finding
C4, note 35) is given in the table below. Every value lies inside the
0.4 to 0.7 uA window that the trial bench holds at each release.

.. list-table:: Output common mode after the reset release (uA).
   :header-rows: 1

   * - Corner
     - In reset
     - First 2 us
     - Settled, 25 to 30 us
     - Worst deviation
   * - tt
     - 0.524
     - 0.524 to 0.558
     - 0.547
     - 4.4%
   * - ss_cold
     - 0.514
     - 0.514 to 0.542
     - 0.547
     - 6.1%
   * - ff_hot
     - 0.531
     - 0.531 to 0.571
     - 0.547
     - 3.0%

At +-1 FS (finding D4) the common mode peaks at 0.586 to 0.596 uA, 6.5 to
8.4% above I_B, and the + inputs stay 0.21 to 0.33 V above their loop
sources at the three corners. After a 2 FS overload the starved + input
keeps 27 and 18 mV above its loop source at tt, 130 and 115 mV at ss_cold,
and 9 mV and -6 mV at ff_hot, where the split pair's source sits at 0.30 V
at rest against 0.37 V at tt. The tile still recovers in 6.86 us there
(overload row), so the -2 FS case at ff_hot is the one with no margin left.
A higher source level for the split pair would restore it.

The DAC's follower line (finding F5) was read at ss_cold and at sf, 1.62 V,
0 C. At full scale pg sits at 0.181 and 0.163 V, and the cascode keeps 74
and 64 mV of drain voltage, below 4 phi_t (94 mV) but above the model's
saturation voltage, so a sink unit loses about 1% (24.8 against 25.0 nA).
At every word up to 845 the cascode keeps more than 4 phi_t. The DAC error
after the word steps 512, 1023, the calibrated word and 1023 again is
0.030% at ss_cold and 0.043% at sf, and start-up takes 0.45 to 0.64 us. A
loop break at the follower gate gives 49.1 dB and 75.2 deg at ss_cold and
47.8 dB and 72.9 deg at sf at full scale (72.2 deg at tt, 68.6 deg at
ff_hot). The finding holds no failure at these corners.

64. Second half after a short reset
===================================

*Seen.* With the reset asserted at the flag and held 2 us, as the
controller does, the -50% half ran longer than after a 20 us hold by 0.34%
of the summed count at tt, 0.60% at ss_cold, 0.20% at ff_hot and 0.05% at
tt with res and cap high at 85 C, against the 0.1% that the calibration
budget gives the trial's residual. A hold of 6 us, as the trial bench uses,
gave 0.03% or less at the two corners where it was run (scratch copy of the
trial bench on the drawn cells).

*Cause.* The common state, not a residual across the series resistors. The
two plates differ by at most 0.23 mV at release, and the output 20 ns after
release is within 0.2 nA of the long-hold case. At release after 2 us the
reset level is still 1.8 to 4 mV high and the common mode sits at 0.46 to
0.49 uA against 0.51 to 0.53 uA settled, so the half's start lag grows by
11 to 30 ns and its ramp time constant by 0.4 to 0.65%.

*Fix.* Open for the controller. Its reset hold after each half is raised to
6 us with the logic work. The series-resistor residual of design review F7
is below 0.03% in every case that was run.

65. Loss in the mismatch samples, attempts
==========================================

*Seen.* Over the 20 fixed-seed samples at tt the loss spread from -0.026
to 0.016 on the schematic (standard deviation 0.0107, 4 outside +-0.02)
and from -0.026 to 0.023 on the drawn cells (0.0153, 2 outside). A second
draw of 20 samples on the drawn cells gave -0.033 to 0.024, so one draw
moves the extremes by about 0.01.

*Cause.* Each gate was shifted by 2 mV in turn in a ramp run of the
schematic at tt, and each slope was weighted with the kit's threshold
sigma (5.46 mV um for nfet_01v8_lvt, 3.36 for nfet_01v8, 5.86 for
pfet_01v8). The table gives the shares at one sigma.

.. list-table:: Loss shares of the device groups at tt, schematic.
   :header-rows: 1

   * - Group
     - Share (1e-3)
   * - Reset level chain (MIA, MIB, MPA, MPB, MR3, MR4, MB2, DAC XPX)
     - 5.1
   * - Output mirrors
     - 2.7
   * - M3, M4 and their twins
     - 2.5
   * - M1, M2, M5, M6 and their twins
     - 1.7
   * - DAC outputs XPL, XPR
     - 1.1
   * - Capacitor mirror M19 to M22
     - 0.9
   * - Input mirrors, common-mode feedback
     - 0.95, 0.94
   * - Linear total
     - 6.9

Twin devices move the loss the same way (M1 and M7 at +2 mV both give
-0.0006), so the spread follows the common shift of each pair and a
common-centroid placement cannot cancel it. The loss follows the common
mode at the reset release. The replica and the reset buffer set the reset
level open loop, while the common-mode feedback settles to its own
setpoint, which the output mirrors, the common-mode feedback and the bias
set, over several microseconds. Each half weights the correction current
by its own level inside the fit window, and the fit reads that as loss.
With MIA shifted by 2 mV the output common mode starts at 993 or 1101 nA
against 1046 nA and is still moving at 7 us. With mismatch confined to
the reset chain the 20 samples gave a deviation of 0.0053, as the linear
shares predict. The other groups together gave 0.0085 against 0.0046, so
they interact rather than add.

*Attempts.* Ramp bench under ``signoff sim``, nominal at tt, ss_cold and
ff_hot, and 20 samples at tt:

=== ========================================= ======================= ===================================
#   Change                                    Nominal loss            Samples (deviation, outside)
=== ========================================= ======================= ===================================
1   MIA, MIB 40/2, MPA, MPB 8/8 (schematic)   -0.016, -0.004, -0.018  -0.024 to 0.015 (0.0096, 5)
2   As 1, M3, M4 and replicas doubled         -0.025, -0.022, -0.027  -0.030 to -0.001 (0.0075, 12)
2   Same, drawn                               0.005, 0.025, 0.006     -0.008 to 0.042 (0.0134, 6)
3   Reset line moved (note 66), drawn         -0.009, 0.013, -0.014   -0.024 to 0.022 (0.0143, 4)
4   As 3 with the sizes of 1, drawn           -0.008, 0.014, -0.013   -0.036 to 0.023 (0.0159, 6)
=== ========================================= ======================= ===================================

Attempt 2 drawn also gave an offset sigma of 2.08% FS. Only attempt 3 is
kept, because it removes a real asymmetry and leaves the other rows as
they were (offset sigma 1.76% FS, least margins 52.1 and 81.5 deg at tt,
noise 2.49 and 2.55 nA, power 37.4 uW).

*Fix.* Open. Every sample inside +-0.015 needs a deviation near 0.005,
which area on one group cannot give. A reset that releases the tile at the
common-mode loop's own setpoint would remove the common-mode shares
together, and larger M3 and M4 cut each half's level dependence by about
35% but move the nominal loss, which would need the series resistors
recentred. Both change the plan.

66. Reset edge on one capacitor of the drawn core
=================================================

*Seen.* The ramp fit of the drawn tile gave an offset of 1.05% FS at tt at
nominal, against 0.002% on the schematic. Right after the release y
stepped to about -8 nA in both ramps.

*Cause.* The reset line ran beside the capr trunk (5.4 fF, against 0.16 fF
to capl) and beside iln and irn (8.9 and 7.1 fF), so the 1.8 V release edge
stepped the right capacitor alone. The core gave about 0.7% FS of the
offset, the drawn mirrors the rest.

*Fix.* The reset line runs between vdd and nb in the trunks and between d4r
and nb in the second row, and a vss line shields the capr trunk as vdd
shields capl. The offset is -0.19, -0.18 and -0.02% FS at tt, ss_cold and
ff_hot (``signoff sim`` of the ramp bench on the drawn cells), and DRC and
LVS of the core are clean at an unchanged area.

67. Split pair source over the corners
======================================

*Seen.* After a 2 FS overload the starved + input kept 27 and 18 mV above
its loop source at tt, 130 and 115 mV at ss_cold, and 9 and -6 mV at
ff_hot on the drawn cells (note 63). The split pair's source cs rested at
0.374, 0.422 and 0.298 V.

*Cause.* One low-threshold diode set cs, and its level moved by about
0.12 V over the corners, mostly with temperature, while the loop source of
a starved input sits near 0.36 V at every corner.

*Attempts.* A scratch copy of the overload bench that saves the + inputs,
the loop sources and cs, with each change under ``signoff sim``:

=== ============================================ ========================= =========================
#   Change                                       Margin (mV), tt/ss/ff     cs at rest (V)
=== ============================================ ========================= =========================
1   Narrower diode, 4, 2, 1 um (schematic)       46, 127, 1 at 4 um        0.423, 0.470, 0.351
2   Level shifter, 6/1 follower (drawn)          27, 84, 37                0.391, 0.380, 0.423
3   Level shifter, 8/1 follower (drawn)          34, 90, 44                0.401, 0.390, 0.433
=== ============================================ ========================= =========================

With a 1 um diode ff_hot reached 35 mV, but cs rose to 0.54 V at ss_cold
and the cell's split row failed there (-2.01 nA). On the drawn cell the
shifter's level sits about 24 mV below the schematic's, which attempt 3
makes up with a wider follower.

*Fix.* Attempt 3. A regular-threshold diode drives a low-threshold
follower, as the core's gate level is built, so cs follows the loop
sources. The overload recovery is 7.85, 9.55 and 6.89 us, the common-mode
margin 81.4, 85.3 and 76.9 deg, the least regulator margin 52.0, 54.2 and
50.1 deg, and the cell passes DRC, LVS and its split row (1.38, 1.32 and
0.49 nA) at 5744 um2. The cost is headroom at ff_hot: at +-1 FS the lower
+ input sits 0.08 V above cs, against about 0.22 V before, so the stacked
pair leaves saturation there. The offset of the ramp fit at ff_hot rose
by 0.15% FS and the linearity at 75% from 0.040 to 0.048% FS. A flatter
shifter or a wider pair would restore it, and it stays open.

68. Loss at the calibrated word
===============================

*Seen.* The calibration bench fits a ramp at the word that it returns. On
the drawn cells that fit gave a loss of -0.029, -0.031 and -0.021 at tt,
ss_cold and ff_hot (words 660, 797 and 591, ``.ci/run`` of commit 17cb7a8),
while the ramp bench, held at word 563, gave -0.009, 0.015 and -0.016 and
met the loss row. The drawn tile runs at 87 kHz at word 563 at tt, because
the extracted capacitor units hold about 8% more capacitance (note 54), so
every calibrated word moved 5 to 40% above 563.

*Cause.* The loss falls as the word rises. At tt the fit gave 0.043 at
word 448, -0.009 at 563, -0.029 at 660 and -0.026 at 704, and at ss_cold
0.063 at 448 and -0.031 at 797. The advance of the series resistors is a
fixed R C, so it is a larger share of a shorter tau. The ten trial-count
attempts of note 57 judged the loss at word 563, which is why the smaller
resistors (attempts 2 and 3) were set aside there.

*Fix.* The ramp bench first runs a positive ramp at word 563 and moves the
word to the one that its slope puts at 100 kHz, so the loss rows are
judged at the calibrated operating point of each corner and sample. The
series resistors were cut from 45 to 24 kohm. Each value was run with the
calibration bench at the three corners on the drawn cells:

======= ============================= ============================
R       loss at the returned word     ugf_self (kHz)
======= ============================= ============================
45 k    -0.029, -0.031, -0.021        94.5, 91.2, 98.9
38 k    -0.024, -0.027, -0.017        96.4, 93.2, 100.3
32 k    -0.018, -0.022, -0.013        98.2, 95.1, 101.7
24 k    -0.010, -0.013, -0.006        100.7, 97.8, 103.6
======= ============================= ============================

With 24 kohm the ramp bench gives -0.006, -0.009 and -0.004 at 98.4, 97.4
and 98.8 kHz, the calibration returns 660, 791 and 592 at 101.2, 102.1 and
100.4 kHz, and the least regulator margin is 52.1, 54.3 and 50.2 deg.
Lengths of 25, 33 and 34 um put a resistor end under a small capacitor's
link, which the layout script refuses (note 59).

69. Crossed corners with the 24 kohm resistors
==============================================

The crossings of note 62 were run again on the cells of commit e415cc3
(24 kohm resistors, the split pair's level shifter, the reset line moved),
with the same scratch configuration. The ramp bench now fits at the word
that it moves to for 100 kHz, so the table gives that word and the loss
there. The other benches ran at word 563.

.. list-table:: Crossed corners, drawn cells (commit e415cc3).
   :header-rows: 1

   * - Corner
     - tau ratio at 563
     - Word
     - Loss
     - Threshold +/- (% FS)
     - Start-up (us)
     - DAC error (%)
     - Margins (deg)
   * - ss, 1.98 V, 0 C
     - 1.037
     - 594
     - -0.003
     - 90.89 / 90.88
     - 0.39
     - 0.004
     - 52.5, 78.9
   * - ff, 1.62 V, 85 C
     - 0.997
     - 708
     - -0.011
     - 89.28 / 89.30
     - 1.13
     - 0.012
     - 51.6, 81.3
   * - sf, 1.8 V, 27 C
     - 1.037
     - 637
     - -0.009
     - 89.95 / 89.96
     - 0.42
     - 0.013
     - 51.8, 80.8
   * - fs, 1.8 V, 27 C
     - 1.043
     - 639
     - -0.002
     - 90.24 / 90.26
     - 0.46
     - 0.003
     - 52.3, 80.3
   * - tt, res and cap high
     - 1.126
     - 693
     - -0.018
     - 90.10 / 90.09
     - 0.46
     - 0.006
     - 53.0, 81.7
   * - tt, res and cap low
     - 0.959
     - 586
     - 0.009
     - 90.11 / 90.10
     - 0.42
     - 0.005
     - 51.3, 79.3
   * - ss, 1.62 V, 0 C, res and cap low
     - 1.103
     - 632
     - 0.018
     - 89.67 / 89.66
     - 3.29
     - 0.007
     - 52.7, 82.3
   * - ff, 1.98 V, 85 C, res and cap high
     - 0.971
     - 689
     - -0.027
     - 90.28 / 90.29
     - 2.89
     - 0.006
     - 51.9, 78.7

*Seen.* The loss misses at ff, 1.98 V, 85 C with res and cap high
(-0.027), and comes within 0.002 of its limit at tt with res and cap high
and at ss, 1.62 V, 0 C with them low. Every other block works at every
crossing.

*Cause.* The advance of the series resistors is R C, which follows the
passive corner, while the calibrated tau is fixed. With res and cap high
and fast devices the advance is the largest share of tau (design review F1).

*Fix.* Open. An advance that scales with the calibrated tau (design note 57,
attempt 10) would remove the passive corner from the loss.

70. Model against transistors on time to overflow
=================================================

*Seen.* The model with tau from ramps at words 448 and 704, one flag delay
from a trial at 704 and the mean ramp loss reached the flag of a +50% half
3.58% early at tt, 1.66% at ss_cold and 5.60% at ff_hot against the
transistor tile with the controller in d_cosim (clean-clone ``.ci/run`` of
commit e415cc3).

*Cause.* Three terms were missing or taken from the wrong run. At tt the
transistor half holds about 60 ns after the release before it ramps, and
its rate falls by 3 to 5% between 0.25 and 0.85 FS with the same shape at
every word (trial bench at words 459, 704 and 811, scratch runs on the
drawn cells). The ramp fit over a window 0.5 to 3 us after the release
reads that start as loss at low words (0.057 at 459, 0.001 at 811) and
trades it against tau, which put the ramp's tau at word 459 8% below the
law through 704 and 811. The flag delay against the static threshold falls
with the ramp rate, from +15 ns at word 459 to -22 ns at 811, so a single
delay from word 704 was off at midscale.

*Fix.* The model now takes its tau law and the start of each half from
+-50% trials at words 459 and 811 (architecture changes, section 4). For
each half a least-squares fit of the crossing times from 0.2 to 0.9 FS
gives the start lag, the bend of the rate near full scale and the time
constant at both words, with the ramps' mean offset and loss held. The
mean rate of the two halves gives k_tau and i_zero, the DAC law is built
from its single-bit currents, and the flag delay is taken linear in the
ramp rate. Fitted on 459 and 811 and run at word 704, the model reached
both flags within 0.16% of the transistor trial (scratch runs at tt). With
the controller in d_cosim at word 512 it now agrees within 0.11% at tt,
0.04% at ss_cold and 0.60% at ff_hot, the worse half at each corner
(``.ci/run`` on a clean clone of commit a673c7e).
The search now returns words 654, 754 and 610, at which the transistor
trial counts 575, 576 and 575 cycles against the target of 573, and the
ramp puts the tile at 100.43, 98.02 and 103.05 kHz (calibration bench in
the same run). What remains of the calibration error is the tile's
own trial time over its ramp tau, 1.83, 1.79 and 1.88.

71. Controller clock in the model bench
=======================================

*Seen.* With the controller's 600-cycle reset hold the model bench's
transistor trial with the controller in d_cosim took 24 minutes at tt,
against 3 minutes for the trial bench's 17 us of the same tile. A 3 us
stretch of the tile in reset took 92 s with the 100 MHz clock running and
about 24 s without it (scratch copies of the deck at tt).

*Cause.* The analog clock's 0.5 ns edges set a breakpoint four times a
period, and each forces small steps on the whole tile. The tile itself
leaves clk unused.

*Fix.* The controller's clock is now a digital oscillator inside the mixed
simulation, and the tile's clk pin is held low as in the other benches. The
whole trial then took 109 s, but Icarus reported a time reversal near the
negative flag, where ngspice rejected a step that the digital side had
already taken. A step limit of 2 ns removes it. The run then takes about
5 minutes and gives flag times within 0.02% of the run with the analog
clock (3.6733 against 3.6729 us and 3.6499 against 3.6498 us, scratch runs
at tt).

72. Controller sequence
=======================

*Seen.* A review of the changed calibration sequence (design review G1 to
G8) found that start entered the controller without a synchroniser, and
that a start hold-off which counts from rst_n relies on rst_n being
released once the supply is in range.

*Fix.* start now passes two synchroniser stages before its edge is taken,
which delays every search by two cycles. The logic bench covers a start
inside the hold-off, a start held high through the release of rst_n, a
late tuning current that times out the first trial, and a trial that
times out twice. A release of rst_n before the supply is in range stays
open (design review G1 and G2).

73. Model in unity feedback
===========================

*Seen.* The model agrees with the transistor trial on time to overflow, but
in unity feedback its step is faster than the tile's. With the tt settings
of the model bench, a 50% step in a scratch unity-feedback testbench around
the model gave a step-area time constant of 1.716 us at word 563 and
1.473 us at word 660. The function bench on the extracted tile gave 1.829
and 1.578 us at those words (the plot script's runs at tt), so the model is
6.2 and 6.7% short.

*Cause.* The trial fit shares the crossing times between the start lag, the
loss and tau, and the law tau = k_tau/(I + i_zero) cannot follow the tile:
the function bench's time constant is 0.12 us + 188 us nA / I_TUNE from
word 384 to 845 within 0.3%, so tau I_TUNE rises by 5% over that range.
The ramp fit, whose window starts 0.5 us after the release, reads tau 5%
short at word 459.

*Fix.* Open. The model serves the calibration search, whose count it
matches, but not yet a chip simulation in closed loop. A tau law with a
fixed term, taken from unity-feedback runs at the two words, and the start
of a half as a shift of the release level would keep the trial and give the
closed-loop tau.

74. Memory of the parallel block runs
=====================================

*Seen.* The first run of the mismatch record lost its ngspice runs to the
kernel's out-of-memory kill ("ngspice failed: -9") in five samples and the
nominal tile within minutes (``make record-mismatch`` beside a calibration
run at ss_cold and ff_hot).

*Cause.* Each ngspice run of the whole tile holds about 0.8 GB. The model
and calibration benches ran their six block runs side by side, so eight
sign-off jobs started about 50 runs at once on a 24 GB machine.

*Fix.* A bench now runs at most two block runs at once, and the model
bench's transistor trial with the controller beside them. The record was
run again with six jobs and held at about 9 GB.

75. Overflow comparator on current balance
==========================================

*Seen.* Over the 20 fixed-seed samples at tt the thresholds scattered by
16.1% and 9.2% FS sigma (design note 58), and a calibration by the tile's
own trials landed between 72 and 109 kHz (``doc/records/calibration_mismatch.rst``).
A tile trips its flag on the voltage offset of a 1/0.15 first stage at a
66 nA trip current, and the sense copies of the output mirror add 2 to
4% FS a sign.

*Cause.* A threshold that is set by a voltage offset moves with every
device in the trip path, and a sense copy at 1 uA differs from the pin
device by its own mismatch.

*Fix.* Each sign now has one compare node (architecture changes, section
4.1). The node is sunk by the output device of its sign and sourced by the
far output's sourcing sense copy and nine 1/16 units copied from the bias
cell's threshold current through an eight-unit diode. A five-transistor
amplifier with a one-unit tail holds the node at the diode voltage through
a clamp, with 0.2 pF in series with 250 kohm from the amplifier's output to
the node (note 80). Four copies
of the clamp unit against four threshold units trip the flag when the
clamp current falls to one unit, so the threshold is eight units. The
amplifier's offset moves the threshold only through the node's output
resistance. In calibration mode (cal high) the pin devices sink into the
nodes and their sinking sense copies drive the pins, so the count follows
the current that the next stage receives.

Four points were found on the way (overflow and trial benches at tt under
``signoff sim``):

- Without compensation the clamp loop oscillated at about 700 kHz and the
  tile's output with it. The 0.2 pF from the amplifier's output to the node
  sets the loop's dominant pole.
- Below about 60 nA of clamp current the loop's second pole, which moves
  with the clamp's gm, falls under its unity gain and the flag chattered
  after a trip. Two of the nine units now switch off after a trip, which
  turns the clamp off. The flag falls again at 79.4% FS (overflow bench at
  tt), above the 67.5% FS of the two units, because the clamp, back on at a
  low current, passes the detector's unit early.
- With the clamp off the node fell about 0.3 V and kicked the pin currents
  by up to 20 nA through the output mirror's drawn coupling between the
  pin device's drain and its sense copy (7.7 fF). A follower, switched in
  after a trip and biased by a replica of the threshold diode with an lvt
  diode on top, now holds the node about 48 mV under the diode voltage.
  At half that margin one sample of 20 chattered.
- A clamp of W = 0.42 um against a detector of W = 1.68 um put the
  thresholds at 87.7% FS at ff_hot and 92.2% FS at ss_cold, because of
  the narrow-width shift of the threshold voltage. Clamp and detector are
  now the same 0.5/4 unit, and the thresholds lie within 90.0 to 90.8% FS
  at the three corners.

Over the 20 samples at tt the sigma is 1.82% and 1.52% FS at the pins and
1.08% and 0.97% FS in calibration mode (``.ci/run`` of commit 9de2973),
against 0.3% FS for the rows. The bias cell's threshold
current alone scatters by about 0.8% FS (design note 23). The clamp loop's
stability is note 80.

76. Loss and trial count with the current-balance comparator
============================================================

*Seen.* With the new comparator the ramp bench's loss at the word of
100 kHz is 0.0210, 0.0207 and 0.0216 at tt, ss_cold and ff_hot
(``.ci/run`` of commit 9de2973), against -0.0058, -0.0093 and -0.0037
before, and the trial time over the ramp tau rose from about 1.78 to 1.87.
With 5 ns steps in place of 10 ns the ramp bench gave 0.0226, 0.0214 and
0.0215, so the figure moves by up to 0.0016 with the time step. At word 653 and tt the old comparator
gave -0.0085 and the new one 0.0216 on the drawn cells, and -0.0076 and
0.0094 with every cell as a schematic (ramp bench under ``signoff sim``,
the old commit in a separate worktree).

*Cause.* The old comparator's summing node and its regulating node moved
with y (the regulating node from 0.06 to 0.42 V over the ramp). Their
swing reached the output through the devices' and the drawn mirror's
capacitance (5.4 fF from the sense copy's drain to the mirror's diode
node, 5.7 fF to the common-mode sense) and raised the ramp's rate by about
1.5% between 0.3 and 0.45 FS, which the fit read as a negative loss. The
new compare nodes stay within a few millivolts of the diode voltage, so
the ramp shows the tile's own rate: faster for about 1 us after the
release, then nearly flat. The fit window starts 0.5 us after the release
and reads the early part as loss.

*Fix.* Open. The loss row is missed at the three corners with the figures
above, and the calibration's count offset now carries the longer trial
(note 77). The release of the reset at the common-mode setpoint, which the
loss over mismatch also needs (design note 65), is the next change.

77. Count offset
================

*Seen.* At the calibrated word the flag of the new comparator comes 31.6
and 31.4 ns before the static crossing at tt (positive and negative half),
31.5 and 31.5 ns before at ss_cold, and 1.2 ns after and 1.5 ns before at
ff_hot (``.ci/run`` of commit bf2125d, calibration bench). With the old
offset of 5 cycles the trial counted 575 at word 653, 102.9 kHz (scratch
calibration bench at tt), and with the loss of note 76 the trial runs
1.87 tau.

*Cause.* The amplifier's 0.2 pF draws current from the node while its
output falls with the clamp current, so the clamp reaches its trip current
before the node's balance does. The start lag of 50 to 80 ns and the fall
of the rate toward full scale lengthen each half.

*Fix.* The count offset is now built from three parameters of the
controller: the sampling edge and the synchroniser (3 cycles), the flag
delay (-2 cycles) and the trial's excess over 1.8 tau at 100 kHz (12
cycles), 13 in all. The 13 cycles put the ramp bench's trial count at 573
at 100 kHz at tt. The flag delay row holds each measured delay within 30 ns
of the -20 ns that the offset assumes. The delay moves by about 10 ns
between time steps of 5 and 10 ns in the trial, and the flag at ff_hot
leads by less than at the other corners, which is not yet explained.

78. Trial read from its release level
=====================================

*Seen.* In 12 of 20 mismatch samples the calibration bench stopped with
"above 2.5e-08 already" at a release (``doc/records/calibration_mismatch.rst``):
the output in reset scatters by 39.5 nA sigma over the samples, and the
trial's rate profile started at 0.025 FS from zero.

*Fix.* The trial measurement now reads every level of a half from the
output at its release, and reports that release level. A test runs the same
halves on levels 5% FS above and below zero and gets the same flag times,
lags, taus and profile. In calibration mode the trial bench reads y at the
two switches that steer the pin devices into the comparator, because the
pins then carry the sense copies.

79. Stability bench time
========================

*Seen.* The stability bench took about 700 s at tt and 820 s at ss_cold,
almost all of it in operating points: ngspice solves one before every ac
analysis, 48 a run, and every direct Newton attempt failed before gmin
stepping found the point.

*Fix.* The direct attempt is skipped (noopiter), KLU factors the matrix,
the extra operating point at y = 0 before each point is dropped (each
point starts from zero anyway), the regulator sweeps run from 100 kHz to
100 MHz and the common-mode sweep from 1 kHz to 10 MHz, a decade clear of
every crossover, and each pair of ac plots is freed once written. On the
same cells the bench's CPU time fell by 45% at tt, 33% at ss_cold and 21%
at ff_hot, and every margin and crossover was the same to the printed
precision (paired runs under ``signoff sim``).

80. Clamp loop margin near the trip
===================================

*Seen.* The clamp loop of each compare node is a two-stage Miller loop
whose second stage, the clamp, runs from 1.9 uA on the far side to one
threshold unit, 0.11 uA, at the trip. With the 0.2 pF alone the margin at
1.0 uA was 46.5 deg at tt, with its crossover at 3.2 MHz, because the
Miller capacitor's zero lies in the right half plane. Two-node return
ratios in the stability bench (signoff sim, compare node and amplifier
output) then gave the figures below for a series resistor with the
capacitor. The clamp carries 1.0 uA at y = 0, 1.8 uA at -0.75 FS and
0.26 uA at +0.75 FS, the last point below the release.

.. list-table:: Least clamp loop margin against the series resistor, degrees.
   :header-rows: 1

   * - Resistor
     - tt, 1.0 and 1.8 uA
     - tt, 0.26 uA
     - ss_cold, 0.26 uA
     - ff_hot, 0.26 uA
   * - none
     - 46.5 and 49.8
     - not run
     - not run
     - not run
   * - 250 kohm
     - 68.5 and 73.6
     - 31.5
     - 15.3
     - 44.0
   * - 1 Mohm
     - 24.7 and 19.6
     - 49.3
     - 23.9
     - not run
   * - 2 Mohm
     - 10.0 and 6.6
     - 67.6
     - not run
     - not run

*Cause.* The zero that the resistor places must sit near 1/gm of the
clamp, and the clamp's gm spans a factor of about 15 over its range. At low
current the pole splitting, which needs the clamp's gm, fades, and two
poles fall below the crossover. Near the trip the loop rings, and at
ss_cold the trial's y, read at the pin devices, shows it: the positive half
falls to 0.209 nA/ns from 0.85 to 0.9 FS against 0.223 nA/ns from 0.8 to
0.85 FS, so the trial rate ratio reads -10.2% there.

*Fix.* Open. The comparator keeps 250 kohm (0.35 x 250 um of
res_high_po), which holds 64 deg or more from 1.0 to 1.8 uA at the three
corners (the 250 kohm row, ``.ci/run`` of commit 9de2973; the 1 and
2 Mohm rows were xhigh_po in scratch copies). The transient benches trip once and cleanly at every corner and in
every sample, and the calibration holds. A resistor that follows the
clamp's gm, or a floor on the clamp current with the detector above it,
would hold the margin down to the trip; the second costs hysteresis,
because the units switched off after a trip must exceed the detector's
current.

81. Measurement failures with the new comparator
================================================

*Seen.* Three reads failed or misled during the change (``signoff sim`` runs
and the clean-clone run of commit 9de2973):

- The overflow post sorted each sweep by y, and with the trip's kick on y
  it counted up to 189 flag switches on a single clean trip.
- At ff_hot the flag rose to 0.1 to 0.3 V for a few samples before its
  edge, and the trend read refused the record ("the flag is not settled
  before its edge"), which stopped the calibration bench there.
- With 10 ns steps in the ramp runs that the model fit reads, the model
  agreed with the transistor trial to 1.02% at ff_hot against 0.59% with
  5 ns steps, and the flag delay moved by about 10 ns.

*Cause.* A trip moves the compare node and, through it, the pin devices and
their neighbours before the flag is up, so y at the edge is no longer the
ramp's. The clamp loop rings near the trip at ff_hot (design note 80). The
model fit takes crossing times to within a few nanoseconds, which a 10 ns
step does not give.

*Fix.* The overflow post reads the records in time order and takes y from a
line through the 20 points before the flag first leaves its level after it
has settled, with tests for a kicked record, a reversed ramp and a flag
that never settles. The ramp bench's step is a parameter: 10 ns for the
bench and its mismatch samples, 5 ns for the block runs of the model and
calibration benches.

82. Replica regulator without compensation
==========================================

*Seen.* The stability bench took the return ratios of the six regulation
loops of the core halves and left out the replica's, where MR14 holds s34r
from d4r. With the pair d4r/s34r added, the least regulator margin read
33.8 deg at tt with the crossover at 6.7 MHz (``signoff sim`` of the
stability bench on commit 73ad865), against the 45 deg of the row. In a
scratch transient of the tile at word 634, tt, held in reset, a 2 nA step
into d4r overshot its final level by 63% of the step and rang on, each
extremum about 0.2 of the one before.

*Cause.* Each core loop carries a MIM capacitor on its regulator's gate
node, which sets its dominant pole. d4r carried only drain junctions,
MR14's gate and wiring, so the replica loop crossed over near 7 MHz, where
the pole at s34r already takes most of the phase.

*Fix.* XCC7, 0.25 pF (11 um by 11 um, as on the input loops), from d4r to
vss, in the schematic and at the top of the core's small-capacitor column.
The drawn core passes DRC and LVS (``signoff run`` of its configuration).
The replica loop now crosses over at 2.5 to 3.0 MHz with the margins below
(``signoff sim`` of the stability bench, drawn cells, least of the three
operating points), and the least regulator margin is again the core's own
loops'. The same 2 nA step overshoots by 13% with no further extremum. At
the three corners start-up (0.44, 5.33 and 4.67 us), overload recovery
(8.49, 8.50 and 7.47 us), the returned words (634, 741, 589) and their
frequencies (99.90, 98.73 and 101.88 kHz) stayed within 0.1 of their
values before, and the trial rate ratio moved from -2.52, -3.73
and +0.90% to -2.42, -3.71 and +1.07% (``signoff sim`` runs of each bench).

.. list-table:: Replica loop margin with XCC7, degrees.
   :header-rows: 1

   * - Corner
     - Word
     - Replica loop
     - Least regulator loop
   * - tt
     - 563
     - 65.0
     - 52.1
   * - ss_cold
     - 563
     - 67.0
     - 54.3
   * - ff_hot
     - 563
     - 62.8
     - 50.2
   * - ff_hot
     - 588
     - 62.7
     - 49.8
   * - ff, 1.62 V, 0 C, res and cap low
     - 563
     - 62.8
     - 51.3

83. Linearity from settled levels
=================================

*Seen.* The linearity bench drove a staircase of 25%, 50%, 37.5% and 75% FS
at word 563, averaged y over the last 3 us of each stair, and compared
those settled levels. It read 0.003, 0.003 and 0.008% FS at tt, ss_cold
and ff_hot (0.021, 0.016 and 0.047% FS at 75%), far below the rows.

*Cause.* A settled level in unity feedback follows the input through the
loop gain, whatever the integrator's nonlinearity, which is the reason that
the original's measurement compares the two step responses during the
transient, over the part between 10% and 90% of the final value (Cowan,
section 5.1, Nonlinearity). The bench measured another quantity than the
row's |y2 - 2 y1|.

*Fix.* The bench runs at the word that the calibration returns at its
corner, found by the same block runs and model search as the calibration
bench. It makes five runs from one start (no step, then steps of 25%, 50%,
37.5% and 75% FS through 100 Mohm with 10 ns edges, 10 us after the reset
release), subtracts the run without a step from each, and takes the largest
abs(y2 - 2 y1) over the part of the larger step response between 10% and
90% of its final value. Tests cover a pair with a known answer in both
signs, a linear pair, bumps of both signs in both orders, a bump after the
90% point, pairs that are not a step and its double, and garbled records.
On the drawn cells (``signoff sim`` of the bench, commit 5b2d3ce with this
bench) the row reads 0.393% FS at tt (word 634), 0.343% FS at ss_cold
(741) and 0.492% FS at ff_hot (589), each peaking about 1.7 us after the
step, where the 50% step lags more than twice the 25% one. The stretch row
at 75% reads 1.41, 1.27 and 1.82% FS and is missed. With 1 Gohm in place
of the 100 Mohm source the row read 0.508% FS at ff_hot (scratch run of the
same deck at word 589), so the source resistance is an operating condition
of the row.

84. New mismatch draws and a flag that rises again after its release
=====================================================================

*Seen.* In the clean-clone ``.ci/run`` of commit 983b18b every sample-level
figure at tt moved against the run of bf2125d although only XCC7 (design
note 82) had been added to the circuits: the offset sigma went from 1.57 to
1.31% FS, the loss over the samples from 0.0007 to 0.035 to 0.0082 to
0.035, and the overflow post refused sample 15 ("flag switches 4 times").
In that sample's return ramp at the pins the negative flag falls at
-0.80 FS, rises again 0.53 us later at -0.83 FS and falls at -0.74 FS. The
four threshold-sigma rows are therefore not measured. Over the other 19
samples their sigma is 1.99 and 2.01% FS at the pins and 1.30 and 1.24% FS
in calibration mode.

*Cause.* The mismatch draws are taken device by device in netlist order,
so a device added in the core hands every later device of the tile another
draw, and the 20 fixed-seed samples are 20 other tiles. The second rise is
not yet explained. Read against a line through y over the 2 us before each
release, y leaves its ramp after the release by up to 3.6% FS at tt
without mismatch, 9.6% FS in sample 15 and 13.5% FS in sample 3, whose
flag does not rise again. The release switches two threshold units back on
and the follower off, and in use the pin devices sink into the compare
nodes, but that path was not checked.

*Fix.* Open. The sample stays in, and its miss is listed with the
threshold-sigma rows and as its own open item (overflow-release-retrip).
The ramp bench's trial of the same sample, in calibration mode, counted
both halves (its ugf_mismatch_self value is 101.07 kHz).
