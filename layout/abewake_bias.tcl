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

# Precharge and ready detector above the VDD rail
# The PMOS rows stand on the VDD rail and their guard rings share bars, so the rail
# and one strap on the upper bar tie every well. The NMOS row stands on a rail of its own.
set row_a 18.37
set row_b [expr {$row_a + 2.25 - 0.17}]
set strap [expr {$row_b + 2.25 - 0.05}]
set floor_c 29.0
set ya [expr {$row_a + 1.125}]
set yb [expr {$row_b + 1.125}]

# Place the load rows
# Each row holds its preset, its 16 um load and its load switch in rings that share bars.
set mchgr 1.475
set mld 10.98
set mlds 20.66
device sky130_fd_pr__pfet_01v8 XMCHGR $mchgr $ya w 0.42 l 0.15 nf 1  ;# presets CHG to VDD in power-down, minimum size
device sky130_fd_pr__pfet_01v8 XMLD1 $mld $ya w 0.42 l 16 nf 1      ;# detector load, about 0.7 uA at tt
device sky130_fd_pr__pfet_01v8 XMLD1S $mlds $ya w 0.42 l 0.5 nf 1   ;# switches the load off once ready
device sky130_fd_pr__pfet_01v8 XMRST $mchgr $yb w 0.42 l 0.15 nf 1   ;# resets RDYB to VDD in power-down, minimum size
device sky130_fd_pr__pfet_01v8 XMLD2 $mld $yb w 0.42 l 16 nf 1       ;# ready detector load, as MLD1
device sky130_fd_pr__pfet_01v8 XMLD2S $mlds $yb w 0.42 l 0.5 nf 1    ;# switches the load off once ready, latches RDY

# Place the precharge switch and the RDY inverter's PMOS, turned on their sides
# The inverter's ring clears the switch's ring by 0.28 um and stands above the strap.
set mpfs 25.3
set ympfs [expr {$row_a + 1.05}]
set mrdyp 24.9
set ymrdyp [expr {$row_a + 2.1 + 0.28 + 1.05}]
device_turned sky130_fd_pr__pfet_01v8 XMPFS $mpfs $ympfs 90 w 4 l 0.5 nf 1      ;# enables the precharge, 0.5 um long because a 0.15 um pfet off across the supply leaks about 200 nA at ff_hot
device_turned sky130_fd_pr__pfet_01v8 XMRDYP $mrdyp $ymrdyp 90 w 1 l 0.5 nf 1   ;# inverter to RDY, 0.5 um long against its leakage in power-down

# Place the NMOS row of the detectors and the follower
set mdet1 4.0
set mdet2 10.35
set mpf 13.9
set mrdyn 27.0
device sky130_fd_pr__nfet_01v8 XMDET1 $mdet1 [expr {$floor_c + 2.12}] w 2.5 l 1 nf 1   ;# MD's type and length, 2.5 um wide so the precharge ends near 25 % of the diode current
device sky130_fd_pr__nfet_01v8 XMDET2 $mdet2 [expr {$floor_c + 1.495}] w 1.25 l 1 nf 1 ;# half of MDET1, trips at twice the precharge detector's current
device sky130_fd_pr__nfet_01v8 XMPF $mpf [expr {$floor_c + 1.87}] w 2 l 0.5 nf 1    ;# precharge follower, about 100 uA at full drive
device sky130_fd_pr__nfet_01v8 XMRDYN $mrdyn [expr {$floor_c + 1.12}] w 0.5 l 0.15 nf 1 ;# inverter to RDY

puts "$cell: precharge and ready detector placed"

# Join the new PMOS wells
rect nwell 0.42 17.8 28.4 [expr {$strap + 0.23}]

# Tie the rings to VDD
rect metal1 0.54 [expr {$strap - 0.2}] 26.4 [expr {$strap + 0.2}]
foreach x {1.0 6.0 16.0 21.4} {
    mcon $x [expr {$row_a + 0.085}]
    mcon $x [expr {$row_b + 2.165}]
}
mcon 23.0 [expr {$row_a + 0.085}]

# Cover the inverter's ring, which stands above the strap
rect metal1 [expr {$mrdyp - 1.5}] [expr {$strap - 0.2}] [expr {$mrdyp + 1.5}] [expr {$ymrdyp + 1.05 + 0.08}]
mcon [expr {$mrdyp + 1.1}] [expr {$ymrdyp + 0.965}]
via1 [expr {$minvp - 0.395}] $strap

# Tie the preset and switch sources to their rings
foreach y [list $ya $yb] {
    rect metal1 0.54 [expr {$y - 0.115}] [expr {$mchgr - 0.105}] [expr {$y + 0.115}]
    mcon 0.685 $y
    rect metal1 [expr {$mlds + 0.28}] [expr {$y - 0.115}] [expr {$mlds + 1.11}] [expr {$y + 0.115}]
    mcon [expr {$mlds + 0.965}] $y
}

# Join the loads to their preset and switch
foreach y [list $ya $yb] {
    rect metal1 [expr {$mchgr + 0.105}] [expr {$y - 0.21}] [expr {$mld - 8.03}] [expr {$y + 0.21}]
    rect metal1 [expr {$mld + 8.03}] [expr {$y - 0.21}] [expr {$mlds - 0.28}] [expr {$y + 0.21}]
}

# Tie the turned PMOS sources to VDD
link [expr {$mvcoff - 0.22}] [expr {$ympfs - 0.395}] [expr {$ceiling + 0.3}]
rect metal1 [expr {$mrdyp - 0.3}] [expr {$ymrdyp + 0.395}] [expr {$mrdyp}] [expr {$strap}]

# Lay the NMOS rail
rect metal1 0.6 [expr {$floor_c - 0.6}] [expr {$width - 0.3}] [expr {$floor_c + 0.22}]
foreach x [list $mdet1 $mdet2 $mpf $mrdyn] {
    mcon $x [expr {$floor_c + 0.085}]
}
via1 22.72 [expr {$floor_c - 0.2}]
link [expr {$mdet1 - 0.645}] [expr {$floor_c + 2.12 - 0.95}] [expr {$floor_c - 0.2}]
link [expr {$mdet2 - 0.645}] [expr {$floor_c + 1.495 - 0.325}] [expr {$floor_c - 0.2}]

# Tie the inverter's NMOS source to its ring
# A via on the source would sit 0.12 um from the drain's via.
rect metal1 [expr {$mrdyn - 0.935}] [expr {$floor_c + 1.005}] [expr {$mrdyn - 0.22}] [expr {$floor_c + 1.235}]
mcon [expr {$mrdyn - 0.79}] [expr {$floor_c + 1.12}]

# Run the detector tracks
set track_pd2 23.3
set track_pdb2 24.1
set track_rdy 24.9
set track_rdyb 25.7
set track_chg 26.5
set track_nb2 27.3
set track_pfd 28.1
hwire metal1 $track_pd2 8.44 [expr {$mpfs + 2.32 + 0.16}] 0.3
hwire metal1 $track_pdb2 [expr {$mchgr - 0.16}] [expr {$minvn + 0.395 + 0.16}] 0.3
hwire metal1 $track_rdy [expr {$mlds - 0.16}] [expr {$mrdyn + 0.22 + 0.16}] 0.3
hwire metal1 $track_rdyb 2.69 [expr {$mrdyn + 0.9 + 0.16}] 0.3
hwire metal1 $track_chg 1.74 [expr {$mpf + 0.16}] 0.3
hwire metal1 $track_nb2 [expr {$mdet1 - 0.16}] [expr {$mnboff + 0.22 + 0.16}] 0.3
hwire metal1 $track_pfd [expr {$mpf - 0.395 - 0.16}] 26.66 0.3

# Wire PD to the loads and the precharge switch
via1 8.6 [expr {$ya + 0.53}]
via1 8.6 [expr {$yb - 0.53}]
via1 8.6 $track_pd2
link [expr {$mpfs + 2.32}] $ympfs $track_pd2

# Wire PDB to the presets
link $mchgr [expr {$ya + 0.53}] [expr {$yb - 0.53}]
link $mchgr [expr {$yb + 0.53}] $track_pdb2
via1 [expr {$minvn + 0.395}] $track_pdb2

# Wire RDY to the load switches, the inverter and the pin
link $mlds [expr {$ya + 0.53}] [expr {$yb - 0.53}]
link $mlds [expr {$yb + 0.53}] $track_rdy
link [expr {$mrdyp + 0.3}] [expr {$ymrdyp - 0.395}] $track_rdy
link [expr {$mrdyn + 0.22}] [expr {$floor_c + 1.12}] $track_rdy
via1 25.75 $track_rdy

# Wire RDYB to the inverter and the ready detector
# The inverter's NMOS gate leaves from its upper pad and turns right past the ring,
# because its source and drain vias leave no room for a drop between them.
link 2.85 $yb $track_rdyb
link [expr {$mrdyp - 0.82}] $ymrdyp $track_rdyb
link [expr {$mdet2 + 0.645}] [expr {$floor_c + 1.495 - 0.325}] $track_rdyb
set corner [expr {$floor_c + 2.24 + 0.35}]
rect metal1 [expr {$mrdyn - 0.145}] [expr {$floor_c + 1.12 + 0.41}] [expr {$mrdyn + 0.145}] [expr {$corner + 0.16}]
rect metal1 [expr {$mrdyn - 0.145}] [expr {$corner - 0.16}] [expr {$mrdyn + 1.06}] [expr {$corner + 0.16}]
link [expr {$mrdyn + 0.9}] $corner $track_rdyb

# Wire CHG to the precharge detector and the follower gate
link 1.9 $ya $track_chg
link [expr {$mdet1 + 0.645}] [expr {$floor_c + 2.12 - 0.95}] $track_chg
link $mpf [expr {$floor_c + 1.87 - 1.275}] $track_chg

# Wire NB to the detectors and the follower source
link $mdet1 [expr {$floor_c + 2.12 - 1.525}] $track_nb2
link $mdet2 [expr {$floor_c + 1.495 - 0.9}] $track_nb2
link [expr {$mpf + 0.395}] [expr {$floor_c + 1.87 - 0.7}] $track_nb2
via1 [expr {$mnboff + 0.22}] $track_nb2

# Wire PFD from the precharge switch to the follower drain
link [expr {$mpf - 0.395}] [expr {$floor_c + 1.87 - 0.7}] $track_pfd
link 26.5 [expr {$ympfs + 0.395}] $track_pfd

# Widen the unused gate pads
foreach {x y} [list $mrdyn [expr {$floor_c + 1.12 - 0.525}] $mchgr [expr {$ya - 0.53}]] {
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
