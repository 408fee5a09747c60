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

The figures are from the last run of both targets after Cc was widened to
28 x 28 um and before CMIR2 was added. That run covered the bias, input,
output, replica, loop, steps and wake testbenches, and every row of
signoff/abewake.toml that they print was met at every crossing, on the
schematic and on the extraction. The slew, gain, startup and held wake-up
testbenches, which the target runs now, were not part of it. The block
testbenches (bias, input, output, replica) include their own netlists, so they
simulate the schematic in both runs. Each cell gives the schematic figure, then
the extracted one.

.. list-table:: Schematic / extraction
   :header-rows: 1

   * - figure
     - ss_hv_cold
     - ff_lv_hot
     - ss_rc_low
     - ff_rc_high
   * - NB restart after release (ns), bias
     - 212
     - 203
     - 212
     - 203
   * - tail current (uA), input
     - 20.2
     - 21.1
     - 20.7
     - 20.5
   * - F1 loop peaking (dB), input
     - 0.007
     - 0.044
     - 0.045
     - 0.007
   * - source / sink current at the rails (uA), output
     - 70 / 127
     - 69 / 107
     - 64 / 105
     - 77 / 131
   * - replica loop margin (deg)
     - 75.9
     - 74.4
     - 73.8
     - 75.6
   * - follower phase margin (deg)
     - 83.9 / 80.3
     - 68.5 / 63.1
     - 64.9 / 59.2
     - 87.1 / 83.9
   * - unity-gain bandwidth (MHz)
     - 10.8 / 10.8
     - 13.0 / 13.3
     - 12.5 / 12.5
     - 11.3 / 11.6
   * - LOOP step overshoot (%)
     - 23.9 / 25.5
     - 29.3 / 29.8
     - 27.8 / 29.2
     - 25.3 / 26.1
   * - MIR step overshoot (%)
     - 74.7 / 75.1
     - 82.6 / 81.8
     - 84.4 / 83.6
     - 73.1 / 72.9
   * - wake-up (us)
     - 0.370 / 0.394
     - 0.310 / 0.367
     - 0.327 / 0.393
     - 0.359 / 0.400
   * - follower error, worst of VIN 0.8, 1.0, 1.1 V (mV)
     - 0.089 / 0.113
     - 0.222 / 0.203
     - 0.131 / 0.156
     - 0.167 / 0.149
   * - active power (uW)
     - 181 / 181
     - 157 / 158
     - 150 / 150
     - 189 / 190
   * - power-down current (nA)
     - 0.11 / 0.14
     - 0.21 / 0.24
     - 0.18 / 0.21
     - 0.11 / 0.14

The thinnest margin is at ss_rc_low, where slow devices meet a small Cc. With
CMIR2 the extraction gives 56.2 deg there (doc/stability.rst). The other
figures of the table are from the run before CMIR2.

The first extraction, with the clamp routed through the channel and Cc at
27 x 27 um, was run with the rule of that time. It took the crossings one
after another, held the mismatch rows at each with their 30 samples, because
``--corner`` replaces the corners of every row, and stopped at the first
testbench that missed a row. The follower's margin at ff_lv_hot was 56.2 deg,
and the target stopped there on a missed mismatch sample, so ss_rc_low and
ff_rc_high were not run on that extraction. With the clamp beside the output,
ss_rc_low gave 54.8 deg, which Cc at 28 x 28 um raised to 59.2 deg
(doc/failures.rst). The mismatch samples were then left out of the target.
