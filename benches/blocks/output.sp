* abewake output stage, open loop
.include $ROOT/build/xschem/abewake_output.spice

* Select the test: 0 quiescent, 1 source, 2 sink
.param step=0
.param ddrv={step == 1 ? -0.15 : step == 2 ? 0.15 : 0}
.param vhold={step == 1 ? vdd - 0.25 : step == 2 ? 0.25 : vdd / 2}
.param rhold={step == 0 ? 10k : 1m}

Vdd vdd 0 {vdd}

* Bias NB, PB and VC as the bias block does
Iref 0 nb 5u
Rref nb 0 1meg
Cref nb 0 1p
XMNB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMPBN pb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMPBP pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
XMVCN vc nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMVCP vc vc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1

* Derive MIR from one side of the input block at balance (two load units,
* F1 and half the tail), because a fixed source would not follow the corner
XMLA mirref pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1
XMLB mirref pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1
XMF1 vdd mirref pg 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2
XMF1S pg nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
XMHT mirref nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1

* Feed MIR, and DRV offset from it, through 1 kohm
Rmir mirref mir 1k
Vdelta drvsrc mirref {ddrv}
Rdrv drvsrc drv 1k

xdut vdd 0 drv mir out pgo inv gn loop nb pb vc abewake_output

* Load OUT and hold it
Cload out 0 5p
Vhold hold 0 {vhold}
Rhold hold out {rhold}

.control
set num_threads=1

* Take the quiescent point, DRV = MIR, OUT through 10 kohm to VDD/2
op
let m3_ua = 1e6 * @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]
let m2_ua = 1e6 * @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
let src_v = v(xdut.src)
let x_v = v(xdut.x)
let loop_v = v(loop)
let mir_v = v(mir)
print m3_ua m2_ua src_v x_v loop_v mir_v

* Source into OUT at VDD - 0.25 V, DRV 150 mV below MIR
alterparam step=1
reset
op
let source_ua = 1e6 * @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]
print source_ua

* Sink from OUT at 0.25 V, DRV 150 mV above MIR
alterparam step=2
reset
op
let sink_ua = 1e6 * @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
print sink_ua

* Hold OUT at VDD/2 and sweep DRV from VSS to VDD
* At the ends the gates sit where the wake-up drives them: PGO at its floor with DRV
* low, as when the held charge starts the rise, and GN at its top with DRV high.
alterparam step=3
reset
op
let drv_low = -v(mir)
let drv_high = v(vdd) - v(mir)
dc vdelta $&drv_low $&drv_high 5m
let iout = i(vhold)
let source_peak_ua = 1e6 * iout[0]
let sink_peak_ua = -1e6 * iout[length(iout) - 1]
meas dc ddrvbal when iout=0
meas dc drvbal find v(drv) when iout=0
let drv_balance_v = drvbal
print source_peak_ua sink_peak_ua drv_balance_v

* Take the transconductance from DRV to OUT at balance, over 2 mV
let drv_below = ddrvbal - 1m
let drv_above = ddrvbal + 1m
dc vdelta $&drv_below $&drv_above 1m
let gm_out_us = 1e6 * (i(vhold)[0] - i(vhold)[2]) / 2m
print gm_out_us
.endc
.end
