# run.tcl: cases of the analysis's numpy/scikit-rf recomputation (crosscheck/analysis.py)
# on small synthetic inputs.
#   tclsh tests/cases/xcheck_analysis/run.tcl [case ...]
# gen.tcl writes one agreeing set (32-code tables, the Tcl metrics library's search,
# results and Touchstone files, the constellation and Marchand sections) into
# build/tests/xcheck_analysis/base; each case copies it to its own folder, changes one
# thing and runs `python crosscheck/analysis.py --dir <case folder>`.
# Expected outcomes:
#   agree     exit 0, crosscheck.tsv with every item pass
#   disagree  exit 1, a line "DISAGREE <item> ..." matching the case's pattern, and
#             crosscheck.tsv with that item FAIL
#   error     exit 1, the message matching the pattern, and no crosscheck.tsv left (a
#             stale one is planted first)
# Prints PASS|FAIL <case> per case and "N passed, N failed"; exits 1 on any unexpected outcome.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set here [file normalize [file dirname [info script]]]
set python [file join [nq::root] build venv-xcheck bin python]
set script [file join [nq::root] crosscheck analysis.py]
if {![file executable $python]} { nq::die "no cross-check venv at $python (make setup)" }
set work [file join [nq::root] build tests xcheck_analysis]
file delete -force $work
file mkdir $work
set base [file join $work base]
if {[catch {exec tclsh [file join $here gen.tcl] --out $base --codes 32 2>@1} err]} { nq::die "gen.tcl failed: $err" }

# ---------------------------------------------------------------- editing helpers
# the rows of a TSV file whose columns equal `where` (dict col -> text) get
# column col replaced by [apply $fn old]; error when no row matched
proc tsv_edit {path where col fn} {
    set lines [split [string trimright [nq::slurp $path] \n] \n]
    set head [split [lindex $lines 0] \t]
    set ci [lsearch -exact $head $col]
    if {$ci < 0} { error "$path: no column $col" }
    set hit 0
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] {
        set f [split $l \t]
        set ok 1
        dict for {k v} $where { if {[lindex $f [lsearch -exact $head $k]] ne $v} { set ok 0 } }
        if {$ok} { lset f $ci [apply $fn [lindex $f $ci]]; incr hit }
        lappend out [join $f \t]
    }
    if {!$hit} { error "$path: no row matches $where" }
    nq::spit $path [join $out \n]\n
}
# rows of a TSV file matching `where` removed
proc tsv_drop {path where} {
    set lines [split [string trimright [nq::slurp $path] \n] \n]
    set head [split [lindex $lines 0] \t]
    set out [list [lindex $lines 0]]
    set hit 0
    foreach l [lrange $lines 1 end] {
        set f [split $l \t]
        set ok 1
        dict for {k v} $where { if {[lindex $f [lsearch -exact $head $k]] ne $v} { set ok 0 } }
        if {$ok} { incr hit } else { lappend out $l }
    }
    if {!$hit} { error "$path: no row matches $where" }
    nq::spit $path [join $out \n]\n
}
# S21 of one Touchstone file at one frequency through fn {re im} -> {re im}
proc s2p_edit {path freq fn} {
    set out {}
    set hit 0
    foreach l [split [string trimright [nq::slurp $path] \n] \n] {
        set f [regexp -all -inline {\S+} $l]
        if {[lindex $f 0] eq $freq} {
            lassign [apply $fn [lrange $f 3 4]] re im
            set f [lreplace $f 3 4 $re $im]
            set l [join $f " "]
            incr hit
        }
        lappend out $l
    }
    if {!$hit} { error "$path: no line at $freq" }
    nq::spit $path [join $out \n]\n
}
proc bs {dir args} { return [file join $dir branch_search {*}$args] }
proc s2p {dir iq corner state} {
    return [bs $dir touchstone $iq $corner [format core_behav_%s_%s_s%02d.s2p $iq $corner $state]]
}
proc row {iq corner f} { return [dict create iq $iq corner $corner freq_GHz $f] }
proc plus {d} { return [list x "format %.6f \[expr {\$x + $d}\]"] }

# ---------------------------------------------------------------- the cases
# name  expected  pattern  change (a script run with $d the case folder)
set cases {
    good agree "" {}
    inside_tol_phase agree "" {
        tsv_edit [bs $d results.tsv] [row ideal slow 20.2] rms_phase_deg [plus 0.009]
    }
    inside_tol_gain agree "" {
        tsv_edit [bs $d results.tsv] [row polyphase fast 17.8] rms_gain_dB [plus 0.0009]
    }
    phase_past_tol disagree "DISAGREE rms_numpy_skrf ideal slow 20.2 GHz: rms_phase_deg*" {
        tsv_edit [bs $d results.tsv] [row ideal slow 20.2] rms_phase_deg [plus 0.011]
    }
    phase_past_tol_down disagree "DISAGREE rms_numpy_skrf ideal slow 20.2 GHz: rms_phase_deg*" {
        tsv_edit [bs $d results.tsv] [row ideal slow 20.2] rms_phase_deg [plus -0.011]
    }
    gain_past_tol disagree "DISAGREE rms_numpy_skrf polyphase fast 17.8 GHz: rms_gain_dB*" {
        tsv_edit [bs $d results.tsv] [row polyphase fast 17.8] rms_gain_dB [plus 0.0011]
    }
    mean_gain_past_tol disagree "DISAGREE rms_numpy_skrf ideal typ 19.0 GHz: mean_gain_dB*" {
        tsv_edit [bs $d results.tsv] [row ideal typ 19.0] mean_gain_dB [plus -0.0011]
    }
    factor2_gain disagree "DISAGREE rms_numpy_skrf polyphase slow 19.0 GHz: rms_gain_dB*" {
        s2p_edit [s2p $d polyphase slow 17] 19.0 {z { lassign $z re im; list [expr {2*$re}] [expr {2*$im}] }}
    }
    factor2_gain_model disagree "DISAGREE code_table_numpy polyphase slow 19.0 GHz state 17: S21*" {
        s2p_edit [s2p $d polyphase slow 17] 19.0 {z { lassign $z re im; list [expr {2*$re}] [expr {2*$im}] }}
    }
    phase_sign disagree "DISAGREE rms_numpy_skrf ideal fast 17.8 GHz: rms_phase_deg*" {
        s2p_edit [s2p $d ideal fast 5] 17.8 {z { lassign $z re im; list $re [expr {-$im}] }}
    }
    phase_sign_model disagree "DISAGREE code_table_numpy ideal fast 17.8 GHz state 5: S21*" {
        s2p_edit [s2p $d ideal fast 5] 17.8 {z { lassign $z re im; list $re [expr {-$im}] }}
    }
    swapped_minmax disagree "DISAGREE rms_numpy_skrf ideal typ 17.8 GHz: min_step_deg*" {
        set p [bs $d results.tsv]
        foreach x [nq::read_tsv $p] {
            if {[dict get $x iq] eq "ideal" && [dict get $x corner] eq "typ" && [dict get $x freq_GHz] eq "17.8"} {
                set lo [dict get $x min_step_deg]; set hi [dict get $x max_step_deg]
            }
        }
        tsv_edit $p [row ideal typ 17.8] min_step_deg [list x "return $hi"]
        tsv_edit $p [row ideal typ 17.8] max_step_deg [list x "return $lo"]
    }
    verdict_flipped disagree "DISAGREE rms_numpy_skrf polyphase typ 20.2 GHz: states_verdict numpy pass, results.tsv FAIL*" {
        tsv_edit [bs $d results.tsv] [row polyphase typ 20.2] states_verdict {x { return FAIL }}
    }
    code_changed disagree "DISAGREE code_table_numpy * state 40: S21*" {
        tsv_edit [bs $d code_table.tsv] {state 40} code_qn {x { return [expr {$x > 15 ? $x - 3 : $x + 3}] }}
    }
    tcl_search_worse disagree "DISAGREE code_table_numpy search ideal typ 19.0 GHz: rms_phase_deg numpy search*" {
        tsv_edit [bs $d results.tsv] [row ideal typ 19.0] rms_phase_deg [plus 0.2]
    }
    tcl_search_mean_off disagree "DISAGREE code_table_numpy search ideal typ 19.0 GHz: mean_gain_dB numpy search*" {
        tsv_edit [bs $d results.tsv] [row ideal typ 19.0] mean_gain_dB [plus 0.06]
    }
    tcl_search_mean_inside agree "" {
        tsv_edit [bs $d results.tsv] [row ideal typ 19.0] mean_gain_dB [plus 0.0009]
    }
    constellation_point disagree "DISAGREE constellation_numpy subtractor point 1848*" {
        tsv_edit [file join $d constellation points_subtractor.tsv] {quadrant 2 gip 0.4 gin 0.6 gqp 0.2 gqn 1.0} re {x { return 1.000000 }}
    }
    constellation_quadrant disagree "DISAGREE constellation_numpy subtractor point 3889*" {
        tsv_edit [file join $d constellation points_subtractor.tsv] {quadrant 4 gip 0.0 gin 0.0 gqp 0.0 gqn 0.0} quadrant {x { return 3 }}
    }
    constellation_gap disagree "DISAGREE constellation_numpy largest_phase_gap_adder_deg*" {
        tsv_edit [file join $d constellation figures.tsv] {name largest_phase_gap_adder_deg} value {x { return 5.7106 }}
    }
    constellation_max disagree "DISAGREE constellation_numpy max_abs_subtractor*" {
        tsv_edit [file join $d constellation figures.tsv] {name max_abs_subtractor} value {x { return 1.414214 }}
    }
    marchand_off disagree "DISAGREE marchand_numpy cc_fF*" {
        tsv_edit [file join $d marchand figures.tsv] {name cc_fF} value {x { return [format %.9g [expr {$x * (1 + 2e-6)}]] }}
    }
    marchand_off_1p5e-6 disagree "DISAGREE marchand_numpy k*" {
        tsv_edit [file join $d marchand figures.tsv] {name k} value {x { return [format %.12g [expr {$x * (1 - 1.5e-6)}]] }}
    }
    marchand_inside agree "" {
        tsv_edit [file join $d marchand figures.tsv] {name ls_pH} value {x { return [format %.9g [expr {$x * (1 + 5e-7)}]] }}
    }
    missing_touchstone error "*missing Touchstone file*core_behav_ideal_slow_s33.s2p*" {
        file delete [s2p $d ideal slow 33]
    }
    truncated_table error "*tables_fast.tsv*crossed at 20.2 GHz has 31 codes*" {
        set p [bs $d tables_fast.tsv]
        set l [split [string trimright [nq::slurp $p] \n] \n]
        nq::spit $p [join [lrange $l 0 end-1] \n]\n
    }
    truncated_line error "*tables_typ.tsv:*fields, header has 5*" {
        set p [bs $d tables_typ.tsv]
        set t [string trimright [nq::slurp $p] \n]
        nq::spit $p [string range $t 0 [string last \t $t]-1]\n
    }
    nan_result error "*results.tsv row 4 rms_gain_dB: not finite*" {
        tsv_edit [bs $d results.tsv] [row ideal slow 17.8] rms_gain_dB {x { return nan }}
    }
    nan_touchstone error "*core_behav_polyphase_typ_s02.s2p: S21 not finite*" {
        s2p_edit [s2p $d polyphase typ 2] 20.2 {z { list nan 0.1 }}
    }
    nan_table error "*tables_slow.tsv row 5 re: not finite*" {
        tsv_edit [bs $d tables_slow.tsv] {select straight code 4 freq_GHz 17.8} re {x { return NaN }}
    }
    missing_corner_results error "*results.tsv: no row for ideal fast 17.8 GHz*" {
        tsv_drop [bs $d results.tsv] {corner fast}
    }
    missing_corner_table error "*missing file*tables_fast.tsv*" {
        file delete [bs $d tables_fast.tsv]
    }
    missing_corner_iq error "*iq_polyphase.tsv: no row for slow 17.8 GHz*" {
        tsv_drop [bs $d iq_polyphase.tsv] {corner slow}
    }
    missing_code_table error "*missing file*code_table.tsv*" {
        file delete [bs $d code_table.tsv]
    }
    code_table_63 error "*code_table.tsv: states are not 0..63 (63 given)*" {
        tsv_drop [bs $d code_table.tsv] {state 63}
    }
    unreadable_touchstone error "*unreadable Touchstone file*core_behav_ideal_fast_s63.s2p*" {
        nq::spit [s2p $d ideal fast 63] "# GHz S RI R 100\n17.8 0 0 0.1\n19.0 garbage\n"
    }
    touchstone_two_freqs error "*core_behav_polyphase_fast_s10.s2p: frequencies*" {
        set p [s2p $d polyphase fast 10]
        set l [split [string trimright [nq::slurp $p] \n] \n]
        nq::spit $p [join [lrange $l 0 end-1] \n]\n
    }
    wrong_z0 error "*reference impedance*expected 100*" {
        set p [s2p $d ideal typ 0]
        nq::spit $p [string map {"R 100" "R 50"} [nq::slurp $p]]
    }
    missing_marchand error "*missing file*marchand*figures.tsv*" {
        file delete [file join $d marchand figures.tsv]
    }
    missing_points error "*missing file*points_adder.tsv*" {
        file delete [file join $d constellation points_adder.tsv]
    }
    garbled_header error "*results.tsv: header*" {
        set p [bs $d results.tsv]
        nq::spit $p [string map {rms_phase_deg rms_phase} [nq::slurp $p]]
    }
}

foreach {name want pattern change} $cases {
    if {![case::wanted $name]} continue
    set d [file join $work $name]
    file delete -force $d
    file copy $base $d
    if {[catch {eval $change} err]} {
        case::report $name 0 "the case's change failed: $err"
        continue
    }
    set summary [file join $d results crosscheck.tsv]
    # a stale verdict that must not survive a failed run
    nq::spit $summary "item\tstatus\tnote\nrms_numpy_skrf\tpass\tstale\n"
    lassign [case::run $python $script --dir $d] code out
    set have [file exists $summary]
    set status [dict create]
    if {$have} { catch { foreach r [nq::read_tsv $summary] { dict set status [dict get $r item] [dict get $r status] } } }
    set items {rms_numpy_skrf code_table_numpy constellation_numpy marchand_numpy}
    switch -- $want {
        agree {
            set ok [expr {$code == 0 && ![string match *DISAGREE* $out] && [dict size $status] == 4}]
            foreach i $items { if {![dict exists $status $i] || [dict get $status $i] ne "pass"} { set ok 0 } }
        }
        disagree {
            set lines [lsearch -all -inline -glob [split $out \n] $pattern]
            set item [lindex [split $pattern] 1]
            set ok [expr {$code == 1 && [llength $lines] > 0 && [dict exists $status $item] && [dict get $status $item] eq "FAIL"}]
        }
        error {
            set ok [expr {$code == 1 && !$have && ![string match *DISAGREE* $out] && [string match $pattern $out]}]
        }
    }
    case::report $name $ok "expected $want '$pattern'; exit $code, crosscheck.tsv [expr {$have ? "written: $status" : "absent"}]; output: $out"
}
case::finish
