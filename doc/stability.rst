Inner-loop stability on the drawn amplifier
===========================================

abewake contains two local loops besides the follower loop: the F1 diode loop of
the level-shifted load (node MIR, damped by CMIR and CMIR2) and the replica
loop, a folded flipped follower (node LOOP, damped by CLOOP). On the schematic
each loop is opened for its own margin in a netlist derived from
build/abewake.spice, so the wire loads (Cw) of the top level are in both. The
replica testbench breaks the gate of M7 (row replica_phase_margin, at least
55 deg), and the F1 testbench (benches/f1loop.sp) breaks the gate of F1 in
build/f1_open.spice (row f1_phase_margin, at least 55 deg). Both keep the other
loops closed, so each margin is the one that the loop has inside the working
follower. The input testbench also reads the peaking of the impedance at MIR
above its value at 1 MHz (row f1_loop_peaking, at most 1 dB). An extracted
netlist cannot be opened that way, so the drawn amplifier is held by the
closed-loop rows below instead. Each loop testbench, the follower's included,
also prints OUT - INP at the operating point of its AC analysis, which
loop_op_error, replica_op_error and f1_op_error hold within 10 mV.

The steps testbench (benches/steps.sp) runs the follower at 1.0 V into 5 pF,
injects a 100 nA current step into LOOP at 3 us and into MIR at 6 us, and
prints the overshoot of each node over its settled change (rows
replica_step_overshoot, at most 45 %, and f1_step_overshoot, at most 100 %).
Both nodes are labelled in the top cell, so the testbench reaches them on the
extraction.
Note that the settled change at MIR is set partly by the follower loop, which
takes the injected current as an input offset, so the MIR figure stays well
above zero even for a well-damped F1 loop.

The step testbench (benches/step.sp) holds the whole follower with every loop
closed. It applies a 10 mV step with a 1 ns edge at INP through 1 kohm, 4 us
after the follower has settled at 1.0 V, and prints the time from the step to
the last 0.1 mV excursion of OUT from its final value (settle_ns, row
step_settle, at most 60 ns) and the overshoot in percent.

Figures at this revision
------------------------

The table gives every corner of the runs at this revision, one run for each
testbench. The loop, step and steps figures are from the extraction, and the
replica and F1 figures from the netlists derived from build/abewake.spice, which
carries the wire loads extracted at this revision (172 fF on MIR).

.. list-table:: ``signoff sim -j 8 signoff/abewake.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``
   :header-rows: 1

   * - figure, bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - follower margin (deg), loop
     - 67.2
     - 70.6
     - 70.6
     - 62.6
     - 62.7
   * - unity-gain frequency (MHz), loop
     - 8.67
     - 7.63
     - 6.80
     - 10.77
     - 9.53
   * - replica margin (deg), replica
     - 77.2
     - 77.7
     - 77.5
     - 76.4
     - 76.6
   * - F1 margin (deg), f1loop
     - 69.9
     - 71.2
     - 72.1
     - 67.7
     - 68.8
   * - F1 unity-gain frequency (MHz), f1loop
     - 8.23
     - 7.64
     - 6.54
     - 9.92
     - 8.47
   * - step settling (ns), step
     - 39.7
     - 63.3
     - 65.7
     - 54.0
     - 66.3
   * - step overshoot (%), step
     - 0.65
     - 0.05
     - 0.38
     - 5.0
     - 4.6
   * - LOOP overshoot (%), steps
     - 27.2
     - 26.0
     - 25.5
     - 28.7
     - 28.4
   * - MIR overshoot (%), steps
     - 28.7
     - 28.6
     - 25.6
     - 31.4
     - 28.2

Every margin row and both step-overshoot rows are met. The clamp's GN detector
MGD is fed through the pass device MGS, because its gate on GN cost 2.6 deg of
the follower's margin at ff_cold on the schematic (doc/failures.rst).

step_settle is missed at ss_cold, ss_hot and ff_hot, by 3.3 to 6.3 ns, and
stands in signoff/pending. At the slow corners the last part of the step is
set by the integrator, gm1,eff / (2 pi Cc) of about 7.0 MHz at ss_hot (gm1_us
and cc_pf of the model run), and at ff_hot by the follower's overshoot of
4.6 %. When CMIR2 was added, shorter degeneration resistors (1.41 x 12 um)
with the same capacitors brought every corner under 60 ns on the schematic
(52, 37, 44, 49 and 57 ns), but they raised the unity-gain frequency enough to
leave the follower 53.0 deg of margin at the crossing of slow devices with low
passives (ss, 1.62 V, 85 C, res and cap low), against 56.9 deg without them.

Small-step settling
-------------------

With CMIR alone (20 x 20 um) the extracted follower settled in 101 ns at tt,
although its loop bench gave 12.2 MHz and 72 deg. A fit of decaying modes to
OUT from 20 ns after the step (schematic with the wire loads, tt) found two
modes that decay together. A real mode with a time constant of 24 ns still
held 2.4 mV of the step at 20 ns, and a 24 MHz pair with a quality factor of
1.8 held 2.8 mV.

The two broken-loop testbenches trace the modes to the gate of F1. The return
ratio of the F1 testbench, fitted as a rational function, has 1 + T(s) = 0 at
-7.05 +/- j24.0 MHz and -6.66 MHz, the modes of the step, while T itself (the
amplifier with the gate of F1 opened) has no pole with a quality factor above
0.96. The return ratio of the replica testbench keeps the 24 MHz resonance
among its own poles, so the modes remain with the replica loop open.

The gate of F1 carries two loops, the diode loop and the mirror half of the
follower loop, and the diode loop is not the one at fault. With the follower
loop held open by a large RC on INN, the diode loop alone has 68 deg at 16 MHz
(tt). Four times the F1 current and width raises the F1 testbench's margin
from 55 to 69 deg at tt, yet the step still takes 99.6 ns. Adding 20 fF to INV
or GN, the nodes of the sinking path, slows the decay of the 24 MHz pair by 14
and 11 %, while 20 fF on MIR speeds it by 1.3 %.

The cause is a phase advance in the follower's own loop gain. The replica loop holds SRC
one lvt VGS below MIR, so M6, and with it the whole sinking half, is driven by
DRV - MIR. In the follower the current of the INN half moves MIR by that
current over the load's transconductance, and the sinking half turns the move
into output current without passing Cc. On the follower loop bench at tt the
product of the gain and the frequency is 8.9 MHz below 2 MHz, which is
gm1,eff / (2 pi Cc), and rises to 13.7 MHz at 20 MHz, while the phase falls
from -90 to -138 deg. The lift places a zero in the loop gain inside its
bandwidth, which leaves the slow real mode, and the phase of the mirror and the
sinking path beyond it leaves the 24 MHz pair. A low-pass filter on the M6r
gates (1 Mohm and 1 pF, in a copy of the netlist only) removes the lift, so the
product stays between 8.9 and 9.4 MHz and the unity-gain frequency falls to
9.3 MHz, and the slow mode goes with it. A filter slow
enough to leave no tail of its own would also hold back the replica loop at
every wake-up, so it is not a fix.

The F1 loop therefore carries the modes by way of the mirror half of the
follower loop, and the remedy is its pole placement. The INN current returns to
DRV through the mirror with a pole at gm(load) / C(MIR), a lag on half of the
signal, and the same pole bounds the swing of MIR that drives the sinking half.
In a first-order model the lag cancels that advance when C(MIR) equals k Cc, where
k is the share of the sinking half in the output stage's transconductance. The
condition is a ratio of capacitors and of transconductances at equal current
density, so it holds when every branch current moves together, as in the
second bias range.

CMIR2, a 26 x 26 um MIM capacitor beside CMIR, brings the capacitance on MIR to
2.2 pF, 1.4 times Cc. The sweep below, on copies of build/abewake.spice through
the step, loop and F1 testbenches, sets that size. The column for the largest
settling time gives the worst of the five corners, and a single square
capacitor stands for the pair. The sweep ran before the ordered restart was
drawn, with the wire loads extracted at that time (85 fF on MIR).

.. list-table:: MIR capacitor sweep on the schematic with the wire loads
   :header-rows: 1

   * - MIM on MIR (um)
     - settle_ns tt
     - settle_ns, worst corner
     - follower margin, least (deg)
     - F1 margin, least (deg)
   * - 20 x 20 (CMIR alone)
     - 101.5
     - 122.4 (ss_hot)
     - 66.5
     - 50.8
   * - 30 x 30
     - 76.3
     - 93.6 (ss_hot)
     - 63.4
     - 67.5
   * - 32 x 32
     - 39.0
     - 77.4 (ss_cold)
     - 63.2
     - 68.1
   * - 33 x 33
     - 40.2
     - 70.0 (ss_hot)
     - 63.2
     - 68.4
   * - 34 x 34
     - 41.2
     - 72.7 (ff_hot)
     - 63.2
     - 68.6
   * - 36 x 36
     - 91.0
     - 115.1 (ss_hot)
     - 63.2
     - 68.9
   * - 20 x 20 and 26 x 26 (drawn)
     - 40.0
     - 70.5 (ss_hot)
     - 63.2
     - 68.3

Below the optimum the advance is left over and OUT creeps up to its final value,
above it the lag is left over and OUT overshoots and creeps down. The slow
corners want more capacitance than ff_hot does, because k differs between
them.

Figures before and after CMIR2
------------------------------

Both columns below were run when CMIR2 was added, before the ordered restart
and the wire loads of this revision. Each figure is the worst of the five
corners unless a corner is named. The step, loop and steps figures are from the
extraction, the broken-loop figures from the netlists derived from the
schematic. The same figures at this revision are given under `Figures at this
revision`_.

.. list-table:: ``signoff sim signoff/abewake.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``
   :header-rows: 1

   * - figure, bench
     - CMIR alone
     - CMIR and CMIR2
   * - F1 margin, f1loop, ff_cold
     - 50.8 deg at 23.7 MHz
     - 68.3 deg at 10.5 MHz
   * - F1 margin, f1loop, tt
     - 55.1 deg at 20.1 MHz
     - 70.7 deg at 8.6 MHz
   * - replica margin, replica, ff_cold
     - 76.9 deg
     - 76.2 deg
   * - step settling, step, tt
     - 101.5 ns
     - 40.1 ns
   * - step settling, step, ss_cold
     - 111.1 ns
     - 64.8 ns
   * - step settling, step, ss_hot
     - 122.2 ns
     - 66.8 ns
   * - step settling, step, ff_cold
     - 88.7 ns
     - 52.8 ns
   * - step settling, step, ff_hot
     - 98.1 ns
     - 64.9 ns
   * - follower margin, loop, ff_cold
     - 65.7 deg
     - 63.1 deg
   * - unity-gain frequency, loop, ss_hot
     - 9.45 MHz
     - 6.82 MHz
   * - MIR overshoot, steps, ff_cold
     - 86.2 %
     - 31.7 %
   * - LOOP overshoot, steps, ff_cold
     - 29.4 %
     - 29.0 %

The unity-gain frequency falls because the lift is gone, not because the
integrator is slower, and the slew rows gain from it: slew_fall at ss_hot rose
from 5.99 to 6.68 V/us, while slew_rise there fell from 6.90 to 6.29 V/us.

With CMIR2, step_settle was still missed at ss_cold, ss_hot and ff_hot, by up
to 6.8 ns. The drawn amplifier with CMIR2 had 56.2 deg of margin at the
crossing of slow devices with low passives on the extraction (``signoff sim
benches/crossings.toml loop --corner ss_rc_low``), down from 59.2 deg with
CMIR alone.

The wake-up gained from the same change, because the ring no longer followed
the restart. The wake testbench gave 0.272 to 0.322 us over the five corners on
the extraction, against 0.401 us at ss_cold with CMIR alone. The real-number
model moved the other way. It took fu from the crossover of the loop
testbench, which the advance had lifted, so its wake-up rose from 0.370 to
0.423 us at tt while the transistors' fell from 0.376 to 0.298 us, and
model_wake read 33.8 to 46.3 % against its 15 %. The model has since been
fitted to the ordered restart (doc/model.rst). At this revision the wake
testbench gives 0.152 to 0.223 us on the extraction, and model_wake reads 3.1
to 9.2 % (wake and model runs).

Bounds of the step rows
-----------------------

The bounds of the two step rows were found on the schematic at ff_cold, where
both inner loops had their least margin. CLOOP was shrunk until the replica
loop came down to the 55 deg of replica_phase_margin, and CMIR until the
peaking at MIR came up to the 1 dB of f1_loop_peaking. The sweep was run with
CMIR alone, before CMIR2 was added and before the F1 loop had its broken-loop
row f1_phase_margin, and with the wire loads estimated at the time.
replica_step_overshoot holds the overshoot of LOOP to at most 45 %, just under
the 46.0 % of CLOOP at 5 x 5 um (55.2 deg). f1_step_overshoot holds the
overshoot of MIR to at most 100 %, under the 103 % of CMIR at 18 x 18 um
(0.75 dB).

.. list-table:: Capacitor sweep at ff_cold on the schematic (``signoff sim signoff/abewake.toml steps``, ``replica`` and ``input`` on a copy of the netlists)
   :header-rows: 1

   * - CLOOP (um)
     - replica margin (deg)
     - LOOP overshoot (%)
     - CMIR (um)
     - MIR peaking (dB)
     - MIR overshoot (%)
   * - 2 x 2
     - -5.1
     - 70.6
     - 5 x 5
     - 23.1
     - 386
   * - 4 x 4
     - 43.8
     - 54.4
     - 10 x 10
     - 8.2
     - 218
   * - 5 x 5
     - 55.2
     - 46.0
     - 12 x 12
     - 5.4
     - 178
   * - 6 x 6
     - 63.8
     - 38.4
     - 15 x 15
     - 2.5
     - 134
   * -
     -
     -
     - 17 x 17
     - 1.23
     - 112
   * -
     -
     -
     - 18 x 18
     - 0.75
     - 103
   * - 8 x 8 (drawn)
     - 73.8
     - 28.8
     - 20 x 20
     - 0.14
     - 87.8

Note that the impedance peaking at MIR read 0.14 dB while a step into MIR
overshot by 86 %, so f1_loop_peaking does not see the damping of the loop. The
broken-loop row f1_phase_margin holds it instead.
