* abewake wake-up waveform for the datasheet
.param vin=1.0
.param tsleep=5u
.param trelease={tsleep + 5u}

* supply and bench reference, gated with PD
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u 5u 5u 5.002u 0 {trelease} 0 {trelease + 2n} 5u)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* input and power-down control through their source impedance
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 pwl(0 0 5u 0 5.002u {vdd} {trelease} {vdd} {trelease + 2n} 0)
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

* load discharge switch
Vdis dis 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
Xdis out dis 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

.csparam trel={trelease + 1n}

.tran 1n {trelease + 10u}

.control
set num_threads=1
option method=gear
save v(out) v(vdd) i(vdd) i(vibias)
run

* settling, as benches/wake.sp reads it
let vfinal = v(out)[length(v(out))-1]
let err = abs(v(out) - vfinal)
meas tran tlast when err=1m fall=last from=trel
let settle_us = (tlast - trel) * 1e6
let final_v = vfinal
print settle_us final_v

* supply energy from release to the end of settling, IBIAS counted as in benches/wake.sp
let ibias_in = (i(vibias) + abs(i(vibias))) / 2
let psup = v(vdd) * (-i(vdd) + ibias_in)
meas tran ewake integ psup from=trel to=tlast
let wake_energy_pj = ewake * 1e12
print wake_energy_pj

* write OUT from the release on
linearize
let t_us = (time - trel) * 1e6
setscale t_us
wrdata wake_out.dat v(out)
.endc
.end
