v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -960 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -120 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1800 -620 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} 1620 -820 0 0 {name=p4 lab=PGO}
C {devices/iopin.sym} 500 -830 0 0 {name=p5 lab=INV}
C {devices/iopin.sym} 540 -760 0 0 {name=p6 lab=GN}
C {devices/iopin.sym} 320 -300 0 0 {name=p7 lab=LOOP}
C {devices/ipin.sym} 40 -240 0 0 {name=p8 lab=PD}
C {devices/ipin.sym} 40 -820 0 0 {name=p9 lab=RDY}
C {devices/ipin.sym} 800 -400 0 0 {name=p10 lab=DRV}
C {devices/ipin.sym} 40 -560 0 0 {name=p11 lab=MIR}
C {devices/iopin.sym} 1310 -940 0 0 {name=p12 lab=REL}
T {abewake_clamp} 20 -1240 0 0 0.6 0.6 {}
T {ordered release: holds INV, GN and the first stage until RDY, then releases PGO, PG and REL once GN is active or the first stage asks for source current, latched until power-down; a fast PG pull-down ends where F1 takes over and is latched off} 20 -1180 0 0 0.3 0.3 {}
L 2 -120 -1280 2600 -1280 {}
L 2 2600 -1280 2600 -20 {}
L 2 -120 -20 2600 -20 {}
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
C {sky130_fd_pr/pfet3_01v8.sym} 700 -880 0 0 {name=MKR L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets K until
ready; minimum size} 680 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -760 0 0 {name=MGD L=0.5 W=16 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MGD: GN detector, M2's type
and length; wide, so it trips
while M2 still carries little} 560 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 860 -700 0 0 {name=MSDS L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MSDS: keeps the source-demand
detector off until ready} 800 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 860 -580 0 0 {name=MSDS2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MSDS2: disconnects the detector
once released, so it never
loads DRV} 800 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 860 -460 0 0 {name=MSD L=0.5 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MSD: source-demand detector;
with DRV a threshold below MIR
the first stage asks for source
current and GN stays low, so the
release goes ahead without GN} 800 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -700 0 0 {name=MKK L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MKK: keeper, holds the release
until the next power-down} 1080 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -580 0 0 {name=MKK2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MKK2: disables the keeper
until ready, so the preset wins} 1080 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -880 0 0 {name=MKP L=0.5 W=4 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MKP, MKN: inverter to REL; the
strong pfet puts its threshold
high, so K trips early; MKP 0.5 um
long against leakage in power-down} 1160 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -760 0 0 {name=MKN L=0.15 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -880 0 0 {name=MKBP L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MKBP, MKBN:
inverter to RELB} 1380 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -760 0 0 {name=MKBN L=0.5 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -880 0 0 {name=SPGO L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PGO to VDD until released,
M3 off; minimum size} 1540 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 -880 0 0 {name=SPG L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PG to VDD until released,
load off; minimum size} 1740 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 -700 0 0 {name=MPD L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MPD: pulls PG down from VDD
in a few ns, where the F1
sinks alone need about 80 ns} 1640 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 -580 0 0 {name=MPDS L=0.5 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MPDS: enables the pull-down
once released; 0.5 um long, it
stands off the supply in
power-down} 1640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -820 0 0 {name=MQS L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQS: disconnects MF1R once
the pull-down has ended, so
it never loads PG} 1880 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 -700 0 0 {name=MF1R L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MF1R: F1's type; conducts once
PG is a threshold below MIR,
where F1 takes PG over, and
ends the pull-down} 1880 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2060 -880 0 0 {name=MQU L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets Q until released;
minimum size} 2040 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 -720 0 0 {name=MQK L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQK: keeper of the
ended pull-down} 2160 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2060 -600 0 0 {name=MQK2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MQK2: enables that
keeper once released} 2160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 -880 0 0 {name=MQP L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MQP, MQN: inverter to QB} 2240 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 -760 0 0 {name=MQN L=0.5 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2420 -880 0 0 {name=MQ2P L=0.5 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MQ2P, MQ2N: inverter
to Q2, drives the
pull-down} 2420 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2420 -760 0 0 {name=MQ2N L=0.5 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -880 0 0 {name=l1 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 180 -760 0 0 {name=l2 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 420 -880 0 0 {name=l3 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 680 -880 0 0 {name=l4 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l5 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 840 -700 0 0 {name=l6 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 840 -460 0 0 {name=l7 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l8 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 1020 -580 0 0 {name=l9 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1540 -880 0 0 {name=l10 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 1720 -880 0 0 {name=l11 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=l12 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l13 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 2040 -880 0 0 {name=l14 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 2040 -600 0 0 {name=l15 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -670 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -550 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -730 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -550 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -730 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2440 -730 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 -820 0 0 {name=l26 sig_type=std_logic lab=RB}
C {devices/lab_wire.sym} 800 -820 0 0 {name=l27 sig_type=std_logic lab=K}
C {devices/lab_wire.sym} 880 -640 0 0 {name=l28 sig_type=std_logic lab=SD2}
C {devices/lab_wire.sym} 880 -540 0 0 {name=l29 sig_type=std_logic lab=SD}
C {devices/lab_wire.sym} 1060 -640 0 0 {name=l30 sig_type=std_logic lab=KK}
C {devices/lab_wire.sym} 1430 -820 0 0 {name=l31 sig_type=std_logic lab=RELB}
C {devices/lab_wire.sym} 1760 -640 0 0 {name=l32 sig_type=std_logic lab=PDS}
C {devices/lab_wire.sym} 1920 -760 0 0 {name=l33 sig_type=std_logic lab=QS}
C {devices/lab_wire.sym} 2000 -850 0 0 {name=l34 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 2080 -660 0 0 {name=l35 sig_type=std_logic lab=QK}
C {devices/lab_wire.sym} 2330 -820 0 0 {name=l36 sig_type=std_logic lab=QB}
C {devices/lab_wire.sym} 2100 -500 0 0 {name=l37 sig_type=std_logic lab=Q2}
N 40 -960 220 -960 {lab=VDD}
N 220 -960 460 -960 {lab=VDD}
N 460 -960 720 -960 {lab=VDD}
N 720 -960 1260 -960 {lab=VDD}
N 1260 -960 1400 -960 {lab=VDD}
N 1400 -960 1580 -960 {lab=VDD}
N 1580 -960 1760 -960 {lab=VDD}
N 1760 -960 2080 -960 {lab=VDD}
N 2080 -960 2260 -960 {lab=VDD}
N 2260 -960 2440 -960 {lab=VDD}
N 220 -960 220 -910 {lab=VDD}
N 460 -960 460 -910 {lab=VDD}
N 720 -960 720 -910 {lab=VDD}
N 1260 -960 1260 -910 {lab=VDD}
N 1400 -960 1400 -910 {lab=VDD}
N 1580 -960 1580 -910 {lab=VDD}
N 1760 -960 1760 -910 {lab=VDD}
N 2080 -960 2080 -910 {lab=VDD}
N 2260 -960 2260 -910 {lab=VDD}
N 2440 -960 2440 -910 {lab=VDD}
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
N 720 -850 720 -820 {lab=K}
N 720 -820 720 -790 {lab=K}
N 720 -820 880 -820 {lab=K}
N 880 -820 880 -730 {lab=K}
N 880 -820 1060 -820 {lab=K}
N 1060 -820 1060 -730 {lab=K}
N 1060 -820 1220 -820 {lab=K}
N 1220 -880 1220 -820 {lab=K}
N 1220 -820 1220 -760 {lab=K}
N 880 -670 880 -610 {lab=SD2}
N 880 -550 880 -490 {lab=SD}
N 800 -400 880 -400 {lab=DRV}
N 880 -400 880 -430 {lab=DRV}
N 1060 -670 1060 -610 {lab=KK}
N 1260 -850 1260 -820 {lab=REL}
N 1260 -820 1260 -790 {lab=REL}
N 1260 -820 1310 -820 {lab=REL}
N 1310 -820 1360 -820 {lab=REL}
N 1310 -820 1310 -940 {lab=REL}
N 1360 -880 1360 -820 {lab=REL}
N 1360 -820 1360 -760 {lab=REL}
N 1400 -850 1400 -820 {lab=RELB}
N 1400 -820 1400 -790 {lab=RELB}
N 1400 -820 1460 -820 {lab=RELB}
N 1460 -820 1460 -520 {lab=RELB}
N 1460 -520 800 -520 {lab=RELB}
N 800 -520 800 -580 {lab=RELB}
N 800 -580 840 -580 {lab=RELB}
N 1580 -850 1580 -820 {lab=PGO}
N 1580 -820 1620 -820 {lab=PGO}
N 1760 -850 1760 -790 {lab=PG}
N 1760 -790 1760 -730 {lab=PG}
N 1760 -790 1800 -790 {lab=PG}
N 1800 -790 1800 -650 {lab=PG}
N 1800 -650 1800 -620 {lab=PG}
N 1800 -650 1920 -650 {lab=PG}
N 1920 -650 1920 -670 {lab=PG}
N 1760 -670 1760 -610 {lab=PDS}
N 1920 -790 1920 -730 {lab=QS}
N 1920 -850 2080 -850 {lab=Q}
N 2080 -850 2080 -800 {lab=Q}
N 2080 -800 2080 -750 {lab=Q}
N 2080 -800 2220 -800 {lab=Q}
N 2220 -880 2220 -800 {lab=Q}
N 2220 -800 2220 -760 {lab=Q}
N 2080 -690 2080 -630 {lab=QK}
N 2260 -850 2260 -820 {lab=QB}
N 2260 -820 2260 -790 {lab=QB}
N 2260 -820 2300 -820 {lab=QB}
N 2300 -820 2400 -820 {lab=QB}
N 2400 -880 2400 -820 {lab=QB}
N 2400 -820 2400 -760 {lab=QB}
N 2300 -820 2300 -540 {lab=QB}
N 2300 -540 2000 -540 {lab=QB}
N 2000 -540 2000 -720 {lab=QB}
N 2000 -720 2040 -720 {lab=QB}
N 2440 -850 2440 -820 {lab=Q2}
N 2440 -820 2440 -790 {lab=Q2}
N 2440 -820 2500 -820 {lab=Q2}
N 2500 -820 2500 -500 {lab=Q2}
N 2500 -500 1860 -500 {lab=Q2}
N 1860 -500 1700 -500 {lab=Q2}
N 1700 -500 1700 -700 {lab=Q2}
N 1700 -700 1720 -700 {lab=Q2}
N 1860 -500 1860 -820 {lab=Q2}
N 1860 -820 1880 -820 {lab=Q2}
