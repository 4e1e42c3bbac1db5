# retrim_clock: the macro assembled. The drawn leaves and the ready logic's routed block are placed as instances
# (their GDS kept as built); the wiring between them is the cell "wires" (wires, vias and labels, its nets its
# ports), so that its extraction is a leaf; the top cell holds the instances and its pins, on metal4 at the south edge
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/retrim_clock.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir retrim_clock
cd retrim_clock
foreach f [glob -nocomplain *.mag *.gds] {file delete $f}

# the leaves as built
gds readonly true
foreach cell {rosc_core startup outbuf} {gds read ../$cell.gds}
gds read $root/build/flow/results/sky130hd/ready_logic/base/6_final.gds
gds readonly false
load wires -silent
source $root/layout/kit.tcl
box values 0 0 1um 1um
set upm [lindex [box values] 2]

# ---- stand-ins until ctrim and rtrim are drawn (spice/standins.spice): each array's mid-code load as one 20 x 20
# um MIM plate (about 300 units) from vint over vss, and R at mid code as one res_high_po; their code inputs stay open
load ctrim_standin -silent
kit::rect m3 0 0 22 22
kit::mim 11 11 20 20
kit::pin vint m4 11 11 1
kit::pin vss m3 0.5 0.5 2
kit::finish ctrim_standin
load rtrim_standin -silent
kit::put xr [kit::cell res_high_po_0p35 w 0.35 l 24 nx 1 m 1 guard 1] 0.825 14.73
# its ends up to metal3: vr at the top, vss at the bottom
foreach y {27.73 1.73} {
    kit::up 1 3 0.825 $y
    kit::rect m3 0.575 [expr {$y - 0.25}] 1.075 [expr {$y + 0.25}]
}
kit::pin vr m3 0.825 27.73 1
kit::pin vss m3 0.825 1.73 2
kit::finish rtrim_standin
# each kept as written, like the leaves built before (Magic writes a generated cell beside read-only ones without
# its resistor implant)
load wires
foreach cell {ctrim_standin rtrim_standin} {
    set kids [cellname list children $cell]
    cellname delete $cell
    foreach k $kids {cellname delete $k}
    gds readonly true
    gds read $cell.gds
    gds readonly false
}

# ---- placements: each leaf's box with its lower-left corner at (x, y), as drawn (0) or mirrored east-west (h)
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
# the core in the middle of the north half; the old core (328 x 110 um) stands in for the one being redrawn
place xcore rosc_core 18.0 134.3
# start-up under the core's west end, turned so that its pins face the core's bias pins
place xstart startup 18.0 114.0 h
# output stage under the core between the latch's outputs and the reset pins
place xout outbuf 200.0 114.0
# ready logic at the south-west corner, turned so that clk and rst_n face the output stage (its box starts 5.2 um above
# its die's, whose lower edge is at y = 10)
place xready ready_logic 12.0 15.2 h
# trim arrays, places kept (lower-left corner, size): xc1 at (235.89, 60) and xc2 at (290.89, 60), 55 x 50 um each, the
# second mirrored about x = 290.89 under vint1 and vint2; xr at (80, 10), 100 x 100 um. Each stand-in sits in its
# place's corner nearest the core
place xc1 ctrim_standin 268.2 88.0
place xc2 ctrim_standin 291.58 88.0 h
place xr rtrim_standin 176.5 75.0

# macro box and pins on the south edge (x of each pin's metal4)
set W 356.0
set H 254.0
set pinx {ready 10.6 clk 74.5 rst_n 76.3 tc0 100 tc1 103 tc2 106 tc3 109 tc4 112 vss 190 vdd 195
    fc0 238 fc1 241 fc2 244 fc3 247 fc4 250 fc5 253 fc6 256 fc7 259 fc8 262 fc9 265}

# a leaf's pin: the centre of its label, in the macro
proc pin {inst net} {
    goto $inst/$net
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 / $::upm}] [expr {($y1 + $y2) / 2.0 / $::upm}]]
}
foreach {inst nets} {
    xcore {vdd vss vr vbp vbpc inj xg rst1 rst2 vint1 vint2 q qb}
    xstart {vdd vss vbp vbpc inj hold}
    xout {vdd vss q qb hold rst1 rst2 clk}
    xready {VDD VSS clk rst_n ready}
    xc1 {vint vss} xc2 {vint vss} xr {vr vss}
} {
    foreach net $nets {set P($inst/$net) [pin $inst $net]}
}
proc px {p} {lindex $::P($p) 0}
proc py {p} {lindex $::P($p) 1}

# ---- the wires cell
load wires
# a wire from point p, leg by leg: each leg a layer and the x or y it runs to; a via stack where the layer changes
array set width {m2 0.3 m3 0.3 m4 0.3 m5 1.6}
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
# metal3 tracks under the core: vr, rst1 and rst2 2.4 um apart (rst1 and rst2 switch together, vr must stay quiet),
# hold 2 um above clk
set tracks {vr 133.0 rst1 130.6 rst2 128.2 hold 113.0 clk 111.0}
proc t {net} {dict get $::tracks $net}
# a metal3 landing on a leaf's pin, of the least area on its own (the wires cell alone)
proc pad {x y} {kit::rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
# a leg to the south edge ends half a width short, so that the metal ends on it
proc edge {} {return [expr {$::width(m4) / 2.0}]}

# supply ring: vss outside, vdd inside, 3 um sides on metal4 (west, east) and metal5 (south, north), vias at corners
foreach {net o} {vss 0.5 vdd 5.5} {
    set i [expr {$o + 3.0}]
    kit::rect m4 $o $o $i [expr {$H - $o}]
    kit::rect m4 [expr {$W - $i}] $o [expr {$W - $o}] [expr {$H - $o}]
    kit::rect m5 $o $o [expr {$W - $o}] $i
    kit::rect m5 $o [expr {$H - $i}] [expr {$W - $o}] [expr {$H - $o}]
    set c [expr {$o + 1.5}]
    foreach {x y} [list $c $c [expr {$W - $c}] $c $c [expr {$H - $c}] [expr {$W - $c}] [expr {$H - $c}]] {kit::via4 $x $y}
    set ring($net) $c
}
set rs $ring(vss)
set rd $ring(vdd)

# supplies: each leaf to the ring, and the macro's supply pins
proc supplies {} {
    global rs rd
    # core and start-up to the west side
    run $::P(xcore/vss) m3 x $rs
    via m3 m4 $rs [py xcore/vss]
    run $::P(xcore/vdd) m3 x $rd
    via m3 m4 $rd [py xcore/vdd]
    run $::P(xstart/vss) m2 x $rs
    via m2 m4 $rs [py xstart/vss]
    run $::P(xstart/vdd) m2 x $rd
    via m2 m4 $rd [py xstart/vdd]
    # ready logic: its straps on metal5 to the west side
    run $::P(xready/VSS) m5 x $rs
    via m4 m5 $rs [py xready/VSS]
    run $::P(xready/VDD) m5 x $rd
    via m4 m5 $rd [py xready/VDD]
    # output stage to the south side
    run $::P(xout/vdd) m2 x 226.0 m4 y $rd m5 y $rd
    run $::P(xout/vss) m2 x 228.0 m4 y $rs m5 y $rs
    # stand-ins' vss to the south side
    foreach i {xc1 xc2 xr} {
        pad {*}$::P($i/vss)
        run $::P($i/vss) m3 y [py $i/vss] m4 y $rs m5 y $rs
    }
    # pins
    set x [dict get $::pinx vss]
    kit::via4 $x $rs
    kit::rect m4 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] $rs
    set x [dict get $::pinx vdd]
    kit::via4 $x $rd
    kit::rect m4 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] $rd
}

# bias: start-up to the core's bias pins on metal4 verticals west of the core (inj also to xg)
proc bias {} {
    run $::P(xstart/vbp) m3 x 16.8 m4 y [py xcore/vbp] m3 x [px xcore/vbp]
    run $::P(xstart/vbpc) m3 x 16.0 m4 y [py xcore/vbpc] m3 x [px xcore/vbpc]
    run $::P(xstart/inj) m3 x 15.2 m4 y [py xcore/inj] m3 x [px xcore/inj]
    via m3 m4 15.2 [py xcore/xg]
    run [list 15.2 [py xcore/xg]] m3 x [px xcore/xg]
}

# latch and resets: the core's q, qb, rst1 and rst2 along their tracks by 1.2 um (clear of the core's own vias),
# down on metal4 and into the output stage's west pins; hold from the start-up below it
proc latch {} {
    run $::P(xcore/q) m3 x [expr {[px xcore/q] + 1.2}] m4 y [py xout/q] m3 x [px xout/q]
    run $::P(xcore/qb) m3 x [expr {[px xcore/qb] + 1.2}] m4 y [py xout/qb] m3 x [px xout/qb]
    run $::P(xcore/rst1) m3 x [expr {[px xcore/rst1] + 1.2}] m4 y [t rst1] m3 x 198.6 m4 y [py xout/rst1] m3 x [px xout/rst1]
    run $::P(xcore/rst2) m3 x [expr {[px xcore/rst2] + 1.2}] m4 y [t rst2] m3 x 197.8 m4 y [py xout/rst2] m3 x [px xout/rst2]
    run $::P(xstart/hold) m3 x 14.4 m4 y [t hold] m3 x 197.0 m4 y [py xout/hold] m3 x [px xout/hold]
}

# integrators: vint1 and vint2 straight down onto their arrays' top plates
proc vint {} {
    run $::P(xcore/vint1) m3 x [expr {[px xcore/vint1] + 1.2}] m4 y [py xc1/vint]
    run $::P(xcore/vint2) m3 x [expr {[px xcore/vint2] + 1.2}] m4 y [py xc2/vint]
}

# resistor: vr down, west under the core's edge and down onto rtrim
proc resistor {} {
    run $::P(xcore/vr) m3 x [expr {[px xcore/vr] + 1.2}] m4 y [t vr] m3 x [px xr/vr] m4 y [py xr/vr]
    via m3 m4 {*}$::P(xr/vr)
    pad {*}$::P(xr/vr)
}

# clock: the output stage's clk to the ready logic and the clk pin; rst_n and ready to their pins
proc clock {} {
    set x [dict get $::pinx clk]
    run $::P(xout/clk) m3 x 221.0 m4 y [t clk] m3 x $x m4 y [edge]
    via m3 m4 $x [py xready/clk]
    # the block's pin shapes reach 0.46 um past its drawn metal: each wire runs 0.6 um into the block
    run [list $x [py xready/clk]] m3 x [expr {[px xready/clk] - 0.6}]
    run [list [expr {[px xready/rst_n] - 0.6}] [py xready/rst_n]] m3 x [dict get $::pinx rst_n] m4 y [edge]
    run [list [expr {[px xready/ready] + 0.6}] [py xready/ready]] m3 x [dict get $::pinx ready] m4 y [edge]
}

# codes: pins only; the buses to the arrays come with the arrays
proc codes {} {
    foreach n {tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9} {
        run [list [dict get $::pinx $n] 10.0] m4 y [edge]
    }
}

supplies
bias
latch
vint
resistor
clock
codes

# the wires cell's ports, in the order of spice/wires.spice
set i 0
foreach {net layer p} [list vdd m5 [list 100 $rd] vss m5 [list 100 $rs] vr m4 [list [px xr/vr] 120.0] \
        vbp m4 [list 16.8 140.0] vbpc m4 [list 16.0 140.0] inj m4 [list 15.2 140.0] hold m3 [list 100 [t hold]] \
        rst1 m3 [list 250 [t rst1]] rst2 m3 [list 250 [t rst2]] q m3 [list 190 [py xout/q]] qb m3 [list 190 [py xout/qb]] \
        vint1 m4 [list [expr {[px xcore/vint1] + 1.2}] 120.0] vint2 m4 [list [expr {[px xcore/vint2] + 1.2}] 120.0] \
        clk m3 [list 150 [t clk]]] {
    kit::pin $net $layer {*}$p [incr i]
}
foreach net {rst_n ready tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9} {
    kit::pin $net m4 [dict get $pinx $net] 5.0 [incr i]
}
select top cell
save wires
# its own GDS too, for its extraction as a leaf
gds write ../wires.gds

# ---- top cell: the wires over the leaves, and the macro's pins labelled on metal4 at the south edge
load retrim_clock
box values 0 0 0 0
getcell wires child 0 0
identify xwires
set i 0
foreach net {vdd vss tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk rst_n ready} {
    set x [dict get $pinx $net]
    set h [expr {$net in {vdd vss} ? 0.6 : 0.15}]
    kit::rect m4 [expr {$x - $h}] 0 [expr {$x + $h}] 0.5
    kit::pin $net m4 $x 0.25 [incr i]
}
property FIXED_BBOX "0 0 [expr {round($W * $upm)}] [expr {round($H * $upm)}]"
puts "retrim_clock: $W x $H um, [format %.0f [expr {$W * $H}]] um^2"
kit::finish retrim_clock
file rename -force retrim_clock.gds ../retrim_clock.gds
quit -noprompt
