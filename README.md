# abewake

abewake is a duty-cycled class-AB buffer for SKY130 that drives the ADC of a wearable biopotential chip. It is used as a unity-gain follower into the ADC's 5 pF sampling capacitor. The amplifier is switched off between conversions and, after power-down is released, settles that load to within 1 mV in well under the specification's 2 us, so the channel can sleep for most of each sample period.

The amplifier is a two-stage Miller design with a push-pull common-source output of the ICL7610 kind (Integrated circuits, chapter IS: output stages and the analysis of a bipolar operational amplifier, section IS.3.3.2). The first stage is an nfet_01v8_lvt pair with a level-shifted PMOS mirror load. The second stage drives the PMOS output device M3 through a matched follower and the NMOS output device M2 through an inverter and two mirrors, so both devices source or sink many times their quiescent current. A replica loop sets the quiescent current by device ratios. In power-down the clamp turns both output devices off at their own gates and leaves the compensation node floating on the Miller capacitor, which keeps the charge of the last active phase. On release the second stage therefore starts from its own operating point instead of recharging the compensation network.

Every block is built from transistors, resistors and capacitors of the sky130A PDK. The leaf blocks are xschem schematics, the top level is hand-written SPICE, and every testbench is a plain ngspice deck.

## Block diagram

```
 IBIAS  PD
   |     |
 +-v-----v-+ NB, PB, VC, PDB
 |  bias   |------------------------------------+
 +---------+                                    |
 INP --+-----------+ DRV     +--------------+   |
       |  input    |--+----->|  output      |---+----> OUT
 INN --+ pair,load,|  |  MIR | F2, M3, M6,  |   |
       |  F1       |--|----->| mirrors, M2, |   |
       +-----^-----+  |      | replica loop |   |
             | PG     |      +------^-------+   |
       +-----+--------|-------------+ PGO, INV, |
       |  clamp       |               GN, LOOP  |
       +--------------|-------------------------+
                  +---v----+
                  | miller | Rz from DRV to COMP, Cc from COMP to OUT
                  +--------+
```

## Results

Every figure below comes from the schematic with estimated wire loads (no layout exists yet), from the run `make test`, which calls `signoff run signoff/abewake.toml` over the five corners. The offset is the 30-sample fixed-seed mismatch run at tt. The worst value over the corners is given, with the corner where it occurs.

| row | limit | worst | where | status |
|---|---|---|---|---|
| wake_settle, release to the last 1 mV excursion | at most 2 us | 0.365 us | ss_cold | met |
| wake_settle_fast (stretch) | at most 1 us | 0.365 us | ss_cold | met |
| function_typical, follower error after wake-up, VIN 0.8, 1.0, 1.1 V | at most 10 mV | 0.151 mV | tt, VIN 0.8 V | met |
| function, the same at every corner | at most 10 mV | 0.165 mV | ff_hot, VIN 0.8 V | met |
| startup, first release after power-on | at most 2 us | 0.395 us | ss_hot | met |
| phase_margin, follower into 5 pF | at least 55 deg | 65.9 deg | ff_cold | met |
| unity_gain_bandwidth | at least 3 MHz | 10.1 MHz | ss_hot | met |
| slew_rise | at least 5 V/us | 7.68 V/us | ss_hot | met |
| slew_fall | at least 5 V/us | 6.80 V/us | ss_hot | met |
| gain_error | under 2 % | 1.11 % | ss_hot | met |
| offset, abs(mean) + 3 sigma | at most 10 mV | 5.92 mV | tt, 30 samples | met |
| active_power | at most 200 uW | 168.1 uW | tt | met |
| powerdown_current (stretch), VDD and IBIAS | at most 100 nA | 0.232 nA | ff_hot | met |
| model_wake, model against transistors | within 15 % | no figure | | open, the model is not built |

The project adds rows of its own to the same configuration:

| row | limit | worst | where | status |
|---|---|---|---|---|
| powerdown_bias_current, current at IBIAS late in power-down, either way | at most 10 nA | 0.088 nA | ss_cold | met |
| replica_phase_margin, replica loop broken at the gate of M7 | at least 55 deg | 73.8 deg | ff_cold | met |
| f1_loop_peaking, impedance at MIR above its 1 MHz value | at most 1 dB | 0.14 dB | ff_cold | met |

Figures at 1.8 V and 27 C from the same run: settled supply current 93.4 uA (VDD and IBIAS), wake-up 0.341 us, unity-gain bandwidth 12.9 MHz and phase margin 71.7 deg.

After a 5 ms power-down at ff_hot (`make long-sleep`, outside CI) the wake-up takes 0.322 us, against 0.311 us after the 5 us power-down of the wake testbench at the same corner, so the long power-down costs 11 ns. The follower error is then 0.159 mV.

Note that the active power at ff_hot comes to 199.4 uW at VIN 1.0 V and 200.1 uW at VIN 1.1 V in the same run. The specification's power row holds at typical only, where it is 168.1 uW.

## Ports

| port | type | direction | range | function |
|---|---|---|---|---|
| VDD | power | supply | 1.62 to 1.98 V | supply, 0 to 85 C |
| VSS | power | supply | 0 V | ground |
| INP | signal | input | 0.8 to 1.1 V | non-inverting input |
| INN | signal | input | 0.8 to 1.1 V | inverting input, tied to OUT as a follower |
| OUT | signal | output | 0.25 V to VDD - 0.25 V | drives 5 pF, or 10 kohm to mid-supply; high impedance in power-down |
| IBIAS | signal | input | 5 uA | bias current into the pin, from a source with 1 Mohm and 1 pF; must be switched off with PD |
| PD | digital | input | 1.8 V CMOS | high for power-down |

The bias reference that feeds IBIAS must be switched off together with PD, as the chip's reference generator is. A reference left on in power-down would draw its whole current through the bias diode, about 4.5 uA, which is 45 times the power-down limit. The testbenches gate the bench current with PD and add the current drawn into IBIAS to the VDD current, in both the active power and the power-down current.

## Building and testing

You need the tools of the machine this project is built on: xschem, ngspice 45, the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command of the project. signoff runs the testbenches at each corner and holds their figures to the locked limits in signoff/abewake.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics with xschem, assembles the cell netlist under build/, and runs the wake-up at tt with VIN of 0.8, 1.0 and 1.1 V |
| `make test` | checks the schematics against their scripts, builds the netlists, runs `signoff run signoff/abewake.toml` whole and prints signoff/pending |
| `make blocks` | the bias, input and output block testbenches at tt |
| `make devices` | the device figures of doc/devices.rst at every corner |
| `make long-sleep` | the wake-up after a 5 ms power-down at ff_hot, at VIN of 0.8, 1.0 and 1.1 V, about 20 minutes on four cores |
| `make schematics` | types the leaf schematics out again from xschem/typeout_*.py |

CI runs .ci/run, which installs the packages it uses and calls `make test`.

## Testbenches

Every deck feeds its inputs through a source impedance with real edges (INP through 1 kohm, PD through 1 kohm with 2 ns edges, the bias current as 5 uA with 1 Mohm and 1 pF), loads OUT with 5 pF and reads the supply from {vdd}.

| testbench | set-up | figures |
|---|---|---|
| benches/wake.sp | follower at VIN, active for 5 us, power-down from 5 us, load discharged by a bench switch from 6 to 7 us, release after tsleep (5 us), run for 10 us after release | settle_us, track_error_mv, power_uw, idd_active_ua, pd_current_na, pd_bias_na |
| benches/startup.sp | VDD ramps from 0 in 10 us with PD high, release at 15 us | settle_us |
| benches/loop.sp | follower loop broken at OUT by Middlebrook's method | pm_deg, ugbw_mhz, a0_db |
| benches/replica.sp | replica loop broken at the gate of M7 by the same method, in build/replica_open.spice | replica_pm_deg, replica_ugbw_mhz |
| benches/slew.sp | inverting unity gain, 10 kohm and 10 kohm about VDD/2, output 0.5 to 1.3 V and back | rise_v_per_us, fall_v_per_us |
| benches/gain.sp | inverting unity gain into 10 kohm to VDD/2, DC sweep | error_pct |
| benches/offset.sp | follower at 0.9 V, 30 mismatch samples at tt | vos_mv |
| benches/devices.sp | single devices and passives at the sizes used | doc/devices.rst |
| benches/blocks/bias.sp | bias block alone, with power-down and release | reference and unit currents, NB restart time |
| benches/blocks/input.sp | input stage at balance, loaded by the second-stage gates | tail current, gain, mirror pole and F1 loop peaking |
| benches/blocks/output.sp | output stage open loop | quiescent, source and sink currents |

## Differences from the architecture

Four points of the first cut differ from the architecture that the design review (doc/design_review.rst) read.

- M3 is a short pfet (10/0.5) and not a scaled copy of the 12/2 load, because the copy was too large and too slow (doc/failures.rst). Its quiescent current, about 31 uA at balance, follows from the device figures instead of a ratio.
- abewake_miller has a VSS port, which ties the body of the nulling resistor.
- The replica loop's phase margin has its own testbench, because breaking that loop needs the derived netlist build/replica_open.spice.
- The IBIAS diode does not conduct in power-down, because the bias reference is gated with PD. The NB line restarts in about 0.21 us at tt (bias testbench), inside the wake-up figures above.

## Open items

signoff/pending lists every row and part not met or not built, with its reason. Today it holds the real-number model and its row model_wake, the layout and the three planted faults. The crossings of the corners (ss at 1.98 V, ff at 1.62 V, passives against transistors) have not been run yet.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and the scripts that typed them out |
| netlist/ | hand-written top level with the estimated wire loads (Cw) |
| benches/ | ngspice testbenches, block testbenches under benches/blocks/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and device figures |
