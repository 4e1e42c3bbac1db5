# ctrim: ten binary bits of the 1x1 um mim unit on vint, each bit on a met3 plate of its own, a ring of dummy units,
# the switches in a row along the bottom edge, where vint enters
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ctrim.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
file delete ctrim.mag
load ctrim
source $root/layout/kit.tcl

# switch sizes from the netlist that xschem writes
set fh [open $root/build/xschem/ctrim.spice]
set text [string map {"\n+" " "} [read $fh]]
close $fh
foreach bit {0 1 2 3 4 5 6 7 8 9} {
    if {![regexp -line "^XMS$bit .* W=(\[0-9.\]+) nf=(\[0-9\]+)" $text -> w nf]} {error "no switch MS$bit in ctrim.spice"}
    set sw($bit) [list $w $nf]
}

# columns of units, left to right: bit, then its units bottom up (v: top plate on vint, s: on vss), then dummies
# up to the top ring; a pair bit holds its upper units (v) under its lower ones (s), so that each column's vint strap
# runs down to the bus and its vss strap up to the ring
set C 0.32     ;# one contact a unit, the smallest m4 pad over the plate: vint's fringe onto the plates
set P 1.84     ;# unit pitch on one plate: 1 um capm and capm.2a 0.84
set G 2.48     ;# unit to dummy above it on the ring's plate: plates 1.2 apart (capm.2b)
set S 3.98     ;# across a bit boundary: 0.42 of plate each side (as between units), 0.92 to a 0.3 um shield (capm.11)
set columns {}
foreach {bit count v s} {9 16 16 0  8 8 16 0  7 4 16 0  6 2 16 0  5 1 16 0  4 2 8 8  3 1 8 8  2 1 4 4  1 1 2 2  0 1 1 1} {
    for {set c 0} {$c < $count} {incr c} {lappend columns [list $bit $v $s]}
}
set yt [expr {15 * $P + $G}]     ;# top ring row
set yb -2.79                      ;# bottom ring row, under the vint bus
set ybus -1.55                    ;# vint bus, m4, between the plates' via2 tabs and the ring

# bit units, plates, straps
set x 0
set last {}
set xs {}
foreach col $columns {
    lassign $col bit v s
    if {$last ne {}} {set x [expr {$x + ($bit == $last ? $P : $S)}]}
    set last $bit
    lappend xs $x
    dict lappend span $bit $x
    set n [expr {$v + $s}]
    for {set r 0} {$r < $n} {incr r} {kit::mim $x [expr {$r * $P}] 1 1 $C}
    set ytop($bit) [expr {($n - 1) * $P + 0.64}]
    kit::wire m4 0.3 $x $ybus $x [expr {($v - 1) * $P}]
    if {$s > 0} {kit::wire m4 0.3 $x [expr {$v * $P}] $x $yt}
    # dummies on the ring's plate above a short column
    if {$n < 16} {
        set yd [expr {($n - 1) * $P + $G}]
        for {set y $yd} {$y < $yt - 0.1} {set y [expr {$y + $P}]} {kit::mim $x $y 1 1}
        kit::rect m3 [expr {$x - 0.64}] [expr {$yd - 0.64}] [expr {$x + 0.64}] $yt
        dict set dummy $x $yd
    }
}
foreach bit [dict keys $span] {
    set cx [dict get $span $bit]
    kit::rect m3 [expr {[lindex $cx 0] - 0.92}] -0.64 [expr {[lindex $cx end] + 0.92}] $ytop($bit)
}
set xl [expr {[lindex $xs 0] - 2.76}]
set xr [expr {[lindex $xs end] + 2.76}]
kit::wire m4 0.4 [lindex $xs 0] $ybus [lindex $xs end] $ybus

# a shield in each gap between two bits' plates, so that no bit couples to another: vint and vss in turn, so that
# every bit has one side edge on vint (which adds to its step) and one on vss (which adds to its residual)
set bits {9 8 7 6 5 4 3 2 1 0}
foreach a [lrange $bits 0 end-1] b [lrange $bits 1 end] net {vint vss vint vss vint vss vint vss vint} {
    set xsh [expr {[lindex [dict get $span $a] end] + $S / 2}]
    lappend shields $xsh
    if {$net eq "vss"} {
        kit::rect m3 [expr {$xsh - 0.15}] [expr {$yb + 0.64}] [expr {$xsh + 0.15}] [expr {$yt - 0.64}]
    } else {
        set top [expr {max($ytop($a), $ytop($b))}]
        kit::rect m3 [expr {$xsh - 0.15}] $ybus [expr {$xsh + 0.15}] $top
        kit::via3 $xsh $ybus
        dict set shield $xsh $top
    }
}

# dummy ring on one vss plate, each dummy's top tied down to the plate beside it
proc dummy {x y dx dy} {
    kit::mim $x $y 1 1
    set vx [expr {$x + 0.8 * $dx}]
    set vy [expr {$y + 0.8 * $dy}]
    kit::wire m4 0.33 $x $y $vx $vy
    kit::via3 $vx $vy
}
foreach x [concat $xl $xs $xr] {
    dummy $x $yb 0 -1
    dummy $x $yt 0 1
}
for {set r 0} {$r < 16} {incr r} {
    dummy $xl [expr {$r * $P}] -1 0
    dummy $xr [expr {$r * $P}] 1 0
}
kit::rect m3 [expr {$xl - 1.06}] [expr {$yb - 1.06}] [expr {$xr + 1.06}] [expr {$yb + 0.64}]
kit::rect m3 [expr {$xl - 1.06}] [expr {$yt - 0.64}] [expr {$xr + 1.06}] [expr {$yt + 1.06}]
kit::rect m3 [expr {$xl - 1.06}] $yb [expr {$xl + 0.64}] $yt
kit::rect m3 [expr {$xr - 0.64}] $yb [expr {$xr + 1.06}] $yt
# the dummy columns' plates joined to each other and to the right ring column, over the vint shields' tops
set dx [lsort -real [dict keys $dummy]]
foreach a $dx b [concat [lrange $dx 1 end] $xr] {
    set y [expr {max([dict get $dummy $a], [dict exists $dummy $b] ? [dict get $dummy $b] : 0) - 0.64}]
    dict for {xsh top} $shield {if {$xsh > $a && $xsh < $b} {set y [expr {max($y, $top + 0.3)}]}}
    kit::rect m3 $a $y $b $yt
}

# switch row: each switch under its bit, drain strips up to its plate through a via2 tab, sources to the vss rail
# (m3) under the row, gate pads joined on the left and down to the antenna diode and the code pin
set ytop_sw -4.5     ;# top of every switch
set ydb -4.15        ;# drain bar, m2
set yvss -7.45       ;# source bar (m2) under the vss rail (m3)
set ydiode -8.75
set ypin -10.6
set dg [kit::cell diode_pw2nd_05v5 area 0.2025 peri 1.8]
foreach bit {9 8 7 6 5 4 3 2 1 0} {
    lassign $sw($bit) w nf
    set cx [dict get $span $bit]
    set xc [expr {([lindex $cx 0] + [lindex $cx end]) / 2.0}]
    set g [kit::cell nfet_01v8 w [expr {$w / $nf}] l 0.15 nf $nf guard 0]
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    set y [expr {$ytop_sw - $by2}]
    set p [kit::put MS$bit $g $xc $y]
    set strips {}
    set top {}
    set bottom {}
    foreach r [kit::m1 $p] {
        lassign $r a b c d
        if {$d - $b > $c - $a} {lappend strips $r} elseif {$b > $y} {lappend top $r} else {lappend bottom $r}
    }
    # strips alternate source, drain from the left: the drains are the inner strips of an even count
    set k 0
    foreach r $strips {
        lassign $r a b c d
        set sx [expr {($a + $c) / 2.0}]
        if {$k % 2} {
            kit::via1 $sx [expr {$d - 0.16}]
            kit::wire m2 0.26 $sx [expr {$d - 0.16}] $sx $ydb
        } else {
            kit::via1 $sx [expr {$b + 0.16}]
            kit::wire m2 0.26 $sx [expr {$b + 0.16}] $sx $yvss
            kit::via2 $sx $yvss
        }
        incr k
    }
    set x0 [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2.0}]
    set x1 [expr {([lindex $strips end 0] + [lindex $strips end 2]) / 2.0}]
    kit::wire m2 0.3 [expr {$x0 + 0.48 * ($nf > 1)}] $ydb [expr {$x1 - 0.48 * ($nf > 1)}] $ydb
    kit::wire m2 0.3 $x0 $yvss $x1 $yvss
    # the plate's tab and via2 at the bottom unit of the bit's middle column, the drain strap under the ring
    set xt [lindex $cx [expr {[llength $cx] / 2}]]
    kit::rect m3 [expr {$xt - 0.19}] -0.95 [expr {$xt + 0.19}] -0.64
    kit::via2 $xt -0.78
    set xd [expr {$nf > 1 ? $xc : $x1}]
    kit::wire m2 0.26 $xd $ydb $xd -3.6 $xt -3.6 $xt -0.78
    # gate pads joined by m1 bars and a left riser, down to the diode and the pin
    set xg [expr {$bx1 + $xc - 0.4}]
    foreach pads [list $top $bottom] {
        if {$pads eq {}} continue
        lassign [lindex $pads 0] a b c d
        kit::rect m1 $xg $b [lindex $pads end 2] $d
    }
    set gy [lindex [concat $top $bottom] 0 1]
    kit::wire m1 0.23 [expr {$xg + 0.115}] [expr {$y + $by2}] [expr {$xg + 0.115}] $ydiode
    kit::put D$bit $dg [expr {$xg + 0.115}] $ydiode
    kit::via1 [expr {$xg + 0.115}] $ydiode
    kit::wire m2 0.26 [expr {$xg + 0.115}] $ydiode [expr {$xg + 0.115}] $ypin
    kit::pin fc$bit metal2 [expr {$xg + 0.115}] [expr {$ypin + 0.2}] [expr {3 + $bit}]
}

# vss m2 between two bits' drain straps and switches, from the ring plate down to the rail
foreach xsh $shields {
    kit::wire m2 0.3 $xsh -0.95 $xsh $yvss
    kit::via2 $xsh -3.6
    kit::via2 $xsh $yvss
}

# vss: the rail under the switches, tied to the ring plate at both ends; a guard ring of tap around the row
set xa [expr {$xl - 0.8}]
set xb [expr {$xr + 0.8}]
kit::wire m3 0.5 $xa $yvss $xb $yvss
kit::wire m3 0.8 $xa $yvss $xa $yb
kit::wire m3 0.8 $xb $yvss $xb $yb
set rx1 [expr {$xa + 0.6}]
set rx2 [expr {$xb - 0.6}]
set ry1 [expr {$ydiode - 1.2}]
kit::ring p $rx1 $ry1 $rx2 -3.9
foreach xv [list [expr {$rx1 - 0.085}] [expr {$rx2 + 0.085}]] {
    foreach yv [list -3.815 [expr {$ry1 - 0.085}]] {
        kit::mcon $xv $yv
        kit::wire m1 0.3 $xv $yv $xv $yvss
    }
    kit::via1 $xv $yvss
    kit::via2 $xv $yvss
}

# vint leaves the bus down through the ring row and over the switches, between bits 9 and 8
set xv [expr {([lindex [dict get $span 9] end] + [lindex [dict get $span 8] 0]) / 2.0}]
kit::wire m4 0.4 $xv $ybus $xv $ypin
kit::pin vint metal4 $xv [expr {$ypin + 0.2}] 0
kit::pin vss metal3 $xa [expr {$yvss}] 1
kit::rect m1 [expr {$xa - 0.2}] [expr {$ypin}] [expr {$xa + 0.2}] [expr {$ypin + 0.4}]
kit::pin vdd metal1 $xa [expr {$ypin + 0.2}] 2
kit::finish ctrim
quit -noprompt
