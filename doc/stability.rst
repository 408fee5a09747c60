Inner-loop stability on the drawn amplifier
===========================================

abewake contains two local loops besides the follower loop: the F1 diode loop of
the level-shifted load (node MIR, damped by CMIR) and the replica loop, a folded
flipped follower (node LOOP, damped by CLOOP). On the schematic each loop is
opened for its own margin: the replica testbench breaks the gate of M7 in a
netlist derived from the schematic (row replica_phase_margin, at least 55 deg),
and the input testbench reads the peaking of the impedance at MIR (row
f1_loop_peaking, at most 1 dB). An extracted netlist cannot be opened that way,
so the drawn amplifier is held by closed-loop figures instead.

The steps testbench (benches/steps.sp) runs the follower at 1.0 V into 5 pF,
injects a 100 nA current step into LOOP at 3 us and into MIR at 6 us, and
prints the overshoot of each node over its settled change. Both nodes are
labelled in the top cell, so the testbench reaches them on the extraction.
Note that the settled change at MIR is set partly by the follower loop, which
takes the injected current as an input offset, so the MIR figure stays well
above zero even for a well-damped F1 loop.

Limits
------

The limits come from shrinking CLOOP and CMIR on the schematic at ff_cold,
where both inner loops have their least margin, until the broken-loop rows
stand at their own limits. The rows replica_step_overshoot (at most 45 %) and
f1_step_overshoot (at most 100 %) take the overshoot found there.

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
     - 20 x 20 (drawn)
     - 0.14
     - 87.8
