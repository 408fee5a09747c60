* abewake wake-up from power-down, unity-gain follower
.param vin=1.0

* supply and bench reference, gated with PD as on the chip
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u 5u 5u 5.002u 0 10u 0 10.002u 5u)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* input and power-down control through their source impedance
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 pwl(0 0 5u 0 5.002u {vdd} 10u {vdd} 10.002u 0)
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

* load discharge switch, bench side
Vdis dis 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
Xdis out dis 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

.control
set num_threads=1
option method=gear
save v(out) v(vin) v(vdd) i(vdd) i(vibias) v(xdut.comp) v(xdut.drv)
tran 1n 20u

* settling after release at 10 us
let vfinal = v(out)[length(v(out))-1]
let err = abs(v(out) - vfinal)
meas tran tlast when err=1m fall=last from=10u
let settle_us = (tlast - 10.001e-6) * 1e6
print settle_us

let track_error_mv = abs(vfinal - v(vin)[length(v(vin))-1]) * 1000
print track_error_mv

* supply current includes the bench reference drawn through IBIAS
let isup = -i(vdd) + i(vibias)
let psup = v(vdd) * isup
meas tran iactive avg isup from=4u to=4.9u
meas tran pactive avg psup from=4u to=4.9u
meas tran ipd avg isup from=9.5u to=9.95u
let power_uw = pactive * 1e6
let idd_active_ua = iactive * 1e6
let pd_current_na = ipd * 1e9
print power_uw idd_active_ua pd_current_na
.endc
.end
