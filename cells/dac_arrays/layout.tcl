# dac_arrays layout: the four 8-bit DAC arrays (cells/dac8) of the branches I+, I-, Q+, Q- side by
# side in one strip, as the floor plan wants them (analysis/REPORT.md), and the wiring they share.
# Sourced by flow/gds.tcl after cells/dac8/layout.tcl (its box and its ports, dac8lay::ports); um.
#
#   y 95.35 .. iout / iout_b leads of each array (Metal3, the pins)
#   y 89.71    vcb: each array's cascode base line (Metal4) joined by one Metal5 bar over all four
#   y 0 .. 86  the arrays, their guard rings joined by Metal1 bars at the bottom side
#   y -2.0     the arrays' own pin ends (bits and vdig on Metal4, iref on Metal2)
#   y -3.0     iref bus (Metal3), y -3.8 vdig bus (Metal3); the bit lines run on to y -4.6 (pins)
#
# The arrays sit 1.0 um apart (box to box): an array's output cascodes stick out over the right of
# its guard ring, above the next array's ring, so the rings cannot abut. The four reference
# replicas sit in parallel on one iref (cells/dac_arrays/dac_arrays.spice): the bus is one Metal3
# line, 0.5 wide for the 320 uA.
set A dac8
lassign [tiler::size $A] Wa Ha
set gap 1.00
set names {ip in qp qn}
set P $dac8lay::ports
lay::cell dac_arrays

set ents {}
set x0 {}
foreach k {0 1 2 3} n $names {
    set x [expr {$k * ($Wa + $gap)}]
    # the box's bottom at the array's own y of it: the arrays' frames share y = 0
    lassign [tiler::origin_for $A r0 $x [dict get $P bus_y]] ox oy
    lappend ents [list A$n $A [tiler::fmt $ox] [tiler::fmt $oy] r0]
    lappend x0 $ox
}
tiler::place $ents

set lx [dict get $P line_x]
set ybot [dict get $P bus_y]
set yi -3.00         ;# iref bus
set yv -3.80         ;# vdig bus
set yp -4.60         ;# pin ends of the bit lines
set first [lindex $x0 0]; set last [lindex $x0 end]

# iref: each array's Metal2 pin line down to the bus, one Via2 pair there
set xi [dict get $P iref_x]
foreach o $x0 {
    set x [expr {$o + $xi}]
    lay::rect Metal2 [expr {$x - 0.15}] [expr {$yi - 0.25}] [expr {$x + 0.15}] [expr {$ybot + 0.20}]
    lay::cut Via2 $x $yi
}
lay::rect Metal3 [expr {$first + $xi - 0.25}] [expr {$yi - 0.25}] [expr {$last + $xi + 0.25}] [expr {$yi + 0.25}]
lay::pin iref Metal3 [expr {$first + $xi}] $yi

# vdig: each array's Metal4 line down to its bus (Via3)
set xv [dict get $lx vdig]
foreach o $x0 {
    set x [expr {$o + $xv}]
    lay::rect Metal4 [expr {$x - 0.10}] [expr {$yv - 0.25}] [expr {$x + 0.10}] [expr {[dict get $P pin_y] + 0.20}]
    lay::rect Metal4 [expr {$x - 0.145}] [expr {$yv - 0.145}] [expr {$x + 0.145}] [expr {$yv + 0.145}]
    lay::cut Via3 $x $yv
}
lay::rect Metal3 [expr {$first + $xv - 0.25}] [expr {$yv - 0.25}] [expr {$last + $xv + 0.25}] [expr {$yv + 0.25}]
lay::pin vdig Metal3 [expr {$first + $xv}] $yv

# bits: each array's Metal4 lines on down to the block's pins (they cross both buses on Metal4)
foreach o $x0 n $names {
    for {set b 0} {$b < 8} {incr b} {
        set x [expr {$o + [dict get $lx b$b]}]
        lay::rect Metal4 [expr {$x - 0.10}] $yp [expr {$x + 0.10}] [expr {[dict get $P pin_y] + 0.20}]
        lay::pin b${b}_$n Metal4 $x [expr {$yp + 0.10}]
    }
}

# vcb: a Metal5 bar over the four base lines, Via4 at each line's two ends
lassign [dict get $P vcb] xa xb yc
foreach o $x0 {
    foreach x [list [expr {$o + $xa}] [expr {$o + $xb}]] { lay::cut Via4 $x $yc }
}
lay::rect Metal5 [expr {$first + $xa - 0.20}] [expr {$yc - 0.20}] [expr {$last + $xb + 0.20}] [expr {$yc + 0.20}]
lay::pin vcb Metal5 [expr {$first + $xa}] $yc

# vee: the guard rings' bottom sides joined across the gaps (Metal1 on both rings' contacts)
lassign [dict get $P ring] rx1 ry1 rx2 ry2
foreach o [lrange $x0 0 end-1] p [lrange $x0 1 end] {
    lay::rect Metal1 [expr {$o + $rx2 - 0.40}] [expr {$ry1 + 0.05}] [expr {$p + $rx1 + 0.40}] [expr {$ry1 + 0.45}]
}
lay::pin vee Metal1 [expr {$first + $rx1 + 0.25}] [expr {($ry1 + $ry2) / 2.0}]

# the outputs: each array's collector leads, named per branch
foreach o $x0 n $names {
    lassign [dict get $P iout] x y
    lay::pin iout_$n Metal3 [expr {$o + $x}] $y
    lassign [dict get $P iout_b] x y
    lay::pin iout_b_$n Metal3 [expr {$o + $x}] $y
}
