v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {abewake_output} -140 -840 0 0 0.6 0.6 {}
T {typed out by typeout_output.py; change the script, then run it} -140 -730 0 0 0.2 0.2 {}
T {output stage: F2 follower, push-pull M3 and M2, replica loop} -140 -780 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -660 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -620 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -580 0 0 {name=p3 lab=DRV}
C {devices/ipin.sym} -100 -540 0 0 {name=p4 lab=MIR}
C {devices/opin.sym} -100 -500 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -100 -460 0 0 {name=p6 lab=PGO}
C {devices/iopin.sym} -100 -420 0 0 {name=p7 lab=INV}
C {devices/iopin.sym} -100 -380 0 0 {name=p8 lab=GN}
C {devices/iopin.sym} -100 -340 0 0 {name=p9 lab=LOOP}
C {devices/ipin.sym} -100 -300 0 0 {name=p10 lab=NB}
C {devices/ipin.sym} -100 -260 0 0 {name=p11 lab=PB}
C {devices/ipin.sym} -100 -220 0 0 {name=p12 lab=VC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -560 0 0 {name=MF2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l2 sig_type=std_logic lab=DRV}
N 220 -560 300 -560 {lab=VSS}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {copy of F1: PGO = PG
when DRV = MIR} 230 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MF2S1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l4 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 220 -220 300 -220 {lab=VSS}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {two NB units, as F1} 230 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -220 0 0 {name=MF2S2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l7 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 460 -190 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 460 -220 540 -220 {lab=VSS}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {matches MF2S1} 470 -175 0 0 0.2 0.2 {}
N 220 -530 220 -300 {lab=PGO}
N 220 -300 220 -250 {lab=PGO}
N 220 -300 460 -300 {lab=PGO}
N 460 -300 460 -250 {lab=PGO}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l10 sig_type=std_logic lab=PGO}
C {sky130_fd_pr/pfet_01v8.sym} 540 -640 0 0 {name=M5 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -670 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 560 -640 640 -640 {lab=VDD}
C {devices/lab_pin.sym} 640 -640 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {wide and short, weak inversion:
INV - SRC = 0.25 V at ss_cold} 570 -595 0 0 0.2 0.2 {}
N 560 -610 560 -540 {lab=INV}
N 500 -540 560 -540 {lab=INV}
N 500 -640 500 -540 {lab=INV}
N 500 -640 520 -640 {lab=INV}
N 560 -540 560 -450 {lab=INV}
C {devices/lab_pin.sym} 560 -540 0 1 {name=l13 sig_type=std_logic lab=INV}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -420 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l14 sig_type=std_logic lab=DRV}
C {devices/lab_pin.sym} 560 -390 0 1 {name=l15 sig_type=std_logic lab=SRC}
N 560 -420 640 -420 {lab=VSS}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {half of M6RA + M6RB:
2 uA at balance} 570 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -640 0 0 {name=M4 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -640 0 0 {name=l17 sig_type=std_logic lab=INV}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 800 -640 880 -640 {lab=VDD}
C {devices/lab_pin.sym} 880 -640 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {matches M5} 810 -595 0 0 0.2 0.2 {}
N 800 -610 800 -280 {lab=GN}
N 800 -280 800 -250 {lab=GN}
N 740 -280 800 -280 {lab=GN}
N 740 -280 740 -220 {lab=GN}
N 740 -220 760 -220 {lab=GN}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l20 sig_type=std_logic lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 780 -220 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 800 -220 880 -220 {lab=VSS}
C {devices/lab_pin.sym} 880 -220 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {diode for M2} 810 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -640 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -640 0 0 {name=l23 sig_type=std_logic lab=PGO}
C {devices/lab_pin.sym} 1060 -670 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 1060 -640 1140 -640 {lab=VDD}
C {devices/lab_pin.sym} 1140 -640 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {short L: 112 uA at ss_cold with
PGO near 0.15 V, about 31 uA
at balance} 1070 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -220 0 0 {name=M2 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l26 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1060 -220 1140 -220 {lab=VSS}
C {devices/lab_pin.sym} 1140 -220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {12 x M1: 25 uA at balance,
Vdsat under 0.2 V at 148 uA} 1070 -175 0 0 0.2 0.2 {}
N 1060 -610 1060 -420 {lab=OUT}
N 1060 -420 1060 -250 {lab=OUT}
C {devices/lab_pin.sym} 1060 -420 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -640 0 0 {name=MPB1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -640 0 0 {name=l30 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1340 -670 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1340 -640 1420 -640 {lab=VDD}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {two PB units: 8.6 uA into X} 1350 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -640 0 0 {name=MPB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -640 0 0 {name=l33 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1560 -670 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 1560 -640 1640 -640 {lab=VDD}
C {devices/lab_pin.sym} 1640 -640 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {matches MPB1} 1570 -595 0 0 0.2 0.2 {}
N 1340 -610 1340 -540 {lab=X}
N 1340 -540 1560 -540 {lab=X}
N 1560 -610 1560 -540 {lab=X}
N 1340 -540 1340 -450 {lab=X}
N 1560 -540 1560 -450 {lab=X}
N 1560 -540 1680 -540 {lab=X}
N 1680 -540 1800 -540 {lab=X}
N 1800 -540 1800 -450 {lab=X}
C {devices/lab_pin.sym} 1680 -540 0 1 {name=l36 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -420 0 0 {name=M6RA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l37 sig_type=std_logic lab=MIR}
N 1340 -420 1420 -420 {lab=VSS}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {two copies of M6: 4.3 uA
sets the quiescent current
by ratio} 1350 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -420 0 0 {name=M6RB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l39 sig_type=std_logic lab=MIR}
N 1560 -420 1640 -420 {lab=VSS}
C {devices/lab_pin.sym} 1640 -420 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches M6RA} 1570 -375 0 0 0.2 0.2 {}
N 1340 -390 1340 -330 {lab=SRC}
N 1340 -330 1560 -330 {lab=SRC}
N 1560 -390 1560 -330 {lab=SRC}
N 1340 -330 1340 -250 {lab=SRC}
C {devices/lab_pin.sym} 1560 -330 0 1 {name=l41 sig_type=std_logic lab=SRC}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -220 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l42 sig_type=std_logic lab=LOOP}
C {devices/lab_pin.sym} 1340 -190 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1340 -220 1420 -220 {lab=VSS}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sinks SRC under the loop} 1350 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -420 0 0 {name=MCG L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -420 0 0 {name=l45 sig_type=std_logic lab=VC}
N 1800 -420 1880 -420 {lab=VDD}
C {devices/lab_pin.sym} 1880 -420 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {holds X near VDD - 0.3 V,
passes the rest of the
PB current to LOOP} 1810 -375 0 0 0.2 0.2 {}
N 1800 -390 1800 -300 {lab=LOOP}
N 1800 -300 1800 -250 {lab=LOOP}
N 1800 -300 2040 -300 {lab=LOOP}
N 2040 -300 2040 -250 {lab=LOOP}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=l47 sig_type=std_logic lab=LOOP}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -220 0 0 {name=MLS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l48 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1800 -190 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 1800 -220 1880 -220 {lab=VSS}
C {devices/lab_pin.sym} 1880 -220 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {one NB unit: M6R carries
8.6 - 4.3 uA} 1810 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -220 0 0 {name=CLOOP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 2040 -190 2040 -140 {lab=VSS}
C {devices/lab_pin.sym} 2040 -140 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {0.13 pF: replica loop phase
margin 74 to 76 deg} 2070 -125 0 0 0.2 0.2 {}
