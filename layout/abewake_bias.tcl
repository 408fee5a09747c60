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
set top 20.5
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

# Make the pins in port order
pin VDD [expr {$minvp - 0.395}] 2.0 $top [expr {$ceiling + 0.3}]
pin VSS 22.72 2.0 $top 0.8
pin IBIAS $md 1.0 $top $track_ibias
pin PD 8.6 1.0 $top $track_pd
pin PDB [expr {$minvn + 0.395}] 1.0 $top $track_pdb
pin NB [expr {$mnboff + 0.22}] 1.0 $top $track_nb
pin PB $mpbd 1.0 $top $track_pb
pin VC [expr {$mvcd + 0.055}] 1.0 $top $track_vc

# Fix the outline, check and write the cell
finish_cell $cell $width $top
quit -noprompt
