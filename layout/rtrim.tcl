# rtrim: five binary bits of one-lsb generic_po pieces and their high_po twins in one row of straight pieces, the
# switches, code inverters and antenna diodes in a row under it (the vss end)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rtrim.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
file delete rtrim.mag
load rtrim
source $root/layout/kit.tcl

# sizes from the netlist that xschem writes
set fh [open $root/build/xschem/rtrim.spice]
set text [string map {"\n+" " "} [read $fh]]
close $fh
proc size {text name key} {
    if {![regexp -line -nocase "^X$name \[^\n\]* $key=(\[0-9.\]+)" $text -> v]} {error "no $key for $name in rtrim.spice"}
    return $v
}
set gl [size $text Rg0_0 L]
set gw [size $text Rg0_0 W]
foreach bit {0 1 2 3 4} {
    set hl($bit) [size $text Rh${bit}_0 L]
    foreach m {Mh Mg} {set sw($m$bit) [list [size $text $m$bit W] [size $text $m$bit nf]]}
}

# the row, left to right: a block a bit (4 3 2 1 0), each its generic pieces with its high_po pieces in their
# middle, between two generic dummies; each piece is kind (g generic, h and its bit, dg dummy), its foot net (bottom)
# and its head net (top). A generic chain runs up and down its left pieces, turns over the high_po pieces (shorter,
# so a met1 bridge at the top clears them) and ends at the block's right foot; its high_po twin runs up and down
# between them. j, k, l, o nets join neighbours, S and Y join across the high_po group, the rest go to tracks
set row {
    dg - -
    g vr j1  g j2 j1  g j2 j3  g j4 j3  g j4 j5  g j6 j5  g j6 S4
    h4 vr k1  h4 k2 k1  h4 k2 k3  h4 h4 k3
    g j8 S4  g j8 j9  g ja j9  g ja jb  g jc jb  g jc jd  g je jd  g je jf  g g4 jf
    g n4 l1  g l2 l1  g l2 S3
    h3 n4 k4  h3 h3 k4
    g l3 S3  g l3 l4  g l5 l4  g l5 l6  g g3 l6
    g n3 S2
    h2 h2 n3
    g o1 S2  g o1 o2  g g2 o2
    g n2 Y1
    h1 h1 n2
    g g1 Y1
    g g0 n1
    h0 h0 n1
    dg - -
}
# m3 tracks over the row's feet: feet of the generic and high_po branches, then the joints
set track(g4) 3.5 ; set track(g3) 3.5 ; set track(g2) 3.5 ; set track(g1) 3.5 ; set track(g0) 3.5
set track(h4) 5.5 ; set track(h3) 5.5 ; set track(h2) 5.5 ; set track(h1) 5.5 ; set track(h0) 5.5
set track(n4) 7.5 ; set track(n2) 7.5
set track(n3) 9.5 ; set track(n1) 9.5 ; set track(vr) 9.5
set tracks [array names track]

set gap(g,g) 0.35   ;# poly spacing, 0.21, with room for the heads' metal
set gap(h,h) 0.6
set gap(g,h) 0.6    ;# high_po to other poly 0.4
set gcell [kit::cell res_generic_po w $gw l $gl nx 1 guard 0 res_to_endcont 0.3]
set x 0
set last {}
set pieces {}
foreach {kind foot head} $row {
    set k [expr {$kind in {g dg} ? "g" : "h"}]
    if {$k eq "g"} {
        set g $gcell
    } else {
        set g [kit::cell res_high_po_5p73 l $hl([string index $kind 1]) nx 1 guard 0]
    }
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    if {$last ne {}} {set x [expr {$x + $lastw + $gap([join [lsort [list $last $k]] ,]) - $bx1}]}
    set p [kit::put R[llength $pieces] $g $x [expr {-$by1}]]
    lassign [lsort -real -index 1 [kit::m1 $p]] pf ph
    lappend pieces [list $kind $x $foot $head $pf $ph]
    set last $k
    set lastw $bx2
}
set xend [expr {$x + $lastw}]

# via arrays: nx by ny cuts at a 0.6 um pitch (0.7 for via3), centred on (x, y)
proc vias {level x y nx ny} {
    set s [expr {$level == 3 ? 0.7 : 0.6}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            kit::via$level [expr {$x + ($i - ($nx - 1) / 2.0) * $s}] [expr {$y + ($j - ($ny - 1) / 2.0) * $s}]
        }
    }
}
# a foot to its track: a met1 tab under the head, two via1, m2 up over the piece, two via2
proc riser {pad net} {
    lassign $pad a b c d
    set xr [expr {($a + $c) / 2.0}]
    kit::rect m1 [expr {$xr - 0.6}] [expr {$b - 0.6}] [expr {$xr + 0.6}] $b
    vias 1 $xr [expr {$b - 0.3}] 2 1
    kit::rect m2 [expr {$xr - 0.6}] [expr {$b - 0.48}] [expr {$xr + 0.6}] [expr {$::track($net) + 0.3}]
    vias 2 $xr $::track($net) 2 1
    dict lappend ::pins $net $xr
}
# a single piece's head down to its joint's track: a met1 tab over the head, via1 to via3 in twos, a wide m4 strap
proc strap {pad net} {
    lassign $pad a b c d
    set xr [expr {($a + $c) / 2.0}]
    kit::rect m1 [expr {$xr - 0.6}] $d [expr {$xr + 0.6}] [expr {$d + 0.9}]
    foreach l {1 2} {vias $l $xr [expr {$d + 0.45}] 2 1}
    kit::rect m3 [expr {$xr - 0.6}] [expr {$d + 0.2}] [expr {$xr + 0.6}] [expr {$d + 0.7}]
    vias 3 $xr [expr {$d + 0.45}] 2 1
    kit::wire m4 1.6 $xr [expr {$d + 0.45}] $xr $::track($net)
    vias 3 $xr $::track($net) 2 1
    dict lappend ::pins $net $xr
}
set n [llength $pieces]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $pieces $i] kind x foot head pf ph
    if {$foot eq "-"} {
        set xm [expr {([lindex $pf 0] + [lindex $pf 2]) / 2.0}]
        kit::rect m1 [expr {$xm - 0.25}] [lindex $pf 3] [expr {$xm + 0.25}] [lindex $ph 1]
        kit::rect m1 [expr {$xm - 0.25}] -0.6 [expr {$xm + 0.25}] [lindex $pf 1]
        lappend dummies $xm
        continue
    }
    foreach pad [list $pf $ph] net [list $foot $head] end {0 1} {
        if {[string match {[jklo]*} $net]} {
            lassign [lindex $pieces [expr {$i + 1}]] k2 x2 f2 h2 pf2 ph2
            if {[lindex [list $f2 $h2] $end] ne $net} continue
            set pad2 [lindex [list $pf2 $ph2] $end]
            kit::rect m1 [lindex $pad 2] [lindex $pad 1] [lindex $pad2 0] [lindex $pad 3]
        } elseif {[string match {[SY]*} $net]} {
            # across the high_po group: a tall met1 bridge over its (lower) heads to the next generic head
            for {set j [expr {$i + 1}]} {$j < $n && [lindex $pieces $j 3] ne $net} {incr j} {}
            if {$j == $n} continue
            set pad2 [lindex $pieces $j 5]
            kit::rect m1 [lindex $pad 2] [lindex $pad 1] [lindex $pad2 0] [expr {[lindex $pad 3] + 2.0}]
            kit::rect m1 [lindex $pad 0] [lindex $pad 1] [lindex $pad 2] [expr {[lindex $pad 3] + 2.0}]
            kit::rect m1 [lindex $pad2 0] [lindex $pad2 1] [lindex $pad2 2] [expr {[lindex $pad 3] + 2.0}]
        } elseif {$end == 0} {
            riser $pad $net
        } else {
            strap $pad $net
        }
    }
}

# switch row under the row: per bit Mh (high_po foot), Mg (generic foot), the inverter Min/Mip, the antenna diode;
# drains up to their feet's tracks and sources to the joint's track in m4, gates joined by met1 bars on their pads
set ydb -1.25         ;# drain bars, m2, under the vss rail
set ysw -5.0          ;# switch centres, 6 um fingers
set ysb -8.8          ;# source bars, m2
set ytc -9.7          ;# tc, met1
set ytb -10.4         ;# tcb, m2
set ypf -12.1         ;# inverter pmos centres
set yvdd -13.8        ;# vdd rail, met1
set yvss -0.3         ;# vss rail, m3, between the switches and the row
set ypin -15.0
set dg [kit::cell diode_pw2nd_05v5 area 0.2025 peri 1.8]
set ng [kit::cell nfet_01v8 w 0.5 l 0.15 nf 1 guard 0]
set pg [kit::cell pfet_01v8 w 1 l 0.15 nf 1 guard 1]
# each bit's switches, inverter and diode under its block (centred on its high_po foot), placed from the right end
foreach p $pieces {if {[string match h* [lindex $p 2]]} {set centre([lindex $p 2]) [lindex $p 1]}}
set xright $xend
foreach bit {0 1 2 3 4} {
    set src [expr {$bit ? "n$bit" : "vss"}]
    set xs {}
    lassign $sw(Mh$bit) w nf
    lassign [dict get [kit::cell nfet_01v8 w [expr {$w / $nf}] l 0.15 nf $nf guard 0] bbox] bx1 by1 bx2 by2
    set wblk [expr {2 * ($bx2 - $bx1) + 7.8}]
    set xb [expr {min($centre(h$bit) - $wblk / 2, $xright - $wblk)}]
    set xright [expr {$xb - 0.5}]
    set xa [expr {$xb - 1.0}]
    foreach m {Mh Mg} foot [list h$bit g$bit] {
        lassign $sw($m$bit) w nf
        set g [kit::cell nfet_01v8 w [expr {$w / $nf}] l 0.15 nf $nf guard 0]
        lassign [dict get $g bbox] bx1 by1 bx2 by2
        set xc [expr {$xb - $bx1 + 0.6}]
        set p [kit::put $m$bit $g $xc $ysw]
        set strips {}
        set pads {}
        foreach r [kit::m1 $p] {
            lassign $r a b c d
            if {$d - $b > $c - $a} {lappend strips $r} else {lappend pads $r}
        }
        set k 0
        foreach r $strips {
            lassign $r a b c d
            set sx [expr {($a + $c) / 2.0}]
            if {$k % 2} {
                kit::via1 $sx [expr {$d - 0.16}]
                kit::wire m2 0.26 $sx [expr {$d - 0.16}] $sx $ydb
            } else {
                kit::via1 $sx [expr {$b + 0.16}]
                kit::wire m2 0.26 $sx [expr {$b + 0.16}] $sx $ysb
            }
            incr k
        }
        set x0 [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2.0}]
        set x1 [expr {([lindex $strips end 0] + [lindex $strips end 2]) / 2.0}]
        kit::wire m2 0.6 [expr {$x0 + 0.48}] $ydb [expr {$x1 - 0.48}] $ydb
        kit::wire m2 0.6 $x0 $ysb $x1 $ysb
        # the drain up to its foot's track
        vias 2 $xc $ydb 2 1
        kit::rect m3 [expr {$xc - 0.6}] [expr {$ydb - 0.25}] [expr {$xc + 0.6}] [expr {$ydb + 0.25}]
        vias 3 $xc $ydb 2 1
        kit::wire m4 1.6 $xc $ydb $xc $track($foot)
        vias 3 $xc $track($foot) 2 1
        dict lappend pins $foot $xc
        # gate pads: a bar over each row of pads and a riser on the left
        set xg [expr {$xc + $bx1 - 0.4}]
        foreach side {1 -1} {
            set row_pads [lmap r $pads {expr {($side * ([lindex $r 1] - $ysw) > 0) ? $r : [continue]}}]
            if {$row_pads eq {}} continue
            lassign [lindex $row_pads 0] a b c d
            kit::rect m1 $xg $b [lindex [lindex $row_pads end] 2] $d
        }
        lappend xs [list $xg $x0 $x1]
        set xb [expr {$xc + $bx2 + 0.6}]
    }
    # sources of both switches: one bar, up to the joint's track (vss: the rail)
    lassign [lindex $xs 0] xgh x0h x1h
    lassign [lindex $xs 1] xgg x0g x1g
    kit::wire m2 0.6 $x0h $ysb $x1g $ysb
    set xso [expr {($x1h + $x0g) / 2.0}]
    vias 2 $xso $ysb 2 1
    kit::rect m3 [expr {$xso - 0.6}] [expr {$ysb - 0.25}] [expr {$xso + 0.6}] [expr {$ysb + 0.25}]
    vias 3 $xso $ysb 2 1
    set yto [expr {$bit ? $track($src) : $yvss}]
    kit::wire m4 1.6 $xso $ysb $xso $yto
    vias 3 $xso $yto 2 1
    if {$bit} {dict lappend pins $src $xso}
    # gates: Mh on tcb (m2 line), Mg on tc (met1 line) to the inverter, the diode and the pin
    kit::wire m1 0.23 [expr {$xgh + 0.115}] [expr {$ysw + 3.4}] [expr {$xgh + 0.115}] $ytb
    kit::via1 [expr {$xgh + 0.115}] $ytb
    kit::wire m1 0.23 [expr {$xgg + 0.115}] [expr {$ysw + 3.4}] [expr {$xgg + 0.115}] $ytc
    # inverter: Min over Mip, gates on tc, drains on tcb
    set xi [expr {$xb + 0.8}]
    set pn [kit::put Min$bit $ng $xi $ysw]
    set pp [kit::put Mip$bit $pg $xi $ypf]
    kit::wire m1 0.29 $xi [expr {$ysw - 0.6}] $xi [expr {$ypf + 0.8}]
    kit::rect m1 [expr {$xi - 0.145}] [expr {$ysw + 0.41}] [expr {$xi + 0.145}] [expr {$ysw + 0.75}]
    kit::rect m1 [expr {$xi - 0.145}] [expr {$ypf - 1.05}] [expr {$xi + 0.145}] [expr {$ypf - 0.705}]
    kit::wire m1 0.23 [expr {$xgg + 0.115}] $ytc $xi $ytc
    kit::via1 [expr {$xi + 0.22}] $ysw
    kit::via1 [expr {$xi + 0.22}] $ypf
    kit::wire m2 0.26 [expr {$xi + 0.22}] $ysw [expr {$xi + 0.22}] $ypf
    kit::wire m2 0.26 [expr {$xgh + 0.115}] $ytb [expr {$xi + 0.22}] $ytb
    # Min's source up to the vss rail, Mip's down to the vdd rail
    kit::via1 [expr {$xi - 0.22}] $ysw
    kit::wire m2 0.26 [expr {$xi - 0.22}] $ysw [expr {$xi - 0.22}] $yvss
    kit::via2 [expr {$xi - 0.22}] $yvss
    kit::via1 [expr {$xi - 0.22}] $ypf
    kit::wire m2 0.26 [expr {$xi - 0.22}] $ypf [expr {$xi - 0.22}] $yvdd
    kit::via1 [expr {$xi - 0.22}] $yvdd
    # Mip's n-tap ring to the vdd rail
    set rl [lindex [lsort -real -index 0 [dict get $pp nsubdiffcont]] 0]
    set xr [expr {([lindex $rl 0] + [lindex $rl 2]) / 2.0}]
    kit::mcon $xr $ypf
    kit::wire m1 0.3 $xr $ypf $xr $yvdd
    # the diode on tc, and the pin under it
    set xd [expr {$xi + 3.0}]
    kit::put D$bit $dg $xd $ytc
    kit::wire m1 0.23 $xi $ytc $xd $ytc
    kit::via1 $xd $ytc
    kit::wire m2 0.26 $xd $ytc $xd $ypin
    kit::pin tc$bit metal2 $xd [expr {$ypin + 0.2}] [expr {3 + $bit}]
    set xb [expr {$xd + 1.6}]
}

# tracks: each net's m3, 1.5 um, from its first pin to its last; vr out to the left edge
dict lappend pins vr 0
foreach net $tracks {
    set xs [lsort -real [dict get $pins $net]]
    kit::wire m3 1.5 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
}
kit::pin vr metal3 0.3 $track(vr) 0
# the chain's inner nets, which the model's resistor runs probe, labelled on their tracks
foreach net [lsort $tracks] {
    if {$net ne "vr"} {kit::pin $net metal3 [lindex [lsort -real [dict get $pins $net]] 0] $track($net)}
}

# vss rail (m3) between the switches and the row, tied to a ring of tap around the switches; vdd rail (met1)
kit::wire m3 0.5 0 $yvss $xend $yvss
kit::wire m1 0.3 $xa $yvdd $xend $yvdd
kit::ring p [expr {$xa + 0.5}] [expr {$ypin + 0.6}] [expr {$xend - 0.2}] [expr {$yvss - 0.4}]
foreach xv [list [expr {$xa + 0.415}] [expr {$xend - 0.115}]] {
    kit::mcon $xv [expr {$yvss - 0.315}]
    kit::via1 $xv [expr {$yvss - 0.315}]
    kit::via2 $xv [expr {$yvss - 0.315}]
    kit::wire m3 0.5 $xv [expr {$yvss - 0.315}] $xv $yvss
}
foreach xm $dummies {
    kit::via1 $xm $yvss
    kit::via2 $xm $yvss
}
kit::pin vss metal3 0.3 $yvss 1
kit::pin vdd metal1 [expr {$xa + 0.3}] $yvdd 2
kit::finish rtrim
quit -noprompt
