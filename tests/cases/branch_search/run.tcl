# run.tcl: cases of the code-table search on branch data (analysis/branch_search.tcl).
#   tclsh tests/cases/branch_search/run.tcl [case ...]
# The section is run as a script in build/tests/branch_search/<case>/ on made-up branch
# tables (--tables: 64 codes of a smooth made-up VGA law, written here) and a made-up I/Q
# table (--iq), or on a real small simulation (--codes 4) and its run folders (--runs).
# Its procedures are called on chosen numbers where a case needs no run. Every failing case
# names the message it expects (the section's "ERROR: ..." line), so a crash never counts as
# a catch. Expected outcomes:
#   good                    made-up tables: exit 0; results.tsv 18 rows, code_table.tsv 64
#                           states, 384 Touchstone files (# GHz S RI R 100), both evidence items pass
#   worst_slow, worst_fast  the corner with the larger made-up gain-law error (slow, then the
#                           same tables with slow and fast swapped) is named as the worst in
#                           figures.tsv (rms_phase_worst_deg and its per-I/Q row)
#   worst_pick_ab/_ba/_mid  nq::bs_worst returns the row of the largest value whichever order
#   truncated_rows          tables_typ.tsv without its last 5 rows: exit 1, "has 63 codes, expected 64"
#   truncated_midline       tables_typ.tsv cut inside a row (here inside a number): exit 1,
#                           "does not end with a newline"
#   truncated_last_number   tables_fast.tsv complete but its last number cut short (every code
#                           still there, the value a number): exit 1, "does not end with a newline"
#   truncated_row_fields    one row inside tables_typ.tsv cut to 3 fields: exit 1, "3 fields, header has 5"
#   nan_table               a nan in tables_slow.tsv: exit 1, "not a finite number"
#   missing_corner          tables_slow.tsv removed: exit 1, "branch table of corner slow missing"
#   missing_select          tables_fast.tsv without its crossed rows: exit 1, "no rows for crossed"
#   missing_iq              --iq names no file: exit 1, "I/Q table of the polyphase section missing"
#   iq_missing_row          iq.tsv without slow at 20.2 GHz: exit 1, "no row for corner slow at 20.2 GHz"
#   iq_nan                  a nan in iq.tsv: exit 1, "not a finite number"
#   sim_small               a real run at 4 codes: exit 0, tables of 4 codes, codes.tsv from 2.05 to 1.40 V
#   runs_reuse              its run folders read back (--runs): exit 0, the same tables
#   runs_nan                one ac.dat value replaced by nan: exit 1, "not a finite number"
#   runs_truncated          one ac.dat without its last row: exit 1, "2 frequencies, conditions give 3"
#   place_codes_*           code placement on a made-up probe: ends exact, levels even, a flat
#                           probe (no amplitude) is an error
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] analysis branch_search.tcl]

set work [file join [nq::root] build tests branch_search]
file delete -force $work
file mkdir $work
set tclsh [info nameofexecutable]
set script [file join [nq::root] analysis branch_search.tcl]
set corners {typ slow fast}
set freqs {17.8 19.0 20.2}

proc try_case {name body} {
    if {![case::wanted $name]} return
    if {[catch {uplevel 1 $body} res]} { case::report $name 0 "error: $res"; return }
    lassign $res ok why
    case::report $name $ok $why
}

# ---- made-up inputs
# A VGA law: code c of n, a = c/(n-1); |S| = g a^e, phase p0 + f-dependent offset + 30 deg (1-a)^2
# (the phase moves at low weight like the slice's); crossed = -straight. The exponent e per
# corner sets how far that corner's gain law departs from typ's (the search runs on typ).
proc write_tables {dir exps {n 64}} {
    file mkdir $dir
    foreach corner $::corners {
        set e [dict get $exps $corner]
        set t "select\tcode\tfreq_GHz\tre\tim\n"
        foreach sel {straight crossed} {
            set sg [expr {$sel eq "straight" ? 1.0 : -1.0}]
            set fi 0
            foreach f $::freqs {
                for {set c 0} {$c < $n} {incr c} {
                    set a [expr {$c / ($n - 1.0)}]
                    set m [expr {1.5 * pow($a, $e)}]
                    set p [expr {(-23.0 - 2.0 * $fi + 30.0 * (1 - $a) ** 2) * acos(-1) / 180.0}]
                    append t "$sel\t$c\t$f\t[format %.9g [expr {$sg * $m * cos($p)}]]\t[format %.9g [expr {$sg * $m * sin($p)}]]\n"
                }
                incr fi
            }
        }
        nq::spit [file join $dir tables_$corner.tsv] $t
    }
}

# An I/Q generator with a small made-up imbalance (1 deg, 0.1 dB) and 5 dB loss.
proc write_iq {path} {
    set t "corner\tfreq_GHz\ti_re\ti_im\tq_re\tq_im\n"
    foreach corner $::corners {
        foreach f $::freqs {
            set l [expr {pow(10, -5.0 / 20)}]
            set qa [expr {$l * pow(10, 0.1 / 20)}]
            set qp [expr {(-91.0 - 40.0) * acos(-1) / 180.0}]
            set ip [expr {-40.0 * acos(-1) / 180.0}]
            append t "$corner\t$f\t[expr {$l * cos($ip)}]\t[expr {$l * sin($ip)}]\t[expr {$qa * cos($qp)}]\t[expr {$qa * sin($qp)}]\n"
        }
    }
    nq::spit $path $t
}

set base_exps {typ 1.0 slow 1.08 fast 0.96}
set base [file join $work base]
write_tables [file join $base tables] $base_exps
write_iq [file join $base iq.tsv]

# A case folder with a copy of the base tables and iq.tsv.
proc case_dir {name} {
    set d [file join $::work $name]
    file delete -force $d
    file mkdir $d
    file copy [file join $::base tables] [file join $d tables]
    file copy [file join $::base iq.tsv] [file join $d iq.tsv]
    return $d
}

# Run the section on a case folder's tables and iq; returns {exit output}.
proc run_section {d args} {
    return [case::run $::tclsh $::script --out [file join $d out] --workers 2 \
                --tables [file join $d tables] --iq [file join $d iq.tsv] {*}$args]
}

# A failing case: exit 1 with the section's own ERROR line matching pattern.
proc expect_fail {res pattern} {
    lassign $res code out
    if {$code != 1} { return [list 0 "expected exit 1, got $code: [string range $out end-300 end]"] }
    foreach l [split $out \n] {
        if {[string match "ERROR: *" $l] && [regexp -- $pattern $l]} { return [list 1 ""] }
    }
    return [list 0 "no ERROR line matching '$pattern': [string range $out end-300 end]"]
}

proc figure {dir name} {
    foreach r [nq::read_tsv [file join $dir figures.tsv]] {
        if {[dict get $r name] eq $name} { return $r }
    }
    error "figure $name missing"
}

# ---- good
try_case good {
    set d [case_dir good]
    lassign [run_section $d] code out
    if {$code != 0} { return [list 0 "exit $code: [string range $out end-400 end]"] }
    set o [file join $d out]
    set why {}
    set n [llength [nq::read_tsv [file join $o results.tsv]]]
    if {$n != 18} { lappend why "results.tsv has $n rows" }
    set n [llength [nq::read_tsv [file join $o code_table.tsv]]]
    if {$n != 64} { lappend why "code_table.tsv has $n states" }
    set s2p [glob -nocomplain [file join $o touchstone * * *.s2p]]
    if {[llength $s2p] != 384} { lappend why "[llength $s2p] Touchstone files" }
    set one [file join $o touchstone polyphase slow core_behav_polyphase_slow_s63.s2p]
    if {![file exists $one] || ![string match "*\n# GHz S RI R 100\n*" [nq::slurp $one]]} { lappend why "s63 of polyphase slow missing or without its option line" }
    foreach r [nq::read_tsv [file join $o evidence.tsv]] {
        if {[dict get $r status] ne "pass"} { lappend why "evidence [dict get $r item] [dict get $r status]" }
    }
    foreach f {tables_typ.tsv tables_slow.tsv tables_fast.tsv iq_ideal.tsv iq_polyphase.tsv section.md} {
        if {![file exists [file join $o $f]]} { lappend why "$f missing" }
    }
    if {[dict get [figure $o codes] value] != 64} { lappend why "codes figure" }
    list [expr {![llength $why]}] [join $why "; "]
}

# ---- worst over corners, both orders
foreach {name exps want} {
    worst_slow {typ 1.0 slow 1.15 fast 0.97} slow
    worst_fast {typ 1.0 slow 1.03 fast 0.85} fast
} {
    try_case $name {
        set d [file join $work $name]
        file delete -force $d
        write_tables [file join $d tables] $exps
        write_iq [file join $d iq.tsv]
        lassign [run_section $d] code out
        if {$code != 0} { return [list 0 "exit $code: [string range $out end-400 end]"] }
        set why {}
        foreach f {rms_phase_worst_deg rms_phase_worst_ideal_deg rms_phase_worst_polyphase_deg rms_gain_worst_ideal_dB} {
            set note [dict get [figure [file join $d out] $f] note]
            if {![string match "*, $want, *" $note]} { lappend why "$f: '$note', expected corner $want" }
        }
        # the named case is the largest of results.tsv's rows
        set mx 0
        foreach r [nq::read_tsv [file join $d out results.tsv]] { set mx [expr {max($mx, [dict get $r rms_phase_deg])}] }
        set v [dict get [figure [file join $d out] rms_phase_worst_deg] value]
        if {abs($v - $mx) > 1e-4} { lappend why "worst $v, largest row $mx" }
        list [expr {![llength $why]}] [join $why "; "]
    }
}

set ra [dict create iq ideal corner slow freq_GHz 17.8 rms_phase 1.0]
set rb [dict create iq ideal corner fast freq_GHz 20.2 rms_phase 2.5]
set rc [dict create iq polyphase corner typ freq_GHz 19.0 rms_phase 0.5]
try_case worst_pick_ab { list [expr {[dict get [lindex [nq::bs_worst [list $ra $rb] rms_phase] 1] corner] eq "fast"}] "worst of (1.0, 2.5)" }
try_case worst_pick_ba { list [expr {[dict get [lindex [nq::bs_worst [list $rb $ra] rms_phase] 1] corner] eq "fast"}] "worst of (2.5, 1.0)" }
try_case worst_pick_mid { list [expr {[lindex [nq::bs_worst [list $rc $rb $ra] rms_phase] 0] == 2.5}] "worst of (0.5, 2.5, 1.0)" }

# ---- broken tables
try_case truncated_rows {
    set d [case_dir truncated_rows]
    set p [file join $d tables tables_typ.tsv]
    set lines [split [string trimright [nq::slurp $p] \n] \n]
    nq::spit $p [join [lrange $lines 0 end-5] \n]\n
    expect_fail [run_section $d] {tables_typ.tsv: crossed at 20.2 GHz has 59 codes, expected 64}
}
try_case truncated_midline {
    set d [case_dir truncated_midline]
    set p [file join $d tables tables_typ.tsv]
    set t [nq::slurp $p]
    nq::spit $p [string range $t 0 [expr {[string length $t] / 2 + 3}]]
    expect_fail [run_section $d] {tables_typ.tsv does not end with a newline}
}
try_case truncated_last_number {
    # every code present, the last row's last number cut short: still a number
    set d [case_dir truncated_last_number]
    set p [file join $d tables tables_fast.tsv]
    set t [string trimright [nq::slurp $p] \n]
    nq::spit $p [string range $t 0 end-3]
    expect_fail [run_section $d] {tables_fast.tsv does not end with a newline}
}
try_case truncated_row_fields {
    # a row cut short inside the table (its line end kept): a field count error
    set d [case_dir truncated_row_fields]
    set p [file join $d tables tables_typ.tsv]
    set lines [split [nq::slurp $p] \n]
    set f [split [lindex $lines 100] \t]
    lset lines 100 [join [lrange $f 0 2] \t]
    nq::spit $p [join $lines \n]
    expect_fail [run_section $d] {tables_typ.tsv:101: 3 fields, header has 5}
}
try_case nan_table {
    set d [case_dir nan_table]
    set p [file join $d tables tables_slow.tsv]
    set lines [split [nq::slurp $p] \n]
    set f [split [lindex $lines 40] \t]
    lset f 3 nan
    lset lines 40 [join $f \t]
    nq::spit $p [join $lines \n]
    expect_fail [run_section $d] {not a finite number for .*tables_slow.tsv}
}
try_case missing_corner {
    set d [case_dir missing_corner]
    file delete [file join $d tables tables_slow.tsv]
    expect_fail [run_section $d] {branch table of corner slow missing}
}
try_case missing_select {
    set d [case_dir missing_select]
    set p [file join $d tables tables_fast.tsv]
    set keep {}
    foreach l [split [nq::slurp $p] \n] { if {![string match crossed\t* $l]} { lappend keep $l } }
    nq::spit $p [join $keep \n]
    expect_fail [run_section $d] {tables_fast.tsv: no rows for crossed}
}

# ---- broken I/Q
try_case missing_iq {
    set d [case_dir missing_iq]
    file delete [file join $d iq.tsv]
    expect_fail [run_section $d] {I/Q table of the polyphase section missing}
}
try_case iq_missing_row {
    set d [case_dir iq_missing_row]
    set p [file join $d iq.tsv]
    set keep {}
    foreach l [split [nq::slurp $p] \n] { if {![string match slow\t20.2\t* $l]} { lappend keep $l } }
    nq::spit $p [join $keep \n]
    expect_fail [run_section $d] {no row for corner slow at 20.2 GHz}
}
try_case iq_nan {
    set d [case_dir iq_nan]
    set p [file join $d iq.tsv]
    set lines [split [nq::slurp $p] \n]
    set f [split [lindex $lines 2] \t]
    lset f 4 NaN
    lset lines 2 [join $f \t]
    nq::spit $p [join $lines \n]
    expect_fail [run_section $d] {not a finite number}
}

# ---- a real small simulation and its run folders
set simd [file join $work sim_small]
try_case sim_small {
    file delete -force $simd
    file mkdir $simd
    write_iq [file join $simd iq.tsv]
    lassign [case::run $tclsh $script --out [file join $simd out] --workers 2 --codes 4 \
                 --iq [file join $simd iq.tsv]] code out
    if {$code != 0} { return [list 0 "exit $code: [string range $out end-400 end]"] }
    set why {}
    lassign [nq::bs_read_tables [file join $simd out] $corners $freqs] tables n
    if {$n != 4} { lappend why "$n codes" }
    set codes [nq::read_tsv [file join $simd out codes.tsv]]
    if {[dict get [lindex $codes 0] vctl_V] != 2.05 || [dict get [lindex $codes end] vctl_V] != 1.40} {
        lappend why "codes.tsv ends [dict get [lindex $codes 0] vctl_V] .. [dict get [lindex $codes end] vctl_V]"
    }
    # code 3 = full weight: the straight table leads the crossed by 180 deg, |S21| well above code 0
    set s [lindex [dict get $tables typ straight 19.0] 3]
    set x [lindex [dict get $tables typ crossed 19.0] 3]
    if {abs([nq::wrap [expr {[nq::deg $s] - [nq::deg $x]}] -180.0] - 180.0) > 2.0} { lappend why "straight/crossed not opposite" }
    if {[nq::db $s] - [nq::db [lindex [dict get $tables typ straight 19.0] 0]] < 30} { lappend why "weight range below 30 dB" }
    file copy [file join $simd out runs] [file join $simd runs]
    list [expr {![llength $why]}] [join $why "; "]
}

# Re-read a copy of the small run's run folders, damaged by cmd (a script on the copy's path).
proc runs_case {name damage} {
    set d [file join $::work $name]
    file delete -force $d
    file mkdir $d
    if {![file isdirectory [file join $::simd runs]]} { error "sim_small did not leave its run folders" }
    file copy [file join $::simd runs] [file join $d runs]
    file copy [file join $::simd iq.tsv] [file join $d iq.tsv]
    apply [list {runs} $damage] [file join $d runs]
    return [case::run $::tclsh $::script --out [file join $d out] --workers 2 --codes 4 \
                --iq [file join $d iq.tsv] --runs [file join $d runs]]
}
try_case runs_reuse {
    lassign [runs_case runs_reuse {}] code out
    if {$code != 0} { return [list 0 "exit $code: [string range $out end-400 end]"] }
    set same [expr {[nq::slurp [file join $work runs_reuse out tables_slow.tsv]] eq [nq::slurp [file join $simd out tables_slow.tsv]]}]
    list $same "tables from the re-read runs differ from the run's own"
}
try_case runs_nan {
    expect_fail [runs_case runs_nan {
        set p [file join $runs slow_crossed_000 ac.dat]
        set lines [split [nq::slurp $p] \n]
        set f [regexp -all -inline {\S+} [lindex $lines 2]]
        lset f 3 nan
        lset lines 2 [join $f " "]
        nq::spit $p [join $lines \n]
    }] {not a finite number for .*slow_crossed_000/ac.dat}
}
try_case runs_truncated {
    expect_fail [runs_case runs_truncated {
        set p [file join $runs typ_straight_000 ac.dat]
        set lines [split [string trimright [nq::slurp $p] \n] \n]
        nq::spit $p [join [lrange $lines 0 end-1] \n]\n
    }] {typ_straight_000/ac.dat: 2 frequencies, conditions give 3}
}

# ---- code placement
try_case place_codes_even {
    # |S21| = 1 - (v - 1.4)/0.65 on a 10-point probe: the codes fall evenly in v
    set pv {}; set pa {}
    for {set i 0} {$i <= 13} {incr i} { lappend pv [expr {1.40 + 0.05 * $i}]; lappend pa [expr {1.0 - 0.05 * $i / 0.65}] }
    set v [nq::bs_place_codes $pv $pa 1.40 2.05 14]
    set ok [expr {[lindex $v 0] == 2.05 && [lindex $v end] == 1.40}]
    foreach c {1 5 12} { if {abs([lindex $v $c] - (2.05 - 0.05 * $c)) > 1e-4} { set ok 0 } }
    list $ok "placed $v"
}
try_case place_codes_flat {
    set r [catch {nq::bs_place_codes {1.4 1.7 2.05} {0.5 0.5 0.5} 1.40 2.05 8} e]
    list [expr {$r && [string match "*not above*" $e]}] "flat probe: $e"
}

case::finish
