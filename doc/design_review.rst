Design review
=============

The design review of abewake read the plan before any design work and worked
concrete cases through it at the worst corner. Findings 1 to 9 come from that review.
Finding 10 comes from a second reading of the plan and the specification, and
findings 11 to 14 from a reading of the first circuit after it landed. Findings
15 to 29 come from the review of the drawn amplifier and its model, which read
the drawn cell and the model with runs on the extraction, and then the plan's
sections on the wake-up, the inner loops, the model, the second bias range and
the load range. Findings 30 to 34 come from readings of the drawn restart
with long power-downs, PD driven from logic, mismatch at the high supply and
the low end of the input range. Each finding is a case that failed, with the fix that the
design now carries and the testbench or row that covers it. Findings 25 to 27
concern the second bias range, which is not built.

The results of findings 1 to 14 are from one run of ``make test`` (``signoff
run`` on signoff/abewake.toml and signoff/abewake_drawn.toml), made before
CMIR2 was added to MIR, on the extracted layout at the five corners tt,
ss_cold, ss_hot, ff_cold and ff_hot, unless the row names another run.

The results of findings 15 to 34 are from runs on the extracted layout at this
revision, one for each testbench, with
``signoff sim -j 8 signoff/abewake.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``,
for the 30 mismatch samples at tt,
``signoff sim -j 8 signoff/abewake.toml BENCH --corner tt``, and for the
samples of the bias_trip and logic_wake rows at their own corners,
``signoff sim -j 8 signoff/abewake.toml BENCH``. A result names
the testbench of its run. The held_wake run, for example, is the first command
with BENCH set to held_wake, and the offset run is the second with BENCH set
to offset. Finding 34 adds ``--at vin=0.8,0.85,0.9`` to the first command with
BENCH set to wake, and the same run of benches/crossings.toml at the four
crossings (README, Wake-up).

The block testbenches (bias, input and output) and the replica and F1
testbenches include netlists made from the schematic, so their figures are
schematic figures. The replica and F1 netlists are derived from
build/abewake.spice and carry its wire loads (Cw).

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
     - at this revision (wake, startup and model runs at the five corners):
       wake_settle_fast met, 0.223 us at worst (ss_hot); startup met,
       0.868 us at worst (ss_cold); model_wake met, 9.16 % at worst
       (ff_cold), with the model's restart from the bias block's ready time
       (38.8 to 62.3 ns)
   * - 9
     - The held charge moves with leakage over a long power-down at ff_hot.
     - costs wake margin
     - No PMOS device leaks into the held node, and the wake-up is recorded
       after a 5 ms power-down at ff_hot.
     - ``make long-sleep`` (outside CI)
     - recorded on the extraction at this revision, with the load
       discharged in power-down: wake-up 0.176 us after 5 ms, against
       0.152 us after 5 us at ff_hot (wake run), with an overshoot of
       291 mV against 227 mV, follower error 0.140 mV. With the load held,
       row held_sleep_settle (finding 30)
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
     - met, worst of the 30 samples at this revision: 187.0 uW and
       0.191 us on the extraction (``signoff sim -j 8
       signoff/abewake.toml wake --corner tt``), 65.5 deg on the
       extraction (the same with ``loop``) and 76.2 deg on the schematic
       (the same with ``replica``)
   * - 14
     - ``make long-sleep`` stopped with "the deck of bench wake never uses
       {tsleep}" after the release time moved into .csparam, and the figure
       recorded for finding 9 came from the earlier deck.
     - leaves finding 9 unchecked
     - The wake testbench writes its release time as {tsleep + 5u}, where
       signoff sees the parameter, and every target outside CI was run again.
     - ``make long-sleep``
     - runs again, with the figures of finding 9. The target now has a
       configuration of its own (benches/long_sleep.toml) with the wake-up
       and function rows only, and exits with status 0 at this revision
   * - 15
     - The restart was not ordered. At tt on the extraction PGO became active
       159 ns after release and GN 232 ns after it, so OUT overshot by
       0.29 V, dipped by 0.41 V and rang. With the load held through a 5 us
       power-down OUT was thrown by 0.70 V (0.72 V at ff, 1.98 V, 0 C,
       passives high).
     - throws a held output
     - Ordered restart. RDY from the bias block releases INV and GN. REL
       follows when the GN detector MGD sees GN active, through the pass
       device MGS, or when the source-demand detector MSD sees DRV a
       threshold below MIR. REL releases PGO, closes the tail switch MTS and
       starts the PG pull-down MPD, which MF1R ends and a latch holds off.
       The weak NB-mirrored sinks MKW and MQW (about 60 nA) give the clamp
       one operating point and release it within about 0.5 us where neither
       detector fires, as at the first release after power-on.
     - row held_wake_excursion (at most 20 mV) and row startup at every
       corner, overshoot_mv printed by the wake testbench
     - held_wake_excursion missed: 72.0 to 86.0 mV, worst at tt (held_wake
       run), in signoff/pending after three attempts. The first stage's
       start at REL and a few ns of M2 sinking before PGO returns still move
       the held OUT. startup met, 0.87 us at worst (ss_cold, startup run).
       Wake overshoot 202 to 227 mV at VIN 1.0 V (wake run)
   * - 16
     - A 10 mV step in the active follower settled to 1 % in about 100 ns at
       tt, against about 36 ns for the follower's own fu and margin, with a
       24 MHz mode of Q near 1.7. f1_loop_peaking read 0.14 dB while a step
       into MIR overshot by 86 %.
     - slows the small step, unseen by the rows
     - Each loop was broken to trace the mode to the phase advance that MIR gives the
       sinking path. CMIR2 (26 x 26 um) beside CMIR puts 2.2 pF on MIR, and
       the F1 loop has its own broken-loop row (doc/stability.rst).
     - rows step_settle (at most 60 ns, extraction) and f1_phase_margin (at
       least 55 deg) at every corner
     - f1_phase_margin met, 67.7 deg at worst (ff_cold, f1loop run).
       step_settle missed at ss_cold, ss_hot and ff_hot, 66.3 ns at worst
       (ff_hot, step run), in signoff/pending. See doc/stability.rst
   * - 17
     - The NB line could not restart faster than the reference charged it.
       The pin's 1 pF, about 0.31 pF of NB gates and the wiring need about
       0.86 pC from 4.65 uA, so NB came within 1 % at 207 ns at tt and
       0.23 us at ss_cold, which alone breaks a 0.25 us wake-up.
     - misses the 0.25 us wake-up
     - After release the lvt follower MPF precharges NB from VDD until the
       detector MDET1 (MD's size) pulls its gate below a copy of a
       resistor-referenced current, and the ready detector MDET2 trips at
       half that current once a timer has run for about 25 ns after the
       precharge. A late reference holds RDY back (finding 31).
     - rows nb_restart (at most 60 ns), wake_settle_tight (at most 0.25 us),
       and late_bias_settle and late_bias_early (reference back 1 us after
       release) at every corner
     - nb_restart met, 55.8 ns at worst (ss_cold) and 10.3 ns at tt (bias
       run). wake_settle_tight met, 0.223 us at worst (ss_hot),
       late_bias_settle met, 0.225 us at worst (ss_hot), and late_bias_early
       met, 1.77 mV at worst (ff_hot) (wake run)
   * - 18
     - With VIN - OUT beyond the pair's linear range the tail moved COMP at
       Itail / Cc = 12.7 V/us for the 20 ns of the rise, about 0.28 V, so an
       ordered restart still left 0.11 to 0.19 V of overshoot with the load
       discharged.
     - costs wake margin
     - Budgeted and modelled. The model moves u at Itail / Cc beyond the
       linear range, also after release. No row holds the overshoot.
     - overshoot_mv printed by the wake testbench at every corner
     - 200 to 229 mV at VIN 1.0 V, worst at ff_hot (wake run)
   * - 19
     - The model met model_wake by cancelling errors. 0.25 us after release
       the model was 0.9 V from its final value where the transistors were
       0.31 V. The model reset its held state to OUT at release, its
       testbench never ran an active phase before the release, and the
       planted tail fault made the transistors faster (0.376 to 0.347 us)
       and the model slower (0.370 to 0.443 us).
     - hides a failure
     - The model keeps u through power-down, models the wind-up and the
       output stage's current limit, and takes its parameters from block
       testbenches. Its testbench follows the sequence of the wake testbench
       (doc/model.rst).
     - rows model_wake (within 15 %) and model_waveform (at most 10 mV) at
       every corner, and the planted tail fault
     - model_wake met, 9.16 % at worst (ff_cold). model_waveform missed,
       213.4 mV at worst (ff_cold), in signoff/pending (model run). The
       planted fault was not among these runs
   * - 20
     - The model's parameters came mostly from testbenches of the whole
       amplifier. fu, margin and slew rates were read from the loop and slew
       testbenches, while the specification takes them from block
       testbenches.
     - departs from the specification
     - Parameters from the bias, input, output, release and device
       testbenches, combined by the model's equations, with the loop and
       slew figures of the whole amplifier printed beside them as a check
       (doc/model.rst).
     - the model bench's log at every corner
     - printed at every corner (model run): fu 6.55 to 10.22 MHz and margin
       66.5 to 69.8 deg in the model, against 6.80 to 10.77 MHz and 62.6 to
       70.6 deg from the loop testbench. Slew rates 10.9 to 14.3 V/us in the
       model, against 6.25 to 10.42 V/us from the slew testbench
   * - 21
     - The datasheet's load range was an interpolation. At 10 pF on the
       extraction the margin was 48.4 deg at ss, 1.62 V, 85 C with low
       passives, 52.2 deg at ff, 1.62 V, 85 C, and 54.7 deg at ff_hot, and
       55 deg held only to about 6 pF at the first.
     - misstates the datasheet
     - The load range comes from a sweep over all nine corners.
     - ``make plots`` (load range over the nine corners)
     - see doc/crossings.rst and the datasheet
   * - 22
     - The datasheet's minimum and maximum left out the crossings that its
       own operating conditions include. The crossings gave 59.2 deg of
       margin and 0.222 mV of follower error, against a stated 65.7 deg and
       0.2 mV.
     - misstates the datasheet
     - Characteristics over the nine corners, each with its run named.
     - ``make crossings`` and ``make plots``
     - see doc/crossings.rst and the datasheet
   * - 23
     - The estimated wire loads were 3 to 24 times below the extraction (MIR
       6 fF estimated against 85 fF drawn, LOOP 4 against 28 fF, COMP 3
       against 73 fF, 69 fF of it to OUT beside Cc), so the two loop rows
       that run on the schematic saw too little capacitance.
     - overstates the inner-loop margins
     - The Cw of netlist/abewake.spice are the extracted totals of this
       revision (MIR 172 fF, DRV 65 fF, LOOP 29 fF, COMP to OUT 69 fF), and
       the netlists derived for the replica and F1 testbenches carry them.
     - rows replica_phase_margin and f1_phase_margin at every corner, on the
       schematic
     - met: replica loop 76.4 deg at worst (ff_cold, replica run), F1 loop
       67.7 deg at worst (ff_cold, f1loop run)
   * - 24
     - The input pair's source wiring was not symmetric as stated. SB ran
       about 17.8 um further than SA, and SA lay beside DRV in both rows
       (DRV to SA 2.82 fF, to SB 0.60 fF).
     - costs offset
     - The SA and SB tracks are swapped in one row, and RDB is turned.
     - LVS of the drawn cell and the row offset, 30 samples at tt
     - offset met, 6.91 mV as abs(mean) + 3 sigma on the extraction (offset
       run). LVS was not among these runs
   * - 25
     - In the second bias range at a fixed degeneration, fu cannot reach
       15 MHz at the slow corners within its power. Rdeg is about 4.8 to
       5.0 kohm at ss, so at k = 2.5 fu reaches 13.2 MHz at ss_hot and
       14.3 MHz at ss_cold, and 15 MHz would need k of 4.8 (about 780 uW).
     - second bias range only
     - not built: second bias range
     - nothing
     - not built
   * - 26
     - In the second bias range the tail leaves saturation at ss_cold. With
       the whole tail in one side at an input of 0.81 V, 53.8 uA through
       4.81 kohm drops 0.26 V, and VGS plus that drop exceeds 0.81 V.
     - second bias range only
     - not built: second bias range
     - nothing
     - not built
   * - 27
     - A change of range in power-down leaves the held charge of the old
       range. DRV at balance falls by 60 to 100 mV in the second range, so
       the first release after a change moves OUT by about 65 to 110 mV with
       the load held.
     - second bias range only
     - not built: second bias range
     - nothing
     - not built
   * - 28
     - Released together, the output gates still returned at different
       times. PGO reached M3's threshold in about 4 ns and GN reached M2's
       in 18 to 20 ns, so M3 acted alone and moved a held OUT by 50 to
       70 mV.
     - throws a held output
     - The ordered restart of finding 15 releases GN first and PGO once GN
       is active or the first stage asks for source current.
     - row held_wake_excursion (at most 20 mV) at every corner
     - missed: 72.0 to 86.0 mV, worst at tt (held_wake run), in
       signoff/pending after three attempts (finding 15)
   * - 29
     - A waveform row sampled at fixed delays stops biting once the wake-up
       is short. With a 0.25 us wake-up every sample at 0.25 to 0.5 us falls
       after both have settled.
     - hides a failure
     - model_waveform samples at 0.7, 0.85 and 1.0 times the transistors'
       own wake-up time, with the load emptied and with it held.
     - row model_waveform at every corner
     - missed: 113.9 to 213.4 mV, worst at ff_cold (model run), in
       signoff/pending
   * - 30
     - Load held 4 to 7 ms at ff_hot, or PD asserted again mid-wake:
       neither release detector fired, wake-up 2.0 to 6.2 us.
     - misses the wake-up
     - MSD acts on K through a gate (doc/failures.rst).
     - rows held_sleep_settle, rewake_settle
     - met, 0.81 and 0.56 us
   * - 31
     - At 1.98 V and 0 C the ready trip needed 83 % of the diode current, and
       sample 238 at ff_cold never woke.
     - misses the wake-up in production
     - resistor-referenced detectors and a timer after the precharge
       (finding 33, doc/failures.rst)
     - rows ready_trip_mismatch, logic_wake
     - met, see finding 33
   * - 32
     - The datasheet's sampling advice, held output and late-reference rule
       held only after the testbenches' 5 us power-down.
     - misstates the datasheet
     - narrowed to what the runs show
     - README, datasheet
     - corrected at this revision
   * - 33
     - Sample 360 of 720 at ff_cold never woke, its trip above the nominal
       diode current.
     - misses the wake-up
     - resistor-referenced detector loads, lvt precharge follower, 25 ns
       timer
     - rows ready_trip_mismatch, logic_wake
     - met, 58.6 % and 0.197 us
   * - 34
     - Emptied below 0.95 V, the load waited for the weak sinks: settled
       after 0.758 us, not 0.3 us.
     - misstates the datasheet
     - advice bounded to 0.95 V and above
     - wake testbench, VIN 0.8 to 1.1 V
     - corrected at this revision
