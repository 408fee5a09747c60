# abewake clamp and release logic

set cell abewake_clamp

source layout/paint.tcl

# Start from a clean build folder
start_cell $cell

# Lift a terminal to a met3 track in met2
proc rise {x y track} {
    via1 $x $y
    if {abs($y - $track) > 0.01} {
        vwire metal2 $x [expr {min($y, $track)}] [expr {max($y, $track)}] 0.14
    }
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

# Strip offset, ring half width and gate via offset of a gate length
proc strip_offset {l} {return [expr {$l / 2.0 + 0.145}]}
proc ring_half {l} {return [expr {$l / 2.0 + 0.72}]}
proc via_offset {l} {return [expr {$l / 2.0 + 0.645}]}

# Set the outline and the row
# Every guard ring has its bottom bar on y = 3 um, so every strip starts at the same height.
# MGD's 16 um finger sets the height, and the tracks run over the row below its gate.
# The two weak NB sinks are 8 um long, so they stand in a ring of their own right of the PMOS,
# which the detector's 8 um load MSL ends.
set width 126.8
set top 21.5
set bar 3.0
set strip [expr {$bar + 0.475}]
set strip_overlap [expr {$strip + 0.2}]
set below 2.4
set vdd_rail 1.75

# Device columns, left to right
set sinv 3.80
set spgo 6.20
set sgn 9.25
set mgs 11.70
set mgdp 14.15
set mgd 16.80
set sloop 19.45
set mrbn 22.10
set mkn 24.75
set mkbn 27.40
set mqn 30.20
set mq2n 33.00
set msd 36.20
set msds2 39.25
set msds 41.70
set mdin 44.60
set msn 47.65
set mkk 50.30
set mkk2 52.75
set mpds 55.40
set mpd 58.05
set mf1r 61.35
set mqs 64.65
set mqk 67.10
set mqk2 69.55
set mkp 72.80
set mdip 75.45
set mkr 78.10
set mrbp 80.50
set mkbp 83.15
set mqu 85.80
set mqp 88.45
set mq2p 91.25
set spg 93.90
set msl 100.30
set mkw 111.25
set mqw 121.55

# Each row: name, type, column, W, L
# The generators centre each device, so its centre sits 0.63 um (nfet) or 0.655 um (pfet)
# plus half its width above the bottom bar.
set devices [list \
    XSINV pfet $sinv 1 0.15    XSPGO pfet $spgo 1 0.15 \
    XSGN nfet $sgn 1 0.15      XMGS nfet $mgs 0.42 0.15  XMGDP nfet $mgdp 0.42 0.15 \
    XMGD nfet $mgd 16 0.5      XSLOOP nfet $sloop 1 0.15 \
    XMRBN nfet $mrbn 0.5 0.5   XMKN nfet $mkn 0.5 0.15   XMKBN nfet $mkbn 0.5 0.5 \
    XMQN nfet $mqn 0.42 1     XMQ2N nfet $mq2n 0.5 0.5 \
    XMSD lvt $msd 0.42 0.5     XMSDS2 nfet $msds2 0.42 0.15 XMSDS nfet $msds 0.42 0.15 \
    XMDIN nfet $mdin 0.42 1    XMSN nfet $msn 0.42 0.5 \
    XMKK nfet $mkk 0.42 0.15   XMKK2 nfet $mkk2 0.42 0.15 \
    XMPDS nfet $mpds 1 0.5     XMPD nfet $mpd 1 0.15     XMF1R lvt $mf1r 4 1 \
    XMQS nfet $mqs 0.42 0.15   XMQK nfet $mqk 0.42 0.15  XMQK2 nfet $mqk2 0.42 0.15 \
    XMKP pfet $mkp 4 0.5       XMDIP pfet $mdip 4 0.5 \
    XMKR pfet $mkr 0.42 0.15  XMRBP pfet $mrbp 1 0.15 \
    XMKBP pfet $mkbp 1 0.5     XMQU pfet $mqu 0.42 0.15  XMQP pfet $mqp 1 0.5 \
    XMQ2P pfet $mq2p 1 0.5     XSPG pfet $spg 1 0.15     XMSL pfet $msl 0.42 8 \
    XMKW nfet $mkw 0.42 8      XMQW nfet $mqw 0.42 8]

# Place every device and bring its gate out
array set gate {}
array set length {}
foreach {name type x w l} $devices {
    switch $type {
        nfet {set kit sky130_fd_pr__nfet_01v8; set lift 0.63; set pad 0.75}
        lvt {set kit sky130_fd_pr__nfet_01v8_lvt; set lift 0.63; set pad 0.75}
        pfet {set kit sky130_fd_pr__pfet_01v8; set lift 0.655; set pad 0.795}
    }
    device $kit $name $x [expr {$bar + $lift + $w / 2.0}] w $w l $l nf 1 botc 0
    set gate($name) [gate_stub $x [expr {$bar + $pad + $w}] [expr {$x - [via_offset $l]}]]
    set length($name) $l
}
puts "$cell: devices placed"

# Terminal columns: gate via, left strip and right strip
proc g {name} {
    global devices
    set x [lindex $devices [expr {[lsearch -exact $devices $name] + 2}]]
    return [expr {$x - [via_offset [lindex $devices [expr {[lsearch -exact $devices $name] + 4}]]]}]
}
proc s {name} {
    global devices
    set i [lsearch -exact $devices $name]
    return [expr {[lindex $devices [expr {$i + 2}]] - [strip_offset [lindex $devices [expr {$i + 4}]]]}]
}
proc d {name} {
    global devices
    set i [lsearch -exact $devices $name]
    return [expr {[lindex $devices [expr {$i + 2}]] + [strip_offset [lindex $devices [expr {$i + 4}]]]}]
}
proc c {name} {
    global devices strip
    set i [lsearch -exact $devices $name]
    return [expr {$strip + [lindex $devices [expr {$i + 3}]] / 2.0}]
}

# Join the PMOS wells at each end, and the wells of the two wide pfets of REL and DMB
rect nwell [expr {$sinv - 1.055}] [expr {$bar - 0.265}] [expr {$spgo + 1.055}] [expr {$bar + 2.575}]
rect nwell [expr {$mkp - [ring_half 0.5] - 0.26}] [expr {$bar - 0.265}] [expr {$msl + [ring_half 8] + 0.26}] [expr {$bar + 2.575}]
rect nwell $mkp $bar $mdip [expr {$bar + 5.575}]

# Chain the NMOS guard rings in li, and the two weak sinks apart
set nmos {XSGN XMGS XMGDP XMGD XSLOOP XMRBN XMKN XMKBN XMQN XMQ2N XMSD XMSDS2 XMSDS XMDIN XMSN XMKK XMKK2 XMPDS XMPD XMF1R XMQS XMQK XMQK2}
foreach left [concat [lrange $nmos 0 end-1] XMKW] right [concat [lrange $nmos 1 end] XMQW] {
    set i [lsearch -exact $devices $left]
    set j [lsearch -exact $devices $right]
    set x1 [expr {[lindex $devices [expr {$i + 2}]] + [ring_half $length($left)]}]
    set x2 [expr {[lindex $devices [expr {$j + 2}]] - [ring_half $length($right)]}]
    rect locali $x1 [expr {$bar + 0.55}] $x2 [expr {$bar + 0.75}]
}

# Lay the supply rails
# VSS runs in met1 along the bottom and VDD in met2 just above it.
rect metal1 0.3 0.3 [expr {$width - 0.3}] 1.0
rect metal2 1.6 1.5 [expr {[s XMSL] + 0.3}] 2.0

# Tie the NMOS sources and rings to VSS
foreach x [list [s XSGN] [d XMGDP] [s XMGD] [s XSLOOP] [s XMRBN] [s XMKN] [s XMKBN] [s XMQN] [s XMQ2N] \
        [s XMDIN] [s XMSN] [d XMKK2] [s XMPDS] [d XMQK2] [s XMKW] [s XMQW]] {
    vwire metal1 $x 0.65 $strip_overlap 0.23
    mcon $x $bar
}

# Tie the PMOS sources and rings to VDD
foreach name {XSINV XSPGO XMKP XMDIP XMKR XMRBP XMKBP XMQU XMQP XMQ2P XSPG XMSL} {
    set x [s $name]
    vwire metal1 $x $vdd_rail $strip_overlap 0.23
    via1 $x $vdd_rail
    mcon $x $bar
}

# Join the series strips below the row
# GN and GD join the detector's pass device here, so GN carries no track.
# The detector runs DRV, SD and SD2 to DM, MSN and the keeper K and KK to VSS, the pull-down VSS, PDS,
# PG, QS, Q and QK to VSS.
strip_link [d XSGN] [s XMGS]
strip_link [d XMGS] [s XMGDP]
strip_link [d XMSD] [s XMSDS2]
strip_link [d XMSDS2] [s XMSDS]
strip_link [d XMSN] [s XMKK]
strip_link [d XMKK] [s XMKK2]
strip_link [d XMPDS] [s XMPD]
strip_link [d XMPD] [s XMF1R]
strip_link [d XMF1R] [s XMQS]
strip_link [d XMQS] [s XMQK]
strip_link [d XMQK] [s XMQK2]

# Track heights
set y_mir 9.0
set y_pg 9.7
set y_q 10.4
set y_q2 11.1
set y_qb 11.8
set y_rel 12.5
set y_relb 13.2
set y_k 13.9
set y_rb 14.6
set y_rdy 15.3
set y_gd 16.0
set y_pd 16.7
set y_nb 17.4
set y_dm 18.1
set y_dmb 18.8

# Wire each net to its track, gates first
# Each entry: net, track, terminals as {column height}
set nets [list \
    MIR $y_mir [list [g XMSD] $gate(XMSD) [g XMF1R] $gate(XMF1R)] \
    PG $y_pg [list [d XMPD] [c XMPD] [d XSPG] [c XSPG]] \
    Q $y_q [list [g XMQP] $gate(XMQP) [d XMQS] [c XMQS] [d XMQU] [c XMQU] [g XMQN] $gate(XMQN) \
        [d XMQW] [c XMQW]] \
    Q2 $y_q2 [list [g XMPD] $gate(XMPD) [g XMQS] $gate(XMQS) [d XMQ2N] [c XMQ2N] [d XMQ2P] [c XMQ2P]] \
    QB $y_qb [list [g XMQ2N] $gate(XMQ2N) [g XMQK] $gate(XMQK) [g XMQ2P] $gate(XMQ2P) \
        [d XMQN] [c XMQN] [d XMQP] [c XMQP]] \
    REL $y_rel [list [g XSPGO] $gate(XSPGO) [g XMGDP] $gate(XMGDP) [g XMKBN] $gate(XMKBN) [d XMKN] [c XMKN] \
        [g XMKK] $gate(XMKK) [g XMPDS] $gate(XMPDS) [g XMQK2] $gate(XMQK2) [d XMKP] [c XMKP] \
        [g XMKBP] $gate(XMKBP) [g XMQU] $gate(XMQU) [g XSPG] $gate(XSPG)] \
    RELB $y_relb [list [g XMGS] $gate(XMGS) [g XMSDS2] $gate(XMSDS2) [d XMKBN] [c XMKBN] [d XMKBP] [c XMKBP]] \
    K $y_k [list [d XMGD] $y_k [g XMKN] $gate(XMKN) [d XMSN] [c XMSN] [g XMKP] $gate(XMKP) \
        [d XMKR] [c XMKR] [d XMKW] [c XMKW]] \
    RB $y_rb [list [g XSGN] $gate(XSGN) [d XMRBN] [c XMRBN] [d XMRBP] [c XMRBP]] \
    RDY $y_rdy [list [g XSINV] $gate(XSINV) [g XMRBN] $gate(XMRBN) [g XMSDS] $gate(XMSDS) \
        [g XMKK2] $gate(XMKK2) [g XMKR] $gate(XMKR) [g XMRBP] $gate(XMRBP)] \
    GD $y_gd [list [s XMGDP] [c XMGDP] [g XMGD] $gate(XMGD)] \
    PD $y_pd [list [g XSLOOP] $gate(XSLOOP)] \
    NB $y_nb [list [g XMKW] $gate(XMKW) [g XMQW] $gate(XMQW)] \
    DM $y_dm [list [d XMSDS] [c XMSDS] [g XMDIN] $gate(XMDIN) [g XMDIP] $gate(XMDIP) [d XMSL] [c XMSL]] \
    DMB $y_dmb [list [d XMDIN] [c XMDIN] [g XMSN] $gate(XMSN) [d XMDIP] [c XMDIP]]]
foreach {net y terminals} $nets {
    set xs {}
    foreach {x height} $terminals {
        rise $x $height $y
        lappend xs $x
    }
    set x_min [tcl::mathfunc::min {*}$xs]
    set x_max [tcl::mathfunc::max {*}$xs]
    if {$net eq "PD"} {set x_min [expr {$sloop - 2.2}]}
    track $y $x_min $x_max
}

# Tie the gate of the detector's load to the VSS rail in met1
vwire metal1 [g XMSL] 0.65 $gate(XMSL) 0.29

# Lift the single drains of INV, GN, PGO and LOOP and the DRV source
via1 [d XSINV] [c XSINV]
via1 [d XSGN] [c XSGN]
via1 [d XSPGO] [c XSPGO]
via1 [d XSLOOP] [c XSLOOP]
via1 [s XMSD] [c XMSD]

# Tie VSS to its rail
via1 1.0 0.65

# Make the pins in port order
# PD is brought up left of SLOOP, clear of the GN and K columns.
set pd_pin [expr {$sloop - 2.2}]
via2 $pd_pin $y_pd
pin VDD 2.5 0.6 $top $vdd_rail
pin VSS 1.0 0.6 $top 0.65
pin PG [d XMPD] 0.6 $top $y_pg
pin PGO [d XSPGO] 0.6 $top [c XSPGO]
pin INV [d XSINV] 0.6 $top [c XSINV]
pin GN [d XSGN] 0.6 $top [c XSGN]
pin LOOP [d XSLOOP] 0.6 $top [c XSLOOP]
pin PD $pd_pin 0.6 $top $y_pd
pin RDY [g XMRBN] 0.6 $top $y_rdy
pin DRV [s XMSD] 0.6 $top [c XMSD]
pin MIR [g XMF1R] 0.6 $top $y_mir
pin REL [d XMKN] 0.6 $top $y_rel
pin NB [g XMKW] 0.6 $top $y_nb

# Fix the outline, check and write the cell
finish_cell $cell $width $top
quit -noprompt
