* abewake held state through a long power-down
.param vin=1.0
.param tpd=5u
.param tsleep=2m
.param cload=5p

* supply and bench reference, gated with PD
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u {tpd} 5u {tpd + 2n} 0)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* follower at VIN, asleep from tpd
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 2n} {vdd})
Rpd pdsrc pd 1k
xdut vdd 0 inp out out ib pd abewake
Cload out 0 {cload}

* about 0.9 V drawn from the load at the end of the sleep
* A bench current does it instead of the wake bench's switch, because the switch's off
* current at 85 C is larger than the amplifier's own leak into OUT.
Idis out 0 pwl(0 0 {tpd + tsleep} 0 {tpd + tsleep + 2n} 9u {tpd + tsleep + 0.5u} 9u {tpd + tsleep + 0.5u + 2n} 0)

* Skip the first 10 us of the sleep in the droop, because the off currents into OUT
* and COMP relax for tens of us after PD.
.csparam tactive={tpd - 0.1u}
.csparam tasleep={tpd + 2u}
.csparam tstart={tpd + 10u}
.csparam tstop={tpd + tsleep}
.csparam tempty={tpd + tsleep + 2u}
.csparam cl={cload}

* Let the step grow to 5 us, because only the droop moves during the sleep.
.tran 2n {tpd + tsleep + 3u} 0 5u

.control
set num_threads=1
option method=gear
save v(out) v(xdut.comp) v(xdut.drv)
run

* step of OUT and of the held level OUT - COMP as PD turns the clamp on
meas tran outact find v(out) at=tactive
meas tran compact find v(xdut.comp) at=tactive
meas tran outpd find v(out) at=tasleep
meas tran comppd find v(xdut.comp) at=tasleep
let pd_out_step_mv = (outpd - outact) * 1000
let pd_hold_step_mv = ((outpd - comppd) - (outact - compact)) * 1000
print pd_out_step_mv pd_hold_step_mv

* droop of the load as a current, and of the held level, positive when they fall
meas tran vstart find v(out) at=tstart
meas tran vstop find v(out) at=tstop
meas tran kstart find v(xdut.comp) at=tstart
meas tran kstop find v(xdut.comp) at=tstop
let out_leak_na = cl * (vstart - vstop) / (tstop - tstart) * 1e9
let hold_leak_mv_per_ms = ((vstart - kstart) - (vstop - kstop)) / (tstop - tstart)
print out_leak_na hold_leak_mv_per_ms

* share of the load's step that the floating DRV follows through Cc
meas tran drvfull find v(xdut.drv) at=tstop
meas tran outempty find v(out) at=tempty
meas tran drvempty find v(xdut.drv) at=tempty
let drv_follow_pct = (drvfull - drvempty) / (vstop - outempty) * 100
let drv_empty_v = drvempty
print drv_follow_pct drv_empty_v
.endc
.end
