# abewake power-down clamp

set cell abewake_clamp

source layout/paint.tcl

# Start from a clean build folder
start_cell $cell

# Set the outline and the row height
set width 29.0
set top 5.5
set row 2.0

# Place the pull-ups
# The bottom gate contact is left off so each source can run straight down to its rail.
set pfets {XSPG 8.28 XSPGO 11.28 XSINV 14.28}
device sky130_fd_pr__pfet_01v8 XSPG 8.28 $row w 1 l 0.15 nf 1 botc 0    ;# PG to VDD in power-down, load off, minimum size since it only holds a gate
device sky130_fd_pr__pfet_01v8 XSPGO 11.28 $row w 1 l 0.15 nf 1 botc 0  ;# PGO to VDD in power-down, M3 off, minimum size
device sky130_fd_pr__pfet_01v8 XSINV 14.28 $row w 1 l 0.15 nf 1 botc 0  ;# INV to VDD in power-down, M5 and M4 off, minimum size

# Place the pull-downs
set nfets {XSGN 17.28 XSLOOP 20.28}
device sky130_fd_pr__nfet_01v8 XSGN 17.28 $row w 1 l 0.15 nf 1 botc 0    ;# GN to VSS in power-down, M1 and M2 off, minimum size
device sky130_fd_pr__nfet_01v8 XSLOOP 20.28 $row w 1 l 0.15 nf 1 botc 0  ;# LOOP to VSS in power-down, M7 off, minimum size
puts "$cell: devices placed"

# Join the pull-up wells
rect nwell [expr {8.28 - 1.055}] [expr {$row - 1.42}] [expr {14.28 + 1.055}] [expr {$row + 1.42}]

# Lay the supply rails
rect metal1 0.3 0 15.6 0.5
rect metal1 16.2 0 28.7 0.5

# Tie sources and guard rings to the rails
foreach {name x} $pfets {
    vwire metal1 [expr {$x - 0.22}] 0.2 [expr {$row - 0.6}] 0.23
    mcon [expr {$x - 0.22}] [expr {$row - 1.155}]
}
foreach {name x} $nfets {
    vwire metal1 [expr {$x - 0.22}] 0.2 [expr {$row - 0.6}] 0.23
    mcon [expr {$x - 0.22}] [expr {$row - 1.13}]
}

# Join the gates with bars
rect metal1 5.34 [expr {$row + 0.525}] 14.425 [expr {$row + 0.755}]
via1 5.5 [expr {$row + 0.64}]
rect metal1 17.135 [expr {$row + 0.505}] 23.66 [expr {$row + 0.735}]
via1 23.5 [expr {$row + 0.62}]

# Lift the drains to met2
foreach {name x} [concat $pfets $nfets] {
    via1 [expr {$x + 0.22}] $row
}

# Lift the rails to met2
via1 2.0 0.25
via1 27.0 0.25

# Make the pins in port order
pin VDD 2.0 2.0 $top 0.25
pin VSS 27.0 2.0 $top 0.25
pin PG 8.5 1.0 $top $row
pin PGO 11.5 1.0 $top $row
pin INV 14.5 1.0 $top $row
pin GN 17.5 1.0 $top $row
pin LOOP 20.5 1.0 $top $row
pin PD 23.5 1.0 $top [expr {$row + 0.62}]
pin PDB 5.5 1.0 $top [expr {$row + 0.64}]

# Fix the outline, check and write the cell
finish_cell $cell $width $top
quit -noprompt
