* abewake_bias ready threshold bench
.include $ROOT/build/xschem/abewake_bias.spice

* Feed the loads from their own supply, so that VDD carries the block alone
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}

* Stop the bench reference in power-down and ramp it back from zero after release
* The ramp, 0.5 uA per us, is slow against the pin's time constant, so the diode current
* at the trip is its settled value.
Iref 0 ibsrc pwl(0 5u 3u 5u 3.002u 0 8u 0 24u 8u)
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
save v(rdy) @m.xbias.xmd.msky130_fd_pr__nfet_01v8[id]
tran 2n 24u

* Measure the diode current of the nominal reference before power-down
meas tran idiode avg @m.xbias.xmd.msky130_fd_pr__nfet_01v8[id] from=2.5u to=2.95u
let ref_diode_ua = idiode * 1e6
print ref_diode_ua

* Read the diode current where RDY first rises after release
meas tran trdy when v(rdy)=0.9 rise=1 from=8u
meas tran itrip find @m.xbias.xmd.msky130_fd_pr__nfet_01v8[id] at=trdy
let trip_ua = itrip * 1e6
let trip_pct = 100 * itrip / idiode
print trip_ua trip_pct
.endc
.end
