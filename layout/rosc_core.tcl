# rosc_core: bias, comparator and both integrators, drawn from the netlists that xschem writes
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rosc_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out
cd $out
foreach f [glob -nocomplain $out/*.mag] {file delete $f}

# netlists
proc readsub {file} {
    set fh [open $file]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set subs {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set cur $name
            dict set subs $cur ports $ports
            dict set subs $cur lines {}
        } elseif {[regexp {^x} $line] && [info exists cur]} {
            dict set subs $cur lines [concat [dict get $subs $cur lines] [list $line]]
        } elseif {[regexp {^\.ends} $line]} {
            unset -nocomplain cur
        }
    }
    return $subs
}
set leaves {}
foreach cell {bias integ cmc} {
    set leaves [dict merge $leaves [readsub $root/build/xschem/$cell.spice]]
}
set core [dict get [readsub $root/spice/rosc_core.spice] rosc_core]
set ports [dict get $core ports]

proc param {line key} {
    if {[regexp "\\s${key}=(\[0-9.eE+-\]+)" $line -> v]} {return $v}
    return {}
}

# flat device list: id kind model nodes w l nf
set devs {}
foreach inst [dict get $core lines] {
    set tok [regexp -all -inline {\S+} $inst]
    set iname [lindex $tok 0]
    set sub [lindex $tok end]
    set nets [lrange $tok 1 end-1]
    set map {}
    foreach p [dict get $leaves $sub ports] n $nets {dict set map $p $n}
    foreach line [dict get $leaves $sub lines] {
        set tok [regexp -all -inline {\S+} $line]
        set mi [lsearch -glob $tok sky130_fd_pr__*]
        if {$mi < 0} {error "no kit model in: $line"}
        set model [string range [lindex $tok $mi] 14 end]
        set nodes {}
        foreach n [lrange $tok 1 [expr {$mi - 1}]] {
            if {[dict exists $map $n]} {lappend nodes [dict get $map $n]} else {lappend nodes $iname/$n}
        }
        switch -glob $model {
            *fet* {set kind mos}
            res_high_po* {set kind res}
            cap_mim_m3_1 {set kind mim}
            default {error "no drawing for $model ([lindex $tok 0])"}
        }
        set nf [param $line nf]
        if {$nf eq {}} {set nf 1}
        dict set devs $iname/[lindex $tok 0] [dict create kind $kind model $model nodes $nodes \
            w [param $line w] l [param $line l] nf $nf]
    }
}

# geometry helpers (um, on the 5 nm grid)
snap internal
proc q {x} {return [expr {round($x * 200.0) / 200.0}]}
proc bx {x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}
proc rect {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
proc magrects {file} {
    set fh [open $file]
    set r {}
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend r $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set r bbox [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $fh
    if {![dict exists $r bbox]} {
        set all {}
        dict for {layer rs} $r {if {$layer ne "checkpaint"} {lappend all {*}$rs}}
        dict set r bbox [list [tcl::mathfunc::min {*}[lmap b $all {lindex $b 0}]] [tcl::mathfunc::min {*}[lmap b $all {lindex $b 1}]] \
            [tcl::mathfunc::max {*}[lmap b $all {lindex $b 2}]] [tcl::mathfunc::max {*}[lmap b $all {lindex $b 3}]]]
    }
    return $r
}
# touching rectangles merged into bounding boxes
proc merged {rects} {
    set groups {}
    foreach r $rects {
        set hit {}
        set keep {}
        foreach g $groups {
            lassign $g a b c d
            lassign $r x1 y1 x2 y2
            if {$x1 <= $c && $x2 >= $a && $y1 <= $d && $y2 >= $b} {lappend hit $g} else {lappend keep $g}
        }
        foreach g $hit {
            lassign $g a b c d
            set r [list [expr {min($a, [lindex $r 0])}] [expr {min($b, [lindex $r 1])}] \
                       [expr {max($c, [lindex $r 2])}] [expr {max($d, [lindex $r 3])}]]
        }
        set groups [concat $keep [list $r]]
    }
    return $groups
}

# kit generators, one cell for each size
set top rosc_core
load $top -silent
set gen {}
proc gencell {model args} {
    global gen top out
    set key "$model $args"
    if {[dict exists $gen $key]} {return [dict get $gen $key]}
    set before [cellname list children $top]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model gtmp {*}$args
    select cell gtmp
    delete
    set c {}
    foreach n [cellname list children $top] {if {[lsearch $before $n] < 0} {set c $n}}
    if {$c eq {}} {
        foreach n [cellname list allcells] {if {[string match sky130_fd_pr__${model}_* $n] && ![dict exists $gen c:$n]} {set c $n}}
    }
    dict set gen c:$c 1
    writeall force $c
    set g [magrects $out/$c.mag]
    dict set g cell $c
    dict set gen $key $g
    return $g
}
proc place {g x y} {
    bx $x $y $x $y
    getcell [dict get $g cell] child 0 0
}

# wiring: vias are boxes centred on (x, y)
set stubs {}
proc via1 {x y} {
    set x [q $x]; set y [q $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc mcon {x y} {
    set x [q $x]; set y [q $y]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# a terminal on m1 at (x, y) that goes up on m2 to its net's track
proc stub {net x y} {
    global stubs
    set x [q $x]; set y [q $y]
    via1 $x $y
    lappend stubs [list $net $x $y]
}

# unit transistors: one finger each, gate contact on the side that faces the channel, drain left, source right
proc mosunit {model w l dir} {
    if {$dir eq "up"} {set tb {topc 1 botc 0}} else {set tb {topc 0 botc 1}}
    set g [gencell $model w $w l $l nf 1 m 1 guard 0 {*}$tb]
    if {[dict exists $g unit]} {return $g}
    set cols {}
    set pad {}
    set sg [expr {$dir eq "up" ? 1 : -1}]
    foreach r [merged [dict get $g metal1]] {
        if {$pad eq {} || $sg * [lindex $r 1] > $sg * [lindex $pad 1]} {
            if {$pad ne {}} {lappend cols $pad}
            set pad $r
        } else {lappend cols $r}
    }
    set cols [lsort -real -index 0 $cols]
    if {[llength $cols] != 2} {error "$model w=$w l=$l: [llength $cols] diffusion columns"}
    lassign [dict get $g bbox] bl bb br bt
    set xd [expr {([lindex $cols 0 0] + [lindex $cols 0 2]) / 2}]
    set xs [expr {([lindex $cols 1 0] + [lindex $cols 1 2]) / 2}]
    set yc [expr {([lindex $cols 0 1] + [lindex $cols 0 3]) / 2}]
    lassign $pad pl pb pr pt
    if {$pr - $pl >= 0.6 && $xs - $xd >= 1.0} {
        set xg [expr {($pl + $pr) / 2}]
    } else {
        set xg [expr {$xs + 0.44}]
    }
    set right [expr {max($br, $xg + 0.2)}]
    dict set g unit [dict create xd $xd xs $xs yc $yc xg $xg pad $pad bl $bl bb $bb right $right top $bt dir $dir]
    return $g
}
proc drawunit {g x y nets} {
    lassign $nets nd ng ns
    set u [dict get $g unit]
    place $g $x $y
    set yc [expr {$y + [dict get $u yc]}]
    stub $nd [expr {$x + [dict get $u xd]}] $yc
    stub $ns [expr {$x + [dict get $u xs]}] $yc
    lassign [dict get $u pad] pl pb pr pt
    set xg [q [expr {$x + [dict get $u xg]}]]
    if {[dict get $u dir] eq "up"} {set yv [q [expr {$y + $pb + 0.13}]]} else {set yv [q [expr {$y + $pt - 0.13}]]}
    rect m1 [expr {$x + $pl}] [expr {$y + $pb}] [expr {$xg + 0.16}] [expr {$y + $pt}]
    rect via1 [expr {$xg - 0.13}] [expr {$yv - 0.13}] [expr {$xg + 0.13}] [expr {$yv + 0.13}]
    rect m1 [expr {$xg - 0.16}] [expr {$yv - 0.13}] [expr {$xg + 0.16}] [expr {$yv + 0.13}]
    rect m2 [expr {$xg - 0.13}] [expr {$yv - 0.18}] [expr {$xg + 0.13}] [expr {$yv + 0.18}]
    global stubs
    lappend stubs [list $ng $xg $yv]
}

# a row of units inside one guard ring; items are {label model w l {d g s}}; returns the group's box
proc group {items x0 y0 well body {dir up}} {
    set gap [expr {$dir eq "up" ? 0.9 : 0.5}]
    set margin 0.9
    set x [expr {$x0 + 0.6 + $margin}]
    set ybase [expr {$y0 + 0.6 + $margin}]
    set ytop $ybase
    set placed {}
    foreach it $items {
        lassign $it lab model w l nets
        set g [mosunit $model $w $l $dir]
        set u [dict get $g unit]
        set ox [expr {[q [expr {$x - [dict get $u bl]}]]}]
        if {$dir eq "dn"} {
            while {![clear [list [expr {$ox + [dict get $u xd]}] [lindex $nets 0] [expr {$ox + [dict get $u xs]}] [lindex $nets 2] \
                    [expr {$ox + [dict get $u xg]}] [lindex $nets 1]]]} {set ox [q [expr {$ox + 0.05}]]}
        }
        set oy [expr {[q [expr {$ybase - [dict get $u bb]}]]}]
        drawunit $g $ox $oy $nets
        set x [expr {$ox + [dict get $u right] + $gap}]
        set ytop [expr {max($ytop, $oy + [dict get $u top], $oy + [lindex [dict get $u pad] 3] + 0.3)}]
    }
    set x1 [expr {$x - $gap + $margin}]
    set y1 [expr {$ytop + $margin}]
    set gx [q [expr {$x1 - ($x0 + 0.6)}]]
    set gy [q [expr {$y1 - ($y0 + 0.6)}]]
    set cx [q [expr {$x0 + 0.6 + $gx / 2}]]
    set cy [q [expr {$y0 + 0.6 + $gy / 2}]]
    # contact centre line of the ring is 0.085 outside the inner margin
    set gx [expr {$gx + 0.17}]
    set gy [expr {$gy + 0.17}]
    bx $cx $cy $cx $cy
    if {$well eq "n"} {
        set p [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}]
    } else {
        set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
    }
    sky130::guard_ring $gx $gy $p
    set rl [expr {$cx - $gx / 2}]
    set rr [expr {$cx + $gx / 2}]
    set rt [expr {$cy + $gy / 2}]
    set rb [expr {$cy - $gy / 2}]
    if {$well eq "n"} {rect nwell [expr {$rl - 0.5}] [expr {$rb - 0.5}] [expr {$rr + 0.5}] [expr {$rt + 0.5}]}
    set ry [expr {$dir eq "up" ? $rt : $rb}]
    foreach xs [list [expr {$rl + 0.5}] [expr {$rr - 0.5}]] step {0.05 -0.05} {
        if {$dir eq "dn"} {
            set k 0
            while {![clear [list $xs $body]]} {
                set xs [expr {$xs + $step}]
                if {[incr k] > 8} {error "no room for the ring's tap at [q $xs]"}
            }
        }
        mcon $xs $ry
        stub $body $xs $ry
    }
    return [list [expr {$rl - 0.6}] [expr {$rb - 0.6}] [expr {$rr + 0.6}] [expr {$rt + 0.6}]]
}

set below {}
set tidx {}
proc clear {pairs} {
    global below tidx
    foreach {x net} $pairs {
        foreach b $below {
            lassign $b bx bnet
            if {abs($bx - $x) >= 0.44} continue
            if {$bnet eq $net && abs($bx - $x) > 0.001} {return 0}
            if {$bnet ne $net && [dict get $tidx $bnet] >= [dict get $tidx $net]} {return 0}
        }
    }
    return 1
}

# units of one device: nf fingers of W/nf
proc units {id} {
    global devs
    set d [dict get $devs $id]
    set nf [dict get $d nf]
    lassign [dict get $d nodes] nd ng ns nb
    set u {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend u [list $id [dict get $d model] [q [expr {double([dict get $d w]) / $nf}]] [dict get $d l] [list $nd $ng $ns]]
    }
    return $u
}
proc dummy {it net} {
    lassign $it id model w l
    return [list dummy $model $w $l [list $net $net $net]]
}
# common-centroid order of k devices with n units each: ABC CBA ABC CBA ...
proc centroid {lists} {
    set n [llength [lindex $lists 0]]
    set k [llength $lists]
    set out {}
    for {set r 0} {$r < $n} {incr r} {
        set row {}
        for {set j 0} {$j < $k} {incr j} {lappend row [lindex $lists $j $r]}
        if {$r % 2} {set row [lreverse $row]}
        lappend out {*}$row
    }
    return $out
}

# device groups
set used {}
proc take {ids} {
    global used devs
    foreach id $ids {
        if {![dict exists $devs $id]} {error "no device $id in the netlists"}
        if {[lsearch $used $id] >= 0} {error "$id drawn twice"}
        lappend used $id
    }
}
proc body {id net} {
    global devs
    if {[lindex [dict get $devs $id nodes] 3] ne $net} {error "$id: body is not $net"}
}

# VGS units: MN3 and MN4 either side of MN1, so that the pair's centroid is MN1's
set vgs {xcmc/xmn3 xbias/xmn1 xcmc/xmn4}
take $vgs
foreach id $vgs {body $id vss}
set vgsu [centroid [lmap id $vgs {units $id}]]
set vgsu [concat [list [dummy [lindex $vgsu 0] vss]] $vgsu [list [dummy [lindex $vgsu end] vss]]]

# charging sources and the copy into R: mirror and cascode units side by side, common centroid
set mir {xbias/xmp1m xint1/xmp1 xint2/xmp1}
set cas {xbias/xmp1c xint1/xmp2 xint2/xmp2}
take [concat $mir $cas]
foreach id [concat $mir $cas] {body $id vdd}
set pairs {}
foreach m $mir c $cas {
    set um [units $m]
    set uc [units $c]
    if {[llength $um] != [llength $uc]} {error "$m and $c differ in fingers"}
    lappend pairs [lmap a $um b $uc {list $a $b}]
}
set n [llength [lindex $pairs 0]]
set seq [centroid $pairs]
set chgu {}
set i 0
foreach p $seq {
    if {$i < [llength $seq] / 2} {lappend chgu {*}$p} else {lappend chgu {*}[lreverse $p]}
    incr i
}
set chgu [concat [list [dummy [lindex $chgu 0] vdd]] $chgu [list [dummy [lindex $chgu end] vdd]]]

# the rest, by kind
set nmisc {}
set pmisc {}
set mcap {}
set res {}
set mim {}
foreach id [lsort [dict keys $devs]] {
    if {[lsearch $used $id] >= 0} continue
    set d [dict get $devs $id]
    switch [dict get $d kind] {
        mos {
            lassign [dict get $d nodes] nd ng ns nb
            if {[string match nfet* [dict get $d model]]} {
                body $id vss
                if {$nd eq "vss" && $ns eq "vss"} {lappend mcap {*}[units $id]} else {lappend nmisc {*}[units $id]}
            } else {
                body $id vdd
                lappend pmisc {*}[units $id]
            }
        }
        res {lappend res $id}
        mim {lappend mim $id}
    }
}

# rows, bottom to top; each row's terminals go up to its channel
set rowy 0.0
set rows {}
proc row {groups {dir up}} {
    global rowy boxes
    set boxes {}
    set x 0.0
    set ytop $rowy
    foreach grp $groups {
        lassign $grp items well body xmin
        if {$xmin ne {}} {set x [expr {max($x, $xmin)}]}
        set b [group $items $x $rowy $well $body $dir]
        lappend boxes $b
        set x [expr {[lindex $b 2] + 1.5}]
        set ytop [expr {max($ytop, [lindex $b 3])}]
    }
    return [list $x $ytop]
}

# track order in a channel: supplies between the bias, the integrators' and comparator's, and the logic's nets
proc trackclass {net} {
    if {[regexp {^(inj|xg|vr|vbp|vbpc|xbias/.*)$} $net]} {return 0}
    if {$net eq "vss"} {return 1}
    if {[regexp {^(vint.|xint./.*|xcmc/(n.|ra.|d.))$} $net]} {return 2}
    if {$net eq "vdd"} {return 3}
    return 4
}

# channels: one m3 track per net, stubs on m2, trunks on m2 at the right
set chans {}
proc trackorder {nets} {
    set order {}
    foreach net [lsort -unique $nets] {lappend order [list [trackclass $net] $net]}
    return [lmap o [lsort -index 0 -integer $order] {lindex $o 1}]
}
# nets whose spans do not overlap share a track; where spans overlap, the order holds. A net in whole reaches
# beyond its stubs to its riser: the supplies over the whole width, the rest by reach either side (whole width
# where reach is 0)
proc pack {order whole {reach 0}} {
    global stubs
    set spans {}
    set level {}
    foreach net $order {
        set xs [lmap s $stubs {if {[lindex $s 0] ne $net} continue; lindex $s 1}]
        if {$xs eq {}} continue
        set a [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
        if {[lsearch $whole $net] >= 0} {
            if {$reach == 0 || $net in {vss vdd}} {
                set a -1e9; set b 1e9
            } else {
                set a [expr {$a - $reach}]; set b [expr {$b + $reach}]
            }
        }
        set t 0
        foreach sp $spans {
            lassign $sp sa sb st
            if {$sa < $b && $sb > $a && $st >= $t} {set t [expr {$st + 1}]}
        }
        lappend spans [list $a $b $t]
        dict set level $net $t
    }
    return $level
}
proc channel {ybase {order {}} {whole {}} {reach 0}} {
    global stubs chans
    if {$order eq {}} {set order [trackorder [lmap s $stubs {lindex $s 0}]]}
    set tracks {}
    set level [pack $order $whole $reach]
    set top 0
    dict for {net t} $level {
        dict set tracks $net [q [expr {$ybase + 0.6 + 0.8 * $t}]]
        set top [expr {max($top, $t)}]
    }
    set y [expr {$ybase + 0.6 + 0.8 * ($top + 1)}]
    # stubs that run the same way are apart; stubs that meet from both sides do not pass each other
    set st [lsort -real -index 1 [lmap s $stubs {if {[lindex $s 2] == -1} continue; set s}]]
    set n [llength $st]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $st $i] na xa ya
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $st $j] nb xb yb
            if {$xb - $xa >= 0.435} break
            if {$na eq $nb} continue
            set ta [dict get $tracks $na]
            set tb [dict get $tracks $nb]
            if {($ya < $ta) == ($yb < $tb)} {error "stubs of $na and $nb too close at x = $xa"}
            if {$ya < $ta && $ta >= $tb || $yb < $tb && $tb >= $ta} {error "stubs of $na and $nb cross at x = $xa"}
        }
    }
    lappend chans [list $tracks $stubs]
    set stubs {}
    return [expr {$y + 0.2}]
}

set width 0
# row 1, left to right: bias, mos capacitors, then the comparator as one cluster (its logic's pmos and nmos, the
# detectors' pmos loads with the first inverters' pmos, the detectors with the first inverters' nmos, the clamps'
# references), the VGS group and the reset switches; so the comparator's high-impedance nodes never cross the
# channel. Row 2, above the channel: the bias pmos, and the charging group over the VGS group
proc sortout {items pats} {
    set out [lrepeat [llength $pats] {}]
    foreach it $items {
        set i 0
        foreach p $pats {
            if {[string match $p [lindex $it 0]]} break
            incr i
        }
        if {$i == [llength $pats]} {error "[lindex $it 0] fits no group"}
        lset out $i [concat [lindex $out $i] [list $it]]
    }
    return $out
}
lassign [sortout $nmisc {xbias/* xcmc/xmd1 xcmc/xmd2 xcmc/xmi1n xcmc/xmi2n xcmc/xmd* xint* xcmc/*}] nbias nd1 nd2 ni1 ni2 ndr nint nlogic
lassign [sortout $pmisc {xbias/* xcmc/xmlr* xcmc/xmi1p xcmc/xmi2p xcmc/xml* xcmc/xmr* xcmc/*}] pbias plr pi1 pi2 pl pref plogic
set ninp [concat $nd1 $nd2 $ni1 $ni2 $ndr]
set pload [concat $plr $pi1 $pi2 $pl]
set row1 [list [list $nbias p vss] [list $mcap p vss] [list $plogic n vdd] [list $nlogic p vss] \
    [list $pload n vdd] [list $ninp p vss] [list $pref n vdd] [list $vgsu p vss] [list $nint p vss]]
# the shared channel: nets that row 1 reaches low, those that row 2 reaches high, so that few terminals cross
set side {vss {1 0} vdd {0 1}}
proc count {n i} {
    global side
    if {![dict exists $side $n]} {dict set side $n {0 0}}
    set v [dict get $side $n]
    lset v $i [expr {[lindex $v $i] + 1}]
    dict set side $n $v
}
foreach g $row1 {foreach it [lindex $g 0] {foreach n [lindex $it 4] {count $n 0}}}
foreach it [concat $pbias $chgu] {foreach n [lindex $it 4] {count $n 1}}
# among the nets of row 1 alone, the comparator's high-impedance nodes take the lowest tracks
proc slow {net} {return [regexp {^xcmc/(d.|n.|t.b)$} $net]}
set ordera [lmap o [lsort -real -index 0 [lmap n [trackorder [dict keys $side]] {
    lassign [dict get $side $n] a b
    list [expr {double($b) / ($a + $b) - 0.001 * [slow $n]}] $n
}]] {lindex $o 1}]
set i 0
foreach net $ordera {dict set tidx $net [incr i]}
lassign [row $row1] x ytop
set vgsbox [lindex $boxes end-1]
set width [expr {max($width, $x)}]
# groups lower than the row rise to its top, so that their stubs to the channel stay short
# (the first group, the bias, stays: moved, its units stayed behind their wiring)
foreach b [lrange $boxes 1 end] {
    lassign $b a b1 c d
    set dy [q [expr {$ytop - $d}]]
    if {$dy < 0.005} continue
    bx [expr {$a - 0.7}] [expr {$b1 - 0.7}] [expr {$c + 0.7}] [expr {$d + 0.7}]
    select area
    move n ${dy}um
    select clear
    set stubs [lmap st $stubs {
        lassign $st n sx sy
        if {$sx > $a && $sx < $c && $sy > $b1 && $sy < $d} {set sy [q [expr {$sy + $dy}]]}
        list $n $sx $sy
    }]
}
set below [lmap s $stubs {list [lindex $s 1] [lindex $s 0]}]
set chana [expr {$ytop + 0.6}]
# row 2: pmos, above the same channel, its terminals facing down
set rowy [expr {$chana + 0.6 + 0.8 * [llength $ordera] + 0.2}]
set row2 $rowy
lassign [row [list [list $pbias n vdd] [list $chgu n vdd [expr {[lindex $vgsbox 0] + 12.0}]]] dn] x ytop
set width [expr {max($width, $x)}]
# nets that also reach the resistors or the MIM array keep their track for reach either side of their stubs,
# where their riser lands; the pmos row then moves down
set whole {vss vdd}
foreach id [concat $res $mim] {lappend whole {*}[dict get $devs $id nodes]}
set reach 12.0
set level [pack $ordera $whole $reach]
set ntr [expr {[tcl::mathfunc::max {*}[dict values $level]] + 1}]
set dy [q [expr {$row2 - ($chana + 0.6 + 0.8 * $ntr + 0.2)}]]
bx -10 [expr {$row2 - 0.2}] [expr {$width + 10}] [expr {$ytop + 10}]
select area
move s ${dy}um
select clear
set stubs [lmap st $stubs {lassign $st n sx sy; if {$sy > $chana} {set sy [q [expr {$sy - $dy}]]}; list $n $sx $sy}]
set ytop [expr {$ytop - $dy}]
set boxes [lmap b $boxes {lassign $b a b1 c d; list $a [expr {$b1 - $dy}] $c [expr {$d - $dy}]}]
set chgbox [lindex $boxes 1]
channel $chana $ordera $whole $reach
set rowy [expr {$ytop + 1.0}]

# impedance class of a net: 2 a supply, 1 a diode's node, 0 the rest
proc lowz {net} {
    global devs
    if {$net in {vss vdd}} {return 2}
    dict for {id d} $devs {
        if {[dict get $d kind] ne "mos"} continue
        lassign [dict get $d nodes] nd ng
        if {$nd eq $net && $ng eq $net} {return 1}
    }
    return 0
}

# row 3: resistors, straight, turned to lie along x and stacked with their ends staggered
set rsuffix {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
set k 0
set y $rowy
set x 0.0
foreach id $res {
    set d [dict get $devs $id]
    set model [dict get $d model]
    set w [dict get $d w]
    if {$w eq {}} {regexp {_(\d)p(\d+)$} $model -> a b; set w $a.$b}
    set g [gencell res_high_po_[dict get $rsuffix [format %.2f $w]] w $w l [dict get $d l] nx 1 m 1 guard 1]
    lassign [dict get $g bbox] bl bb br bt
    # centred over the rest of its nets, so that a comparator's clamp sits beside the comparator
    set xs {}
    foreach net [lrange [dict get $devs $id nodes] 0 1] {
        if {$net in {vss vdd}} continue
        foreach t [lindex $chans 0 1] {if {[lindex $t 0] eq $net} {lappend xs [lindex $t 1]}}
    }
    set x0 [expr {1.0 + 1.5 * $k}]
    if {[llength $xs]} {
        set xs [lsort -real $xs]
        set x0 [expr {max($x0, [lindex $xs [expr {[llength $xs] / 2}]] - ($bt - $bb) / 2)}]
    }
    set ox [q [expr {$x0 + $bt}]]
    set oy [q [expr {$y + 0.6 + $br}]]
    bx $ox $oy $ox $oy
    getcell [dict get $g cell] 90 child 0 0
    lassign [dict get $devs $id nodes] na nb nbody
    if {$nbody ne "vss"} {error "$id: body is not vss"}
    set ends [lsort -real -index 1 [merged [dict get $g metal1]]]
    if {[llength $ends] != 2} {error "$id: [llength $ends] ends on metal1"}
    # the end of higher impedance on the side where the rest of its net lies; vss or a diode's node takes the far end
    if {[lowz $na] > [lowz $nb]} {lassign [list $nb $na] na nb}
    set xs [lmap t [lindex $chans 0 1] {if {[lindex $t 0] ne $na} continue; lindex $t 1}]
    if {[llength $xs] && [tcl::mathfunc::max {*}$xs] > $ox} {lassign [list $nb $na] na nb}
    foreach e $ends net [list $na $nb] {
        lassign $e a b c d
        set cx [expr {$ox + ($b + $d) / 2}]
        stub $net $cx $oy
    }
    set ring [lindex [lsort -real -index 2 [dict get $g psubdiffcont]] end]
    lassign $ring a b c d
    set cy [expr {$oy + ($a + $c) / 2}]
    mcon $ox $cy
    stub vss $ox $cy
    set y [expr {$oy + $br + 0.8}]
    set x [expr {max($x, $ox + $bt + 0.6)}]
    incr k
}
set width [expr {max($width, $x)}]
set ytop [expr {$y + 0.6}]
set chan3 [expr {$ytop + 0.6}]
set n3 [llength [lsort -unique [concat [lmap s $stubs {lindex $s 0}] vss [lsort -unique [lmap id $mim {lindex [dict get $devs $id nodes] 0}]]]]]
set plate0 [q [expr {$chan3 + 0.6 + 0.8 * $n3 + 0.2 + 1.0}]]

# row 4: the integrators' MIM units, C1 and C2 in columns ABBA..., inside a ring of dummies
set cu {}
foreach id $mim {
    lassign [dict get $devs $id nodes] nt nbot
    if {$nbot ne "vss"} {error "$id: bottom plate is not vss"}
    dict lappend cu $nt $id
}
set cnets [lsort [dict keys $cu]]
if {[llength $cnets] != 2} {error "MIM units on [llength $cnets] nets"}
lassign $cnets na nb
set nunit [llength [dict get $cu $na]]
if {[llength [dict get $cu $nb]] != $nunit} {error "C1 and C2 differ in units"}
set cw [expr {double([dict get $devs [lindex [dict get $cu $na] 0] w])}]
set ch [expr {double([dict get $devs [lindex [dict get $cu $na] 0] l])}]
foreach id $mim {
    if {[dict get $devs $id w] != $cw || [dict get $devs $id l] != $ch} {error "$id differs from the unit"}
}
# columns of each net (even, for ABBA) and rows, nearest to a square
set best {}
for {set c 2} {$c <= $nunit} {incr c 2} {
    if {$nunit % $c} continue
    set r [expr {$nunit / $c}]
    set cost [expr {abs(2 * $c * ($cw + 0.84) - $r * ($ch + 0.84))}]
    if {$best eq {} || $cost < [lindex $best 2]} {set best [list $c $r $cost]}
}
if {$best eq {}} {error "$nunit MIM units do not fill an ABBA array"}
lassign $best ncol nrow
set ncol [expr {2 * $ncol}]
set px [expr {$cw + 0.84}]
set py [expr {$ch + 0.84}]
set mx0 [q [expr {max(3.0 + $cw / 2, ([lindex $chgbox 0] + [lindex $chgbox 2]) / 2 - ($ncol + 1) * $px / 2)}]]
set my0 [q [expr {$plate0 + 1.6 + $ch / 2}]]
proc colx {j} {global mx0 px; return [q [expr {$mx0 + ($j + 1) * $px}]]}
proc rowyc {i} {global my0 py; return [q [expr {$my0 + ($i + 1) * $py}]]}
proc colnet {j} {global na nb; if {($j % 4) == 0 || ($j % 4) == 3} {return $na} else {return $nb}}
# strip gap of column j: shared with its like neighbour
proc colgap {j} {
    global ncol
    if {$j == 0} {return 0}
    if {$j == $ncol - 1} {return $ncol}
    if {[colnet [expr {$j - 1}]] eq [colnet $j]} {return $j}
    return [expr {$j + 1}]
}
proc gapx {g} {global px cw; return [q [expr {[colx $g] - $px / 2}]]}
set cm 0.2
proc mimunit {x y} {
    global cw ch cm
    set hx [expr {$cw / 2}]
    set hy [expr {$ch / 2}]
    rect mimcap [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect mimcapcontact [expr {$x - $hx + $cm}] [expr {$y - $hy + $cm}] [expr {$x + $hx - $cm}] [expr {$y + $hy - $cm}]
    rect m4 [expr {$x - $hx + $cm - 0.005}] [expr {$y - $hy + $cm - 0.005}] [expr {$x + $hx - $cm + 0.005}] [expr {$y + $hy - $cm + 0.005}]
}
proc m4tab {x1 x2 y} {
    global pad
    if {$x2 > $x1} {set x1 [expr {$x1 + $pad}]} else {set x1 [expr {$x1 - $pad}]}
    rect m4 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]}
proc via3 {x y} {
    set x [q $x]; set y [q $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}
# bottom plate
set xl [expr {[colx -1] - $cw / 2 - 1.2}]
set xr [expr {[colx $ncol] + $cw / 2 + 1.2}]
set yb [expr {[rowyc -1] - $ch / 2 - 1.6}]
set yt [expr {[rowyc $nrow] + $ch / 2 + 1.6}]
rect m3 $xl $yb $xr $yt
# units and dummies
set pad [expr {$cw / 2 - $cm}]
for {set i -1} {$i <= $nrow} {incr i} {
    for {set j -1} {$j <= $ncol} {incr j} {
        set x [colx $j]
        set y [rowyc $i]
        mimunit $x $y
        if {$j == -1} {
            m4tab $x [expr {$x - $cw / 2 - 0.42}] $y
        } elseif {$j == $ncol} {
            m4tab $x [expr {$x + $cw / 2 + 0.42}] $y
        } elseif {$i == -1 || $i == $nrow} {
            set g [expr {($j % 2) ? $j : $j + 1}]
            m4tab $x [gapx $g] $y
            via3 [gapx $g] $y
        } else {
            m4tab $x [gapx [colgap $j]] $y
        }
    }
}
# dummy columns' straps to the plate; the left one goes down to vss
set sl [expr {[colx -1] - $cw / 2 - 0.42}]
set sr [expr {[colx $ncol] + $cw / 2 + 0.42}]
foreach s [list $sl $sr] {
    rect m4 [expr {$s - 0.2}] [expr {[rowyc -1] - 0.2}] [expr {$s + 0.2}] [expr {[rowyc $nrow] + 0.2}]
    for {set i -1} {$i <= $nrow} {incr i} {via3 $s [rowyc $i]}
}
# strips: C1's columns join above, C2's below
set ya [expr {[rowyc $nrow] + $ch / 2 + 0.8}]
set yc2 [expr {[rowyc -1] - $ch / 2 - 0.8}]
set ga {}
set gb {}
for {set j 0} {$j < $ncol} {incr j} {
    if {[colnet $j] eq $na} {lappend ga [colgap $j]} else {lappend gb [colgap $j]}
}
set ga [lsort -integer -unique $ga]
set gb [lsort -integer -unique $gb]
foreach g $ga {rect m4 [expr {[gapx $g] - 0.2}] [expr {[rowyc 0] - 0.15}] [expr {[gapx $g] + 0.2}] [expr {$ya + 0.2}]}
foreach g $gb {rect m4 [expr {[gapx $g] - 0.2}] [expr {$yc2 - 0.2}] [expr {[gapx $g] + 0.2}] [expr {[rowyc [expr {$nrow - 1}]] + 0.15}]}
set xa [expr {$sr + 1.0}]
rect m4 [expr {[gapx [lindex $ga 0]] - 0.2}] [expr {$ya - 0.2}] [expr {$xa + 0.2}] [expr {$ya + 0.2}]
rect m4 [expr {[gapx [lindex $gb 0]] - 0.2}] [expr {$yc2 - 0.2}] [expr {[gapx [lindex $gb end]] + 0.2}] [expr {$yc2 + 0.2}]
set xbx [gapx [lindex $gb 0]]
# exits down to the channel below: m4 stubs, via3 on the track
set mimstubs [list [list $na $xa $ya] [list $nb $xbx $yc2] [list vss $sl [rowyc -1]]]
set width [expr {max($width, $xr, $xa + 1.0)}]
set topy $yt

# channel 3 holds row 3's stubs and the array's exits
foreach s $mimstubs {lappend stubs [list [lindex $s 0] [lindex $s 1] -1]}
set top3 [channel $chan3 {} $whole]
if {$top3 + 1.0 > $yb} {error "channel 3 reaches the MIM plate"}

# risers: a net in two channels or more rises on m4 near the middle of its terminals
set labelat {}
set where {}
set ci 0
foreach c $chans {
    lassign $c tracks st
    foreach s $st {dict lappend where [lindex $s 0] [lindex $s 1]}
    foreach net [dict keys $tracks] {dict lappend span $net [dict get $tracks $net]}
}
set riser {}
set taken {}
set exits [lmap m $mimstubs {lindex $m 1}]
foreach net [lsort [dict keys $span]] {
    set ys [dict get $span $net]
    if {[llength $ys] < 2} continue
    set xs [lsort -real [dict get $where $net]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    # a comparator node's riser keeps 3 um from its neighbours
    set gap [expr {[slow $net] ? 3.0 : 0.8}]
    for {set k 0} {1} {incr k} {
        set x [q [expr {$want + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * 0.8}]]
        set ok 1
        foreach t $taken {
            lassign $t tx t1 t2 tg
            if {abs($tx - $x) < max($gap, $tg) && $t1 <= $y2 + 0.5 && $t2 >= $y1 - 0.5} {set ok 0}
        }
        foreach e $exits {if {abs($e - $x) < 0.8} {set ok 0}}
        foreach sx $xs {if {abs($sx - $x) < 0.5} {set ok 0}}
        if {$ok} break
    }
    dict set riser $net $x
    set xa [lmap s [lindex $chans 0 1] {if {[lindex $s 0] ne $net} continue; lindex $s 1}]
    if {[llength $xa] && $net ni {vss vdd} && ($x < [tcl::mathfunc::min {*}$xa] - $reach || $x > [tcl::mathfunc::max {*}$xa] + $reach)} {
        error "the riser of $net at $x lies beyond its track's reach"
    }
    lappend taken [list $x $y1 $y2 $gap]
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}
foreach c $chans {
    lassign $c tracks st
    foreach net [dict keys $tracks] {
        set y [dict get $tracks $net]
        set xs {}
        foreach s $st {
            lassign $s n x ys
            if {$n ne $net} continue
            lappend xs $x
            if {$ys == -1} {
                # an exit from the MIM array on m4
                foreach m $mimstubs {
                    if {[lindex $m 0] eq $n && [lindex $m 1] == $x} {set y0 [lindex $m 2]}
                }
                rect m4 [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] $y0
                via3 $x $y
            } else {
                rect m2 [expr {$x - 0.07}] [expr {min($ys, $y)}] [expr {$x + 0.07}] [expr {max($ys, $y)}]
                rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
            }
        }
        if {[dict exists $riser $net]} {
            set t [dict get $riser $net]
            lappend xs $t
            via3 $t $y
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect m3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
        if {![dict exists $labelat $net]} {dict set labelat $net [list $x1 $y]}
    }
}

# labels: every port, and the inner nets that benches probe
set probes {xcmc/d1 xcmc/lb xcmc/lock xcmc/t1b xcmc/t2b}
set idx 0
foreach net [concat $ports $probes] {
    if {![dict exists $labelat $net]} {error "no track for $net"}
    lassign [dict get $labelat $net] x y
    bx [expr {$x + 0.05}] [expr {$y - 0.15}] [expr {$x + 0.35}] [expr {$y + 0.15}]
    label [string map {/ _} $net] c metal3
    if {[lsearch $ports $net] >= 0} {
        port make [incr idx]
    }
}

select top cell
puts "rosc_core: [llength [dict keys $devs]] devices, [dict size $riser] risers, [llength $chans] channels"
save $top
writeall force
gds write $top.gds
quit -noprompt
