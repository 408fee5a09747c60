* abewake first release after power-on
.param vin=1.0

* supply ramp and bench reference, off until release
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 ibsrc pwl(0 0 15u 0 15.002u 5u)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* power-down follows the ramp, released at 15 us
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 pwl(0 0 10u {vdd} 15u {vdd} 15.002u 0)
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

.control
set num_threads=1
option method=gear
save v(out) v(vin)
tran 1n 25u

* settling after release
let vfinal = v(out)[length(v(out))-1]
let err = abs(v(out) - vfinal)
meas tran tlast when err=1m fall=last from=15u
let settle_us = (tlast - 15.001e-6) * 1e6
print settle_us
.endc
.end
