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
C {devices/opin.sym} 3200 -1100 0 0 {name=p9 lab=RDY}
T {abewake_bias} 20 -1640 0 0 0.6 0.6 {}
T {bias: PD inverter, reference diode gated onto NB, PB and VC diodes fed by NB units,
NB precharge and ready detector} 20 -1580 0 0 0.3 0.3 {}
L 2 -120 -1680 3300 -1680 {}
L 2 3300 -1680 3300 -20 {}
L 2 -120 -20 3300 -20 {}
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
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -1360 0 1 {name=MPFS L=0.5 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enables the precharge after
power-down; 0.5 um long,
because it stands off the
full supply in power-down
and a 0.15 um pfet leaks
about 200 nA at ff_hot} 1250 -1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -1360 0 1 {name=l9 sig_type=std_logic lab=PD}
N 1580 -1360 1620 -1360 {lab=PD}
N 1540 -1390 1540 -1480 {lab=VDD}
N 1540 -1330 1540 -1230 {lab=PFD}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 -1200 0 1 {name=MPF L=0.5 W=2 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {precharge follower, about
100 uA brings the 1.4 pF of NB
to the detector level in about
10 ns; stops NB a VGS below CHG} 1340 -1300 0 0 0.2 0.2 {}
N 1540 -1170 1540 -1100 {lab=NB}
N 1540 -1100 1500 -1100 {lab=NB}
C {devices/lab_pin.sym} 1500 -1100 0 0 {name=l10 sig_type=std_logic lab=NB}
N 1580 -1200 1820 -1200 {lab=CHG}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 -1360 0 0 {name=MCHGR L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets CHG to VDD in
power-down, so the follower
starts at full drive; minimum
size, it only holds a gate} 1850 -1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1740 -1360 0 0 {name=l11 sig_type=std_logic lab=PDB}
N 1780 -1360 1740 -1360 {lab=PDB}
N 1820 -1390 1820 -1480 {lab=VDD}
N 1820 -1330 1820 -1200 {lab=CHG}
N 1820 -1200 1820 -1100 {lab=CHG}
N 1820 -1100 2120 -1100 {lab=CHG}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -1360 0 0 {name=MLD1S L=0.5 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switches the load off
once ready, so the detector
draws nothing when active} 2150 -1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -1360 0 0 {name=l12 sig_type=std_logic lab=RDY}
N 2080 -1360 2040 -1360 {lab=RDY}
N 2120 -1390 2120 -1480 {lab=VDD}
N 2120 -1330 2120 -1230 {lab=L1}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -1200 0 0 {name=MLD1 L=16 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {detector load, about 0.7 uA
at tt (0.38 to 1.1 uA over
the corners); a long pfet,
so the current is small} 2150 -1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -1200 0 0 {name=l13 sig_type=std_logic lab=PD}
N 2080 -1200 2040 -1200 {lab=PD}
N 2120 -1170 2120 -1100 {lab=CHG}
N 2120 -1100 2120 -1030 {lab=CHG}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -1000 0 0 {name=MDET1 L=1 W=2.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {precharge detector, MD's
type and length; 2.5 um
wide, so with its load the
precharge ends near 25 % of
the diode current at tt} 2150 -930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -1000 0 0 {name=l14 sig_type=std_logic lab=NB}
N 2080 -1000 2040 -1000 {lab=NB}
N 2120 -970 2120 -840 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 -1360 0 0 {name=MRST L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets RDYB to VDD in
power-down; minimum size} 2450 -1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 -1360 0 0 {name=l15 sig_type=std_logic lab=PDB}
N 2380 -1360 2340 -1360 {lab=PDB}
N 2420 -1390 2420 -1480 {lab=VDD}
N 2420 -1330 2420 -1100 {lab=RDYB}
N 2420 -1100 2720 -1100 {lab=RDYB}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 -1360 0 0 {name=MLD2S L=0.5 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switches the load off once
ready, which also latches
RDY until power-down} 2750 -1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 -1360 0 0 {name=l16 sig_type=std_logic lab=RDY}
N 2680 -1360 2640 -1360 {lab=RDY}
N 2720 -1390 2720 -1480 {lab=VDD}
N 2720 -1330 2720 -1230 {lab=L2}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 -1200 0 0 {name=MLD2 L=16 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ready detector load,
as MLD1} 2750 -1130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 -1200 0 0 {name=l17 sig_type=std_logic lab=PD}
N 2680 -1200 2640 -1200 {lab=PD}
N 2720 -1170 2720 -1100 {lab=RDYB}
N 2720 -1100 2720 -1030 {lab=RDYB}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 -1000 0 0 {name=MDET2 L=1 W=1.25 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ready detector, half of
MDET1, so it trips at twice
the precharge detector's
current; only IBIAS brings
NB there, so a late reference
holds the release back} 2750 -930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2640 -1000 0 0 {name=l18 sig_type=std_logic lab=NB}
N 2680 -1000 2640 -1000 {lab=NB}
N 2720 -970 2720 -840 {lab=VSS}
N 2720 -1100 2980 -1100 {lab=RDYB}
C {sky130_fd_pr/pfet3_01v8.sym} 3000 -1200 0 0 {name=MRDYP L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter to RDY; 0.5 um
long against its leakage
in power-down} 3050 -1310 0 0 0.2 0.2 {}
N 2980 -1200 2980 -1100 {lab=RDYB}
N 2980 -1100 2980 -1000 {lab=RDYB}
N 3020 -1230 3020 -1480 {lab=VDD}
N 3020 -1170 3020 -1100 {lab=RDY}
N 3020 -1100 3020 -1030 {lab=RDY}
N 3020 -1100 3200 -1100 {lab=RDY}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 -1000 0 0 {name=MRDYN L=0.15 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter to RDY} 3050 -945 0 0 0.2 0.2 {}
N 3020 -970 3020 -840 {lab=VSS}
C {devices/lab_pin.sym} 1500 -1480 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 1500 -1480 1540 -1480 {lab=VDD}
N 1540 -1480 1820 -1480 {lab=VDD}
N 1820 -1480 2120 -1480 {lab=VDD}
N 2120 -1480 2420 -1480 {lab=VDD}
N 2420 -1480 2720 -1480 {lab=VDD}
N 2720 -1480 3020 -1480 {lab=VDD}
C {devices/lab_pin.sym} 2060 -840 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 2060 -840 2120 -840 {lab=VSS}
N 2120 -840 2720 -840 {lab=VSS}
N 2720 -840 3020 -840 {lab=VSS}
C {devices/lab_wire.sym} 1540 -1280 3 0 {name=l25 sig_type=std_logic lab=PFD}
C {devices/lab_wire.sym} 1960 -1100 0 0 {name=l26 sig_type=std_logic lab=CHG}
C {devices/lab_wire.sym} 2120 -1280 3 0 {name=l27 sig_type=std_logic lab=L1}
C {devices/lab_wire.sym} 2560 -1100 0 0 {name=l28 sig_type=std_logic lab=RDYB}
C {devices/lab_wire.sym} 2720 -1280 3 0 {name=l29 sig_type=std_logic lab=L2}
