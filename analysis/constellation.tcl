# constellation.tcl: the behavioural constellations of the reference's Figure 4
# (nq::constellation in flow/lib/metrics.tcl): the four VGA gains swept 0 to 1
# in steps of 0.2, with the output subtractor and the quadrant switches (the
# project's architecture, reference Figure 3c; four constellations, one per
# quadrant) and with the output adder of Figure 3b (one constellation), ideal
# I/Q drawn as I = 1, Q = j. No simulation: arithmetic only.
#   tclsh analysis/constellation.tcl --out build/analysis/constellation [--workers N]
# Writes into --out: section.md, figures.tsv, points_subtractor.tsv,
# points_adder.tsv (quadrant gip gin gqp gqn re im).
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] .. flow lib metrics.tcl]
source [file join [file dirname [info script]] lib.tcl]

set o [nq::section_args $argv]
set out [dict get $o out]

# a point's key: its coordinates to 1e-9 (the sums of k/5 differ from each
# other's rounding by far less)
proc key {re im} { return [format %.9f,%.9f $re $im] }

# The figures of one form: dict points (all gain settings), distinct (distinct
# points), per_quadrant (quadrant -> {settings distinct}), max_abs, max_abs_at
# (a point of largest |out|), gap (largest gap between adjacent distinct phases
# over the full circle, deg), gap_from, gap_to (the phases that bound it),
# phases (number of distinct phases); the origin has no phase and is left out.
proc form_figures {pts} {
    set seen [dict create]
    set perq [dict create]
    set best -1.0
    foreach p $pts {
        lassign $p q gip gin gqp gqn re im
        set k [key $re $im]
        dict set seen $k [list $re $im]
        dict incr perq "$q settings"
        dict set perq "$q keys" $k 1
        set a [expr {hypot($re, $im)}]
        if {$a > $best + 1e-12} { set best $a; set at [list $re $im] }
    }
    set per {}
    foreach q [lsort -unique [lmap p $pts {lindex $p 0}]] {
        dict set per $q [list [dict get $perq "$q settings"] [dict size [dict get $perq "$q keys"]]]
    }
    # distinct phases in [0, 360)
    set ph [dict create]
    dict for {k z} $seen {
        lassign $z re im
        if {hypot($re, $im) < 1e-9} continue
        set d [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
        if {$d < 0} { set d [expr {$d + 360.0}] }
        if {$d >= 360.0} { set d 0.0 }
        dict set ph [format %.9f $d] $d
    }
    set phs [lsort -real [dict values $ph]]
    set n [llength $phs]
    if {$n < 2} { error "fewer than two distinct phases" }
    set gap -1.0
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $phs $i]
        set b [lindex $phs [expr {($i + 1) % $n}]]
        set g [expr {$i + 1 < $n ? $b - $a : $b + 360.0 - $a}]
        if {$g > $gap + 1e-9} { set gap $g; set from $a; set to $b }
    }
    return [dict create points [llength $pts] distinct [dict size $seen] per_quadrant $per max_abs $best \
                max_abs_at $at gap $gap gap_from $from gap_to $to phases $n]
}

# points file of one form
proc write_points {path pts} {
    set t "quadrant\tgip\tgin\tgqp\tgqn\tre\tim\n"
    foreach p $pts {
        lassign $p q gip gin gqp gqn re im
        append t [join [list $q [nq::f $gip 1] [nq::f $gin 1] [nq::f $gqp 1] [nq::f $gqn 1] \
                            [nq::f $re 6] [nq::f $im 6]] \t] \n
    }
    nq::spit $path $t
}

# A text picture of the two forms side by side on one scale (grid steps of 0.2
# from -2 to 2, I across, Q up): left the subtractor's four constellations, each
# point marked with its quadrant's number ('*' a point of two quadrants, on an
# axis; '0' the origin, of all four); right the adder's one constellation ('o').
proc picture {sub add} {
    foreach p $sub {
        set k [key [lindex $p 5] [lindex $p 6]]
        dict set S $k [lindex $p 0] 1
    }
    foreach p $add { dict set A [key [lindex $p 5] [lindex $p 6]] 1 }
    set lines {}
    for {set y 10} {$y >= -10} {incr y -1} {
        set row {}
        foreach form {S A} {
            set l ""
            for {set x -10} {$x <= 10} {incr x} {
                # a point like 0.6 - 0.4 = 0.19999999999999996 keys as 0.200000000, as y/5 does
                set k [key [expr {$x / 5.0}] [expr {$y / 5.0}]]
                if {$form eq "S" && [dict exists $S $k]} {
                    set qs [dict keys [dict get $S $k]]
                    set c [expr {[llength $qs] == 1 ? $qs : ([llength $qs] == 4 ? "0" : "*")}]
                } elseif {$form eq "A" && [dict exists $A $k]} {
                    set c [expr {$x == 0 && $y == 0 ? "0" : "o"}]
                } elseif {$y == 0} { set c - } elseif {$x == 0} { set c | } else { set c . }
                append l $c
            }
            lappend row $l
        }
        lappend lines [join $row "    "]
    }
    return [join $lines \n]
}

if {[catch {
    set sub [nq::constellation subtractor]
    set add [nq::constellation adder]
    set fs [form_figures $sub]
    set fa [form_figures $add]
} err]} { nq::die "constellation: $err" }

write_points [file join $out points_subtractor.tsv] $sub
write_points [file join $out points_adder.tsv] $add

# the largest |out| of each form against the reference's statement (the subtractor
# form doubles the output amplitude): 2*sqrt(2) and sqrt(2)
foreach {name f want} [list subtractor $fs [expr {2 * sqrt(2)}] adder $fa [expr {sqrt(2)}]] {
    if {abs([dict get $f max_abs] - $want) > 1e-9} {
        nq::die "constellation: largest |out| of the $name form [dict get $f max_abs], expected $want"
    }
}

set md "## Behavioural constellation (reference Figure 4)\n\n"
append md "The constellations of the reference's Figure 4, recomputed by arithmetic (analysis/constellation.tcl,\n"
append md "nq::constellation in flow/lib/metrics.tcl; no simulation): the four VGA gains gI+, gI-, gQ+, gQ- each\n"
append md "take the values 0, 0.2, ..., 1 (6 x 6 x 6 x 6 = 1296 settings per constellation); ideal I/Q drawn as\n"
append md "I = 1, Q = j, ideal VGAs and an ideal output stage.\n\n"
append md "- subtractor with quadrant switches (the project's architecture, Figure 3c / 4b):\n"
append md "  out = sI (gI+ + gI-) + j sQ (gQ+ + gQ-), one constellation per switch position (sI, sQ):\n"
append md "  quadrant 1 (+1, +1), 2 (-1, +1), 3 (-1, -1), 4 (+1, -1); the inverted inputs of the I- and Q- VGAs and\n"
append md "  the subtraction cancel, so the gains of a pair add.\n"
append md "- adder (Figure 3b / 4a): out = (gI+ - gI-) + j (gQ+ - gQ-), one constellation.\n\n"
append md "| form | constellations | settings per constellation | distinct points per constellation | distinct points | distinct phases | largest \\|out\\| | largest gap between adjacent phases (deg) |\n"
append md "|---|---|---|---|---|---|---|---|\n"
foreach {name f} [list subtractor $fs adder $fa] {
    set per [dict get $f per_quadrant]
    set nq [dict size $per]
    set settings [lsort -unique [lmap {q v} $per {lindex $v 0}]]
    set dpq [lsort -unique [lmap {q v} $per {lindex $v 1}]]
    append md "| $name | $nq | [join $settings /] | [join $dpq /] | [dict get $f distinct] | [dict get $f phases] |\
        [nq::f [dict get $f max_abs] 4] | [nq::f [dict get $f gap] 3] (between [nq::f [dict get $f gap_from] 3] and\
        [nq::f [dict get $f gap_to] 3]) |\n"
}
set ratio [expr {[dict get $fs max_abs] / [dict get $fa max_abs]}]
append md "\nThe subtractor form reaches [nq::f [dict get $fs max_abs] 4] (2 sqrt 2) against the adder's\
    [nq::f [dict get $fa max_abs] 4] (sqrt 2): [nq::f $ratio 3] times the amplitude, as the reference states\
    (\"the gain can be doubled\"). With the same six gain values per VGA its grid has twice the span at the\
    same spacing, so its largest phase gap, next to the axes, is [nq::f [dict get $fs gap] 3] deg against the\
    adder's [nq::f [dict get $fa gap] 3] deg (the reference's \"higher phase resolution ... for the same number of steps\").\
    Both gaps are wider than the 5.625 deg step of a 6-bit shifter; the project sets its states with\
    8-bit DAC codes (the specification's conditions: dac_bits 8), not with these 0.2 steps.\n\n"
append md "Both forms on one scale (grid steps of 0.2 from -2 to 2; I across, Q up). Left, the subtractor: each\
    point marked with the number of its quadrant ('*' on an axis, a point of two quadrants; '0' the origin).\
    Right, the adder ('o').\n\n"
append md "```\n[picture $sub $add]\n```\n\n"
append md "Points: points_subtractor.tsv and points_adder.tsv (quadrant, the four gains, re, im) in the section's folder.\n"
nq::spit [file join $out section.md] $md

nq::write_figures $out [list \
    [list points_subtractor [dict get $fs distinct] count "distinct points of the four subtractor constellations (4 x 1296 gain settings)"] \
    [list points_adder [dict get $fa distinct] count "distinct points of the adder constellation (1296 gain settings)"] \
    [list max_abs_subtractor [nq::f [dict get $fs max_abs] 6] linear "largest |out|, gains 0..1, I = 1, Q = j (2 sqrt 2)"] \
    [list max_abs_adder [nq::f [dict get $fa max_abs] 6] linear "largest |out|, gains 0..1, I = 1, Q = j (sqrt 2)"] \
    [list largest_phase_gap_subtractor_deg [nq::f [dict get $fs gap] 4] deg "largest gap between adjacent distinct phases over 360 deg"] \
    [list largest_phase_gap_adder_deg [nq::f [dict get $fa gap] 4] deg "largest gap between adjacent distinct phases over 360 deg"] \
]
puts "constellation: subtractor [dict get $fs distinct] distinct points, gap [nq::f [dict get $fs gap] 3] deg;\
    adder [dict get $fa distinct], gap [nq::f [dict get $fa gap] 3] deg"
