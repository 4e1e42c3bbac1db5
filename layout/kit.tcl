# kit device and via calls shared by the layout scripts; a script sources this after loading its top cell and
# calls them as kit::NAME
# units are um on the 5 nm grid; device cells come from the kit's generators, one cell for each size

snap internal
namespace eval kit {
    variable made {}
    variable out [pwd]
}

proc kit::q {x} {return [expr {round($x * 200.0) / 200.0}]}

proc kit::bx {x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}

proc kit::rect {layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    paint $layer
}

# a wire of width w through the points x1 y1 x2 y2 ..., each leg horizontal or vertical
proc kit::wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq {}} break
        if {$xa != $xb && $ya != $yb} {error "wire leg ($xa $ya) to ($xb $yb) is not straight"}
        rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

# contacts and vias centred on (x, y), rounded to the grid first, with the metal around them that the
# enclosure rules ask
proc kit::mcon {x y} {
    set x [q $x]
    set y [q $y]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc kit::via1 {x y} {
    set x [q $x]
    set y [q $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc kit::via2 {x y} {
    set x [q $x]
    set y [q $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
proc kit::via3 {x y} {
    set x [q $x]
    set y [q $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc kit::via4 {x y} {
    set x [q $x]
    set y [q $y]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}
# a stack from metal a up to metal b (1 to 5)
proc kit::up {a b x y} {
    for {set k $a} {$k < $b} {incr k} {via$k $x $y}
}

# a kit device of the given parameters; returns its cell and the rectangles of its cell, by layer, in um
proc kit::cell {model args} {
    variable made
    variable out
    set key "$model $args"
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model kittmp {*}$args
    select cell kittmp
    delete
    set cell {}
    foreach c [cellname list allcells] {if {[lsearch $before $c] < 0 && [string match sky130_fd_pr__* $c]} {set cell $c}}
    if {$cell eq {}} {error "the generator made no new cell for $model $args"}
    writeall force $cell
    set g [dict create cell $cell]
    set fh [open [file join $out $cell.mag]]
    # a .mag without magscale counts in 10 nm
    set u 0.01
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> sa sb]} {set u [expr {0.01 * $sa / $sb}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend g $layer [list [expr {$a * $u}] [expr {$b * $u}] [expr {$c * $u}] [expr {$d * $u}]]
        }
    }
    close $fh
    set all {}
    foreach layer {ndiff pdiff poly metal1 metal3 metal4 mimcap xpolycontact locali} {
        if {[dict exists $g $layer]} {lappend all {*}[dict get $g $layer]}
    }
    dict set g bbox [list [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]]
    dict set made $key $g
    return $g
}

# places a device cell with its origin (the generator's centre) at (x, y), as instance name, turned by orient
# (0, 90, 180, 270, v or h as Magic's getcell takes them); returns the placed rectangles by layer
proc kit::put {name g x y {orient 0}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    if {$orient eq "0"} {getcell [dict get $g cell] child 0 0} else {getcell [dict get $g cell] $orient child 0 0}
    identify $name
    set placed {}
    dict for {layer rs} $g {
        if {$layer in {cell bbox}} continue
        dict set placed $layer [lmap r $rs {turn $r $x $y $orient}]
    }
    dict set placed bbox [turn [dict get $g bbox] $x $y $orient]
    return $placed
}
proc kit::turn {r x y orient} {
    lassign $r a b c d
    switch -- $orient {
        0 {set p [list $a $b $c $d]}
        90 {set p [list $b [expr {-$c}] $d [expr {-$a}]]}
        180 {set p [list [expr {-$c}] [expr {-$d}] [expr {-$a}] [expr {-$b}]]}
        270 {set p [list [expr {-$d}] $a [expr {-$b}] $c]}
        v {set p [list $a [expr {-$d}] $c [expr {-$b}]]}
        h {set p [list [expr {-$c}] $b [expr {-$a}] $d]}
        default {error "orientation $orient"}
    }
    lassign $p a b c d
    return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
}

# touching rectangles merged into their bounding boxes
proc kit::merge {rects} {
    set groups {}
    foreach r $rects {
        set keep {}
        foreach g $groups {
            lassign $g a b c d
            lassign $r x1 y1 x2 y2
            if {$x1 <= $c && $x2 >= $a && $y1 <= $d && $y2 >= $b} {
                set r [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            } else {lappend keep $g}
        }
        set groups [concat $keep [list $r]]
    }
    return $groups
}

# metal1 shapes of a placed device, merged, left to right then bottom to top: a transistor's diffusion columns
# (drain and source alternate from the left) and its gate contact strips
proc kit::m1 {placed} {
    return [lsort -real -index 0 [lsort -real -index 1 [merge [dict get $placed metal1]]]]
}
proc kit::centre {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# a transistor of one finger with its gate contact on one side only (top or bottom), placed as kit::put places it;
# returns its drain column, gate strip and source column as a dict d g s of rectangles
proc kit::mos {name model w l x y gate} {
    set c [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    lassign [m1 [put $name [cell $model w $w l $l nf 1 m 1 guard 0 {*}$c] $x $y]] d g s
    return [dict create d $d g $g s $s]
}

# a MIM unit of w by l um centred on (x, y): its bottom plate is the metal3 under it, its top plate the metal4
# over the contact (the kit's generator draws no plate under 2 um); contact, if given, is the side of one square
# contact and its metal4 pad, in place of the contact 0.2 inside the capm
proc kit::mim {x y w l {contact 0}} {
    set hx [expr {$w / 2.0}]
    set hy [expr {$l / 2.0}]
    rect mimcap [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    if {$contact > 0} {
        set c [expr {$contact / 2.0}]
        rect mimcapcontact [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        rect m4 [expr {$x - $c - 0.005}] [expr {$y - $c - 0.005}] [expr {$x + $c + 0.005}] [expr {$y + $c + 0.005}]
        return
    }
    rect mimcapcontact [expr {$x - $hx + 0.2}] [expr {$y - $hy + 0.2}] [expr {$x + $hx - 0.2}] [expr {$y + $hy - 0.2}]
    rect m4 [expr {$x - $hx + 0.195}] [expr {$y - $hy + 0.195}] [expr {$x + $hx - 0.195}] [expr {$y + $hy - 0.195}]
}

# a guard ring of tap around the box x1 y1 x2 y2 (its inside edge), p for a p-tap on the substrate, n for an
# n-tap in an n-well that covers the box
proc kit::ring {kind x1 y1 x2 y2} {
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    box values [q $cx]um [q $cy]um [q $cx]um [q $cy]um
    if {$kind eq "n"} {
        set p [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}]
    } else {
        set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
    }
    # the kit's ring call sets the cell's FIXED_BBOX (its abutment box, which LEF takes as the size) to the ring's
    set keep [property FIXED_BBOX]
    sky130::guard_ring [q [expr {$x2 - $x1 + 0.17}]] [q [expr {$y2 - $y1 + 0.17}]] $p
    property FIXED_BBOX $keep
    if {$kind eq "n"} {rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]}
}

# a label on metal for net at (x, y); a port when index is given
proc kit::pin {net layer x y {index {}}} {
    box values [q [expr {$x - 0.07}]]um [q [expr {$y - 0.07}]]um [q [expr {$x + 0.07}]]um [q [expr {$y + 0.07}]]um
    label $net c $layer
    if {$index ne {}} {port make $index}
}

# writes the top cell and its GDS
proc kit::finish {top} {
    select top cell
    save $top
    writeall force
    gds write $top.gds
}

