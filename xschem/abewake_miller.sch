v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -120 0 0 {name=p1 lab=DRV}
C {devices/iopin.sym} 300 -340 0 0 {name=p2 lab=COMP}
C {devices/iopin.sym} 560 -120 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 100 -200 0 1 {name=p4 lab=VSS}
T {abewake_miller} 0 -500 0 0 0.8 0.8 {}
T {typed out by typeout_input_miller.py; change the script, then run it} 0 -380 0 0 0.3 0.3 {}
T {Miller compensation with a nulling resistor} 0 -430 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RZ W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
N 40 -120 200 -120 {lab=DRV}
N 200 -120 200 -170 {lab=DRV}
N 180 -200 100 -200 {lab=VSS}
T {about 6 kohm: zero into
the left half plane near
the output pole} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
N 200 -230 200 -280 {lab=COMP}
N 200 -280 300 -280 {lab=COMP}
N 300 -280 400 -280 {lab=COMP}
N 300 -280 300 -340 {lab=COMP}
N 400 -280 400 -230 {lab=COMP}
N 400 -170 400 -120 {lab=OUT}
N 400 -120 560 -120 {lab=OUT}
T {about 1.58 pF: margin kept with
the drawn wiring on INV and GN
bottom plate on OUT} 360 -60 0 0 0.2 0.2 {}
