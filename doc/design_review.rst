Design review
=============

The design review of abewake read the plan before any design work and worked
concrete cases through it at the worst corner. Findings 1 to 9 come from that review.
Finding 10 comes from a second reading of the plan and the specification, and
findings 11 to 14 from a reading of the first circuit after it landed. Each
finding is a case that failed, with the fix that the design now carries and the
testbench or row that covers it.

The results are from ``make test`` (``signoff run`` on signoff/abewake.toml and
signoff/abewake_drawn.toml) on the extracted layout, at the five corners tt,
ss_cold, ss_hot, ff_cold and ff_hot, unless the row names another run. The
replica and input testbenches open their loops in netlists derived from the
schematic, so their figures are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 16 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - 1
     - pfet_01v8 needs 1.0 to 1.4 V of VSG at ss and 0 C, so a plain diode
       load leaves MIR near 0.4 V at 1.62 V and the pair leaves saturation
       at 1.1 V input.
     - blocks the function at ss
     - Level-shifted load: the lvt follower F1 closes the diode loop and the
       matched F2 drives the gate of M3. The load needs 1.225 V at ss_cold
       (doc/devices.rst), and MIR sits at 1.04 V there (input testbench, inputs at 0.9 V).
     - rows function at VIN 1.1 V at ss_cold and ss_hot, gain_error at
       ss_cold
     - met: 0.172 mV (ss_cold) and 0.154 mV (ss_hot) at VIN 1.1 V, gain
       error 0.89 % at ss_cold
   * - 2
     - In power-down DRV, MIR and INV went to VDD while the M7 gate went to
       VSS, so the INV pull-up, M6, M6r and the M7-gate pull-down conducted
       in series.
     - blocks power-down
     - Power-down levels of the architecture, with every path from VDD to VSS
       through an ordinary-threshold device whose gate is at its own rail. The
       PD inverter is 0.5 um long to keep its own leakage low.
     - row powerdown_current at ff_hot, pd_current_na printed by the wake
       testbench at every corner
     - met: 0.264 nA at ff_hot
   * - 3
     - A plain flipped follower holds the drain of M6r at VGS(M7), so M6r
       leaves saturation at ff and the quiescent current is no longer set by
       ratios.
     - misses rows at ff
     - Folded flipped follower: a PMOS common-gate device biased from VC
       holds the drain of M6r near VDD - 0.3 V and drives M7.
     - rows function at ff_cold and ff_hot, active_power, idd_active_ua
       printed by the wake testbench at every corner
     - met: function 0.175 mV at worst (ss_cold, VIN 1.0 V), active power
       168.4 uW at tt
   * - 4
     - The plan's tail and degeneration gave too little bandwidth at ss_hot
       for the slew rows, and the tail left saturation with the whole tail in
       one side at 0.81 V.
     - misses slew rows at ss
     - Tail of 20 uA, degeneration of 4.4 kohm (45 mV at balance), Cc of
       1.58 pF at tt, fu 9.4 to 15.4 MHz over the corners.
     - rows slew_rise and slew_fall at ss_hot and ss_cold
     - met: 6.90 and 5.99 V/us at ss_hot, 7.13 and 6.38 V/us at ss_cold
   * - 5
     - A transmission gate in series with Rz was near cut-off at ss_cold, so
       Cc stopped compensating above about 1 MHz, and its PMOS half leaked
       the held node in power-down.
     - misses phase_margin at ss_cold, loses the hold
     - No switch in the Miller branch. The clamp turns M3 off at PGO, which
       F2 separates from DRV, and DRV floats with Cc.
     - row phase_margin at every corner, and the 5 ms power-down run at
       ff_hot (``make long-sleep``)
     - met: 77.1 deg at ss_cold, 65.7 deg at worst (ff_cold). Long
       power-down: see finding 9
   * - 6
     - M3's gate on DRV loaded the high-impedance node, so the output pole
       fell and the phase margin came to about 42 deg.
     - misses phase_margin
     - M3's gate is on PGO behind F2. CMIR (20 x 20 um) damps the F1 loop,
       CLOOP (8 x 8 um) the replica loop.
     - rows phase_margin, replica_phase_margin and f1_loop_peaking at every
       corner, and on the extraction replica_step_overshoot and
       f1_step_overshoot (doc/stability.rst)
     - met: 65.7 deg at worst (ff_cold), replica loop 73.8 deg and F1 loop
       peaking 0.14 dB at worst (ff_cold, schematic), step overshoots 29.4 %
       at LOOP and 86.2 % at MIR at worst (ff_cold)
   * - 7
     - The degenerated pair refers the load's mismatch to the input by about
       3.4 with weak-inversion loads, so the offset needed very large loads.
     - misses offset, or costs phase margin
     - Loads in strong inversion (12/2, 24 um2 per device, two per side),
       degeneration resistors 1.41 um wide.
     - row offset, 30 samples at tt
     - met: 7.17 mV as abs(mean) + 3 sigma on the extraction (sigma
       2.33 mV), 5.86 mV on the schematic (``signoff sim ... offset
       --schematic``, sigma 1.78 mV)
   * - 8
     - The bias node took about 0.3 us to recover through 1 Mohm and 2 pF,
       and the 1 Mohm shunt ran every branch 12 to 14 % low.
     - costs margin on the stretch row
     - Branches are sized for the current that reaches the diode (4.3 uA at
       tt). The plan's fix of a diode that keeps conducting in power-down was
       replaced by finding 10, and the NB line restarts in 0.21 us at tt
       (bias testbench, ``make blocks``).
     - rows wake_settle_fast, startup, model_wake
     - wake_settle_fast met, 0.401 us at worst (ss_cold); startup met,
       0.434 us at worst (ss_hot); model_wake met, 8.11 % at worst (ss_hot),
       with the model's restart delay from the restart deck of the model
       bench (227 to 254 ns)
   * - 9
     - The held charge moves with leakage over a long power-down at ff_hot.
     - costs wake margin
     - No PMOS device leaks into the held node, and the wake-up is recorded
       after a 5 ms power-down at ff_hot.
     - ``make long-sleep`` (outside CI)
     - recorded on the extraction: wake-up 0.386 us after 5 ms, against
       0.345 us after 5 us at ff_hot (wake row), follower error 0.140 mV
   * - 10
     - With the bias diode kept conducting in power-down, the reference
       current of about 4.5 uA flows through the amplifier to VSS for the
       whole sleep, and a row that reads only the VDD pin misses it. With a
       1 ms sample period this current, not the active phase, sets the
       channel's power.
     - defeats the duty cycling
     - The bias reference is switched off with PD, as the chip's reference
       generator is, and the wake and startup testbenches include its
       restart. pd_current_na and power_uw count the VDD current plus the
       current drawn into IBIAS.
     - rows powerdown_current at ff_hot and powerdown_bias_current at every
       corner
     - met: 0.264 nA at ff_hot. Late in power-down 0.19 to 0.24 nA flows
       out of IBIAS into the switched-off reference
   * - 11
     - The loop and replica testbenches ran their AC analysis from whatever
       operating point ngspice reached, and a failed operating point falls
       back to a transient one without stopping the run, so a mis-biased or
       oscillating amplifier printed a margin around a wrong state.
     - hides a failure
     - Each loop testbench prints the DC error of its operating point (OUT -
       INP), and the replica testbench also prints the M7 gate voltage and
       the headroom of the M6r drain. Rows of the project bound them.
     - rows loop_op_error and replica_op_error (within 10 mV),
       replica_op_drain (150 to 700 mV) and replica_op_gate (0.4 to 1.2 V)
       at every corner
     - met: 0.175 mV at worst (ss_cold), replica 0.159 mV, 286 mV and
       0.629 V at worst
   * - 12
     - The phase margin is thinnest where slow devices meet low passives, and
       the layout adds capacitance to the inner nodes.
     - misses phase_margin after layout
     - The crossings run on the schematic and the extraction. The first
       extraction lost 7 deg at ff_cold, mostly on INV and GN, so the clamp
       sits beside the output with local tracks and Cc grew to 28 x 28 um
       (doc/failures.rst).
     - ``make crossings`` and ``make crossings SIMFLAGS=--schematic``
       (outside CI), doc/crossings.rst
     - met at every crossing: 59.2 deg at worst on the extraction (ss, 1.62
       V, 85 C, res and cap low)
   * - 13
     - M3 is not a scaled copy of the load, so the output stage's quiescent
       current moves with mismatch and a sample may exceed 200 uW.
     - misses active_power in production
     - Rows of the project hold the active power, the wake-up and both loop
       margins over 30 fixed-seed mismatch samples at tt, every sample.
     - rows active_power_mismatch, wake_settle_mismatch,
       phase_margin_mismatch, replica_phase_margin_mismatch
     - met, worst of the 30 samples: 178.4 uW and 0.328 us on the
       extraction (``signoff sim signoff/abewake.toml wake --corner tt``),
       65.4 deg on the extraction (the same with ``loop``) and 75.7 deg on
       the schematic (the same with ``replica``)
   * - 14
     - ``make long-sleep`` stopped with "the deck of bench wake never uses
       {tsleep}" after the release time moved into .csparam, and the figure
       recorded for finding 9 came from the earlier deck.
     - leaves finding 9 unchecked
     - The wake testbench writes its release time as {tsleep + 5u}, where
       signoff sees the parameter, and every target outside CI was run again.
     - ``make long-sleep``
     - runs again, with the figures of finding 9. The target exits with
       status 1, because signoff sim also holds the typical-only
       active_power row at ff_hot (200.6 uW)
