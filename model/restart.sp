* abewake bias and clamp restart, load held at VIN
.param vin=1.0
.param trelease=10u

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

* follower whose load keeps its charge through power-down
xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

.csparam trel={trelease + 1n}
.csparam tlate={trelease + 3u}
.csparam tend={trelease + 4u}

.tran 1n {trelease + 4u}

.control
set num_threads=1
option method=gear
save v(out) v(xdut.nb) v(xdut.pgo) v(xdut.gn)
run

* active levels, late after release
meas tran nbfinal avg v(xdut.nb) from=tlate to=tend
meas tran pgofinal avg v(xdut.pgo) from=tlate to=tend
meas tran gnfinal avg v(xdut.gn) from=tlate to=tend

* NB within 1 % of its active level
let nb_error = abs(v(xdut.nb) - nbfinal) / nbfinal
meas tran tnb when nb_error=0.01 cross=last from=trel
let nb_restart_ns = (tnb - trel) * 1e9

* output gates back at their active levels, the clamp released
meas tran tpgo when v(xdut.pgo)=pgofinal fall=1 from=trel
meas tran tgn when v(xdut.gn)=gnfinal rise=1 from=trel
let pgo_restart_ns = (tpgo - trel) * 1e9
let gn_restart_ns = (tgn - trel) * 1e9
print nb_restart_ns pgo_restart_ns gn_restart_ns
.endc
.end
