* abewake F1 diode loop gain, Middlebrook injection at the gate of F1
.include $ROOT/build/f1_open.spice
.param vin=1.0
.param vinject=1 iinject=0

Vdd vdd 0 {vdd}
Iref 0 ibsrc 5u
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

xopen vdd 0 inp out out ibsrc pd mir gate abewake_f1_open
Cload out 0 5p

* break between the MIR node and the gate of F1
Vx gate mir dc 0 ac {vinject}
Ix 0 mir dc 0 ac {iinject}

.control
set num_threads=1
op

* operating point: follower error, and the F1 gate
let op_error_mv = (v(out) - v(inp)) * 1000
let f1_mir_v = v(mir)
print op_error_mv f1_mir_v

* voltage injection
ac dec 40 1k 3g
let tv = -v(mir)/v(gate)

* current injection
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 1k 3g
let ti = -(1 + i(vx))/i(vx) - 1

* combine, Middlebrook
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase_fu find loop_deg when loop_db=0 fall=1
meas ac f1_a0_db find loop_db at=1k
let f1_ugbw_mhz = fu/1e6
let f1_pm_deg = 180 + phase_fu
print f1_ugbw_mhz f1_pm_deg f1_a0_db
.endc
.end
