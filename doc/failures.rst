Design failures
===============

Each failure below was met while the amplifier was built, on the schematic in
ngspice or on the extraction. The sizes it names are those of the failing
version, and the fix gives the sizes now in the schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first whole-amplifier run oscillated rail to rail at tt.
     - The F1 diode loop was underdamped with a single NB unit in F1 and no
       capacitor on MIR, and the replica loop had no compensation of its own.
     - F1 and F2 run at two NB units, MIR carries a MIM capacitor (CMIR) and
       the M7 gate a MIM capacitor (CLOOP).
   * - A failed operating point hid the oscillation in the first runs.
     - ngspice fell back to a transient operating point and went on with the
       AC analysis from an arbitrary state.
     - Both loops were compensated (row above) and the replica loop got a
       loop-gain bench of its own. Note that the loop benches still do not
       stop by themselves on a transient operating point, so an oscillation
       shows first as a wake bench that never settles.
   * - The quiescent output current came to 81 uA with too little source
       drive.
     - M3 was a scaled copy of the 2 um long load, so it was large, slow and
       sensitive to the load's length.
     - M3 is a short pfet (10/0.5, nf 2) on PGO, and the loads grew to 12/2
       for matching. M3 is no longer a scaled copy of the load, so its
       quiescent current (about 31 uA at balance) follows from the device
       figures and not from a ratio.
   * - slew_fall came to 4.54 V/us at ss_hot.
     - Cc of 1.9 pF set fu too low at the slow corner.
     - Cc is a 27 x 27 um MIM capacitor (1.47 pF at tt).
   * - The wake-up never settled at ff_cold.
     - A 3 x 3 um capacitor on MIR left the F1 loop underdamped at the fast
       corner, and a 10 x 10 um one still peaked by 7 dB.
     - CMIR is 20 x 20 um (0.8 pF).
   * - The replica loop showed a negative phase margin.
     - A 1 x 1 um capacitor on the M7 gate was too small to make it dominant.
     - CLOOP is 8 x 8 um. The replica bench prints a margin of 74 to 76 deg at
       every corner.
   * - Every bench stopped on a singular matrix at the operating point.
     - The body terminal of the nulling resistor had no connection, because
       the Miller block had no VSS port.
     - abewake_miller has a VSS port, which ties the body of Rz.
   * - Power-down current came to 57 nA at ff_hot.
     - The PD inverter used minimum-length devices, which leak at 85 C.
     - The inverter devices are 0.5 um long.
   * - Offset sigma came to 2.58 mV at tt.
     - The degeneration resistors were 0.35 um wide, so their mismatch set
       most of the offset.
     - Rdeg is 1.41 um wide and 18 um long (4.4 kohm, 45 mV at balance),
       which brought sigma to 1.77 mV.
   * - The power-down current read 0.164 nA at ff_hot, lower than the VDD
       current alone.
     - Late in power-down the charge of the IBIAS node flows out of the pin
       into the switched-off reference, and the testbench added the IBIAS
       current with its sign, so that outflow was subtracted from the VDD
       current.
     - The wake testbench adds only current drawn into IBIAS. The figure is
       now 0.232 nA at ff_hot.
   * - On the first extraction the follower's phase margin fell from
       65.9 deg (schematic) to 58.6 deg at ff_cold, and to 56.2 deg at the
       crossing of fast devices with the low supply (ff, 1.62 V, 85 C).
     - INV and GN, the two poles of the sinking path, reached the clamp at
       the far end of the row through the routing channel, about 100 um
       each, which added 17 to 22 fF to each node. Adding the extracted
       loads one at a time to the schematic gave about 2.2 deg for each of
       INV and GN and about 1 deg each for DRV and MIR.
     - The clamp is raised to the top edge of the output cell and joined to
       it by four short local tracks (61.3 deg at ff_cold, but 54.8 deg at
       the crossing of slow devices with low passives). Cc then grew from 27 x 27 to 28 x 28 um (1.58 pF at
       tt), which brought the crossing to 59.2 deg. A longer Rz was tried
       on the schematic with the extracted loads and lowered the margin.
   * - After one leaf script was run again on its own, the top cell failed
       DRC with poly and li widths 10 nm short in cells that had not changed.
     - The leaf scripts write the kit's device cells into one folder, and a
       leaf drawn again on its own rewrote shared device cells, which the
       top cell then read off the 5 nm grid.
     - ``make layout`` draws every cell again from an empty build/layout,
       which takes about 5 s.
   * - A 10 mV input step settled to 0.1 mV in 101 ns at tt on the
       extraction (122 ns at ss_hot) and left a 24 MHz ring with a quality
       factor of 1.8. The F1 loop, broken at the gate of F1, had 50.8 deg at
       ff_cold.
     - The replica loop drives the sinking half with DRV - MIR, so the swing
       of MIR reached OUT without passing Cc and lifted the follower's loop
       gain inside its bandwidth. With 0.8 pF on MIR the lag of the mirror was
       too small to cancel that lead. Twice the F1 current and width raised
       the F1 margin at ff_cold to 59.5 deg but left the step at 99.9 ns at
       tt.
     - CMIR2 (26 x 26 um) beside CMIR puts 2.2 pF, 1.4 times Cc, on MIR. The
       step settles in 40.1 ns at tt and 66.8 ns at ss_hot, and the F1 loop
       has 68.3 deg at ff_cold (doc/stability.rst).
   * - With the NB precharge and the ready detector in the bias cell, the
       power-down current came to 251 nA at ff_hot on the extraction (wake
       testbench), and to 199 nA for the bias cell alone (bias testbench).
     - MPFS (4/0.15) and MRDYP (1/0.15) are off in power-down with the full
       supply across them, and at 0.15 um they leak 147 nA and 52 nA at
       ff_hot. MCHGR holds the follower's gate at VDD in power-down, so the
       leakage of MPFS flows on through MPF and MNBOFF.
     - MPFS is 4/0.5 and MRDYP 1/0.5. The bias cell then draws 0.013 nA in
       power-down at ff_hot, and the whole cell 52.6 nA.

Model failures
--------------

The first real-number model met the model_wake row at every corner, but only
because its errors cancelled. The model built on the held level of Cc misses
model_wake and model_waveform, and its three recorded attempts stand in
doc/model.rst. The failures below were met while the models, the bench and the
record were built.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The held output's leak read 0.24 nA at tt and 0.35 nA at ss_hot, so a
       2 ms sleep would have drooped OUT by about 100 mV.
     - The leak was the current of a source holding OUT, averaged 4 to 5 us
       into power-down. The off current into OUT relaxes for tens of us
       after PD and settles near 0.08 nA at ss_hot.
     - model/sleep.sp measures the droop of the 5 pF load from 10 us to 2 ms
       into power-down (0.021 nA at tt, 0.151 nA at ff_hot).
   * - One record point (5000 wake-ups, 2 us each) took 376 s in Icarus.
     - The loop was stepped every 0.1 ns for the whole awake time, and each
       step costs about 2 us of real arithmetic in vvp.
     - The model waits on VIN and PD once both loop states lie within 1 nV of
       the target, and the step task is static. The same point takes 34 s,
       with unchanged figures.
   * - The rebuilt model's wake-up testbench hung in vvp at tt.
     - The restart waited out whole steps and then the rest of restart_ns, and
       a rest under 1 ps rounded to a delay of zero, so the loop never ended.
     - The restart's supply ramp waits to the absolute end of each of its 32
       stairs.
   * - With the tail fault the model's wake-up became slower (0.283 to
       0.300 us at tt) while the transistors' became faster (0.376 to
       0.347 us).
     - DRV's own capacitance entered only when the load was emptied. During
       the rise u stood still and the output pole sat at gm / C_load, so the
       linear settling, which slows with gm1, outweighed the wind-up.
     - DRV follows its share k of every move of OUT in the equations as well,
       so the output pole is k gm / C_load. The model's wake-up now falls with
       the tail, from 0.316 to 0.299 us at tt.
   * - The load's leak read 0.42 nA at ff_hot, against 0.151 nA before.
     - The sleep deck had taken the wake testbench's switch to empty the load
       for the share that DRV follows, and the switch's off current at 85 C
       added to the amplifier's own leak.
     - A bench current draws the load's step at the end of the sleep.
   * - One record point at 2 us took 98 to 140 s, and ``make model-record``
       stopped at tt.
     - The restart's supply ramp stepped every 0.1 ns, and record.py took the
       exit status of ``signoff sim``, which is non-zero once a row of the
       model bench is missed.
     - The ramp is a staircase of 32 stairs of exact charge, the record steps
       the model every 0.5 ns, and record.py checks that the bench printed its
       figures and wrote its parameter file.
   * - The first LVS of the redrawn clamp, on a Magic extraction of the cell
       alone, left the strips of the series devices (PDS, SD, SD2, KK) and
       the sources on the rails unconnected.
     - The met1 drops below the row only abutted the lower end of each kit
       device's strip, and the extraction did not join the clamp's own paint
       to the device cell across that edge.
     - Every drop overlaps its strip by 0.2 um, and the cell matches its
       schematic.
   * - The class-A comparison circuit still instantiated the bias without RDY
       and the clamp with its first port list, and on the input branch its
       tail switch was driven from PDB, which released the first stage ahead
       of the output stage.
     - benches/classa/abewake_classa.spice is written by hand and was left
       behind when the bias gained RDY and the clamp gained REL.
     - The bias takes RDY, the clamp its final ports, and the input takes REL
       from the clamp. GN stays tied low, so the release waits for the
       source-demand detector, and the class-A wake-up at tt settles in
       0.418 us on the schematic.
   * - DC analyses (the sweep of the gain testbench, the operating points of
       the loop testbenches) found a second operating point in which the
       clamp never releases, and the gain error read 8.7 % at ff_hot. A
       second such point left Q near PG with the pull-down half on at ff_hot.
     - Once RDY has turned MKR off, K floats high, because with the first
       stage off neither detector sees anything. Q had no path of its own to
       VSS, and the inverter to QB (MQN, 0.5/0.5) switched below PG at
       ff_hot.
     - Two weak sinks mirrored from NB, MKW on K and MQW on Q (0.42/8, about
       60 nA each), pull K and Q down when no detector fires, so K still
       falls within about 0.3 us. MQN is 0.42/1, so the inverter's threshold
       stands above PG at every corner and Q flips once MF1R trips. NB is at
       VSS in power-down, so the sinks are off there. The gain error on the
       extraction is 1.01 % at ff_hot.
