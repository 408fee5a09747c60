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
which ran the bias, input, output, replica, F1 loop, loop, steps, step, slew,
gain, startup, wake and held wake-up testbenches at the four crossings. The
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
     - 36.3
     - 75.2
     - 92.6
     - 8.9
   * - release to ready (ns), bias
     - 52.4
     - 37.1
     - 52.7
     - 28.2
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
     - 55.8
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
     - 70.9
     - 68
     - 71.6
     - 83.5
   * - slew rate rising (V/us)
     - 7.09
     - 8.77
     - 8.49
     - 7.2
   * - slew rate falling (V/us)
     - 7.18
     - 9.79
     - 9.77
     - 7.15
   * - gain error (%)
     - 0.88
     - 0.941
     - 1.07
     - 0.785
   * - first wake-up after power-on (us), startup
     - 0.842
     - 0.569
     - 0.734
     - 0.62
   * - wake-up (us), wake
     - 0.188
     - 0.148
     - 0.186
     - 0.168
   * - overshoot (mV), wake
     - 188
     - 227
     - 238
     - 183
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
     - 0.216
     - 0.423
     - 0.345
     - 0.212
   * - reference 1 us late: return to settled (us), wake
     - 0.248
     - 0.173
     - 0.202
     - 0.251
   * - reference 1 us late: OUT before it (mV), wake
     - 1.57
     - 1.5
     - 1.49
     - 1.48
   * - held load: largest move of OUT (mV), held_wake
     - 84.4
     - 55.9
     - 55.7
     - 77.8

Every row of signoff/abewake.toml that these testbenches print is met at every
crossing except the following, which the target lists at its end. The rows
nb_restart, step_settle and held_wake_excursion are missed at the five corners
too and stand in signoff/pending. late_bias_settle, met at the five corners
(0.219 us at worst), reads 0.251 us at ff_rc_high, 1 ns over its 0.25 us; it
is not listed in signoff/pending, because the crossings are not among the
corners of the row.

.. list-table:: Rows missed at a crossing
   :header-rows: 1

   * - row
     - limit
     - worst crossing
   * - nb_restart
     - at most 60 ns
     - 92.6 ns, ss_rc_low
   * - step_settle
     - at most 60 ns
     - 83.5 ns, ff_rc_high (68.0 ns at best, ff_lv_hot)
   * - late_bias_settle
     - at most 0.25 us
     - 0.251 us, ff_rc_high
   * - held_wake_excursion
     - at most 20 mV
     - 84.4 mV, ss_hv_cold

The thinnest figure that is met is the follower's margin with slow devices and
low passives, 55.8 deg at ss_rc_low.
