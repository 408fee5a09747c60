* abewake device figures at the sizes used
Vdd vdd 0 {vdd}

* load, pfet 12/2 at the balanced side current of one device
Xload pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Iload pg 0 5.2u

* follower F1, lvt 8/1 nf=2 at two NB units, gate at 1.0 V
Vgate gate 0 1.0
Xfollower vdd gate fsrc 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ifollower fsrc 0 8.6u

* input device, lvt 5/2 at a quarter of half the tail, source at 0.45 V
Vsource psrc 0 0.45
Xpair pgate pgate psrc 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ipair vdd pgate 2.6u

* NB unit, nfet 4/1 at the reference current
Xunit nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iunit vdd nb 4.3u

* inverter load M5, pfet 10/0.35 nf=2 at the balanced inverter current
Xinverter inv inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Iinverter inv 0 2u

* degeneration and nulling resistors, Miller capacitor
Xdeg rtop 0 0 sky130_fd_pr__res_high_po W=1.41 L=18
Vres rtop 0 1
Xnull ztop 0 0 sky130_fd_pr__res_high_po W=0.35 L=5
Vnull ztop 0 1
Xmiller ctop 0 sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1
Vcap ctop 0 0 ac 1

.control
set num_threads=1
op
let load_vsg_v = v(vdd) - v(pg)
let follower_vgs_v = v(gate) - v(fsrc)
let pair_vgs_v = v(pgate) - v(psrc)
let unit_vgs_v = v(nb)
let inverter_vsg_v = v(vdd) - v(inv)
let rdeg_kohm = -1/i(vres)/1000
let rz_kohm = -1/i(vnull)/1000
print load_vsg_v follower_vgs_v pair_vgs_v unit_vgs_v inverter_vsg_v rdeg_kohm rz_kohm
ac lin 1 1meg 1meg
let cc_pf = abs(i(vcap))/(2*pi*1e6)*1e12
print cc_pf
.endc
.end
