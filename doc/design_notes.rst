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

14. Overflow threshold spread outside the comparator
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

15. Threshold sweeps too narrow for mismatch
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

16. Drain voltage of the sense copies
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

17. Attempts on the overflow rows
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
