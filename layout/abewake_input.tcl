# abewake input stage layout

# Start from a clean output folder
file mkdir build/layout
file delete -force build/layout/abewake_input.mag build/layout/abewake_input.gds
cd build/layout
load abewake_input
catch {cellname delete "(UNNAMED)"}
units internal
snap internal
puts "abewake_input: drawing"

# Convert um to internal units (0.005 um)
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

# Paint one rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Draw a horizontal or vertical wire given by its centre line
proc hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Queue a contact, painted after every wire so that no wire paints over it
set contacts {}
proc contact {kind x y} {
    lappend ::contacts [list $kind $x $y]
}

proc paint_contacts {} {
    foreach item $::contacts {
        lassign $item kind x y
        switch $kind {
            mcon {set pad 0.145; set cut 0.085; set lower locali; set upper metal1}
            via1 {set pad 0.16; set cut 0.13; set lower metal1; set upper metal2}
            via2 {set pad 0.2; set cut 0.14; set lower metal2; set upper metal3}
            via3 {set pad 0.25; set cut 0.16; set lower metal3; set upper metal4}
        }
        if {$kind eq "mcon"} {
            rect locali [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        } else {
            rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect $kind [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Place a generated device with its centre at x y
proc place {generator name x y rotation args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$rotation != 0} {
        rotate $rotation
        select cell $name
    }
    lassign [box values] llx lly urx ury
    set dx [expr {[grid $x] - ($llx + $urx) / 2}]
    set dy [expr {[grid $y] - ($lly + $ury) / 2}]
    move to [expr {$llx + $dx}] [expr {$lly + $dy}]
    select clear
}

# Tie a source or dummy strip to the guard ring on li
# The offset is the strip's inner edge and ring is the ring's centre line, both measured from the device centre.
proc strip_tie {x y side offset ring half_height} {
    if {$side < 0} {
        rect locali [expr {$x - $ring}] [expr {$y - $half_height}] [expr {$x - $offset}] [expr {$y + $half_height}]
    } else {
        rect locali [expr {$x + $offset}] [expr {$y - $half_height}] [expr {$x + $ring}] [expr {$y + $half_height}]
    }
}

# Tie a dummy gate's top and bottom contacts to the guard ring on li
proc gate_tie {x y pad ring} {
    rect locali [expr {$x - 0.3}] [expr {$y + $pad}] [expr {$x + 0.3}] [expr {$y + $ring}]
    rect locali [expr {$x - 0.3}] [expr {$y - $ring}] [expr {$x + 0.3}] [expr {$y - $pad}]
}

# Floorplan (um)
set width 50.0
set height 39.5
set pitch 3.43
set column_left 1.62
for {set k 0} {$k <= 6} {incr k} {
    set ring($k) [expr {$column_left + $pitch * $k}]
}
for {set k 0} {$k <= 5} {incr k} {
    set slot($k) [expr {$column_left + $pitch * ($k + 0.5)}]
}
set y_rda 4.24
set y_rdb 1.70
set y_row2 10.0
set y_row1 16.57
set y_load 28.695
set x_inp 0.16
set x_inn 23.1
set x_nb 24.6
set x_pg 25.4
set x_vdd 26.2
set nb_left [expr {$width - 17.275}]
set y_nb 4.0
set x_f1 [expr {$nb_left + 15.15}]
set y_f1 10.17
set x_cap 37.93
set y_cap 24.0

# Input pair, ABBA over BAAB, shorted dummies in slots 0 and 5
puts "abewake_input: input pair"
set pair_rows [list \
    [list $y_row1 {XMDP1 XM1A XM2A XM2B XM1B XMDP2}] \
    [list $y_row2 {XMDP3 XM2C XM1C XM1D XM2D XMDP4}]]
foreach row $pair_rows {
    lassign $row y names
    for {set k 0} {$k <= 5} {incr k} {
        # pair, 4 x 5/2 on INP and on INN: 40 um2 a side for 1.2 mV sigma
        place sky130_fd_pr__nfet_01v8_lvt [lindex $names $k] $slot($k) $y 0 w 5 l 2 nf 1
    }
    foreach k {0 5} {
        strip_tie $slot($k) $y -1 1.06 1.715 2.2
        strip_tie $slot($k) $y 1 1.06 1.715 2.2
        gate_tie $slot($k) $y 2.7 3.285
    }
}

# Pair tracks on met2, one set per row
# SA and SB swap places in the lower row, so DRV runs beside each of them once.
set track(row1,SB) 14.6
set track(row1,SA) 15.95
set track(row1,DRV) 17.3
set track(row1,MIR) 18.65
set track(row2,SA) 8.0
set track(row2,SB) 9.35
set track(row2,DRV) 10.7
set track(row2,MIR) 12.05
foreach row {row1 row2} {
    foreach net {SA SB DRV} {
        hwire metal2 $track($row,$net) $ring(0) $ring(6)
    }
}
hwire metal2 $track(row1,MIR) $ring(0) $ring(6)
# MIR of the lower row runs on to the capacitor and the F1 gate
hwire metal2 $track(row2,MIR) $ring(0) [expr {$x_f1 + 0.805}]

# Connect pair sources and drains
# Slots 1 and 3 have the source on the left strip and slots 2 and 4 on the right, so each row mirrors about ring 3.
set pair_devices {
    row1 1 A row1 2 B row1 3 B row1 4 A
    row2 1 B row2 2 A row2 3 A row2 4 B
}
foreach {row k side} $pair_devices {
    set y [expr {$row eq "row1" ? $y_row1 : $y_row2}]
    set source_x [expr {$slot($k) + (($k % 2) ? -1.145 : 1.145)}]
    set drain_x [expr {$slot($k) + (($k % 2) ? 1.145 : -1.145)}]
    if {$side eq "A"} {
        contact via1 $source_x $track($row,SA)
        contact via1 $drain_x $track($row,DRV)
    } else {
        contact via1 $source_x $track($row,SB)
        contact via1 $drain_x $track($row,MIR)
    }
}

# Take pair gates to tracks above and below the pair
set gate_track(row1,INP) 20.42
set gate_track(row1,INN) 21.02
set gate_track(row2,INN) 6.15
set gate_track(row2,INP) 5.55
foreach key [array names gate_track] {
    hwire metal2 $gate_track($key) 0.0 [expr {$x_inn + 0.16}]
}
foreach {row k side} $pair_devices {
    set net [expr {$side eq "A" ? "INP" : "INN"}]
    set y_track $gate_track($row,$net)
    if {$row eq "row1"} {
        vwire metal1 $slot($k) [expr {$y_row1 + 2.7}] $y_track 0.4
    } else {
        vwire metal1 $slot($k) $y_track [expr {$y_row2 - 2.7}] 0.4
    }
    contact via1 $slot($k) $y_track
}
vwire metal1 $x_inp [expr {$gate_track(row2,INP) - 0.16}] 38.16
contact via1 $x_inp $gate_track(row2,INP)
contact via1 $x_inp $gate_track(row1,INP)
contact via1 $x_inp 38.0
vwire metal1 $x_inn [expr {$gate_track(row2,INN) - 0.16}] 38.16
contact via1 $x_inn $gate_track(row2,INN)
contact via1 $x_inn $gate_track(row1,INN)
contact via1 $x_inn 38.0

# Degeneration resistors, side by side below the pair
# RDB is turned against RDA, so SA lands on the left head of RDA and SB on the right head of RDB, each beside its own riser.
puts "abewake_input: degeneration"
# degeneration, 1.41/18, 4.4 kohm: 45 mV at balance, where 0.35 um strips would set most of the offset
place sky130_fd_pr__res_high_po_1p41 XRDA $ring(3) $y_rda 90 w 1.41 l 18
place sky130_fd_pr__res_high_po_1p41 XRDB $ring(3) $y_rdb 90 w 1.41 l 18

# Drop SA on ring 1 to the left head of RDA and SB on ring 5 to the right head of RDB
vwire metal1 $ring(1) 4.34 [expr {$track(row1,SA) + 0.16}]
contact via1 $ring(1) $track(row1,SA)
contact via1 $ring(1) $track(row2,SA)
contact via1 $ring(1) 4.5
hwire metal2 4.5 2.24 [expr {$ring(1) + 0.16}]
contact via1 2.4 4.5
vwire metal1 $ring(5) [expr {$y_rdb - 0.15}] [expr {$track(row1,SB) + 0.16}]
contact via1 $ring(5) $track(row1,SB)
contact via1 $ring(5) $track(row2,SB)
hwire metal1 $y_rdb [expr {$ring(5) - 0.15}] 21.0 0.3

# Join the tail ends, the right head of RDA and the left head of RDB, under the resistors
contact via1 1.9 $y_rdb
vwire metal2 1.9 0.6 $y_rdb 0.32
hwire metal2 0.6 1.74 22.36
vwire metal2 22.2 0.6 4.2 0.32
contact via1 22.2 4.2

# PMOS load, ABBA in one well
puts "abewake_input: load"
set load_names {XMDL1 XML1A XML2A XML2B XML1B XMDL2}
for {set k 0} {$k <= 5} {incr k} {
    # load, 12/2: 48 um2 a side for matching, VSG near 1.2 V at ss_cold
    place sky130_fd_pr__pfet_01v8 [lindex $load_names $k] $slot($k) $y_load 0 w 12 l 2 nf 1
}
foreach k {0 5} {
    strip_tie $slot($k) $y_load -1 1.06 1.715 5.7
    strip_tie $slot($k) $y_load 1 1.06 1.715 5.7
    gate_tie $slot($k) $y_load 6.25 6.83
}
set track(load,DRV) 24.0
set track(load,VDD) 28.7
set track(load,MIR) 33.4
foreach net {DRV VDD MIR} {
    hwire metal2 $track(load,$net) $ring(0) $ring(6)
}
foreach {k side} {1 A 2 B 3 B 4 A} {
    set source_x [expr {$slot($k) + (($k % 2) ? -1.145 : 1.145)}]
    set drain_x [expr {$slot($k) + (($k % 2) ? 1.145 : -1.145)}]
    strip_tie $slot($k) $y_load [expr {($k % 2) ? -1 : 1}] 1.06 1.715 5.7
    contact via1 $source_x $track(load,VDD)
    contact via1 $drain_x $track(load,[expr {$side eq "A" ? "DRV" : "MIR"}])
    vwire metal1 $slot($k) [expr {$y_load + 6.3}] 36.2 0.4
    contact via1 $slot($k) 36.2
}

# Run the load gates on PG above the well
hwire metal2 36.2 [expr {$slot(1) - 0.2}] [expr {$x_pg + 0.16}]

# Riser columns on the ring lines
# Ring 1 carries VDD, ring 2 DRV, ring 3 VSS and ring 4 MIR, and only VDD and VSS contact the guard rings they cross.
vwire metal1 $ring(1) 22.85 37.16
foreach y {23.0 26.0 31.0 34.0} {
    contact mcon $ring(1) $y
}
contact via1 $ring(1) $track(load,VDD)
contact via1 $ring(1) 37.0
vwire metal1 $ring(2) [expr {$track(row2,DRV) - 0.16}] 38.16
foreach y [list $track(row2,DRV) $track(row1,DRV) $track(load,DRV) 38.0] {
    contact via1 $ring(2) $y
}
vwire metal1 $ring(4) [expr {$track(row2,MIR) - 0.16}] 38.16
foreach y [list $track(row2,MIR) $track(row1,MIR) $track(load,MIR) 38.0] {
    contact via1 $ring(4) $y
}
vwire metal1 $ring(3) 4.84 38.16
foreach y [list 5.51 [expr {$y_row2 - 3.285}] $y_row2 [expr {$y_row2 + 3.285}] $y_row1 [expr {$y_row1 + 3.285}]] {
    contact mcon $ring(3) $y
}
contact via1 $ring(3) 5.0
contact via1 $ring(3) 38.0

# NB row, tail units then the F1 sinks
puts "abewake_input: NB row"
for {set k 0} {$k <= 6} {incr k} {
    set nb_unit($k) [expr {$nb_left + 1.215 + 2.43 * $k}]
}
foreach k {0 1 2 3 4} name {XMT1 XMT2 XMT3 XMT4 XMT5} {
    # tail, 1 of 5 NB units (21 uA), W/L 4: Vdsat 0.15 V at ss_cold
    place sky130_fd_pr__nfet_01v8 $name $nb_unit($k) $y_nb 0 w 4 l 1 nf 1
}
foreach k {5 6} name {XMF1S1 XMF1S2} {
    # F1 sink, 1 of 2 NB units (8.6 uA in F1)
    place sky130_fd_pr__nfet_01v8 $name $nb_unit($k) $y_nb 0 w 4 l 1 nf 1
}

# Connect each unit, sources paired across alternate ring lines
for {set k 0} {$k <= 6} {incr k} {
    set x $nb_unit($k)
    set side [expr {($k % 2) ? 1 : -1}]
    strip_tie $x $y_nb $side 0.56 1.215 1.7
    contact via1 [expr {$x + $side * 0.645}] 5.0
    contact via1 [expr {$x - $side * 0.645}] 3.0
    vwire metal1 $x 0.02 [expr {$y_nb - 2.3}] 0.4
    contact via1 $x 0.18
}

# Tail switch between the resistor heads and the tail units
puts "abewake_input: tail switch"
set x_switch 27.0
set x_rel 31.05
# tail switch, 5/0.15 nf=2: about 100 ohm, 2 to 3 mV at the tail current
place sky130_fd_pr__nfet_01v8 XMTS $x_switch $y_nb 0 w 2.5 l 0.15 nf 2

# Take the middle strip to TAIL and join the outer strips on TAILN
contact via1 $x_switch 3.0
contact via1 [expr {$x_switch - 0.48}] 4.0
contact via1 [expr {$x_switch + 0.48}] 4.0
contact via1 [expr {$x_switch + 0.48}] 3.0
hwire metal2 4.0 [expr {$x_switch - 0.64}] [expr {$x_switch + 0.64}]

# Tie the switch's guard ring to the VSS line
contact mcon [expr {$x_switch + 1.05}] 5.0
contact via1 [expr {$x_switch + 1.05}] 5.0

# Join the two gates, one contacted above and one below, on the REL riser
# At L 0.15 the generator contacts each finger's gate on one side only, so the gates meet on met1 around the device.
vwire metal1 [expr {$x_switch - 0.24}] 1.15 2.59 0.29
hwire metal1 1.3 [expr {$x_switch - 0.385}] [expr {$x_rel + 0.15}] 0.3
vwire metal1 [expr {$x_switch + 0.24}] 5.41 6.85 0.29
hwire metal1 6.7 [expr {$x_switch + 0.095}] [expr {$x_rel + 0.15}] 0.3
vwire metal1 $x_rel 1.15 38.16
contact via1 $x_rel 38.0

# Lay the NB row tracks
# TAIL, TAILN and PG share one line, split at the switch and at the F1 sinks. VSS runs above it and NB runs along the bottom edge out to the right edge.
hwire metal2 3.0 22.04 [expr {$x_switch + 0.16}]
hwire metal2 3.0 [expr {$x_switch + 0.32}] [expr {$nb_unit(4) + 0.805}]
hwire metal2 3.0 [expr {$nb_left + 12.15 - 0.16}] [expr {$nb_unit(6) + 0.805}]
hwire metal2 5.0 [expr {$ring(3) - 0.16}] [expr {$nb_unit(6) - 0.485}]
rect metal2 [expr {$x_nb - 0.16}] 0.0 $width 0.36
vwire metal1 $x_nb 0.02 38.16
contact via1 $x_nb 0.18
contact via1 $x_nb 38.0

# Follower F1 at the right edge, above the F1 sinks
puts "abewake_input: follower F1"
# F1, 8/1 nf=2: MIR one lvt VGS above PG, gm well above the load's at 8.6 uA
place sky130_fd_pr__nfet_01v8_lvt XMF1 $x_f1 $y_f1 0 w 4 l 1 nf 2

# Join the F1 guard ring to the NB row rings
# Partly overlapping rings of two generated cells fail Magic's subcell rule, so the rings are kept apart and bridged on li.
foreach dx {-1.575 1.325} {
    set x [expr {$x_f1 + $dx}]
    rect locali $x 6.75 [expr {$x + 0.4}] [expr {$y_f1 - 2.75}]
}

# Tie the F1 source and the sink drains to PG and the F1 drain to VDD
set x_pg_drop [expr {$nb_left + 12.15}]
vwire metal1 $x_pg_drop 2.84 8.76
contact via1 $x_pg_drop 3.0
contact via1 $x_pg_drop 8.6
hwire metal2 8.6 [expr {$x_pg - 0.16}] [expr {$x_f1 + 1.45}]
contact via1 [expr {$x_f1 - 1.29}] 8.6
contact via1 [expr {$x_f1 + 1.29}] 8.6
vwire metal1 $x_pg 8.44 38.16
contact via1 $x_pg 8.6
contact via1 $x_pg 36.2
contact via1 $x_pg 38.0
hwire metal2 10.4 [expr {$x_vdd - 0.16}] [expr {$x_f1 + 0.16}]
contact via1 $x_f1 10.4
vwire metal1 $x_vdd 10.24 37.16
contact via1 $x_vdd 10.4
contact via1 $x_vdd 37.0

# Reach the F1 gates on MIR over the fingers, below their top contacts
foreach dx {-0.645 0.645} {
    vwire metal1 [expr {$x_f1 + $dx}] 12.05 [expr {$y_f1 + 2.25}] 0.4
    contact via1 [expr {$x_f1 + $dx}] 12.05
}

# MIR damping capacitor beside F1
puts "abewake_input: MIR capacitor"
# MIR damping, 20 x 20, 0.8 pF: the F1 loop peaked 7 dB with 0.2 pF
place sky130_fd_pr__cap_mim_m3_1 XCMIR $x_cap $y_cap 0 w 20 l 20

# Drop the top plate to the MIR line
# The met3 landing must stay 1.34 um from the MIM layer (capm.11), so it sits below the capacitor.
rect metal4 27.6 11.2 28.2 14.5
rect metal3 27.6 11.1 28.2 12.6
contact via3 27.9 11.45
contact via2 27.9 $track(row2,MIR)

# Tie the bottom plate to VSS through the F1 guard ring
set x_plate [expr {$x_f1 + 1.625}]
contact mcon $x_plate [expr {$y_f1 + 2.785}]
vwire metal1 $x_plate [expr {$y_f1 + 2.64}] 15.16
contact via1 $x_plate 15.0
hwire metal2 15.0 [expr {$x_cap + 9.72}] [expr {$x_plate + 0.16}]
contact via2 [expr {$x_cap + 9.92}] 15.0

# Second MIR capacitor, left of the pair
puts "abewake_input: second MIR capacitor"
# CMIR2, 26 x 26, 1.4 pF: CMIR and CMIR2 hold 1.4 x Cc on MIR, so the mirror's lag cancels MIR's phase advance in the sink path
set x_cap2 -16.07
set y_cap2 22.0
place sky130_fd_pr__cap_mim_m3_1 XCMIR2 $x_cap2 $y_cap2 0 w 26 l 26

# Drop its top plate below the capacitor and run MIR on met2 to the lower pair row
# The generator's bottom plate strip takes the right side on met4, so the top plate leaves downwards.
set x_drop2 [expr {$x_cap2 + 0.3}]
rect metal4 [expr {$x_drop2 - 0.3}] 6.75 [expr {$x_drop2 + 0.3}] 9.6
contact via3 $x_drop2 7.0
contact via2 $x_drop2 7.0
hwire metal2 7.0 [expr {$x_drop2 - 0.2}] -0.44
vwire metal2 -0.6 6.84 12.21 0.32
hwire metal2 $track(row2,MIR) -0.76 $ring(0)

# Tie its bottom plate to the VSS riser on met2
set x_plate2 [expr {$x_cap2 + 13.67}]
rect metal4 [expr {$x_plate2 - 0.24}] 4.75 [expr {$x_plate2 + 0.24}] 9.3
contact via3 $x_plate2 5.0
contact via2 $x_plate2 5.0
hwire metal2 5.0 [expr {$x_plate2 - 0.2}] [expr {$ring(3) + 0.16}]

# Route VDD and the risers up to the pins
puts "abewake_input: pins"
hwire metal2 37.0 [expr {$ring(1) - 0.2}] [expr {$x_vdd + 0.2}] 0.4
set pins [list \
    VDD $ring(1) 5.05 2.0 \
    VSS $ring(3) 13.05 2.0 \
    INP $x_inp 1.0 1.0 \
    INN $x_inn 20.55 1.0 \
    DRV $ring(2) 9.05 1.0 \
    MIR $ring(4) 17.05 1.0 \
    PG $x_pg 29.05 1.0 \
    NB $x_nb 24.05 1.0 \
    REL $x_rel $x_rel 1.0]
foreach {name riser x pin_width} $pins {
    if {$name eq "VDD"} {
        vwire metal2 $x 37.0 39.2 0.4
    } else {
        hwire metal2 38.0 [expr {min($riser, $x) - 0.16}] [expr {max($riser, $x) + 0.16}]
        vwire metal2 $x 37.84 39.2 0.4
    }
    if {$pin_width > 1.0} {
        rect metal2 [expr {$x - 0.7}] 38.8 [expr {$x + 0.7}] 39.2
        contact via2 [expr {$x - 0.5}] 39.0
        contact via2 [expr {$x + 0.5}] 39.0
    } else {
        contact via2 $x 39.0
    }
}
paint_contacts

# Port pins on met3 along the top edge, in subcircuit order
set index 0
foreach name {VDD VSS INP INN DRV MIR PG NB REL} {
    incr index
    foreach {pin_name riser x pin_width} $pins {
        if {$pin_name ne $name} continue
        set half [expr {$pin_width / 2.0}]
        rect metal3 [expr {$x - $half}] [expr {$height - 1.0}] [expr {$x + $half}] $height
        label $name c metal3
        port make $index
    }
}

# Check and write
select top cell
lassign [box values] llx lly urx ury
puts [format "abewake_input: bounding box %.3f %.3f %.3f %.3f um" \
    [expr {$llx / 200.0}] [expr {$lly / 200.0}] [expr {$urx / 200.0}] [expr {$ury / 200.0}]]
drc check
drc catchup
drc count total
writeall force
gds write abewake_input.gds
puts "abewake_input: wrote build/layout/abewake_input.gds"
quit -noprompt
