Corner crossings
================

The five corners of the specification pair slow devices with the low supply
and high passives, and fast devices with the high supply and low passives. The
crossings below pair them the other way. They are run outside CI with
``make crossings`` (on the extraction) and ``make crossings SIMFLAGS=--schematic``
(on the schematic), from benches/crossings.toml, which adds the four corners to
signoff/abewake.toml. The schematic run simulates the cell's schematic netlist,
build/abewake_lvs.spice, which has no wire loads (Cw). Only the replica
testbench keeps them, because its derived netlist comes from
build/abewake.spice.

The target runs each testbench at the four crossings with ``--samples 0``, so
no mismatch sample is run at a crossing. A testbench that misses a row does not
stop the target, which lists every such testbench at the end and then fails.

.. list-table:: Crossing corners
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - res, cap
   * - ss_hv_cold
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_lv_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 0 C
     - high

Results
-------

The figures are from ``make crossings`` on the extraction at this revision,
which ran the bias, ready trip, input, output, replica, F1 loop, loop, steps,
step, slew, gain, startup, wake, held wake-up, rewake and logic wake-up
testbenches at the four crossings. The
schematic run (``SIMFLAGS=--schematic``) was not made at this revision. The
block testbenches and the replica and F1 loop testbenches include netlists made
from the schematic, so those figures are schematic figures.

.. list-table:: Extraction, this revision
   :header-rows: 1

   * - figure
     - ss_hv_cold
     - ff_lv_hot
     - ss_rc_low
     - ff_rc_high
   * - NB restart after release (ns), bias
     - 28.5
     - 27.9
     - 51
     - 44.8
   * - release to ready (ns), bias
     - 49.3
     - 47.8
     - 57.8
     - 42.8
   * - RDY trip, % of the nominal diode current, bias_trip
     - 37.8
     - 44.1
     - 40.6
     - 39.5
   * - tail current (uA), input
     - 20.1
     - 21.1
     - 20.7
     - 20.5
   * - F1 loop peaking (dB), input
     - 0
     - 0
     - 0
     - 0
   * - replica loop margin (deg)
     - 77.7
     - 76.8
     - 76.4
     - 77.2
   * - F1 loop margin (deg)
     - 71.8
     - 68.2
     - 67.3
     - 72.4
   * - follower margin (deg), loop
     - 73.3
     - 60.1
     - 55.7
     - 77.4
   * - unity-gain frequency (MHz), loop
     - 7.73
     - 9.41
     - 9.14
     - 7.98
   * - LOOP step overshoot (%), steps
     - 25
     - 29.2
     - 28.5
     - 25.7
   * - MIR step overshoot (%), steps
     - 27.6
     - 29
     - 30.8
     - 26.3
   * - 10 mV step to 0.1 mV (ns), step
     - 70.8
     - 68.1
     - 71.6
     - 83.4
   * - slew rate rising (V/us)
     - 7.09
     - 8.77
     - 8.49
     - 7.2
   * - slew rate falling (V/us)
     - 7.18
     - 9.79
     - 9.78
     - 7.16
   * - gain error (%)
     - 0.88
     - 0.941
     - 1.07
     - 0.785
   * - first wake-up after power-on (us), startup
     - 0.853
     - 0.594
     - 0.765
     - 0.649
   * - wake-up (us), wake
     - 0.205
     - 0.172
     - 0.207
     - 0.199
   * - overshoot (mV), wake
     - 186
     - 231
     - 243
     - 179
   * - follower error (mV), wake
     - 0.112
     - 0.197
     - 0.153
     - 0.145
   * - active power (uW), wake
     - 181
     - 158
     - 150
     - 190
   * - power-down current (nA), wake
     - 0.237
     - 0.599
     - 0.42
     - 0.233
   * - reference 1 us late: return to settled (us), wake
     - 0.215
     - 0.179
     - 0.21
     - 0.212
   * - reference 1 us late: OUT before it (mV), wake
     - 1.63
     - 1.52
     - 1.49
     - 1.46
   * - held load: largest move of OUT (mV), held_wake
     - 95.7
     - 69.2
     - 65.9
     - 89
   * - load held 2 ms to 2 s: longest wake-up (us), held_wake
     - 0.808
     - 0.594
     - 0.766
     - 0.62
   * - PD asserted again 45 to 75 ns in: longest wake-up (us), rewake
     - 0.207
     - 0.493
     - 0.204
     - 0.577
   * - PD from logic inverters: wake-up (us), logic_wake
     - 0.203
     - 0.169
     - 0.205
     - 0.198

Every row of signoff/abewake.toml that these testbenches print is met at every
crossing except the following, which the target lists at its end. Both rows are
missed at the five corners too and stand in signoff/pending. nb_restart and
late_bias_settle are met at every crossing (51.0 ns and 0.215 us at worst), and
the ready trip with nominal devices lies between 37.8 and 44.1 % of the
diode current.

.. list-table:: Rows missed at a crossing
   :header-rows: 1

   * - row
     - limit
     - worst crossing
   * - step_settle
     - at most 60 ns
     - 83.4 ns, ff_rc_high (68.1 ns at best, ff_lv_hot)
   * - held_wake_excursion
     - at most 20 mV
     - 95.7 mV, ss_hv_cold

The thinnest figure that is met is the follower's margin with slow devices and
low passives, 55.7 deg at ss_rc_low.
