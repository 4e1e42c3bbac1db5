# retrim_clock: the macro assembled. The drawn leaves and the ready logic's routed block are placed as instances
# (their GDS kept as built); the wiring between them is the cell "wires" (wires, vias, labels and one substrate tap
# on vss, its nets its ports), so that its extraction is a leaf
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/retrim_clock.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir retrim_clock
cd retrim_clock
foreach f [glob -nocomplain *.mag *.gds] {file delete $f}

# ---- the plan, in um from the macro's lower-left corner
# rtrim along the bottom; over it the core, with a ctrim array each side at the height of its vint pin (the east one
# the west one's mirror image about the core's axis, x = 79), the start-up under the west array beside the core's
# bias pins, the output stage over the core's latch and reset pins, the ready logic east of the east array beside
# the output stage's clk; vss (metal4) under vdd (metal5) in one ring round them; supply and code pins on the south
# edge, clk, rst_n and ready on the north edge, each signal pin on metal3 under the ring
set W 218.4
set H 209.2

gds readonly true
foreach cell {rosc_core startup outbuf ctrim rtrim} {gds read ../$cell.gds}
gds read $root/build/flow/results/sky130hd/ready_logic/base/6_final.gds
gds readonly false
source $root/layout/kit.tcl
box values 0 0 1um 1um
set upm [lindex [box values] 2]

# ---- placements: each leaf's box with its lower-left corner at (x, y), as drawn (0), turned a quarter clockwise
# (90), or turned and mirrored east-west (90h)
load retrim_clock -silent
proc place {inst cell x y {orient 0}} {
    lassign [list $x $y] ax ay
    foreach pass {1 2} {
        box values [kit::q $ax]um [kit::q $ay]um [kit::q $ax]um [kit::q $ay]um
        if {$orient eq "0"} {getcell $cell child ll} else {getcell $cell $orient child ll}
        identify $inst
        lassign [box values] x1 y1
        set dx [expr {$x - double($x1) / $::upm}]
        set dy [expr {$y - double($y1) / $::upm}]
        if {abs($dx) < 0.003 && abs($dy) < 0.003} return
        delete
        set ax [expr {$ax + $dx}]
        set ay [expr {$ay + $dy}]
    }
    error "$inst did not land at its place"
}
# rtrim, its vr end west, under the start-up and the core
place xr rtrim 3.0 3.0
# the core 0.8 um over it, its axis at x = 79
place xcore rosc_core 46.63 72.0
# ctrim arrays, their switch edges facing the core 1.69 um away, vint entering at y = 171.32, midway between the
# core's vint1 (170.67) and vint2 (171.97) pins; turned so that fc0 is lowest and fc9 highest
place xc1 ctrim 3.0 111.45 90h
place xc2 ctrim 113.06 111.45 90
# start-up at the core's bottom-left, its pins facing east
place xstart startup 16.0 72.0
# output stage over the core, its west pins beside the latch and reset pins
place xout outbuf 86.5 198.3
# ready logic east of the east array, its pins 1.5 um from the array's plates (its die at (156.5, 149.0); Magic's box
# starts at its lowest metal, 5.2 um up)
place xready ready_logic 156.5 154.2

# a leaf's pin: the centre of its label, in the macro
proc pin {inst net} {
    goto $inst/$net
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 / $::upm}] [expr {($y1 + $y2) / 2.0 / $::upm}]]
}
set bits {0 1 2 3 4 5 6 7 8 9}
foreach {inst nets} [list \
    xcore {vdd vss vr vbp vbpc inj xg rst1 rst2 vint1 vint2 q qb} \
    xstart {vdd vss vbp vbpc inj hold} \
    xout {vdd vss q qb hold rst1 rst2 clk} \
    xready {VDD VSS clk rst_n ready} \
    xc1 [concat vint vss vdd [lmap b $bits {set _ fc$b}]] \
    xc2 [concat vint vss vdd [lmap b $bits {set _ fc$b}]] \
    xr {vr vss vdd tc0 tc1 tc2 tc3 tc4}] {
    foreach net $nets {set P($inst/$net) [pin $inst $net]}
}
proc px {p} {lindex $::P($p) 0}
proc py {p} {lindex $::P($p) 1}

# ---- the wires cell
load wires -silent
# a wire from point p, leg by leg: each leg a layer and the x or y it runs to; a via stack where the layer changes.
# A leg of no length on the pin's own layer starts a wire with a via stack on the pin
array set width {m1 0.3 m2 0.3 m3 0.3 m4 0.3 m5 1.6}
proc via {a b x y} {
    set i [string index $a 1]
    set j [string index $b 1]
    kit::up [expr {min($i, $j)}] [expr {max($i, $j)}] $x $y
    # metal3 passed through: its least area
    if {min($i, $j) < 3 && max($i, $j) > 3} {kit::rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
}
proc run {p args} {
    lassign $p x y
    set prev {}
    foreach {layer axis to} $args {
        if {$prev ne {} && $prev ne $layer} {via $prev $layer $x $y}
        if {$axis eq "x"} {set nx $to; set ny $y} else {set nx $x; set ny $to}
        kit::wire $layer $::width($layer) $x $y $nx $ny
        lassign [list $nx $ny] x y
        set prev $layer
    }
    return [list $x $y]
}
# the ring's centre lines (south, west, north, east); a wire ends there on the ring's layer
set rs 1.2
set rw 1.2
set rn [expr {$H - 1.2}]
set re [expr {$W - 1.2}]
# a pin's leg ends half a width inside the macro's edge
set south 0.15
set north [expr {$H - 0.15}]
# metal3 tracks: under the core over rtrim's heads (bias, vr, vss), and over the east array (clk)
array set t {vbp 70.6 vbpc 69.8 inj 69.0 vr 68.2 vss 67.4 clk 206.4}
# code pins on the south edge: fc0 to fc8 at 1.3 um from x = 72, fc9 at 83.6 (its drop over the core crosses vint1,
# vint2, n1 and n2 alike); the tc pins under rtrim's own
set fcx {72.0 73.3 74.6 75.9 77.2 78.5 79.8 81.1 82.4 83.6}
# supply pins on the south edge
set vssx 20.0
set vddx 26.0

# ring: vss on metal4, vdd on metal5 over it, 2 um wide, 0.2 um inside the edge
foreach layer {m4 m5} {
    kit::rect $layer 0.2 0.2 [expr {$W - 0.2}] 2.2
    kit::rect $layer 0.2 [expr {$H - 2.2}] [expr {$W - 0.2}] [expr {$H - 0.2}]
    kit::rect $layer 0.2 0.2 2.2 [expr {$H - 0.2}]
    kit::rect $layer [expr {$W - 2.2}] 0.2 [expr {$W - 0.2}] [expr {$H - 0.2}]
}

# substrate tap on vss, west of the start-up, so that the wires' capacitance to the substrate is to vss
proc ptap {x y} {
    kit::rect psd [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    kit::rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    kit::rect li [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.8}]
    kit::mcon $x [expr {$y + 0.6}]
    return [list $x [expr {$y + 0.6}]]
}

# supplies: each leaf to the ring
proc supplies {} {
    global P t rs rw rn re
    # core: vss down to its track and west; vdd up
    run $P(xcore/vss) m2 y $t(vss) m3 x $rw m4 x $rw
    run $P(xcore/vdd) m2 y 206.0 m5 y $rn
    # start-up: west from its rails
    run $P(xstart/vss) m2 x [px xstart/vss] m3 x $rw m4 x $rw
    run $P(xstart/vdd) m2 x [px xstart/vdd] m5 x $rw
    run [ptap 10.0 74.0] m1 y 74.6 m3 y [py xstart/vss]
    # rtrim: vss west from the west end of its rail, vdd down from its switch row's rail
    run $P(xr/vss) m3 x $rw m4 x $rw
    run $P(xr/vdd) m1 y [py xr/vdd] m5 y $rs
    # arrays: from their corners nearest the core, up
    foreach i {xc1 xc2} {
        run $P($i/vss) m3 y [py $i/vss] m4 y $rn
        run $P($i/vdd) m1 y [py $i/vdd] m5 y $rn
    }
    # output stage: vdd up from its top rail, vss along its bottom rail to the east end and up over the cell
    run $P(xout/vdd) m2 y [py xout/vdd] m5 y $rn
    run $P(xout/vss) m2 x 104.4 m4 y $rn
    # ready logic: its metal5 straps east, vss down to metal4 before the ring
    run $P(xready/VDD) m5 x $re
    run $P(xready/VSS) m5 x 213.3 m4 x $re
    # supply pins
    kit::rect m4 [expr {$::vssx - 0.6}] 0 [expr {$::vssx + 0.6}] $rs
    kit::rect m5 [expr {$::vddx - 0.8}] 0 [expr {$::vddx + 0.8}] $rs
}

# bias: the start-up's vbp, vbpc and inj down east of it, east on their tracks and up into the core's bottom pins
# (inj also into xg)
proc bias {} {
    global P t
    run $P(xstart/vbp) m3 x 41.0 m2 y $t(vbp) m3 x [px xcore/vbp] m2 y [py xcore/vbp]
    run $P(xstart/vbpc) m3 x 41.8 m2 y $t(vbpc) m3 x [px xcore/vbpc] m2 y [py xcore/vbpc]
    run $P(xstart/inj) m3 x 42.6 m2 y $t(inj) m3 x [px xcore/xg] m2 y [py xcore/xg]
    run [list [px xcore/inj] $t(inj)] m3 x [px xcore/inj] m2 y [py xcore/inj]
}

# resistor: the core's vr down to its track, west, and down on metal4 onto rtrim's vr track 35 um east of its pin
proc resistor {} {
    global P t
    run $P(xcore/vr) m2 y $t(vr) m3 x 40.4 m4 y [py xr/vr] m3 y [py xr/vr]
}

# integrators: each array's vint pin across the gap to the core's pin, mirror images with a 0.65 um jog each
proc vint {} {
    global P
    run $P(xc1/vint) m4 x [px xc1/vint] m3 x 45.8 m3 y [py xcore/vint1] m3 x [px xcore/vint1]
    run $P(xc2/vint) m4 x [px xc2/vint] m3 x 112.2 m3 y [py xcore/vint2] m3 x [px xcore/vint2]
}

# latch and resets: the core's q, qb and rst1 straight up and east into the output stage's west pins, rst2 round
# its west end under it; hold from the start-up up the west gap and east on metal4, down onto the pin
# (a metal3 run into the output stage's gates, joined to the start-up's drain only through metal4, broke the
# antenna rule)
proc latch {} {
    global P
    run $P(xcore/q) m2 y [py xout/q] m3 x [px xout/q]
    run $P(xcore/rst1) m2 y [py xout/rst1] m3 x [px xout/rst1]
    run $P(xcore/qb) m2 y [py xout/qb] m3 x [px xout/qb]
    run $P(xcore/rst2) m2 y 197.7 m3 x 85.3 m2 y [py xout/rst2] m3 x [px xout/rst2]
    run $P(xstart/hold) m3 x 45.9 m4 y [py xout/hold] m4 x [px xout/hold] m3 x [px xout/hold]
}

# clock: the output stage's clk over the east array's top, down the gap beside it on metal2 (metal3 keeps 1.34 um
# from the array's plates) and into the ready logic, and up to the clk pin; rst_n up from the ready logic on metal4,
# ready from its east side up under the ring. Each wire into the block covers its pin, which reaches 0.46 um past
# the block's metal to the die's edge
proc clock {} {
    global P t north
    set x0 [expr {[px xready/clk] - 0.25}]
    run $P(xout/clk) m3 x 112.2 m3 y $t(clk) m3 x 155.6 m2 y [py xready/clk] m2 x [expr {$x0 + 0.4}] m3 x $x0
    run [list 150.0 $t(clk)] m3 y $north
    run [list $x0 [py xready/rst_n]] m3 x [expr {$x0 + 0.8}] m4 y 206.5 m3 y $north
    run [list [expr {[px xready/ready] - 0.6}] [py xready/ready]] m3 x [expr {[px xready/ready] + 0.25}] m3 y $north
}

# codes: each fc bit on metal5 from the west array's pin over the core to the east array's, and from it down on
# metal4 over the core and rtrim to its pin; each tc bit from rtrim's pin straight down
proc codes {} {
    global P bits fcx south
    foreach b $bits x $fcx {
        run $P(xc1/fc$b) m2 x [px xc1/fc$b] m5 x [px xc2/fc$b] m2 x [px xc2/fc$b]
        run [list $x [py xc1/fc$b]] m5 x $x m4 y 7.13 m3 y $south
    }
    foreach b {0 1 2 3 4} {
        run $P(xr/tc$b) m2 x [px xr/tc$b] m3 y $south
    }
}

supplies
bias
resistor
vint
latch
clock
codes

# the wires cell's ports, in the order of spice/wires.spice
set i 0
foreach {net layer x y} [list vdd m5 100.0 $rs vss m4 110.0 $rs vr m4 40.4 50.0 vbp m3 50.0 $t(vbp) \
        vbpc m3 50.0 $t(vbpc) inj m3 50.0 $t(inj) hold m4 45.9 100.0 rst1 m3 60.0 [py xout/rst1] \
        rst2 m3 90.0 197.7 q m3 75.0 [py xout/q] qb m3 85.0 [py xout/qb] vint1 m3 46.4 [py xcore/vint1] \
        vint2 m3 111.6 [py xcore/vint2] clk m3 130.0 $t(clk) rst_n m4 [expr {[px xready/rst_n] + 0.55}] 195.0 \
        ready m3 [expr {[px xready/ready] + 0.25}] 195.0] {
    kit::pin $net $layer $x $y [incr i]
}
foreach b {0 1 2 3 4} {kit::pin tc$b m3 [px xr/tc$b] 1.0 [incr i]}
foreach b $bits x $fcx {kit::pin fc$b m4 $x 40.0 [incr i]}
kit::finish wires
# read back as built, like the leaves
cellname delete wires
gds readonly true
gds read wires.gds
gds readonly false
file copy -force wires.gds ../wires.gds

# ---- top cell: the wires over the leaves, and the macro's pins labelled on their metal at the edges
load retrim_clock
box values 0 0 0 0
getcell wires child 0 0
identify xwires
set i 0
foreach {net layer x y} [list vdd m5 $vddx 0.25 vss m4 $vssx 0.25] {
    kit::pin $net $layer $x $y [incr i]
}
foreach b {0 1 2 3 4} {
    set x [px xr/tc$b]
    kit::rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
    kit::pin tc$b m3 $x 0.25 [incr i]
}
foreach b $bits x $fcx {
    kit::rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
    kit::pin fc$b m3 $x 0.25 [incr i]
}
foreach net {clk rst_n ready} x [list 150.0 [expr {[px xready/rst_n] + 0.55}] [expr {[px xready/ready] + 0.25}]] {
    kit::rect m3 [expr {$x - 0.15}] [expr {$H - 0.5}] [expr {$x + 0.15}] $H
    kit::pin $net m3 $x [expr {$H - 0.25}] [incr i]
}
property FIXED_BBOX "0 0 [expr {round($W * $upm)}] [expr {round($H * $upm)}]"
puts "retrim_clock: $W x $H um, [format %.0f [expr {$W * $H}]] um^2"
kit::finish retrim_clock
file rename -force retrim_clock.gds ../retrim_clock.gds
quit -noprompt
