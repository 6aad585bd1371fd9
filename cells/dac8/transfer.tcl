# transfer.tcl: the DC transfer of a DAC array at all 256 codes, built from exact operating
# points (sourced by cells/dac8/bench.tcl; the independent numpy version is
# crosscheck/cells/dac8.py).
#
# Why it is built and not swept: an ngspice DC sweep through the codes falls into gmin stepping at
# every code (the kit's npn13G2 with its self-heating, in the output cascodes), and one op per code
# costs some 2.5 s (the decoder's logic chain needs gmin stepping from scratch), 11 minutes a run;
# thirty Monte Carlo runs and six corner runs do not fit the CI run's hour. What the code changes
# in this circuit is which units the decoder steers to each side: each unit's current into a side
# is simulated (op at code 255: every unit on iout; op at code 0: every unit on iout_b), and the
# rest of the output current's dependence on the code goes through that side's total current only
# (the cascode's alpha and temperature, the emitter voltage the units' switches see). So
#     iout(c) = r_a(S_a(c)) * S_a(c),  S_a(c) = sum over the units whose iout is the cascode
#               emitter net of their switch current in the state code c puts them in
# with r_a, a smooth function of the side's current, taken from the exact operating points at the
# anchor codes (iout / S_a there) and interpolated monotonically in ln S_a (Fritsch-Carlson); the
# same for iout_b. The exact operating points at the check codes (not anchors) measure the error of
# this construction in every corner run (row dac_recon_check). Which state a code puts a unit in
# comes from the schematic's decoder (cell::logic), and the simulated switch currents at every exact
# operating point must agree with it (row dac_logic_check).
namespace eval xfer {}

# Monotone cubic Hermite interpolation, x strictly increasing: interior slopes by Fritsch-Carlson
# (0 where the secants change sign, else the weighted harmonic mean of the two secants); the end
# slopes are the end secants (one-sided; the usual PCHIP end rule, a three-point formula, moves
# the built points by up to 0.008 LSB on the schematic corners).
proc xfer::pchip {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} { error "pchip: need two or more points ($n)" }
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $xs $k] <= [lindex $xs $k-1]} { error "pchip: abscissae not increasing at $k ([lindex $xs $k-1], [lindex $xs $k])" }
    }
    set h {}; set d {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set hk [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        lappend h $hk
        lappend d [expr {([lindex $ys $k+1] - [lindex $ys $k]) / $hk}]
    }
    set m [list [lindex $d 0]]
    for {set k 1} {$k < $n - 1} {incr k} {
        set d0 [lindex $d $k-1]; set d1 [lindex $d $k]
        if {$d0 * $d1 <= 0} {
            lappend m 0.0
        } else {
            set w1 [expr {2.0 * [lindex $h $k] + [lindex $h $k-1]}]
            set w2 [expr {[lindex $h $k] + 2.0 * [lindex $h $k-1]}]
            lappend m [expr {($w1 + $w2) / ($w1 / $d0 + $w2 / $d1)}]
        }
    }
    lappend m [lindex $d end]
    # the interval holding x (the end intervals extrapolate: x never leaves the anchors' span by
    # more than rounding, the anchors include both ends of the code range)
    set k 0
    while {$k < $n - 2 && $x > [lindex $xs $k+1]} { incr k }
    set hk [lindex $h $k]
    set t [expr {($x - [lindex $xs $k]) / $hk}]
    set h00 [expr {2*$t*$t*$t - 3*$t*$t + 1}]
    set h10 [expr {$t*$t*$t - 2*$t*$t + $t}]
    set h01 [expr {-2*$t*$t*$t + 3*$t*$t}]
    set h11 [expr {$t*$t*$t - $t*$t}]
    return [expr {$h00 * [lindex $ys $k] + $h10 * $hk * [lindex $m $k]
                  + $h01 * [lindex $ys $k+1] + $h11 * $hk * [lindex $m $k+1]}]
}

# The side current of every code: units -> dict unit {side_net sw_net I_on I_off}; states -> dict
# code -> dict net -> 0|1 (the logic's value of every switch-gate net). The unit is on its side when
# its switch's gate net is 1 at that code.
proc xfer::side_sums {units states} {
    set out {}
    dict for {code val} $states {
        set s 0.0
        dict for {u rec} $units {
            lassign $rec net gate ion ioff
            set g [dict get $val $gate]
            set s [expr {$s + ($g ? $ion : $ioff)}]
        }
        dict set out $code $s
    }
    return $out
}

# The transfer at every code: rsums (dict code -> side sum) and rpts (dict anchor code -> exact
# output current) of the run that gives the ratio r = output / side sum at its anchors, applied to
# sums (dict code -> side sum) of the run being built (the same run, or a Monte Carlo run built with
# its corner's ratio). Returns dict code -> built output current.
proc xfer::apply {rsums rpts sums} {
    set pts {}
    dict for {code i} $rpts {
        if {![dict exists $rsums $code]} { error "anchor code $code has no side sum" }
        set s [dict get $rsums $code]
        if {$s <= 0 || $i <= 0} { error "anchor code $code: side current $s A, output $i A (not positive)" }
        lappend pts [list [expr {log($s)}] [expr {$i / $s}] $code]
    }
    set pts [lsort -real -index 0 $pts]
    set xs {}; set ys {}
    foreach p $pts {
        if {[llength $xs] && [lindex $p 0] - [lindex $xs end] < 1e-12} {
            error "anchor code [lindex $p 2] has the side current of another anchor: the anchors do not span the side's range"
        }
        lappend xs [lindex $p 0]; lappend ys [lindex $p 1]
    }
    set out {}
    dict for {code s} $sums {
        if {$s <= 0} { error "code $code: side current $s A is not positive" }
        dict set out $code [expr {$s * [xfer::pchip $xs $ys [expr {log($s)}]]}]
    }
    return $out
}
