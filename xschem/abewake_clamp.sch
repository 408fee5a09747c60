v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {abewake_clamp} 120 -680 0 0 0.6 0.6 {}
T {typed out by typeout_bias_clamp.py; change the script, then run it} 120 -620 0 0 0.2 0.2 {}
T {PG to VDD in power-down, load off
minimum size, it only holds a gate} 330 -410 0 0 0.2 0.2 {}
T {PGO to VDD in power-down, M3 off
minimum size, it only holds a gate} 590 -410 0 0 0.2 0.2 {}
T {INV to VDD in power-down, M5 and M4 off
minimum size, it only holds a gate} 850 -410 0 0 0.2 0.2 {}
T {GN to VSS in power-down, M1 and M2 off
minimum size, it only holds a gate} 1110 -170 0 0 0.2 0.2 {}
T {LOOP to VSS in power-down, M7 off
minimum size, it only holds a gate} 1370 -170 0 0 0.2 0.2 {}
N 300 -470 300 -440 {lab=VDD}
N 300 -560 300 -470 {lab=VDD}
N 300 -410 300 -320 {lab=PG}
N 300 -320 360 -320 {lab=PG}
N 560 -470 560 -440 {lab=VDD}
N 560 -560 560 -470 {lab=VDD}
N 560 -410 560 -320 {lab=PGO}
N 560 -320 620 -320 {lab=PGO}
N 820 -470 820 -440 {lab=VDD}
N 820 -560 820 -470 {lab=VDD}
N 820 -410 820 -320 {lab=INV}
N 820 -320 880 -320 {lab=INV}
N 1080 -200 1080 -170 {lab=VSS}
N 1080 -170 1080 -40 {lab=VSS}
N 1080 -280 1080 -230 {lab=GN}
N 1080 -280 1140 -280 {lab=GN}
N 1340 -200 1340 -170 {lab=VSS}
N 1340 -170 1340 -40 {lab=VSS}
N 1340 -280 1340 -230 {lab=LOOP}
N 1340 -280 1400 -280 {lab=LOOP}
N 120 -560 300 -560 {lab=VDD}
N 300 -560 560 -560 {lab=VDD}
N 560 -560 820 -560 {lab=VDD}
N 120 -40 1080 -40 {lab=VSS}
N 1080 -40 1340 -40 {lab=VSS}
C {devices/iopin.sym} 120 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -40 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 360 -320 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} 620 -320 0 0 {name=p4 lab=PGO}
C {devices/iopin.sym} 880 -320 0 0 {name=p5 lab=INV}
C {devices/iopin.sym} 1140 -280 0 0 {name=p6 lab=GN}
C {devices/iopin.sym} 1400 -280 0 0 {name=p7 lab=LOOP}
C {devices/ipin.sym} 160 -280 0 0 {name=p8 lab=PD}
C {devices/ipin.sym} 160 -320 0 0 {name=p9 lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 280 -440 0 0 {name=SPG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 540 -440 0 0 {name=SPGO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l2 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 800 -440 0 0 {name=SINV L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l3 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=SGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l4 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -200 0 0 {name=SLOOP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l5 sig_type=std_logic lab=PD}
