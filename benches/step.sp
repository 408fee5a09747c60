* abewake small-step settling, active follower
.param vin=1.0
.param vstep=10m
.param tstep=4u

Vdd vdd 0 {vdd}
Iref 0 ibsrc 5u
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* input step once the follower has settled, 1 ns edge
Vin vin 0 pwl(0 {vin} {tstep} {vin} {tstep + 1n} {vin + vstep})
Rin vin inp 1k

xdut vdd 0 inp out out ibsrc pd abewake
Cload out 0 5p

* step time, for the control block
.csparam tedge={tstep}

.tran 0.1n {tstep + 1u}

.control
set num_threads=1
option method=gear reltol=1e-5
save v(out)
run

* step to the last 0.1 mV excursion of OUT from its final value
let vfinal = v(out)[length(v(out))-1]
let err = abs(v(out) - vfinal)
meas tran tlast when err=0.1m fall=last from=tedge
let settle_ns = (tlast - tedge) * 1e9
print settle_ns

* overshoot past the final value, in percent of the settled change
let tbase = tedge - 0.5u
meas tran vbase avg v(out) from=tbase to=tedge
meas tran vpeak max v(out) from=tedge
let overshoot_pct = (vpeak - vfinal) / (vfinal - vbase) * 100
print overshoot_pct
.endc
.end
