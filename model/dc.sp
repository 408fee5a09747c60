* abewake model figures: offset, supply currents and swing
.param vin=1.0
.param tpd=5u

* follower into 5 pF, active and then asleep, reference gated with PD
Vdd vdd 0 {vdd}
Iref 0 ibsrc pwl(0 5u {tpd} 5u {tpd + 2n} 0)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 2n} {vdd})
Rpd pdsrc pd 1k
xfollower vdd 0 inp out out ib pd abewake
Cload out 0 5p

* open loop into 5 pF on its own supply, overdriven low and then high
Vddopen vddopen 0 {vdd}
Irefopen 0 ibopen 5u
Rrefopen ibopen 0 1meg
Crefopen ibopen 0 1p
Vpdopen pdopen 0 0
Rinopen vin inpopen 1k
Vinn innsrc 0 pwl(0 {vin + 0.1} 2u {vin + 0.1} 2.01u {vin - 0.1})
Rinn innsrc innopen 1k
xopen vddopen 0 inpopen innopen outopen ibopen pdopen abewake
Cloadopen outopen 0 5p

.tran 2n 10u

.control
set num_threads=1
option method=gear
save v(vin) v(out) v(vdd) i(vdd) i(vibias) v(outopen)
run

* offset and supply, VDD plus the current drawn into IBIAS
let ibias_in = (i(vibias) + abs(i(vibias))) / 2
let isup = -i(vdd) + ibias_in
meas tran outact avg v(out) from=4u to=4.9u
meas tran vinact avg v(vin) from=4u to=4.9u
meas tran iactive avg isup from=4u to=4.9u
meas tran ipd avg isup from=9u to=9.9u
let offset_mv = (outact - vinact) * 1000
let idd_active_ua = iactive * 1e6
let idd_pd_na = ipd * 1e9
print offset_mv idd_active_ua idd_pd_na

* swing, open loop
meas tran outlow avg v(outopen) from=1.5u to=1.95u
meas tran outhigh avg v(outopen) from=4u to=4.9u
let out_min_v = outlow
let out_max_v = outhigh
print out_min_v out_max_v
.endc
.end
