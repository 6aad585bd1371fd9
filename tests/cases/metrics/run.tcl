# run.tcl: cases of the metrics library (flow/lib/metrics.tcl) on synthetic
# state sets with known answers, called directly.
#   tclsh tests/cases/metrics/run.tcl [case ...]
# Prints PASS|FAIL <case> per case and "N passed, N failed"; exits 1 on any
# unexpected outcome. A case that expects an error names the message it wants,
# so that an error of another kind (a crash) is no catch.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] flow lib judge.tcl]
source [file join [nq::root] flow lib metrics.tcl]

set PI [expr {acos(-1.0)}]
proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }
proc cx {mag deg} {
    set r [expr {$deg * acos(-1.0) / 180.0}]
    return [list [expr {$mag * cos($r)}] [expr {$mag * sin($r)}]]
}
proc phase {z} { lassign $z re im; return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}] }
proc db {z} { lassign $z re im; return [expr {20.0 * log10(hypot($re, $im))}] }

# one case: body returns {ok why}; an error in the body is a FAIL naming it
proc check {name body} {
    if {![case::wanted $name]} return
    if {[catch {uplevel 1 $body} res]} {
        case::report $name 0 "error: $res"
        return
    }
    lassign $res ok why
    case::report $name $ok $why
}
# a case that must raise an error whose message matches pattern
proc expect_error {name pattern body} {
    if {![case::wanted $name]} return
    if {[catch {uplevel 1 $body} res]} {
        case::report $name [string match -nocase $pattern $res] "error '$res' does not match '$pattern'"
    } else {
        case::report $name 0 "no error, returned '[string range $res 0 200]' (wanted error '$pattern')"
    }
}

# ideal states: i*step + offset, wrapped into (-180, 180]
proc ideal {n step off} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l [nq::wrap180 [expr {$i * $step + $off}]] }
    return $l
}
# phases from a list of steps, starting at p
proc from_steps {p steps} {
    set l [list $p]
    foreach s [lrange $steps 0 end-1] { set p [expr {$p + $s}]; lappend l $p }
    return $l
}

# ---------------------------------------------------------------- angles
check wrap180_edges {
    set got [list [nq::wrap180 180] [nq::wrap180 -180] [nq::wrap180 540] [nq::wrap180 -190] [nq::wrap180 0] [nq::wrap180 359]]
    set want {180.0 180.0 180.0 170.0 0.0 -1.0}
    set ok 1
    foreach g $got w $want { if {![near $g $w 1e-12]} { set ok 0 } }
    list $ok "got $got want $want"
}
check circ_mean_plain_mean_wrong {
    # plain mean of {170 -170 175 -175} is 0; the circular mean is 180
    set m [nq::circ_mean_deg {170 -170 175 -175}]
    list [near $m 180.0 1e-9] "circular mean $m, want 180"
}
check circ_mean_across_zero {
    set m [nq::circ_mean_deg {350 10 20}]
    # mean of -10, 10, 20 as unit vectors
    set want [expr {atan2(sin(-10*$PI/180)+sin(10*$PI/180)+sin(20*$PI/180), cos(10*$PI/180)*2+cos(20*$PI/180))*180/$PI}]
    list [near $m $want 1e-9] "mean $m want $want"
}
expect_error circ_mean_empty "*empty*" { nq::circ_mean_deg {} }
expect_error circ_mean_no_mean "*resultant length*" { nq::circ_mean_deg {0 180 90 270} }
expect_error circ_mean_nan "*not a finite number*" { nq::circ_mean_deg {0 NaN 10} }

# ---------------------------------------------------------------- RMS phase
check rms_phase_pure_offset {
    set d [nq::rms_phase_error [ideal 64 5.625 37.0] 5.625]
    list [expr {[dict get $d rms] < 1e-9 && [near [dict get $d p0] 37.0 1e-9]}] \
        "rms [dict get $d rms] p0 [dict get $d p0] (want 0, 37)"
}
check rms_phase_one_state_1deg {
    set p [ideal 64 5.625 0.0]
    lset p 10 [expr {[lindex $p 10] + 1.0}]
    set d [nq::rms_phase_error $p 5.625]
    # p0 = atan2(sin 1, 63 + cos 1); e_10 = 1 - p0, the others -p0
    set p0 [expr {atan2(sin($PI/180), 63 + cos($PI/180)) * 180 / $PI}]
    set want [expr {sqrt(((1 - $p0)**2 + 63 * $p0**2) / 64.0)}]
    list [expr {[near [dict get $d rms] $want 1e-9] && [dict get $d worst_state] == 10
                && [near [dict get $d worst] [expr {1 - $p0}] 1e-9] && [near [dict get $d p0] $p0 1e-9]}] \
        "rms [dict get $d rms] want $want; worst [dict get $d worst] at [dict get $d worst_state] want [expr {1-$p0}] at 10"
}
check rms_phase_straddle_180 {
    # offset 180, errors +2/-2 alternating: the states straddle +-180; RMS 2, p0 180
    set p {}
    for {set i 0} {$i < 64} {incr i} { lappend p [nq::wrap180 [expr {180 + $i * 5.625 + ($i % 2 ? -2.0 : 2.0)}]] }
    set d [nq::rms_phase_error $p 5.625]
    list [expr {[near [dict get $d rms] 2.0 1e-9] && [near [dict get $d p0] 180.0 1e-9]}] \
        "rms [dict get $d rms] p0 [dict get $d p0] (want 2, 180)"
}
check rms_phase_straddle_180_small {
    # offset 179, every state +-0.5 around it: phases on both sides of the cut
    set p {}
    for {set i 0} {$i < 64} {incr i} { lappend p [nq::wrap180 [expr {179.8 + ($i % 2 ? -0.5 : 0.5)}]] }
    set d [nq::rms_phase_error $p 0.0]
    list [expr {[near [dict get $d rms] 0.5 1e-9] && [near [dict get $d p0] 179.8 1e-9]}] \
        "rms [dict get $d rms] p0 [dict get $d p0] (want 0.5, 179.8)"
}
# worst state on unequal errors in both orders (largest |e|, not largest e)
foreach {nm sa ea sb eb want} {rms_phase_worst_neg_later 5 1.5 40 -2.5 40 rms_phase_worst_pos_later 5 -2.5 40 1.5 5
                               rms_phase_worst_pos_first 5 2.5 40 -1.5 5 rms_phase_worst_neg_first 5 -1.5 40 2.5 40} {
    check $nm {
        set p [ideal 64 5.625 0.0]
        lset p $sa [expr {[lindex $p $sa] + $ea}]
        lset p $sb [expr {[lindex $p $sb] + $eb}]
        set d [nq::rms_phase_error $p 5.625]
        list [expr {[dict get $d worst_state] == $want}] "worst state [dict get $d worst_state] want $want"
    }
}
expect_error rms_phase_nan "*not a finite number*" {
    set p [ideal 64 5.625 0.0]; lset p 7 nan; nq::rms_phase_error $p 5.625
}
expect_error rms_phase_text "*not a finite number*" {
    set p [ideal 64 5.625 0.0]; lset p 7 abc; nq::rms_phase_error $p 5.625
}
expect_error rms_phase_empty "*empty*" { nq::rms_phase_error {} 5.625 }

# ---------------------------------------------------------------- RMS gain
check rms_gain_known_spread {
    set g {}
    for {set i 0} {$i < 64} {incr i} { lappend g [expr {$i % 2 ? -5.0 : -3.0}] }
    set d [nq::rms_gain_error $g]
    list [expr {[near [dict get $d rms] 1.0 1e-12] && [near [dict get $d mean] -4.0 1e-12]}] \
        "rms [dict get $d rms] mean [dict get $d mean] (want 1, -4)"
}
check rms_gain_flat {
    set g [lrepeat 64 -7.25]
    set d [nq::rms_gain_error $g]
    list [expr {[dict get $d rms] < 1e-12}] "rms [dict get $d rms]"
}
check rms_gain_one_state {
    # one state 1 dB up: mean 1/64, rms sqrt((1-m)^2 + 63 m^2)/8
    set g [lrepeat 64 0.0]; lset g 20 1.0
    set d [nq::rms_gain_error $g]
    set m [expr {1 / 64.0}]
    set want [expr {sqrt(((1 - $m)**2 + 63 * $m**2) / 64)}]
    list [near [dict get $d rms] $want 1e-12] "rms [dict get $d rms] want $want"
}
foreach {nm sa ea sb eb want} {rms_gain_worst_neg_later 5 2.0 40 -3.0 40 rms_gain_worst_pos_later 5 -2.0 40 3.0 40
                               rms_gain_worst_pos_first 5 3.0 40 -2.0 5 rms_gain_worst_neg_first 5 -3.0 40 2.0 5} {
    check $nm {
        set g [lrepeat 64 0.0]
        lset g $sa $ea; lset g $sb $eb
        set d [nq::rms_gain_error $g]
        set m [expr {($ea + $eb) / 64.0}]
        set w [expr {$want == $sa ? abs($ea - $m) : abs($eb - $m)}]
        list [expr {[dict get $d worst_state] == $want && [near [dict get $d worst] $w 1e-12]}] \
            "worst [dict get $d worst] at [dict get $d worst_state], want $w at $want"
    }
}
expect_error rms_gain_nan "*not a finite number*" { set g [lrepeat 64 0.0]; lset g 3 NaN; nq::rms_gain_error $g }
expect_error rms_gain_empty "*empty*" { nq::rms_gain_error {} }

# ---------------------------------------------------------------- states
proc verdict_case {name phases want_verdict {why_pattern *}} {
    check $name [list apply {{phases want pat} {
        set d [nq::judge_states $phases 5.625 64]
        list [expr {[dict get $d verdict] eq $want && [string match $pat [dict get $d why]]}] \
            "verdict [dict get $d verdict] ([dict get $d why]), want $want matching '$pat'"
    }} $phases $want_verdict $why_pattern]
}
verdict_case states_ideal [ideal 64 5.625 12.0] pass
verdict_case states_ideal_across_180 [ideal 64 5.625 -177.0] pass
verdict_case states_63 [ideal 63 [expr {360 / 63.0}] 0.0] FAIL "*count 63 != 64*"
verdict_case states_65 [ideal 65 [expr {360 / 65.0}] 0.0] FAIL "*count 65 != 64*"
# a repeated state: one step 0
set p [ideal 64 5.625 0.0]; lset p 21 [lindex $p 20]
verdict_case states_repeated $p FAIL "*from state 20 to 21 is not above 0*"
# out of order: two states swapped (a negative step)
set p [ideal 64 5.625 0.0]; set t [lindex $p 30]; lset p 30 [lindex $p 31]; lset p 31 $t
verdict_case states_out_of_order $p FAIL "*not above 0*"
# one step just inside and just past each limit, the others sharing the rest of 360
foreach {nm s want pat} {states_step_11.2499 11.2499 pass * states_step_11.25 11.25 FAIL "*from state 0 to 1 is not below 11.25*"
                          states_step_1e-4 1e-4 pass * states_step_0 0.0 FAIL "*from state 0 to 1 is not above 0*"} {
    set rest [expr {(360.0 - $s) / 63}]
    verdict_case $nm [from_steps 0.0 [concat [list $s] [lrepeat 63 $rest]]] $want $pat
}
# the same limits on the closing step (state 63 back to state 0)
foreach {nm s want pat} {states_close_11.2499 11.2499 pass * states_close_11.25 11.25 FAIL "*from state 63 to 0 is not below 11.25*"} {
    set rest [expr {(360.0 - $s) / 63}]
    verdict_case $nm [from_steps 0.0 [concat [lrepeat 63 $rest] [list $s]]] $want $pat
}
# min and max step, unequal inputs in both orders
foreach {nm small big} {states_minmax_small_first 3 50 states_minmax_big_first 50 3} {
    check $nm {
        set steps [lrepeat 64 5.625]
        lset steps $small 2.0
        lset steps $big 9.0
        # the rest of the circle spread over two other steps
        lset steps 10 [expr {5.625 + 1.8}]
        lset steps 11 [expr {5.625 + 1.825}]
        set d [nq::judge_states [from_steps 1.0 $steps] 5.625 64]
        list [expr {[dict get $d min_step_state] == $small && [dict get $d max_step_state] == $big
                    && [near [dict get $d min_step] 2.0 1e-9] && [near [dict get $d max_step] 9.0 1e-9]
                    && [dict get $d verdict] eq "pass" && [dict get $d count] == 64}] \
            "min [dict get $d min_step] at [dict get $d min_step_state], max [dict get $d max_step] at [dict get $d max_step_state] (want 2 at $small, 9 at $big, pass)"
    }
}
expect_error states_nan "*not a finite number*" { set p [ideal 64 5.625 0.0]; lset p 9 NaN; nq::judge_states $p 5.625 64 }
expect_error states_empty "*empty*" { nq::judge_states {} 5.625 64 }

# ---------------------------------------------------------------- core gain signs
# tables: code 0 = 0, code 1 = +1 (straight) / -1 (crossed)
foreach b {ip in qp qn} { dict set T $b straight {{0 0} {1 0}}; dict set T $b crossed {{0 0} {-1 0}} }
set IQ {i {1 0} q {0 -1}}
foreach {nm si sq codes want} {
    core_i_straight straight straight {ip 1 in 0 qp 0 qn 0} {1 0}
    core_in_straight straight straight {ip 0 in 1 qp 0 qn 0} {1 0}
    core_i_crossed crossed straight {ip 1 in 0 qp 0 qn 0} {-1 0}
    core_i_pair_adds straight straight {ip 1 in 1 qp 0 qn 0} {2 0}
    core_q_lags straight straight {ip 0 in 0 qp 1 qn 0} {0 -1}
    core_qn_lags straight straight {ip 0 in 0 qp 0 qn 1} {0 -1}
    core_q_crossed straight crossed {ip 0 in 0 qp 1 qn 1} {0 2}
    core_quadrant_4 straight straight {ip 1 in 0 qp 1 qn 0} {1 -1}
    core_quadrant_2 crossed crossed {ip 1 in 0 qp 1 qn 0} {-1 1}
} {
    check $nm {
        set z [nq::core_gain $T $IQ [dict create sel_i $si sel_q $sq codes $codes]]
        list [expr {[near [lindex $z 0] [lindex $want 0] 1e-12] && [near [lindex $z 1] [lindex $want 1] 1e-12]}] \
            "out $z want $want"
    }
}
check core_iq_rotation {
    # a generator output multiplies: i = 2 at 30 deg, table 1 at 40 deg -> 2 at 70 deg
    set T2 $T
    dict set T2 ip straight [list {0 0} [cx 1 40]]
    set z [nq::core_gain $T2 [list i [cx 2 30] q {0 -1}] {sel_i straight sel_q straight codes {ip 1 in 0 qp 0 qn 0}}]
    list [expr {[near [phase $z] 70 1e-9] && [near [db $z] [expr {20*log10(2)}] 1e-9]}] "out $z"
}
expect_error core_code_range "*outside 0..1*" { nq::core_gain $T $IQ {sel_i straight sel_q straight codes {ip 2 in 0 qp 0 qn 0}} }
expect_error core_bad_select "*not straight or crossed*" { nq::core_gain $T $IQ {sel_i up sel_q straight codes {ip 0 in 0 qp 0 qn 0}} }
expect_error core_nan_table "*not a finite number*" {
    set T3 $T; dict set T3 qn straight {{0 0} {NaN 0}}
    nq::core_gain $T3 $IQ {sel_i straight sel_q straight codes {ip 0 in 0 qp 0 qn 1}}
}

# ---------------------------------------------------------------- code search
# linear tables: |T| = code/(N-1) at phase ph, crossed at ph + 180
proc lin_tables {n ph} {
    set st {}; set cr {}
    for {set c 0} {$c < $n} {incr c} {
        set m [expr {$c / double($n - 1)}]
        lappend st [cx $m $ph]
        lappend cr [cx $m [expr {$ph + 180}]]
    }
    foreach b {ip in qp qn} { dict set T $b straight $st; dict set T $b crossed $cr }
    return $T
}
proc search_figures {T iq r} {
    set ph {}; set g {}
    foreach s [dict get $r states] {
        set z [nq::core_gain $T $iq $s]
        lappend ph [phase $z]; lappend g [db $z]
    }
    return [list [dict get [nq::rms_phase_error $ph 5.625] rms] [dict get [nq::rms_gain_error $g] rms] \
                [dict get [nq::judge_states $ph 5.625 64] verdict] $ph $g]
}
foreach {nm n ph rmsp rmsg} {search_linear_256 256 150.0 0.1 0.02 search_linear_64 64 -20.0 0.3 0.05 search_linear_32 32 75.0 1.0 0.1} {
    check $nm {
        set T [lin_tables $n $ph]
        set t0 [clock milliseconds]
        set r [nq::code_search $T $IQ {}]
        set ms [expr {[clock milliseconds] - $t0}]
        lassign [search_figures $T $IQ $r] p g v phs gs
        # amplitude 0.9 of full scale 2 (the axes bind), p0 on the I axis: ph - 0
        set ok [expr {$p < $rmsp && $g < $rmsg && $v eq "pass" && [llength [dict get $r states]] == 64
                      && [near [dict get $r amplitude] 1.8 1e-9] && [near [dict get $r p0] [nq::wrap180 $ph] 1e-9]
                      && [near [lindex $gs 0] [expr {20*log10(1.8)}] 0.1]}]
        list $ok "rms phase $p (< $rmsp) gain $g (< $rmsg) states $v amplitude [dict get $r amplitude] p0 [dict get $r p0] ($ms ms)"
    }
}
# a small table with amplitude-dependent phase, different tables per branch, a
# low-code residue and crossed != -straight exactly: every state's cost equals
# the least over all 4 x 6^4 settings (brute force here), for the search's own
# amplitude and p0
proc bent_tables {n} {
    foreach b {ip in qp qn} a {1.0 1.04 0.97 1.02} {
        set st {}; set cr {}
        for {set c 0} {$c < $n} {incr c} {
            set m [expr {$a * (0.03 + 0.97 * pow($c / double($n - 1), 1.6))}]
            set p [expr {40.0 - 25.0 * (1 - $m)}]
            lappend st [cx $m $p]
            lappend cr [cx [expr {$m * 0.99}] [expr {$p + 181.0}]]
        }
        dict set T $b straight $st
        dict set T $b crossed $cr
    }
    return $T
}
proc state_cost {T iq s t} {
    lassign [nq::core_gain $T $iq $s] xr xi
    lassign $t tr ti
    set d [expr {$tr * $tr + $ti * $ti}]
    set rr [expr {($xr * $tr + $xi * $ti) / $d}]
    set ri [expr {($xi * $tr - $xr * $ti) / $d}]
    return [expr {(0.5 * log($rr * $rr + $ri * $ri)) ** 2 + atan2($ri, $rr) ** 2}]
}
# The search's amplitude recomputed here from its definition: A = amp_fraction * R, R the least
# over the target directions of the largest (over the select pairs whose quadrant holds the
# direction) distance to the edge of the parallelogram of the pairs' full-scale sums. Tables
# whose crossed sums lie near the opposite of the straight ones tile the circle with the four
# quadrants (a direction held by two lies on their shared edge, at one distance), so there the
# largest, the least and the last are one; the overlapping tables (below) are made so that
# several select pairs hold the binding directions at unequal distances.
proc full_sum {T iq pair sel} {
    lassign [dict get $iq $pair] gr gi
    set xr 0.0; set xi 0.0
    foreach b [expr {$pair eq "i" ? {ip in} : {qp qn}}] {
        set tab [dict get $T $b $sel]
        set mags [lmap z $tab {expr {hypot([lindex $z 0], [lindex $z 1])}}]
        lassign [lindex $tab [lindex [nq::argmax $mags] 1]] tr ti
        set xr [expr {$xr + $gr * $tr - $gi * $ti}]
        set xi [expr {$xi + $gr * $ti + $gi * $tr}]
    }
    return [list $xr $xi]
}
proc amplitude_here {T iq p0 count step frac} {
    set R ""
    for {set k 0} {$k < $count} {incr k} {
        set th [expr {($p0 + $k * $step) * $::PI / 180}]
        set dx [expr {cos($th)}]; set dy [expr {sin($th)}]
        set best ""
        foreach si {straight crossed} {
            foreach sq {straight crossed} {
                lassign [full_sum $T $iq i $si] ur ui
                lassign [full_sum $T $iq q $sq] vr vi
                set det [expr {$ur * $vi - $ui * $vr}]
                set a [expr {($dx * $vi - $dy * $vr) / $det}]
                set b [expr {($ur * $dy - $ui * $dx) / $det}]
                if {$a < -1e-9 || $b < -1e-9} continue
                set r [expr {1.0 / max($a, $b)}]
                if {$best eq "" || $r > $best} { set best $r }
            }
        }
        if {$R eq "" || $best < $R} { set R $best }
    }
    return [expr {$frac * $R}]
}
proc overlapping_tables {n} {
    # full-scale sums (q = -j): u straight 1.94 at 0 deg, u crossed 0.76 at 340 deg, v straight
    # 0.68 at 182 deg, v crossed 1.68 at 163 deg; per direction the largest, the least, the first
    # and the last distance over the select pairs give four different R (0.0818, 0.0237, 0.0237,
    # 0.0398: numpy, 2026-12-17)
    foreach b {ip in qp qn} st_m {0.97 0.97 0.34 0.34} st_p {0 0 272 272} cr_m {0.38 0.38 0.84 0.84} cr_p {340 340 253 253} {
        set st {}; set cr {}
        for {set c 0} {$c < $n} {incr c} {
            set x [expr {$c / double($n - 1)}]
            lappend st [cx [expr {$st_m * $x}] $st_p]
            lappend cr [cx [expr {$cr_m * $x}] $cr_p]
        }
        dict set T $b straight $st
        dict set T $b crossed $cr
    }
    return $T
}
foreach {nm tables iq} {search_amplitude_bent {bent_tables 6} {i {1 0} q {0.03 -1}}
                        search_amplitude_overlapping {overlapping_tables 8} {i {1 0} q {0 -1}}} {
    check $nm [list apply {{tables iq} {
        set T [{*}$tables]
        set r [nq::code_search $T $iq {count 64 step 5.625 amp_fraction 0.9}]
        set want [amplitude_here $T $iq [dict get $r p0] 64 5.625 0.9]
        list [near [dict get $r amplitude] $want 1e-9] "amplitude [dict get $r amplitude], recomputed here $want"
    }} $tables $iq]
}
check search_equals_brute_force {
    set n 6
    set T [bent_tables $n]
    set iq {i {1 0} q {0.03 -1}}
    set r [nq::code_search $T $iq {}]
    set A [dict get $r amplitude]
    set worse 0; set first ""
    set k 0
    foreach s [dict get $r states] {
        set th [expr {([dict get $r p0] + $k * 5.625) * $PI / 180}]
        set t [list [expr {$A * cos($th)}] [expr {$A * sin($th)}]]
        set mine [state_cost $T $iq $s $t]
        set best ""
        lassign $t tr ti
        set t2 [expr {$tr * $tr + $ti * $ti}]
        foreach sel {straight crossed} {
            # the pairs' sums times the generator outputs, every code pair
            foreach pair {i q} brs {{ip in} {qp qn}} {
                lassign [dict get $iq $pair] gr gi
                set L($pair,$sel) {}
                foreach z1 [dict get $T [lindex $brs 0] $sel] {
                    foreach z2 [dict get $T [lindex $brs 1] $sel] {
                        set sr [expr {[lindex $z1 0] + [lindex $z2 0]}]
                        set sj [expr {[lindex $z1 1] + [lindex $z2 1]}]
                        lappend L($pair,$sel) [expr {$gr * $sr - $gi * $sj}] [expr {$gr * $sj + $gi * $sr}]
                    }
                }
            }
        }
        foreach si {straight crossed} {
            foreach sq {straight crossed} {
                foreach {ar ai} $L(i,$si) {
                    foreach {br bi} $L(q,$sq) {
                        set xr [expr {$ar + $br}]; set xi [expr {$ai + $bi}]
                        set rr [expr {($xr * $tr + $xi * $ti) / $t2}]
                        set ri [expr {($xi * $tr - $xr * $ti) / $t2}]
                        set x [expr {(0.5 * log($rr * $rr + $ri * $ri)) ** 2 + atan2($ri, $rr) ** 2}]
                        if {$best eq "" || $x < $best} { set best $x }
                    }
                }
            }
        }
        if {$mine > $best * (1 + 1e-9) + 1e-15} {
            incr worse
            if {$first eq ""} { set first "state $k cost $mine, least $best" }
        }
        incr k
    }
    list [expr {$worse == 0}] "$worse states above the least cost (first: $first)"
}
check search_deterministic {
    set T [lin_tables 64 10.0]
    set a [nq::code_search $T $IQ {}]
    set b [nq::code_search $T $IQ {}]
    list [expr {$a eq $b}] "two runs differ"
}
check search_p0_option {
    set T [lin_tables 64 10.0]
    set r [nq::code_search $T $IQ {p0 30.0 amp_fraction 0.5}]
    lassign [search_figures $T $IQ $r] p g v phs
    # the square of side 2 around the origin, axes at 10 deg: the reach along
    # 30 + k*5.625 is 2 / max(|cos d|, |sin d|), d = 20 + k*5.625 (least at k = 12,
    # 2.5 deg off the axis); the amplitude is half of its least value
    set R ""
    for {set k 0} {$k < 64} {incr k} {
        set d [expr {(20 + $k * 5.625) * $PI / 180}]
        set x [expr {2.0 / max(abs(cos($d)), abs(sin($d)))}]
        if {$R eq "" || $x < $R} { set R $x }
    }
    set want [expr {0.5 * $R}]
    list [expr {[near [dict get $r p0] 30.0 1e-12] && [near [dict get $r amplitude] $want 1e-9] && $p < 0.5
                && abs([nq::wrap180 [expr {[lindex $phs 0] - 30.0}]]) < 1.0}] \
        "p0 [dict get $r p0] amplitude [dict get $r amplitude] (want $want) rms $p state 0 at [lindex $phs 0]"
}
check search_quadrants {
    # with ideal I/Q, states 0..15 lie between the I axis and -90 deg (Q lags): sel straight/straight
    set T [lin_tables 64 0.0]
    set r [nq::code_search $T $IQ {}]
    set s8 [lindex [dict get $r states] 8]
    set s40 [lindex [dict get $r states] 40]
    # state 8 at +45 deg: I straight, Q crossed (q = -j, crossed gives +j); state 40 at 225: I crossed, Q straight
    list [expr {[dict get $s8 sel_i] eq "straight" && [dict get $s8 sel_q] eq "crossed"
                && [dict get $s40 sel_i] eq "crossed" && [dict get $s40 sel_q] eq "straight"}] \
        "state 8 $s8; state 40 $s40"
}
expect_error search_missing_branch "*branch 'qn' missing*" {
    set T [lin_tables 16 0.0]; dict unset T qn; nq::code_search $T $IQ {}
}
expect_error search_empty_table "*has no codes*" {
    set T [lin_tables 16 0.0]; dict set T qp crossed {}; nq::code_search $T $IQ {}
}
expect_error search_nan_iq "*not a finite number*" {
    nq::code_search [lin_tables 16 0.0] {i {1 0} q {NaN -1}} {}
}
expect_error search_bad_option "*unknown option*" { nq::code_search [lin_tables 16 0.0] $IQ {amp 0.5} }
expect_error search_parallel_iq "*no quadrant*" { nq::code_search [lin_tables 16 0.0] {i {1 0} q {1 0}} {} }

# ---------------------------------------------------------------- constellations
proc distinct {pts} {
    set seen [dict create]
    foreach p $pts { dict set seen [format %.9f,%.9f [lindex $p 5] [lindex $p 6]] 1 }
    return [dict size $seen]
}
proc maxabs {pts} {
    set m 0.0
    foreach p $pts { set m [expr {max($m, hypot([lindex $p 5], [lindex $p 6]))}] }
    return $m
}
check constellation_subtractor {
    set pts [nq::constellation subtractor]
    set q3 [lsearch -all -index 0 $pts 3]
    set p [lindex $pts [lindex $q3 end]]
    list [expr {[llength $pts] == 4 * 1296 && [distinct $pts] == 441 && [near [maxabs $pts] [expr {2*sqrt(2)}] 1e-12]
                && [llength $q3] == 1296 && [near [lindex $p 5] -2 1e-12] && [near [lindex $p 6] -2 1e-12]}] \
        "points [llength $pts] distinct [distinct $pts] max [maxabs $pts] last of quadrant 3 $p"
}
check constellation_adder {
    set pts [nq::constellation adder]
    list [expr {[llength $pts] == 1296 && [distinct $pts] == 121 && [near [maxabs $pts] [expr {sqrt(2)}] 1e-12]
                && [lindex $pts 0 0] eq "-"}] \
        "points [llength $pts] distinct [distinct $pts] max [maxabs $pts]"
}
expect_error constellation_bad_mode "*not subtractor or adder*" { nq::constellation gilbert }

case::finish
