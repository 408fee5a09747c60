v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -80 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 400 -460 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} 640 -460 0 0 {name=p4 lab=PGO}
C {devices/iopin.sym} 880 -460 0 0 {name=p5 lab=INV}
C {devices/iopin.sym} 400 -250 0 0 {name=p6 lab=GN}
C {devices/iopin.sym} 640 -250 0 0 {name=p7 lab=LOOP}
C {devices/ipin.sym} 40 -280 0 0 {name=p8 lab=PD}
C {devices/ipin.sym} 40 -380 0 0 {name=p9 lab=PDB}
T {abewake_clamp} 20 -780 0 0 0.6 0.6 {}
T {power-down clamp: every gate of the load and the output stage to its off rail} 20 -720 0 0 0.3 0.3 {}
L 2 -120 -820 1020 -820 {}
L 2 1020 -820 1020 -20 {}
L 2 -120 -20 1020 -20 {}
L 2 -120 -820 -120 -20 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -520 0 0 {name=SPG L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PG to VDD in power-down,
load off; minimum size,
it only holds a gate} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 540 -520 0 0 {name=SPGO L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PGO to VDD in power-down,
M3 off; minimum size,
it only holds a gate} 580 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -520 0 0 {name=SINV L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {INV to VDD in power-down,
M5 and M4 off; minimum
size, it only holds a gate} 820 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -200 0 0 {name=SGN L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {GN to VSS in power-down,
M1 and M2 off; minimum
size, it only holds a gate} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 540 -200 0 0 {name=SLOOP L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {LOOP to VSS in power-down,
M7 off; minimum size,
it only holds a gate} 580 -160 0 0 0.2 0.2 {}
N 40 -640 320 -640 {lab=VDD}
N 320 -640 560 -640 {lab=VDD}
N 560 -640 800 -640 {lab=VDD}
N 320 -640 320 -550 {lab=VDD}
N 560 -640 560 -550 {lab=VDD}
N 800 -640 800 -550 {lab=VDD}
N 320 -490 320 -460 {lab=PG}
N 320 -460 400 -460 {lab=PG}
N 560 -490 560 -460 {lab=PGO}
N 560 -460 640 -460 {lab=PGO}
N 800 -490 800 -460 {lab=INV}
N 800 -460 880 -460 {lab=INV}
N 40 -380 280 -380 {lab=PDB}
N 280 -380 520 -380 {lab=PDB}
N 520 -380 760 -380 {lab=PDB}
N 280 -520 280 -380 {lab=PDB}
N 520 -520 520 -380 {lab=PDB}
N 760 -520 760 -380 {lab=PDB}
N 40 -280 280 -280 {lab=PD}
N 280 -280 520 -280 {lab=PD}
N 280 -280 280 -200 {lab=PD}
N 520 -280 520 -200 {lab=PD}
N 320 -230 320 -250 {lab=GN}
N 320 -250 400 -250 {lab=GN}
N 560 -230 560 -250 {lab=LOOP}
N 560 -250 640 -250 {lab=LOOP}
N 320 -170 320 -80 {lab=VSS}
N 560 -170 560 -80 {lab=VSS}
N 40 -80 320 -80 {lab=VSS}
N 320 -80 560 -80 {lab=VSS}
