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
VSS and VDD. In each of the nine regions (each stage linear, or limited in
either direction) the equations are linear, so the model steps them every
0.1 ns (parameter STEP_NS) with the region's exact transition, computed once by
a matrix exponential. Once OUT and u lie within 1 nV of the target (parameter
SETTLED_V), the model waits for VIN or PD to change instead of stepping.

After PD falls, nothing moves for restart_ns while IDD ramps from the
power-down current to the active current, as the bias lines come back. Both
stages then act from the held state, which is not reset to OUT, because DRV and
COMP float on Cc through power-down. IDD is the active current plus the load's
charging current while OUT rises.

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
     - release to the return of both stages
     - benches/blocks/bias.sp, nb_restart_ns: release to NB within 1 % of its
       active level. The clamp lets the output gates go at PD's edge, so the
       bias sets the restart. A clamp that holds them longer sets it instead,
       at the time it lets them go.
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
from the schematic of each block even where the cell is drawn. dc.sp and
sleep.sp simulate the cell, the extraction in a sign-off run.

To run the model yourself, compile it with your testbench and name the file::

    iverilog -g2012 -Wall -o wake_tb.vvp model/abewake.sv model/wake_tb.sv
    vvp -n wake_tb.vvp +params=build/model_record/tt.params +vdd=1.8 +vin=1.0 +load=held

Model bench
-----------

The model bench (``[[bench]] model`` in signoff/abewake.toml, model/bench.py)
runs at each corner. It writes its own copies of the bias, input and output
block testbenches and of benches/devices.sp with the corner's header, and of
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
The tables give the figures of ``signoff sim signoff/abewake.toml model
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
     - 0.316
     - 0.341
     - 0.346
     - 0.294
     - 0.303
   * - transistor_wake_us
     - 0.376
     - 0.401
     - 0.391
     - 0.383
     - 0.345
   * - wake_error_pct (at most 15)
     - 16.0
     - 14.9
     - 11.6
     - 23.4
     - 12.4
   * - held_model_wake_us
     - 0.252
     - 0.267
     - 0.270
     - 0.240
     - 0.241
   * - held_transistor_wake_us
     - 0.394
     - 0.418
     - 0.411
     - 0.402
     - 0.379
   * - emptied_waveform_error_mv
     - 100.1
     - 100.5
     - 17.0
     - 77.1
     - 82.0
   * - held_waveform_error_mv
     - 139.0
     - 119.1
     - 17.5
     - 16.5
     - 28.0
   * - waveform_error_mv (at most 10)
     - 139.0
     - 119.1
     - 17.5
     - 77.1
     - 82.0
   * - model_energy_pj
     - 45.7
     - 42.4
     - 45.1
     - 47.6
     - 51.5
   * - transistor_energy_pj
     - 48.0
     - 41.1
     - 42.2
     - 57.2
     - 50.9
   * - energy_error_pct
     - -4.7
     - 3.1
     - 6.8
     - -16.7
     - 1.2

.. list-table:: The model's equations against the amplifier's loop and slew testbenches
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model_fu_mhz
     - 8.27
     - 7.18
     - 6.55
     - 10.24
     - 9.27
   * - loop_ugbw_mhz (benches/loop.sp)
     - 12.22
     - 10.58
     - 9.45
     - 15.37
     - 13.60
   * - model_pm_deg
     - 68.4
     - 69.6
     - 69.8
     - 66.7
     - 66.7
   * - loop_pm_deg (benches/loop.sp)
     - 72.3
     - 77.1
     - 77.3
     - 65.7
     - 66.0
   * - model_rise_v_per_us, model_fall_v_per_us
     - 12.4
     - 10.9
     - 11.2
     - 14.0
     - 14.4
   * - slew_rise_v_per_us (benches/slew.sp)
     - 8.75
     - 7.13
     - 6.90
     - 10.55
     - 10.22
   * - slew_fall_v_per_us (benches/slew.sp)
     - 7.65
     - 6.38
     - 5.99
     - 9.57
     - 9.02

.. list-table:: Parameters
   :header-rows: 1

   * - key
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - restart_ns
     - 207.1
     - 213.6
     - 212.4
     - 202.9
     - 202.6
   * - itail_ua
     - 20.56
     - 20.15
     - 20.67
     - 20.59
     - 21.10
   * - gm1_us
     - 92.4
     - 89.0
     - 81.1
     - 103.0
     - 93.2
   * - cc_pf
     - 1.654
     - 1.848
     - 1.848
     - 1.470
     - 1.470
   * - gm_out_us
     - 721
     - 684
     - 635
     - 801
     - 737
   * - source_peak_ua
     - 400
     - 227
     - 271
     - 589
     - 597
   * - sink_peak_ua
     - 320
     - 305
     - 267
     - 364
     - 305
   * - drv_balance_v
     - 1.268
     - 1.044
     - 1.136
     - 1.435
     - 1.526
   * - drv_follow_pct
     - 91.1
     - 88.5
     - 88.0
     - 93.3
     - 91.8
   * - offset_mv
     - 0.151
     - 0.175
     - 0.159
     - 0.141
     - 0.140
   * - idd_active_ua
     - 93.6
     - 87.3
     - 92.6
     - 96.3
     - 101.3
   * - idd_pd_na
     - 0.180
     - 0.169
     - 0.268
     - 0.180
     - 0.321
   * - out_leak_na
     - 0.021
     - 0.018
     - 0.081
     - 0.019
     - 0.151
   * - hold_leak_mv_per_ms
     - -6.5
     - -4.8
     - -19.2
     - -7.2
     - -38.1
   * - pd_out_step_mv
     - 11.6
     - 12.0
     - 13.2
     - 10.9
     - 11.5
   * - pd_hold_step_mv
     - -0.15
     - -2.10
     - 0.05
     - -0.38
     - 2.56
   * - out_min_v, out_max_v
     - 0.000, 1.800
     - 0.000, 1.620
     - 0.000, 1.620
     - 0.000, 1.980
     - 0.000, 1.980

The model's margin lies within 8 deg of the loop testbench's at every corner,
but its fu is 31 to 33 % lower. The likely cause is the F1 diode loop's
under-damped mode near 24 MHz (doc/stability.rst), which lifts the amplifier's
gain toward the crossing, while gm1 is taken at 1 Hz. This has not been traced
by a run. Itail / Cc lies above the slew testbench's rates, which are mean
slopes from 20 to 80 % at a noise gain of 2 and so mostly linear settling.

Note that the held level drifts faster than the plan assumed. At ff_hot u
rises by 38 mV per ms (hold_leak_mv_per_ms of -38.1) while OUT on the load falls
by 30 mV per ms, so COMP falls by 68 mV per ms, about 100 pA out of Cc and DRV.
The first stage's off tail units are a likely path (DRV through the pair and
the degeneration to TAIL), but the path has not been traced.

Where the model holds
---------------------

The model gets the held state right: the step of about 12 mV that PD injects
into OUT, the droop of OUT and of the held level, and the charge that DRV shares
with Cc when the load is emptied, which leaves u 0.07 to 0.12 V below VIN at
release. It gets the final level (the offset), and the supply energy of a
wake-up within 17 % (within 7 % at four corners). It moves with the tail
current in the same direction as the transistors (below).

It departs from the extraction in the first 0.4 us after release, for four
reasons that it does not model.

- The output stage does not come back whole. On the extraction at tt OUT rises
  through 0.5 V 184 ns after release, driven by M3 alone, and M2's gate GN
  reaches its active level only at about 232 ns. OUT overshoots to 1.29 V and
  then dips to 0.60 V when GN arrives. With the load held, OUT is thrown by
  about 0.7 V. The model's output stage returns at once after the restart, so
  it overshoots only by its wind-up (to 1.11 V at tt) and does not move a held
  load.
- The restart comes from the bias block alone (207 ns at tt), in which NB
  carries none of the cell's wiring. The whole-cell restart deck of the earlier
  model bench put NB within 1 % of its level 225 ns after release at tt and
  238 ns at ff_cold on the extraction, so the model restarts 18 to 35 ns
  early.
- The F1 diode loop's mode near 24 MHz rings on the extraction for about
  100 ns after the dip, most at ff_cold, where the transistors settle at
  0.383 us against the model's 0.294 us. The model settles as the two-pole loop
  of the block figures.
- The clamped output characteristic overstates the current between balance
  and the peak. At tt, 0.5 V of drive toward the source gives 360 uA in the
  model against 247 uA in the output block (its DC sweep, read at that point).
  The model's rise is therefore faster (OUT through 0.5 V 6 ns after the
  restart at tt) and its wind-up smaller than the transistors'.

Both the restart and the inner loop are being reworked (an NB precharge with an
ordered release of GN and PGO, and a damped F1 loop), and the model is to be
fitted again from the same block testbenches once they land. Until then, use
the model for the held state, the duty cycle's energy and the value that you
sample 0.45 us or more after release, where both lie within 1 mV of their
final values at every corner, and the transistor testbenches for anything in
the first 0.45 us.

Missed rows
-----------

model_wake misses at tt and ff_cold, and model_waveform at every corner. Both
stand in signoff/pending. Three structures of the model were run at the five
corners with ``signoff sim signoff/abewake.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - model
     - wake_error_pct, worst
     - waveform_error_mv, worst
     - note
   * - 1. three states: u, DRV with its own capacitance and Rz between DRV and
       COMP, OUT
     - 22.1 (ff_cold), 3.5 at best
     - 138.7 (tt)
     - margin 90 to 98 deg against the loop testbench's 66 to 77 deg, because
       Rz's zero stands alone without the amplifier's further poles
   * - 2. two states, u and OUT; DRV's share of OUT only when the load is
       emptied
     - 24.8 (ff_cold)
     - 138.9 (tt)
     - with the tail fault the model became slower at tt (0.283 to 0.300 us)
       while the transistors became faster
   * - 3. two states with DRV's share of OUT in the equations (the model above)
     - 23.4 (ff_cold), 11.6 at best
     - 139.0 (tt)
     - moves with the tail fault as the transistors do

The first two runs used a sleep deck that emptied the load with the wake
testbench's switch. Its off current raised out_leak_na at ff_hot from 0.151 to
0.42 nA, which the present deck avoids. With the third structure the change
moved the worst wake_error_pct from 23.1 to 23.4 % and left the worst waveform
error at 139 mV. The rows stay open until the restart and the inner loop are
reworked, since every remaining difference comes from the four departures
above.

Planted fault
-------------

tests/faults/tail_units_open.patch leaves the drains of the tail units MT4 and
MT5 off the TAILN net, so the tail carries three of its five NB units. The
figures come from ``signoff sim signoff/abewake.toml model --corner tt,ss_cold
--samples 0`` on the extraction of a copy of the worktree, patched with ``patch
-p1`` and built with ``make netlist layout``, beside the run above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - tt, patched
     - ss_cold
     - ss_cold, patched
   * - itail_ua
     - 20.56
     - 12.44
     - 20.15
     - 12.21
   * - gm1_us
     - 92.4
     - 74.1
     - 89.0
     - 72.4
   * - model_wake_us
     - 0.316
     - 0.299
     - 0.341
     - 0.324
   * - transistor_wake_us
     - 0.376
     - 0.347
     - 0.401
     - 0.373
   * - model overshoot, load emptied (V)
     - 1.114
     - 1.082
     - 1.144
     - 1.098
   * - transistor overshoot, load emptied (V)
     - 1.288
     - 1.183
     - 1.300
     - 1.190
   * - transistor dip as GN arrives (V)
     - 0.601
     - 0.908
     - 0.738
     - 0.925
   * - waveform_error_mv
     - 139.0
     - 191.2
     - 119.1
     - 172.0
   * - wake_error_pct
     - 16.0
     - 13.8
     - 14.9
     - 12.9

The overshoots are the highest OUT after release, read from the traces that the
bench writes (model_emptied.dat, wake_out.dat). Both wake-ups become faster with
the smaller tail: the transistors' by 28 to 29 ns and the model's by 17 ns. So
in both the wind-up, which shrinks with Itail / Cc, weighs more than the linear
settling, which slows with gm1. The transistors gain more, because their
smaller overshoot also shrinks the dip when GN arrives, which the model does not
have. The waveform error grows, since the model's overshoot falls by 0.03 to
0.05 V and the transistors' by 0.11 V. The patched run gives slew_fall of
4.79 V/us at ss_cold, below the 5 V/us that the fault_circuit_model entry of
signoff/abewake.toml expects to fail.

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
- model/wake_tb.sv with the load emptied (restart, ramp and exponential, and
  the energy) and held (the 5 mV step at PD decaying), and a held load that PD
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

The table gives the maximum and rms error in mV from one run of ``make
model-record``, which took 1044 s on two cores (195 s of it in the model
benches).

.. list-table::
   :header-rows: 1

   * - delay, us
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.2
     - 1078, 925
     - 1078, 924
     - 1078, 930
     - 1078, 925
     - 1078, 931
   * - 0.3
     - 0.131, 0.093
     - 0.304, 0.107
     - 0.673, 0.300
     - 0.185, 0.153
     - 0.074, 0.035
   * - 0.4
     - 0.151, 0.151
     - 0.175, 0.175
     - 0.164, 0.163
     - 0.141, 0.141
     - 0.140, 0.140
   * - 0.5 to 2.0
     - 0.151, 0.151
     - 0.175, 0.175
     - 0.159, 0.159
     - 0.141, 0.141
     - 0.140, 0.140

A sample taken within the restart reads the held output only. At 0.2 us the
restart (203 to 214 ns) has not ended at any corner, so the loop never runs,
the load leaks away over the record and the error approaches the input itself.
At 0.3 us the model has nearly settled, and from 0.5 us on the error is the
offset. Note that the model leaves out the excursion of the output on release
with a charged load. With the load held through 5 us of power-down, the
extraction moves OUT by about 0.7 V at tt and settles 0.38 to 0.42 us after
release (held_transistor_wake_us above), so read the record's figures below
0.45 us as optimistic.
