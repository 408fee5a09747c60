# abewake datasheet

abewake is a duty-cycled class-AB buffer for SKY130. You place it as a unity-gain follower between the analog front end of a biopotential channel and the 5 pF sampling capacitor of its ADC. Between conversions you assert PD and switch off the bias reference, and the buffer draws well under a nanoampere while its output floats and the charge on the load slowly leaks away. When you release PD, the buffer restarts its bias, slews the load to the input and settles to within 1 mV, so the channel can sleep for almost all of each sample period. After the 5 us power-down of the testbenches, with the load discharged and the input at 0.95 V or above, the wake-up takes about 0.19 us (0.22 us at worst). A discharged load with the input below 0.95 V, and a load that kept part of its charge through a power-down of milliseconds or longer, take up to 0.81 us (When to sample).

The amplifier is a two-stage Miller design with a push-pull common-source output stage. Both output devices source or sink many times their quiescent current, so the load is charged and discharged at similar rates at a quiescent supply current of 94 uA at tt. The leaf schematics are in xschem/, the top level in netlist/abewake.spice, and the layout scripts in layout/.

![abewake layout](abewake_layout.png)

## Pins

| pin | type | direction | range | description |
|---|---|---|---|---|
| VDD | power | supply | 1.62 to 1.98 V | supply |
| VSS | power | supply | 0 V | ground, also the substrate |
| INP | signal | input | 0.8 to 1.1 V | non-inverting input |
| INN | signal | input | 0.8 to 1.1 V | inverting input, tie it to OUT for the follower |
| OUT | signal | output | 0.25 V to VDD - 0.25 V | output, 5 pF load; floats in power-down, where the charge on the load droops at the rate out_leak_na of doc/model.rst gives |
| IBIAS | signal | input | 5 uA into the pin | bias current, switched off together with PD |
| PD | digital | input | VSS or VDD | power-down, asserted high |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 85 | C |
| bias current into IBIAS, active | | 5 | | uA |
| bias source impedance | | 1 Mohm with 1 pF | | |
| input common mode, follower | 0.8 | | 1.1 | V |
| load capacitance | | 5 | 5 | pF |
| PD edge | | 2 | | ns |

The figures below hold at the five corners of the specification.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | 0 C | low |
| ff_hot | fast | 1.98 V | 85 C | low |

## Electrical characteristics

| characteristic | condition | min | typ | max | crossings min | crossings max | unit | source |
|---|---|---|---|---|---|---|---|---|
| wake-up to 1 mV | VIN 1.0 V, 5 pF discharged in a 5 us power-down | 0.152 (ff_hot) | 0.185 | 0.223 (ss_hot) | 0.172 (ff_lv_hot) | 0.207 (ss_rc_low) | us | extraction |
| overshoot past the final value | the same wake-up | 202 (ss_cold) | 205 | 227 (ff_hot) | 179 (ff_rc_high) | 243 (ss_rc_low) | mV | extraction |
| largest move of OUT after release | VIN 1.0 V, 5 pF held through 5 us of power-down | 72 (ss_cold) | 86 | 86 (tt) | 65.9 (ss_rc_low) | 95.7 (ss_hv_cold) | mV | extraction |
| release to ready | bias block alone | 38.8 (ff_cold) | 48.1 | 62.3 (ss_hot) | 42.8 (ff_rc_high) | 57.8 (ss_rc_low) | ns | schematic |
| release to NB within 1 % | bias block alone | 10.3 (tt) | 10.3 | 55.8 (ss_cold) | 27.9 (ff_lv_hot) | 51 (ss_rc_low) | ns | schematic |
| first wake-up after power-on | compensation node unprimed | 0.598 (ff_cold) | 0.697 | 0.868 (ss_cold) | 0.594 (ff_lv_hot) | 0.853 (ss_hv_cold) | us | extraction |
| follower error after wake-up | VIN 1.0 V | 0.14 (ff_hot) | 0.151 | 0.175 (ss_cold) | 0.112 (ss_hv_cold) | 0.197 (ff_lv_hot) | mV | extraction |
| unity-gain frequency | follower loop, 5 pF | 6.8 (ss_hot) | 8.67 | 10.8 (ff_cold) | 7.73 (ss_hv_cold) | 9.41 (ff_lv_hot) | MHz | extraction |
| phase margin | follower loop, 5 pF | 62.6 (ff_cold) | 67.2 | 70.6 (ss_cold) | 55.7 (ss_rc_low) | 77.4 (ff_rc_high) | deg | extraction |
| loop gain at 100 Hz | follower loop, 5 pF | 78.5 (ss_hot) | 80.3 | 80.9 (ff_cold) | 78.2 (ff_lv_hot) | 81.3 (ss_hv_cold) | dB | extraction |
| 10 mV step to 0.1 mV | follower at 1.0 V, 1 ns edge | 39.7 (tt) | 39.7 | 66.3 (ff_hot) | 68.1 (ff_lv_hot) | 83.4 (ff_rc_high) | ns | extraction |
| slew rate, rising | inverting, 0.5 to 1.3 V, 20 to 80 % | 6.25 (ss_hot) | 7.96 | 9.6 (ff_cold) | 7.09 (ss_hv_cold) | 8.77 (ff_lv_hot) | V/us | extraction |
| slew rate, falling | inverting, 1.3 to 0.5 V, 20 to 80 % | 6.67 (ss_hot) | 8.41 | 10.4 (ff_cold) | 7.16 (ff_rc_high) | 9.79 (ff_lv_hot) | V/us | extraction |
| gain error | inverting, 10 kohm load, 0.25 V to VDD - 0.25 V | 0.76 (ff_cold) | 0.873 | 1.11 (ss_hot) | 0.785 (ff_rc_high) | 1.07 (ss_rc_low) | % | extraction |
| supply current, active | VDD and IBIAS, VIN 1.0 V | 87.3 (ss_cold) | 93.5 | 101 (ff_hot) | 91.3 (ss_hv_cold) | 97.4 (ff_lv_hot) | uA | extraction |
| supply power, active | VDD and IBIAS, VIN 1.0 V | 141 (ss_cold) | 168 | 201 (ff_hot) | 150 (ss_rc_low) | 190 (ff_rc_high) | uW | extraction |
| supply current, power-down | VDD and IBIAS, late in power-down | 0.204 (ss_cold) | 0.227 | 0.646 (ff_hot) | 0.233 (ff_rc_high) | 0.599 (ff_lv_hot) | nA | extraction |
| wake-up, model | the wake-up case in Icarus | 0.148 (ff_cold) | 0.176 | 0.214 (ss_hot) | not run | not run | us | model |
| model against transistors | wake-up time | 3.09 (ff_hot) | 5.18 | 9.15 (ff_cold) | not run | not run | % | model |
| input offset, 30 samples at tt | follower at 0.9 V | mean -0.241 | sigma 2.22 | abs(mean) + 3 sigma 6.91 | not run | not run | mV | extraction |

The table is printed by doc/characteristics.py from the run folders of this revision: `signoff sim -j 8 signoff/abewake.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` for each testbench (`python3 doc/characteristics.py "build/signoff/fin_{bench}/spec" "build/signoff/crossings.sim.{bench}/spec" build/signoff/finmm_offset/spec`, where those runs were given `--out build/signoff/fin_BENCH`), `make crossings` for the four crossings, and `signoff sim -j 8 signoff/abewake.toml offset --corner tt` for the offset, given `--out build/signoff/finmm_offset`. The minimum and maximum are taken over the five corners, and over the four crossings (slow devices at 1.98 V and 0 C, fast devices at 1.62 V and 85 C, slow devices with low passives at 1.62 V and 85 C, and fast devices with high passives at 1.98 V and 0 C), with the corner in parentheses. Typical is tt. The source column says whether the figure comes from the extracted layout, the schematic or the model. The testbenches feed the follower through 1 kohm, drive PD through 1 kohm with 2 ns edges, and take the bias current from 5 uA with 1 Mohm and 1 pF.

Further figures from the runs that the last column names:

| characteristic | condition | value | source | run |
|---|---|---|---|---|
| output noise, 0.5 Hz to 150 Hz | follower, tt | 11.3 uV rms | extraction, estimate from .noise | `make plots` |
| output noise, 0.1 Hz to 100 MHz | follower, tt | 405 uV rms | extraction, estimate from .noise | `make plots` |
| output noise density at 1 Hz | follower, tt | 5.2 uV/sqrt(Hz) | extraction, estimate from .noise | `make plots` |
| supply energy of one wake-up | release to settled within 1 mV, VIN 1.0 V | 33.5 to 40.7 pJ (37.0 pJ at tt) | extraction | `signoff sim -j 8 signoff/abewake.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, transistor_energy_pj |
| wake-up after 5 ms of power-down | VIN 1.0 V, ff_hot, load discharged in power-down | 0.176 us | extraction | `make long-sleep` |
| wake-up with the load held through 2 ms to 2 s of power-down | VIN 1.0 V, longest over the sleeps at each corner | 0.569 (ff_cold) to 0.812 us (ss_cold, after 1 s), 0.664 us at tt | extraction | `signoff sim -j 8 signoff/abewake.toml held_wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, row held_sleep_settle |
| wake-up from a load discharged at a low input | VIN 0.8, 0.85 and 0.9 V, 5 us power-down, five corners and four crossings | 0.599 us at tt and 0.8 V, up to 0.758 us (ss_hv_cold, 0.9 V) | extraction | `signoff sim -j 8 signoff/abewake.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at vin=0.8,0.85,0.9` and `signoff sim -j 8 benches/crossings.toml wake --corner ss_hv_cold,ff_lv_hot,ss_rc_low,ff_rc_high --samples 0 --at vin=0.8,0.85,0.9` |
| wake-up with the load held through 2 ms to 2 s of power-down at a low input | VIN 0.8 V, longest over the sleeps at each corner | 0.529 (ff_cold) to 0.795 us (ss_cold, after 1 s), 0.645 us at tt | extraction | `signoff sim -j 8 signoff/abewake.toml held_wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at vin=0.8`, row held_sleep_settle |
| wake-up after PD asserted again 45 to 75 ns into a wake-up | VIN 1.0 V, load discharged in power-down | up to 0.559 us (ff_hot) | extraction | `signoff sim -j 8 signoff/abewake.toml rewake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` |
| load capacitance for 55 deg of margin | the five corners and the four crossings | up to 5 pF (6 pF at the five corners alone) | extraction | `make plots` |
| power-down current at 85 C | ff_hot | 0.646 nA | extraction | `make plots` |
| area | | 322.1 x 68.1 um (21,935 um2) | layout | `signoff run signoff/abewake_drawn.toml --only drc,lvs,pex` |

The noise figures are estimates from an ngspice .noise analysis of the active follower. ngspice has no periodic noise analysis, so the noise that the ADC samples from the duty-cycled buffer is not simulated. Because the ADC samples the whole band, the 0.1 Hz to 100 MHz figure is the one to compare with its own noise. Most of it lies in the closed-loop peak near 18 MHz.

## Typical curves

![Wake-up at five corners](abewake_wake.png)

The wake-up starts with the bias restart, in which the output stays on the discharged load until the bias block's ready signal (39 to 62 ns after release over the corners). The clamp then releases the output stage and the first stage together, because the first stage asks for source current. M3 drives the output up alone, the first stage winds up the held level during the rise, and the output overshoots by about 0.2 V before the sinking half returns and the loop settles into the 1 mV band, 0.152 to 0.223 us after release.

![Follower loop gain and phase](abewake_loop.png)

![Phase margin against load capacitance](abewake_loadrange.png)

![Slew edges](abewake_slew.png)

![Gain error against output level](abewake_gain.png)

![Output noise](abewake_noise.png)

![Offset over 30 mismatch samples](abewake_offset.png)

![Power-down current against temperature](abewake_pdcurrent.png)

![Model against transistors](abewake_model.png)

The last plot compares the real-number model with the extraction at ss_hot, the corner where they differ most. The model gives the wake-up time, not the waveform (see below).

## Real-number model

model/abewake.sv is a real-number model of the follower for Icarus Verilog 13 (`iverilog -g2012`), for the chip simulations of the channel. Its ports are PD (logic), VIN, VDD, OUT and IDD (real, in V and A). After you release PD it waits for the bias block's ready signal and the clamp's ordered release, starts from the level that the Miller capacitor held through power-down, winds up and slews as the first stage and the output stage allow, with the sinking half cold after a rise from an emptied load, and settles as a two-pole loop with the unity-gain frequency and phase margin of the corner. In power-down it holds OUT on the load, which droops with the measured leak, and IDD gives the active or power-down current plus the load's charging current.

The parameters are measured at each corner by the model bench of signoff/abewake.toml from decks on the extracted cell and written to a file that you name with `+params=FILE`. A missing file, a missing key or a value that does not parse stops the simulation with `$fatal`. To get the file of a corner, run `signoff sim signoff/abewake.toml model --corner ss_cold --samples 0` and take abewake.params from its run folder under build/signoff/abewake.sim.model/. doc/model.rst lists the keys, the decks behind them and the figures of each corner.

The model's wake-up time from an emptied load lies within 9.2 % of the transistors' at every corner (0.148 to 0.214 us against 0.152 to 0.223 us on the extraction), and it overshoots as they do (1.194 V against 1.206 V at tt for VIN of 1.0 V). Its waveform misses the project's 10 mV row. Its release comes 20 to 28 ns early, so a sample near the fall that ends the overshoot can differ by up to 0.21 V. With a held load the transistors' OUT dips by 72 to 86 mV when the first stage starts, which the model leaves out, and after a power-down of milliseconds, or from a load emptied at an input below 0.95 V, the transistors' release can wait for the clamp's weak sinks, which the model also leaves out. Use the model for the timing and energy of the duty cycle and for samples taken once the transistors have settled (0.25 us after the testbenches' 5 us power-down with the input at 0.95 V or above, 0.85 us after a power-down of milliseconds or longer or at a lower input), and the transistor testbenches for the shape of the first microsecond. The planted fault with two tail units open makes both the transistors' and the model's wake-up slower (doc/model.rst).

## Integration notes

### Bias current

The reference that feeds IBIAS must be switched off whenever PD is asserted. The bias diode of abewake is not switched, so a reference that stays on draws its whole current through it, about 4.5 uA, which is 45 times the power-down figure. The testbenches gate their bench current with PD in the same way and count the current drawn into IBIAS as supply current.

After you release PD, the bias block precharges its mirror line and releases the amplifier only once the reference has brought the bias diode's current to a threshold that a resistor sets: 33.3 to 49.5 % of the nominal current over the corners with nominal devices, and at most 58.6 % over 60 fixed-seed samples at each corner (bias_trip testbench, schematic). A reference that comes back after PD is released therefore holds the release back, and with no reference the output stays on its load.

### Input range

Keep the follower's input between 0.8 and 1.1 V, the common-mode range that the specification sets at the worst corner. The follower error after wake-up is checked at VIN of 0.8, 1.0 and 1.1 V at every corner and stays below 0.2 mV. Below 0.95 V the wake-up from a discharged load can take up to 0.76 us (When to sample). Outside this range nothing was simulated.

### Load

The follower keeps at least 55 deg of phase margin up to 5 pF at the five corners and the four crossings, the largest load of the sweep (5, 6, 7, 8, 10 and 12 pF, `make plots`) at which all nine hold it. At 6 pF the margin falls to 51.6 deg with slow devices and low passives (ss_rc_low), and the five corners alone hold 55 deg up to 6 pF (58.5 deg at ff_cold), not at 7 pF (54.9 deg). The 5 pF sampling capacitor of the ADC is the load that every row assumes, so do not add wiring or a second load on OUT. A resistive load of 10 kohm to mid-supply is allowed, as in the gain testbenches.

### When to sample

After the 5 us power-down of the testbenches, with the input at 0.95 V or above, sample no earlier than 0.3 us after you release PD. There the transistor wake-up from a discharged load takes 0.152 to 0.223 us over the five corners at VIN 1.0 V and at most 0.191 us over the 30 mismatch samples at tt, and 0.150 to 0.225 us over the five corners and the four crossings at VIN 0.95, 1.0, 1.05 and 1.1 V (wake testbench, extraction, `signoff sim -j 8 signoff/abewake.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at vin=0.95,1.05,1.1` and `signoff sim -j 8 benches/crossings.toml wake --corner ss_hv_cold,ff_lv_hot,ss_rc_low,ff_rc_high --samples 0 --at vin=0.95,1.0,1.05,1.1`). With the load held through the 5 us power-down the output moves by 72 to 86 mV after release and is back within 1 mV of its final value 0.159 to 0.234 us after release at VIN 1.0 V, and 0.159 to 0.237 us at 0.8 V (held_wake testbench, extraction, five corners). With the load discharged, a 5 ms power-down at ff_hot gives 0.176 us at VIN 1.0 V (`make long-sleep`).

At the low end of the input range a discharged load is not always settled within 0.3 us. When the load was emptied and the input lies below 0.95 V, Cc can leave DRV too little below MIR for either of the clamp's detectors to fire, and the clamp then waits for its weak sinks, as after a long power-down. The output is then back within 1 mV at most 0.749 us after release at VIN 0.8 V (ss_cold, 0.599 us at tt), 0.553 us at 0.85 V (ff_hot) and 0.758 us at 0.9 V (the crossing ss_hv_cold) (the same two commands with `--at vin=0.8,0.85,0.9`). If the input can lie below 0.95 V when you release PD, wait 0.85 us after release before you sample, as after long power-downs.

The wake-up is not within 0.3 us when the load kept its charge through a power-down of milliseconds, nor after a power-down long enough for that charge to leak away. DRV and MIR drift over the sleep, and the clamp then waits for its weak sinks before it releases the output stage. With the load held through power-downs of 2 ms to 2 s, the output is back within 1 mV at most 0.664 us after release at tt, 0.812 us at ss_cold, 0.796 us at ss_hot, 0.569 us at ff_cold and 0.625 us at ff_hot (held_sleep_settle row, held_wake testbench, extraction, VIN 1.0 V), and at most 0.795 us at VIN 0.8 V (ss_cold, after 1 s, the same testbench, Further figures). If your channel sleeps that long between conversions, wait 0.85 us after release before you sample. The same holds after PD was asserted again during a wake-up (up to 0.559 us, rewake testbench).

`make model-record` runs a 10 s synthetic ECG record through the model at each corner: PD is released 500 times a second and OUT is sampled a set delay after each release. The sampled error, OUT - VIN, from one run of `make model-record` is:

| delay after release | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.2 us | 0.136 mV | 0.540 mV | 0.443 mV | 0.165 mV | 0.219 mV |
| 0.3 us | 0.151 mV | 0.176 mV | 0.162 mV | 0.141 mV | 0.140 mV |
| 0.4 us to 2.0 us | 0.151 mV | 0.175 mV | 0.158 mV | 0.141 mV | 0.140 mV |

![Sampled error against the delay after release](abewake_record.png)

The figures are the largest error over the record, from the model. From 0.3 us on, the error is the offset. Each wake-up of the record starts from a load that is still near the input, and the model leaves out the 72 to 86 mV that the transistors move the output by at release in that case, so read its figures below 0.25 us as optimistic. At 500 wake-ups a second each power-down lasts about 2 ms, after which the transistors, with the load held, settle 0.181 to 0.257 us after release at VIN 1.0 V and 0.169 to 0.258 us at 0.8 V (held_wake testbench at tsleep of 2 ms); for longer power-downs see above.

### Energy per conversion

One wake-up from a discharged load at VIN 1.0 V takes 33.5 to 40.7 pJ from the supply, including the charge of the 5 pF load. Each further microsecond that you keep the buffer active costs 141 to 201 pJ, and the power-down current is below 0.7 nA. At tt and VIN 1.0 V, 500 samples per second with PD released for 0.3 us per sample come to about 37.0 pJ + 0.12 us x 168 uW = 57 pJ per sample, or 29 nW on average. A wake-up that waits for the clamp's weak sinks, from a load discharged at an input below 0.95 V or after a long power-down, costs more than the figure above, because the amplifier is biased through the wait, and it needs PD released for 0.85 us. No energy figure was run for that case.

## Class AB against class A

The output stage is what makes the buffer wake fast at low current. To show it, a class-A version of the same amplifier (benches/classa/abewake_classa.spice) replaces the output stage with a common-source PMOS device against a fixed NB-mirrored current sink, sized so that the total supply current at tt is the same. The bias, input, Miller and clamp blocks are unchanged, so the class-A circuit runs at the same Cc as abewake and not at the same phase margin. No class-A variant with its Cc chosen for equal margin was simulated. The table comes from one run of `make classa` at this revision, which runs both circuits through the slew, wake-up and loop testbenches at tt and ss_cold. The class-A circuit and the first two abewake columns are schematics, and the last two are the extraction.

| figure | class A, tt | class A, ss_cold | abewake, tt | abewake, ss_cold | abewake extracted, tt | abewake extracted, ss_cold |
|---|---|---|---|---|---|---|
| slew rate, rising (V/us) | 8.85 | 6.97 | 8.25 | 6.75 | 7.96 | 6.52 |
| slew rate, falling (V/us) | 2.77 | 3.65 | 8.83 | 7.39 | 8.41 | 7.06 |
| wake-up to 1 mV (us) | 0.422 | 0.409 | 0.148 | 0.192 | 0.185 | 0.221 |
| active power (uW) | 168 | 148 | 168 | 142 | 168 | 141 |
| supply current (uA) | 93.5 | 91.4 | 93.4 | 87.5 | 93.5 | 87.3 |
| phase margin (deg) | 40.0 | 45.6 | 69.0 | 72.6 | 67.2 | 70.6 |
| unity-gain frequency (MHz) | 6.24 | 5.60 | 8.90 | 7.84 | 8.67 | 7.63 |

The class-A sink limits the falling edge to a fraction of the rising one, so the class-A circuit misses the slew_fall row (at least 5 V/us) with 2.77 V/us at tt and 3.65 V/us at ss_cold. At equal Cc its output pole has only the gm of the PMOS device, so it also misses the 55 deg of phase_margin (40.0 deg at tt and 45.6 deg at ss_cold). Its wake-up still meets 2 us here, because the load is discharged in power-down and the wake-up is a rising edge, which the PMOS device drives; its clamp has no GN to watch, so the release waits for the source-demand detector. A load left above the input would make the wake-up depend on the weak sink.