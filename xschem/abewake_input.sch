v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -80 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -560 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 860 -560 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 760 -760 0 0 {name=p5 lab=DRV}
C {devices/opin.sym} 1820 -760 0 0 {name=p6 lab=MIR}
C {devices/iopin.sym} 1700 -800 0 0 {name=p7 lab=PG}
C {devices/ipin.sym} 40 -180 0 0 {name=p8 lab=NB}
C {devices/ipin.sym} 1160 -360 0 0 {name=p9 lab=REL}
T {abewake_input} 20 -1160 0 0 0.6 0.6 {}
T {degenerated lvt pair, PMOS load on PG, follower F1 from MIR to PG} 20 -1100 0 0 0.3 0.3 {}
L 2 -60 -1200 1860 -1200 {}
L 2 1860 -1200 1860 -20 {}
L 2 -60 -20 1860 -20 {}
L 2 -60 -1200 -60 -20 {}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -880 0 0 {name=ML1A L=2 W=12 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -880 0 0 {name=ML1B L=2 W=12 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -880 0 0 {name=ML2A L=2 W=12 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1340 -880 0 0 {name=ML2B L=2 W=12 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load, 12/2: 48 um2
a side for matching,
VSG near 1.2 V
at ss_cold} 400 -910 0 0 0.2 0.2 {}
T {ML2A, ML2B match
ML1A, ML1B} 1160 -910 0 0 0.2 0.2 {}
N 40 -1000 300 -1000 {lab=VDD}
N 300 -1000 600 -1000 {lab=VDD}
N 600 -1000 1060 -1000 {lab=VDD}
N 1060 -1000 1360 -1000 {lab=VDD}
N 300 -1000 300 -910 {lab=VDD}
N 600 -1000 600 -910 {lab=VDD}
N 1060 -1000 1060 -910 {lab=VDD}
N 1360 -1000 1360 -910 {lab=VDD}
N 260 -880 260 -800 {lab=PG}
N 560 -880 560 -800 {lab=PG}
N 1020 -880 1020 -800 {lab=PG}
N 1320 -880 1320 -800 {lab=PG}
N 260 -800 560 -800 {lab=PG}
N 560 -800 1020 -800 {lab=PG}
N 1020 -800 1320 -800 {lab=PG}
N 1320 -800 1600 -800 {lab=PG}
N 1600 -800 1700 -800 {lab=PG}
N 300 -850 300 -760 {lab=DRV}
N 600 -850 600 -760 {lab=DRV}
N 1060 -850 1060 -760 {lab=MIR}
N 1360 -850 1360 -760 {lab=MIR}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -640 0 0 {name=M1A L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 350 -640 0 0 {name=M1B L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -640 0 0 {name=M1C L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 650 -640 0 0 {name=M1D L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pair, 4 x 5/2 on INP:
40 um2 for 1.2 mV sigma} 200 -500 0 0 0.2 0.2 {}
N 220 -760 300 -760 {lab=DRV}
N 300 -760 370 -760 {lab=DRV}
N 370 -760 520 -760 {lab=DRV}
N 520 -760 600 -760 {lab=DRV}
N 600 -760 670 -760 {lab=DRV}
N 670 -760 760 -760 {lab=DRV}
N 220 -670 220 -760 {lab=DRV}
N 370 -670 370 -760 {lab=DRV}
N 520 -670 520 -760 {lab=DRV}
N 670 -670 670 -760 {lab=DRV}
N 180 -640 180 -560 {lab=INP}
N 330 -640 330 -560 {lab=INP}
N 480 -640 480 -560 {lab=INP}
N 630 -640 630 -560 {lab=INP}
N 40 -560 180 -560 {lab=INP}
N 180 -560 330 -560 {lab=INP}
N 330 -560 480 -560 {lab=INP}
N 480 -560 630 -560 {lab=INP}
N 220 -610 220 -520 {lab=SA}
N 370 -610 370 -520 {lab=SA}
N 520 -610 520 -520 {lab=SA}
N 670 -610 670 -520 {lab=SA}
N 220 -520 370 -520 {lab=SA}
N 370 -520 440 -520 {lab=SA}
N 440 -520 520 -520 {lab=SA}
N 520 -520 670 -520 {lab=SA}
C {devices/lab_wire.sym} 670 -520 0 0 {name=l1 sig_type=std_logic lab=SA}
C {sky130_fd_pr/res_high_po.sym} 440 -440 0 0 {name=RDA W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
T {degeneration, 1.41/18,
4.4 kohm: 45 mV at balance;
0.35 um wide strips set
most of the offset} 560 -475 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 440 -520 440 -470 {lab=SA}
N 440 -410 440 -390 {lab=TAIL}
N 420 -440 400 -440 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 960 -640 0 0 {name=M2A L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1110 -640 0 0 {name=M2B L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1260 -640 0 0 {name=M2C L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1410 -640 0 0 {name=M2D L=2 W=5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pair, 4 x 5/2 on INN:
40 um2 for 1.2 mV sigma} 960 -500 0 0 0.2 0.2 {}
N 980 -760 1060 -760 {lab=MIR}
N 1060 -760 1130 -760 {lab=MIR}
N 1130 -760 1280 -760 {lab=MIR}
N 1280 -760 1360 -760 {lab=MIR}
N 1360 -760 1430 -760 {lab=MIR}
N 1430 -760 1540 -760 {lab=MIR}
N 1540 -760 1640 -760 {lab=MIR}
N 1640 -760 1790 -760 {lab=MIR}
N 1790 -760 1820 -760 {lab=MIR}
N 980 -670 980 -760 {lab=MIR}
N 1130 -670 1130 -760 {lab=MIR}
N 1280 -670 1280 -760 {lab=MIR}
N 1430 -670 1430 -760 {lab=MIR}
N 940 -640 940 -560 {lab=INN}
N 1090 -640 1090 -560 {lab=INN}
N 1240 -640 1240 -560 {lab=INN}
N 1390 -640 1390 -560 {lab=INN}
N 860 -560 940 -560 {lab=INN}
N 940 -560 1090 -560 {lab=INN}
N 1090 -560 1240 -560 {lab=INN}
N 1240 -560 1390 -560 {lab=INN}
N 980 -610 980 -520 {lab=SB}
N 1130 -610 1130 -520 {lab=SB}
N 1280 -610 1280 -520 {lab=SB}
N 1430 -610 1430 -520 {lab=SB}
N 980 -520 1130 -520 {lab=SB}
N 1130 -520 1200 -520 {lab=SB}
N 1200 -520 1280 -520 {lab=SB}
N 1280 -520 1430 -520 {lab=SB}
C {devices/lab_wire.sym} 1430 -520 0 0 {name=l3 sig_type=std_logic lab=SB}
C {sky130_fd_pr/res_high_po.sym} 1200 -440 0 0 {name=RDB W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
T {matches RDA} 1300 -475 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -440 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 1200 -520 1200 -470 {lab=SB}
N 1200 -410 1200 -390 {lab=TAIL}
N 1180 -440 1160 -440 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -260 0 0 {name=MT1 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 650 -260 0 0 {name=MT2 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -260 0 0 {name=MT3 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 950 -260 0 0 {name=MT4 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -260 0 0 {name=MT5 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 5 NB units (21 uA),
W/L 4: Vdsat 0.15 V
at ss_cold} 200 -330 0 0 0.2 0.2 {}
N 520 -330 670 -330 {lab=TAILN}
N 670 -330 820 -330 {lab=TAILN}
N 820 -330 970 -330 {lab=TAILN}
N 970 -330 1120 -330 {lab=TAILN}
N 1120 -330 1260 -330 {lab=TAILN}
C {devices/lab_wire.sym} 520 -330 0 0 {name=l9 sig_type=std_logic lab=TAILN}
N 520 -290 520 -330 {lab=TAILN}
N 670 -290 670 -330 {lab=TAILN}
N 820 -290 820 -330 {lab=TAILN}
N 970 -290 970 -330 {lab=TAILN}
N 1120 -290 1120 -330 {lab=TAILN}
N 480 -260 480 -180 {lab=NB}
N 630 -260 630 -180 {lab=NB}
N 780 -260 780 -180 {lab=NB}
N 930 -260 930 -180 {lab=NB}
N 1080 -260 1080 -180 {lab=NB}
N 40 -180 480 -180 {lab=NB}
N 480 -180 630 -180 {lab=NB}
N 630 -180 780 -180 {lab=NB}
N 780 -180 930 -180 {lab=NB}
N 930 -180 1080 -180 {lab=NB}
N 1080 -180 1310 -180 {lab=NB}
N 1310 -180 1460 -180 {lab=NB}
N 520 -230 520 -80 {lab=VSS}
N 670 -230 670 -80 {lab=VSS}
N 820 -230 820 -80 {lab=VSS}
N 970 -230 970 -80 {lab=VSS}
N 1120 -230 1120 -80 {lab=VSS}
N 40 -80 520 -80 {lab=VSS}
N 520 -80 670 -80 {lab=VSS}
N 670 -80 820 -80 {lab=VSS}
N 820 -80 970 -80 {lab=VSS}
N 970 -80 1120 -80 {lab=VSS}
N 1120 -80 1350 -80 {lab=VSS}
N 1350 -80 1500 -80 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -360 0 0 {name=MTS L=0.15 W=5 nf=2 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch, holds the first stage off until the output stage is released;
about 100 ohm, 2 to 3 mV at the tail current} 600 -380 0 0 0.2 0.2 {}
N 440 -390 1200 -390 {lab=TAIL}
N 1200 -390 1260 -390 {lab=TAIL}
C {devices/lab_wire.sym} 820 -390 0 0 {name=l5 sig_type=std_logic lab=TAIL}
N 1160 -360 1220 -360 {lab=REL}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1520 -400 0 1 {name=MF1 L=1 W=8 nf=2 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {F1, 8/1 nf 2: MIR one lvt
VGS above PG, gm well
above the load's at 8.6 uA} 1620 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 1500 -430 1500 -470 {lab=VDD}
N 1540 -760 1540 -400 {lab=MIR}
N 1500 -370 1500 -340 {lab=PG}
N 1500 -340 1500 -320 {lab=PG}
N 1350 -320 1500 -320 {lab=PG}
N 1500 -340 1600 -340 {lab=PG}
N 1600 -340 1600 -800 {lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -640 0 0 {name=CMIR model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {MIR damping, 0.8 pF:
the F1 loop peaked
7 dB with 0.2 pF} 1680 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1790 -640 0 0 {name=CMIR2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {CMIR2, 1.4 pF: CMIR and CMIR2
hold 1.4 x Cc on MIR, so the mirror's
lag cancels MIR's phase advance
in the sink path} 1560 -555 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1790 -570 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 1790 -760 1790 -670 {lab=MIR}
N 1790 -610 1790 -570 {lab=VSS}
C {devices/lab_pin.sym} 1640 -570 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 1640 -760 1640 -670 {lab=MIR}
N 1640 -610 1640 -570 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1330 -260 0 0 {name=MF1S1 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 -260 0 0 {name=MF1S2 L=1 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {F1 sink, 2 NB units
(8.6 uA in F1)} 1610 -270 0 0 0.2 0.2 {}
N 1350 -290 1350 -320 {lab=PG}
N 1500 -290 1500 -320 {lab=PG}
N 1310 -260 1310 -180 {lab=NB}
N 1460 -260 1460 -180 {lab=NB}
N 1350 -230 1350 -80 {lab=VSS}
N 1500 -230 1500 -80 {lab=VSS}
