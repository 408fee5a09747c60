# abewake clamp and release logic

set cell abewake_clamp

source layout/paint.tcl

# Start from a clean build folder
start_cell $cell

# Lift a terminal to a met3 track in met2
proc rise {x y track} {
    via1 $x $y
    vwire metal2 $x [expr {min($y, $track)}] [expr {max($y, $track)}] 0.14
    via2 $x $track
}

# Run a met3 track over its columns
proc track {y x1 x2} {
    hwire metal3 $y [expr {$x1 - 0.165}] [expr {$x2 + 0.165}] 0.3
}

# Carry a gate off its top pad to a via 0.5 um left of the source strip
# A via on the pad of a 0.15 um gate would sit too close to the drain column.
proc gate_stub {x pad via_x} {
    set corner [expr {$pad + 0.7}]
    vwire metal1 $x $pad $corner 0.29
    rect metal1 [expr {$via_x - 0.16}] [expr {$corner - 0.16}] [expr {$x + 0.145}] [expr {$corner + 0.16}]
    via1 $via_x $corner
    return $corner
}

# Join two strips of neighbouring devices in met1 below the row
proc strip_link {x1 x2} {
    global below strip_overlap
    vwire metal1 $x1 $below $strip_overlap 0.23
    vwire metal1 $x2 $below $strip_overlap 0.23
    hwire metal1 $below [expr {$x1 - 0.115}] [expr {$x2 + 0.115}] 0.23
}

# Set the outline and the row
# Every guard ring has its bottom bar on y = 3 um, so every strip starts at the same height.
set width 55.0
set top 13.3
set bar 3.0
set strip [expr {$bar + 0.475}]
set strip_overlap [expr {$strip + 0.2}]
set below 2.4
set vdd_rail 1.75

# Device columns, left to right
set sinv 3.8
set spgo 6.2
set sgn 9.2
set mgd 12.0
set sloop 14.8
set mrbn 17.2
set mpds 19.6
set mpd 22.0
set mf1r 25.2
set msd 28.2
set msds2 31.2
set msds 33.6
set mkk 36.0
set mkk2 38.4
set mkn 40.8
set mkp 43.8
set mkr 46.2
set mrbp 48.6
set mqu 51.0
set spg 53.4

# Place the holding pull-ups on INV and PGO
# The generators centre each device, so its centre sits 0.63 um (nfet) or 0.655 um (pfet)
# plus half its width above the bottom bar.
device sky130_fd_pr__pfet_01v8 XSINV $sinv [expr {$bar + 1.155}] w 1 l 0.15 nf 1 botc 0   ;# INV to VDD until ready, M5 and M4 off
device sky130_fd_pr__pfet_01v8 XSPGO $spgo [expr {$bar + 1.155}] w 1 l 0.15 nf 1 botc 0   ;# PGO to VDD until released, M3 off, minimum size

# Place the NMOS row
device sky130_fd_pr__nfet_01v8 XSGN $sgn [expr {$bar + 1.13}] w 1 l 0.15 nf 1 botc 0       ;# GN to VSS until ready, M1 and M2 off
device sky130_fd_pr__nfet_01v8 XMGD $mgd [expr {$bar + 2.63}] w 4 l 0.5 nf 1 botc 0        ;# GN detector, M2's type and length, wide so it trips near 0.4 V
device sky130_fd_pr__nfet_01v8 XSLOOP $sloop [expr {$bar + 1.13}] w 1 l 0.15 nf 1 botc 0   ;# LOOP to VSS in power-down, minimum size
device sky130_fd_pr__nfet_01v8 XMRBN $mrbn [expr {$bar + 0.88}] w 0.5 l 0.15 nf 1 botc 0   ;# inverter to RB
device sky130_fd_pr__nfet_01v8 XMPDS $mpds [expr {$bar + 1.13}] w 1 l 0.15 nf 1 botc 0     ;# enables the pull-down only once ready
device sky130_fd_pr__nfet_01v8 XMPD $mpd [expr {$bar + 1.13}] w 1 l 0.15 nf 1 botc 0       ;# pulls PG down from VDD in a few ns
device sky130_fd_pr__nfet_01v8_lvt XMF1R $mf1r [expr {$bar + 1.13}] w 1 l 1 nf 1 botc 0    ;# F1's type, ends the pull-down where F1 takes over PG
device sky130_fd_pr__nfet_01v8_lvt XMSD $msd [expr {$bar + 0.84}] w 0.42 l 0.5 nf 1 botc 0 ;# source-demand detector, DRV a threshold below MIR
device sky130_fd_pr__nfet_01v8 XMSDS2 $msds2 [expr {$bar + 0.84}] w 0.42 l 0.15 nf 1 botc 0 ;# disconnects the detector once released
device sky130_fd_pr__nfet_01v8 XMSDS $msds [expr {$bar + 0.84}] w 0.42 l 0.15 nf 1 botc 0  ;# keeps the detector off until ready
device sky130_fd_pr__nfet_01v8 XMKK $mkk [expr {$bar + 0.84}] w 0.42 l 0.15 nf 1 botc 0    ;# keeper, holds the release until power-down
device sky130_fd_pr__nfet_01v8 XMKK2 $mkk2 [expr {$bar + 0.84}] w 0.42 l 0.15 nf 1 botc 0  ;# disables the keeper until ready
device sky130_fd_pr__nfet_01v8 XMKN $mkn [expr {$bar + 0.88}] w 0.5 l 0.15 nf 1 botc 0     ;# inverter to KB

# Place the PMOS presets and pull-ups
device sky130_fd_pr__pfet_01v8 XMKP $mkp [expr {$bar + 1.155}] w 1 l 0.15 nf 1 botc 0      ;# inverter to KB
device sky130_fd_pr__pfet_01v8 XMKR $mkr [expr {$bar + 0.865}] w 0.42 l 0.15 nf 1 botc 0   ;# presets K high until ready, minimum size
device sky130_fd_pr__pfet_01v8 XMRBP $mrbp [expr {$bar + 1.155}] w 1 l 0.15 nf 1 botc 0    ;# inverter to RB
device sky130_fd_pr__pfet_01v8 XMQU $mqu [expr {$bar + 0.865}] w 0.42 l 0.15 nf 1 botc 0   ;# presets Q high until ready, minimum size
device sky130_fd_pr__pfet_01v8 XSPG $spg [expr {$bar + 1.155}] w 1 l 0.15 nf 1 botc 0      ;# PG to VDD until ready, minimum size
puts "$cell: devices placed"

# Join the PMOS wells at each end
rect nwell [expr {$sinv - 1.055}] [expr {$bar - 0.265}] [expr {$spgo + 1.055}] [expr {$bar + 2.575}]
rect nwell [expr {$mkp - 1.055}] [expr {$bar - 0.265}] [expr {$spg + 1.055}] [expr {$bar + 2.575}]

# Chain the NMOS guard rings in li
# MPD, MF1R, MSD, MSDS2, MSDS and MKK have no strip on VSS and take their body through the chain.
foreach {x1 x2} [list \
        [expr {$sgn + 0.795}] [expr {$mgd - 0.97}] [expr {$mgd + 0.97}] [expr {$sloop - 0.795}] \
        [expr {$sloop + 0.795}] [expr {$mrbn - 0.795}] [expr {$mrbn + 0.795}] [expr {$mpds - 0.795}] \
        [expr {$mpds + 0.795}] [expr {$mpd - 0.795}] [expr {$mpd + 0.795}] [expr {$mf1r - 1.22}] \
        [expr {$mf1r + 1.22}] [expr {$msd - 0.97}] [expr {$msd + 0.97}] [expr {$msds2 - 0.795}] \
        [expr {$msds2 + 0.795}] [expr {$msds - 0.795}] [expr {$msds + 0.795}] [expr {$mkk - 0.795}] \
        [expr {$mkk + 0.795}] [expr {$mkk2 - 0.795}] [expr {$mkk2 + 0.795}] [expr {$mkn - 0.795}]] {
    rect locali $x1 [expr {$bar + 0.55}] $x2 [expr {$bar + 0.75}]
}

# Lay the supply rails
# VSS runs in met1 along the bottom and VDD in met2 just above it.
rect metal1 0.3 0.3 [expr {$width - 0.3}] 1.0
rect metal2 1.6 1.5 [expr {$spg + 0.3}] 2.0

# Tie the NMOS sources and rings to VSS
foreach x [list [expr {$sgn - 0.22}] [expr {$mgd - 0.395}] [expr {$sloop - 0.22}] [expr {$mrbn - 0.22}] \
        [expr {$mpds - 0.22}] [expr {$mkk2 + 0.22}] [expr {$mkn - 0.22}]] {
    vwire metal1 $x 0.65 $strip_overlap 0.23
    mcon $x $bar
}

# Tie the PMOS sources and rings to VDD
foreach x [list [expr {$sinv - 0.22}] [expr {$spgo - 0.22}] [expr {$mkp - 0.22}] [expr {$mkr - 0.22}] \
        [expr {$mrbp - 0.22}] [expr {$mqu - 0.22}] [expr {$spg - 0.22}]] {
    vwire metal1 $x $vdd_rail $strip_overlap 0.23
    via1 $x $vdd_rail
    mcon $x $bar
}

# Join the series strips below the row
strip_link [expr {$mpds + 0.22}] [expr {$mpd - 0.22}]
strip_link [expr {$msd + 0.395}] [expr {$msds2 - 0.22}]
strip_link [expr {$msds2 + 0.22}] [expr {$msds - 0.22}]
strip_link [expr {$mkk + 0.22}] [expr {$mkk2 - 0.22}]

# Drop the other left strips to vias below the row
foreach x [list [expr {$mf1r - 0.645}] [expr {$msd - 0.395}] [expr {$mkk - 0.22}]] {
    vwire metal1 $x $below $strip_overlap 0.23
}

# Bring out the gates
# The pad sits 0.75 um (nfet) or 0.795 um (pfet) plus the width above the bottom bar.
set n1 [expr {$bar + 1.75}]
set n042 [expr {$bar + 1.17}]
set n05 [expr {$bar + 1.25}]
set p1 [expr {$bar + 1.795}]
set p042 [expr {$bar + 1.215}]
set g_sinv [gate_stub $sinv $p1 [expr {$sinv - 0.72}]]
set g_spgo [gate_stub $spgo $p1 [expr {$spgo - 0.72}]]
set g_sgn [gate_stub $sgn $n1 [expr {$sgn - 0.72}]]
set g_mgd [gate_stub $mgd [expr {$bar + 4.75}] [expr {$mgd - 0.895}]]
set g_sloop [gate_stub $sloop $n1 [expr {$sloop - 0.72}]]
set g_mrbn [gate_stub $mrbn $n05 [expr {$mrbn - 0.72}]]
set g_mpds [gate_stub $mpds $n1 [expr {$mpds - 0.72}]]
set g_mpd [gate_stub $mpd $n1 [expr {$mpd - 0.72}]]
set g_mf1r [gate_stub $mf1r $n1 [expr {$mf1r - 1.145}]]
set g_msd [gate_stub $msd $n042 [expr {$msd - 0.895}]]
set g_msds2 [gate_stub $msds2 $n042 [expr {$msds2 - 0.72}]]
set g_msds [gate_stub $msds $n042 [expr {$msds - 0.72}]]
set g_mkk [gate_stub $mkk $n042 [expr {$mkk - 0.72}]]
set g_mkk2 [gate_stub $mkk2 $n042 [expr {$mkk2 - 0.72}]]
set g_mkn [gate_stub $mkn $n05 [expr {$mkn - 0.72}]]
set g_mkp [gate_stub $mkp $p1 [expr {$mkp - 0.72}]]
set g_mkr [gate_stub $mkr $p042 [expr {$mkr - 0.72}]]
set g_mrbp [gate_stub $mrbp $p1 [expr {$mrbp - 0.72}]]
set g_mqu [gate_stub $mqu $p042 [expr {$mqu - 0.72}]]
set g_spg [gate_stub $spg $p1 [expr {$spg - 0.72}]]

# Strip centres for the drain vias
set c1 [expr {$strip + 0.5}]
set c042 [expr {$strip + 0.21}]
set c05 [expr {$strip + 0.25}]
set c4 [expr {$strip + 2.0}]

# Track heights
set y_gn 6.2
set y_pd 6.9
set y_rb 7.6
set y_rdy 8.3
set y_pg 9.0
set y_q 9.7
set y_mir 10.4
set y_k 11.1
set y_kb 11.8
set pin_y [expr {$top - 0.5}]

# Wire GN
rise [expr {$sgn + 0.22}] $c1 $y_gn
rise [expr {$mgd - 0.895}] $g_mgd $y_gn
track $y_gn [expr {$sgn + 0.22}] [expr {$mgd - 0.895}]

# Wire PD
set pd_pin [expr {$mgd + 1.24}]
rise [expr {$sloop - 0.72}] $g_sloop $y_pd
via2 $pd_pin $y_pd
track $y_pd $pd_pin [expr {$sloop - 0.72}]

# Wire RB
rise [expr {$sgn - 0.72}] $g_sgn $y_rb
rise [expr {$mrbn + 0.22}] $c05 $y_rb
rise [expr {$mrbp + 0.22}] $c1 $y_rb
track $y_rb [expr {$sgn - 0.72}] [expr {$mrbp + 0.22}]

# Wire RDY to every gate that waits for it
foreach {x y} [list [expr {$sinv - 0.72}] $g_sinv [expr {$mrbn - 0.72}] $g_mrbn [expr {$mpds - 0.72}] $g_mpds \
        [expr {$msds - 0.72}] $g_msds [expr {$mkk2 - 0.72}] $g_mkk2 [expr {$mkr - 0.72}] $g_mkr \
        [expr {$mrbp - 0.72}] $g_mrbp [expr {$mqu - 0.72}] $g_mqu [expr {$spg - 0.72}] $g_spg] {
    rise $x $y $y_rdy
}
track $y_rdy [expr {$sinv - 0.72}] [expr {$spg - 0.72}]

# Wire PG
rise [expr {$mpd + 0.22}] $c1 $y_pg
rise [expr {$mf1r - 0.645}] $below $y_pg
rise [expr {$spg + 0.22}] $c1 $y_pg
track $y_pg [expr {$mpd + 0.22}] [expr {$spg + 0.22}]

# Wire Q
rise [expr {$mpd - 0.72}] $g_mpd $y_q
rise [expr {$mf1r + 0.645}] $c1 $y_q
rise [expr {$mqu + 0.22}] $c042 $y_q
track $y_q [expr {$mpd - 0.72}] [expr {$mqu + 0.22}]

# Wire MIR
rise [expr {$mf1r - 1.145}] $g_mf1r $y_mir
rise [expr {$msd - 0.895}] $g_msd $y_mir
track $y_mir [expr {$mf1r - 1.145}] [expr {$msd - 0.895}]

# Wire K
rise [expr {$mgd + 0.395}] $c4 $y_k
rise [expr {$msds2 - 0.72}] $g_msds2 $y_k
rise [expr {$msds + 0.22}] $c042 $y_k
rise [expr {$mkk - 0.22}] $below $y_k
rise [expr {$mkn - 0.72}] $g_mkn $y_k
rise [expr {$mkp - 0.72}] $g_mkp $y_k
rise [expr {$mkr + 0.22}] $c042 $y_k
track $y_k [expr {$mgd + 0.395}] [expr {$mkr + 0.22}]

# Wire KB
rise [expr {$spgo - 0.72}] $g_spgo $y_kb
rise [expr {$mkk - 0.72}] $g_mkk $y_kb
rise [expr {$mkn + 0.22}] $c05 $y_kb
rise [expr {$mkp + 0.22}] $c1 $y_kb
track $y_kb [expr {$spgo - 0.72}] [expr {$mkp + 0.22}]

# Lift the single drains of INV, PGO and LOOP and the DRV source
via1 [expr {$sinv + 0.22}] $c1
via1 [expr {$spgo + 0.22}] $c1
via1 [expr {$sloop + 0.22}] $c1
via1 [expr {$msd - 0.395}] $below

# Tie VSS to its rail
via1 1.0 0.65

# Make the pins in port order
pin VDD 2.5 0.6 $top $vdd_rail
pin VSS 1.0 0.6 $top 0.65
pin PG [expr {$mpd + 0.22}] 0.6 $top $c1
pin PGO [expr {$spgo + 0.22}] 0.6 $top $c1
pin INV [expr {$sinv + 0.22}] 0.6 $top $c1
pin GN [expr {$sgn + 0.22}] 0.6 $top $c1
pin LOOP [expr {$sloop + 0.22}] 0.6 $top $c1
pin PD $pd_pin 0.6 $top $y_pd
pin RDY [expr {$mpds - 0.72}] 0.6 $top $g_mpds
pin DRV [expr {$msd - 0.395}] 0.6 $top $below
pin MIR [expr {$mf1r - 1.145}] 0.6 $top $g_mf1r

# Fix the outline, check and write the cell
finish_cell $cell $width $top
quit -noprompt
