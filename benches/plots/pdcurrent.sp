* abewake power-down supply current for the datasheet
.param tsleep=5u

* supply and bench reference, gated with PD
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u 5u 5u 5.002u 0)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* follower at 1.0 V, powered down at 5 us
Vin vin 0 1.0
Rin vin inp 1k
Vpd pdsrc 0 pwl(0 0 5u 0 5.002u {vdd})
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ib pd abewake
Cload out 0 5p

* load discharge switch, as in benches/wake.sp
Vdis dis 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
Xdis out dis 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

.csparam tend={tsleep + 5u}

.tran 1n {tsleep + 5u}

.control
set num_threads=1
option method=gear
save v(out) v(vdd) i(vdd) i(vibias)
run

* VDD current plus the current drawn into IBIAS, from 4.5 to 4.95 us after PD, as benches/wake.sp reads it
let ibias_in = (i(vibias) + abs(i(vibias))) / 2
let isup = -i(vdd) + ibias_in
let tpdstart = tend - 0.5u
let tpdend = tend - 0.05u
meas tran ipd avg isup from=tpdstart to=tpdend
let pd_current_na = ipd * 1e9
print pd_current_na

* write the supply current in nA
let isup_na = isup * 1e9
wrdata supply_current.dat isup_na
.endc
.end
