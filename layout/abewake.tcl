# abewake top cell

source layout/paint.tcl

set cell abewake

# Start from a clean build folder
file mkdir build/layout
file delete -force build/layout/$cell.mag build/layout/$cell.gds
cd build/layout
addpath .
load $cell
units microns
snap internal
drc off

# Leaf cells in one row
# The NB mirror units of input, bias and output sit in one row along the bottom edge,
# so input, bias and output abut in that order, and F1 and F2 face each other across the bias cell.
# The clamp's top edge is level with the output's, so its gates on INV, GN, PGO and LOOP are reached short.
# The clamp grows downward and to the right, and its INV, PGO and GN pins sit at its left end.
# The second MIR capacitor reaches 30 um left of the input's origin, so the input's corner
# sits 30 um left of its devices and the Miller cell moves out beyond it.
# Each entry: cell, lower-left corner, height, pins as {net x-centre} on its top edge
set leaves {
    abewake_miller -30.0  0.0 31.0 {DRV 19.5 OUT 1.5 VSS 9.0}
    abewake_input    3.0  0.0 39.5 {VDD 35.05 VSS 43.05 INP 31.0 INN 50.55 DRV 39.05 MIR 47.05 PG 59.05 NB 54.05 REL 61.05}
    abewake_bias    84.0  0.0 36.0 {VDD 12.105 VSS 22.72 IBIAS 15.62 PD 8.6 PDB 5.595 NB 19.22 PB 2.445 VC 28.795 RDY 25.75}
    abewake_output 116.3  0.0 27.0 {VDD 8.7 VSS 42.5 DRV 1.48 MIR 5.2 OUT 30.0 PGO 33.0 INV 21.6 GN 27.0 LOOP 36.0 NB 39.0 PB 12.2 VC 15.4}
    abewake_clamp  161.3  5.5 21.5 {VDD 2.5 VSS 1.0 PG 58.27 PGO 6.42 INV 4.02 GN 9.47 LOOP 19.67 PD 17.25 RDY 21.205 DRV 35.805 MIR 60.205 REL 24.97 NB 106.605}
}

set top_height 0.0
foreach {leaf x y height pins} $leaves {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $leaf
    set top [expr {$y + $height}]
    if {$top > $top_height} {set top_height $top}
}

# Local tracks between the output and the clamp, just above both
# INV and GN carry the poles of the sinking path, and every 20 fF on either costs about 2 deg of margin.
array set track_y {}
array set track_width {}
set local_tracks {PGO 28.3 INV 29.6 GN 30.9 LOOP 32.2}
foreach {net y} $local_tracks {
    set track_y($net) $y
    set track_width($net) 0.6
}

# Routing channel above the row: one met3 track per net, met4 drops to the pins
# Tracks nearest the cells carry the supplies, DRV sits between VSS and VDD to keep OUT away from it.
set tracks {
    VSS 1.4 DRV 0.6 VDD 1.4 MIR 0.6 NB 0.6 PB 0.6 VC 0.6 PG 0.6
    PDB 0.6 PD 0.6 RDY 0.6 REL 0.6 IBIAS 0.6 INP 0.6 INN 0.6 OUT 1.0
}
set spacing 1.0
set y [expr {$top_height + 2.0}]
foreach {net width} $tracks {
    set y [expr {$y + $width / 2.0}]
    set track_y($net) $y
    set track_width($net) $width
    set y [expr {$y + $width / 2.0 + $spacing}]
}
set channel_top $y

# Drop from each pin to its track
# OUT and the supplies carry the output stage's peak current, so each of their drops lands on two vias at either end.
array set track_left {}
array set track_right {}
foreach {leaf x y height pins} $leaves {
    foreach {net pin_x} $pins {
        set xc [expr {$x + $pin_x}]
        set pin_y [expr {$y + $height - 0.5}]
        if {$net in {OUT VDD VSS}} {
            rect metal4 [expr {$xc - 0.3}] [expr {$pin_y - 0.45}] [expr {$xc + 0.3}] [expr {$track_y($net) + 0.45}]
            foreach dy {-0.275 0.275} {
                via3 $xc [expr {$pin_y + $dy}]
                via3 $xc [expr {$track_y($net) + $dy}]
            }
        } else {
            rect metal4 [expr {$xc - 0.3}] $pin_y [expr {$xc + 0.3}] $track_y($net)
            via3 $xc $pin_y
            via3 $xc $track_y($net)
        }
        if {![info exists track_left($net)] || $xc < $track_left($net)} {set track_left($net) $xc}
        if {![info exists track_right($net)] || $xc > $track_right($net)} {set track_right($net) $xc}
    }
}

# Draw each track, out to the left edge for the ports of the cell
set ports {VDD VSS INP INN OUT IBIAS PD}
set left_edge -34.0
foreach net [array names track_y] {
    set half [expr {$track_width($net) / 2.0}]
    set x1 [expr {$track_left($net) - 0.3}]
    if {$net in $ports} {set x1 $left_edge}
    rect metal3 $x1 [expr {$track_y($net) - $half}] [expr {$track_right($net) + 0.3}] [expr {$track_y($net) + $half}]
}

# Label the inner nets on their tracks, so testbenches can probe them on the extraction
foreach net [array names track_y] {
    if {$net in $ports} continue
    set x [expr {$track_left($net)}]
    box values [um [expr {$x - 0.3}]] [um [expr {$track_y($net) - 0.3}]] [um [expr {$x + 0.3}]] [um [expr {$track_y($net) + 0.3}]]
    label $net c metal3
}

# Label COMP on the Miller cell's pin, the one inner net that needs no track
rect metal3 -18.0 30.0 -17.0 31.0
box values [um -18.0] [um 30.0] [um -17.0] [um 31.0]
label COMP c metal3

# Label the ports at the left end of their tracks, in the netlist's order
foreach net $ports {
    set half [expr {$track_width($net) / 2.0}]
    box values [um $left_edge] [um [expr {$track_y($net) - $half}]] [um [expr {$left_edge + 1.0}]] [um [expr {$track_y($net) + $half}]]
    label $net c metal3
    port make
}

# Write the cell and its GDS
select top cell
writeall force
gds write $cell
puts "abewake: top cell written, channel top at [format %.2f $channel_top] um"
quit -noprompt
