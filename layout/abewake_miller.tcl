# abewake Miller compensation

set cell abewake_miller

source layout/paint.tcl

# Start from a clean build folder
start_cell $cell

# Set the outline
set width 32.0
set top 31.0

# Place the compensation capacitor
# Its top edge stays 3.3 um below the cell top, clear of the met4 drops of the top cell.
# The generator also puts a met4 strip on the bottom plate contact at its right side, and nothing else touches it.
set capx 16.73
set capy 14.45
device sky130_fd_pr__cap_mim_m3_1 XCC $capx $capy w 28 l 28  ;# about 1.58 pF: keeps 55 deg with the drawn wiring on INV and GN, bottom plate on OUT

# Place the nulling resistor
# It is turned to lie in the band above the capacitor, right under the COMP and DRV pins, to keep both nodes short.
set resx 16.0
set resy 29.0
device_turned sky130_fd_pr__res_high_po_0p35 XRZ $resx $resy 90 w 0.35 l 5  ;# about 6 kohm: zero into the left half plane near the output pole
puts "$cell: devices placed"

# Tap the bottom plate for OUT
# The plate leaves too little room beside the capacitor for via2, so a tab widens it on the left.
rect metal3 1.0 20.0 2.0 27.0
foreach y {20.5 21.5 22.5 23.5 24.5 25.5 26.5} {
    via2 1.5 $y
}
vwire metal2 1.5 20.3 [expr {$top - 0.5}] 0.5

# Lift the resistor ends to met2
via1 [expr {$resx - 3.5}] $resy
via1 [expr {$resx + 3.5}] $resy

# Tie the guard ring to VSS
# The ring is the substrate tap under the whole cell.
mcon [expr {$resx - 5.145}] $resy
hwire metal1 $resy 9.0 [expr {$resx - 5.145}] 0.29
via1 9.0 $resy

# Make the pins in port order
pin DRV [expr {$resx + 3.5}] 1.0 $top $resy
pin COMP [expr {$resx - 3.5}] 1.0 $top $resy
pin OUT 1.5 1.0 $top 20.3
pin VSS 9.0 2.0 $top $resy

# Strap the top plate to the COMP pin
# COMP rises on met4 and lands on the pin through via3, so met3 stays on the pins and the bottom plate.
# The via3 sits beside the via2 of the pin, because a stacked pair cuts the pin label short.
rect metal4 [expr {$resx - 4.0}] 27.0 [expr {$resx - 3.0}] $top
via3 [expr {$resx - 3.18}] [expr {$top - 0.5}]

# Fix the outline, check and write the cell
finish_cell $cell $width $top
quit -noprompt
