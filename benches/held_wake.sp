* abewake wake-up with the load held through power-down
.param vin=1.0
.param tsleep=5u
.param trelease={tsleep + 5u}

* supply and bench reference, gated with PD as on the chip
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

* follower whose load keeps its charge through power-down
xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

* release time, for the control block
.csparam trel={trelease + 1n}

* Force steps under 1 ns from 50 ns before release with a 250 MHz source on a node of its
* own, because the sleep runs with steps of up to a 5000th of its length
Vtick tick 0 sin(0 1 250Meg {trelease - 50n})
Rtick tick tickc 1k
Ctick tickc 0 1p

.tran 1n {trelease + 10u} 0 {tsleep / 5000}

.control
set num_threads=1
option method=gear
save v(out)
run

* largest move of OUT from its held value after release
meas tran vheld find v(out) at=trel
let after = time gt trel
let excursion_mv = vecmax(abs(v(out) - vheld) * after) * 1000
print excursion_mv

* release to the last sample outside 1 mV of the final value, 0 if OUT never leaves
* the band, because a held load that stays put has no crossing to measure
let vfinal = v(out)[length(v(out))-1]
let outside = abs(v(out) - vfinal) ge 1m
let tlast = vecmax(time * outside * after)
let settle_us = (tlast - trel) * 1e6
if settle_us lt 0
  let settle_us = 0
end
print settle_us
.endc
.end
