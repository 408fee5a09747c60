v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -140 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 840 -520 0 0 {name=p3 lab=DRV}
C {devices/ipin.sym} 40 -520 0 0 {name=p4 lab=MIR}
C {devices/opin.sym} 1740 -550 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 1480 -640 0 1 {name=p6 lab=PGO}
C {devices/iopin.sym} 1060 -640 0 1 {name=p7 lab=INV}
C {devices/iopin.sym} 1000 -400 0 1 {name=p8 lab=GN}
C {devices/iopin.sym} 460 -430 0 1 {name=p9 lab=LOOP}
C {devices/ipin.sym} 40 -240 0 0 {name=p10 lab=NB}
C {devices/ipin.sym} 40 -840 0 0 {name=p11 lab=PB}
C {devices/ipin.sym} 40 -640 0 0 {name=p12 lab=VC}
T {abewake_output} 20 -1060 0 0 0.6 0.6 {}
T {output stage: F2 follower, push-pull M3 and M2, replica loop setting the quiescent current} 20 -1000 0 0 0.3 0.3 {}
L 2 -60 -1100 1840 -1100 {}
L 2 1840 -1100 1840 -60 {}
L 2 -60 -60 1840 -60 {}
L 2 -60 -1100 -60 -60 {}
N 40 -900 220 -900 {lab=VDD}
N 220 -900 380 -900 {lab=VDD}
N 380 -900 940 -900 {lab=VDD}
N 940 -900 1100 -900 {lab=VDD}
N 1100 -900 1260 -900 {lab=VDD}
N 1260 -900 1620 -900 {lab=VDD}
N 40 -140 540 -140 {lab=VSS}
N 540 -140 720 -140 {lab=VSS}
N 720 -140 880 -140 {lab=VSS}
N 880 -140 1100 -140 {lab=VSS}
N 1100 -140 1260 -140 {lab=VSS}
N 1260 -140 1420 -140 {lab=VSS}
N 1420 -140 1620 -140 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -760 0 0 {name=MPB1 L=1 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two PB units:
8.6 uA into X} 230 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -760 0 0 {name=MPB2 L=1 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MPB1} 390 -710 0 0 0.2 0.2 {}
N 220 -900 220 -790 {lab=VDD}
N 380 -900 380 -790 {lab=VDD}
N 40 -840 180 -840 {lab=PB}
N 180 -840 340 -840 {lab=PB}
N 180 -840 180 -760 {lab=PB}
N 340 -840 340 -760 {lab=PB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -580 0 0 {name=M6RA L=1 W=2 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {two copies of M6:
4.3 uA sets the
quiescent current
by ratio} 90 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 360 -580 0 0 {name=M6RB L=1 W=2 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M6RA} 400 -465 0 0 0.2 0.2 {}
N 220 -730 220 -680 {lab=X}
N 220 -680 220 -610 {lab=X}
N 380 -730 380 -680 {lab=X}
N 380 -680 380 -610 {lab=X}
N 220 -680 380 -680 {lab=X}
N 380 -680 540 -680 {lab=X}
N 540 -680 540 -610 {lab=X}
C {devices/lab_wire.sym} 540 -680 0 0 {name=l1 sig_type=std_logic lab=X}
N 40 -520 180 -520 {lab=MIR}
N 180 -520 340 -520 {lab=MIR}
N 180 -580 180 -520 {lab=MIR}
N 340 -580 340 -520 {lab=MIR}
N 220 -550 220 -480 {lab=SRC}
N 380 -550 380 -480 {lab=SRC}
N 220 -480 380 -480 {lab=SRC}
N 380 -480 880 -480 {lab=SRC}
N 880 -480 940 -480 {lab=SRC}
N 880 -480 880 -370 {lab=SRC}
N 940 -550 940 -480 {lab=SRC}
C {devices/lab_wire.sym} 940 -480 0 0 {name=l2 sig_type=std_logic lab=SRC}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -580 0 0 {name=MCG L=0.5 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds X near VDD - 0.3 V,
passes the rest of the
PB current to LOOP} 560 -660 0 0 0.2 0.2 {}
N 40 -640 500 -640 {lab=VC}
N 500 -640 500 -580 {lab=VC}
N 540 -550 540 -430 {lab=LOOP}
N 540 -430 540 -370 {lab=LOOP}
N 460 -430 540 -430 {lab=LOOP}
N 540 -430 720 -430 {lab=LOOP}
N 720 -430 720 -370 {lab=LOOP}
N 720 -430 840 -430 {lab=LOOP}
N 840 -430 840 -340 {lab=LOOP}
C {sky130_fd_pr/nfet3_01v8.sym} 520 -340 0 0 {name=MLS L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one NB unit: M6R
carries 8.6 - 4.3 uA} 330 -290 0 0 0.2 0.2 {}
N 40 -240 500 -240 {lab=NB}
N 500 -340 500 -240 {lab=NB}
N 540 -310 540 -140 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -340 0 0 {name=CLOOP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.13 pF: replica
loop phase margin
74 to 76 deg} 650 -230 0 0 0.2 0.2 {}
N 720 -310 720 -140 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 860 -340 0 0 {name=M7 L=0.5 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks SRC
under the loop} 900 -290 0 0 0.2 0.2 {}
N 880 -310 880 -140 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 920 -760 0 0 {name=M5 L=0.35 W=10 nf=2 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide and short, weak
inversion: INV - SRC =
0.25 V at ss_cold} 960 -860 0 0 0.2 0.2 {}
N 940 -900 940 -790 {lab=VDD}
N 900 -760 900 -710 {lab=INV}
N 900 -710 940 -710 {lab=INV}
N 940 -730 940 -710 {lab=INV}
N 940 -710 940 -680 {lab=INV}
N 940 -680 940 -610 {lab=INV}
N 940 -680 1060 -680 {lab=INV}
N 1060 -760 1060 -680 {lab=INV}
N 1060 -680 1060 -640 {lab=INV}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 920 -580 0 0 {name=M6 L=1 W=2 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half of M6RA + M6RB:
2 uA at balance} 960 -470 0 0 0.2 0.2 {}
N 840 -520 900 -520 {lab=DRV}
N 900 -580 900 -520 {lab=DRV}
N 900 -520 1220 -520 {lab=DRV}
N 1220 -580 1220 -520 {lab=DRV}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -760 0 0 {name=M4 L=0.35 W=10 nf=2 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M5} 1120 -710 0 0 0.2 0.2 {}
N 1100 -900 1100 -790 {lab=VDD}
N 1100 -730 1100 -440 {lab=GN}
N 1100 -440 1100 -400 {lab=GN}
N 1100 -400 1100 -370 {lab=GN}
N 1060 -340 1060 -400 {lab=GN}
N 1060 -400 1100 -400 {lab=GN}
N 1000 -400 1060 -400 {lab=GN}
N 1100 -440 1580 -440 {lab=GN}
N 1580 -440 1580 -340 {lab=GN}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -340 0 0 {name=M1 L=0.5 W=2 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode for M2} 1120 -290 0 0 0.2 0.2 {}
N 1100 -310 1100 -140 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1240 -580 0 0 {name=MF2 L=1 W=8 nf=2 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {copy of F1: PGO = PG
when DRV = MIR} 1280 -680 0 0 0.2 0.2 {}
N 1260 -900 1260 -610 {lab=VDD}
N 1260 -550 1260 -500 {lab=PGO}
N 1260 -500 1260 -370 {lab=PGO}
N 1260 -500 1420 -500 {lab=PGO}
N 1420 -500 1420 -370 {lab=PGO}
N 1420 -500 1540 -500 {lab=PGO}
N 1540 -500 1540 -640 {lab=PGO}
N 1540 -640 1540 -760 {lab=PGO}
N 1480 -640 1540 -640 {lab=PGO}
N 1540 -760 1580 -760 {lab=PGO}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -340 0 0 {name=MF2S1 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two NB units,
as F1} 1280 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -340 0 0 {name=MF2S2 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches
MF2S1} 1440 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l3 sig_type=std_logic lab=NB}
N 1180 -260 1220 -260 {lab=NB}
N 1220 -260 1380 -260 {lab=NB}
N 1220 -340 1220 -260 {lab=NB}
N 1380 -340 1380 -260 {lab=NB}
N 1260 -310 1260 -140 {lab=VSS}
N 1420 -310 1420 -140 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -760 0 0 {name=M3 L=0.5 W=10 nf=2 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short L: 112 uA at ss_cold
with PGO near 0.15 V,
about 31 uA at balance} 1640 -700 0 0 0.2 0.2 {}
N 1620 -900 1620 -790 {lab=VDD}
N 1620 -730 1620 -550 {lab=OUT}
N 1620 -550 1620 -370 {lab=OUT}
N 1620 -550 1740 -550 {lab=OUT}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -340 0 0 {name=M2 L=0.5 W=24 nf=12 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {12 x M1: 25 uA at balance,
Vdsat under 0.2 V
at 148 uA} 1640 -290 0 0 0.2 0.2 {}
N 1620 -310 1620 -140 {lab=VSS}
