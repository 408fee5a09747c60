* abewake gain error against output level, inverting unity gain into 10 kohm
Vdd vdd 0 {vdd}
Iref 0 ibsrc 5u
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vmid mid 0 {vdd/2}
Rmid mid inp 1k
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

Vin vin 0 0
Rin vin inn 10k
Rfb out inn 10k
Rload out mid 10k

xdut vdd 0 inp inn out ibsrc pd abewake
Cload out 0 5p

.control
set num_threads=1
save v(out) v(vdd)
dc Vin 0 2 2m

* end-point error between 0.25 V and VDD - 0.25 V, as benches/gain.sp reads it
let top = v(out) - (v(vdd)[0] - 0.25)
let bottom = v(out) - 0.25
meas dc vin_top when top=0 fall=1
meas dc vin_bottom when bottom=0 fall=1
let slope = (v(vdd)[0] - 0.5)/(vin_bottom - vin_top)
let error_pct = abs(1 - slope)*100
print error_pct

* incremental gain error, 1 + dVout/dVin, against the output level
let incremental_pct = (1 + deriv(v(out)))*100
let vout = v(out)
setscale vout
wrdata gain_error.dat incremental_pct
.endc
.end
