v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {abewake_bias} 120 -760 0 0 0.6 0.6 {}
T {typed out by typeout_bias_clamp.py; change the script, then run it} 120 -700 0 0 0.2 0.2 {}
T {PD inverter, L 0.5 um: off, it
leaks 0.2 nA at ff_hot (57 nA at 0.15)} 290 -450 0 0 0.2 0.2 {}
T {PD inverter, only gates load PDB} 290 -170 0 0 0.2 0.2 {}
T {reference diode, one NB unit
about 4.3 uA at tt} 650 -170 0 0 0.2 0.2 {}
T {MTGP, MTGN: gate from the diode to NB
both halves, because NB sits near 0.65 to 0.7 V} 700 -560 0 0 0.2 0.2 {}
T {NB to VSS in power-down
turns every mirror off} 1070 -170 0 0 0.2 0.2 {}
T {PB diode, drives two
replica source gates} 1270 -450 0 0 0.2 0.2 {}
T {one NB unit into the PB diode} 1270 -170 0 0 0.2 0.2 {}
T {PB to VDD in power-down} 1530 -450 0 0 0.2 0.2 {}
T {narrow and long, so VC holds
the replica drain near VDD - 0.3 V} 1790 -450 0 0 0.2 0.2 {}
T {one NB unit into the VC diode} 1790 -170 0 0 0.2 0.2 {}
T {VC to VDD in power-down} 2050 -450 0 0 0.2 0.2 {}
N 260 -450 260 -340 {lab=PDB}
N 260 -340 260 -230 {lab=PDB}
N 220 -480 220 -340 {lab=PD}
N 220 -340 220 -200 {lab=PD}
N 140 -340 220 -340 {lab=PD}
N 260 -340 340 -340 {lab=PDB}
N 580 -280 580 -200 {lab=IBIAS}
N 580 -280 620 -280 {lab=IBIAS}
N 620 -280 620 -230 {lab=IBIAS}
N 620 -340 620 -280 {lab=IBIAS}
N 520 -340 620 -340 {lab=IBIAS}
N 620 -340 780 -340 {lab=IBIAS}
N 780 -420 860 -420 {lab=VDD}
N 780 -260 860 -260 {lab=VSS}
N 780 -390 780 -340 {lab=IBIAS}
N 780 -340 780 -290 {lab=IBIAS}
N 780 -450 940 -450 {lab=NB}
N 940 -450 940 -340 {lab=NB}
N 780 -230 940 -230 {lab=NB}
N 940 -340 940 -230 {lab=NB}
N 940 -340 1040 -340 {lab=NB}
N 1040 -340 1040 -230 {lab=NB}
N 1040 -340 1120 -340 {lab=NB}
N 1200 -480 1200 -400 {lab=PB}
N 1200 -400 1240 -400 {lab=PB}
N 1240 -450 1240 -400 {lab=PB}
N 1240 -400 1240 -340 {lab=PB}
N 1240 -340 1240 -230 {lab=PB}
N 1240 -340 1500 -340 {lab=PB}
N 1500 -450 1500 -340 {lab=PB}
N 1500 -340 1580 -340 {lab=PB}
N 1720 -480 1720 -400 {lab=VC}
N 1720 -400 1760 -400 {lab=VC}
N 1760 -450 1760 -400 {lab=VC}
N 1760 -400 1760 -340 {lab=VC}
N 1760 -340 1760 -230 {lab=VC}
N 1760 -340 2020 -340 {lab=VC}
N 2020 -450 2020 -340 {lab=VC}
N 2020 -340 2100 -340 {lab=VC}
N 260 -510 260 -480 {lab=VDD}
N 260 -640 260 -510 {lab=VDD}
N 1240 -510 1240 -480 {lab=VDD}
N 1240 -640 1240 -510 {lab=VDD}
N 1500 -510 1500 -480 {lab=VDD}
N 1500 -640 1500 -510 {lab=VDD}
N 1760 -510 1760 -480 {lab=VDD}
N 1760 -640 1760 -510 {lab=VDD}
N 2020 -510 2020 -480 {lab=VDD}
N 2020 -640 2020 -510 {lab=VDD}
N 260 -200 260 -170 {lab=VSS}
N 260 -170 260 -40 {lab=VSS}
N 620 -200 620 -170 {lab=VSS}
N 620 -170 620 -40 {lab=VSS}
N 1040 -200 1040 -170 {lab=VSS}
N 1040 -170 1040 -40 {lab=VSS}
N 1240 -200 1240 -170 {lab=VSS}
N 1240 -170 1240 -40 {lab=VSS}
N 1760 -200 1760 -170 {lab=VSS}
N 1760 -170 1760 -40 {lab=VSS}
N 120 -640 260 -640 {lab=VDD}
N 260 -640 1240 -640 {lab=VDD}
N 1240 -640 1500 -640 {lab=VDD}
N 1500 -640 1760 -640 {lab=VDD}
N 1760 -640 2020 -640 {lab=VDD}
N 120 -40 260 -40 {lab=VSS}
N 260 -40 620 -40 {lab=VSS}
N 620 -40 1040 -40 {lab=VSS}
N 1040 -40 1240 -40 {lab=VSS}
N 1240 -40 1760 -40 {lab=VSS}
C {devices/iopin.sym} 120 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -40 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 520 -340 0 1 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 140 -340 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 340 -340 0 0 {name=p5 lab=PDB}
C {devices/opin.sym} 1120 -340 0 0 {name=p6 lab=NB}
C {devices/opin.sym} 1580 -340 0 0 {name=p7 lab=PB}
C {devices/opin.sym} 2100 -340 0 0 {name=p8 lab=VC}
C {sky130_fd_pr/pfet_01v8.sym} 240 -480 0 0 {name=MINVP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MINVN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -420 0 0 {name=MTGP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -260 0 0 {name=MTGN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -420 0 0 {name=l1 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 740 -260 0 0 {name=l2 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -200 0 0 {name=MNBOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l5 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -480 0 0 {name=MPBD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -200 0 0 {name=MPBN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -480 0 0 {name=MPBOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1460 -480 0 0 {name=l7 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -480 0 0 {name=MVCD L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 0 0 {name=MVCN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -480 0 0 {name=MVCOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l8 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1980 -480 0 0 {name=l9 sig_type=std_logic lab=PDB}
