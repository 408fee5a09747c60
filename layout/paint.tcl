# abewake layout painting procedures

# Open a new cell in build/layout
# Delete the old cell first, because load would read a stale .mag and the GDS write then fails.
proc start_cell {cell} {
    file mkdir build/layout
    file delete -force build/layout/$cell.mag build/layout/$cell.gds
    cd build/layout
    load $cell
    units microns
    snap internal
}

# Format a length in um on the 0.005 um grid
proc um {value} {
    return "[format %.3f $value]um"
}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a wire of a given width along x or y
proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Drop contacts centred on a point
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a kit device with its origin on (x, y), turned by angle degrees
# The generators draw every device centred on its origin, so the centre of its box is the origin.
proc device_turned {type name x y angle args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
        select cell $name
    }
    lassign [box values] llx lly urx ury
    set dx [expr {$x - ($llx + $urx) / 2.0}]
    set dy [expr {$y - ($lly + $ury) / 2.0}]
    move to [um [expr {$llx + $dx}]] [um [expr {$lly + $dy}]]
    select clear
}

# Place a kit device unturned
proc device {type name x y args} {
    device_turned $type $name $x $y 0 {*}$args
}

# Draw a pin on the top edge with its met2 drop
proc pin {name x width top bottom} {
    rect metal3 [expr {$x - $width / 2.0}] [expr {$top - 1.0}] [expr {$x + $width / 2.0}] $top
    via2 $x [expr {$top - 0.5}]
    vwire metal2 $x $bottom [expr {$top - 0.5}] 0.14
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$top - 1.0}]] [um [expr {$x + $width / 2.0}]] [um $top]
    label $name c metal3
    port make
}

# Fix the outline, run Magic's DRC and write the cell, its devices and the GDS
# Every shape stays 0.3 um and every pin 1 um inside the sides, so abutted cells keep their pins 2 um apart.
proc finish_cell {cell width top} {
    property FIXED_BBOX "0 0 [um $width] [um $top]"
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors"
    foreach {why boxes} [drc listall why] {
        puts "$cell: $why at $boxes"
    }
    writeall force
    gds write $cell.gds
    puts "$cell: wrote build/layout/$cell.mag and $cell.gds"
}
