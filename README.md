# abewake

abewake is a duty-cycled class-AB buffer for SKY130 that drives the ADC of a wearable biopotential chip. It is used as a unity-gain follower into the ADC's 5 pF sampling capacitor. The amplifier is switched off between conversions and, after power-down is released, settles that load to within 1 mV in well under the specification's 2 us, so the channel can sleep for most of each sample period.

The amplifier is a two-stage Miller design with a push-pull common-source output of the ICL7610 kind (Integrated circuits, chapter IS: output stages and the analysis of a bipolar operational amplifier, section IS.3.3.2). The first stage is an nfet_01v8_lvt pair with a level-shifted PMOS mirror load. The second stage drives the PMOS output device M3 through a matched follower and the NMOS output device M2 through an inverter and two mirrors, so both devices source or sink many times their quiescent current. A replica loop sets the quiescent current by device ratios. In power-down the clamp turns both output devices off at their own gates and leaves the compensation node floating on the Miller capacitor, which keeps the charge of the last active phase. On release the second stage therefore starts from its own operating point instead of recharging the compensation network, and the bias block and the clamp bring the amplifier back in a fixed order (Wake-up, below).

Every block is built from transistors, resistors and capacitors of the sky130A PDK. The leaf blocks are xschem schematics, the top level is hand-written SPICE, and every testbench is a plain ngspice deck. The whole amplifier and its capacitors are drawn in Magic Tcl, checked (DRC, LVS) and extracted, and every row of the specification is judged on the extracted cell. A real-number SystemVerilog model (model/abewake.sv, doc/model.rst) carries the wake-up, slewing and settling of each corner into chip simulations in Icarus Verilog.

The datasheet, doc/datasheet.md, is the user guide: pins, operating conditions, characteristics over the corners, typical curves, the model and the integration notes.

## Sign-off

`signoff` is the sign-off command that this project needs. It runs the testbenches at each corner, holds their figures to the locked limits, checks and extracts the layout and plants the faults. Only a last line of SIGNOFF PASS is signed off. At this revision five rows of the project are missed and stand in signoff/pending with their reasons (nb_restart, held_wake_excursion, step_settle, model_waveform and ready_trip_mismatch), so signoff/abewake.toml can end at best with SIGNOFF OPEN. Every row of the specification is met in the runs of the Results section.

## Block diagram

```
 IBIAS  PD
   |     |
 +-v-----v-+ NB, PB, VC, PDB
 |  bias   |------------------------------------+
 +----+----+                                    |
      | RDY                                     |
 INP --+-----------+ DRV     +--------------+   |
       |  input    |--+----->|  output      |---+----> OUT
 INN --+ pair,load,|  |  MIR | F2, M3, M6,  |   |
       |  F1, MTS  |--|----->| mirrors, M2, |   |
       +--^--^-----+  |      | replica loop |   |
      REL |  | PG     |      +------^-------+   |
       +--+--+--------|-------------+ PGO, INV, |
       |  clamp       |               GN, LOOP  |
       +--------------|-------------------------+
                  +---v----+
                  | miller | Rz from DRV to COMP, Cc from COMP to OUT
                  +--------+
```

## Wake-up

When PD is released, the bias block, the clamp and a switch in the input stage's tail bring the amplifier back in a fixed order. Each step is started by what the one before it has done, and none waits on a delay of fixed length.

1. The follower MPF precharges NB and the IBIAS pin from VDD until the detector MDET1, of MD's type, pulls its node CHG below the load MLD1. IBIAS brings the rest. RDY rises when MDET2, half as wide, pulls RDYB below an equal load MLD2. Both loads are long pfets with their gates at VSS, so both thresholds climb with the supply and at low temperature. With nominal devices RDY needs 51.5 % of the nominal reference's diode current at tt and 82.3 % at ff_cold (bias and bias_trip testbenches, schematic). At the five corners a reference that returns 1 us late holds the release back (late_bias rows), but not in every mismatch sample. At ff_hot the precharge alone trips RDY in one of 20 fixed-seed samples, where OUT rises by 1.12 V with no reference (`signoff sim -j 4 signoff/abewake.toml wake --corner ff_hot --samples 20 --at tref=2e-5`, extraction), and at ff_cold sample 40 of 60 needs 100.1 % of the nominal current (signoff/pending). The reference must therefore be back when PD is released. The replica loop starts with PD.
2. RDY releases INV and GN. The sinking half comes up to its quiescent point while DRV keeps the level that it held on Cc.
3. REL rises once the detector MGD sees GN active, or at once if MSD sees DRV a threshold below MIR (the first stage asks for source current, as after an emptied load). MSD pulls a node of its own, DM, against the weak load MSL, and acts on the latch node K only through an inverter and the gate of MSN, so no current flows between DRV and K. REL releases PGO, closes the tail switch MTS and pulls PG down until MF1R sees F1 take it over. Until then the first stage is off, so DRV cannot wind while the output stage is held.
4. REL and the end of the pull-down are latched until the next power-down. Two weak sinks mirrored from NB (MKW and MQW, about 60 nA) give both latches one operating point, and release the clamp within about 0.5 us where neither detector fires. That happens at the first release after power-on, when DRV and MIR start from VSS (startup row), after a power-down of milliseconds or longer, over which DRV and MIR drift until MIR lies above DRV by less than MSD's threshold (held_sleep_settle row), and after PD was asserted again during a wake-up (rewake_settle row).

| figure | tt | worst | run |
|---|---|---|---|
| release to RDY, bias testbench | 40.8 ns | 69.5 ns, ss_cold | `signoff sim -j 8 signoff/abewake.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, schematic |
| release to NB within 1 % | 56.7 ns | 92.7 ns, ss_hot | the same |
| wake-up, load emptied in a 5 us power-down | 0.165 us | 0.212 us, ss_cold | `signoff sim -j 8 signoff/abewake.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, extraction |
| overshoot past the final value | 203 mV | 229 mV, ff_hot | the same |
| reference back 1 us late: its return to settled | 0.197 us | 0.220 us, ff_cold | the same |
| the same: OUT before the reference returns | 1.53 mV | 1.77 mV, ff_hot | the same |
| load held through 5 us: largest move of OUT | 85.7 mV | 85.7 mV, tt | `signoff sim -j 8 signoff/abewake.toml held_wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, extraction |
| load held through 2 ms to 2 s: release to settled | 0.655 us | 0.804 us, ss_cold, 1 s | the same |
| PD asserted again 45 to 75 ns into a wake-up: second release to settled | 0.597 us | 0.662 us, ss_hot, 75 ns | `signoff sim -j 8 signoff/abewake.toml rewake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, extraction |

The overshoot with the load emptied is the first stage's wind-up during the rise, which the design budgets rather than removes. With the load held through 5 us, OUT moves by 73 to 86 mV against the project's 20 mV row: the first stage's start at REL moves DRV by about 0.2 V either way for some 10 ns, M2 sinks for a few ns before PGO returns, and OUT itself drifts by 9 to 12 mV during the power-down. After longer power-downs the held levels have drifted, so the release often waits for the weak sinks, and OUT returns from its drooped level much as after an emptied load. The wake-up plot (doc/abewake_wake.png) shows the load emptied.

![wake-up](doc/abewake_wake.png)

## Schematics

Each leaf is a hand-drawn xschem sheet, laid out for review with the inputs on the left, the outputs on the right, VDD at the top and VSS at the bottom. Matched devices stand side by side, and a short note beside each device or matched group gives the reason for its size. Every internal net is a wire. Labels are used only for the rails, for port nets that reach distant gates (PD and PDB at the power-down switches of the bias sheet, NB in its lower half and at the F2 sinks), and RDY, REL, MIR and GN at distant gates of the clamp sheet, and to name wired internal nets that the testbenches and the netlist comparison address by name (SA, SB, TAIL, TAILN, X, SRC, CHG, PFD, L1, L2, RDYB, and the clamp's K, RELB, Q, Q2 and their neighbours). The transistors use the kit's three-terminal symbols, whose body attribute (VDD or VSS) is printed beside the device.

| leaf | picture |
|---|---|
| abewake_bias | [doc/schematic_abewake_bias.png](doc/schematic_abewake_bias.png) |
| abewake_input | [doc/schematic_abewake_input.png](doc/schematic_abewake_input.png) |
| abewake_output | [doc/schematic_abewake_output.png](doc/schematic_abewake_output.png) |
| abewake_miller | [doc/schematic_abewake_miller.png](doc/schematic_abewake_miller.png) |
| abewake_clamp | [doc/schematic_abewake_clamp.png](doc/schematic_abewake_clamp.png) |

The pictures are generated from the sheets by `make schematic-plots`.

## Layout

![abewake layout](doc/abewake_layout.png)

The picture is generated from the GDS by layout/plot_layout.py (`make layout-plot`). Each leaf is drawn by its own script under layout/ with the kit's device generators, and layout/abewake.tcl places the five cells in one row and wires them by explicit coordinates. Every leaf has its pins on met3 along its top edge. A channel above the row carries one met3 track per net, and met4 drops join each pin to its track. The clamp's top edge is level with the output cell's, where four short local tracks join PGO, INV, GN and LOOP, because INV and GN carry the poles of the sinking path. The clamp reaches right beyond the output cell and down beside it, and the bias cell grows upward over its NB row for the precharge and the ready detector.

| figure | value | run |
|---|---|---|
| size | 322.1 x 68.1 um (21,935 um2) | `signoff run signoff/abewake_drawn.toml --only drc,lvs,pex`, figure abewake.area_um2 |
| wiring capacitance | 1041.9 fF | the same, figure abewake.wiring_fF |
| DRC, LVS, extraction | clean, match, capacitance only | the same |

The matching groups are drawn as follows.

| group | arrangement |
|---|---|
| input pair | two rows, ABBA over BAAB, one shorted dummy at each row end, source wiring symmetric to SA and SB |
| degeneration | RDA and RDB side by side, same orientation, below the pair |
| load | one well, ABBA, shorted dummies at the ends |
| NB mirror | one row along the bottom of the input, bias and output cells, with MD in the middle of the bias cell |
| inverter pair | one row: M6RA, M6, M6RB |
| current mirrors | M5 beside M4, M1 between the two six-finger halves of M2 |
| capacitors | CC, CMIR, CMIR2 and CLOOP beside the devices, top plate on COMP, MIR and LOOP |

## Results

Every figure below comes from the runs of this revision on the extracted layout, one `signoff sim -j 8 signoff/abewake.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` for each testbench, `signoff sim -j 8 signoff/abewake.toml BENCH --corner tt` with its 30 fixed-seed mismatch samples for the mismatch rows at tt, and `signoff sim -j 8 signoff/abewake.toml BENCH` for the rows whose samples run at other corners (bias_trip and logic_wake). The source column says whether a figure comes from the extraction or the schematic. The worst value over the corners is given, with the corner where it occurs.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| wake_settle, release to the last 1 mV excursion | at most 2 us | 0.212 us | ss_cold | extraction | met |
| wake_settle_fast (stretch) | at most 1 us | 0.212 us | ss_cold | extraction | met |
| function_typical, follower error after wake-up, VIN 0.8, 1.0, 1.1 V | at most 10 mV | 0.153 mV | tt, VIN 0.8 V | extraction | met |
| function, the same at every corner | at most 10 mV | 0.175 mV | ss_cold, VIN 1.0 V | extraction | met |
| startup, first release after power-on | at most 2 us | 0.857 us | ss_cold | extraction | met |
| phase_margin, follower into 5 pF | at least 55 deg | 62.6 deg | ff_cold | extraction | met |
| unity_gain_bandwidth | at least 3 MHz | 6.80 MHz | ss_hot | extraction | met |
| slew_rise | at least 5 V/us | 6.25 V/us | ss_hot | extraction | met |
| slew_fall | at least 5 V/us | 6.67 V/us | ss_hot | extraction | met |
| gain_error | under 2 % | 1.11 % | ss_hot | extraction | met |
| offset, abs(mean) + 3 sigma | at most 10 mV | 6.29 mV | tt, 30 samples | extraction | met |
| active_power | at most 200 uW | 168.3 uW | tt | extraction | met |
| powerdown_current (stretch), VDD and IBIAS | at most 100 nA | 0.475 nA | ff_hot | extraction | met |
| model_wake, model against transistors | within 15 % | 14.3 % | ff_hot | model and extraction | met |
| wake_settle in abewake_drawn, the same testbench on the same extraction | at most 2 us | 0.212 us | ss_cold | extraction | met |

The specification states the offset on the schematic. Once the layout key is set, signoff simulates the extraction for every row, so the row above is the extracted figure over the row's 30 samples. Over 300 fixed-seed samples at tt the extraction gives 5.92 mV (mean 0.23 mV, sigma 1.90 mV, `signoff sim -j 4 signoff/abewake.toml offset --corner tt --samples 300`) and the schematic 6.35 mV (mean 0.06 mV, sigma 2.10 mV, the same with `--schematic`). The schematic reads 0.43 mV higher, most of it in sigma, and the cause has not been traced. Note that the extracted netlist numbers its devices anew and splits multi-finger devices into fingers, so a seed does not draw the same mismatch for a device in both netlists, and the figures of the two netlists are compared as distributions only.

The project adds rows of its own to the same configuration.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| powerdown_bias_current, current at IBIAS late in power-down, either way | at most 10 nA | 0.255 nA | ss_cold | extraction | met |
| nb_restart, release to NB within 1 % (bias testbench) | at most 60 ns | 92.7 ns | ss_hot | schematic | missed, pending |
| wake_settle_tight | at most 0.25 us | 0.212 us | ss_cold | extraction | met |
| late_bias_settle, reference back 1 us after release: its return to the last 1 mV excursion | at most 0.25 us | 0.220 us | ff_cold | extraction | met |
| late_bias_early, the same: largest OUT before the reference returns | at most 50 mV | 1.77 mV | ff_hot | extraction | met |
| held_wake_excursion, load held through 5 us of power-down | at most 20 mV | 85.7 mV | tt | extraction | missed, pending |
| held_sleep_settle, load held through 2 ms to 2 s of power-down: release to the last 1 mV excursion | at most 2 us | 0.804 us | ss_cold, 1 s | extraction | met |
| rewake_settle, PD asserted again 45, 60 or 75 ns into a wake-up for 1 us: second release to the last 1 mV excursion | at most 2 us | 0.662 us | ss_hot, 75 ns | extraction | met |
| ready_trip_mismatch, diode current at which RDY rises with the reference ramped slowly, in % of its nominal value (bias_trip testbench) | at most 75 % | 100.1 % | ff_cold, sample 40 of 60 | schematic | missed, pending |
| replica_phase_margin, replica loop broken at the gate of M7 | at least 55 deg | 76.4 deg | ff_cold | schematic | met |
| f1_phase_margin, F1 loop broken at the gate of F1 | at least 55 deg | 67.7 deg | ff_cold | schematic | met |
| f1_loop_peaking, impedance at MIR above its 1 MHz value | at most 1 dB | 0 dB | every corner | schematic | met |
| replica_step_overshoot, 100 nA step into LOOP | at most 45 % | 28.7 % | ff_cold | extraction | met |
| f1_step_overshoot, 100 nA step into MIR | at most 100 % | 31.4 % | ff_cold | extraction | met |
| step_settle, 10 mV step to within 0.1 mV | at most 60 ns | 66.3 ns | ff_hot | extraction | missed, pending |
| loop_op_error, OUT - INP at the loop testbench's operating point | within 10 mV | 0.175 mV | ss_cold | extraction | met |
| replica_op_error, the same in the replica testbench | within 10 mV | 0.159 mV | ff_hot | schematic | met |
| f1_op_error, the same in the F1 loop testbench | within 10 mV | 0.159 mV | ff_hot | schematic | met |
| replica_op_drain, VDD - V(X) at the M6r drain | 150 to 700 mV | 286 mV | ss_cold | schematic | met |
| replica_op_gate, the M7 gate | 0.4 to 1.2 V | 0.629 V | ff_hot | schematic | met |
| model_waveform, model against transistors at 0.7, 0.85 and 1.0 times the wake-up | at most 10 mV | 186.8 mV | tt | model and extraction | missed, pending |
| active_power_mismatch | at most 200 uW | 179.1 uW | tt, 30 samples | extraction | met |
| wake_settle_mismatch | at most 2 us | 0.176 us | tt, 30 samples | extraction | met |
| phase_margin_mismatch | at least 55 deg | 63.8 deg | tt, 30 samples | extraction | met |
| replica_phase_margin_mismatch | at least 55 deg | 76.3 deg | tt, 30 samples | schematic | met |
| logic_wake_settle_mismatch, PD from two logic inverters, load emptied in power-down | at most 2 us | 0.165 us | ff_cold, 240 samples | extraction | met |
| logic_wake_function_mismatch, the same: follower error at the end | at most 10 mV | 6.15 mV | ff_cold, 240 samples | extraction | met |

`signoff sim` prints the two logic_wake rows as met on the schematic, because the logic cells that drive PD have no layout. The amplifier in those runs is the extraction (the cells.spice of each run folder), and `signoff run` notes the logic cells as simulated from their SPICE netlist.

The replica and F1 loops are opened in netlists derived from the schematic, which an extraction does not allow, so the drawn amplifier is held by the two step rows instead. Their bounds of 45 % and 100 % lie just under the overshoots that the schematic showed at ff_cold with CLOOP shrunk until the replica loop had 55 deg and CMIR shrunk until the peaking at MIR reached 1 dB (doc/stability.rst).

Figures at 1.8 V and 27 C from the same runs, on the extraction: settled supply current 93.5 uA (VDD and IBIAS), wake-up 0.165 us with an overshoot of 203 mV past the final value, unity-gain bandwidth 8.67 MHz and phase margin 67.2 deg. With the load held through 5 us, OUT settles 0.184 us after release.

After a 5 ms power-down at ff_hot with the load discharged in power-down (`make long-sleep`, outside CI, on the extraction, about 30 s) the wake-up takes 0.146 us at VIN 1.0 V, against 0.121 us after the 5 us power-down of the wake testbench at the same corner, and the overshoot grows from 229 to 294 mV as the held level drifts over the sleep. The follower error is then 0.140 mV, and the target ends with status 0: its configuration, benches/long_sleep.toml, holds the wake-up and function rows only, because `signoff sim --corner` would also hold the typical-only power row at ff_hot. A load that keeps its charge through such a power-down is held by the held_sleep_settle row (Wake-up).

The corner crossings (slow devices at 1.98 V and 0 C, fast devices at 1.62 V and 85 C, and the passives set against the transistors) were run on the extraction at this revision with `make crossings` (doc/crossings.rst). Every row that their testbenches print is met there except nb_restart, step_settle and held_wake_excursion, which also miss at the five corners, and late_bias_settle, which reads 0.251 us at ss_hv_cold and at ff_rc_high against 0.25 us. The thinnest figure that is met is the follower's margin with slow devices and low passives, 55.7 deg.

Note that the active power at ff_hot comes to 198.6, 200.7 and 201.3 uW at VIN 0.8, 1.0 and 1.1 V in the same runs. The specification's power row holds at typical only, where it is 168.3 uW.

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

You need the tools of the machine this project is built on: xschem, ngspice 45, Magic with the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command of the project. signoff runs the testbenches at each corner and holds their figures to the locked limits in signoff/abewake.limits.toml and signoff/abewake_drawn.limits.toml. It also checks the layout (DRC, LVS) and extracts it, and the rows then simulate the extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics with xschem, assembles the cell netlist under build/, draws the layout, and runs the wake-up at tt with VIN of 0.8, 1.0 and 1.1 V |
| `make test` | runs the model's tests, builds the netlists and the layout, runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending |
| `make layout` | draws every leaf and the top cell again from an empty build/layout, in about 5 s |
| `make layout-plot` | writes doc/abewake_layout.png from the GDS |
| `make crossings` | the bias, ready trip, input, output, replica, F1 loop, loop, steps, step, slew, gain, startup, wake, held wake-up, rewake and logic wake-up testbenches at the four corner crossings, on the extraction (`SIMFLAGS=--schematic` for the schematic), about 18 minutes |
| `make blocks` | the bias, input and output block testbenches at tt |
| `make devices` | the device figures of doc/devices.rst at every corner |
| `make long-sleep` | the wake-up after a 5 ms power-down at ff_hot with the load discharged in power-down, at VIN of 0.8, 1.0 and 1.1 V, on the extraction, with benches/long_sleep.toml, about 30 s |
| `make schematic-plots` | plots each leaf schematic to doc/schematic_LEAF.png with xschem and ImageMagick, which it installs with apt-get if `convert` is missing |
| `make model-test` | the real-number model's tests (closed-form cases, parameter file errors, the model bench's log parser), run first by `make test` |
| `make model-record` | a 10 s ECG record through the model, 500 wake-ups a second, at every corner and nine release-to-sample delays, about 11 minutes on two cores, and plots doc/abewake_record.png (doc/model.rst) |
| `make plots` | runs the plot testbenches of benches/plots/ through benches/plots.toml, the offset samples and the model bench, and writes the datasheet's plots to doc/ with Debian's matplotlib, which it installs with apt-get if missing, about 4 minutes |
| `make classa` | runs the class-A comparison circuit of benches/classa/ and abewake through the slew, wake-up and loop testbenches at tt and ss_cold and prints them side by side |

CI runs .ci/run, which installs the packages it uses and calls `make test`. The run also plants the faults of tests/faults/ in copies of the project. Two are circuit slips, made in the schematic and the layout alike so that LVS still matches: the Miller capacitor's bottom plate on VSS, which the phase_margin row must catch, and the drains of two tail units left off TAILN, which moves the model's slew rates and fu and which the slew_fall row must catch. The third is a layout slip (one input device's drain on MIR), which LVS must catch.

## Testbenches

Every deck feeds its inputs through a source impedance with real edges (INP through 1 kohm, PD through 1 kohm with 2 ns edges or, in benches/logic_wake.sp, from two logic inverters, the bias current as 5 uA with 1 Mohm and 1 pF), loads OUT with 5 pF and reads the supply from {vdd}.

| testbench | set-up | figures |
|---|---|---|
| benches/wake.sp | follower at VIN, active for 5 us, power-down from 5 us, load discharged by a bench switch from 6 to 7 us, release after tsleep (5 us), the reference back tref after release (0 unless a row sets it), run for 10 us after release, with steps under 0.6 ns from 0.6 us before release | settle_us, overshoot_mv, ref_settle_us, early_mv, track_error_mv, power_uw, idd_active_ua, pd_current_na, pd_bias_na |
| benches/held_wake.sp | the same with the load kept at its value through the power-down, tsleep 5 us or, for held_sleep_settle, 2 ms to 2 s, with steps under 0.6 ns from 50 ns before release | excursion_mv, settle_us |
| benches/rewake.sp | as wake.sp, with PD asserted again tagain after release for 1 us and then released | settle_us from the second release |
| benches/logic_wake.sp | as wake.sp, shortened to 2 us active, 3 us of power-down and 3 us after release, with PD from two sky130_fd_sc_hd__inv_2 on a supply of their own | settle_us, track_error_mv |
| benches/startup.sp | VDD ramps from 0 in 10 us with PD high, release at 15 us | settle_us |
| benches/loop.sp | follower loop broken at OUT by Middlebrook's method | op_error_mv, pm_deg, ugbw_mhz, a0_db |
| benches/replica.sp | replica loop broken at the gate of M7 by the same method, in build/replica_open.spice | op_error_mv, replica_loop_v, replica_drain_mv, replica_pm_deg, replica_ugbw_mhz |
| benches/steps.sp | follower at 1.0 V, 100 nA current steps into LOOP at 3 us and into MIR at 6 us | loop_overshoot_pct, mir_overshoot_pct |
| benches/step.sp | follower at 1.0 V, 10 mV step at INP with a 1 ns edge | settle_ns, overshoot_pct |
| benches/f1loop.sp | F1 diode loop broken at the gate of F1 by the same method, in build/f1_open.spice | op_error_mv, f1_mir_v, f1_pm_deg, f1_ugbw_mhz, f1_a0_db |
| benches/slew.sp | inverting unity gain, 10 kohm and 10 kohm about VDD/2, output 0.5 to 1.3 V and back | rise_v_per_us, fall_v_per_us |
| benches/gain.sp | inverting unity gain into 10 kohm to VDD/2, DC sweep | error_pct |
| benches/offset.sp | follower at 0.9 V, 30 mismatch samples at tt | vos_mv |
| benches/devices.sp | single devices and passives at the sizes used | doc/devices.rst |
| benches/blocks/bias.sp | bias block alone, with power-down and release, NB loaded by the mirror units and the wiring | reference and unit currents, NB restart time, release to RDY |
| benches/blocks/bias_trip.sp | the same, with the reference ramped from zero at 0.5 uA/us after release | trip_pct, the diode current at which RDY rises, in % of its value before power-down |
| benches/blocks/input.sp | input stage at balance, loaded by the second-stage gates | tail current, gain, mirror pole and F1 loop peaking |
| benches/blocks/output.sp | output stage open loop | quiescent, source and sink currents |
| benches/blocks/release.sp | output and clamp blocks released after ready, load held and emptied | rel_held_ns, rel_demand_ns, sink_arm_ns |
| model/bench.py | command bench: block, release, DC and sleep decks, the loop, slew and wake benches, and the model's wake-up in Icarus | model_wake_us, transistor_wake_us, wake_error_pct and the model's parameters |

The block testbenches and the replica testbench include netlists made from the schematics, so they simulate the schematic even where the cell is drawn. benches/crossings.toml adds the four crossing corners to signoff/abewake.toml for `make crossings`.

## Differences from the architecture

These points of the design differ from the architecture that the design review (doc/design_review.rst) read.

- M3 is a short pfet (10/0.5) and not a scaled copy of the 12/2 load, because the copy was too large and too slow (doc/failures.rst). Its quiescent current, about 31 uA at balance, follows from the device figures instead of a ratio.
- abewake_miller has a VSS port, which ties the body of the nulling resistor.
- The replica loop's phase margin has its own testbench, because breaking that loop needs the derived netlist build/replica_open.spice.
- The IBIAS diode does not conduct in power-down, because the bias reference is gated with PD. After power-down, a follower (MPF) precharges NB from VDD until a detector of MD's type (MDET1, 2.5/1) pulls its node below a long pfet load, and RDY rises once a second detector of half that width pulls its node below an equal load. The loads' current grows with the supply, so the architecture's rule that a late IBIAS holds the release back holds with nominal devices at the five corners but not in every mismatch sample (Wake-up, step 1). The NB line restarts in 56.7 ns at tt and 92.7 ns at ss_hot (bias testbench, schematic), which misses the 60 ns of the architecture at the slow corners (signoff/pending).
- The first stage is held off until the output stage is released, by the tail switch MTS (5/0.15, nf 2, about 2 to 3 mV at the tail current) that the clamp's REL closes. The architecture's Wake-up section budgets the first stage's wind-up during the rise but does not hold the first stage off; without the switch the tail ran against loads still held off, or the loop through Cc wound DRV while the output stage was held (doc/failures.rst).
- The clamp takes DRV, MIR, RDY and NB, and drives REL. Two weak sinks mirrored from NB give its latches one operating point, so a release where neither detector fires comes after about 0.5 us from those sinks: the first release after power-on (startup row, 0.857 us at ss_cold) and the release after a power-down of milliseconds or longer (held_sleep_settle row, 0.804 us at ss_cold after 1 s).
- Cc is 28 x 28 um (1.58 pF at tt) instead of 27 x 27 um, to keep 55 deg of margin with the drawn wiring at every crossing (doc/failures.rst).
- MIR carries CMIR2 (26 x 26 um) beside CMIR, 2.2 pF in all. It cancels the phase advance that MIR gives the sinking path, which left a 24 MHz ring on every small step (doc/stability.rst).
- F1 and F2 face each other across the bias cell, about 38 um apart (37.6 um centre to centre), and not side by side as the architecture's Layout section asks, because the NB mirror units of the three cells form one row and the bias cell sits in its middle. The three NB units of the bias cell are spread over its width, with MD in the middle.
- M2 is drawn as two six-finger halves on either side of M1, which LVS merges into the schematic's 24/0.5 device with 12 fingers.

The kit's device models have no gradient term, so the distance between F1 and F2 costs only the capacitance of the DRV and MIR tracks where they pass the bias cell, 32.3 um of met3 each in the routing channel. It was measured at the revision before the restart was drawn, when the cell was 224.3 um wide: a copy of layout/abewake.tcl places the output and clamp cells right beside the input, with the bias cell beyond them, and both layouts were extracted with `signoff extract signoff/abewake_drawn.toml abewake` (DRC was not run on the copy). The step and loop testbenches were then run on both extractions with `signoff sim signoff/abewake.toml step --corner tt,ss_hot --samples 0` and `signoff sim signoff/abewake.toml loop --corner tt,ff_cold --samples 0`.

| figure | corner | drawn | F1 beside F2 |
|---|---|---|---|
| DRV, extracted total capacitance | | 51.3 fF | 46.4 fF |
| MIR, extracted total capacitance | | 150.3 fF | 145.4 fF |
| follower phase margin | tt | 67.58 deg | 67.68 deg |
| follower phase margin | ff_cold | 63.07 deg | 63.18 deg |
| 10 mV step settling | tt | 40.1 ns | 40.3 ns |
| 10 mV step settling | ss_hot | 66.8 ns | 67.0 ns |

Each track carries about 0.15 fF per um, so the spacing adds 4.9 fF to each node. That costs about 0.1 deg of margin, and the step settles 0.2 ns sooner as drawn. The same comparison on the schematic, with CwDRV and CwMIR of netlist/abewake.spice lowered from 48 and 85 fF to 43 and 80 fF, gives 67.99 against 68.07 deg and 40.0 against 40.2 ns at tt. Note that `signoff sim --schematic` simulates build/abewake_lvs.spice, which has no wire loads, so that comparison ran through a copy of signoff/abewake.toml whose cell is a copy of build/abewake.spice.

## Open items

signoff/pending lists every row and part not met or not built, with its reason. At this revision it holds nb_restart, held_wake_excursion, step_settle, model_waveform and ready_trip_mismatch, and, as lines of the project's own, late_bias_settle at the crossings ss_hv_cold and ff_rc_high (0.251 us against 0.25 us) and the second bias range, which is not built.

abewake has no logic, so there is no logic testbench, OpenROAD flow or logic fault.

The model meets model_wake at every corner with the ordered release of the clamp (at most 14.3 %, at ff_hot, and 3.3 % elsewhere, from `signoff sim -j 8 signoff/abewake.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`), and moves with the planted tail fault as the transistors do. The margin at ff_hot is thin, because there the transistors settle onto a tail of about 0.95 mV, just inside the 1 mV band, and the model settles 17 ns later. Its waveform misses the project's 10 mV row (186.8 mV at tt), because its release from an emptied load comes 10 to 20 ns early at tt and the slow corners and it leaves out the dip at the first stage's start with the load held (doc/model.rst).

## Files

| folder | contents |
|---|---|
| xschem/ | hand-drawn leaf schematics, the xschem set-up and the style filter of the schematic plots |
| netlist/ | hand-written top level with the estimated wire loads (Cw), which the layout's extraction replaces |
| layout/ | Magic Tcl scripts of the five leaves and the top cell, their painting procedures, and the plot script |
| benches/ | ngspice testbenches, block testbenches under benches/blocks/, the crossing corners, the plot testbenches and scripts under benches/plots/, and the class-A comparison circuit under benches/classa/ (not part of the IP) |
| model/ | real-number model, its wake-up and record testbenches, and the model bench with its decks |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch whose first lines say that it is a deliberate test bug |
| doc/ | datasheet with its plots and the script of its characteristics table, design review, design failures, device figures, corner crossings, inner-loop stability, the real-number model, the schematic and layout pictures |
| tests/model/, tests/cases/model/ | the model's tests and their inputs |
