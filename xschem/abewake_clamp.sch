v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -960 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -120 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 900 -690 0 0 {name=p3 lab=PG}
C {devices/iopin.sym} 2060 -820 0 0 {name=p4 lab=PGO}
C {devices/iopin.sym} 660 -830 0 0 {name=p5 lab=INV}
C {devices/iopin.sym} 540 -760 0 0 {name=p6 lab=GN}
C {devices/iopin.sym} 320 -300 0 0 {name=p7 lab=LOOP}
C {devices/ipin.sym} 40 -240 0 0 {name=p8 lab=PD}
C {devices/ipin.sym} 40 -820 0 0 {name=p9 lab=RDY}
C {devices/ipin.sym} 1200 -400 0 0 {name=p10 lab=DRV}
C {devices/ipin.sym} 40 -560 0 0 {name=p11 lab=MIR}
T {abewake_clamp} 20 -1240 0 0 0.6 0.6 {}
T {ordered release: holds PG, INV and GN until RDY, pulls PG down fast, then releases PGO once GN is active or the first stage asks for source current, latched until power-down} 20 -1180 0 0 0.3 0.3 {}
L 2 -120 -1280 2200 -1280 {}
L 2 2200 -1280 2200 -20 {}
L 2 -120 -20 2200 -20 {}
L 2 -120 -1280 -120 -20 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -240 0 0 {name=SLOOP L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {LOOP to VSS in power-down,
released with PD so the replica
loop starts with the bias;
minimum size} 240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -880 0 0 {name=MRBP L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRBP, MRBN: inverter to RB} 240 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -760 0 0 {name=MRBN L=0.15 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -880 0 0 {name=SPG L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PG to VDD until ready,
load off; minimum size,
it only holds a gate} 340 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -880 0 0 {name=SINV L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {INV to VDD until ready,
M5 and M4 off} 560 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 440 -700 0 0 {name=SGN L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {GN to VSS until ready,
M1 and M2 off} 480 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -880 0 0 {name=MQU L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets Q high until
ready; minimum size} 760 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 -760 0 0 {name=MF1R L=1 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {F1's type; conducts once PG
is a threshold below MIR,
where F1 takes over PG,
and ends the pull-down} 920 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -620 0 0 {name=MPD L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls PG down from VDD in
a few ns, where the F1 sinks
alone need about 80 ns} 920 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -500 0 0 {name=MPDS L=0.15 W=1 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enables the pull-down
only once ready} 920 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1140 -880 0 0 {name=MKR L=0.15 W=0.42 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets K high until
ready; minimum size} 980 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 -760 0 0 {name=MGD L=0.5 W=4 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {GN detector, M2's type and
length; wide, so it trips near
0.4 V, before M2 carries much} 940 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -700 0 0 {name=MSDS L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps the source-demand
detector off until ready} 1430 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -580 0 0 {name=MSDS2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {disconnects the detector
once released, so it
never loads DRV} 1430 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1300 -460 0 0 {name=MSD L=0.5 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {source-demand detector; with
DRV a threshold below MIR the
first stage asks for source
current and M2 stays off, so
PGO is released without GN} 1430 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 -600 0 0 {name=MKK L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper, holds the release
until the next power-down} 1950 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 -480 0 0 {name=MKK2 L=0.15 W=0.42 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {disables the keeper until
ready, so the preset wins} 1950 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 -880 0 0 {name=MKP L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MKP, MKN: inverter to KB} 1700 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1660 -760 0 0 {name=MKN L=0.15 W=0.5 nf=1 body=VSS mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 -880 0 0 {name=SPGO L=0.15 W=1 nf=1 body=VDD mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PGO to VDD until released,
M3 off; minimum size} 1940 -1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -880 0 0 {name=l1 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 580 -880 0 0 {name=l2 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 780 -880 0 0 {name=l3 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l4 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1120 -880 0 0 {name=l5 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l6 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1800 -480 0 0 {name=l7 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l8 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l9 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1120 -760 0 0 {name=l10 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -650 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -710 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -710 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -430 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 -820 0 0 {name=l17 sig_type=std_logic lab=RB}
C {devices/lab_wire.sym} 720 -620 0 0 {name=l18 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 820 -560 0 0 {name=l19 sig_type=std_logic lab=PDS}
C {devices/lab_wire.sym} 1400 -820 0 0 {name=l20 sig_type=std_logic lab=K}
C {devices/lab_wire.sym} 1320 -640 0 0 {name=l21 sig_type=std_logic lab=SD2}
C {devices/lab_wire.sym} 1320 -520 0 0 {name=l22 sig_type=std_logic lab=SD}
C {devices/lab_wire.sym} 1840 -540 0 0 {name=l23 sig_type=std_logic lab=KK}
C {devices/lab_wire.sym} 1760 -820 0 0 {name=l24 sig_type=std_logic lab=KB}
N 40 -960 220 -960 {lab=VDD}
N 220 -960 460 -960 {lab=VDD}
N 460 -960 620 -960 {lab=VDD}
N 620 -960 820 -960 {lab=VDD}
N 820 -960 1160 -960 {lab=VDD}
N 1160 -960 1680 -960 {lab=VDD}
N 1680 -960 2000 -960 {lab=VDD}
N 220 -960 220 -910 {lab=VDD}
N 460 -960 460 -910 {lab=VDD}
N 620 -960 620 -910 {lab=VDD}
N 820 -960 820 -910 {lab=VDD}
N 1160 -960 1160 -910 {lab=VDD}
N 1680 -960 1680 -910 {lab=VDD}
N 2000 -960 2000 -910 {lab=VDD}
N 40 -120 220 -120 {lab=VSS}
N 220 -210 220 -120 {lab=VSS}
N 220 -730 220 -710 {lab=VSS}
N 460 -670 460 -650 {lab=VSS}
N 820 -470 820 -450 {lab=VSS}
N 1160 -730 1160 -710 {lab=VSS}
N 1680 -730 1680 -710 {lab=VSS}
N 1840 -450 1840 -430 {lab=VSS}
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
N 460 -850 460 -800 {lab=PG}
N 460 -800 680 -800 {lab=PG}
N 680 -800 680 -690 {lab=PG}
N 680 -690 820 -690 {lab=PG}
N 820 -730 820 -690 {lab=PG}
N 820 -690 820 -650 {lab=PG}
N 820 -690 900 -690 {lab=PG}
N 620 -850 620 -830 {lab=INV}
N 620 -830 660 -830 {lab=INV}
N 460 -730 460 -760 {lab=GN}
N 460 -760 540 -760 {lab=GN}
N 820 -850 820 -820 {lab=Q}
N 820 -820 820 -790 {lab=Q}
N 820 -820 720 -820 {lab=Q}
N 720 -820 720 -620 {lab=Q}
N 720 -620 780 -620 {lab=Q}
N 820 -590 820 -530 {lab=PDS}
N 1160 -850 1160 -820 {lab=K}
N 1160 -820 1160 -790 {lab=K}
N 1160 -820 1220 -820 {lab=K}
N 1220 -820 1320 -820 {lab=K}
N 1320 -820 1400 -820 {lab=K}
N 1400 -820 1640 -820 {lab=K}
N 1640 -880 1640 -820 {lab=K}
N 1640 -820 1640 -760 {lab=K}
N 1220 -820 1220 -580 {lab=K}
N 1220 -580 1280 -580 {lab=K}
N 1320 -820 1320 -730 {lab=K}
N 1400 -820 1400 -660 {lab=K}
N 1400 -660 1840 -660 {lab=K}
N 1840 -660 1840 -630 {lab=K}
N 1320 -670 1320 -610 {lab=SD2}
N 1320 -550 1320 -490 {lab=SD}
N 1320 -430 1320 -400 {lab=DRV}
N 1200 -400 1320 -400 {lab=DRV}
N 1840 -570 1840 -510 {lab=KK}
N 1680 -850 1680 -820 {lab=KB}
N 1680 -820 1680 -790 {lab=KB}
N 1680 -820 1760 -820 {lab=KB}
N 1760 -820 1920 -820 {lab=KB}
N 1760 -820 1760 -600 {lab=KB}
N 1760 -600 1800 -600 {lab=KB}
N 1920 -820 1920 -880 {lab=KB}
N 1920 -880 1960 -880 {lab=KB}
N 2000 -850 2000 -820 {lab=PGO}
N 2000 -820 2060 -820 {lab=PGO}
