# startup: the long pull-downs in a p ring below, the mos capacitor and the inverters' nmos in a p ring above
# them, the pmos (inverters and injector, then the sense copy and its cascode) in an n ring beside; vbp, vbpc,
# inj and hold leave on metal3 at the east edge, which faces the bias
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/startup.tcl

# its own folder for the kit's device cells, so that cells drawn at once do not share them
file mkdir startup
cd startup
foreach f [glob -nocomplain *.mag] {file delete $f}
load startup -silent
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] devices.tcl]
# a gate strip carried east on metal1 to a via1 at xc + 0.62, clear of the source column
proc gvia {n} {
    set x [expr {[cx $n g] + 0.62}]
    kit::wire m1 0.23 [cx $n g] [cy $n g] $x [cy $n g]
    kit::via1 $x [cy $n g]
    return $x
}
# a column carried on metal1 to a ring side at y, with its contact there
proc tie {n t y} {
    kit::wire m1 0.23 [cx $n $t] [cy $n $t] [cx $n $t] $y
    kit::mcon [cx $n $t] $y
}

# p ring 1: the two 0.5/20 pull-downs, in series (pd1 at their east ends)
set x0 0.37
set x1 [expr {$x0 + 21.48}]
set y0 0.305
dev Mpd1 nfet_01v8 0.5 20 [expr {$x0 + 10.74}] [expr {$y0 + 0.99}] bot
dev Mpd0 nfet_01v8 0.5 20 [expr {$x0 + 10.74}] [expr {$y0 + 2.39}] top
set p1 [expr {$y0 + 3.375}]
kit::ring p $x0 $y0 $x1 $p1

# p ring 2 over it (the shared side is one tap): the 8/8 mos capacitor, then the inverters' nmos
set b2 [expr {$p1 + 0.17}]
set n1 [expr {$p1 + 1.0}]
set yl [expr {$n1 + 1.13}]
set top [expr {$n1 + 9.45}]
dev Mcs nfet_01v8 8 8 [expr {$x0 + 4.74}] [expr {$b2 + 4.735}] bot
dev Min1 nfet_01v8 0.5 0.15 [expr {$x0 + 9.95}] $yl top
dev Min2 nfet_01v8 0.5 0.15 [expr {$x0 + 11.25}] $yl top
dev Min3 nfet_01v8 0.5 0.15 [expr {$x0 + 12.55}] $yl top
set p2x [expr {$x0 + 13.6}]
kit::ring p $x0 $b2 $p2x $top

# n ring: the inverters' pmos and the injector in a row, the sense cascode and copy over them
set nx [expr {$p2x + 1.0}]
dev Mip1 pfet_01v8 1 0.15 [expr {$x0 + 15.35}] $yl top
dev Mip2 pfet_01v8 1 0.15 [expr {$x0 + 16.65}] $yl top
dev Mip3 pfet_01v8 1 0.15 [expr {$x0 + 17.95}] $yl top
dev Minj pfet_01v8 1 0.15 [expr {$x0 + 19.25}] $yl top
set ym [expr {$yl + 5.78}]
dev Msc pfet_01v8_lvt 3.75 0.5 [expr {$x0 + 16.365}] $ym bot
dev Msm pfet_01v8_lvt 3.75 3 [expr {$x0 + 19.045}] $ym bot
kit::ring n $nx $n1 $x1 $top

# supplies: vss on metal2 under p ring 1, vdd on metal2 over the top; sources and taps on metal1
set vss [expr {$y0 - 0.085}]
set vdd [expr {$top + 0.085}]
kit::wire m2 0.4 [expr {$x0 - 0.17}] $vss [expr {$x1 + 0.17}] $vss
kit::wire m2 0.4 [expr {$x0 - 0.17}] $vdd [expr {$x1 + 0.17}] $vdd
foreach x [list [expr {$x0 + 1.5}] [expr {$x0 + 7.5}] [expr {$x0 + 13.5}] [expr {$x0 + 19.5}]] {
    kit::mcon $x $vss
    kit::via1 $x $vss
}
foreach x [list [expr {$nx + 1.5}] [expr {$nx + 4.0}]] {
    kit::mcon $x $vdd
    kit::via1 $x $vdd
}
set nb [expr {$n1 - 0.085}]
kit::wire m1 0.3 [expr {$nx - 0.3}] $nb [expr {$x1 + 0.085}] $nb
foreach n {Mip1 Mip2 Mip3 Minj} {tie $n s $nb}
tie Msm s $vdd
kit::via1 [expr {$nx - 0.3}] $nb
kit::wire m2 0.3 [expr {$nx - 0.3}] $nb [expr {$nx - 0.3}] $vdd
foreach n {Min1 Min2 Min3} {tie $n s [expr {$b2 - 0.085}]}
# the capacitor's plates to p ring 2's top side, under the vdd rail
tie Mcs d [expr {$top + 0.085}]
tie Mcs s [expr {$top + 0.085}]
kit::wire m1 0.23 [cx Mpd1 d] [cy Mpd1 d] [expr {$x0 - 0.085}] [cy Mpd1 d]
kit::mcon [expr {$x0 - 0.085}] [cy Mpd1 d]

# pull-down gates to vdd at the east end, up to the n ring's bottom side
set xg [expr {$x0 + 20.4}]
kit::via1 $xg [cy Mpd1 g]
kit::via1 $xg [cy Mpd0 g]
kit::wire m2 0.26 $xg [cy Mpd1 g] $xg $nb
kit::via1 $xg $nb
# pd1: the two east columns
kit::wire m1 0.23 [cx Mpd1 s] [cy Mpd1 s] [cx Mpd0 s] [cy Mpd0 s]
# cs: the cascode's source column to the copy's drain column
kit::wire m1 0.3 [cx Msc s] [expr {[cy Msc s] + 0.5}] [cx Msm d] [expr {[cy Msm d] + 0.5}]

# tracks on metal3 between the inverter row and the sense pair, stubs on metal2
set ten [expr {$yl + 1.3}]
set ton [expr {$yl + 2.0}]
set tsn [expr {$yl + 2.7}]
proc stub {x y1 y2} {
    kit::wire m2 0.26 $x $y1 $x $y2
    kit::via2 $x $y2
}
# drains: a via1 low on the column, then up to the track
proc dstub {n track} {
    set y [expr {[bot $n d] + 0.2}]
    kit::via1 [cx $n d] $y
    stub [cx $n d] $y $track
}
dstub Min1 $ton
dstub Mip1 $ton
dstub Min2 $ten
dstub Mip2 $ten
set g2 [gvia Mip2]
stub [gvia Min2] [cy Min2 g] $ton
stub $g2 [cy Mip2 g] $ton
set gj [gvia Minj]
stub [gvia Min3] [cy Min3 g] $ten
stub [gvia Mip3] [cy Mip3 g] $ten
stub $gj [cy Minj g] $ten
stub [gvia Min1] [cy Min1 g] $tsn
kit::wire m3 0.34 [cx Min1 d] $ton $g2 $ton
kit::wire m3 0.34 [cx Min2 d] $ten $gj $ten
# sn: Mip1's gate, on up to the cascode's drain
set xs [gvia Mip1]
set ysc [expr {[bot Msc d] + 0.2}]
kit::via1 [cx Msc d] $ysc
kit::wire m2 0.26 $xs [cy Mip1 g] $xs $ysc
kit::via2 $xs $tsn
# sn: the capacitor's gate and the pull-down's west column
set xc [expr {$x0 + 2.0}]
kit::via1 $xc [cy Mcs g]
stub $xc [cy Mcs g] $tsn
kit::via1 [cx Mpd0 d] [cy Mpd0 d]
stub [cx Mpd0 d] [cy Mpd0 d] $tsn
kit::wire m3 0.34 [cx Mpd0 d] $tsn $xs $tsn

# pins at the east edge: hold and inj from the inverter row, vbpc under the sense pair, vbp from the copy's gate
set xe [expr {$x1 + 1.6}]
set yh [expr {$yl + 0.16}]
set yn [expr {[cy Min3 d] - 0.1}]
kit::via1 [cx Min3 d] $yn
kit::wire m2 0.26 [cx Min3 d] $yn [cx Min3 d] $yh
kit::via2 [cx Min3 d] $yh
kit::via1 [cx Mip3 d] $yh
kit::via2 [cx Mip3 d] $yh
kit::wire m3 0.34 [cx Min3 d] $yh $xe $yh
set yi [expr {[bot Minj d] + 0.18}]
kit::up 1 3 [cx Minj d] $yi
kit::wire m3 0.34 [cx Minj d] $yi $xe $yi
set yc [expr {$yl + 3.1}]
set xv [expr {[cx Msc g] + 0.1}]
kit::via1 $xv [cy Msc g]
kit::wire m2 0.26 $xv [cy Msc g] $xv $yc [expr {$x1 + 0.3}] $yc
kit::via2 [expr {$x1 + 0.3}] $yc
kit::wire m3 0.34 [expr {$x1 + 0.3}] $yc $xe $yc
set xb [expr {$x1 + 1.0}]
kit::wire m1 0.23 [cx Msm g] [cy Msm g] $xb [cy Msm g]
kit::up 1 3 $xb [cy Msm g]
kit::wire m3 0.34 $xb [cy Msm g] $xe [cy Msm g]

kit::pin vdd m2 [expr {$x1 - 2.0}] $vdd 1
kit::pin vss m2 [expr {$x1 - 2.0}] $vss 2
kit::pin vbp m3 [expr {$xe - 0.2}] [cy Msm g] 3
kit::pin vbpc m3 [expr {$xe - 0.2}] $yc 4
kit::pin inj m3 [expr {$xe - 0.2}] $yi 5
kit::pin hold m3 [expr {$xe - 0.2}] $yh 6
kit::finish startup
file rename -force startup.gds ../startup.gds
quit -noprompt
