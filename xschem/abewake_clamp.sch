v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -960 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -120 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 2560 -620 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} 2380 -820 0 0 {name=p4 lab=PGO}
C {devices/iopin.sym} 500 -830 0 0 {name=p5 lab=INV}
C {devices/iopin.sym} 540 -760 0 0 {name=p6 lab=GN}
C {devices/iopin.sym} 320 -300 0 0 {name=p7 lab=LOOP}
C {devices/ipin.sym} 40 -240 0 0 {name=p8 lab=PD}
C {devices/ipin.sym} 40 -820 0 0 {name=p9 lab=RDY}
C {devices/ipin.sym} 1100 -400 0 0 {name=p10 lab=DRV}
C {devices/ipin.sym} 40 -560 0 0 {name=p11 lab=MIR}
C {devices/iopin.sym} 2070 -940 0 0 {name=p12 lab=REL}
C {devices/ipin.sym} 40 -440 0 0 {name=p13 lab=NB}
T {abewake_clamp} 20 -1240 0 0 0.6 0.6 {}
T {ordered release: holds INV, GN and the first stage until RDY, then releases PGO, PG and REL once GN is active or the first stage asks for source current, latched until power-down; a fast PG pull-down ends where F1 takes over and is latched off} 20 -1180 0 0 0.3 0.3 {}
L 2 -120 -1280 3540 -1280 {}
L 2 3540 -1280 3540 -20 {}
L 2 -120 -20 3540 -20 {}
L 2 -120 -1280 -120 -20 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -240 0 0 {name=SLOOP L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {LOOP to VSS in power-down,
released with PD so the replica
loop starts with the bias;
minimum size} 240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -880 0 0 {name=MRBP L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRBP, MRBN: inverter to RB;
MRBN 0.5 um long, it stands
off the supply in power-down} 140 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -760 0 0 {name=MRBN L=0.5 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -880 0 0 {name=SINV L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {INV to VDD until ready,
M5 and M4 off} 480 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 440 -700 0 0 {name=SGN L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {GN to VSS until ready,
M1 and M2 off} 480 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -880 0 0 {name=MKR L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets K until
ready; minimum size} 980 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 760 -700 0 0 {name=MGS L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MGS: passes GN to the detector
until released, so the detector's
gate leaves GN afterwards and
costs the sinking path no margin} 660 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -620 0 0 {name=MGDP L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MGDP: holds the detector's
gate at VSS once released} 860 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -760 0 0 {name=MGD L=0.5 W=16 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MGD: GN detector, M2's type
and length; wide, so it trips
while M2 still carries little} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 -700 0 0 {name=MKK L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MKK: keeper, holds the release
until the next power-down} 1680 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 -580 0 0 {name=MKK2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MKK2: disables the keeper
until ready, so the preset wins} 1680 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 -700 0 0 {name=MKW L=8 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MKW: weak sink, about 60 nA
from NB; K still falls in about
0.3 us if neither detector
fires, so the operating point
has one state} 1810 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 -880 0 0 {name=MKP L=0.5 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MKP, MKN: inverter to REL; the
strong pfet puts its threshold
high, so K trips early; MKP 0.5 um
long against leakage in power-down} 1920 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -760 0 0 {name=MKN L=0.15 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 -880 0 0 {name=MKBP L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MKBP, MKBN:
inverter to RELB} 2140 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 -760 0 0 {name=MKBN L=0.5 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 -880 0 0 {name=SPGO L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PGO to VDD until released,
M3 off; minimum size} 2300 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -880 0 0 {name=SPG L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PG to VDD until released,
load off; minimum size} 2500 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -700 0 0 {name=MPD L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MPD: pulls PG down from VDD
in a few ns, where the F1
sinks alone need about 80 ns} 2400 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -580 0 0 {name=MPDS L=0.5 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MPDS: enables the pull-down
once released; 0.5 um long, it
stands off the supply in
power-down} 2400 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2660 -820 0 0 {name=MQS L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQS: disconnects MF1R once
the pull-down has ended, so
it never loads PG} 2640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2660 -700 0 0 {name=MF1R L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MF1R: F1's type; conducts once
PG is a threshold below MIR,
where F1 takes PG over, and
ends the pull-down} 2640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2820 -880 0 0 {name=MQU L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets Q until released;
minimum size} 2800 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 -720 0 0 {name=MQK L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQK: keeper of the
ended pull-down} 3100 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 -600 0 0 {name=MQK2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQK2: enables that
keeper once released} 3100 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 -700 0 0 {name=MQW L=8 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQW: the same for Q,
so the pull-down
always ends} 3000 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 -880 0 0 {name=MQP L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MQP, MQN: inverter to QB;
the weak nfet puts its
threshold above PG at
every corner, so Q flips
once MF1R trips} 3180 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3180 -760 0 0 {name=MQN L=1 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3360 -880 0 0 {name=MQ2P L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MQ2P, MQ2N: inverter
to Q2, drives the
pull-down} 3360 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3360 -760 0 0 {name=MQ2N L=0.5 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -880 0 0 {name=l1 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 180 -760 0 0 {name=l2 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 420 -880 0 0 {name=l3 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 980 -880 0 0 {name=l4 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 780 -670 0 1 {name=l5 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l8 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 1620 -580 0 0 {name=l9 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 2300 -880 0 0 {name=l10 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 2480 -880 0 0 {name=l11 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 2480 -580 0 0 {name=l12 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 2640 -700 0 0 {name=l13 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 2800 -880 0 0 {name=l14 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 2800 -600 0 0 {name=l15 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -670 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -550 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -730 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -550 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3200 -730 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 -730 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 -820 0 0 {name=l26 sig_type=std_logic lab=RB}
C {devices/lab_wire.sym} 1100 -820 0 0 {name=l27 sig_type=std_logic lab=K}
C {devices/lab_wire.sym} 1660 -640 0 0 {name=l30 sig_type=std_logic lab=KK}
C {devices/lab_wire.sym} 2190 -820 0 0 {name=l31 sig_type=std_logic lab=RELB}
C {devices/lab_wire.sym} 2520 -640 0 0 {name=l32 sig_type=std_logic lab=PDS}
C {devices/lab_wire.sym} 2680 -760 0 0 {name=l33 sig_type=std_logic lab=QS}
C {devices/lab_wire.sym} 2760 -850 0 0 {name=l34 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 2840 -660 0 0 {name=l35 sig_type=std_logic lab=QK}
C {devices/lab_wire.sym} 3270 -820 0 0 {name=l36 sig_type=std_logic lab=QB}
C {devices/lab_wire.sym} 2860 -500 0 0 {name=l37 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 880 -620 0 0 {name=l38 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 840 -760 0 0 {name=l40 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l41 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l43 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3020 -670 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 40 -960 220 -960 {lab=VDD}
N 220 -960 460 -960 {lab=VDD}
N 460 -960 1020 -960 {lab=VDD}
N 1020 -960 1180 -960 {lab=VDD}
N 1180 -960 1320 -960 {lab=VDD}
N 1320 -960 2020 -960 {lab=VDD}
N 1180 -960 1180 -780 {lab=VDD}
N 1320 -960 1320 -780 {lab=VDD}
N 2020 -960 2160 -960 {lab=VDD}
N 2160 -960 2340 -960 {lab=VDD}
N 2340 -960 2520 -960 {lab=VDD}
N 2520 -960 2840 -960 {lab=VDD}
N 2840 -960 3200 -960 {lab=VDD}
N 3200 -960 3380 -960 {lab=VDD}
N 220 -960 220 -910 {lab=VDD}
N 460 -960 460 -910 {lab=VDD}
N 1020 -960 1020 -910 {lab=VDD}
N 2020 -960 2020 -910 {lab=VDD}
N 2160 -960 2160 -910 {lab=VDD}
N 2340 -960 2340 -910 {lab=VDD}
N 2520 -960 2520 -910 {lab=VDD}
N 2840 -960 2840 -910 {lab=VDD}
N 3200 -960 3200 -910 {lab=VDD}
N 3380 -960 3380 -910 {lab=VDD}
N 40 -120 220 -120 {lab=VSS}
N 220 -120 220 -210 {lab=VSS}
N 40 -240 180 -240 {lab=PD}
N 220 -270 220 -300 {lab=LOOP}
N 220 -300 320 -300 {lab=LOOP}
N 40 -820 180 -820 {lab=RDY}
N 180 -880 180 -820 {lab=RDY}
N 180 -820 180 -760 {lab=RDY}
N 220 -850 220 -820 {lab=RB}
N 220 -820 220 -790 {lab=RB}
N 220 -820 320 -820 {lab=RB}
N 320 -820 320 -700 {lab=RB}
N 320 -700 420 -700 {lab=RB}
N 460 -850 460 -830 {lab=INV}
N 460 -830 500 -830 {lab=INV}
N 460 -730 460 -760 {lab=GN}
N 460 -760 540 -760 {lab=GN}
N 780 -730 780 -760 {lab=GD}
N 780 -760 920 -760 {lab=GD}
N 920 -760 980 -760 {lab=GD}
N 920 -760 920 -650 {lab=GD}
N 1020 -850 1020 -820 {lab=K}
N 1020 -820 1020 -790 {lab=K}
N 1660 -820 1660 -730 {lab=K}
N 1660 -820 1820 -820 {lab=K}
N 1820 -820 1820 -730 {lab=K}
N 1820 -820 1980 -820 {lab=K}
N 1980 -880 1980 -820 {lab=K}
N 1980 -820 1980 -760 {lab=K}
N 1660 -670 1660 -610 {lab=KK}
N 2020 -850 2020 -820 {lab=REL}
N 2020 -820 2020 -790 {lab=REL}
N 2020 -820 2070 -820 {lab=REL}
N 2070 -820 2120 -820 {lab=REL}
N 2070 -820 2070 -940 {lab=REL}
N 2120 -880 2120 -820 {lab=REL}
N 2120 -820 2120 -760 {lab=REL}
N 2160 -850 2160 -820 {lab=RELB}
N 2160 -820 2160 -790 {lab=RELB}
N 2160 -820 2220 -820 {lab=RELB}
N 2220 -820 2220 -520 {lab=RELB}
N 2220 -520 1100 -520 {lab=RELB}
N 1100 -520 720 -520 {lab=RELB}
N 720 -520 720 -700 {lab=RELB}
N 720 -700 740 -700 {lab=RELB}
N 2340 -850 2340 -820 {lab=PGO}
N 2340 -820 2380 -820 {lab=PGO}
N 2520 -850 2520 -790 {lab=PG}
N 2520 -790 2520 -730 {lab=PG}
N 2520 -790 2560 -790 {lab=PG}
N 2560 -790 2560 -650 {lab=PG}
N 2560 -650 2560 -620 {lab=PG}
N 2560 -650 2680 -650 {lab=PG}
N 2680 -650 2680 -670 {lab=PG}
N 2520 -670 2520 -610 {lab=PDS}
N 2680 -790 2680 -730 {lab=QS}
N 2680 -850 2840 -850 {lab=Q}
N 2840 -850 2840 -800 {lab=Q}
N 2840 -800 2840 -750 {lab=Q}
N 2840 -800 3020 -800 {lab=Q}
N 3020 -800 3020 -730 {lab=Q}
N 3020 -800 3160 -800 {lab=Q}
N 3160 -880 3160 -800 {lab=Q}
N 3160 -800 3160 -760 {lab=Q}
N 2840 -690 2840 -630 {lab=QK}
N 3200 -850 3200 -820 {lab=QB}
N 3200 -820 3200 -790 {lab=QB}
N 3200 -820 3240 -820 {lab=QB}
N 3240 -820 3340 -820 {lab=QB}
N 3340 -880 3340 -820 {lab=QB}
N 3340 -820 3340 -760 {lab=QB}
N 3240 -820 3240 -540 {lab=QB}
N 3240 -540 2760 -540 {lab=QB}
N 2760 -540 2760 -720 {lab=QB}
N 2760 -720 2800 -720 {lab=QB}
N 3380 -850 3380 -820 {lab=Q2}
N 3380 -820 3380 -790 {lab=Q2}
N 3380 -820 3440 -820 {lab=Q2}
N 3440 -820 3440 -500 {lab=Q2}
N 3440 -500 2620 -500 {lab=Q2}
N 2620 -500 2460 -500 {lab=Q2}
N 2460 -500 2460 -700 {lab=Q2}
N 2460 -700 2480 -700 {lab=Q2}
N 2620 -500 2620 -820 {lab=Q2}
N 2620 -820 2640 -820 {lab=Q2}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -750 0 0 {name=MSL L=8 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MSL: the detector's load,
1 to 2 uA; weak, so MSD
pulls DM down as soon as
it conducts} 1420 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -660 0 0 {name=MSDS L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -560 0 0 {name=MSDS2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1160 -460 0 0 {name=MSD L=0.5 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MSDS: keeps the source-demand
detector off until ready} 1100 -380 0 0 0.2 0.2 {}
T {MSDS2: disconnects the detector
once released, so it never
loads DRV} 1100 -310 0 0 0.2 0.2 {}
T {MSD: source-demand detector;
with DRV a threshold below MIR
the first stage asks for source
current and GN stays low, so the
release goes ahead without GN} 1100 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1140 -750 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -660 0 0 {name=l6 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1140 -460 0 0 {name=l7 sig_type=std_logic lab=MIR}
N 1180 -720 1180 -705 {lab=DM}
N 1180 -705 1180 -690 {lab=DM}
N 1180 -705 1280 -705 {lab=DM}
C {devices/lab_wire.sym} 1230 -705 0 0 {name=l47 sig_type=std_logic lab=DM}
N 1180 -630 1180 -590 {lab=SD2}
C {devices/lab_wire.sym} 1180 -610 0 0 {name=l28 sig_type=std_logic lab=SD2}
N 1180 -530 1180 -490 {lab=SD}
C {devices/lab_wire.sym} 1180 -510 0 0 {name=l29 sig_type=std_logic lab=SD}
N 1100 -400 1180 -400 {lab=DRV}
N 1180 -400 1180 -430 {lab=DRV}
N 1100 -520 1100 -560 {lab=RELB}
N 1100 -560 1140 -560 {lab=RELB}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -750 0 0 {name=MDIP L=0.5 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -660 0 0 {name=MDIN L=1 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MDIP, MDIN: inverter to DMB;
the strong pfet puts its threshold
high, because DM falls only to DRV;
MDIP 0.5 um long against leakage
in power-down} 1420 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1280 -750 1280 -705 {lab=DM}
N 1280 -705 1280 -660 {lab=DM}
N 1320 -720 1320 -705 {lab=DMB}
N 1320 -705 1320 -690 {lab=DMB}
N 1320 -705 1420 -705 {lab=DMB}
C {devices/lab_wire.sym} 1380 -705 0 0 {name=l50 sig_type=std_logic lab=DMB}
C {sky130_fd_pr/nfet3_01v8.sym} 1440 -705 0 0 {name=MSN L=0.5 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MSN: pulls K down through its
gate, so no current flows between
DRV and K; 0.5 um long, it stands
off the supply in power-down} 1400 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -675 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1460 -735 1460 -820 {lab=K}
N 1020 -820 1460 -820 {lab=K}
N 1460 -820 1660 -820 {lab=K}
