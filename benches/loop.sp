* abewake follower loop gain, Middlebrook injection at OUT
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

xdut vdd 0 inp inn out ibsrc pd abewake
Cload out 0 5p

* break between OUT and the inverting input
Vx inn out dc 0 ac {vinject}
Ix 0 out dc 0 ac {iinject}

.control
set num_threads=1
op

* operating point error, OUT against the input
let op_error_mv = (v(out) - v(inp)) * 1000
print op_error_mv

* voltage injection
ac dec 40 100 1g
let tv = -v(out)/v(inn)

* current injection
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 100 1g
let ti = -(1 + i(vx))/i(vx) - 1

* combine, Middlebrook
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase_fu find loop_deg when loop_db=0 fall=1
meas ac a0_db find loop_db at=100
let ugbw_mhz = fu/1e6
let pm_deg = 180 + phase_fu
print ugbw_mhz pm_deg a0_db
.endc
.end
