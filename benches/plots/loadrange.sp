* abewake follower loop gain against the load capacitance, for the datasheet
.param vin=1.0
.param cload=5p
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
Cload out 0 {cload}

* break between OUT and the inverting input
Vx inn out dc 0 ac {vinject}
Ix 0 out dc 0 ac {iinject}

.control
set num_threads=1

* voltage injection
ac dec 40 100 1g
let tv = -v(out)/v(inn)

* current injection
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 100 1g
let ti = -(1 + i(vx))/i(vx) - 1

* combine, as benches/loop.sp does
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac fu when gain_db=0 fall=1
meas ac phase_fu find phase_deg when gain_db=0 fall=1
let ugbw_mhz = fu/1e6
let pm_deg = 180 + phase_fu
print ugbw_mhz pm_deg

.endc
.end
