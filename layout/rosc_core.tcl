# rosc_core: bias, comparator and both integrators, placed and wired by hand
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rosc_core.tcl
# x = 0 is the axis: integrator 1 on the left, integrator 2 its mirror image on the right

set root [file normalize [file join [file dirname [info script]] ..]]
foreach f [glob -nocomplain *.mag] {file delete $f}
load rosc_core -silent
source $root/layout/kit.tcl

# sizes from the netlists that xschem writes: size CELL DEVICE gives {w l nf}
set nets {}
foreach cell {bias integ cmc} {
    set fh [open $root/build/xschem/$cell.spice]
    foreach line [split [string map {"\n+" " "} [read $fh]] "\n"] {
        if {[regexp -nocase {^(x\S+) .* sky130_fd_pr__\S+ (.*)$} $line -> dev ps]} {
            set d [dict create w 0 l 0 nf 1 model [lindex [regexp -inline -nocase {sky130_fd_pr__\S+} $line] 0]]
            foreach {- k v} [regexp -all -inline -nocase {\m(w|l|nf)=([0-9.]+)} $ps] {dict set d [string tolower $k] $v}
            dict set nets $cell/[string tolower $dev] $d
        }
    }
    close $fh
}
proc model {dev} {return [dict get $::nets cmc/$dev model]}
proc size {cell dev} {
    set d [dict get $::nets $cell/$dev]
    return [list [dict get $d w] [dict get $d l] [dict get $d nf]]
}

# a transistor finger: NAME of MODEL, W x L, the centre of its diffusion at (x, y); gate contacts on top (t),
# bottom (b) or both; its metal1 is kept as sd(NAME) (diffusion columns left to right) and gt(NAME) (gate strips)
proc fet {name model w l x y {gates tb}} {
    set g [kit::cell $model w $w l $l nf 1 m 1 guard 0 topc [string match *t* $gates] botc [string match *b* $gates]]
    set d {}
    foreach layer {ndiff pdiff} {if {[dict exists $g $layer]} {lappend d {*}[dict get $g $layer]}}
    set dx [expr {([tcl::mathfunc::min {*}[lmap r $d {x1 $r}]] + [tcl::mathfunc::max {*}[lmap r $d {x2 $r}]]) / 2.0}]
    set dy [expr {([tcl::mathfunc::min {*}[lmap r $d {y1 $r}]] + [tcl::mathfunc::max {*}[lmap r $d {y2 $r}]]) / 2.0}]
    set p [kit::put $name $g [expr {$x - $dx}] [expr {$y - $dy}]]
    set diff {}
    foreach layer {ndiff pdiff} {if {[dict exists $p $layer]} {lappend diff {*}[dict get $p $layer]}}
    set ::sd($name) {}
    set ::gt($name) {}
    foreach r [kit::m1 $p] {
        set on 0
        foreach d $diff {if {[over $r $d]} {set on 1}}
        if {$on} {lappend ::sd($name) $r} else {lappend ::gt($name) $r}
    }
}
proc over {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [expr {$a1 < $b3 && $a3 > $b1 && $a2 < $b4 && $a4 > $b2}]
}
# centre x and y of a shape, its edges
proc cx {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]}
proc cy {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}
proc x1 {r} {lindex $r 0}
proc y1 {r} {lindex $r 1}
proc x2 {r} {lindex $r 2}
proc y2 {r} {lindex $r 3}
# terminals: column i (0 the left) and gate strip i (0 the lowest)
proc col {name i} {lindex $::sd($name) $i}
proc gate {name {i 0}} {lindex [lsort -real -index 1 $::gt($name)] $i}

# ---- the plan, bottom to top (um; x = 0 is the axis)
#    0 .. 43.5   mos capacitors Mcx0..5, three by two
#   44.4, 45.0   tracks xg and inj (metal3)
# 45.2 .. 97.6   charging group, rows Bi, M, T at pitch P in one n-well; beside it Mn2, Rs2, Rz (left), MN5, Rs5
#                (right), the clamps RL with MDR and MLR, the reset switches
# 98.4 .. 99.7   tracks vint1, vr, vint2 (metal3) under the VGS row
# 99.2 .. 108.5  VGS row at pitch Q, tracks n1, n2, inj above it, the comparator's nmos row (one ring)
# 108.4 .. 113.6 the comparator's channel, nine metal3 levels
# 113.7 .. 123   the comparator's pmos row (one n-well); tracks vbp and vbpc above it
# beside the VGS row's ends the MIM arrays (units at x = -+20.1 .. -+26.7, plates out to -+32); metal2 spines: vss
# at x = -+31.8, vdd at -+23.6, rst at -+23.0; ports at the bottom (supplies, bias), the sides (vint1, vint2) and
# the top (vdd, rst, q, qb)
set P 5.6
set yBi 53.8
set yM 71.4
set yT 89.0
set c3 79.3
set c2 80.0
set c1 80.7
set Q 2.6
set yV 101.3
set yvint1 98.35
set yvr 99.0
set yvint2 99.65
set yss 102.6
set yn1 103.1
set yn2 103.75
set yinj2 104.4
set yFN 107.6
set yFP 114.5
set yvdd 122.885
set yvbp2 123.5
set yvbpc2 124.15
set yxg 44.35
set yinj 45.0
set ybot -0.17
set ytop 124.6
set xvbp -16.4
set xvbpc 16.4
set xrst 23.0
set xvdd 23.6
set xspine 31.8

# ---- mos capacitors: Mcx0..5, three by two, each in its own tap ring; gates joined between the rows,
# diffusions to the ring at the outer edges
set mcx [size bias xmcx0]
set capx {-21.37 0 21.37}
set capy {10.92 32.59}
foreach i {0 1 2} x $capx {
    fet mcx$i nfet_01v8 [lindex $mcx 0] [lindex $mcx 1] $x [lindex $capy 0] t
    fet mcx[expr {$i + 3}] nfet_01v8 [lindex $mcx 0] [lindex $mcx 1] $x [lindex $capy 1] b
    foreach y $capy {kit::ring p [expr {$x - 10.6}] [expr {$y - 10.75}] [expr {$x + 10.6}] [expr {$y + 10.75}]}
}
# cx: one bus between the rows, over both rows' gate strips
kit::rect m1 -31.5 [y1 [gate mcx0]] 31.5 [y2 [gate mcx3]]
# vss: diffusion columns down (lower row) and up (upper row) to the ring
foreach i {0 1 2} {
    set i3 [expr {$i + 3}]
    foreach c [list [col mcx$i 0] [col mcx$i 1]] {kit::rect m1 [x1 $c] 0.085 [x2 $c] [y1 $c]; kit::mcon [cx $c] 0.085}
    foreach c [list [col mcx$i3 0] [col mcx$i3 1]] {kit::rect m1 [x1 $c] [y2 $c] [x2 $c] 43.425; kit::mcon [cx $c] 43.425}
}

# ---- charging group (pmos, one n-well): mirror-cascode pairs at pitch P, three rows
# row T:  dummy  A  B  C  dummy      A = integrator 1 (MP1/MP2), B = the copy into R (Mp1m/Mp1c),
# row M:  dummy  C  B  A  dummy      C = integrator 2: A and C cross, so each has its centroid on the axis
# row Bi: dummy Mp2 Mp3 Mp2 Mbc      and integrator 2 is integrator 1 mirrored
# mirror gates (vbp) face the buses above T and between M and Bi; cascode gates (vbpc) the buses between
# T and M and below Bi. A pair's side r puts its cascode right of its mirror, l left.
lassign [size integ xmp1] mw ml mnf
lassign [size integ xmp2] kw kl knf
set mw [expr {double($mw) / $mnf}]
set kw [expr {double($kw) / $knf}]
proc pair {name x y side mg kg} {
    global mw ml kw kl
    set s [expr {$side eq "r" ? 1 : -1}]
    fet ${name}m pfet_01v8_lvt $mw $ml [expr {$x - $s * 0.675}] $y $mg
    fet ${name}k pfet_01v8_lvt $kw $kl [expr {$x + $s * 1.925}] $y $kg
    # vc: the mirror's inner column to the cascode's
    if {$s > 0} {set a [col ${name}m 1]; set b [col ${name}k 0]} else {set a [col ${name}k 1]; set b [col ${name}m 0]}
    kit::rect m1 [x1 $a] [expr {$y - 1.0}] [x2 $b] [expr {$y + 1.0}]
}
# a column tied to a gate strip at its end
proc tie {c g} {
    if {[cy $g] > [cy $c]} {set ya [expr {[y2 $c] - 0.3}]; set yb [y2 $g]} else {set ya [y1 $g]; set yb [expr {[y1 $c] + 0.3}]}
    if {[cx $c] < [cx $g]} {
        kit::rect m1 [x1 $c] $ya [expr {max([x2 $c], [x1 $g] + 0.1)}] $yb
    } else {
        kit::rect m1 [expr {min([x1 $c], [x2 $g] - 0.1)}] $ya [x2 $c] $yb
    }
}
# a dummy pair: every terminal to vdd, its mirror gate strip out to the ring at x = edge
proc dummy {name x y side mg kg edge} {
    pair $name $x $y $side $mg $kg
    set s [expr {$side eq "r" ? 1 : -1}]
    set cs [lsort -real -index 0 [concat $::sd(${name}m) $::sd(${name}k)]]
    kit::rect m1 [x1 [lindex $cs 0]] [expr {$y - 0.5}] [x2 [lindex $cs end]] [expr {$y + 0.5}]
    set outer [expr {$s > 0 ? [lindex $cs 0] : [lindex $cs end]}]
    set inner [expr {$s > 0 ? [lindex $cs end] : [lindex $cs 0]}]
    set g [gate ${name}m]
    set k [gate ${name}k]
    tie $outer $g
    tie $inner $k
    kit::rect m1 [expr {min($edge - 0.16, [x1 $g])}] [y1 $g] [expr {max($edge + 0.16, [x2 $g])}] [y2 $g]
    kit::mcon $edge [cy $g]
}
dummy dTl [expr {-2 * $P}] $yT r t b -15.085
pair  int1t [expr {-$P}] $yT r t b
pair  copyt 0 $yT r t b
pair  int2t $P $yT l t b
dummy dTr [expr {2 * $P}] $yT l t b 15.085
dummy dMl [expr {-2 * $P}] $yM r b t -15.085
pair  int2m [expr {-$P}] $yM r b t
pair  copym 0 $yM r b t
pair  int1m $P $yM l b t
dummy dMr [expr {2 * $P}] $yM l b t 15.085
dummy dBl [expr {-2 * $P}] $yBi r t b -15.085
pair  mp2l [expr {-$P}] $yBi r t b
fet   mp3 pfet_01v8_lvt {*}[lrange [size bias xmp3] 0 1] 0 $yBi t
pair  mp2r $P $yBi l t b
fet   mbc pfet_01v8_lvt {*}[lrange [size bias xmbc] 0 1] 11.0 [expr {$yBi - 5.5}] b
kit::ring n -15.0 45.4 15.0 97.435

# buses on metal1: vbp above T and between M and Bi, vbpc between T and M and below Bi
set tbus [list [x1 [gate int1tm]] [y1 [gate int1tm]] [x2 [gate int2tm]] [y2 [gate int2tm]]]
set cbus [list [x1 [gate int1tk]] [y1 [gate int2mk]] 4.6 [y2 [gate int1tk]]]
set mbus [list [x1 [gate mp2lm]] [y1 [gate mp2lm]] [x2 [gate mp2rm]] [y2 [gate int2mm]]]
set bbus [list [x1 [gate mp2lk]] [y1 [gate mp2lk]] 16.55 [y2 [gate mp2lk]]]
foreach b [list $tbus $cbus $mbus $bbus] {kit::rect m1 {*}$b}
tie [col mp3 1] [gate mp3]
tie [col mbc 1] [gate mbc]
kit::wire m1 0.3 [cx [gate mbc]] [cy [gate mbc]] [cx [gate mbc]] [cy $bbus]
# side risers: vbp at x = -16.4 (jumpers on metal3 from its buses), vbpc at x = 16.4
foreach y [list [cy $tbus] [cy $mbus]] {
    kit::up 1 3 -6.6 $y
    kit::wire m3 0.34 -6.6 $y $xvbp $y
    kit::via2 $xvbp $y
}
kit::up 1 3 4.4 $c3
kit::wire m3 0.34 4.4 $c3 $xvbpc $c3
kit::via2 $xvbpc $c3
kit::via1 $xvbpc [cy $bbus]

# vdd: metal2 straps over the mirrors' outer columns up to the ring's rail
kit::wire m1 0.36 -15.0 97.52 15.0 97.52
for {set x -14.0} {$x <= 14.0} {set x [expr {$x + 2.0}]} {kit::mcon $x 97.52}
foreach x {-7.92 -2.32 7.92} {kit::wire m2 0.3 $x 46.3 $x 97.52; kit::via1 $x 97.52}
foreach c [list [col int1tm 0] [col copytm 0] [col int2tm 1] [col int2mm 0] [col copymm 0] [col int1mm 1] \
        [col mp2lm 0] [col mp2rm 1]] {
    foreach dy {-5.0 0 5.0} {kit::via1 [cx $c] [expr {[cy $c] + $dy}]}
}
kit::via1 [cx [col mp3 0]] $yBi
kit::wire m2 0.3 [cx [col mp3 0]] $yBi -2.32 $yBi
kit::via1 [cx [col mbc 0]] [cy [col mbc 0]]
kit::wire m2 0.3 [cx [col mbc 0]] [cy [col mbc 0]] 7.92 [cy [col mbc 0]]

# vr: the copy's drains, both rows, on metal2 at x = 2.32 through the block
kit::wire m2 0.2 2.32 44.0 2.32 $yvr
kit::via2 2.32 $yvr
foreach c [list [col copytk 1] [col copymk 1]] {foreach dy {-5.0 0 5.0} {kit::via1 [cx $c] [expr {[cy $c] + $dy}]}}

# vint1 and vint2 cross between T and M: vint1 on metal3 at c1 from A above (x = -3.28) to A below (x = 3.28,
# up at 3.78), vint2 its mirror image at c2; both leave upward from row T's drains
set yt [expr {$yT - 7.3}]
set ym [expr {$yM + 7.3}]
foreach net {vint1 vint2} s {1 -1} yc [list $c1 $c2] t [list [col int1tk 1] [col int2tk 0]] m [list [col int1mk 0] [col int2mk 1]] {
    set xt [cx $t]
    set xm [cx $m]
    set xj [expr {$xm + $s * 0.5}]
    kit::via1 $xt $yt
    kit::wire m2 0.2 $xt $yt $xt $yc
    kit::via2 $xt $yc
    kit::wire m3 0.34 $xt $yc $xj $yc
    kit::via2 $xj $yc
    kit::wire m2 0.2 $xj $yc $xj $ym $xm $ym
    kit::via1 $xm $ym
    kit::via1 $xt [expr {$yT + 7.3}]
    kit::wire m2 0.2 $xt [expr {$yT + 7.3}] $xt [set ::y$net]
    kit::via2 $xt [set ::y$net]
}

# vc: each device's two fingers share their cascode node, as in the netlist (nf = 2): the copy's rows on metal2
# at x = 1.25, Mp2's across row Bi on metal3; A and C cross on metal3 in row T and metal2 at x = +-5.6
set xb [expr {$P - 1.25}]
kit::via1 1.25 $yM
kit::via1 1.25 $yT
kit::wire m2 0.2 1.25 $yM 1.25 $yT
kit::up 1 3 [expr {-$xb}] $yBi
kit::up 1 3 $xb $yBi
kit::wire m3 0.34 [expr {-$xb}] $yBi $xb $yBi
foreach s {-1 1} yc [list [expr {$yT + 2.0}] [expr {$yT - 2.0}]] {
    kit::up 1 3 [expr {$s * $xb}] $yT
    kit::wire m3 0.34 [expr {$s * $xb}] $yT [expr {$s * $xb}] $yc [expr {-$s * $P}] $yc
    kit::via2 [expr {-$s * $P}] $yc
    kit::wire m2 0.2 [expr {-$s * $P}] $yc [expr {-$s * $P}] $yM
    kit::via2 [expr {-$s * $P}] $yM
    kit::wire m3 0.34 [expr {-$s * $P}] $yM [expr {-$s * $xb}] $yM
    kit::up 1 3 [expr {-$s * $xb}] $yM
}

# inj: the Mp2 cascodes' drains, joined on metal3 below row Bi, up to the VGS row at x = -5.0
foreach c [list [col mp2lk 1] [col mp2rk 0]] {
    kit::via1 [cx $c] [expr {$yBi - 7.3}]
    kit::wire m2 0.2 [cx $c] [expr {$yBi - 7.3}] [cx $c] $yinj
    kit::via2 [cx $c] $yinj
}
kit::wire m3 0.34 -5.0 $yinj [cx [col mp2rk 0]] $yinj
kit::via2 -5.0 $yinj
kit::wire m2 0.2 -5.0 $yinj -5.0 $yinj2
kit::via2 -5.0 $yinj2

# ---- VGS row (nmos): MN3 MN1 MN4 MN4 MN1 MN3 between dummies, one finger a unit, gates down to the tracks
# vint1, vint2, vr; drains up to n1, n2, inj; sources up to the vss rail
lassign [size cmc xmn3] vw vl vnf
set vw [expr {double($vw) / $vnf}]
set vgs {dvl -9.1 mn3a -6.5 mn1a -3.9 mn4a -1.3 mn4b 1.3 mn1b 3.9 mn3b 6.5 dvr 9.1}
foreach {name x} $vgs {fet $name nfet_01v8 $vw $vl $x $yV b}
kit::ring p -16.0 99.4 16.0 108.35
kit::wire m1 0.36 -16.085 $yss 16.085 $yss
foreach x {-16.085 16.085} {kit::mcon $x $yss}
# sources: the column away from the axis, up to the rail
foreach {name x} $vgs {
    set i [expr {$x < 0 ? 0 : 1}]
    set s [col $name $i]
    kit::rect m1 [x1 $s] [y2 $s] [x2 $s] $yss
}
foreach name {dvl dvr} {
    foreach i {0 1} {set s [col $name $i]; kit::rect m1 [x1 $s] [y2 $s] [x2 $s] $yss}
    tie [col $name 0] [gate $name]
}
foreach {name net} {mn3a vint1 mn3b vint1 mn4a vint2 mn4b vint2 mn1a vr mn1b vr} {
    set g [gate $name]
    kit::via1 [cx $g] [cy $g]
    kit::wire m2 0.2 [cx $g] [cy $g] [cx $g] [set y$net]
    kit::via2 [cx $g] [set y$net]
}
foreach {name net} {mn3a n1 mn3b n1 mn4a n2 mn4b n2 mn1a inj2 mn1b inj2} {
    set d [col $name [expr {[cx [col $name 0]] < 0 ? 1 : 0}]]
    kit::via1 [cx $d] $yV
    kit::wire m2 0.2 [cx $d] $yV [cx $d] [set y$net]
    kit::via2 [cx $d] [set y$net]
}
kit::wire m3 0.34 -32.2 $yvint1 6.5 $yvint1
kit::wire m3 0.34 -1.3 $yvint2 32.2 $yvint2
kit::wire m3 0.34 -3.9 $yvr 3.9 $yvr
kit::wire m3 0.34 -18.5 $yn1 5.855 $yn1
kit::wire m3 0.34 -0.655 $yn2 18.5 $yn2
kit::wire m3 0.34 -5.0 $yinj2 3.255 $yinj2

# ---- comparator: nmos row (top-aligned at yFN) over the vss rail, pmos row (bottom-aligned at yFP) in its
# own n-well, and between them a channel of metal3 tracks; each logic column is a pmos over an nmos with one gate
proc nrow {name dev x gates} {
    lassign [size cmc $dev] w l
    fet $name [expr {[string match *lvt* [model $dev]] ? "nfet_01v8_lvt" : "nfet_01v8"}] $w $l $x [expr {$::yFN - $w / 2.0}] $gates
}
proc prow {name dev x gates} {
    lassign [size cmc $dev] w l
    fet $name [expr {[string match *lvt* [model $dev]] ? "pfet_01v8_lvt" : "pfet_01v8"}] $w $l $x [expr {$::yFP + $w / 2.0}] $gates
}
kit::ring n -22.3 113.9 22.3 122.8
kit::wire m1 0.36 -22.3 $yvdd 22.3 $yvdd
for {set x -22.385} {$x <= 22.4} {set x [expr {$x + 2.0}]} {kit::mcon $x $yvdd}
kit::mcon 22.385 $yvdd

# channel tracks, bottom (1) to top (9): an nmos-only net lies below a pmos-only one wherever both meet a column
set level {d1 1 ya 1 yb 1 yd 1 d2 1 yc 2 t2b 2 lock 3 q 4 t2 5 t1b 5 lb 6 qb 6 lockb 7 za 8 zb 9}
proc track {net} {return [expr {108.4 + 0.65 * ([dict get $::level $net] - 1)}]}
set reach {}
proc at {net x} {dict lappend ::reach $net $x}

# logic columns at pitch 1.8: name, x, gate, pmos columns {left right}, nmos columns {left right}
set logic {
    mi1 -11.7 d1    {vdd t1b}  {vss t1b}
    mg1  -9.9 t1b   {vdd q}    {ya q}
    mk2  -8.1 t1b   {zb lock}  {yc lock}
    mg2  -6.3 lb    {vdd za}   {vss ya}
    mg3  -4.5 t2    {za q}     {ya yb}
    mg4  -2.7 lockb {q za}     {vss yb}
    mi4  -0.9 q     {vdd lb}   {vss lb}
    mk3   0.9 lockb {zb lock}  {yc vss}
    mi5   2.7 lock  {vdd lockb} {vss lockb}
    mq1   4.5 q     {vdd qb}   {yd qb}
    mi3   6.3 t2b   {vdd t2}   {vss t2}
    mk1   8.1 t2b   {vdd zb}   {vss lock}
    mq2   9.9 t2b   {vdd qb}   {vss yd}
    mi2  11.7 d2    {t2b vdd}  {t2b vss}
}
foreach {name x g pn nn} $logic {
    prow ${name}p x${name}p $x b
    nrow ${name}n x${name}n $x t
    set gn [gate ${name}n]
    set gp [gate ${name}p]
    kit::wire m1 0.23 $x [cy $gn] $x [cy $gp]
    kit::up 1 3 $x [track $g]
    at $g $x
    foreach i {0 1} s {-1 1} {
        set a [lindex $pn $i]
        set b [lindex $nn $i]
        set cp [col ${name}p $i]
        set cn [col ${name}n $i]
        set xs [expr {$x + $s * 0.6}]
        if {$a eq "vdd"} {kit::rect m1 [x1 $cp] [y2 $cp] [x2 $cp] $yvdd}
        if {$b eq "vss"} {kit::rect m1 [x1 $cn] $yss [x2 $cn] [y1 $cn]}
        set ends {}
        foreach net [list $a $b] c [list $cp $cn] {
            if {$net in {vdd vss}} continue
            kit::rect m1 [expr {min([x1 $c], $xs - 0.13)}] [expr {[cy $c] - 0.16}] [expr {max([x2 $c], $xs + 0.13)}] [expr {[cy $c] + 0.16}]
            kit::via1 $xs [cy $c]
            lappend ends [cy $c]
            if {$net ne $a || $net ne $b} {
                kit::wire m2 0.2 $xs [cy $c] $xs [track $net]
                kit::via2 $xs [track $net]
                at $net $xs
            }
        }
        if {$a eq $b && $a ni {vdd vss}} {
            kit::wire m2 0.2 $xs [lindex $ends 1] $xs [lindex $ends 0]
            kit::via2 $xs [track $a]
            at $a $xs
        }
    }
}

# front end, side 1 at x < 0 and side 2 its mirror image: MD1 under the n1 track's end, MRC1 and MR1 over it,
# ML1 outermost; d1 and d2 on the channel's first level, vbp and vbpc on metal3 above the pmos row
foreach k {1 2} s {-1 1} {
    nrow md$k xmd$k [expr {$s * 13.5}] b
    prow mrc$k xmrc$k [expr {$s * 13.6}] t
    prow mr$k xmr$k [expr {$s * 16.2}] t
    prow ml$k xml$k [expr {$s * 20.05}] t
    # inner and outer columns: 1 and 0 on side 1, 0 and 1 on side 2
    set in [expr {$k == 1 ? 1 : 0}]
    set out [expr {1 - $in}]
    set g [gate md$k]
    kit::via1 [cx $g] $yn1
    kit::wire m2 0.2 [cx $g] $yn1 [cx $g] [set yn$k]
    kit::via2 [cx $g] [set yn$k]
    set c [col md$k $out]
    kit::via1 [cx $c] [cy $c]
    kit::wire m2 0.2 [cx $c] [cy $c] [cx $c] [track d$k]
    kit::via2 [cx $c] [track d$k]
    at d$k [cx $c]
    set c [col md$k $in]
    set xj [expr {[cx $c] - $s * 0.38}]
    kit::rect m1 [expr {min([x1 $c], $xj - 0.115)}] [expr {[cy $c] - 0.16}] [expr {max([x2 $c], $xj + 0.115)}] [expr {[cy $c] + 0.16}]
    kit::wire m1 0.23 $xj [cy $c] $xj $yss
    # n: MRC's drain down to MD's gate
    set c [col mrc$k $in]
    kit::via1 [cx $c] [cy $c]
    kit::wire m2 0.2 [cx $c] [cy $c] [cx $c] [set yn$k]
    kit::wire m2 0.38 [cx $c] [set yn$k] [cx $g] [set yn$k]
    set a [col mr$k $in]
    set b [col mrc$k $out]
    kit::rect m1 [expr {min([x1 $a], [x1 $b])}] [expr {[cy $b] - 0.3}] [expr {max([x2 $a], [x2 $b])}] [expr {[cy $b] + 0.3}]
    set c [col mr$k $out]
    kit::via1 [cx $c] [cy $c]
    kit::wire m2 0.3 [cx $c] [cy $c] [cx $c] $yvdd
    kit::via1 [cx $c] $yvdd
    set c [col ml$k $in]
    kit::via1 [cx $c] [cy $c]
    kit::wire m2 0.2 [cx $c] [cy $c] [cx $c] [track d$k]
    kit::via2 [cx $c] [track d$k]
    at d$k [cx $c]
    set c [col ml$k $out]
    set xj [expr {[cx $c] + $s * 0.4}]
    kit::rect m1 [expr {min([x1 $c], $xj - 0.115)}] [expr {[cy $c] - 0.16}] [expr {max([x2 $c], $xj + 0.115)}] [expr {[cy $c] + 0.16}]
    kit::wire m1 0.23 $xj [cy $c] $xj $yvdd
    foreach d [list mrc$k ml$k mr$k] y [list $yvbpc2 $yvbp2 $yvbp2] {
        set g [gate $d]
        set x [expr {$d eq "mr$k" ? $s * 15.2 : [cx $g]}]
        kit::via1 $x [cy $g]
        kit::wire m2 0.2 $x [cy $g] $x $y
        kit::via2 $x $y
    }
}
# vbp and vbpc rise beside the pmos block to their tracks over the comparator
kit::wire m2 0.3 $xvbp 44.0 $xvbp $yvbp2
kit::via2 $xvbp $yvbp2
kit::wire m2 0.3 $xvbpc [cy $bbus] $xvbpc $yvbpc2
kit::via2 $xvbpc $yvbpc2
kit::wire m3 0.34 -20.05 $yvbp2 20.05 $yvbp2
kit::wire m3 0.34 -13.6 $yvbpc2 $xvbpc $yvbpc2
# the channel's tracks, each as long as its terminals
dict for {net xs} $reach {
    kit::wire m3 0.34 [tcl::mathfunc::min {*}$xs] [track $net] [tcl::mathfunc::max {*}$xs] [track $net]
}

# ---- beside the blocks: side 1 at x < 0, side 2 its mirror image
# clamp resistors RL along y at x = -+18, n at the top on its track, vdet at the bottom by MDR and MLR
lassign [size cmc xrl1] rw rl
set rg [kit::cell res_high_po_0p35 w $rw l $rl nx 1 m 1 guard 0]
foreach k {1 2} s {-1 1} {
    set x [expr {$s * 18.0}]
    set p [kit::put rl$k $rg $x 87.1]
    lassign [lsort -real -index 1 [kit::merge [dict get $p metal1]]] bot top
    # vias beside the pads, toward MDR
    set xv [expr {$x + $s * 0.5}]
    foreach y [list [set yn$k] [cy $bot]] {kit::rect m1 [expr {min($x, $xv) - 0.13}] [expr {$y - 0.16}] [expr {max($x, $xv) + 0.13}] [expr {$y + 0.16}]}
    kit::up 1 3 $xv [set yn$k]
    # vdet: MDR (diode) and MLR (current from vbp) in their own rings
    set xd [expr {$s * 21.6}]
    lassign [size cmc xmdr$k] w l
    fet mdr$k nfet_01v8_lvt $w $l $xd 70.5 t
    lassign [size cmc xmlr$k] w l
    fet mlr$k pfet_01v8_lvt $w $l $xd 76.5 t
    kit::ring p [expr {$xd - 0.8}] 69.1 [expr {$xd + 0.8}] 72.3
    kit::ring n [expr {$xd - 2.2}] 74.2 [expr {$xd + 2.2}] 79.2
    set in [expr {$k == 1 ? 1 : 0}]
    set out [expr {1 - $in}]
    tie [col mdr$k $in] [gate mdr$k]
    set c [col mdr$k $out]
    set xr [expr {$xd + $s * 0.885}]
    kit::rect m1 [expr {min([x1 $c], $xr)}] [expr {[cy $c] - 0.16}] [expr {max([x2 $c], $xr)}] [expr {[cy $c] + 0.16}]
    kit::mcon $xr [cy $c]
    set c [col mlr$k $out]
    set xr [expr {$xd + $s * 2.285}]
    kit::rect m1 [expr {min([x1 $c], $xr)}] [expr {[cy $c] - 0.16}] [expr {max([x2 $c], $xr)}] [expr {[cy $c] + 0.16}]
    kit::mcon $xr [cy $c]
    kit::via1 [expr {$s * $xvdd}] [cy $c]
    set a [col mdr$k $in]
    set b [col mlr$k $in]
    kit::via1 [cx $a] [cy $a]
    kit::via1 [cx $b] [cy $b]
    kit::via1 $xv [cy $bot]
    kit::wire m2 0.2 $xv [cy $bot] [cx $b] [cy $bot] [cx $b] [cy $b]
    kit::wire m2 0.2 [cx $b] [cy $bot] [cx $a] [cy $bot] [cx $a] [cy $a]
    # MLR's gate to vbp: on the left the riser, on the right a jumper from the bus between M and Bi
    set g [gate mlr$k]
    kit::up 1 3 $xd [cy $g]
    if {$k == 1} {
        kit::wire m3 0.34 $xd [cy $g] $xvbp [cy $g]
        kit::via2 $xvbp [cy $g]
    } else {
        kit::up 1 3 6.6 [cy $mbus]
        kit::wire m3 0.34 6.6 [cy $mbus] $xd [cy $mbus] $xd [cy $g]
    }
}

# reset switches: two fingers each under their vint track, drains joined and up to it, gates down to rst
lassign [size integ xmn1] w l nf
set w [expr {double($w) / $nf}]
foreach k {1 2} s {-1 1} {
    set xa [expr {$s * 21.4}]
    set xb [expr {$s * 20.0}]
    fet rs${k}a nfet_01v8 $w $l $xa 94.5 b
    fet rs${k}b nfet_01v8 $w $l $xb 94.5 b
    kit::ring p [expr {min($xa, $xb) - 0.8}] 91.2 [expr {max($xa, $xb) + 0.8}] 97.3
    set ia [expr {$k == 1 ? 1 : 0}]
    set a [col rs${k}a $ia]
    set b [col rs${k}b [expr {1 - $ia}]]
    kit::rect m1 [expr {min([x1 $a], [x1 $b])}] 96.34 [expr {max([x2 $a], [x2 $b])}] 96.66
    kit::via1 [expr {$s * 20.7}] 96.5
    kit::wire m2 0.2 [expr {$s * 20.7}] 96.5 [expr {$s * 20.7}] [set yvint$k]
    kit::via2 [expr {$s * 20.7}] [set yvint$k]
    foreach c [list [col rs${k}a [expr {1 - $ia}]] [col rs${k}b $ia]] e [list [expr {$xa + $s * 0.885}] [expr {$xb - $s * 0.885}]] {
        kit::rect m1 [expr {min([x1 $c], $e)}] 92.34 [expr {max([x2 $c], $e)}] 92.66
        kit::mcon $e 92.5
    }
    set ga [gate rs${k}a]
    set gb [gate rs${k}b]
    kit::rect m1 [expr {min([x1 $ga], [x1 $gb])}] [y1 $ga] [expr {max([x2 $ga], [x2 $gb])}] [y2 $ga]
    set yr [expr {[cy $ga] - 0.25}]
    kit::rect m1 [expr {$xa - 0.13}] [expr {$yr - 0.16}] [expr {$xa + 0.13}] [cy $ga]
    kit::via1 $xa $yr
    kit::wire m2 0.2 $xa $yr [expr {$s * $xrst}] $yr [expr {$s * $xrst}] 124.6
}

# integrating capacitors: 24 MIM units, 4 by 6, on one vss bottom plate; top plates joined on metal4 over the
# array, down to the vint track at the column nearest the core
lassign [size integ xc1] cw cl
foreach k {1 2} s {-1 1} {
    set xs {}
    foreach j {0 1 2 3} {lappend xs [expr {$s * (26.15 - 1.84 * $j)}]}
    set ys {}
    foreach i {0 1 2 3 4 5} {lappend ys [expr {101.75 + 1.84 * $i}]}
    kit::rect m3 [expr {min($s * 32.0, $s * 19.99)}] 101.05 [expr {max($s * 32.0, $s * 19.99)}] 111.65
    foreach x $xs {foreach y $ys {kit::mim $x $y $cw $cl}}
    foreach y $ys {kit::wire m4 0.3 [lindex $xs 0] $y [lindex $xs end] $y}
    kit::wire m4 0.3 [lindex $xs end] [set yvint$k] [lindex $xs end] [lindex $ys end]
    kit::via3 [lindex $xs end] [set yvint$k]
    foreach y {101.6 105.6 109.6} {kit::via2 [expr {$s * $xspine}] $y}
}

# bias: Mn2 with Rs2 and Rz on the left, MN5 with Rs5 on the right; xg on metal3 below the pmos block
lassign [size bias xmn2] w l
fet mn2 nfet_01v8 $w $l -28.0 50.5 t
kit::ring p -29.4 45.6 -26.6 55.6
lassign [size bias xmn5] w l
fet mn5 nfet_01v8 $w $l 27.0 49.0 t
kit::ring p 25.8 47.6 28.2 50.6
foreach {name r model x y} {rs2 xrs2 res_high_po_1p41 -31.2 54.0 rz xrz res_high_po_1p41 -22.0 52.0 rs5 xrs5 res_high_po_1p41 31.2 73.5} {
    lassign [size bias $r] w l
    set p [kit::put $name [kit::cell $model w 1.41 l $l nx 1 m 1 guard 0] $x $y]
    set pads($name) [lsort -real -index 1 [kit::merge [dict get $p metal1]]]
}
# Rs2: sn2 at the bottom to Mn2's source, vss at the top; Rs5: sn5 at the bottom to MN5's source
set c [col mn2 0]
kit::rect m1 [x2 [lindex $pads(rs2) 0]] 46.7 [x2 $c] 47.3
kit::via1 -31.7 [cy [lindex $pads(rs2) 1]]
set c [col mn5 1]
kit::rect m1 [x1 $c] 47.4 [x1 [lindex $pads(rs5) 0]] 48.2
kit::via1 31.7 [cy [lindex $pads(rs5) 1]]
# drains to the risers, gates down to xg
foreach d {mn2 mn5} c [list [col mn2 1] [col mn5 0]] xr [list $xvbp $xvbpc] {
    kit::via1 [cx $c] [cy $c]
    kit::wire m2 0.2 [cx $c] [cy $c] $xr [cy $c]
    set g [gate $d]
    kit::via1 [cx $g] [cy $g]
    kit::wire m2 0.2 [cx $g] [cy $g] [cx $g] $yxg
    kit::via2 [cx $g] $yxg
}
kit::wire m3 0.34 -28.0 $yxg 27.0 $yxg
# Rz: cx from the capacitors' bus at the bottom, inj at the top from the inj track
set cxbus [expr {([y1 [gate mcx0]] + [y2 [gate mcx3]]) / 2.0}]
kit::via1 -22.0 $cxbus
kit::wire m2 0.3 -22.0 $cxbus -22.0 [cy [lindex $pads(rz) 0]]
kit::via1 -22.0 [cy [lindex $pads(rz) 0]]
kit::wire m3 0.34 -5.0 $yinj -20.5 $yinj -20.5 [cy [lindex $pads(rz) 1]] -22.0 [cy [lindex $pads(rz) 1]]
kit::up 1 3 -22.0 [cy [lindex $pads(rz) 1]]

# ---- supplies: vss spines on metal2 at the edges (capacitor rings, bias, MIM plates, comparator ring), vdd spines
# beside the comparator (MLR rings, both pmos rails)
foreach s {-1 1} {
    set x [expr {$s * $xspine}]
    kit::wire m2 0.3 $x -0.17 $x 111.65
    kit::via1 [expr {$s * 31.6}] 0.085
    kit::via1 [expr {$s * 31.6}] 43.425
    # the comparator's ring, along the bottom of its ring
    kit::wire m1 0.3 [expr {$s * 16.085}] 99.315 $x 99.315
    kit::mcon [expr {$s * 16.085}] 99.315
    kit::via1 $x 99.315
    # the reset switches' rings
    kit::wire m1 0.36 [expr {$s * 22.285}] 91.115 $x 91.115
    kit::mcon [expr {$s * 22.285}] 91.115
    kit::via1 $x 91.115
    # MDR's ring
    kit::wire m1 0.36 [expr {$s * 22.485}] 70.5 $x 70.5
    kit::via1 $x 70.5
    # the vdd spine from MLR's ring up through the pmos rails
    set xv [expr {$s * $xvdd}]
    kit::wire m2 0.3 $xv [cy [col mlr1 0]] $xv 124.6
    kit::wire m1 0.36 [expr {$s * 15.0}] 97.52 $xv 97.52
    kit::via1 $xv 97.52
    kit::wire m1 0.36 [expr {$s * 22.3}] $yvdd $xv $yvdd
    kit::via1 $xv $yvdd
}
# Mn2's and MN5's rings, MDR's rings to the spines
kit::wire m1 0.3 -29.485 55.0 -31.8 55.0
kit::mcon -29.485 55.0
kit::via1 -31.8 55.0
kit::wire m1 0.3 28.285 49.0 31.8 49.0
kit::mcon 28.285 49.0
kit::via1 31.8 49.0

# ---- ports, in the netlist's order: supplies and bias at the bottom edge, vint1 and vint2 at the left and right
# edges, rst1, rst2, q and qb at the top edge (metal2 and metal3); the probed nets labelled on their tracks
kit::wire m2 0.2 2.32 44.0 2.32 $ybot
kit::wire m2 0.3 $xvbp 44.0 $xvbp $ybot
kit::wire m2 0.3 $xvbpc [cy $bbus] $xvbpc $ybot
kit::via2 -3.0 $yinj
kit::wire m2 0.2 -3.0 $yinj -3.0 $ybot
kit::via2 0.0 $yxg
kit::wire m2 0.2 0.0 $yxg 0.0 $ybot
set c [col mg1p 1]
kit::wire m2 0.2 -9.3 [cy $c] -9.3 $ytop
set c [col mq1p 1]
kit::wire m2 0.2 5.1 [cy $c] 5.1 $ytop
set i 0
foreach {net layer x y} [list vdd m2 [expr {-$xvdd}] 124.45 vss m2 [expr {-$xspine}] 0.0 vr m2 2.32 0.0 \
        vbp m2 $xvbp 0.0 vbpc m2 $xvbpc 0.0 inj m2 -3.0 0.0 xg m2 0.0 0.0 \
        rst1 m2 [expr {-$xrst}] 124.45 rst2 m2 $xrst 124.45 vint1 m3 -32.0 $yvint1 vint2 m3 32.0 $yvint2 \
        q m2 -9.3 124.45 qb m2 5.1 124.45] {
    kit::pin $net $layer $x $y [incr i]
}
foreach {net x} {d1 -15.0 lb -3.0 lock 0.0 t1b -10.0 t2b 8.0} {
    kit::pin xcmc_$net m3 $x [track $net]
}

kit::finish rosc_core
quit -noprompt
