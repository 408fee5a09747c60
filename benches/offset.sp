* abewake input offset, follower at 0.9 V
.param vin=0.9

Vdd vdd 0 {vdd}
Iref 0 ibsrc 5u
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ibsrc pd abewake
Cload out 0 5p

.control
set num_threads=1
op
let vos_mv = (v(out) - v(vin))*1000
print vos_mv
.endc
.end
