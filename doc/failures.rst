Design failures
===============

Each failure below was met while the amplifier was built. The first ten
entries, up to the power-down current that read lower than the VDD current
alone, were seen in ngspice on the schematic, before the layout was drawn. The
margin lost on the first extraction and the slow small step were seen on the
extraction, although the F1 margins of the small-step entry come from the
netlist derived from the schematic. The off-grid cells were found by DRC on the
layout. The sizes that a failure names are those of the failing version, and
the fix gives the sizes now in the schematics.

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
     - Cc became a 27 x 27 um MIM capacitor (1.47 pF at tt). It is now
       28 x 28 um (1.58 pF at tt), widened later for the drawn wiring.
   * - The wake-up never settled at ff_cold.
     - A 3 x 3 um capacitor on MIR left the F1 loop underdamped at the fast
       corner, and a 10 x 10 um one still peaked by 7 dB.
     - CMIR is 20 x 20 um (0.8 pF), with CMIR2 beside it since the
       small-step entry below.
   * - The replica loop showed a negative phase margin.
     - A 1 x 1 um capacitor on the M7 gate was too small to make it dominant.
     - CLOOP is 8 x 8 um. The replica bench now prints a margin of 76.2 to
       77.4 deg over the five corners (``signoff sim signoff/abewake.toml
       replica --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``).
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
     - The wake testbench adds only current drawn into IBIAS. The last
       ``make test`` run gives 0.264 nA at ff_hot on the extraction.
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
       the crossing of slow devices with low passives). Cc then grew from
       27 x 27 to 28 x 28 um (1.58 pF at tt), which brought the crossing to
       59.2 deg. A longer Rz was tried on the schematic with the extracted
       loads and lowered the margin. CMIR2 later took the crossing to
       56.2 deg (doc/stability.rst).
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
       too small to cancel that advance. Twice the F1 current and width raised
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

Restart failures
----------------

The restart was built on the schematic with copies of the wake-up and held
wake-up testbenches and of the bias block testbench, one corner at a time, before
the blocks were drawn. The figures below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A restart built on a held copy of the reference current (the gate of a
       mirror device kept on a MOS capacitor through power-down, setting the
       detector loads) met the NB restart in 55.5 ns, but moved a held OUT by
       110 to 332 mV on the extraction, and one mismatch sample drew 217 uW
       while another woke in 8.7 us.
     - The output stage was released while the first stage ran against a
       clamped output, and DRV wound through Cc. The held sample and its
       detectors added states that mismatch could leave undecided.
     - The present restart: fixed-load detectors of MD's type, the first
       stage held off by a tail switch until the output stage is released,
       and every latch reset by PD or RDY.
   * - The first ordered release never released PGO when the load had been
       emptied: OUT stayed at 0 V at tt.
     - PGO waited for the GN detector alone. With OUT far below VIN the first
       stage holds DRV low, M6 carries nothing, INV stays at VDD and GN never
       rises.
     - The source-demand detector MSD also releases PGO once DRV lies a
       threshold below MIR.
   * - With MSD in place the follower settled at 1.31 V for a 1.0 V input at
       tt.
     - Once K was latched low, MSD's drain sat at VSS and the device conducted
       from DRV into K.
     - MSDS2 disconnects the detector once the output stage is released.
   * - With the load held, OUT moved by 692 mV after release at tt.
     - PG returned from VDD through its F1 sinks alone in about 70 ns. The
       tail ran against loads that were still off, DRV fell, and with the
       output stage held the loop through Cc pushed it further, so GN never
       became active and PGO waited for the source-demand detector.
     - The pull-down MPD on PG, ended by MF1R once PG lies a threshold below
       MIR.
   * - Power-down current of the bias block testbench read 203 nA at ff_hot.
     - The precharge switch MPFS (4/0.15) stood off the full supply while MPF,
       preset on, tied it to NB at VSS, and 0.15 um pfets leak at 85 C. The
       inverters that stand off the supply in power-down had the same length.
     - MPFS, MPDS and every inverter device that stands off the supply in
       power-down are 0.5 um long. The wake-up testbench reads 0.39 nA at
       ff_hot on the schematic.
   * - Active power rose from 199.5 to 218.1 uW at ff_hot.
     - Once the pull-down had ended, its gate Q floated down to PG through
       MF1R, so MPD stayed half on and sank about 10 uA from PG.
     - Q is latched at VSS by an inverter pair and the keeper MQK, and MQS
       disconnects MF1R. Active power is back at 199.5 uW.
   * - Disabling the pull-down with the release latch slowed the wake-up at
       ss_cold from 0.199 to 0.231 us.
     - With the load emptied the source-demand detector releases at once, so
       the pull-down was cut before PG had come down.
     - The pull-down ends in its own latch (row above).
   * - A precharge detector 2 um wide with the ready detector at 1.4 um moved
       a held OUT by 812 and 833 mV at ff_hot and ff_cold.
     - Ready came 18 ns after release while the tail had run for about 10 ns
       against loads still held off. DRV stood 70 mV below balance, which at
       these corners leaves M6 nearly off, so GN stayed inactive and the loop
       through Cc wound DRV down until the source-demand detector fired.
     - The tail switch holds the first stage off until the output stage is
       released, so DRV keeps its held value.
   * - With the reference returning 1 us after release, OUT rose by 1.15 to
       1.27 V before the reference came back at tt and ff, and by 45 to
       134 mV at the other corners when ready did not come.
     - With the precharge detector at 2.5 um and the ready detector at 2 um,
       ready lay only about 9 mV above the precharge's end and the
       precharge's own overshoot set the ready latch. Where ready held back,
       the tail ran against loads still off and DRV's fall reached OUT
       through Cc.
     - The ready detector is half the precharge detector (1.25 um), so ready
       lies about 25 mV above the precharge's end, and the tail switch keeps
       the first stage off. OUT stays within 1.6 mV.
   * - The follower's margin at ff_cold fell from 64.2 to 61.6 deg on the
       schematic once the clamp was in.
     - The GN detector MGD (16/0.5) put about 80 fF of gate capacitance on
       GN, which carries a pole of the sinking path.
     - MGD's gate is fed through the pass device MGS, which opens once the
       output stage is released, and MGDP then holds it at VSS. The margin is
       64.1 deg again, and 62.6 deg on the extraction.
   * - gain_error read 8.7 % at ff_hot on the extraction.
     - The DC sweep found operating points in which the clamp never
       released: once RDY had turned MKR off, K had no driver, and with the
       first stage off neither detector saw anything. At other points Q sat
       near PG with the pull-down half on, because PG at ff_hot lay close to
       the threshold of Q's inverter.
     - The weak NB-mirrored sinks MKW and MQW (0.42/8, about 60 nA) pull K
       and Q down, so each has one state once the bias is up, and MQN
       (0.42/1) puts the inverter's threshold above PG. Where a detector
       fires, the transient release comes from it within about 0.1 us, well
       before these sinks would act. gain_error reads 1.06 % at ff_hot on the schematic and 1.01 % on the
       extraction.

Failures of the drawn restart
-----------------------------

These were found after the restart was drawn. The figures come from the
held_wake, rewake and wake testbenches on the extraction, run with ``signoff
sim -j 5 signoff/abewake.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`` before and after each fix, from the logic_wake testbench on the
extraction over 240 and 720 fixed-seed samples at ff_cold, from the bias_trip
testbench on the schematic over 60 samples at each corner and with nominal
devices at the nine corners, and, for the redesigned restart, from copies of
the bias testbenches run with ngspice on the schematic at the nine corners,
with the reference on, held off, and ramped slowly.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - With the load held through 4 ms of power-down at ff_hot the wake-up
       took 4.86 us (3.91 us after 5 ms, 2.01 us after 7 ms), and with PD
       asserted again 45 to 75 ns into a wake-up it took 5.3 to 6.2 us at
       tt, ff_cold and ff_hot.
     - DRV had drifted, or the cut wake-up had left it, 0.21 to 0.29 V below
       MIR, too little for the source-demand detector and too much for M6 to
       lift GN. MKW then pulled K down until MSD, whose drain reached K through
       MSDS and MSDS2, conducted from DRV into K and held K just above the REL
       inverter's threshold while DRV drained at about 84 mV/us.
     - MSD pulls its own node DM against the weak load MSL, and DM acts on K
       only through the inverter MDIP and MDIN and the gate of MSN. No current
       flows between DRV and K, so K always falls. The held wake-up takes
       at most 0.80 us after 2 ms to 2 s of power-down, and the wake-up after
       PD asserted again at most 0.66 us. With the load held through 5 us, OUT
       now moves by up to 85.7 mV against 75.7 mV, because the old path also
       drew DRV down by about 80 mV at REL, which partly offset the first
       stage's start.
   * - At ff_hot the wake testbench read 0.147 us with steps of 1 ns, and
       0.117 us with steps of 0.5 ns or 0.2 ns.
     - The wake-up ends on a tail of about 0.95 mV, so at 1 ns the last
       crossing of the 1 mV band came from the step size.
     - The wake testbench steps at most 0.5 ns after release. model_wake
       reads 14.5 % at ff_hot, where the 1 ns figure had given 6.1 %.
   * - In fixed-seed sample 238 at ff_cold, with PD driven from two logic
       inverters, RDY never rose and the output stayed on the emptied load.
       Sample 40 needs 100.1 % of the nominal diode current to trip RDY.
     - The loads of both detectors, 16 um long pfets with their gates at
       VSS, carry more current at the high supply and 0 C. At ff_cold the
       ready trip needs 83.0 % of the diode current in the mean (29.7 % at
       ss_hot), and the precharge runs NB to 87 % of it before it ends.
     - Not mended by the three attempts of that revision. A
       resistor-referenced ready load held the trip to 36.6 to 52.2 % over the
       nine corners, but the precharge then set RDY with no reference at the
       high supply. Moving both detectors onto that load, bounding CHG, or
       starting both loads off either kept that or ended the precharge too
       low for nb_restart at tt (65 to 107 ns). The restart was redesigned
       later (next rows).
   * - In fixed-seed sample 360 of 720 at ff_cold on the extraction, with PD
       from two logic inverters, RDY never rose and OUT stayed 1.0 V below
       VIN. The other 719 samples woke within 0.19 us.
     - The same loads. With nominal devices the ready trip moved from 29.3 %
       (ss_hot) to 82.2 % (ff_cold) of the diode current, and with the
       reference held off the precharge alone ran NB to 14 to 20 % at ss and
       87 to 88 % at ff, because the follower, its gate preset to VDD,
       overran the detector's delay. A sample a few sigma high had no static
       path to RDY and woke or not with the overshoot.
     - Both detectors compare a device of MD's size against a copy of one
       current, that of an lvt follower on NB degenerated by 27 kohm of
       res_high_po (MLL, RLA and RLB), so their thresholds follow the
       resistor and not the supply. With no reference the precharge holds NB
       at 24 to 41 % of the diode current, and a timer (MLP3 into MCT)
       enables the ready detector about 25 ns after the precharge stops. Over
       60 samples at each corner RDY needs 29.1 to 58.6 % (schematic), every
       one of the 720 samples wakes, and NB is within 1 % in 55.8 ns at
       worst (ss_cold), so nb_restart is met.
   * - With the comparator's pfet copies 4 um long, RDY came 77 to 111 ns
       after release.
     - The line PL carried about 0.35 pF of gates, charged by the branch's
       1.7 uA.
     - The copies are 2 um long and the branch carries about 5 uA. RDY comes
       38.8 to 62.3 ns after release (bias testbench, schematic).
   * - With the regular-threshold follower kept and the copies 1 um long,
       the ready trip read 47 to 84 % over the corners, where a DC sweep of
       NB puts the ready comparator alone at 44 to 66 %.
     - With no reference CHG regulates one follower VGS above NB, at 1.42 to
       1.46 V. That leaves MLP1 0.16 V of drain voltage at 1.62 V and 0.54 V
       at 1.98 V, against the 0.8 to 1 V of the diode PL, so the precharge's
       threshold moved with the supply again and lay above the ready
       detector's.
     - MPF is an lvt device and the copies are 2 um long. CHG regulates at
       1.23 to 1.30 V, and MLP1 keeps 0.32 V of drain voltage at ss_cold.
   * - With the lvt follower at full drive (MPFS 4 um wide, MDET1 2/1), NB
       overshot to 2.9 times the diode current at ff_cold with no reference,
       and RDY rose at ff_cold and ff_hot through a 50 fF timer.
     - The comparator current into CHG was too small to stop the follower
       within the nanoseconds it needs to overrun NB at 1.98 V.
     - MDET1 is 4/1 against 0.84 um of PL, MPFS is 3 um wide, and MCT is
       85 fF (at 25 fF RDY still rose at ff_hot). With nominal devices NB
       overshoots to at most 1.8 times the diode current, and in 30
       fixed-seed samples at tt, ff_cold, ff_hot and ss_hv_cold RDY never
       rises without the reference (copies of the bias testbench,
       schematic).
   * - The first LVS of the mended clamp failed on DRV, NB and MIR.
     - The DRV pin of the clamp sheet was placed anew, and xschem orders the
       subcircuit's ports by the order of the pins in the sheet, so DRV moved
       to the end of the port list and the top level joined DRV, MIR, REL
       and NB one port off.
     - The pin stands at its old place in the sheet, and the ports keep their
       order.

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
   * - After the ordered release was drawn, the model woke in 0.147 us against
       the extraction's 0.187 us at tt (21.2 %), and overshot by 0.11 V
       against 0.21 V.
     - The model released both output halves at ready. On the extraction the
       clamp releases on source demand with M6 off, so M3 drives OUT alone
       past its level until INV and GN come back, and with the load held the
       release waits for GN.
     - The model waits rel_held_ns or rel_demand_ns after ready and keeps the
       sinking half cold until sink_arm_ns after DRV is back at balance, all
       from benches/blocks/release.sp. The wake-up error is at most 11.2 % over
       the five corners.
