# abewake output stage layout

# Start from a clean build folder
file mkdir build/layout
file delete -force build/layout/abewake_output.mag build/layout/abewake_output.gds
cd build/layout
puts "abewake_output: drawing"

units microns
snap internal
load abewake_output
catch {cellname delete (UNNAMED)}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Place a generated device with its fixed box lower left at (x, y)
proc device {name type x y args} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

# Drop a via1 on a diffusion strip, pads stretched along the strip
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via1 on a gate contact row, met1 pad stretched sideways
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via2 with its met2 and met3 pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Run a vertical met2 wire
proc down2 {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Run a horizontal met1 track between two via centres
proc track {y x1 x2 {height 0.32}} {
    set half [expr {$height / 2.0}]
    rect metal1 [expr {$x1 - 0.16}] [expr {$y - $half}] [expr {$x2 + 0.16}] [expr {$y + $half}]
}

# Extend a source strip in met1 to a supply rail
proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Set the cell frame
set width 44.0
set top_edge 27.0
set pin_via [expr {$top_edge - 0.5}]

# Set the row origins, the lower edges of the generated devices
# The nfet rows carry their gate contacts on top and the pfet row at the
# bottom, so every source strip runs straight to its rail in met1.
set row_a_w4 1.525
set row_a_w2 2.525
set row_b_w4 10.51
set row_b_w2 12.51
set row_c 18.1

# Set the gate rows and landings
set gate_a 6.275
set gate_b 15.26
set gate_c [expr {$row_c + 0.515}]
set drain_c [expr {$row_c + 1.15}]
set rail_c [expr {$row_c + 6.4}]

# Set channel 1 tracks, above the NB row
set loop_1 7.15
set src_out_1 8.0
set gn_1 8.85
set nb_1 9.4
set pgo_1 9.95

# Set channel 2 tracks, below the pfet row
set low_2 16.1
set x_gn_2 17.3
set mir_loop_2 17.9

# Place the NB row, channels centred on y = 4.0
# The generator takes w per finger, so a netlist W with nf > 1 is drawn as W / nf.
set nmos_a {topc 1 botc 0 viagb 70}
device XMF2S1 nfet_01v8 0.265 $row_a_w4 w 4 l 1 nf 1 {*}$nmos_a   ;# two NB units, as F1
device XMF2S2 nfet_01v8 2.695 $row_a_w4 w 4 l 1 nf 1 {*}$nmos_a   ;# matches MF2S1
device XMLS nfet_01v8 5.125 $row_a_w4 w 4 l 1 nf 1 {*}$nmos_a     ;# one NB unit: M6R carries 8.6 - 4.3 uA

# Place the loop sink
device XM7 nfet_01v8 7.555 $row_a_w4 w 4 l 0.5 nf 1 {*}$nmos_a    ;# sinks SRC under the loop

# Place M1 between the halves of M2
# LVS merges the two 6-finger halves into the netlist's W = 24, nf = 12.
device XM2A nfet_01v8 13.0 $row_a_w2 w 2 l 0.5 nf 6 {*}$nmos_a    ;# half of M2, 12 x M1: 25 uA at balance, Vdsat under 0.2 V at 148 uA
device XM1 nfet_01v8 18.88 $row_a_w2 w 2 l 0.5 nf 1 {*}$nmos_a    ;# diode for M2
device XM2B nfet_01v8 20.81 $row_a_w2 w 2 l 0.5 nf 6 {*}$nmos_a   ;# other half of M2

# Place the lvt follower and inverter pair
set nmos_b {topc 1 botc 0}
device XMF2 nfet_01v8_lvt 0.265 $row_b_w4 w 4 l 1 nf 2 {*}$nmos_b viagl 100 viagr 100   ;# copy of F1: PGO = PG when DRV = MIR
device XM6RA nfet_01v8_lvt 4.585 $row_b_w2 w 2 l 1 nf 1 {*}$nmos_b viagl 100   ;# two copies of M6: 4.3 uA sets the quiescent current by ratio
device XM6 nfet_01v8_lvt 7.015 $row_b_w2 w 2 l 1 nf 1 {*}$nmos_b    ;# half of M6RA + M6RB: 2 uA at balance
device XM6RB nfet_01v8_lvt 9.445 $row_b_w2 w 2 l 1 nf 1 {*}$nmos_b  ;# matches M6RA

# Place the pfet row in one well
set pmos_c {topc 0 botc 1 viagt 70}
device XMPB1 pfet_01v8 5.9 $row_c w 4 l 1 nf 1 {*}$pmos_c      ;# two PB units: 8.6 uA into X
device XMPB2 pfet_01v8 8.33 $row_c w 4 l 1 nf 1 {*}$pmos_c     ;# matches MPB1
device XMCG pfet_01v8 12.7 $row_c w 4 l 0.5 nf 1 {*}$pmos_c    ;# holds X near VDD - 0.3 V, passes the rest of the PB current to LOOP
device XM5 pfet_01v8 16.0 $row_c w 5 l 0.35 nf 2 {*}$pmos_c    ;# wide and short, weak inversion: INV - SRC = 0.25 V at ss_cold
device XM4 pfet_01v8 18.42 $row_c w 5 l 0.35 nf 2 {*}$pmos_c   ;# matches M5
device XM3 pfet_01v8 22.4 $row_c w 5 l 0.5 nf 2 {*}$pmos_c     ;# short L: 112 uA at ss_cold with PGO near 0.15 V, about 31 uA at balance
rect nwell 5.635 [expr {$row_c - 0.265}] 25.385 [expr {$row_c + 6.575}]

# Place the replica loop capacitor
# The generator also stacks via3 and met4 on the bottom plate at its right edge.
device XCLOOP cap_mim_m3_1 33.8 10.4 w 8 l 8                   ;# 0.13 pF: replica loop phase margin 74 to 76 deg

# Draw the supply rails
rect metal1 0 0 $width 1.5
rect metal1 0.5 $rail_c 25.5 [expr {$rail_c + 1.0}]

# Tie the lvt rings to VSS along the left edge
# The inverter ring stands apart from the taller F2 ring, because Magic refuses
# a guard ring side that two cells share only in part. A met1 link joins them.
rect metal1 0.14 0 0.44 15.4
rect metal1 3.87 13.4 4.7 13.7

# Tie nfet sources to the bottom rail
foreach x {0.835 4.555 5.695 8.125} { strap $x 1.0 2.1 }
foreach x {13.57 15.15 16.73 18.31 19.45 21.38 22.96 24.54 26.12} { strap $x 1.0 3.1 }

# Tie pfet sources and the MCG ring to the top rail
foreach x {6.47 10.19} { strap $x [expr {$row_c + 4.7}] [expr {$rail_c + 0.5}] }
foreach x {16.57 17.85 18.99 20.27 22.97 24.55} { strap $x [expr {$row_c + 5.7}] [expr {$rail_c + 0.5}] }
rect metal1 13.4 [expr {$row_c + 5.2}] 13.9 [expr {$rail_c + 0.5}]

# Join finger gates
rect metal1 1.0 6.16 6.82 6.39
rect metal1 13.735 5.16 25.955 5.39
rect metal1 1.0 15.145 3.25 15.375
foreach {x1 x2} {6.635 12.36  13.435 15.56  16.735 21.76  23.135 33.16} {
    rect metal1 $x1 [expr {$row_c + 0.4}] $x2 [expr {$row_c + 0.63}]
}

# Close the diodes M1 and M5
rect metal1 20.125 4.9 20.355 5.25
rect metal1 17.095 [expr {$row_c + 0.55}] 17.325 [expr {$row_c + 0.9}]

# Lift the M7 gate onto the LOOP track
rect metal1 8.29 6.16 8.75 [expr {$loop_1 + 0.16}]

# Draw channel 1
track $loop_1 6.985 36.0
track $src_out_1 6.445 10.015
rect metal1 14.2 7.5 30.5 8.5
track $gn_1 20.24 27.0
track $nb_1 5.125 39.0
track $pgo_1 2.125 33.0

# Draw channel 2
track $low_2 1.48 8.23
track $low_2 8.875 21.6
rect metal1 23.6 [expr {$low_2 - 0.16}] 30.5 [expr {$low_2 + 0.84}]
track $x_gn_2 5.155 13.27
track $x_gn_2 19.63 27.0
track $mir_loop_2 5.2 10.66
track $mir_loop_2 14.06 36.0

# Wire PGO from the sinks to F2
via1 2.125 5.6
via1 3.265 5.6
via1 2.125 11.3
down2 2.125 5.6 11.3
down2 3.265 5.6 $pgo_1
via1 2.125 $pgo_1
via1 3.265 $pgo_1

# Wire the NB gates
gate_via 5.125 $gate_a
down2 5.125 $gate_a $nb_1
via1 5.125 $nb_1

# Wire LOOP from MLS
via1 6.985 5.6
down2 6.985 5.6 $loop_1
via1 6.985 $loop_1

# Wire SRC from M7 to the inverters
via1 8.915 5.6
down2 8.915 5.6 $src_out_1
via1 8.915 $src_out_1
foreach x {6.445 7.585 10.015} {
    via1 $x 13.3
    down2 $x $src_out_1 13.3
    via1 $x $src_out_1
}

# Wire OUT and GN from the M2 group
foreach x {14.36 15.94 17.52 22.17 23.75 25.33} {
    via1 $x 3.6
    via1 $x 4.6
    down2 $x 3.6 8.2 0.5
    via1 $x 7.8
    via1 $x 8.2
}
via1 20.24 4.6
down2 20.24 4.6 $gn_1
via1 20.24 $gn_1

# Wire the F2 drain to VDD
foreach x {0.835 3.415} {
    via1 $x 14.7
    down2 $x 14.7 [expr {$rail_c + 0.5}]
    via1 $x [expr {$rail_c + 0.5}]
}

# Wire inverter drains and gates up
foreach x {5.155 11.305} {
    via1 $x 14.7
    down2 $x 14.7 $x_gn_2
    via1 $x $x_gn_2
}
via1 8.875 14.7
down2 8.875 14.7 $low_2
via1 8.875 $low_2
gate_via 8.23 $gate_b
down2 8.23 $gate_b $low_2
via1 8.23 $low_2
foreach x {5.8 10.66} {
    gate_via $x $gate_b
    down2 $x $gate_b $mir_loop_2
    via1 $x $mir_loop_2
}

# Wire pfet drains down
foreach {x y} [list 7.76 $x_gn_2  8.9 $x_gn_2  13.27 $x_gn_2  19.63 $x_gn_2  14.06 $mir_loop_2] {
    via1 $x $drain_c
    down2 $x $y $drain_c
    via1 $x $y
}

# Wire the M3 drain to OUT
foreach step {0 0.6 1.2} { via1 23.76 [expr {$drain_c + $step}] }
down2 23.76 [expr {$low_2 - 0.16}] [expr {$drain_c + 1.2}] 1.0
foreach x {23.5 24.0} {
    foreach y [list [expr {$low_2 + 0.1}] [expr {$low_2 + 0.6}]] { via1 $x $y }
}

# Tie the CLOOP bottom plate to the VSS trunk
via2 42.5 14.6

# Land the CLOOP top plate on the LOOP trunk
# The met3 landing must stay 1.34 um from the capm edge (capm.11), so met4
# runs up past the plate before it drops.
rect metal4 35.7 18.0 36.3 21.25
rect metal3 35.6 20.0 36.4 21.4
rect via3 35.84 20.84 36.16 21.16
via2 36.0 20.35

# Draw the pins on the top edge, in port order
set pins {
    VDD  8.7  2.0
    VSS  42.5 2.0
    DRV  1.48 1.0
    MIR  5.2  1.0
    OUT  30.0 1.0
    PGO  33.0 1.0
    INV  21.6 1.0
    GN   27.0 1.0
    LOOP 36.0 1.0
    NB   39.0 1.0
    PB   12.2 1.0
    VC   15.4 1.0
}
set index 0
foreach {name x size} $pins {
    incr index
    set half [expr {$size / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$top_edge - 1.0}] [expr {$x + $half}] $top_edge
    if {$size > 1.0} {
        via2 [expr {$x - 0.5}] $pin_via
        via2 [expr {$x + 0.5}] $pin_via
    } else {
        via2 $x $pin_via
    }
    box values [format %.3f [expr {$x - $half}]] [expr {$top_edge - 1.0}] [format %.3f [expr {$x + $half}]] $top_edge
    label $name c metal3
    port make $index
}

# Bring each pin down to its tracks
down2 1.48 $gate_b $pin_via
gate_via 1.48 $gate_b
via1 1.48 $low_2

down2 5.2 $mir_loop_2 $pin_via
via1 5.2 $mir_loop_2

rect metal2 7.8 [expr {$rail_c + 0.25}] 9.6 [expr {$top_edge - 0.3}]
foreach x {8.2 9.2} { via1 $x [expr {$rail_c + 0.5}] }

down2 12.2 $gate_c $pin_via
gate_via 12.2 $gate_c

down2 15.4 $gate_c $pin_via
gate_via 15.4 $gate_c

down2 21.6 $low_2 $pin_via
gate_via 21.6 $gate_c
via1 21.6 $low_2

down2 27.0 $gn_1 $pin_via
via1 27.0 $x_gn_2
via1 27.0 $gn_1

down2 30.0 7.5 [expr {$top_edge - 0.3}] 1.0
foreach x {29.75 30.25} {
    foreach y [list [expr {$low_2 + 0.1}] [expr {$low_2 + 0.6}] 7.8 8.2] { via1 $x $y }
}

down2 33.0 $pgo_1 $pin_via
gate_via 33.0 $gate_c
via1 33.0 $pgo_1

down2 36.0 $loop_1 $pin_via
via1 36.0 $mir_loop_2
via1 36.0 $loop_1

down2 39.0 $nb_1 $pin_via
via1 39.0 $nb_1

down2 42.5 0.3 [expr {$top_edge - 0.3}] 1.0
foreach x {42.25 42.75} { via1 $x 0.65 }

# Check and write the cell
select top cell
drc check
drc catchup
puts "abewake_output: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] at [lindex $boxes 0]"
}
puts "abewake_output: bounding box [box values]"
save abewake_output
writeall force
gds write abewake_output
puts "abewake_output: wrote build/layout/abewake_output.gds"
quit -noprompt
