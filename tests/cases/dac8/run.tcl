# run.tcl: cases of the DAC array's own code: the map and its plan (cells/dac8/map.txt, plan.tcl),
# the schematic written from them (netlist.tcl), the decoder logic the bench code evaluates
# (bench.tcl: cell::logic) and the transfer builder (transfer.tcl).
#   tclsh tests/cases/dac8/run.tcl [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed".
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set celldir [nq::celldir dac8]
source [file join [nq::root] flow lib netlist.tcl]
source [file join $celldir plan.tcl]
source [file join $celldir netlist.tcl]
namespace eval cell {}
source [file join $celldir bench.tcl]

proc check {name script} {
    if {![case::wanted $name]} return
    set failed [catch {uplevel #0 $script} res]
    case::report $name [expr {!$failed && $res eq ""}] [expr {$failed ? "error: $res" : $res}]
}
# a refusing case: the script must raise an error holding the pattern
proc refuse {name script pattern} {
    if {![case::wanted $name]} return
    set failed [catch {uplevel #0 $script} res]
    case::report $name [expr {$failed && [regexp -- $pattern $res]}] "wanted an error /$pattern/, got [expr {$failed ? "error: $res" : "no error: $res"}]"
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

set map [plan::read_map [file join $celldir map.txt]]

# ---- the map --------------------------------------------------------------------------------
# the committed schematic is what netlist.tcl writes from the committed map
check netlist_from_map {
    set want [dac8_netlist [file join $::celldir map.txt]]
    set have [nq::slurp [file join $::celldir dac8.spice]]
    expr {$want eq $have ? "" : "cells/dac8/dac8.spice differs from what cells/dac8/netlist.tcl writes from map.txt"}
}
# unit counts: 15 segments of 16, b3..b0 of 8 4 2 1, one keep-alive unit a side, 16 replica units
check group_counts {
    set n {}
    foreach row [dict get $::map rows] { foreach c $row { dict incr n $c } }
    set bad {}
    for {set k 1} {$k <= 15} {incr k} { if {[dict get $n [format %02d $k]] != 16} { lappend bad "segment $k: [dict get $n [format %02d $k]]" } }
    foreach {g w} {b0 1 b1 2 b2 4 b3 8 ka 1 kb 1 rr 16} { if {[dict get $n $g] != $w} { lappend bad "$g: [dict get $n $g], expected $w" } }
    join $bad "; "
}
# common centroid: every segment and b1..b3 has its centroid on the core's centre (the array less
# its outer ring and the replica row); b0 is one unit and sits within one and a half pitches of it
check common_centroid {
    set rows [dict get $::map rows]
    set nr [llength $rows]; set nc [llength [lindex $rows 0]]
    # core: rows 1 .. nr-2 (row 0 the ring's bottom, the top row the replica), columns 1 .. nc-2
    set cr [expr {(1 + $nr - 2) / 2.0}]; set cc [expr {(1 + $nc - 2) / 2.0}]
    set sum {}
    for {set j 1} {$j <= $nr - 2} {incr j} {
        for {set i 1} {$i <= $nc - 2} {incr i} {
            set g [lindex $rows $j $i]
            if {$g in {-- ka kb rr}} continue
            dict lappend sum $g [list $j $i]
        }
    }
    set bad {}
    dict for {g pos} $sum {
        set sj 0.0; set si 0.0
        foreach p $pos { set sj [expr {$sj + [lindex $p 0]}]; set si [expr {$si + [lindex $p 1]}] }
        set mj [expr {$sj / [llength $pos]}]; set mi [expr {$si / [llength $pos]}]
        set tol [expr {$g eq "b0" ? 1.5 : 1e-9}]
        if {abs($mj - $cr) > $tol || abs($mi - $cc) > $tol} { lappend bad "$g centroid ($mj, $mi), centre ($cr, $cc)" }
    }
    join $bad "; "
}
# the outer ring is all dummies but for the replica row at the top
check ring_dummies {
    set rows [dict get $::map rows]
    set bad {}
    set nr [llength $rows]; set nc [llength [lindex $rows 0]]
    foreach c [lindex $rows 0] { if {$c ne "--"} { lappend bad "bottom row holds $c" } }
    for {set j 0} {$j < $nr} {incr j} {
        foreach i [list 0 [expr {$nc - 1}]] { if {[lindex $rows $j $i] ne "--"} { lappend bad "row $j column $i holds [lindex $rows $j $i]" } }
    }
    join $bad "; "
}
refuse map_row_length {
    set f [file join [nq::build tests] dac8_map_bad.txt]; file mkdir [file dirname $f]
    nq::spit $f "map\n-- --\n-- -- --\nend\n"
    plan::read_map $f
} {rows of different length}
refuse map_unknown_code {
    set f [file join [nq::build tests] dac8_map_bad.txt]
    nq::spit $f "map\n-- 16\nend\n"
    plan::read_map $f
} {unknown code '16'}
refuse map_no_end {
    set f [file join [nq::build tests] dac8_map_bad.txt]
    nq::spit $f "map\n-- --\n"
    plan::read_map $f
} {no 'map' ... 'end' block}

# ---- the decoder logic ------------------------------------------------------------------------
# at every code: the segments on are exactly 1 .. code>>4, each LSB group follows its bit, the
# keep-alive units never move
check logic_every_code {
    set sch [cell::schematic]
    set grp {}
    set rows [dict get $::map rows]
    for {set j 0} {$j < [llength $rows]} {incr j} {
        for {set i 0} {$i < [llength [lindex $rows $j]]} {incr i} { dict set grp [format xu%02d_%02d $j $i] [lindex $rows $j $i] }
    }
    set bad {}
    for {set c 0} {$c < 256} {incr c} {
        set v [cell::logic $sch $c]
        dict for {u p} [dict get $sch units] {
            lassign $p io iob sw swb
            set g [dict get $grp $u]
            set want [switch -glob -- $g {
                ka { expr 1 } kb - -- { expr 0 } rr { expr 1 }
                b? { expr {($c >> [string index $g 1]) & 1} }
                default { expr {($c >> 4) >= [scan $g %d]} }
            }]
            if {[dict get $v $sw] != $want} { lappend bad "code $c unit $u ($g): sw [dict get $v $sw], expected $want" }
            set wantb [expr {$g in {-- ka rr} ? 0 : ($g eq "kb" ? 1 : !$want)}]
            if {[dict get $v $swb] != $wantb} { lappend bad "code $c unit $u ($g): sw_b [dict get $v $swb], expected $wantb" }
        }
        if {[llength $bad] > 3} break
    }
    join [lrange $bad 0 3] "; "
}
refuse logic_undriven_input {
    set sch [cell::schematic]
    dict set sch slots [linsert [dict get $sch slots] 0 {nothing vee vee tx tbx}]
    cell::logic $sch 5
} {inputs nothing drives}
refuse logic_net_driven_twice {
    set sch [cell::schematic]
    lassign [lindex [dict get $sch slots] 0] a b c t tb
    dict set sch slots [linsert [dict get $sch slots] end [list vdig vee vee $t x_tb]]
    cell::logic $sch 0
} {driven twice}

# ---- the transfer builder -----------------------------------------------------------------------
# pchip: exact on a straight line, through its points, monotone between them
check pchip_line {
    set xs {0 1 2 5}; set ys {1 3 5 11}
    set bad {}
    foreach x {0 0.5 1.7 3.3 5} { if {![near [xfer::pchip $xs $ys $x] [expr {1 + 2.0 * $x}] 1e-12]} { lappend bad "x $x: [xfer::pchip $xs $ys $x]" } }
    join $bad "; "
}
check pchip_monotone {
    # a step-like set of points: a cubic spline would overshoot, the monotone one may not
    set xs {0 1 2 3}; set ys {0 0 1 1}
    set bad {}
    for {set k 0} {$k <= 30} {incr k} {
        set x [expr {$k / 10.0}]
        set y [xfer::pchip $xs $ys $x]
        if {$y < -1e-12 || $y > 1 + 1e-12} { lappend bad "x $x: $y" }
    }
    join $bad "; "
}
refuse pchip_not_increasing { xfer::pchip {0 2 1} {0 1 2} 0.5 } {not increasing}
refuse pchip_one_point { xfer::pchip {0} {1} 0.5 } {two or more points}
# apply: the anchors' own codes come back exactly; a ratio that is a straight line in ln(sum)
# is reproduced between them
check apply_anchors_exact {
    set sums {}; set pts {}
    foreach c {0 1 2 4 8 16 32 64 128 255} { dict set sums $c [expr {($c + 1) * 5e-6}] }
    foreach c {0 1 2 4 8 16 32 64 128 255} { dict set pts $c [expr {[dict get $sums $c] * (0.998 + 1e-4 * log([dict get $sums $c]))}] }
    set all {}
    for {set c 0} {$c < 256} {incr c} { dict set all $c [expr {($c + 1) * 5e-6}] }
    set out [xfer::apply $sums $pts $all]
    set bad {}
    for {set c 0} {$c < 256} {incr c} {
        set s [dict get $all $c]
        set want [expr {$s * (0.998 + 1e-4 * log($s))}]
        if {abs([dict get $out $c] - $want) > 1e-15} { lappend bad "code $c: [dict get $out $c], want $want" }
    }
    join [lrange $bad 0 3] "; "
}
refuse apply_zero_anchor {
    xfer::apply {0 0.0 255 1e-3} {0 5e-6 255 1e-3} {0 5e-6 255 1e-3}
} {not positive}
refuse apply_same_sum {
    xfer::apply {0 1e-3 255 1e-3} {0 1e-3 255 1e-3} {0 1e-3}
} {do not span}
refuse apply_missing_sum {
    xfer::apply {0 5e-6} {0 5e-6 255 1e-3} {0 5e-6}
} {anchor code 255 has no side sum}
# side sums: a unit counts its 'on' current where its gate net is 1, its 'off' current elsewhere
check side_sums_states {
    set units {u1 {na g1 5e-6 1e-12} u2 {na g2 6e-6 2e-12}}
    set states {0 {g1 0 g2 0} 1 {g1 1 g2 0} 2 {g1 0 g2 1} 3 {g1 1 g2 1}}
    set s [xfer::side_sums $units $states]
    set want {0 3e-12 1 5.000002e-06 2 6.000001e-06 3 1.1e-05}
    set bad {}
    dict for {c w} $want { if {abs([dict get $s $c] - $w) > 1e-18} { lappend bad "code $c: [dict get $s $c], want $w" } }
    join $bad "; "
}

case::finish
