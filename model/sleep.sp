* abewake held output through a long power-down
.param vin=1.0
.param tpd=5u
.param tsleep=2m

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
Cload out 0 5p

* Skip the first 10 us of the sleep, which carry the charge that PD itself injects.
.csparam tstart={tpd + 10u}
.csparam tstop={tpd + tsleep}

* Let the step grow to 5 us, because only the droop moves during the sleep.
.tran 2n {tpd + tsleep} 0 5u

.control
set num_threads=1
option method=gear
save v(out)
run

* droop of the 5 pF load as a current, positive when OUT falls
meas tran vstart find v(out) at=tstart
meas tran vstop find v(out) at=tstop
let leak_na = 5e-12 * (vstart - vstop) / (tstop - tstart) * 1e9
print leak_na
.endc
.end
