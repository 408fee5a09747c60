Real-number model
=================

model/abewake.sv describes abewake as the channel uses it, a unity-gain follower
(INN tied to OUT) into its sampling load. It runs in Icarus Verilog 13 with
``-g2012`` and passes real values through its ports. Its parameters are measured
at each corner by the model bench from decks on the extracted cell, so a chip
simulation can use the corner that it needs.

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
     - supply, which bounds the held output
   * - OUT
     - real, V
     - follower output on its load
   * - IDD
     - real, A
     - supply current, for power accounting

Behaviour
---------

After PD falls, nothing moves for the restart delay. The loop then starts from
the held output. It is the two-pole loop L(s) = wu / s / (1 + s / p2) with
wu = 2 pi fu and p2 = wu tan(PM), held as two states: the integrator output u
and the output y. The first stage saturates into the integrator, so du/dt is
clamped to the rise or the fall rate, and y follows u through the second pole.
Without the clamp the closed loop has wn = wu sqrt(tan PM) and
zeta = sqrt(tan PM) / 2. Each step of 0.1 ns (parameter STEP_NS) is solved
exactly, by the matrix exponential of the loop in linear settling and by the
response of the pole to a ramp in u while slewing. Once both states lie within
1 nV of the target, the model waits for VIN or PD to change instead of stepping.

The target is VIN plus the offset, limited to the output swing. In power-down
OUT is held on the load and falls at leak_na / load_pf, between VSS and VDD. The
droop is computed in closed form from the start of the sleep, and OUT is updated
every 10 us of sleep (parameter HOLD_STEP_NS) and at release, so a sleep costs no
steps. IDD is the power-down current asleep and the active current from release
on, plus the load's charging current while OUT rises. At time zero the model is
asleep with an empty load.

Parameter file
--------------

The model reads the file named by ``+params=FILE``, one ``key = value`` a line,
with ``#`` comments. A missing file, a missing or unknown key, a value that is
not a number, or a value the equations cannot use stops the simulation with
``$fatal``, which names the file, the key and the line. Every key is required.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - deck (model bench)
   * - restart_ns
     - release to the start of the loop: the later of NB within 1 % of its
       final value and the first return of either output gate (PGO, GN) to its
       active level
     - model/restart.sp, follower whose load keeps its charge through a 5 us
       power-down, reference gated with PD
   * - rise_v_per_us, fall_v_per_us
     - slew rates
     - benches/slew.sp
   * - fu_mhz, pm_deg
     - unity-gain frequency and phase margin of the follower loop
     - benches/loop.sp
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
   * - leak_na
     - droop of the 5 pF load over a 2 ms power-down as a current, positive
       when OUT falls, the first 10 us left out
     - model/sleep.sp
   * - load_pf
     - load capacitance, 5 pF as in every testbench
     - model/bench.py

To run the model yourself, compile it with your testbench and name the file::

    iverilog -g2012 -Wall -o wake_tb.vvp model/abewake.sv model/wake_tb.sv
    vvp -n wake_tb.vvp +params=build/model_record/tt.params +vdd=1.8 +vin=1.0

Model bench
-----------

The model bench (``[[bench]] model`` in signoff/abewake.toml, model/bench.py)
runs at each corner. It composes the restart, DC, sleep, loop and slew decks
and benches/wake.sp with the corner's header and the cell's netlist in its run
folder, runs them in ngspice two at a time, and writes abewake.params there. It
then runs model/wake_tb.sv, which releases the model with the load discharged
and VIN at 1.0 V and measures release to the last 1 mV excursion from OUT's own
final value, as benches/wake.sp does on the transistors. The bench prints
model_wake_us, transistor_wake_us and wake_error_pct with the parameters, and
exits non-zero on any ngspice error, missing figure or unparsed value. No
parameter comes from the wake-up transient that the model is compared with.

The table gives the figures of ``signoff sim signoff/abewake.toml model --corner
C --samples 0`` on the extraction, one run per corner, about 13 s each on two
cores.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model_wake_us
     - 0.370
     - 0.432
     - 0.423
     - 0.368
     - 0.366
   * - transistor_wake_us
     - 0.376
     - 0.401
     - 0.391
     - 0.383
     - 0.345
   * - wake_error_pct (at most 15)
     - 1.55
     - 7.68
     - 8.11
     - 3.86
     - 5.80
   * - restart_ns
     - 234.4
     - 253.9
     - 234.5
     - 237.9
     - 227.2
   * - nb_restart_ns
     - 225.2
     - 233.9
     - 227.8
     - 237.9
     - 227.2
   * - clamp_restart_ns
     - 234.4
     - 253.9
     - 234.5
     - 228.8
     - 211.9
   * - rise_v_per_us
     - 8.75
     - 7.13
     - 6.90
     - 10.55
     - 10.22
   * - fall_v_per_us
     - 7.65
     - 6.38
     - 5.99
     - 9.57
     - 9.02
   * - fu_mhz
     - 12.22
     - 10.58
     - 9.45
     - 15.37
     - 13.60
   * - pm_deg
     - 72.3
     - 77.1
     - 77.3
     - 65.7
     - 66.0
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
   * - leak_na
     - 0.021
     - 0.018
     - 0.081
     - 0.019
     - 0.151
   * - out_min_v, out_max_v
     - 0.000, 1.800
     - 0.000, 1.620
     - 0.000, 1.620
     - 0.000, 1.980
     - 0.000, 1.980

Note that the model reaches these figures by two errors of opposite sign. At
ss_cold the transistor output starts to move about 185 ns after release, before
NB is within 1 %, and then rises from 0 to 1 V in about 40 ns, because the
charge held on Cc drives M3 fully on until OUT is back at its last level. The
model starts later and slews at the rates of the slew testbench, which are
several times slower. The model does not show the overshoot of about 0.3 V that
follows on the transistors. These waveforms come from benches/wake.sp and
model/restart.sp at ss_cold on the extraction, run outside the bench with OUT written out
by wrdata.

Tests
-----

``make model-test`` runs tests/model/run_tests.py, which ``make test`` calls
first. It checks a pure slew against restart + (step - 1 mV) / rate and a pure
second-order step against the last 1 mV crossing of the analytic step response,
each within 1 %. It steps the input between 0.5 and 1.3 V with the rise rate
twice the fall rate and then the reverse, checks the held output's droop and
that OUT stays put through the restart, checks that a missing parameter file, a
missing key and a garbled value stop vvp with a message that names them, and
feeds saved ngspice logs from tests/cases/model/ to the bench's parser (a
missing figure, a garbled value, a failed measure and a step that was too small
must each fail it).

ECG record
----------

``make model-record`` runs the model bench at the five corners, keeps each
parameter file as build/model_record/CORNER.params, and runs model/record_tb.sv
once for each corner and release-to-sample delay. The testbench makes a
PQRST-like beat of 1 Hz from Gaussian waves (0.84 to 1.08 V about 0.96 V),
charges the load once and then samples it 500 times a second for 10 s: PD is
released, OUT - VIN is read at the delay, and PD is asserted again. Each
corner's maximum and rms error go to build/model_record/CORNER.csv.

The table gives the maximum and rms error in mV from one run of ``make
model-record``, which took 782 s on two cores (64 s of it in the model benches).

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
     - 0.177, 0.158
     - 0.669, 0.094
     - 0.161, 0.034
     - 0.161, 0.135
     - 0.118, 0.092
   * - 0.4 to 2.0
     - 0.151, 0.151
     - 0.175, 0.175
     - 0.159, 0.159
     - 0.141, 0.141
     - 0.140, 0.140

A sample taken within the restart delay reads the held output only. At 0.2 us
the loop never runs, so the load leaks away over the record and the error
approaches the input itself. From 0.3 us on, the loop restores the few mV that
the load lost in 2 ms, and from 0.4 us on the error is the offset. Note that
the model leaves out the output's excursion on release with a charged load:
model/restart.sp at ss_cold on the extraction, rerun outside the bench with a
settling measure added, shows OUT swinging between 0.51 and 1.25 V near 250 ns
after release and back within 1 mV of its final value 0.418 us after release.
The model also leaves out the step that PD itself injects into the held output
(about 12 mV at ss_cold). Read the record's figures below 0.5 us as optimistic.

Planted fault
-------------

tests/faults/tail_units_open.patch leaves the drains of the tail units MT4 and
MT5 off the TAIL net, in the schematic and in the layout script alike, so LVS
still matches and the tail carries three of its five NB units. signoff's
fault_circuit_model entry builds the patched copy and must see the slew_fall
row fail. The model figures that it moved were read from ``signoff sim
signoff/abewake.toml model --corner C --samples 0`` on the extraction of a
patched copy.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - tt, patched
     - ss_hot
     - ss_hot, patched
   * - rise_v_per_us
     - 8.75
     - 5.54
     - 6.90
     - 4.59
   * - fall_v_per_us
     - 7.65
     - 5.51
     - 5.99
     - 4.50
   * - fu_mhz
     - 12.22
     - 8.87
     - 9.45
     - 6.96
   * - idd_active_ua
     - 93.6
     - 77.4
     - 92.6
     - 76.5
   * - model_wake_us
     - 0.370
     - 0.443
     - 0.423
     - 0.504
   * - transistor_wake_us
     - 0.376
     - 0.347
     - 0.391
     - 0.364
   * - wake_error_pct
     - 1.55
     - 27.7
     - 8.11
     - 38.3

The slew rates fall by about a third and the unity-gain frequency by about a
quarter. In the ``make test`` run, the fault_circuit_model entry caught the
patched copy with slew_fall at 4.50 V/us at ss_hot, two of the five corners
lying below the limit of 5 V/us.
Note that the transistor wake-up became faster while the model's became
slower, so model_wake fails too. This is the same limit of the model as above:
its wake-up is governed by the slew rates of the slew testbench, whereas the
transistors' wake-up is driven by the charge held on Cc and hardly depends on
the tail current. The model therefore reproduces the wake-up time of the
amplifier as drawn, and not how that time changes with the tail current.
