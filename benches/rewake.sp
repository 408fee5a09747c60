* abewake wake-up with power-down asserted again during it
.param vin=1.0
.param tsleep=5u
.param trelease={tsleep + 5u}
.param tagain=60n
.param tsecond={trelease + tagain + 1u}

* supply and bench reference, gated with PD as on the chip
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u 5u 5u 5.002u 0 {trelease} 0 {trelease + 2n} 5u
+ {tagain + trelease} 5u {tagain + trelease + 2n} 0 {tsecond} 0 {tsecond + 2n} 5u)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* input and power-down control through their source impedance
* PD is released, asserted again tagain later for 1 us, and released again.
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 pwl(0 0 5u 0 5.002u {vdd} {trelease} {vdd} {trelease + 2n} 0
+ {tagain + trelease} 0 {tagain + trelease + 2n} {vdd} {tsecond} {vdd} {tsecond + 2n} 0)
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

* load discharge switch, bench side
Vdis dis 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
Xdis out dis 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

* second release time, for the control block
.csparam trel={tsecond + 1n}

* Step at most 0.5 ns, because at 1 ns the last 1 mV crossing is not converged
.tran 0.5n {tsecond + 10u}

.control
set num_threads=1
option method=gear
save v(out)
run

* second release to the last 1 mV excursion from the final value
let vfinal = v(out)[length(v(out))-1]
let err = abs(v(out) - vfinal)
meas tran tlast when err=1m fall=last from=trel
let settle_us = (tlast - trel) * 1e6
print settle_us
.endc
.end
