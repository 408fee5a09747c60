* abewake input stage at balance
.include $ROOT/build/xschem/abewake_input.spice
.include $ROOT/build/xschem/abewake_miller.spice

* Feed the supply, and the bias reference into a kit diode
Vdd vdd 0 {vdd}
Iref 0 nb 5u
Rref nb 0 1meg
Cref nb 0 1p
Xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* Drive both inputs at 0.9 V through 1 kohm
Vinp inpsrc 0 0.9 ac 1
Rinp inpsrc inp 1k
Vinn innsrc 0 0.9
Rinn innsrc inn 1k

* Hold the tail switch on, as after release
Xinput vdd 0 inp inn drv mir pg nb vdd abewake_input

* Load DRV with the second-stage gates (F2 and M6), each with one NB sink
Xf2 vdd drv f2src 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
Xf2sink f2src nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xm6 vdd drv m6src 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xm6sink m6src nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* Hold OUT at 0.9 V on 5 pF behind the Miller network
Xmiller drv comp out 0 abewake_miller
Vout outsrc 0 0.9
Rout outsrc out 1k
Cload out 0 5p

* Probe MIR and DRV with AC currents, off for the gain run
Imir 0 mir dc 0 ac 0
Idrv 0 drv dc 0 ac 0

.control
set num_threads=1

* Find the operating point
echo "input: operating point"
op
let tail_ua = 1e6 * (@m.xinput.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xinput.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xinput.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xinput.xmt4.msky130_fd_pr__nfet_01v8[id] + @m.xinput.xmt5.msky130_fd_pr__nfet_01v8[id])
let drv_v = v(drv)
let mir_v = v(mir)
let pg_v = v(pg)
print tail_ua drv_v mir_v pg_v

* Measure the differential gain from INP to DRV at 1 Hz
echo "input: gain from INP to DRV"
ac dec 10 1 1g
let gain_db = db(v(drv)[0] / v(inp)[0])
print gain_db

* Sweep the impedance seen by a current into MIR
* The sweep starts at 1 MHz, above the first-stage pole, because below that pole the
* impedance falls from about 10 to 6.6 kohm at tt and the drop would read as peaking.
echo "input: impedance at MIR"
alter @vinp[acmag] = 0
alter @imir[acmag] = 1
ac dec 100 1meg 10g

* Read the peaking and the first -3 dB crossing
let zmir = mag(v(mir))
let zcorner = zmir[0] / sqrt(2)
let mirror_peak_db = db(vecmax(zmir) / zmir[0])
meas ac fcorner when zmir=zcorner fall=1
let mirror_pole_mhz = fcorner / 1e6
print mirror_pole_mhz mirror_peak_db

* Take the pair's transconductance into DRV at 1 Hz, the gain to DRV over the
* impedance at DRV, and the input range over which it holds
echo "input: transconductance into DRV"
alter @imir[acmag] = 0
alter @idrv[acmag] = 1
ac lin 1 1 1
let zdrv = mag(v(drv))
let gm1_eff_us = 1e6 * mag(ac1.v(drv)[0] / ac1.v(inp)[0]) / zdrv
let pair_range_mv = 1e3 * op1.tail_ua / gm1_eff_us
print gm1_eff_us pair_range_mv
.endc
.end
