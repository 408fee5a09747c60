* abewake wake-up from power-down, unity-gain follower
.param vin=1.0
.param tsleep=5u
.param trelease={tsleep + 5u}
.param tref=0

* supply and bench reference, gated with PD as on the chip
* The reference returns tref after release, as a late chip reference would.
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u 5u 5u 5.002u 0 {tref + trelease} 0 {tref + trelease + 2n} 5u)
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

* load discharge switch, bench side
Vdis dis 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
Xdis out dis 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

* release and reference return times, for the control block
.csparam trel={trelease + 1n}
.csparam tret={tref + trelease + 1n}

* Force steps under 0.6 ns from 0.6 us before release, where the power-down current is
* averaged, with a 250 MHz source on a node of its own, because the sleep runs with steps
* of up to a 10000th of its length, and at 1 ns the last 1 mV crossing is not converged
Vtick tick 0 sin(0 1 250Meg {trelease - 600n})
Rtick tick tickc 1k
Ctick tickc 0 1p

.tran 0.5n {trelease + 10u} 0 {tsleep / 10000}

.control
set num_threads=1
option method=gear
save v(out) v(vin) v(vdd) i(vdd) i(vibias)
run

* settling after release
let vfinal = v(out)[length(v(out))-1]
let err = abs(v(out) - vfinal)
meas tran tlast when err=1m fall=last from=trel
let settle_us = (tlast - trel) * 1e6
print settle_us

let track_error_mv = abs(vfinal - v(vin)[length(v(vin))-1]) * 1000
print track_error_mv

* largest excursion past the final value after release, negative if OUT stays below it
let after = time gt trel
let overshoot_mv = vecmax((v(out) - vfinal) * after - 10 * (1 - after)) * 1000
print overshoot_mv

* settling from the reference's return, and OUT's movement before it
let ref_settle_us = (tlast - tret) * 1e6
let early = (time gt trel) * (time lt tret)
let early_mv = vecmax(abs(v(out)) * early) * 1000
print ref_settle_us early_mv

* supply current: VDD plus the reference current drawn into IBIAS
* Late in power-down the pin's own charge flows out into the bench reference, and
* that current came from VDD already, so only current into the pin is added.
let ibias_in = (i(vibias) + abs(i(vibias))) / 2
let isup = -i(vdd) + ibias_in
let psup = v(vdd) * isup
let tpdstart = trel - 0.5u
let tpdend = trel - 0.05u
meas tran iactive avg isup from=4u to=4.9u
meas tran pactive avg psup from=4u to=4.9u
meas tran ipd avg isup from=tpdstart to=tpdend
meas tran ipdbias avg i(vibias) from=tpdstart to=tpdend
let power_uw = pactive * 1e6
let idd_active_ua = iactive * 1e6
let pd_current_na = ipd * 1e9
let pd_bias_na = abs(ipdbias) * 1e9
print power_uw idd_active_ua pd_current_na pd_bias_na
.endc
.end
