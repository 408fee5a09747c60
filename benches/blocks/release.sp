* abewake release of the output stage by the clamp
.include $ROOT/build/xschem/abewake_output.spice
.include $ROOT/build/xschem/abewake_clamp.spice

* Select the test: 0 DRV at MIR (load held), 1 DRV low and then above MIR (load emptied)
.param step=0
.param tpd=100n
.param trdy=150n
.param tdrv=400n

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

* Derive MIR from one side of the input block at balance, as the output block bench does,
* with CMIR and CMIR2 on it
XMLA mirref pgref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1
XMLB mirref pgref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1
XMF1 vdd mirref pgref 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2
XMF1S pgref nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
XMHT mirref nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
Cmirref mirref 0 2.2p
Rmir mirref mir 1k

* Drive DRV from MIR through 1 kohm: at MIR, or 0.9 V below it until tdrv, where Cc leaves it
* when the wake testbench empties its load from 1.0 V, and then 150 mV above MIR
Vdrv drvsrc mirref pwl(0 {step == 1 ? -0.9 : 0} {tdrv} {step == 1 ? -0.9 : 0} {tdrv + 2n} {step == 1 ? 0.15 : 0})
Rdrv drvsrc drv 1k

* PD and ready through 1 kohm with 2 ns edges: release at tpd, ready at trdy
Vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
Rpd pdsrc pd 1k
Vrdy rdysrc 0 pwl(0 0 {trdy} 0 {trdy + 2n} {vdd})
Rrdy rdysrc rdy 1k

xoutput vdd 0 drv mir out pgo inv gn loop nb pb vc abewake_output
xclamp vdd 0 pg pgo inv gn loop pd rdy drv mir rel nb abewake_clamp

* Load PG with the gates of the four load devices
XPG1 vdd pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1
XPG2 vdd pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1
XPG3 vdd pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1
XPG4 vdd pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1

* Load the nets with their wiring, as in the top-level netlist
CwPG pg 0 60f
CwPGO pgo 0 18f
CwINV inv 0 15f
CwGN gn 0 22f
CwLOOP loop 0 29f
CwREL rel 0 57f

* Hold OUT at VDD/2
Vhold hold 0 {vdd / 2}
Rhold hold out 1m

.control
set num_threads=1
option method=gear
save v(rel) v(gn) v(drv) i(vhold)

* Load held: ready to REL, and GN's settled level
tran 0.1n 700n
meas tran tgn_rel when v(rel)=0.9 rise=1 from=150n
let rel_held_ns = (tgn_rel - 151n) * 1e9
meas tran gn_settled find v(gn) at=690n
print rel_held_ns gn_settled

* Load emptied: ready to M3 at half its peak current, released by the source-demand
* detector, then DRV stepped above MIR and timed to GN at 90 % of its settled level, as M2
* comes back
let gn_active = 0.9 * gn_settled
set gn_active = "$&gn_active"
alterparam step=1
reset
tran 0.1n 700n
meas tran isource max i(vhold) from=150n to=400n
let source_half = isource / 2
set source_half = "$&source_half"
meas tran tsd_rel when i(vhold)=$source_half rise=1 from=150n
let rel_demand_ns = (tsd_rel - 151n) * 1e9
meas tran tsink when v(gn)=$gn_active rise=1 from=400n
let sink_arm_ns = (tsink - 401n) * 1e9
print rel_demand_ns sink_arm_ns
.endc
.end
