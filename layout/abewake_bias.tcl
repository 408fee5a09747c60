# abewake bias block

set cell abewake_bias

source layout/paint.tcl

# Start from a clean build folder
start_cell $cell

# Join two points on one x in met2
proc link {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    vwire metal2 $x $y1 $y2 0.14
}

# Carry a short gate off its pad
# A via on the pad of a 0.15 um gate would sit too close to the source and drain strips.
# The stub runs past the guard ring and turns to a via 0.7 um to the left.
proc gate_stub {x pad edge side} {
    set corner [expr {$edge + 0.35 * $side}]
    rect metal1 [expr {$x - 0.145}] [expr {min($pad, $corner)}] [expr {$x + 0.145}] [expr {max($pad, $corner)}]
    rect metal1 [expr {$x - 0.86}] [expr {$corner - 0.16}] [expr {$x + 0.145}] [expr {$corner + 0.16}]
    via1 [expr {$x - 0.7}] $corner
    return $corner
}

# Set the outline and the row heights
set width 31.3
set top 36.0
set row 4.0
set floor 1.13
set ceiling 18.0

# Place the NB mirror row
# The units sit on y = 4 um with MD in the middle and the end units at the cell sides,
# so the row goes on into the input and output cells.
set mpbn 1.8
set md 15.62
set mvcn 29.44
device sky130_fd_pr__nfet_01v8 XMPBN $mpbn $row w 4 l 1 nf 1   ;# one NB unit into the PB diode
device sky130_fd_pr__nfet_01v8 XMD $md $row w 4 l 1 nf 1       ;# reference diode, one NB unit, about 4.3 uA at tt
device sky130_fd_pr__nfet_01v8 XMVCN $mvcn $row w 4 l 1 nf 1   ;# one NB unit into the VC diode

# Place the NMOS switches
# Their guard rings stand on the same floor as the units, so one rail ties them all.
set minvn 5.2
set mtgn 10.5
set mnboff 19.0
device sky130_fd_pr__nfet_01v8 XMINVN $minvn [expr {$floor + 1.12}] w 0.5 l 0.5 nf 1  ;# PD inverter, L 0.5 um keeps the power-down leakage low
device sky130_fd_pr__nfet_01v8 XMTGN $mtgn [expr {$floor + 1.87}] w 2 l 0.15 nf 1    ;# gate from the diode to NB, both halves because NB sits near 0.65 to 0.7 V
device sky130_fd_pr__nfet_01v8 XMNBOFF $mnboff [expr {$floor + 1.37}] w 1 l 0.15 nf 1 ;# NB to VSS in power-down, turns every mirror off

# Place the PMOS row
# Their guard rings meet the VDD rail at one ceiling.
set mpbd 2.445
set mpboff 7.5
set minvp 12.5
set mtgp 17.0
set mvcoff 24.5
set mvcd 28.74
device sky130_fd_pr__pfet_01v8 XMPBD $mpbd [expr {$ceiling - 2.915}] w 4 l 1 nf 1      ;# PB diode, drives two replica source gates
device sky130_fd_pr__pfet_01v8 XMPBOFF $mpboff [expr {$ceiling - 1.415}] w 1 l 0.15 nf 1 ;# PB to VDD in power-down
device sky130_fd_pr__pfet_01v8 XMINVP $minvp [expr {$ceiling - 1.415}] w 1 l 0.5 nf 1    ;# PD inverter, L 0.5 um: off, it leaks 0.2 nA at ff_hot (57 nA at 0.15)
device sky130_fd_pr__pfet_01v8 XMTGP $mtgp [expr {$ceiling - 1.915}] w 2 l 0.15 nf 1     ;# PMOS half of the gate from the diode to NB
device sky130_fd_pr__pfet_01v8 XMVCOFF $mvcoff [expr {$ceiling - 1.415}] w 1 l 0.15 nf 1 ;# VC to VDD in power-down
device sky130_fd_pr__pfet_01v8 XMVCD $mvcd [expr {$ceiling - 1.415}] w 1 l 2 nf 1        ;# VC diode, narrow and long, so VC holds the replica drain near VDD - 0.3 V

puts "$cell: devices placed"

# Join the PMOS wells
rect nwell [expr {$mpbd - 1.48}] [expr {$ceiling - 6.01}] [expr {$mvcd + 1.98}] [expr {$ceiling + 0.18}]

# Lay the supply rails over the guard rings
rect metal1 0.3 0.3 [expr {$width - 0.3}] 1.35
rect metal1 1.0 [expr {$ceiling - 0.25}] [expr {$width - 0.6}] [expr {$ceiling + 0.6}]
foreach x [list $mpbn $minvn $mtgn $md $mnboff $mvcn] {
    mcon $x [expr {$floor + 0.085}]
}
foreach x [list $mpbd $mpboff $minvp $mtgp $mvcoff $mvcd] {
    mcon $x [expr {$ceiling - 0.085}]
}

# Tie sources to the VSS rail
link [expr {$mpbn - 0.645}] 0.8 [expr {$row - 1.7}]
link [expr {$md - 0.645}] 0.8 [expr {$row - 1.7}]
link [expr {$mvcn + 0.645}] 0.8 [expr {$row - 1.7}]
link [expr {$minvn - 0.395}] 0.8 [expr {$floor + 1.12}]
link [expr {$mnboff - 0.22}] 0.8 [expr {$floor + 1.37 + 0.25}]

# Tie sources to the VDD rail
link [expr {$mpbd - 0.645}] [expr {$ceiling - 2.915 + 1.7}] [expr {$ceiling + 0.3}]
link [expr {$mpboff - 0.22}] [expr {$ceiling - 1.415 + 0.25}] [expr {$ceiling + 0.3}]
link [expr {$mvcoff - 0.22}] [expr {$ceiling - 1.415 + 0.25}] [expr {$ceiling + 0.3}]
link [expr {$mvcd - 1.145}] [expr {$ceiling - 1.415}] [expr {$ceiling + 0.3}]

# Strap the diode drains to their gates
rect metal1 [expr {$md + 0.48}] [expr {$row + 1.9}] [expr {$md + 0.76}] [expr {$row + 2.39}]
rect metal1 [expr {$mpbd + 0.48}] [expr {$ceiling - 2.915 - 2.435}] [expr {$mpbd + 0.76}] [expr {$ceiling - 2.915 - 1.9}]
rect metal1 [expr {$mvcd + 0.98}] [expr {$ceiling - 1.415 - 0.935}] [expr {$mvcd + 1.26}] [expr {$ceiling - 1.415 - 0.4}]

# Bring out the short gates
set pdb_gate_mtgn [gate_stub $mtgn [expr {$floor + 1.87 + 1.275}] [expr {$floor + 3.74}] 1]
set pd_gate_mnboff [gate_stub $mnboff [expr {$floor + 1.37 + 0.775}] [expr {$floor + 2.74}] 1]
set pdb_gate_mpboff [gate_stub $mpboff [expr {$ceiling - 1.415 - 0.82}] [expr {$ceiling - 2.83}] -1]
set pd_gate_mtgp [gate_stub $mtgp [expr {$ceiling - 1.915 - 1.32}] [expr {$ceiling - 3.83}] -1]
set pdb_gate_mvcoff [gate_stub $mvcoff [expr {$ceiling - 1.415 - 0.82}] [expr {$ceiling - 2.83}] -1]

# Widen the unused gate pads
# A bare pad of a 0.15 um gate is under the met1 minimum area.
foreach {x y} [list \
        $mtgn [expr {$floor + 1.87 - 1.275}] $mnboff [expr {$floor + 1.37 - 0.775}] \
        $mpboff [expr {$ceiling - 1.415 + 0.82}] $mtgp [expr {$ceiling - 1.915 + 1.32}] \
        $mvcoff [expr {$ceiling - 1.415 + 0.82}]] {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

# Run the channel tracks
set track_nb 7.4
set track_ibias 8.2
set track_pd 9.0
set track_pdb 9.8
set track_pb 10.6
set track_vc 10.6
hwire metal1 $track_nb [expr {$mpbn - 0.16}] [expr {$mvcn + 0.16}] 0.3
hwire metal1 $track_ibias [expr {$mtgn + 0.22 - 0.16}] [expr {$mtgp + 0.22 + 0.16}] 0.3
hwire metal1 $track_pd [expr {$minvn - 0.16}] [expr {$mnboff - 0.7 + 0.16}] 0.3
hwire metal1 $track_pdb [expr {$minvn + 0.395 - 0.16}] [expr {$mvcoff - 0.7 + 0.16}] 0.3
hwire metal1 $track_pb [expr {$mpbd - 0.16}] [expr {$mpboff + 0.22 + 0.16}] 0.3
hwire metal1 $track_vc [expr {$mvcoff + 0.22 - 0.16}] [expr {$mvcd + 0.055 + 0.16}] 0.3

# Wire NB
link $mpbn [expr {$row + 2.275}] $track_nb
link $mvcn [expr {$row + 2.275}] $track_nb
link [expr {$mtgn - 0.22}] [expr {$floor + 1.87 + 0.5}] $track_nb
link [expr {$mtgp + 0.22}] [expr {$ceiling - 1.915 - 0.5}] $track_nb
link [expr {$mnboff + 0.22}] [expr {$floor + 1.37 - 0.25}] $track_nb

# Wire IBIAS
link $md [expr {$row + 2.275}] $track_ibias
link [expr {$mtgn + 0.22}] [expr {$floor + 1.87 - 0.3}] $track_ibias
link [expr {$mtgp - 0.22}] [expr {$ceiling - 1.915 + 0.3}] $track_ibias

# Wire PD
link $minvn [expr {$floor + 1.12 + 0.6}] $track_pd
link [expr {$mnboff - 0.7}] $pd_gate_mnboff $track_pd
link $minvp [expr {$ceiling - 1.415 - 0.82}] $track_pd
link [expr {$mtgp - 0.7}] $pd_gate_mtgp $track_pd
via1 8.6 $track_pd

# Wire PDB
link [expr {$minvn + 0.395}] [expr {$floor + 1.12}] $track_pdb
link [expr {$mtgn - 0.7}] $pdb_gate_mtgn $track_pdb
link [expr {$minvp + 0.395}] [expr {$ceiling - 1.415}] $track_pdb
link [expr {$mpboff - 0.7}] $pdb_gate_mpboff $track_pdb
link [expr {$mvcoff - 0.7}] $pdb_gate_mvcoff $track_pdb

# Wire PB straight up the left column
link $mpbd [expr {$row + 1.7}] [expr {$ceiling - 2.915 - 2.32}]
via1 $mpbd $track_pb
link [expr {$mpboff + 0.22}] [expr {$ceiling - 1.415 - 0.25}] $track_pb

# Wire VC straight up the right column
link [expr {$mvcd + 0.055}] [expr {$row + 1.7}] [expr {$ceiling - 1.415 - 0.82}]
via1 [expr {$mvcd + 0.055}] $track_vc
link [expr {$mvcoff + 0.22}] [expr {$ceiling - 1.415 - 0.25}] $track_vc

# Take VDD up the inverter source
link [expr {$minvp - 0.395}] [expr {$ceiling - 1.415}] [expr {$ceiling + 0.3}]

# Take VSS up a free column
via1 22.72 0.8

# Precharge, timer and ready detectors above the VDD rail
# The PMOS row stands on the VDD rail. The NMOS row hangs from a VSS rail that also
# carries the resistors, so every NMOS gate faces the tracks below it.
set pmos_row 18.37
set nmos_base 25.2
set nmos_rail [expr {$nmos_base + 5.74}]

# Find a device's centre from the edge of its guard ring
proc pfet_over {edge w} {expr {$edge + $w / 2.0 + 0.915}}
proc nfet_over {edge w} {expr {$edge + $w / 2.0 + 0.87}}
proc nfet_under {edge w} {expr {$edge - $w / 2.0 - 0.87}}

# Tie a source strip to the ring bar beside it, or up that bar to a rail
proc ring_tie {x y side} {
    set bar [expr {$x + 0.57 * $side}]
    rect metal1 [expr {min($x, $bar) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $bar) + 0.115}] [expr {$y + 0.115}]
    mcon $bar $y
}
proc rail_tie {x y side top} {
    set bar [expr {$x + 0.57 * $side}]
    rect metal1 [expr {min($x, $bar) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $bar) + 0.115}] [expr {$y + 0.115}]
    rect metal1 [expr {$bar - 0.115}] $y [expr {$bar + 0.115}] $top
}

# Carry an NMOS gate down from its lower pad past the ring to a via beside it
proc gate_drop {x pad edge offset} {
    set corner [expr {$edge - 0.35}]
    set via [expr {$x + $offset}]
    rect metal1 [expr {$x - 0.145}] [expr {$corner - 0.16}] [expr {$x + 0.145}] $pad
    rect metal1 [expr {min($x - 0.145, $via - 0.16)}] [expr {$corner - 0.16}] [expr {max($x + 0.145, $via + 0.16)}] [expr {$corner + 0.16}]
    via1 $via $corner
    return $corner
}

# Place the PMOS row
# The mirror copies keep their sources on the left. They differ in width, so each keeps
# a ring of its own rather than sharing bars.
set mpfs 1.6
set mchgr 3.825
set mrst [expr {$mchgr + 1.58}]
set mlp 8.38
set mlp1 [expr {$mlp + 3.9}]
set mlp2 [expr {$mlp + 7.8}]
set mlp3 [expr {$mlp + 11.7}]
set mth 23.23
set mrdyp 26.145
set y_mpfs [pfet_over $pmos_row 3]
set y_preset [pfet_over $pmos_row 0.42]
set y_mlp [pfet_over $pmos_row 2]
set y_mlp1 [pfet_over $pmos_row 0.84]
set y_mlp2 [pfet_over $pmos_row 1]
set y_mlp3 [pfet_over $pmos_row 0.5]
set y_mrdyp [pfet_over $pmos_row 1]
device sky130_fd_pr__pfet_01v8 XMPFS $mpfs $y_mpfs w 3 l 0.5 nf 1          ;# enables the precharge, 0.5 um long against its off leakage
device sky130_fd_pr__pfet_01v8 XMCHGR $mchgr $y_preset w 0.42 l 0.15 nf 1  ;# presets CHG to VDD in power-down, minimum size
device sky130_fd_pr__pfet_01v8 XMRST $mrst $y_preset w 0.42 l 0.15 nf 1    ;# resets RDYB to VDD in power-down, minimum size
device sky130_fd_pr__pfet_01v8 XMLP $mlp $y_mlp w 2 l 2 nf 1               ;# reference diode PL, 2 um long so the mirror copies hold their ratio at any VDD
device sky130_fd_pr__pfet_01v8 XMLP1 $mlp1 $y_mlp1 w 0.84 l 2 nf 1         ;# precharge detector load, 0.42 of PL
device sky130_fd_pr__pfet_01v8 XMLP2 $mlp2 $y_mlp2 w 1 l 2 nf 1            ;# ready detector load, half of PL
device sky130_fd_pr__pfet_01v8 XMLP3 $mlp3 $y_mlp3 w 0.5 l 2 nf 1          ;# timer current, a quarter of PL
device sky130_fd_pr__pfet_01v8 XMTH $mth $y_preset w 0.42 l 0.5 nf 1       ;# latches T high once RDYB falls
device sky130_fd_pr__pfet_01v8 XMRDYP $mrdyp $y_mrdyp w 1 l 0.5 nf 1       ;# inverter to RDY, 0.5 um long against its leakage in power-down

# Place the NMOS row
# MPF and MLL stand on the base at the left, so their lvt implant keeps clear of the
# other gates. MLL reaches up past the rail to the resistor heads.
set mpf 1.6
set mll 4.25
set mle 7.185
set men [expr {$mle + 2.4}]
set mdet2 [expr {$men + 2.65}]
set mdet1 [expr {$mdet2 + 2.43}]
set mtr [expr {$mdet1 + 2.65}]
set mrdyn 19.9
set mct 26.4
set y_mpf [nfet_over $nmos_base 2]
set y_mll [nfet_over $nmos_base 8]
set y_mdet [nfet_over $nmos_base 4]
set y_switch [nfet_under $nmos_rail 1]
set y_mtr [nfet_under $nmos_rail 0.42]
set y_mrdyn [nfet_under $nmos_rail 0.5]
set y_mct [expr {$nmos_rail - 1.8}]
device sky130_fd_pr__nfet_01v8_lvt XMPF $mpf $y_mpf w 2 l 0.5 nf 1      ;# precharge follower, lvt so CHG regulates near 1.3 V and MLP1 stays saturated
device sky130_fd_pr__nfet_01v8_lvt XMLL $mll $y_mll w 8 l 1 nf 1        ;# lvt follower on NB, about 5 uA at the final NB
device sky130_fd_pr__nfet_01v8 XMLE $mle $y_switch w 1 l 0.5 nf 1       ;# branch off once RDYB falls
device sky130_fd_pr__nfet_01v8 XMEN $men $y_switch w 1 l 0.5 nf 1       ;# enables the ready detector once the timer has run
device sky130_fd_pr__nfet_01v8 XMDET2 $mdet2 $y_mdet w 4 l 1 nf 1       ;# ready detector, MD's size
device sky130_fd_pr__nfet_01v8 XMDET1 $mdet1 $y_mdet w 4 l 1 nf 1       ;# precharge detector, MD's size
device sky130_fd_pr__nfet_01v8 XMTR $mtr $y_mtr w 0.42 l 0.5 nf 1       ;# holds T low while the precharge runs
device sky130_fd_pr__nfet_01v8 XMRDYN $mrdyn $y_mrdyn w 0.5 l 0.15 nf 1 ;# inverter to RDY
device_turned sky130_fd_pr__nfet_01v8 XMCT $mct $y_mct 90 w 5 l 2 nf 1  ;# timer capacitor, about 85 fF

# Place the resistor halves one above the other
# Their left heads line up with MLE's drain, and LM joins the right heads.
set resx [expr {$mle + 0.395 + 8.4975}]
set y_rla [expr {$nmos_rail + 0.33 + 0.825}]
set y_rlb [expr {$y_rla + 1.95}]
device_turned sky130_fd_pr__res_high_po_0p35 XRLA $resx $y_rla 90 w 0.35 l 15  ;# two halves of 0.35 x 15 um, about 27 kohm, the resistor sets the detector currents
device_turned sky130_fd_pr__res_high_po_0p35 XRLB $resx $y_rlb 90 w 0.35 l 15  ;# second half, as RLA

puts "$cell: precharge, timer and ready detectors placed"

# Join the PMOS wells
rect nwell 0.37 17.8 27.4 [expr {$pmos_row + 4.01}]

# Tie the PMOS rings to the VDD rail
foreach x [list $mpfs $mchgr $mrst $mlp $mlp1 $mlp2 $mlp3 $mth $mrdyp] {
    mcon $x [expr {$pmos_row + 0.085}]
}

# Tie the PMOS sources to their rings
ring_tie [expr {$mpfs + 0.395}] $y_mpfs 1
ring_tie [expr {$mchgr - 0.22}] $y_preset -1
ring_tie [expr {$mrst - 0.22}] $y_preset -1
foreach {x y} [list $mlp $y_mlp $mlp1 $y_mlp1 $mlp2 $y_mlp2 $mlp3 $y_mlp3] {
    ring_tie [expr {$x - 1.145}] $y -1
}
ring_tie [expr {$mth - 0.395}] $y_preset -1
ring_tie [expr {$mrdyp + 0.395}] $y_mrdyp 1

# Lay the VSS rail over the NMOS rings and the lower resistor ring
rect metal1 5.3 [expr {$nmos_rail - 0.22}] [expr {$width - 0.3}] [expr {$nmos_rail + 0.5}]
foreach x [list $mle $men $mdet2 $mdet1 $mtr $mrdyn $mct] {
    mcon $x [expr {$nmos_rail - 0.085}]
}
mcon [expr {$mll + 1.215}] [expr {$nmos_rail + 0.14}]
foreach x {7.0 10.0 14.0 18.0 22.0 25.5} {
    mcon $x [expr {$y_rla - 0.74}]
}
via1 22.72 [expr {$nmos_rail + 0.14}]

# Tie the upper resistor ring and the lvt rings
foreach x {11.0 21.0} {
    mcon $x [expr {$y_rla + 0.74}]
    mcon $x [expr {$y_rlb - 0.74}]
    vwire metal1 $x [expr {$y_rla + 0.6}] [expr {$y_rlb - 0.6}] 0.29
}
set y_lvt_tie [expr {$nmos_base + 3.1}]
mcon [expr {$mpf + 0.965}] $y_lvt_tie
mcon [expr {$mll - 1.215}] $y_lvt_tie
hwire metal1 $y_lvt_tie [expr {$mpf + 0.82}] [expr {$mll - 1.07}] 0.29

# Tie the NMOS sources up to the rail
rail_tie [expr {$mle - 0.395}] $y_switch -1 $nmos_rail
rail_tie [expr {$mdet2 + 0.645}] [expr {$y_mdet + 1.5}] 1 $nmos_rail
rail_tie [expr {$mdet1 + 0.645}] [expr {$y_mdet + 1.5}] 1 $nmos_rail
rail_tie [expr {$mtr + 0.395}] $y_mtr 1 $nmos_rail
rail_tie [expr {$mrdyn + 0.22}] $y_mrdyn 1 $nmos_rail

# Tie both plates of the timer capacitor to the rail
rect metal1 [expr {$mct - 1.4}] [expr {$y_mct + 1.03}] [expr {$mct + 1.6}] [expr {$nmos_rail - 0.1}]
link [expr {$mct + 0.8}] [expr {$y_mct - 1.145}] [expr {$nmos_rail + 0.14}]

# Strap the PL diode
rect metal1 [expr {$mlp + 1.03}] [expr {$pmos_row + 0.48}] [expr {$mlp + 1.26}] [expr {$y_mlp - 0.7}]

# Run the detector tracks
set track_pd2 22.6
set track_t 22.6
set track_pl 23.2
set track_rdy 23.2
set track_chg 23.8
set track_rdyb 24.4
set gate_low [expr {$pmos_row + 0.595}]
set pdb_bar [expr {$y_preset + 0.53}]
set nb_bar [expr {$nmos_base + 0.595}]
hwire metal1 $track_pd2 [expr {$mpfs - 0.23}] [expr {8.6 + 0.16}] 0.3
hwire metal1 $track_t [expr {$men + 0.7 - 0.16}] [expr {$mth + 0.395 + 0.16}] 0.3
hwire metal1 $track_pl [expr {$mll - 0.645 - 0.16}] [expr {$mlp2 + 0.16}] 0.3
hwire metal1 $track_rdy [expr {$mrdyn - 0.22 - 0.16}] [expr {25.75 + 0.16}] 0.3
hwire metal1 $track_chg [expr {$mpf + 0.15 - 0.16}] [expr {$mtr + 0.7 + 0.16}] 0.3
hwire metal1 $track_rdyb [expr {$mrst + 1.045 - 0.16}] [expr {$mrdyp + 0.16}] 0.3

# Wire PD to the precharge switch
via1 8.6 $track_pd2

# Wire PDB to the presets
hwire metal1 $pdb_bar [expr {$mchgr - 0.145}] [expr {5.595 + 0.16}] 0.23
via1 5.595 $pdb_bar

# Wire PFD from the precharge switch to the follower drain
link [expr {$mpfs - 0.395}] [expr {$y_mpfs + 1.34}] [expr {$nmos_base + 1.03}]

# Wire PL from the mirror gates to the follower drain
hwire metal1 $gate_low [expr {$mlp - 0.98}] [expr {$mlp3 + 0.98}] 0.23
link $mlp2 $gate_low $track_pl
link [expr {$mll - 0.645}] [expr {$nmos_base + 1.03}] $track_pl

# Wire NB to the followers and the detectors
# MPF's source turns down beside its ring to reach the bar under MLL's gate.
rect metal1 [expr {$mpf + 0.28}] [expr {$nmos_base + 1.085}] [expr {$mpf + 1.3}] [expr {$nmos_base + 1.315}]
rect metal1 [expr {$mpf + 1.07}] [expr {$nb_bar - 0.115}] [expr {$mpf + 1.3}] [expr {$nmos_base + 1.315}]
hwire metal1 $nb_bar [expr {$mpf + 1.07}] [expr {19.22 + 0.16}] 0.23
via1 19.22 $nb_bar

# Wire LS, LM and LE through the resistor
hwire metal1 $y_rla [expr {$mll + 0.53}] [expr {$resx - 8.0}] 0.25
vwire metal1 [expr {$resx + 8.4975}] [expr {$y_rla - 0.125}] [expr {$y_rlb + 0.125}] 0.25
link [expr {$mle + 0.395}] [expr {$nmos_rail - 1.03}] $y_rlb

# Wire CHG to the preset, the detector, the follower and the timer reset
set chg_gate_mpf [expr {$nmos_base - 0.16}]
rect metal1 [expr {$mpf - 0.145}] [expr {$chg_gate_mpf - 0.16}] [expr {$mpf + 0.145}] [expr {$nmos_base + 0.595}]
link [expr {$mpf + 0.15}] $chg_gate_mpf $track_chg
link [expr {$mchgr + 0.22}] $y_preset $track_chg
link [expr {$mlp1 + 1.145}] [expr {$y_mlp1 + 0.26}] $track_chg
link [expr {$mdet1 - 0.645}] [expr {$nmos_base + 1.03}] $track_chg
set chg_gate_mtr [gate_drop $mtr [expr {$y_mtr - 0.485}] [expr {$nmos_rail - 2.16}] 0.7]
link [expr {$mtr + 0.7}] $chg_gate_mtr $track_chg

# Wire DX from the ready detector to its enable
hwire metal1 $y_switch [expr {$men + 0.28}] [expr {$mdet2 - 0.53}] 0.23

# Wire T to the timer devices and the ready enable
link [expr {$mlp3 + 1.145}] [expr {$y_mlp3 + 0.09}] $track_t
link [expr {$mth + 0.395}] $y_preset $track_t
link [expr {$mtr - 0.395}] [expr {$y_mtr - 0.05}] $track_t
link [expr {$mct - 2.775}] $y_mct $track_t
set t_gate_men [gate_drop $men [expr {$y_switch - 0.775}] [expr {$nmos_rail - 2.74}] 0.7]
link [expr {$men + 0.7}] $t_gate_men $track_t

# Wire RDYB to its loads, the enable, the branch switch and both inverters
rect metal1 [expr {$mrst + 0.105}] [expr {$y_preset - 0.115}] [expr {$mrst + 1.205}] [expr {$y_preset + 0.115}]
link [expr {$mrst + 1.045}] $y_preset $track_rdyb
link [expr {$mlp2 + 1.145}] [expr {$y_mlp2 + 0.34}] $track_rdyb
link $mth $pdb_bar $track_rdyb
link $mrdyp [expr {$y_mrdyp + 0.82}] $track_rdyb
link [expr {$men - 0.395}] [expr {$nmos_rail - 1.71}] $track_rdyb
set rdyb_gate_mle [gate_drop $mle [expr {$y_switch - 0.775}] [expr {$nmos_rail - 2.74}] 0.7]
link [expr {$mle + 0.7}] $rdyb_gate_mle $track_rdyb
set rdyb_gate_mrdyn [gate_drop $mrdyn [expr {$y_mrdyn - 0.525}] [expr {$nmos_rail - 2.24}] 0.7]
link [expr {$mrdyn + 0.7}] $rdyb_gate_mrdyn $track_rdyb

# Wire RDY from the inverter to the pin
link 25.75 $y_mrdyp $track_rdy
link [expr {$mrdyn - 0.22}] [expr {$y_mrdyn - 0.09}] $track_rdy

# Widen the unused gate pads
foreach {x y} [list $mchgr $gate_low $mrst $gate_low $mrdyn [expr {$y_mrdyn + 0.525}]] {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

# Make the pins in port order
pin VDD [expr {$minvp - 0.395}] 2.0 $top [expr {$ceiling + 0.3}]
pin VSS 22.72 2.0 $top 0.8
pin IBIAS $md 1.0 $top $track_ibias
pin PD 8.6 1.0 $top $track_pd
pin PDB [expr {$minvn + 0.395}] 1.0 $top $track_pdb
pin NB [expr {$mnboff + 0.22}] 1.0 $top $track_nb
pin PB $mpbd 1.0 $top $track_pb
pin VC [expr {$mvcd + 0.055}] 1.0 $top $track_vc
pin RDY 25.75 1.0 $top $track_rdy

# Fix the outline, check and write the cell
finish_cell $cell $width $top
quit -noprompt
