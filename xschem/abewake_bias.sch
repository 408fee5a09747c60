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
T {bias: PD inverter, reference diode gated onto NB, PB and VC diodes fed by NB units,
NB precharge, and ready detector against a resistor-referenced current} 20 -1580 0 0 0.3 0.3 {}
L 2 -120 -1680 5700 -1680 {}
L 2 5700 -1680 5700 -20 {}
L 2 -120 -20 5700 -20 {}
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
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -1360 0 0 {name=MLP L=2 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reference diode PL;
2 um long, so the
mirror copies hold
their ratio at any VDD} 1440 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 -1250 0 0 {name=MLL L=1 W=8 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt follower on NB, about 5 uA
at the final NB; its VGS stands
below MD's, so the resistor
sets the current and NB
hardly moves it} 1560 -1285 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 -1250 0 0 {name=l41 sig_type=std_logic lab=NB}
C {sky130_fd_pr/res_high_po.sym} 1420 -1170 0 0 {name=RLA W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1420 -1080 0 0 {name=RLB W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
T {degeneration, two halves of
0.35 x 15 um, about 27 kohm:
the resistor, not VDD, sets
the detector currents} 1560 -1150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 -1170 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -1080 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -950 0 0 {name=MLE L=0.5 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {branch off once RDYB
falls, so it draws
nothing when active} 1560 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -1360 0 0 {name=MLP1 L=2 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge detector load,
0.42 of PL} 2140 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -1000 0 0 {name=MDET1 L=1 W=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {precharge detector, MD's
size; with MLP1 it holds NB
near 25 to 40 % of the
diode current when no
reference comes} 2150 -955 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -1000 0 0 {name=l44 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 -1360 0 0 {name=MCHGR L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets CHG to VDD in
power-down, so the follower
starts at full drive;
minimum size, it only
holds a gate} 2610 -1315 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 -1360 0 0 {name=l45 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet3_01v8.sym} 3060 -1360 0 0 {name=MPFS L=0.5 W=3 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enables the precharge;
0.5 um long against its
off leakage, 3 um wide
for NB within 1 % in
55 ns at ss} 3100 -1455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -1360 0 0 {name=l46 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3060 -1200 0 0 {name=MPF L=0.5 W=2 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {precharge follower, lvt,
so CHG regulates near
1.3 V and MLP1 stays
saturated at 1.62 V} 3110 -1155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3120 -1100 0 1 {name=l47 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet3_01v8.sym} 3600 -1360 0 0 {name=MLP3 L=2 W=0.5 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {timer current, a quarter
of PL} 3640 -1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 -960 0 0 {name=MTR L=0.5 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds T low while
the precharge runs} 3650 -915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4060 -1360 0 0 {name=MTH L=0.5 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latches T high
once RDYB falls} 4110 -1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4060 -1000 0 0 {name=MCT L=2 W=5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {timer capacitor, about 85 fF:
ready waits about 25 ns after
the precharge ends, longer
than NB takes to fall from the
precharge's overshoot when
no reference comes} 4110 -955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 4560 -1360 0 0 {name=MRST L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets RDYB to VDD in
power-down; minimum size} 4610 -1315 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4500 -1360 0 0 {name=l48 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet3_01v8.sym} 5020 -1360 0 0 {name=MLP2 L=2 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ready detector load,
half of PL} 5060 -1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5020 -1100 0 0 {name=MEN L=0.5 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enables the ready
detector once the
timer has run} 5070 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5020 -960 0 0 {name=MDET2 L=1 W=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ready detector, MD's size:
trips near 45 % of the
diode current at tt
(34 to 52 % over corners)} 5070 -915 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4960 -960 0 0 {name=l49 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet3_01v8.sym} 5500 -1200 0 0 {name=MRDYP L=0.5 W=1 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter to RDY; 0.5 um
long against its leakage
in power-down} 5540 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5500 -1000 0 0 {name=MRDYN L=0.15 W=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter to RDY} 5550 -955 0 0 0.2 0.2 {}
C {devices/opin.sym} 5620 -1100 0 0 {name=p9 lab=RDY}
C {devices/lab_wire.sym} 2700 -1420 0 0 {name=l70 sig_type=std_logic lab=PL}
C {devices/lab_wire.sym} 1420 -1210 3 0 {name=l71 sig_type=std_logic lab=LS}
C {devices/lab_wire.sym} 1420 -1125 3 0 {name=l72 sig_type=std_logic lab=LM}
C {devices/lab_wire.sym} 1420 -1015 3 0 {name=l73 sig_type=std_logic lab=LE}
C {devices/lab_wire.sym} 2250 -1200 0 0 {name=l74 sig_type=std_logic lab=CHG}
C {devices/lab_wire.sym} 3080 -1280 3 0 {name=l75 sig_type=std_logic lab=PFD}
C {devices/lab_wire.sym} 3620 -1150 3 0 {name=l76 sig_type=std_logic lab=T}
C {devices/lab_wire.sym} 4700 -1230 0 0 {name=l77 sig_type=std_logic lab=RDYB}
C {devices/lab_wire.sym} 5040 -1030 3 0 {name=l78 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 1340 -1480 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -840 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1420 -1390 1420 -1480 {lab=VDD}
N 1380 -1360 1380 -1300 {lab=PL}
N 1380 -1300 1420 -1300 {lab=PL}
N 1420 -1330 1420 -1300 {lab=PL}
N 1420 -1300 1420 -1280 {lab=PL}
N 1340 -1250 1380 -1250 {lab=NB}
N 1420 -1220 1420 -1200 {lab=LS}
N 1420 -1140 1420 -1110 {lab=LM}
N 1360 -1170 1400 -1170 {lab=VSS}
N 1360 -1080 1400 -1080 {lab=VSS}
N 1420 -1050 1420 -980 {lab=LE}
N 1420 -920 1420 -840 {lab=VSS}
N 2120 -1390 2120 -1480 {lab=VDD}
N 1420 -1300 2000 -1300 {lab=PL}
N 2000 -1300 2000 -1360 {lab=PL}
N 2000 -1360 2080 -1360 {lab=PL}
N 2120 -1330 2120 -1200 {lab=CHG}
N 2120 -1200 2120 -1030 {lab=CHG}
N 2040 -1000 2080 -1000 {lab=NB}
N 2120 -970 2120 -840 {lab=VSS}
N 2580 -1390 2580 -1480 {lab=VDD}
N 2500 -1360 2540 -1360 {lab=PDB}
N 2580 -1330 2580 -1200 {lab=CHG}
N 2120 -1200 2580 -1200 {lab=CHG}
N 3080 -1390 3080 -1480 {lab=VDD}
N 3000 -1360 3040 -1360 {lab=PD}
N 3080 -1330 3080 -1230 {lab=PFD}
N 2580 -1330 2580 -1200 {lab=CHG}
N 2580 -1200 3040 -1200 {lab=CHG}
N 3080 -1170 3080 -1100 {lab=NB}
N 3080 -1100 3120 -1100 {lab=NB}
N 3620 -1390 3620 -1480 {lab=VDD}
N 2000 -1300 2000 -1360 {lab=PL}
N 2000 -1360 2000 -1420 {lab=PL}
N 2000 -1420 3560 -1420 {lab=PL}
N 3560 -1420 3560 -1360 {lab=PL}
N 3560 -1360 3580 -1360 {lab=PL}
N 3620 -1330 3620 -1200 {lab=T}
N 3620 -1200 3620 -1100 {lab=T}
N 3620 -1100 3620 -1080 {lab=T}
N 3620 -1080 3620 -990 {lab=T}
N 3620 -930 3620 -840 {lab=VSS}
N 2580 -1200 2580 -900 {lab=CHG}
N 2580 -900 3540 -900 {lab=CHG}
N 3540 -900 3540 -960 {lab=CHG}
N 3540 -960 3580 -960 {lab=CHG}
N 4080 -1390 4080 -1480 {lab=VDD}
N 4080 -1330 4080 -1200 {lab=T}
N 4080 -1200 3620 -1200 {lab=T}
N 4080 -1030 4110 -1030 {lab=VSS}
N 4110 -1030 4110 -970 {lab=VSS}
N 4110 -970 4080 -970 {lab=VSS}
N 4080 -970 4080 -840 {lab=VSS}
N 4040 -1000 4040 -1080 {lab=T}
N 4040 -1080 3620 -1080 {lab=T}
N 4580 -1390 4580 -1480 {lab=VDD}
N 4500 -1360 4540 -1360 {lab=PDB}
N 5040 -1390 5040 -1480 {lab=VDD}
N 3560 -1420 4980 -1420 {lab=PL}
N 4980 -1420 4980 -1360 {lab=PL}
N 4980 -1360 5000 -1360 {lab=PL}
N 4580 -1330 4580 -1230 {lab=RDYB}
N 4580 -1230 5040 -1230 {lab=RDYB}
N 5040 -1330 5040 -1230 {lab=RDYB}
N 5040 -1230 5040 -1130 {lab=RDYB}
N 3620 -1080 3620 -1100 {lab=T}
N 3620 -1100 5000 -1100 {lab=T}
N 5040 -1070 5040 -990 {lab=DX}
N 4960 -960 5000 -960 {lab=NB}
N 5040 -930 5040 -840 {lab=VSS}
N 5520 -1230 5520 -1480 {lab=VDD}
N 5520 -970 5520 -840 {lab=VSS}
N 5520 -1170 5520 -1100 {lab=RDY}
N 5520 -1100 5520 -1030 {lab=RDY}
N 5040 -1230 5460 -1230 {lab=RDYB}
N 5460 -1230 5460 -1100 {lab=RDYB}
N 5480 -1200 5480 -1100 {lab=RDYB}
N 5480 -1100 5480 -1000 {lab=RDYB}
N 5460 -1100 5480 -1100 {lab=RDYB}
N 5520 -1100 5620 -1100 {lab=RDY}
N 5460 -1100 5460 -870 {lab=RDYB}
N 5460 -870 4020 -870 {lab=RDYB}
N 4020 -870 1360 -870 {lab=RDYB}
N 1360 -870 1360 -950 {lab=RDYB}
N 1360 -950 1380 -950 {lab=RDYB}
N 4020 -870 4020 -1360 {lab=RDYB}
N 4020 -1360 4040 -1360 {lab=RDYB}
N 1340 -1480 1420 -1480 {lab=VDD}
N 1420 -1480 2120 -1480 {lab=VDD}
N 2120 -1480 2580 -1480 {lab=VDD}
N 2580 -1480 3080 -1480 {lab=VDD}
N 3080 -1480 3620 -1480 {lab=VDD}
N 3620 -1480 4080 -1480 {lab=VDD}
N 4080 -1480 4580 -1480 {lab=VDD}
N 4580 -1480 5040 -1480 {lab=VDD}
N 5040 -1480 5520 -1480 {lab=VDD}
N 1340 -840 1420 -840 {lab=VSS}
N 1420 -840 2120 -840 {lab=VSS}
N 2120 -840 3620 -840 {lab=VSS}
N 3620 -840 4080 -840 {lab=VSS}
N 4080 -840 5040 -840 {lab=VSS}
N 5040 -840 5520 -840 {lab=VSS}
