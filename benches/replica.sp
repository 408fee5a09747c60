* abewake replica loop gain, Middlebrook injection at the gate of M7
.include $ROOT/build/replica_open.spice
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

xopen vdd 0 inp out out ibsrc pd loop gate abewake_replica_open
Cload out 0 5p

* break between the LOOP node and the gate of M7
Vx gate loop dc 0 ac {vinject}
Ix 0 loop dc 0 ac {iinject}

.control
set num_threads=1
op

* operating point: follower error, and the M7 gate and M6r drain inside their range
let op_error_mv = (v(out) - v(inp)) * 1000
let replica_loop_v = v(loop)
let replica_drain_mv = (v(vdd) - v(xopen.xoutput.x)) * 1000
print op_error_mv replica_loop_v replica_drain_mv

* voltage injection
ac dec 40 1k 3g
let tv = -v(loop)/v(gate)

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
let replica_ugbw_mhz = fu/1e6
let replica_pm_deg = 180 + phase_fu
print replica_ugbw_mhz replica_pm_deg
.endc
.end
