Real-number model
=================

model/abewake.sv describes abewake as the channel uses it, a unity-gain follower
(INN tied to OUT) into its sampling load. It runs in Icarus Verilog 13 with
``-g2012`` and passes real values through its ports. The model is built on the
amplifier's own state: the level that the Miller capacitor holds for OUT, and
OUT on its load. Its parameters come from the leaf-block testbenches, the device
testbench and two decks of its own, simulated at the corner that you need, and
no parameter comes from the wake-up that the model is compared with.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - type
     - meaning
   * - PD
     - logic
     - power-down, high asleep
   * - VIN
     - real, V
     - follower input
   * - VDD
     - real, V
     - supply, which bounds the held state
   * - OUT
     - real, V
     - follower output on its load
   * - IDD
     - real, A
     - supply current, VDD and IBIAS together, for power accounting

Equations
---------

The state u is the level of OUT at which the output stage is balanced by the
charge on Cc, that is DRV at balance less the voltage across Cc. While the
amplifier is active the model steps::

    j              = clamp(gm1 (VIN + Vos - OUT), -Itail, +Itail)
    Cc du/dt       = k j + (1 - k) Cc dOUT/dt
    C_load dOUT/dt = clamp(gm (u - OUT), -I_sink, +I_source)

Here j is the current that the first stage draws from DRV, gm1 the
transconductance of the degenerated pair and Itail its tail current. gm is the
output stage's transconductance at the quiescent point, and I_source and I_sink
its peak currents. DRV has a capacitance of its own besides Cc, so it follows
only a share k of each move of OUT, and that capacitance takes 1 - k of the
first stage's current. When VIN - OUT lies beyond the pair's linear range,
Itail / gm1, the whole tail flows into Cc and u moves at k Itail / Cc, in
either direction. When OUT follows u, both move at Itail / Cc. This is how the
first stage winds up the held level during the rise after release. Inside the
linear ranges the loop is wu / s / (1 + s / p2), with wu = gm1 / Cc and the
output pole p2 = k gm / C_load.

OUT stays within the swing of the DC deck, and u stays where DRV lies between
VSS and VDD. In each of the eighteen regions (each stage linear, or limited in
either direction, with the sinking half active or cold) the equations are linear, so the model steps them every
0.1 ns (parameter STEP_NS) with the region's exact transition, computed once by
a matrix exponential. Once OUT and u lie within 1 nV of the target (parameter
SETTLED_V), the model waits for VIN or PD to change instead of stepping.

After PD falls, nothing moves for restart_ns while IDD ramps from the
power-down current to the active current, as the bias lines come back and the
bias block's ready signal RDY rises. The clamp then releases the output stage in
order, and the model follows that order from its held state:

- With the load held, DRV lies near balance. GN becomes active rel_held_ns
  after ready, and both stages start together with both output halves.
- With the load emptied, the held level asks for more source current than the
  output stage's linear range (gm (u - OUT) above I_source), which is where the
  source-demand detector releases at once. The stages start rel_demand_ns
  after ready, with the sinking half cold, because M6 is off and INV and GN
  have not come up.

While the sinking half is cold, M3 alone drives OUT::

    C_load dOUT/dt = clamp(I_q + gm / 2 (u - OUT), 0, +I_source)

where I_q is M3's quiescent current. OUT therefore rises past u until the
sinking half returns, sink_arm_ns after u has fallen to OUT (DRV back at
balance). From then on the stage is the push-pull one above. The state is not
reset to OUT at release, because DRV and COMP float on Cc through power-down.
IDD is the active current plus the load's charging current while OUT rises.

When PD rises, the clamp's charge steps OUT by pd_out_step_mv and u by
pd_hold_step_mv. Asleep, OUT droops at out_leak_na / load_pf and u falls at
hold_leak_mv_per_ms, both in closed form from the start of the sleep. OUT is
updated every 10 us of sleep (parameter HOLD_STEP_NS) and at release, so a
sleep costs no steps. At time zero the model starts settled at VIN if PD is
low, and asleep with an empty load and u at 0 V if PD is high.

A switch on the channel that empties or fills the load while the amplifier
sleeps is modelled by the task ``set_load(level)``, which you call from your
testbench through the instance (``dut.set_load(0.0)``). OUT takes the level,
and u moves by (1 - k) times OUT's move, because DRV follows the rest through
Cc. The task stops the simulation with ``$fatal`` if the amplifier is active.

Parameter file
--------------

The model reads the file named by ``+params=FILE``, one ``key = value`` a line,
with ``#`` comments. A missing file, a missing or unknown key, a value that is
not a number, or a value the equations cannot use stops the simulation with
``$fatal``, which names the file, the key and the line. Every key is required.
The model bench writes the file at each corner from the figures below.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - testbench and figure
   * - restart_ns
     - release to ready
     - benches/blocks/bias.sp, ready_ns: release to RDY at 0.9 V
   * - rel_held_ns
     - ready to the release with the load held
     - benches/blocks/release.sp, rel_held_ns: output and clamp blocks, DRV at
       MIR, ready to REL at 0.9 V, which the GN detector sets
   * - rel_demand_ns
     - ready to the release with the load emptied
     - benches/blocks/release.sp, rel_demand_ns: DRV 0.9 V below MIR, ready to
       M3 at half its peak current, which covers the source-demand detector and
       PGO's fall
   * - sink_arm_ns
     - return of the cold sinking half
     - benches/blocks/release.sp, sink_arm_ns: DRV stepped from 0.9 V below to
       150 mV above MIR after that release, step to GN at 90 % of its settled
       level
   * - m3_quiescent_ua
     - M3's current at balance, the cold half's offset
     - benches/blocks/output.sp, m3_ua
   * - itail_ua
     - tail current
     - benches/blocks/input.sp, tail_ua
   * - gm1_us
     - transconductance of the degenerated pair into DRV at balance
     - benches/blocks/input.sp, gm1_eff_us: the gain from INP to DRV over the
       impedance at DRV, at 1 Hz
   * - cc_pf
     - Cc with the COMP to OUT wiring beside it
     - benches/devices.sp, cc_pf, plus the capacitors between OUT and COMP in
       the netlist that $SIGNOFF_NETLIST names (69.4 fF on the extraction)
   * - gm_out_us
     - output stage, OUT current per volt of DRV at balance
     - benches/blocks/output.sp, gm_out_us, OUT held at VDD/2, over 2 mV of DRV
   * - source_peak_ua, sink_peak_ua
     - peak output currents
     - benches/blocks/output.sp, OUT held at VDD/2 and DRV at VSS (PGO at its
       floor, as the held charge drives it at the start of the rise) or at VDD
       (GN at its top)
   * - drv_balance_v
     - DRV where the output current is zero, which places the rails in u
     - benches/blocks/output.sp, drv_balance_v
   * - drv_follow_pct
     - share k of a step of OUT that the floating DRV follows
     - model/sleep.sp: about 0.9 V drawn from the load at the end of a 2 ms
       power-down
   * - offset_mv
     - OUT - VIN, settled at 1.0 V
     - model/dc.sp
   * - out_min_v, out_max_v
     - output swing, open loop into 5 pF, overdriven by 100 mV
     - model/dc.sp
   * - idd_active_ua, idd_pd_na
     - VDD current plus the current drawn into IBIAS, active and late in
       power-down, from a transient
     - model/dc.sp
   * - out_leak_na
     - droop of the load as a current, positive when OUT falls, from 10 us to
       2 ms into power-down
     - model/sleep.sp
   * - hold_leak_mv_per_ms
     - fall of u over the same time, read as OUT - COMP, negative when u rises
     - model/sleep.sp
   * - pd_out_step_mv, pd_hold_step_mv
     - step of OUT and of u as PD turns the clamp on
     - model/sleep.sp
   * - load_pf
     - load capacitance
     - the Cload line of benches/wake.sp

The block testbenches include the leaf schematics, so their parameters come
from the schematic of each block even where the cell is drawn. The release
testbench holds NB, PB and VC from its own bias, drives PD and RDY with 2 ns
edges and loads the clamp's nets with their wiring from netlist/abewake.spice. dc.sp and
sleep.sp simulate the cell, the extraction in a sign-off run.

To run the model yourself, compile it with your testbench and name the file::

    iverilog -g2012 -Wall -o wake_tb.vvp model/abewake.sv model/wake_tb.sv
    vvp -n wake_tb.vvp +params=build/model_record/tt.params +vdd=1.8 +vin=1.0 +load=held

Model bench
-----------

The model bench (``[[bench]] model`` in signoff/abewake.toml, model/bench.py)
runs at each corner. It writes its own copies of the bias, input, output and
release block testbenches and of benches/devices.sp with the corner's header, and of
model/dc.sp, model/sleep.sp, the loop, slew, wake and held wake testbenches with
the cell's netlist as well. Its copies of the two wake testbenches also write
OUT with wrdata, and the wake copy integrates the supply power (VDD plus the
current drawn into IBIAS) from release to the end of settling. The bench runs
the copies in ngspice two at a time and writes abewake.params in its run folder.

model/wake_tb.sv follows the wake testbench: active at 1.0 V for 5 us,
power-down, the load emptied by ``set_load(0.0)`` at 6 us (``+load=emptied``,
the default) or kept (``+load=held``), release at 10 us, 10 us of run. It
measures release to the last 1 mV excursion from OUT's own final value, 0 if OUT
never leaves the band, and the supply energy over that time. The bench runs it
in both load states and prints:

- model_wake_us, transistor_wake_us and wake_error_pct, with the load emptied
  (row model_wake, at most 15 %),
- held_model_wake_us and held_transistor_wake_us, with the load held,
- waveform_error_mv, the largest difference between the model's OUT and the
  transistors' at 0.7, 0.85 and 1.0 times the transistors' own wake-up time of
  each load state (row model_waveform, at most 10 mV), and the same for each
  state alone as emptied_waveform_error_mv and held_waveform_error_mv, where a
  wake-up of 0 puts the samples at the release,
- model_energy_pj, transistor_energy_pj and energy_error_pct for one wake-up
  with the load emptied, each to its own end of settling,
- the model's fu, margin and slew rates (model_fu_mhz, model_pm_deg,
  model_rise_v_per_us, model_fall_v_per_us, the smaller of Itail / Cc and the
  output stage's peak current over the load) beside the loop and slew
  testbenches' figures of the amplifier, as the check of the equations,
- cc_mim_pf, cc_wiring_ff and every parameter.

The bench exits non-zero on any ngspice error, missing figure or unparsed value.
The tables give the figures of ``signoff sim -j 8 signoff/abewake.toml model
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` on the extraction, one
run, about 40 s a corner on two cores.

.. list-table:: Wake-up, model against the extraction
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model_wake_us
     - 0.176
     - 0.205
     - 0.214
     - 0.148
     - 0.157
   * - transistor_wake_us
     - 0.185
     - 0.221
     - 0.223
     - 0.163
     - 0.152
   * - wake_error_pct (at most 15)
     - 5.18
     - 7.36
     - 4.05
     - 9.15
     - 3.09
   * - held_model_wake_us
     - 0.152
     - 0.188
     - 0.178
     - 0.131
     - 0.124
   * - held_transistor_wake_us
     - 0.189
     - 0.232
     - 0.234
     - 0.169
     - 0.159
   * - emptied_waveform_error_mv
     - 193.2
     - 190.6
     - 193.1
     - 213.4
     - 113.9
   * - held_waveform_error_mv
     - 32.4
     - 13.8
     - 26.6
     - 34
     - 57.1
   * - waveform_error_mv (at most 10)
     - 193.2
     - 190.6
     - 193.1
     - 213.4
     - 113.9
   * - model_energy_pj
     - 36.4
     - 34.4
     - 37.3
     - 36.5
     - 39.7
   * - transistor_energy_pj
     - 37
     - 33.5
     - 35
     - 40.7
     - 39
   * - energy_error_pct
     - -1.67
     - 2.71
     - 6.54
     - -10.2
     - 1.85

.. list-table:: The model's equations against the amplifier's loop and slew testbenches
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model_fu_mhz
     - 8.26
     - 7.18
     - 6.55
     - 10.2
     - 9.26
   * - loop_ugbw_mhz (benches/loop.sp)
     - 8.67
     - 7.63
     - 6.8
     - 10.8
     - 9.53
   * - model_pm_deg
     - 68.3
     - 69.5
     - 69.8
     - 66.5
     - 66.6
   * - loop_pm_deg (benches/loop.sp)
     - 67.2
     - 70.6
     - 70.6
     - 62.6
     - 62.7
   * - model_rise_v_per_us, model_fall_v_per_us
     - 12.4
     - 10.9
     - 11.2
     - 14
     - 14.3
   * - slew_rise_v_per_us (benches/slew.sp)
     - 7.96
     - 6.52
     - 6.25
     - 9.6
     - 9.21
   * - slew_fall_v_per_us (benches/slew.sp)
     - 8.41
     - 7.06
     - 6.67
     - 10.4
     - 9.9

.. list-table:: Parameters
   :header-rows: 1

   * - key
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - restart_ns
     - 48.1
     - 61.7
     - 62.3
     - 38.8
     - 39.5
   * - rel_held_ns
     - 54.5
     - 67.7
     - 51.9
     - 52.8
     - 42.1
   * - rel_demand_ns
     - 12.3
     - 12.1
     - 12.4
     - 12.4
     - 12.2
   * - sink_arm_ns
     - 10.7
     - 11.8
     - 12.1
     - 9.56
     - 10
   * - m3_quiescent_ua
     - 35.7
     - 32.4
     - 34.7
     - 37.7
     - 40.2
   * - itail_ua
     - 20.5
     - 20.1
     - 20.6
     - 20.6
     - 21.1
   * - gm1_us
     - 92.4
     - 89
     - 81.1
     - 103.0
     - 93.2
   * - cc_pf
     - 1.65
     - 1.85
     - 1.85
     - 1.47
     - 1.47
   * - gm_out_us
     - 720.7
     - 683.7
     - 635.0
     - 801.1
     - 736.7
   * - source_peak_ua
     - 399.8
     - 226.9
     - 271.4
     - 589.4
     - 597.0
   * - sink_peak_ua
     - 319.5
     - 304.8
     - 267.1
     - 364.3
     - 305.3
   * - drv_balance_v
     - 1.27
     - 1.04
     - 1.14
     - 1.43
     - 1.53
   * - drv_follow_pct
     - 90.5
     - 88.3
     - 88
     - 92.3
     - 91.2
   * - offset_mv
     - 0.151
     - 0.175
     - 0.158
     - 0.141
     - 0.14
   * - idd_active_ua
     - 93.5
     - 87.3
     - 92.5
     - 96.2
     - 101.4
   * - idd_pd_na
     - 0.268
     - 0.244
     - 0.472
     - 0.269
     - 0.693
   * - out_leak_na
     - 0.0239
     - 0.0203
     - 0.0731
     - 0.0231
     - 0.144
   * - hold_leak_mv_per_ms
     - -8.26
     - -6.09
     - -15.2
     - -9.82
     - -33.7
   * - pd_out_step_mv
     - 10.3
     - 10.7
     - 11.5
     - 9.21
     - 9.65
   * - pd_hold_step_mv
     - -7.94
     - -13.4
     - -11.3
     - -5.02
     - -2.73

out_min_v and out_max_v are 0 V and VDD at every corner.

The model's fu lies 3 to 6 % below the loop testbench's and its margin within
4 deg. Itail / Cc lies above the slew testbench's rates, which are mean slopes
from 20 to 80 % at a noise gain of 2 and so mostly linear settling.

Where the model holds
---------------------

With the load emptied, the model has the transistors' shape: a rise driven by
M3 alone, the wind-up, an overshoot to 1.194 V at tt against 1.206 V, and the
fall when the sinking half returns. It gets the wake-up time within 9.2 % at
every corner, and the supply energy of a wake-up within 10.3 %. It gets the held state (the step
that PD injects, the droop, the share of an emptied load) and the final level.

It departs from the extraction in three ways that you must allow for.

- Timing of the edges. The model's rise, overshoot and fall come 20 to 28 ns
  ahead of the transistors' (OUT through 1.0 V on the rise, model run). At 0.7
  times the transistors' wake-up they stand at their overshoot (1.20 to 1.23 V)
  while the model is back near 1.02 V, so the samples differ by up to 0.21 V
  (0.11 V at ff_hot). The release testbench drives RDY with a 2 ns edge and DRV through
  1 kohm, while in the cell RDY rises over about 10 ns and DRV floats on Cc,
  which slows the source-demand detector.
- The first stage's start with the load held. On the extraction OUT dips by
  72 to 86 mV (held_wake testbench) when REL starts the
  tail and the PG pull-down, and M2 sinks alone for a few ns before PGO comes.
  The model starts both halves together and moves a held OUT only by the charge
  that PD left (about 15 mV), so its held wake-up is 19 to 24 % short.
- The release after a long power-down, or onto a load emptied at a low
  input. Over milliseconds DRV and MIR drift apart until neither of the
  clamp's detectors fires, and with the load emptied at an input below 0.95 V
  Cc can leave DRV too little below MIR for them to fire. The clamp then waits
  for its weak sinks. The transistors settle up to 0.81 us after release
  (held_sleep_settle row, and the wake testbench at VIN 0.8 to 0.9 V in the
  README's Wake-up section), while the model releases as after a short
  power-down at VIN 1.0 V.
- The inner loops. The model settles as the two-pole loop of the block figures
  and leaves out the F1 and replica loops.

Use the model for the timing and energy of the duty cycle, the held state, and
any sample taken once both lie within 1 mV. After the testbenches' 5 us
power-down, with the input at 0.95 V or above, that is from 0.25 us after
release at every corner (the longest held_transistor_wake_us is 0.234 us),
and after a power-down of milliseconds or longer, or at a lower input, from
0.85 us. Use the transistor testbenches for the shape of the
first 0.25 us.

Missed rows
-----------

model_wake is met at every corner. model_waveform is missed at every corner
and stands in signoff/pending. Each attempt was run with ``signoff sim
signoff/abewake.toml model --samples 0`` on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - model
     - wake_error_pct, worst
     - waveform_error_mv, worst
     - note
   * - 1. both stages and both output halves at ready (restart_ns), the model
       before this release
     - 21.2 (tt)
     - 41.6 (tt)
     - tt only; the model rose 13 ns early and overshot by 0.11 V against 0.21 V
   * - 2. ordered release, with rel_demand_ns timed to REL (3.9 ns at tt) and
       the sinking half cold on source demand
     - 15.6 (tt)
     - 42.8 (tt)
     - tt only; overshoot 1.19 V, but the rise about 15 ns early
   * - 3. the same, with rel_demand_ns timed to M3 at half its peak current
       (12.0 ns at tt), the model above
     - 11.2 (tt)
     - 178.6 (ss_cold)
     - five corners; emptied 6.5 to 15.5 mV except ss_cold, held 9.5 to 62.2 mV

The three attempts ran on the circuit before the GN detector's pass device, the
clamp's weak sinks and the extracted wire loads were added. The model of attempt
3 on the circuit of this revision gives 14.3 % (ff_hot) and 186.8 mV (tt),
the tables above. The held error comes from the dip at the first stage's start,
which no block testbench times, and the emptied error from the edge timing
above.

Planted fault
-------------

tests/faults/tail_units_open.patch leaves the drains of the tail units MT4 and
MT5 off the TAILN net, so the tail carries three of its five NB units. The
figures come from ``signoff sim -j 2 signoff/abewake.toml model --corner
tt,ss_cold --samples 0`` on the extraction of a copy of the worktree, patched
with ``git apply`` and built with ``make netlist layout``, beside the five-corner
run above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - tt, patched
     - ss_cold
     - ss_cold, patched
   * - itail_ua
     - 20.5
     - 12.4
     - 20.1
     - 12.2
   * - gm1_us
     - 92.4
     - 74.1
     - 89.0
     - 72.4
   * - model_wake_us
     - 0.176
     - 0.186
     - 0.205
     - 0.213
   * - transistor_wake_us
     - 0.185
     - 0.240
     - 0.221
     - 0.260
   * - held_model_wake_us
     - 0.152
     - 0.153
     - 0.188
     - 0.192
   * - held_transistor_wake_us
     - 0.189
     - 0.240
     - 0.232
     - 0.280
   * - model overshoot, load emptied (V)
     - 1.194
     - 1.162
     - 1.195
     - 1.162
   * - transistor overshoot, load emptied (V)
     - 1.206
     - 1.163
     - 1.202
     - 1.157
   * - waveform_error_mv
     - 193.2
     - 25.6
     - 190.6
     - 130.2
   * - wake_error_pct
     - 5.2
     - 22.7
     - 7.4
     - 18.3

The overshoots are the highest OUT after release, read from the traces that the
bench writes (model_emptied.dat, wake_out.dat). With the smaller tail both
wake-ups become slower and both overshoots smaller, so the model moves with the
fault in the same direction as the transistors. The transistors slow by 39 to
55 ns and the model by 8 to 10 ns, because the transistors' linear settling,
which slows with gm1 and the tail, is longer than the model's two-pole loop, so
the fault also takes model_wake out of its 15 % (22.7 % at tt, 18.3 % at
ss_cold). With the load
held the transistors slow by 48 to 51 ns while the model stays within 4 ns,
because its held wake-up leaves out the first stage's start. The patched copy
was run at this revision.

Tests
-----

``make model-test`` runs tests/model/run_tests.py, which ``make test`` calls
first and which prints each case as it runs. tests/model/check_tb.sv and
model/wake_tb.sv run the model on parameter sets of tests/cases/model/ that have
closed-form answers:

- the output stage alone (a first stage of 1 pA): OUT from 0.2 and from 1.6 V
  toward a held level of 1.0 V, a ramp at the peak current over C_load, then an
  exponential with C_load / (k gm), at six times, with the source peak twice
  the sink peak and the reverse, and k of 100 and 90 %, within 0.5 mV,
- the wind-up: u at k Itail / Cc plus (1 - k) times OUT's rate for 10 to 30 ns
  after the restart, with OUT held still by a weak output stage and during a
  current-limited rise with k of 80 %, and u falling at Itail / Cc once VIN
  drops below OUT, within 0.2 mV and 0.2 %,
- the held state: the steps at PD, 1 ms of droop of OUT (1 nA into 5 pF) and of
  u (50 mV/ms), the share of a load moved to 0.3 V, 0.1 ms more, OUT still
  through the restart, IDD asleep, half-way through the restart and awake,
  within 1 nV and 1 %,
- a 0.1 V step in the linear loop against the last 1 mV crossing of the
  second-order step response, within 1 %,
- the cold sinking half: M3 alone with 20 uA of quiescent current ramps OUT
  from 0.2 V, closes on u + 2 I_q / gm with half the stage's gm and passes u,
  and the sinking half returns sink_arm_ns after the crossing, within 0.5 mV,
- model/wake_tb.sv with the load emptied (restart, the source-demand wait, ramp
  and exponential with M3's half of gm, and the energy) and held (the wait for GN, then the 5 mV step at PD decaying), and a held load that PD
  leaves within 1 mV, which must give a wake-up of 0.

A missing parameter file, a missing key, a garbled value and a value that the
equations cannot use must each stop vvp with a message that names them. Saved
ngspice logs test the bench's parser (a missing figure, a garbled value, a
failed measure, a step that was too small, a block log missing a figure), and
the bench's helpers are tested on SPICE numbers, the COMP to OUT capacitance of
a netlist, the Cload line, the model's loop figures at a 45 deg case, and the
waveform error, whose worst sample is placed first on one trace and then on the
other.

ECG record
----------

``make model-record`` runs the model bench at the five corners, keeps each
parameter file as build/model_record/CORNER.params, and runs model/record_tb.sv
once for each corner and release-to-sample delay. The testbench makes a
PQRST-like beat of 1 Hz from Gaussian waves (0.84 to 1.08 V about 0.96 V),
charges the load once and then samples it 500 times a second for 10 s: PD is
released, OUT - VIN is read at the delay, and PD is asserted again. It steps the
model every 0.5 ns, which moved the figures at tt by under 1 uV against 0.1 ns
steps at delays of 0.3, 0.4 and 2 us. Each corner's maximum and rms error go to
build/model_record/CORNER.csv, and benches/plots/plot_record.py plots them in
doc/abewake_record.png.

The largest sampled error over the record, from one run of ``make model-record``
at this revision:

.. list-table::
   :header-rows: 1

   * - delay after release
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.2 us
     - 0.136 mV
     - 0.540 mV
     - 0.443 mV
     - 0.165 mV
     - 0.219 mV
   * - 0.3 us
     - 0.151 mV
     - 0.176 mV
     - 0.162 mV
     - 0.141 mV
     - 0.140 mV
   * - 0.4 us to 2.0 us
     - 0.151 mV
     - 0.175 mV
     - 0.158 mV
     - 0.141 mV
     - 0.140 mV

From 0.3 us on the error is the offset. The record charges the load once and
then keeps it near the input, so each wake-up is the held case, for which the
model leaves out the 72 to 86 mV move of the transistors at the first stage's
start (Where the model holds). Read its figures below 0.25 us as optimistic.
