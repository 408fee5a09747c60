* abewake wake-up with PD from the chip's logic, unity-gain follower
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vin=1.0
.param tsleep=3u
.param trelease={tsleep + 2u}

* supply and bench reference, gated with PD as on the chip
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u 2u 5u 2.002u 0 {trelease} 0 {trelease + 2n} 5u)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* input through its source impedance
Vin vin 0 {vin}
Rin vin inp 1k

* PD from two logic inverters on a supply of their own
Vlogic vlogic 0 {vdd}
Vctl ctl 0 pwl(0 0 2u 0 2.002u {vdd} {trelease} {vdd} {trelease + 2n} 0)
Xinv1 ctl 0 0 vlogic vlogic pdb_logic sky130_fd_sc_hd__inv_2
Xinv2 pdb_logic 0 0 vlogic vlogic pd sky130_fd_sc_hd__inv_2

xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

* load discharge switch, bench side
Vdis dis 0 pwl(0 0 2.5u 0 2.502u {vdd} 3.5u {vdd} 3.502u 0)
Xdis out dis 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

* release time, for the control block
.csparam trel={trelease + 1n}
.csparam tend={trelease + 3u}

.tran 1n {trelease + 3u}

.control
set num_threads=1
option method=gear
save v(out) v(vin)
run

* settling after release
* Where OUT never leaves its end value the amplifier never woke, because the load was
* emptied below VIN, so the whole run after release is counted.
let vfinal = v(out)[length(v(out))-1]
let err = abs(v(out) - vfinal)
let after = time gt trel
let excursion = (err gt 1m) * after
let tlast = vecmax(time * excursion) + tend * (1 - vecmax(excursion))
let settle_us = (tlast - trel) * 1e6
print settle_us

let track_error_mv = abs(vfinal - v(vin)[length(v(vin))-1]) * 1000
print track_error_mv
.endc
.end
