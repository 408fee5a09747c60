Device figures
==============

The table of device figures in the architecture (section "Device figures
measured for the plan") was read off single devices at other sizes. The
figures below are measured at the sizes and currents used in abewake, on the
kit's models, by the devices testbench (benches/devices.sp, run with
``make devices``, which calls ``signoff sim signoff/abewake.toml devices`` at
each corner). Each device is diode-connected or biased at its balanced
operating current in the amplifier.

.. list-table::
   :header-rows: 1

   * - device
     - size (W/L um)
     - bias
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - load VSG (pfet_01v8)
     - 12/2
     - 5.2 uA
     - 1.176 V
     - 1.225 V
     - 1.106 V
     - 1.202 V
     - 1.082 V
   * - follower F1, F2 VGS (nfet_01v8_lvt, gate 1.0 V)
     - 8/1, nf 2
     - 8.6 uA
     - 0.604 V
     - 0.638 V
     - 0.601 V
     - 0.595 V
     - 0.558 V
   * - input device VGS (nfet_01v8_lvt, source 0.45 V)
     - 5/2
     - 2.6 uA
     - 0.602 V
     - 0.638 V
     - 0.594 V
     - 0.596 V
     - 0.552 V
   * - NB unit VGS (nfet_01v8)
     - 4/1
     - 4.3 uA
     - 0.661 V
     - 0.692 V
     - 0.649 V
     - 0.658 V
     - 0.615 V
   * - inverter load M5 VSG (pfet_01v8)
     - 10/0.35, nf 2
     - 2 uA
     - 0.906 V
     - 0.983 V
     - 0.807 V
     - 0.942 V
     - 0.765 V
   * - degeneration resistor Rdeg (res_high_po)
     - 1.41/18
     - 1 V
     - 4.42 kohm
     - 4.93 kohm
     - 5.15 kohm
     - 3.76 kohm
     - 3.93 kohm
   * - nulling resistor Rz (res_high_po)
     - 0.35/5
     - 1 V
     - 5.94 kohm
     - 6.47 kohm
     - 6.73 kohm
     - 5.19 kohm
     - 5.40 kohm
   * - Miller capacitor Cc (cap_mim_m3_1)
     - 28/28
     - 1 MHz
     - 1.58 pF
     - 1.78 pF
     - 1.78 pF
     - 1.40 pF
     - 1.40 pF

The load needs 1.23 V of VSG at ss_cold, so the plain diode load of the first
plan would leave MIR near 0.4 V at 1.62 V. With F1 in the diode loop, MIR sits
near VDD - 1.23 V + 0.64 V, about 1.03 V at ss_cold, which keeps the pair in
saturation at 1.1 V input. M5 needs 0.98 V at ss_cold, so INV sits about 0.64 V
above VSS at 1.62 V in the quiescent state.
