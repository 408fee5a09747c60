* abewake inner loops, small current steps into LOOP and MIR
.param vin=1.0
.param iloop=100n imir=100n

Vdd vdd 0 {vdd}
Iref 0 ibsrc 5u
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vin vin 0 {vin}
Rin vin inp 1k
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ibsrc pd abewake
Cload out 0 5p

* steps into the replica loop at 3 us and the F1 loop at 6 us, 2 ns edges
Iloop 0 xdut.loop pwl(0 0 3u 0 3.002u {iloop})
Imir 0 xdut.mir pwl(0 0 6u 0 6.002u {imir})

.control
set num_threads=1
option method=gear reltol=1e-5
save v(xdut.loop) v(xdut.mir) v(out)
tran 0.5n 9u

* overshoot at LOOP, in percent of its settled change
meas tran loop_base avg v(xdut.loop) from=2.5u to=2.95u
meas tran loop_final avg v(xdut.loop) from=5.5u to=5.95u
meas tran loop_peak max v(xdut.loop) from=3u to=5.5u
let loop_step_mv = (loop_final - loop_base) * 1000
let loop_overshoot_pct = (loop_peak - loop_final) / (loop_final - loop_base) * 100

* overshoot at MIR
meas tran mir_base avg v(xdut.mir) from=5.5u to=5.95u
meas tran mir_final avg v(xdut.mir) from=8.5u to=8.95u
meas tran mir_peak max v(xdut.mir) from=6u to=8.5u
let mir_step_mv = (mir_final - mir_base) * 1000
let mir_overshoot_pct = (mir_peak - mir_final) / (mir_final - mir_base) * 100
print loop_step_mv loop_overshoot_pct mir_step_mv mir_overshoot_pct
.endc
.end
