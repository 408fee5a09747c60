v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -840 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 520 -1160 0 1 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 40 -1160 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 320 -1160 0 0 {name=p5 lab=PDB}
C {devices/opin.sym} 1180 -1160 0 0 {name=p6 lab=NB}
C {devices/opin.sym} 580 -460 0 0 {name=p7 lab=PB}
C {devices/opin.sym} 1100 -460 0 0 {name=p8 lab=VC}
T {abewake_bias} 20 -1640 0 0 0.6 0.6 {}
T {bias: PD inverter, reference diode gated onto NB, PB and VC diodes fed by NB units} 20 -1580 0 0 0.3 0.3 {}
L 2 -120 -1680 1300 -1680 {}
L 2 1300 -1680 1300 -20 {}
L 2 -120 -20 1300 -20 {}
L 2 -120 -1680 -120 -20 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -1340 0 0 {name=MINVP L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PD inverter, L 0.5 um: off, it
leaks 0.2 nA at ff_hot
(57 nA at L 0.15)} 250 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -1000 0 0 {name=MINVN L=0.5 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {PD inverter, only
gates load PDB} 250 -960 0 0 0.2 0.2 {}
N 40 -1480 220 -1480 {lab=VDD}
N 220 -1480 220 -1370 {lab=VDD}
N 40 -1160 180 -1160 {lab=PD}
N 180 -1340 180 -1160 {lab=PD}
N 180 -1160 180 -1000 {lab=PD}
N 220 -1310 220 -1160 {lab=PDB}
N 220 -1160 220 -1030 {lab=PDB}
N 220 -1160 320 -1160 {lab=PDB}
N 220 -970 220 -840 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -1000 0 0 {name=MD L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference diode, one NB
unit, about 4.3 uA at tt} 670 -960 0 0 0.2 0.2 {}
N 520 -1160 640 -1160 {lab=IBIAS}
N 600 -1000 600 -1060 {lab=IBIAS}
N 600 -1060 640 -1060 {lab=IBIAS}
N 640 -1030 640 -1060 {lab=IBIAS}
N 640 -1060 640 -1160 {lab=IBIAS}
N 640 -970 640 -840 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -1280 0 0 {name=MTGP L=0.15 W=2 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -1040 0 0 {name=MTGN L=0.15 W=2 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MTGP, MTGN: gate from the diode
to NB; both halves, because NB
sits near 0.65 to 0.7 V} 700 -1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -1280 0 0 {name=l1 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 740 -1040 0 0 {name=l2 sig_type=std_logic lab=PDB}
N 780 -1280 740 -1280 {lab=PD}
N 780 -1040 740 -1040 {lab=PDB}
N 640 -1160 820 -1160 {lab=IBIAS}
N 820 -1250 820 -1160 {lab=IBIAS}
N 820 -1160 820 -1070 {lab=IBIAS}
N 820 -1310 820 -1340 {lab=NB}
N 820 -1340 940 -1340 {lab=NB}
N 940 -1340 940 -1160 {lab=NB}
N 820 -1010 820 -980 {lab=NB}
N 820 -980 940 -980 {lab=NB}
N 940 -980 940 -1160 {lab=NB}
N 940 -1160 1080 -1160 {lab=NB}
N 1080 -1160 1180 -1160 {lab=NB}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 -1000 0 0 {name=MNBOFF L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB to VSS in power-down,
turns every mirror off} 1100 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1010 -1000 0 0 {name=l3 sig_type=std_logic lab=PD}
N 1040 -1000 1010 -1000 {lab=PD}
N 1080 -1030 1080 -1160 {lab=NB}
N 1080 -970 1080 -840 {lab=VSS}
N 40 -840 220 -840 {lab=VSS}
N 220 -840 640 -840 {lab=VSS}
N 640 -840 1080 -840 {lab=VSS}
C {devices/lab_pin.sym} 40 -720 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l6 sig_type=std_logic lab=NB}
N 40 -720 260 -720 {lab=VDD}
N 260 -720 500 -720 {lab=VDD}
N 500 -720 780 -720 {lab=VDD}
N 780 -720 1020 -720 {lab=VDD}
N 40 -80 260 -80 {lab=VSS}
N 260 -80 780 -80 {lab=VSS}
N 40 -400 220 -400 {lab=NB}
N 220 -400 740 -400 {lab=NB}
N 220 -400 220 -240 {lab=NB}
N 740 -400 740 -240 {lab=NB}
C {sky130_fd_pr/pfet3_01v8.sym} 240 -580 0 0 {name=MPBD L=1 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PB diode, drives two
replica source gates} 280 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 240 -240 0 0 {name=MPBN L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one NB unit into
the PB diode} 280 -190 0 0 0.2 0.2 {}
N 260 -720 260 -610 {lab=VDD}
N 220 -580 220 -520 {lab=PB}
N 220 -520 260 -520 {lab=PB}
N 260 -550 260 -520 {lab=PB}
N 260 -520 260 -460 {lab=PB}
N 260 -460 260 -270 {lab=PB}
N 260 -210 260 -80 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -580 0 0 {name=MPBOFF L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PB to VDD in
power-down} 520 -530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -520 0 0 {name=l7 sig_type=std_logic lab=PDB}
N 460 -580 460 -520 {lab=PDB}
N 500 -720 500 -610 {lab=VDD}
N 500 -550 500 -460 {lab=PB}
N 260 -460 500 -460 {lab=PB}
N 500 -460 580 -460 {lab=PB}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -580 0 0 {name=MVCD L=2 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {narrow and long, so VC
holds the replica drain
near VDD - 0.3 V} 800 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 760 -240 0 0 {name=MVCN L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one NB unit into
the VC diode} 800 -190 0 0 0.2 0.2 {}
N 780 -720 780 -610 {lab=VDD}
N 740 -580 740 -520 {lab=VC}
N 740 -520 780 -520 {lab=VC}
N 780 -550 780 -520 {lab=VC}
N 780 -520 780 -460 {lab=VC}
N 780 -460 780 -270 {lab=VC}
N 780 -210 780 -80 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -580 0 0 {name=MVCOFF L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {VC to VDD in
power-down} 1040 -530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l8 sig_type=std_logic lab=PDB}
N 980 -580 980 -520 {lab=PDB}
N 1020 -720 1020 -610 {lab=VDD}
N 1020 -550 1020 -460 {lab=VC}
N 780 -460 1020 -460 {lab=VC}
N 1020 -460 1100 -460 {lab=VC}
