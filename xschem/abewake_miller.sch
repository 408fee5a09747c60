v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -120 0 0 {name=p1 lab=DRV}
C {devices/iopin.sym} 300 -360 0 0 {name=p2 lab=COMP}
C {devices/iopin.sym} 600 -120 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 40 -40 0 1 {name=p4 lab=VSS}
T {abewake_miller} 20 -520 0 0 0.6 0.6 {}
T {Miller compensation with a nulling resistor} 20 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 1 {name=RZ W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
T {RZ, about 6 kohm:
zero into the left half
plane near the output pole} 20 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -200 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {CC, about 1.58 pF:
margin kept with the drawn
wiring on INV and GN,
bottom plate on OUT} 470 -100 0 0 0.2 0.2 {}
N 40 -120 200 -120 {lab=DRV}
N 200 -120 200 -170 {lab=DRV}
N 200 -230 200 -280 {lab=COMP}
N 200 -280 300 -280 {lab=COMP}
N 300 -280 440 -280 {lab=COMP}
N 300 -280 300 -360 {lab=COMP}
N 440 -280 440 -230 {lab=COMP}
N 440 -170 440 -120 {lab=OUT}
N 440 -120 600 -120 {lab=OUT}
N 220 -200 280 -200 {lab=VSS}
N 280 -200 280 -40 {lab=VSS}
N 40 -40 280 -40 {lab=VSS}
L 2 -120 -580 720 -580 {}
L 2 720 -580 720 0 {}
L 2 -120 0 720 0 {}
L 2 -120 -580 -120 0 {}
