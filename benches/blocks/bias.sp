* abewake_bias block bench
.include $ROOT/build/xschem/abewake_bias.spice

* Feed the loads from their own supply, so that VDD carries the block alone
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}

* Stop the bench reference while PD is high, as the channel does
Iref 0 ibsrc pwl(0 5u 3u 5u 3.002u 0 8u 0 8.002u 5u)
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vibias ibsrc ib 0

* Drive PD through 1 kohm: power-down from 3 us, release at 8 us
Vpd pdsrc 0 pwl(0 0 3u 0 3.002u {vdd} 8u {vdd} 8.002u 0)
Rpd pdsrc pd 1k

xbias vdd 0 ib pd pdb nb pb vc rdy abewake_bias

* Load NB with the mirror units of the amplifier
Xnb1 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb2 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb3 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb4 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb5 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb6 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb7 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb8 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb9 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb10 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb11 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
Xnb12 vddl nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* Load the lines with their wiring, as in the top-level netlist
CwNB nb 0 91f
CwIBIAS ib 0 27f
CwRDY rdy 0 43f

* Load PB with the two replica source devices
Xpb1 0 pb vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
Xpb2 0 pb vddl vddl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1

* Load VC with the common-gate device
Xvc 0 vc vddl vddl sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1

.control
set num_threads=1
option method=gear
save v(nb) v(pb) v(vc) v(rdy) v(vdd) i(vdd) i(vibias)
save @m.xbias.xmd.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmpbn.msky130_fd_pr__nfet_01v8[id]
tran 1n 10u

* Measure the active levels before power-down
meas tran idiode avg @m.xbias.xmd.msky130_fd_pr__nfet_01v8[id] from=2.5u to=2.95u
meas tran iunit avg @m.xbias.xmpbn.msky130_fd_pr__nfet_01v8[id] from=2.5u to=2.95u
meas tran nbact avg v(nb) from=2.5u to=2.95u
meas tran pbact avg v(pb) from=2.5u to=2.95u
meas tran vcact avg v(vc) from=2.5u to=2.95u
let ref_diode_ua = idiode * 1e6
let unit_ua = iunit * 1e6
let nb_active_v = nbact
let pb_active_v = pbact
let vc_active_v = vcact
print ref_diode_ua unit_ua nb_active_v pb_active_v vc_active_v

* Measure the levels and the supply current late in power-down
meas tran nbpd avg v(nb) from=7.5u to=7.95u
meas tran pbpd avg v(pb) from=7.5u to=7.95u
meas tran vcpd avg v(vc) from=7.5u to=7.95u
meas tran vddpd avg v(vdd) from=7.5u to=7.95u
let isup = -i(vdd) + i(vibias)
meas tran ipd avg isup from=7.5u to=7.95u
let nb_pd_mv = nbpd * 1000
let pb_pd_mv = (vddpd - pbpd) * 1000
let vc_pd_mv = (vddpd - vcpd) * 1000
let pd_current_na = ipd * 1e9
print nb_pd_mv pb_pd_mv vc_pd_mv pd_current_na

* Time NB from release to within 1 % of its active value
let nb_error = abs(v(nb) - nbact) / nbact
meas tran tnb when nb_error=0.01 cross=last from=8u
let nb_restart_ns = (tnb - 8.001e-6) * 1e9
print nb_restart_ns

* Time the ready signal that releases the output stage
meas tran trdy when v(rdy)=0.9 rise=last from=8u
let ready_ns = (trdy - 8.001e-6) * 1e9
print ready_ns
.endc
.end
