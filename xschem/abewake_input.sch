v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -440 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -440 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -440 -820 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -440 -780 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -440 -740 0 0 {name=p5 lab=DRV}
C {devices/opin.sym} -440 -700 0 0 {name=p6 lab=MIR}
C {devices/iopin.sym} -440 -660 0 0 {name=p7 lab=PG}
C {devices/ipin.sym} -440 -620 0 0 {name=p8 lab=NB}
T {abewake_input} -520 -1100 0 0 0.8 0.8 {}
T {typed out by typeout_input_miller.py; change the script, then run it} -520 -980 0 0 0.3 0.3 {}
T {degenerated lvt pair, PMOS load on PG, follower F1 from MIR to PG} -520 -1030 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -760 0 0 {name=ML1A L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 260 -760 360 -760 {lab=VDD}
C {devices/lab_pin.sym} 360 -760 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -760 0 0 {name=l2 sig_type=std_logic lab=PG}
T {load, 12/2: 48 um2 a side
for matching, VSG near
1.2 V at ss_cold} 220 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -760 0 0 {name=ML1B L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 -760 600 -760 {lab=VDD}
C {devices/lab_pin.sym} 600 -760 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -760 0 0 {name=l4 sig_type=std_logic lab=PG}
T {load, 12/2: 48 um2 a side
for matching, VSG near
1.2 V at ss_cold} 460 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -760 0 0 {name=ML2A L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1340 -760 1440 -760 {lab=VDD}
C {devices/lab_pin.sym} 1440 -760 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -760 0 0 {name=l6 sig_type=std_logic lab=PG}
T {load, 12/2: 48 um2 a side
for matching, VSG near
1.2 V at ss_cold} 1300 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -760 0 0 {name=ML2B L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1580 -760 1680 -760 {lab=VDD}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 -760 0 0 {name=l8 sig_type=std_logic lab=PG}
T {load, 12/2: 48 um2 a side
for matching, VSG near
1.2 V at ss_cold} 1540 -900 0 0 0.2 0.2 {}
N 260 -810 260 -790 {lab=VDD}
N 500 -810 500 -790 {lab=VDD}
N 1340 -810 1340 -790 {lab=VDD}
N 1580 -810 1580 -790 {lab=VDD}
N 2180 -810 2180 -590 {lab=VDD}
N 260 -810 500 -810 {lab=VDD}
N 500 -810 1340 -810 {lab=VDD}
N 1340 -810 1580 -810 {lab=VDD}
N 1580 -810 2180 -810 {lab=VDD}
C {devices/lab_pin.sym} 260 -810 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -560 0 0 {name=M1A L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -560 120 -560 {lab=VSS}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l11 sig_type=std_logic lab=INP}
N 20 -590 20 -660 {lab=DRV}
N 20 -530 20 -500 {lab=SA}
T {pair, 4 x 5/2 on INP:
40 um2 for 1.2 mV sigma} -20 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -560 0 0 {name=M1B L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 260 -560 360 -560 {lab=VSS}
C {devices/lab_pin.sym} 360 -560 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l13 sig_type=std_logic lab=INP}
N 260 -590 260 -660 {lab=DRV}
N 260 -530 260 -500 {lab=SA}
T {pair, 4 x 5/2 on INP:
40 um2 for 1.2 mV sigma} 220 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -560 0 0 {name=M1C L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 500 -560 600 -560 {lab=VSS}
C {devices/lab_pin.sym} 600 -560 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l15 sig_type=std_logic lab=INP}
N 500 -590 500 -660 {lab=DRV}
N 500 -530 500 -500 {lab=SA}
T {pair, 4 x 5/2 on INP:
40 um2 for 1.2 mV sigma} 460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -560 0 0 {name=M1D L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 740 -560 840 -560 {lab=VSS}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l17 sig_type=std_logic lab=INP}
N 740 -590 740 -660 {lab=DRV}
N 740 -530 740 -500 {lab=SA}
T {pair, 4 x 5/2 on INP:
40 um2 for 1.2 mV sigma} 700 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -560 0 0 {name=M2A L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1100 -560 1200 -560 {lab=VSS}
C {devices/lab_pin.sym} 1200 -560 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l19 sig_type=std_logic lab=INN}
N 1100 -590 1100 -660 {lab=MIR}
N 1100 -530 1100 -500 {lab=SB}
T {pair, 4 x 5/2 on INN:
40 um2 for 1.2 mV sigma} 1060 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -560 0 0 {name=M2B L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1340 -560 1440 -560 {lab=VSS}
C {devices/lab_pin.sym} 1440 -560 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l21 sig_type=std_logic lab=INN}
N 1340 -590 1340 -660 {lab=MIR}
N 1340 -530 1340 -500 {lab=SB}
T {pair, 4 x 5/2 on INN:
40 um2 for 1.2 mV sigma} 1300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -560 0 0 {name=M2C L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1580 -560 1680 -560 {lab=VSS}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l23 sig_type=std_logic lab=INN}
N 1580 -590 1580 -660 {lab=MIR}
N 1580 -530 1580 -500 {lab=SB}
T {pair, 4 x 5/2 on INN:
40 um2 for 1.2 mV sigma} 1540 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -560 0 0 {name=M2D L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1820 -560 1920 -560 {lab=VSS}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l25 sig_type=std_logic lab=INN}
N 1820 -590 1820 -660 {lab=MIR}
N 1820 -530 1820 -500 {lab=SB}
T {pair, 4 x 5/2 on INN:
40 um2 for 1.2 mV sigma} 1780 -480 0 0 0.2 0.2 {}
N 260 -730 260 -660 {lab=DRV}
N 500 -730 500 -660 {lab=DRV}
N 20 -660 260 -660 {lab=DRV}
N 260 -660 500 -660 {lab=DRV}
N 500 -660 740 -660 {lab=DRV}
N 20 -500 260 -500 {lab=SA}
N 260 -500 380 -500 {lab=SA}
N 380 -500 500 -500 {lab=SA}
N 500 -500 740 -500 {lab=SA}
N 1340 -730 1340 -660 {lab=MIR}
N 1580 -730 1580 -660 {lab=MIR}
N 1100 -660 1340 -660 {lab=MIR}
N 1340 -660 1580 -660 {lab=MIR}
N 1580 -660 1820 -660 {lab=MIR}
N 1820 -660 2020 -660 {lab=MIR}
N 1100 -500 1340 -500 {lab=SB}
N 1340 -500 1440 -500 {lab=SB}
N 1440 -500 1580 -500 {lab=SB}
N 1580 -500 1820 -500 {lab=SB}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l26 sig_type=std_logic lab=DRV}
C {devices/lab_pin.sym} 740 -500 0 1 {name=l27 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=l28 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1100 -660 0 0 {name=l29 sig_type=std_logic lab=MIR}
C {sky130_fd_pr/res_high_po.sym} 380 -360 0 0 {name=RDA W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
N 380 -390 380 -500 {lab=SA}
N 380 -330 380 -220 {lab=TAIL}
N 360 -360 340 -360 {lab=VSS}
C {devices/lab_pin.sym} 340 -360 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {degeneration, 1.41/18, 4.4 kohm:
45 mV at balance; 0.35 um wide
strips set most of the offset} 80 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 -360 0 0 {name=RDB W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
N 1440 -390 1440 -500 {lab=SB}
N 1440 -330 1440 -220 {lab=TAIL}
N 1420 -360 1400 -360 {lab=VSS}
C {devices/lab_pin.sym} 1400 -360 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {degeneration, 1.41/18, 4.4 kohm:
45 mV at balance; 0.35 um wide
strips set most of the offset} 1140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 -160 620 -160 {lab=VSS}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l33 sig_type=std_logic lab=NB}
N 520 -190 520 -220 {lab=TAIL}
N 520 -130 520 -100 {lab=VSS}
T {tail, 1 of 5 NB units
(21 uA), W/L 4: Vdsat
0.15 V at ss_cold} 480 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -160 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 760 -160 860 -160 {lab=VSS}
C {devices/lab_pin.sym} 860 -160 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l35 sig_type=std_logic lab=NB}
N 760 -190 760 -220 {lab=TAIL}
N 760 -130 760 -100 {lab=VSS}
T {tail, 1 of 5 NB units
(21 uA), W/L 4: Vdsat
0.15 V at ss_cold} 720 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -160 0 0 {name=MT3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 -160 1100 -160 {lab=VSS}
C {devices/lab_pin.sym} 1100 -160 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -160 0 0 {name=l37 sig_type=std_logic lab=NB}
N 1000 -190 1000 -220 {lab=TAIL}
N 1000 -130 1000 -100 {lab=VSS}
T {tail, 1 of 5 NB units
(21 uA), W/L 4: Vdsat
0.15 V at ss_cold} 960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -160 0 0 {name=MT4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1240 -160 1340 -160 {lab=VSS}
C {devices/lab_pin.sym} 1340 -160 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l39 sig_type=std_logic lab=NB}
N 1240 -190 1240 -220 {lab=TAIL}
N 1240 -130 1240 -100 {lab=VSS}
T {tail, 1 of 5 NB units
(21 uA), W/L 4: Vdsat
0.15 V at ss_cold} 1200 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -160 0 0 {name=MT5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 -160 1580 -160 {lab=VSS}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -160 0 0 {name=l41 sig_type=std_logic lab=NB}
N 1480 -190 1480 -220 {lab=TAIL}
N 1480 -130 1480 -100 {lab=VSS}
T {tail, 1 of 5 NB units
(21 uA), W/L 4: Vdsat
0.15 V at ss_cold} 1440 -70 0 0 0.2 0.2 {}
N 380 -220 520 -220 {lab=TAIL}
N 520 -220 760 -220 {lab=TAIL}
N 760 -220 1000 -220 {lab=TAIL}
N 1000 -220 1240 -220 {lab=TAIL}
N 1240 -220 1440 -220 {lab=TAIL}
N 1440 -220 1480 -220 {lab=TAIL}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l42 sig_type=std_logic lab=TAIL}
N 2020 -660 2020 -560 {lab=MIR}
N 2020 -560 2020 -430 {lab=MIR}
N 2020 -560 2140 -560 {lab=MIR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -560 0 0 {name=MF1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2180 -560 2280 -560 {lab=VSS}
C {devices/lab_pin.sym} 2280 -560 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {F1, 8/1 nf=2: MIR one lvt VGS
above PG, gm well above
the load's at 8.6 uA} 2320 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -400 0 0 {name=CMIR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2020 -370 2020 -340 {lab=VSS}
C {devices/lab_pin.sym} 2020 -340 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {MIR damping, 0.8 pF: the
F1 loop peaked 7 dB
with 0.2 pF} 1800 -420 0 0 0.2 0.2 {}
N 2180 -530 2180 -220 {lab=PG}
N 2180 -220 2420 -220 {lab=PG}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l45 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -160 0 0 {name=MF1S1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 -160 2280 -160 {lab=VSS}
C {devices/lab_pin.sym} 2280 -160 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l47 sig_type=std_logic lab=NB}
N 2180 -190 2180 -220 {lab=PG}
N 2180 -130 2180 -100 {lab=VSS}
T {F1 sink, 1 of 2 NB
units (8.6 uA in F1)} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -160 0 0 {name=MF1S2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 -160 2520 -160 {lab=VSS}
C {devices/lab_pin.sym} 2520 -160 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l49 sig_type=std_logic lab=NB}
N 2420 -190 2420 -220 {lab=PG}
N 2420 -130 2420 -100 {lab=VSS}
T {F1 sink, 1 of 2 NB
units (8.6 uA in F1)} 2380 -70 0 0 0.2 0.2 {}
N 520 -100 760 -100 {lab=VSS}
N 760 -100 1000 -100 {lab=VSS}
N 1000 -100 1240 -100 {lab=VSS}
N 1240 -100 1480 -100 {lab=VSS}
N 1480 -100 2180 -100 {lab=VSS}
N 2180 -100 2420 -100 {lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l50 sig_type=std_logic lab=VSS}
