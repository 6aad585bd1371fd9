# metrics.tcl: the phase shifter's figures of merit (RMS phase and gain error,
# the 64-state judgement), the behavioural core gain of the four VGAs, the
# code-table search, and the constellations of the reference's Figure 4.
# Sourced after flow/lib/common.tcl and flow/lib/judge.tcl (nq::wrap, nq::num,
# nq::argmax, nq::argmin). API: /work/briefs/metrics_api.md (namespace nq).
#
# Complex numbers are two-element lists {re im}; angles are in degrees.
# Every procedure checks its input: an empty list, a value that is not a finite
# number (NaN, Inf, text) or a missing key is an error, never a 0.

namespace eval nq {
    variable pi [expr {acos(-1.0)}]
    variable d2r [expr {acos(-1.0) / 180.0}]
    variable r2d [expr {180.0 / acos(-1.0)}]
}

# ---------------------------------------------------------------- angles

# angle in (-180, 180]
proc nq::wrap180 {deg} {
    return [nq::wrap [nq::num $deg "angle"] -180.0]
}

# a list of finite numbers (an empty list is an error)
proc nq::_nums {values what} {
    if {[llength $values] == 0} { error "$what: empty list" }
    set out {}
    set i 0
    foreach v $values {
        lappend out [nq::num $v "$what\[$i\]"]
        incr i
    }
    return $out
}

# a complex number {re im} with finite parts
proc nq::_cplx {c what} {
    if {[llength $c] != 2} { error "$what: not a complex number {re im}: '$c'" }
    return [list [nq::num [lindex $c 0] "$what re"] [nq::num [lindex $c 1] "$what im"]]
}

# Circular mean of angles: the angle of the mean unit vector, in (-180, 180].
# Error when the list is empty or the resultant length (mean vector length,
# 0..1) is below 1e-9: the angles cancel and no mean exists.
proc nq::circ_mean_deg {degs} {
    variable d2r; variable r2d
    set degs [nq::_nums $degs "circ_mean_deg"]
    set c 0.0; set s 0.0
    foreach d $degs {
        set c [expr {$c + cos($d * $d2r)}]
        set s [expr {$s + sin($d * $d2r)}]
    }
    set n [llength $degs]
    set r [expr {hypot($c, $s) / $n}]
    if {$r < 1e-9} { error "circ_mean_deg: resultant length $r below 1e-9, no mean exists" }
    return [nq::wrap [expr {atan2($s, $c) * $r2d}] -180.0]
}

# ---------------------------------------------------------------- RMS errors

# RMS phase error (tests/fixtures/specification/conditions.tsv):
#   e_i = wrap(phase_i - i*step - p0) to (-180, 180], p0 = circular mean of
#   phase_i - i*step, RMS = sqrt(mean(e_i^2)).
# Returns dict rms p0 errors worst (largest |e_i|) worst_state (its index; the
# first one on a tie).
proc nq::rms_phase_error {phases_deg step_deg} {
    set phases [nq::_nums $phases_deg "rms_phase_error phases"]
    set step [nq::num $step_deg "rms_phase_error step"]
    set d {}
    set i 0
    foreach p $phases {
        lappend d [expr {$p - $i * $step}]
        incr i
    }
    set p0 [nq::circ_mean_deg $d]
    set errs {}
    set abs {}
    set sum 0.0
    foreach x $d {
        set e [nq::wrap [expr {$x - $p0}] -180.0]
        lappend errs $e
        lappend abs [expr {abs($e)}]
        set sum [expr {$sum + $e * $e}]
    }
    lassign [nq::argmax $abs] worst wi
    return [dict create rms [expr {sqrt($sum / [llength $errs])}] p0 $p0 errors $errs \
                worst $worst worst_state $wi]
}

# RMS gain error: g_i in dB, RMS = sqrt(mean((g_i - mean(g))^2)).
# Returns dict rms mean worst (largest |g_i - mean|) worst_state.
proc nq::rms_gain_error {gains_db} {
    set g [nq::_nums $gains_db "rms_gain_error gains"]
    set n [llength $g]
    set m 0.0
    foreach x $g { set m [expr {$m + $x}] }
    set m [expr {$m / $n}]
    set sum 0.0
    set abs {}
    foreach x $g {
        set e [expr {$x - $m}]
        set sum [expr {$sum + $e * $e}]
        lappend abs [expr {abs($e)}]
    }
    lassign [nq::argmax $abs] worst wi
    return [dict create rms [expr {sqrt($sum / $n)}] mean $m worst $worst worst_state $wi]
}

# ---------------------------------------------------------------- states

# The states row (spec/table.tsv core.states): "64 phase states at 5.625 degree
# steps covering 360 degrees, in order around the circle (each step between 0
# and 11.25 degrees)", relation == 64.
# Project reading: the count is the number of states given; the verdict passes
# only when count == count_wanted and every step wrap(phase_{i+1} - phase_i),
# wrapped to (-180, 180], for i = 0..n-1 (the last state back to the first
# included) lies in the open interval (0, 2*step_deg) = (0, 11.25) deg for
# 5.625: a step of exactly 0 (a repeated state), a negative step (out of order)
# or a step of 11.25 or more fails. With 64 steps each in (0, 11.25) their sum
# is a whole number of turns below 720, so they then add up to exactly 360.
# Returns dict count verdict min_step min_step_state max_step max_step_state why;
# the step of state i is the one from state i to state i+1 (mod n).
proc nq::judge_states {phases_deg step_deg count_wanted} {
    set p [nq::_nums $phases_deg "judge_states phases"]
    set step [nq::num $step_deg "judge_states step"]
    if {![string is integer -strict $count_wanted]} { error "judge_states: count wanted '$count_wanted' is not an integer" }
    if {$step <= 0} { error "judge_states: step $step must be positive" }
    set n [llength $p]
    set hi [expr {2.0 * $step}]
    set steps {}
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $p $i]
        set b [lindex $p [expr {($i + 1) % $n}]]
        lappend steps [nq::wrap [expr {$b - $a}] -180.0]
    }
    lassign [nq::argmin $steps] smin imin
    lassign [nq::argmax $steps] smax imax
    set why {}
    if {$n != $count_wanted} { lappend why "count $n != $count_wanted" }
    if {$smin <= 0} {
        lappend why "step [format %.6g $smin] deg from state $imin to [expr {($imin + 1) % $n}] is not above 0"
    }
    if {$smax >= $hi} {
        lappend why "step [format %.6g $smax] deg from state $imax to [expr {($imax + 1) % $n}] is not below [format %.6g $hi]"
    }
    if {[llength $why]} {
        set verdict FAIL
        set why [join $why "; "]
    } else {
        set verdict pass
        set why "count $n, steps [format %.4f $smin] .. [format %.4f $smax] deg within (0, [format %.6g $hi])"
    }
    return [dict create count $n verdict $verdict min_step $smin min_step_state $imin \
                max_step $smax max_step_state $imax why $why]
}

# ---------------------------------------------------------------- core model

set nq::branches {ip in qp qn}
set nq::selects {straight crossed}

# Check a tables dict: branch -> select -> list of complex per code.
proc nq::_check_tables {tables} {
    foreach b $nq::branches {
        if {![dict exists $tables $b]} { error "tables: branch '$b' missing" }
        foreach s $nq::selects {
            if {![dict exists $tables $b $s]} { error "tables: select '$s' of branch '$b' missing" }
            set l [dict get $tables $b $s]
            if {[llength $l] == 0} { error "tables: branch $b select $s has no codes" }
            set c 0
            foreach z $l { nq::_cplx $z "tables $b $s code $c"; incr c }
        }
        if {[llength [dict get $tables $b straight]] != [llength [dict get $tables $b crossed]]} {
            error "tables: branch $b has [llength [dict get $tables $b straight]] straight and [llength [dict get $tables $b crossed]] crossed codes"
        }
    }
}

proc nq::_check_iq {iq} {
    foreach k {i q} {
        if {![dict exists $iq $k]} { error "iq: '$k' missing" }
        nq::_cplx [dict get $iq $k] "iq $k"
    }
}

# Complex gain of the behavioural core for one state:
#   out = i * (T_ip(sel_i)[c_ip] + T_in(sel_i)[c_in]) + q * (T_qp(sel_q)[c_qp] + T_qn(sel_q)[c_qn])
# The I- and Q- VGAs take the inverted I and Q and the output subtractor
# subtracts them: the two signs cancel, so both branches of a pair add; a pair's
# quadrant select (straight|crossed) picks that select's table for both of its
# branches (the measured crossed table carries the sign flip). With ideal I/Q,
# i = {1 0}, q = {0 -1}: Q lags I by 90 degrees.
proc nq::core_gain {tables iq state} {
    foreach k {sel_i sel_q codes} {
        if {![dict exists $state $k]} { error "core_gain: state has no '$k'" }
    }
    set si [dict get $state sel_i]
    set sq [dict get $state sel_q]
    foreach s [list $si $sq] {
        if {$s ni $nq::selects} { error "core_gain: select '$s' is not straight or crossed" }
    }
    lassign [nq::_cplx [dict get $iq i] "iq i"] ir ii
    lassign [nq::_cplx [dict get $iq q] "iq q"] qr qi
    set sum [dict create]
    foreach pair {i q} sel [list $si $sq] brs {{ip in} {qp qn}} {
        set xr 0.0; set xi 0.0
        foreach b $brs {
            if {![dict exists $state codes $b]} { error "core_gain: no code for branch $b" }
            set c [dict get $state codes $b]
            if {![dict exists $tables $b $sel]} { error "core_gain: no table for branch $b select $sel" }
            set t [dict get $tables $b $sel]
            if {![string is integer -strict $c] || $c < 0 || $c >= [llength $t]} {
                error "core_gain: code '$c' of branch $b outside 0..[expr {[llength $t] - 1}]"
            }
            lassign [nq::_cplx [lindex $t $c] "table $b $sel code $c"] tr ti
            set xr [expr {$xr + $tr}]
            set xi [expr {$xi + $ti}]
        }
        dict set sum $pair [list $xr $xi]
    }
    lassign [dict get $sum i] ar ai
    lassign [dict get $sum q] br bi
    return [list [expr {$ir * $ar - $ii * $ai + $qr * $br - $qi * $bi}] \
                 [expr {$ir * $ai + $ii * $ar + $qr * $bi + $qi * $br}]]
}

# ---------------------------------------------------------------- code search

# nq::code_search tables iq opts -> dict states amplitude p0 cost
# Finds, for each of count states, the selects and four codes whose core gain
# (nq::core_gain) comes nearest to target_k = A * exp(j (p0 + k*step)) in the
# sense |ln(out/target_k)|^2 = (ln |out|/A)^2 + (phase error in rad)^2.
# Options (dict; defaults in brackets):
#   count [64] step [5.625] amp_fraction [0.9]
#   p0 [""]      target phase of state 0 in deg. Default: the phase of the I
#                pair's full-scale sum with sel_i straight,
#                arg(i * (T_ip(straight)[full] + T_in(straight)[full])), where
#                [full] is each branch's code of largest |T|: the targets then
#                start on the I axis the branches reach, so that states 0, 16,
#                32, 48 (for 64 states) lie on the I and Q axes of the tables.
#   iwin [24]    I-pair sums tried either side of the target's alpha (below)
#   qwin [8]     Q-pair sums tried either side of the beta an I sum leaves
#   rounds [3]   most re-centrings of the I window (a limit by count)
#   window [8]   codes tried either side of the present code per descent move
#   sweeps [40]  most descent sweeps per state and select pair (a limit by count)
# Amplitude A = amp_fraction * R, R = the largest amplitude reachable at every
# target angle: for each target direction, the distance along it to the edge of
# the parallelogram spanned by the pairs' full-scale sums u(sel_i), v(sel_q) of
# the quadrant that holds it (the largest over the quadrants that hold it),
# least over the count directions. (A model of the reachable region: the codes
# between 0 and full scale are taken to fill it; the margin 1 - amp_fraction
# covers the tables' low-code residue and their phase change with code.)
# Method, per state (deterministic). alpha, beta are a point's coordinates on
# the basis u(sel_i), v(sel_q). Every sum of the I pair's two codes and every
# sum of the Q pair's two codes is formed once per select (a pair whose two
# branches share one table: the sums with c_p <= c_n only), then, per select
# pair, the I sums are sorted by alpha and the Q sums by beta. For each select
# pair (sel_i, sel_q) whose quadrant holds the target or lies next to it (the
# target's alpha and beta both >= -0.15): the 2*iwin+1 I sums whose alpha lies
# nearest alpha_target - alpha_Q (alpha_Q = 0 at first), each with the 2*qwin+1
# Q sums whose beta lies nearest beta_target - beta of that I sum, are tried;
# the I window is re-centred on the best Q sum's alpha until it stays (at most
# rounds times). The best codes are then polished by coordinate descent: per
# sweep each code alone over +-window, then each pair's codes in opposite
# directions (c_p + d, c_n - d) over +-window, a change kept only when it lowers
# the cost, until a sweep changes nothing. The select pair with the lowest cost
# wins (the first in the order straight/straight, straight/crossed,
# crossed/straight, crossed/crossed on a tie).
# Run time: about 1.5 s for 256 codes a branch.
# Returns states: list of dicts {sel_i sel_q codes {ip c in c qp c qn c}};
# amplitude: A (linear); p0: deg; cost: the sum of the states' costs.
proc nq::code_search {tables iq {opts {}}} {
    variable d2r; variable r2d
    set o [dict create count 64 step 5.625 amp_fraction 0.9 p0 "" iwin 24 qwin 8 rounds 3 window 8 sweeps 40]
    foreach {k v} $opts {
        if {![dict exists $o $k]} { error "code_search: unknown option '$k'" }
        dict set o $k $v
    }
    set count [dict get $o count]
    if {![string is integer -strict $count] || $count < 1} { error "code_search: count '$count' is not a positive integer" }
    set step [nq::num [dict get $o step] "code_search step"]
    set frac [nq::num [dict get $o amp_fraction] "code_search amp_fraction"]
    if {$frac <= 0 || $frac > 1} { error "code_search: amp_fraction $frac outside (0, 1]" }
    set W [dict get $o window]
    set maxsw [dict get $o sweeps]
    set Mi [dict get $o iwin]
    set Mq [dict get $o qwin]
    set rounds [dict get $o rounds]
    foreach {k v} [list window $W sweeps $maxsw iwin $Mi qwin $Mq rounds $rounds] {
        if {![string is integer -strict $v] || $v < 1} { error "code_search: $k '$v' is not a positive integer" }
    }
    nq::_check_tables $tables
    nq::_check_iq $iq
    lassign [dict get $iq i] ir ii
    lassign [dict get $iq q] qr qi

    # each branch's table times its generator output: P(b,sel,re|im) lists,
    # magnitudes |T| and the full-scale code (largest |T|)
    foreach b $nq::branches {
        if {$b in {ip in}} { set gr $ir; set gi $ii } else { set gr $qr; set gi $qi }
        foreach s $nq::selects {
            set re {}; set im {}; set mag {}
            foreach z [dict get $tables $b $s] {
                lassign $z tr ti
                lappend re [expr {double($gr * $tr - $gi * $ti)}]
                lappend im [expr {double($gr * $ti + $gi * $tr)}]
                lappend mag [expr {hypot($tr, $ti)}]
            }
            set P($b,$s,re) $re
            set P($b,$s,im) $im
            set P($b,$s,mag) $mag
            set P($b,$s,full) [lindex [nq::argmax $mag] 1]
            set P($b,$s,n) [llength $re]
        }
    }
    # full-scale pair sums u(sel_i) (I pair), v(sel_q) (Q pair)
    foreach s $nq::selects {
        foreach pair {u v} brs {{ip in} {qp qn}} {
            set xr 0.0; set xi 0.0
            foreach b $brs {
                set c $P($b,$s,full)
                set xr [expr {$xr + [lindex $P($b,$s,re) $c]}]
                set xi [expr {$xi + [lindex $P($b,$s,im) $c]}]
            }
            set F($pair,$s) [list $xr $xi]
            if {hypot($xr, $xi) < 1e-300} { error "code_search: the $pair pair's full-scale sum ($s) is zero" }
        }
    }
    # every pair sum of the I pair and of the Q pair, per select
    foreach s $nq::selects {
        nq::_pair_sums P PS i ip in $s
        nq::_pair_sums P PS q qp qn $s
    }
    if {[dict get $o p0] eq ""} {
        lassign $F(u,straight) xr xi
        set p0 [expr {atan2($xi, $xr) * $r2d}]
    } else {
        set p0 [nq::num [dict get $o p0] "code_search p0"]
    }
    set p0 [nq::wrap $p0 -180.0]

    # the reachable radius R: least over the target directions
    set R ""
    set combos {}
    foreach si $nq::selects { foreach sq $nq::selects { lappend combos [list $si $sq] } }
    for {set k 0} {$k < $count} {incr k} {
        set th [expr {($p0 + $k * $step) * $d2r}]
        set dx [expr {cos($th)}]; set dy [expr {sin($th)}]
        set best ""
        foreach cb $combos {
            lassign $cb si sq
            set ab [nq::_coords $F(u,$si) $F(v,$sq) $dx $dy]
            if {$ab eq ""} continue
            lassign $ab a b
            if {$a < -1e-9 || $b < -1e-9} continue
            set r [expr {1.0 / max($a, $b)}]
            if {$best eq "" || $r > $best} { set best $r }
        }
        if {$best eq ""} {
            error "code_search: no quadrant of the tables holds the target direction [format %.3f [expr {$p0 + $k * $step}]] deg"
        }
        if {$R eq "" || $best < $R} { set R $best }
    }
    set A [expr {$frac * $R}]

    set states {}
    set total 0.0
    for {set k 0} {$k < $count} {incr k} {
        set th [expr {($p0 + $k * $step) * $d2r}]
        set tr [expr {$A * cos($th)}]
        set ti [expr {$A * sin($th)}]
        set best ""
        foreach cb $combos {
            lassign $cb si sq
            set ab [nq::_coords $F(u,$si) $F(v,$sq) $tr $ti]
            if {$ab eq ""} continue
            lassign $ab a b
            if {$a < -0.15 || $b < -0.15} continue
            if {![info exists C($si,$sq,done)]} { nq::_combo_coords P PS C $si $sq $F(u,$si) $F(v,$sq) }
            set codes [nq::_pair_search PS C $si $sq $a $b $tr $ti $Mi $Mq $rounds]
            set res [nq::_descend P $si $sq $codes $tr $ti $W $maxsw]
            lassign $res cost codes
            if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $si $sq $codes] }
        }
        if {$best eq ""} { error "code_search: no select pair for state $k" }
        lassign $best cost si sq codes
        lassign $codes a b c d
        lappend states [dict create sel_i $si sel_q $sq codes [dict create ip $a in $b qp $c qn $d]]
        set total [expr {$total + $cost}]
    }
    return [dict create states $states amplitude $A p0 $p0 cost $total]
}

# Every sum of a pair's two branches for one select: PS(pair,s,re|im|ca|cb),
# ca/cb the codes of the pair's first and second branch. When both branches
# have the same table, only the sums with ca <= cb (the others repeat them).
proc nq::_pair_sums {Pname PSname pair b1 b2 s} {
    upvar 1 $Pname P $PSname PS
    set same [expr {$P($b1,$s,re) eq $P($b2,$s,re) && $P($b1,$s,im) eq $P($b2,$s,im)}]
    set re {}; set im {}; set ca {}; set cb {}
    set n1 $P($b1,$s,n)
    set n2 $P($b2,$s,n)
    set r2 $P($b2,$s,re)
    set i2 $P($b2,$s,im)
    for {set a 0} {$a < $n1} {incr a} {
        set ar [lindex $P($b1,$s,re) $a]
        set ai [lindex $P($b1,$s,im) $a]
        for {set b [expr {$same ? $a : 0}]} {$b < $n2} {incr b} {
            lappend re [expr {$ar + [lindex $r2 $b]}]
            lappend im [expr {$ai + [lindex $i2 $b]}]
            lappend ca $a
            lappend cb $b
        }
    }
    set PS($pair,$s,re) $re
    set PS($pair,$s,im) $im
    set PS($pair,$s,ca) $ca
    set PS($pair,$s,cb) $cb
}

# The pair sums' coordinates on the basis u (I full scale, sel_i = si), v (Q
# full scale, sel_q = sq): C(si,sq,ia) alpha of each I sum, C(si,sq,ib) its beta,
# C(si,sq,qa), C(si,sq,qb) the same of each Q sum; C(si,sq,iorder) the I sums'
# indices in order of alpha and C(si,sq,ikey) those alphas; C(si,sq,qorder),
# C(si,sq,qkey) the Q sums in order of beta.
proc nq::_combo_coords {Pname PSname Cname si sq u v} {
    upvar 1 $PSname PS $Cname C
    lassign $u ur ui
    lassign $v vr vi
    set det [expr {double($ur * $vi - $ui * $vr)}]
    foreach pair {i q} s [list $si $sq] {
        set al {}; set be {}
        foreach x $PS($pair,$s,re) y $PS($pair,$s,im) {
            lappend al [expr {($x * $vi - $y * $vr) / $det}]
            lappend be [expr {($ur * $y - $ui * $x) / $det}]
        }
        set C($si,$sq,${pair}a) $al
        set C($si,$sq,${pair}b) $be
    }
    set C($si,$sq,iorder) [lsort -real -indices $C($si,$sq,ia)]
    set C($si,$sq,ikey) [lsort -real $C($si,$sq,ia)]
    set C($si,$sq,qorder) [lsort -real -indices $C($si,$sq,qb)]
    set C($si,$sq,qkey) [lsort -real $C($si,$sq,qb)]
    set C($si,$sq,done) 1
}

# first index of a sorted list whose value is >= x (llength when none)
proc nq::_bsearch {sorted x} {
    set lo 0
    set hi [llength $sorted]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $sorted $mid] < $x} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}

# One state's codes for one select pair by the pair sums: the 2*Mi+1 I sums
# whose alpha lies nearest the alpha the target leaves to the I pair
# (alpha_t - alpha of the Q sum chosen so far, 0 at first), each with the 2*Mq+1
# Q sums whose beta lies nearest beta_t - beta of that I sum; repeated, the I
# window re-centred on the best Q sum's alpha, up to `rounds` times or until
# it stays. Returns the codes {ip in qp qn} of the least cost.
proc nq::_pair_search {PSname Cname si sq at bt tr ti Mi Mq rounds} {
    upvar 1 $PSname PS $Cname C
    set ikey $C($si,$sq,ikey)
    set iord $C($si,$sq,iorder)
    set qkey $C($si,$sq,qkey)
    set qord $C($si,$sq,qorder)
    set ib $C($si,$sq,ib)
    set qa $C($si,$sq,qa)
    set Ire $PS(i,$si,re); set Iim $PS(i,$si,im)
    set Qre $PS(q,$sq,re); set Qim $PS(q,$sq,im)
    set nI [llength $ikey]
    set nQ [llength $qkey]
    set t2 [expr {$tr * $tr + $ti * $ti}]
    set best ""; set bi 0; set bq 0
    set aq 0.0
    set centre ""
    for {set r 0} {$r < $rounds} {incr r} {
        set pos [nq::_bsearch $ikey [expr {$at - $aq}]]
        if {$pos eq $centre} break
        set centre $pos
        set lo [expr {max(0, $pos - $Mi)}]
        set hi [expr {min($nI - 1, $pos + $Mi)}]
        for {set k $lo} {$k <= $hi} {incr k} {
            set ii [lindex $iord $k]
            set xr [lindex $Ire $ii]
            set xi [lindex $Iim $ii]
            set qp [nq::_bsearch $qkey [expr {$bt - [lindex $ib $ii]}]]
            set qlo [expr {max(0, $qp - $Mq)}]
            set qhi [expr {min($nQ - 1, $qp + $Mq)}]
            for {set m $qlo} {$m <= $qhi} {incr m} {
                set jj [lindex $qord $m]
                set yr [expr {$xr + [lindex $Qre $jj]}]
                set yi [expr {$xi + [lindex $Qim $jj]}]
                set rr [expr {($yr * $tr + $yi * $ti) / $t2}]
                set ri [expr {($yi * $tr - $yr * $ti) / $t2}]
                set m2 [expr {$rr * $rr + $ri * $ri}]
                if {$m2 < 1e-300} continue
                set cc [expr {(0.5 * log($m2)) ** 2 + atan2($ri, $rr) ** 2}]
                if {$best eq "" || $cc < $best} { set best $cc; set bi $ii; set bq $jj }
            }
        }
        set aq [lindex $qa $bq]
    }
    return [list [lindex $PS(i,$si,ca) $bi] [lindex $PS(i,$si,cb) $bi] [lindex $PS(q,$sq,ca) $bq] [lindex $PS(q,$sq,cb) $bq]]
}

# coordinates of a direction (dx, dy) on the vectors u, v: {alpha beta} with
# (dx, dy) = alpha u + beta v, or {} when u and v are parallel
proc nq::_coords {u v dx dy} {
    lassign $u ur ui
    lassign $v vr vi
    set det [expr {$ur * $vi - $ui * $vr}]
    if {abs($det) < 1e-300} { return {} }
    return [list [expr {($dx * $vi - $dy * $vr) / $det}] [expr {($ur * $dy - $ui * $dx) / $det}]]
}

# cost of an output (xr, xi) against a target (tr, ti): |ln(out/target)|^2
proc nq::_cost {xr xi tr ti} {
    set t2 [expr {$tr * $tr + $ti * $ti}]
    set rr [expr {($xr * $tr + $xi * $ti) / $t2}]
    set ri [expr {($xi * $tr - $xr * $ti) / $t2}]
    set m2 [expr {$rr * $rr + $ri * $ri}]
    if {$m2 < 1e-300} { return 1e300 }
    return [expr {(0.5 * log($m2)) ** 2 + atan2($ri, $rr) ** 2}]
}

# Coordinate descent of one state's four codes {ip in qp qn} for one select
# pair; returns {cost codes}.
proc nq::_descend {Pname si sq codes tr ti W maxsw} {
    upvar 1 $Pname P
    set brs $nq::branches
    set sel [list $si $si $sq $sq]
    # the four branches' tables
    foreach j {0 1 2 3} br $brs s $sel {
        set re($j) $P($br,$s,re)
        set im($j) $P($br,$s,im)
        set n($j) $P($br,$s,n)
    }
    set cur $codes
    set xr 0.0; set xi 0.0
    foreach j {0 1 2 3} {
        set xr [expr {$xr + [lindex $re($j) [lindex $cur $j]]}]
        set xi [expr {$xi + [lindex $im($j) [lindex $cur $j]]}]
    }
    set cost [nq::_cost $xr $xi $tr $ti]
    set t2 [expr {$tr * $tr + $ti * $ti}]
    for {set sw 0} {$sw < $maxsw} {incr sw} {
        set changed 0
        # single codes
        foreach j {0 1 2 3} {
            set c0 [lindex $cur $j]
            set orr [expr {$xr - [lindex $re($j) $c0]}]
            set oii [expr {$xi - [lindex $im($j) $c0]}]
            set lo [expr {max(0, $c0 - $W)}]
            set hi [expr {min($n($j) - 1, $c0 + $W)}]
            set bc $c0
            for {set c $lo} {$c <= $hi} {incr c} {
                if {$c == $c0} continue
                set yr [expr {$orr + [lindex $re($j) $c]}]
                set yi [expr {$oii + [lindex $im($j) $c]}]
                set rr [expr {($yr * $tr + $yi * $ti) / $t2}]
                set ri [expr {($yi * $tr - $yr * $ti) / $t2}]
                set m2 [expr {$rr * $rr + $ri * $ri}]
                if {$m2 < 1e-300} continue
                set cc [expr {(0.5 * log($m2)) ** 2 + atan2($ri, $rr) ** 2}]
                if {$cc < $cost} { set cost $cc; set bc $c; set bxr $yr; set bxi $yi }
            }
            if {$bc != $c0} {
                lset cur $j $bc
                set xr $bxr; set xi $bxi
                set changed 1
            }
        }
        # pair moves: (c_p + d, c_n - d)
        foreach {j1 j2} {0 1 2 3} {
            set c1 [lindex $cur $j1]
            set c2 [lindex $cur $j2]
            set orr [expr {$xr - [lindex $re($j1) $c1] - [lindex $re($j2) $c2]}]
            set oii [expr {$xi - [lindex $im($j1) $c1] - [lindex $im($j2) $c2]}]
            set bd 0
            for {set d -$W} {$d <= $W} {incr d} {
                if {$d == 0} continue
                set a [expr {$c1 + $d}]
                set b [expr {$c2 - $d}]
                if {$a < 0 || $b < 0 || $a >= $n($j1) || $b >= $n($j2)} continue
                set yr [expr {$orr + [lindex $re($j1) $a] + [lindex $re($j2) $b]}]
                set yi [expr {$oii + [lindex $im($j1) $a] + [lindex $im($j2) $b]}]
                set rr [expr {($yr * $tr + $yi * $ti) / $t2}]
                set ri [expr {($yi * $tr - $yr * $ti) / $t2}]
                set m2 [expr {$rr * $rr + $ri * $ri}]
                if {$m2 < 1e-300} continue
                set cc [expr {(0.5 * log($m2)) ** 2 + atan2($ri, $rr) ** 2}]
                if {$cc < $cost} { set cost $cc; set bd $d; set bxr $yr; set bxi $yi }
            }
            if {$bd != 0} {
                lset cur $j1 [expr {$c1 + $bd}]
                lset cur $j2 [expr {$c2 - $bd}]
                set xr $bxr; set xi $bxi
                set changed 1
            }
        }
        if {!$changed} break
    }
    return [list $cost $cur]
}

# ---------------------------------------------------------------- constellations

# The behavioural constellations of the reference's Figure 4: the four gains
# gip, gin, gqp, gqn each swept 0 to 1 in steps of 0.2 (k/5 for k = 0..5).
#   subtractor (Figure 3c / 4b, the project's architecture): four quadrants,
#     one per position of the quadrant switches (sI, sQ) = (+1 +1) quadrant 1,
#     (-1 +1) 2, (-1 -1) 3, (+1 -1) 4; out = sI (gip + gin) + j sQ (gqp + gqn)
#     (ideal I/Q drawn as I = 1, Q = j for the figure; the inverted inputs of the
#     I-/Q- VGAs and the subtraction cancel, so a pair's gains add)
#   adder (Figure 3b / 4a): out = (gip - gin) + j (gqp - gqn), one constellation,
#     quadrant "-".
# Returns a list of points {quadrant gip gin gqp gqn re im}, quadrants in order,
# then gip, gin, gqp, gqn ascending (gip slowest).
proc nq::constellation {mode} {
    set g {}
    for {set k 0} {$k <= 5} {incr k} { lappend g [expr {$k / 5.0}] }
    switch -- $mode {
        subtractor { set quads {1 {1 1} 2 {-1 1} 3 {-1 -1} 4 {1 -1}} }
        adder      { set quads {- {}} }
        default    { error "constellation: mode '$mode' is not subtractor or adder" }
    }
    set pts {}
    foreach {q s} $quads {
        foreach a $g {
            foreach b $g {
                foreach c $g {
                    foreach d $g {
                        if {$mode eq "adder"} {
                            set re [expr {$a - $b}]
                            set im [expr {$c - $d}]
                        } else {
                            lassign $s sI sQ
                            set re [expr {$sI * ($a + $b)}]
                            set im [expr {$sQ * ($c + $d)}]
                        }
                        # no "-0.0" for a zero
                        set re [expr {$re == 0 ? 0.0 : double($re)}]
                        set im [expr {$im == 0 ? 0.0 : double($im)}]
                        lappend pts [list $q $a $b $c $d $re $im]
                    }
                }
            }
        }
    }
    return $pts
}
