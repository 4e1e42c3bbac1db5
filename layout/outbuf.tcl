# outbuf: one column a gate input, pmos in an n ring over nmos in a p ring; west to east the q inverter, the rst1
# nand3, the hold inverter, the rst2 nand3, the qb inverter, the clk predriver and the driver in two halves. q, qb,
# hold, rst1 and rst2 leave on metal3 at the west edge, which faces the comparator's latch; clk at the east edge
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/outbuf.tcl

# its own folder for the kit's device cells, so that cells drawn at once do not share them
file mkdir outbuf
cd outbuf
foreach f [glob -nocomplain *.mag] {file delete $f}
load outbuf -silent
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] devices.tcl]
# a gate strip carried east on metal1 to a via1 at xc + 0.62, clear of the source column
proc gvia {n} {
    set x [expr {[cx $n g] + 0.62}]
    kit::wire m1 0.23 [cx $n g] [cy $n g] $x [cy $n g]
    kit::via1 $x [cy $n g]
    return [list $x [cy $n g]]
}
# drain via: on a column's end that faces the other row
proc dvia {n} {
    if {[string match M*p* $n]} {set y [expr {[bot $n d] + 0.2}]} else {set y [expr {[top $n d] - 0.2}]}
    kit::via1 [cx $n d] $y
    return [list [cx $n d] $y]
}
# a source column carried to a supply rail at y, with contact and via1 there
proc tie {n y} {
    kit::wire m1 0.23 [cx $n s] [cy $n s] [cx $n s] $y
    kit::mcon [cx $n s] $y
    kit::via1 [cx $n s] $y
}

# columns at 1.3 um, the rows facing each other: pmos with their gate contacts below and their diffusions'
# bottoms aligned, over nmos with their gate contacts above and their tops aligned
set x0 1.37
set y0 0.3
set nt [expr {$y0 + 1.95}]
set ptop [expr {$nt + 0.8}]
set nbot [expr {$ptop + 1.0}]
set pb [expr {$nbot + 0.8}]
set ntop [expr {$pb + 2.7}]
set k 0
foreach {p wp n wn} {
    MAp 1.3 MAn 0.65  MR1p1 1 MR1n1 1.5  MR1p2 1 MR1n2 1.5  MR1p3 1 MR1n3 1.5  MHp 0.84 MHn 0.42
    MR2p1 1 MR2n1 1.5  MR2p2 1 MR2n2 1.5  MR2p3 1 MR2n3 1.5  MBp 1.3 MBn 0.65  MC1p 1.2 MC1n 0.5
    MC2pa 2.25 MC2na 1  MC2pb 2.25 MC2nb 1
} {
    set x [expr {$x0 + 0.9 + 1.3 * $k}]
    dev $p pfet_01v8 $wp 0.15 $x [expr {$pb - 0.18 + $wp / 2.0}] bot
    dev $n nfet_01v8 $wn 0.15 $x [expr {$nt + 0.155 - $wn / 2.0}] top
    incr k
}
set x1 [expr {$x0 + 16.4}]
kit::ring p $x0 $y0 $x1 $ptop
kit::ring n $x0 $nbot $x1 $ntop

# supplies on metal2 over the rings' outer sides; every source column tied there
set vss [expr {$y0 - 0.085}]
set vdd [expr {$ntop + 0.085}]
kit::wire m2 0.4 [expr {$x0 - 0.17}] $vss [expr {$x1 + 0.17}] $vss
kit::wire m2 0.4 [expr {$x0 - 0.17}] $vdd [expr {$x1 + 0.17}] $vdd
foreach n {MAp MR1p1 MR1p2 MR1p3 MHp MR2p1 MR2p2 MR2p3 MBp MC1p MC2pa MC2pb} {tie $n $vdd}
foreach n {MAn MR1n3 MHn MR2n3 MBn MC1n MC2na MC2nb} {tie $n $vss}
# the nand3 stacks: source of one to drain of the next at mid height
foreach {a b} {MR1n1 MR1n2 MR1n2 MR1n3 MR2n1 MR2n2 MR2n2 MR2n3} {
    set y [expr {$nt - 0.75}]
    kit::wire m1 0.23 [cx $a s] $y [cx $b d] $y
}

# tracks on metal3 across the rows, stubs on metal2; a gate's pmos and nmos vias share one vertical. Nets that
# switch together lie side by side (qb, rst2 fall as q, rst1 rise); hold, static, and the short nets (qn, holdn,
# cn) part rst2 from rst1; qbn and clk take hold's track east of the hold inverter
set t(qb) [expr {$y0 + 1.5}]
set t(rst2) [expr {$y0 + 2.2}]
foreach n {hold qbn clk} {set t($n) [expr {$y0 + 2.9}]}
foreach n {qn holdn cn} {set t($n) [expr {$y0 + 3.6}]}
set t(rst1) [expr {$y0 + 4.3}]
set t(q) [expr {$y0 + 5.0}]
proc m2 {a b} {kit::wire m2 0.26 {*}$a {*}$b}
proc via2 {x y} {kit::via2 $x $y}
# the vertical between two vias, carried on to the net's track where that lies beyond them
proc line {a b net} {
    set x [lindex $a 0]
    set ys [list [lindex $a 1] [lindex $b 1] $::t($net)]
    m2 [list $x [tcl::mathfunc::min {*}$ys]] [list $x [tcl::mathfunc::max {*}$ys]]
    via2 $x $::t($net)
    return $x
}
proc gate {p n net} {line [gvia $p] [gvia $n] $net}
proc drain {p n net} {line [dvia $p] [dvia $n] $net}
proc pdrain {p net} {set a [dvia $p]; return [line $a $a $net]}
set xw [expr {$x0 - 1.2}]
set xe [expr {$x1 + 1.2}]
# rst1 = nand(qn, holdn, rst2), rst2 = nand(qbn, holdn, rst1)
set a [drain MAp MAn qn]
kit::wire m3 0.34 $a $t(qn) [gate MR1p1 MR1n1 qn] $t(qn)
set h [gate MR1p2 MR1n2 holdn]
gate MR1p3 MR1n3 rst2
kit::wire m3 0.34 $xw $t(rst1) [gate MR2p3 MR2n3 rst1] $t(rst1)
drain MR1p1 MR1n1 rst1
pdrain MR1p2 rst1
pdrain MR1p3 rst1
drain MHp MHn holdn
kit::wire m3 0.34 $h $t(holdn) [gate MR2p2 MR2n2 holdn] $t(holdn)
kit::wire m3 0.34 $xw $t(hold) [gate MHp MHn hold] $t(hold)
drain MR2p1 MR2n1 rst2
pdrain MR2p2 rst2
kit::wire m3 0.34 $xw $t(rst2) [pdrain MR2p3 rst2] $t(rst2)
kit::wire m3 0.34 [gate MR2p1 MR2n1 qbn] $t(qbn) [drain MBp MBn qbn] $t(qbn)
kit::wire m3 0.34 $xw $t(qb) [gate MBp MBn qb] $t(qb)
gate MAp MAn q
kit::wire m3 0.34 $xw $t(q) [gate MC1p MC1n q] $t(q)
kit::wire m3 0.34 [drain MC1p MC1n cn] $t(cn) [gate MC2pb MC2nb cn] $t(cn)
gate MC2pa MC2na cn
kit::wire m3 0.34 [drain MC2pa MC2na clk] $t(clk) $xe $t(clk)
drain MC2pb MC2nb clk

kit::pin vdd m2 [expr {$x1 - 1.0}] $vdd 1
kit::pin vss m2 [expr {$x1 - 1.0}] $vss 2
kit::pin q m3 [expr {$xw + 0.2}] $t(q) 3
kit::pin qb m3 [expr {$xw + 0.2}] $t(qb) 4
kit::pin hold m3 [expr {$xw + 0.2}] $t(hold) 5
kit::pin rst1 m3 [expr {$xw + 0.2}] $t(rst1) 6
kit::pin rst2 m3 [expr {$xw + 0.2}] $t(rst2) 7
kit::pin clk m3 [expr {$xe - 0.2}] $t(clk) 8
kit::finish outbuf
file rename -force outbuf.gds ../outbuf.gds
quit -noprompt
