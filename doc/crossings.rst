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
     - 35.2
     - 74.6
     - 92.7
     - 8.74
   * - release to ready (ns), bias
     - 51.7
     - 36.8
     - 52.8
     - 28
   * - RDY trip, % of the nominal diode current, bias_trip
     - 77.3
     - 34.2
     - 29.4
     - 82.3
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
     - 67.4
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
     - 9.77
     - 7.16
   * - gain error (%)
     - 0.88
     - 0.941
     - 1.07
     - 0.785
   * - first wake-up after power-on (us), startup
     - 0.863
     - 0.581
     - 0.752
     - 0.632
   * - wake-up (us), wake
     - 0.194
     - 0.151
     - 0.188
     - 0.172
   * - overshoot (mV), wake
     - 185
     - 226
     - 239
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
     - 0.221
     - 0.432
     - 0.352
     - 0.217
   * - reference 1 us late: return to settled (us), wake
     - 0.251
     - 0.176
     - 0.205
     - 0.251
   * - reference 1 us late: OUT before it (mV), wake
     - 1.63
     - 1.52
     - 1.49
     - 1.46
   * - held load: largest move of OUT (mV), held_wake
     - 94.5
     - 68
     - 66.7
     - 88.1
   * - load held 2 ms to 2 s: longest wake-up (us), held_wake
     - 0.828
     - 0.583
     - 0.753
     - 0.621
   * - PD asserted again 45 to 75 ns in: longest wake-up (us), rewake
     - 0.79
     - 0.498
     - 0.65
     - 0.583
   * - PD from logic inverters: wake-up (us), logic_wake
     - 0.19
     - 0.147
     - 0.186
     - 0.166

Every row of signoff/abewake.toml that these testbenches print is met at every
crossing except the following, which the target lists at its end. The rows
nb_restart, step_settle and held_wake_excursion are missed at the five corners
too and stand in signoff/pending. late_bias_settle, met at the five corners
(0.220 us at worst), reads 0.251 us at ss_hv_cold and at ff_rc_high, 1 ns over
its 0.25 us, and stands in signoff/pending as a line of the project's own,
because the crossings are not among the corners of the row. The ready trip at
ss_hv_cold and ff_rc_high, 77.3 and 82.3 % with nominal devices, is the
high-supply figure that ready_trip_mismatch misses at ff_cold.

.. list-table:: Rows missed at a crossing
   :header-rows: 1

   * - row
     - limit
     - worst crossing
   * - nb_restart
     - at most 60 ns
     - 92.7 ns, ss_rc_low
   * - step_settle
     - at most 60 ns
     - 83.4 ns, ff_rc_high (68.1 ns at best, ff_lv_hot)
   * - late_bias_settle
     - at most 0.25 us
     - 0.251 us, ss_hv_cold and ff_rc_high
   * - held_wake_excursion
     - at most 20 mV
     - 94.5 mV, ss_hv_cold

The thinnest figure that is met is the follower's margin with slow devices and
low passives, 55.7 deg at ss_rc_low.
