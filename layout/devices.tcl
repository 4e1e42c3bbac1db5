# named devices for the leaf scripts that draw one kit::mos at a time (startup, outbuf): each device's drain
# column, gate strip and source column by name, and their centres and ends; sourced after kit.tcl
proc dev {name args} {set ::T($name) [kit::mos $name {*}$args]}
proc cx {n t} {lindex [kit::centre [dict get $::T($n) $t]] 0}
proc cy {n t} {lindex [kit::centre [dict get $::T($n) $t]] 1}
proc top {n t} {lindex [dict get $::T($n) $t] 3}
proc bot {n t} {lindex [dict get $::T($n) $t] 1}
