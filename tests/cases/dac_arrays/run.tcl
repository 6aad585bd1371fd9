# run.tcl: cases of dac_arrays's bench code (cells/dac8/array_bench.tcl through flow/sim.tcl) and
# of its numpy cross-check (crosscheck/cells/dac_arrays.py through xcheck.py and figures.py) on
# the op files of a real run, removed, garbled or changed one thing at a time.
#   tclsh tests/cases/dac_arrays/run.tcl [case ...]
# The real run: the flow's schematic run at typ, build/dac_arrays/sim/dc_schematic/schematic/typ/
# (made here by flow/sim.tcl when it is not there, some 130 s). Each case copies flow/ cells/
# spec/ crosscheck/ into build/tests/dac_arrays/<case>/ and runs the copy's sim.tcl with an
# 'ngspice' on PATH that replays the real run's op files and log (edited by the case) in the run
# folder, so the step reads them exactly as it reads a simulation; no circuit is simulated.
# Sim-step cases (exit 1, the cause named, no results file left; replay_good: exit 0):
#   replay_good         the untouched run: 2528 measurements, the results file equal to the
#                       flow's; the cross-check of it agrees on 2128 figures
#   op_file_missing     op_lo_128.dat not written               -> names op_lo_128.dat
#   code_missing        the log's 'SETTING lo_64' line dropped  -> "the log shows no setting lo_64"
#   current_garbled     vout_qp#branch in op_lo_255.dat '1.2.3' -> "not a finite number"
#   current_nan         voutb_in#branch in op_lo_0.dat 'nan'    -> "not a finite number"
#   bit_wrong           b3_qn at code 8 written as 0 V          -> "v(b3_qn) = 0"
#   output_not_held     iout_b_ip at code 2 written 1.6 V       -> "v(iout_b_ip) = 1.6"
#   switch_missing      one switch's current vector dropped     -> names the vector
# and the deck's own check (cell::check_deck, before any run): the deck of the copy edited
#   deck_iref_one       Iref 80e-6 (one replica's, not the four's 320e-6)
#   deck_vout_level     one output source at 1.79 V; deck_vout_gone: one output source deleted
#   deck_codes_hi       a 'set codes_hi' line (the bench has no high level)
#   deck_code_gone      code 128 left out of codes_lo
#   deck_bit_wrong      bit 5 written from the wrong digit of the code
# Cross-check cases on the replayed run (exit 1; an input error leaves no crosscheck.tsv, a
# disagreement names the figure):
#   x_op_file_missing   op_lo_128.dat deleted                   -> "missing op file"
#   x_code_missing      the log's 'SETTING lo_64' line dropped  -> "['lo_64'] missing"
#   x_current_garbled   vout_qp#branch '1.2.3'                  -> "not a number"
#   x_factor2           Tcl's built iout_in at code 100 doubled -> DISAGREE ... rec c100 - iout_in_uA
#   x_sense_swapped     Tcl's built iout_qp and iout_b_qp swapped -> DISAGREE ... iout_qp_uA
#   x_exact_factor2     Tcl's exact iout_b_ip at code 16 doubled -> DISAGREE ... lo c016 - iout_b_ip_uA
# Figures on unequal arrays: array qn's output currents x 1.05 and the switch currents of its row
# 05 x 1.3 in every op file (both sides read the same changed files), then sim, check (schematic,
# the four simulation rows) and figures.py:
#   f_agree_unequal     every figure of the four rows agrees; the check names array qn as the
#                       worst of dac_full_scale and dac_dnl
#   f_min_for_max_fs    check.tsv's dac_full_scale figure replaced by the best array's -> DISAGREE
#   f_min_for_max_dnl   check.tsv's dac_dnl figure replaced by the best array's        -> DISAGREE
#   f_factor2_supply    check.tsv's dac_supply_current figure doubled                  -> DISAGREE
# Prints PASS <case> / FAIL <case> why; exits 1 on any unexpected outcome.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set root [nq::root]
set work [file join $root build tests dac_arrays]
set tclsh [auto_execok tclsh]
set python [file join $root build venv-xcheck bin python]
if {![file executable $python]} { nq::die "no cross-check venv at $python (make setup)" }
foreach v {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} { set ::env($v) 1 }
set real [file join [nq::build dac_arrays] sim dc_schematic schematic typ]
set real_results [file join [nq::results dac_arrays] sim_schematic_typ.tsv]
if {![file exists [file join $real run.log]] || ![file exists $real_results]} {
    exec $tclsh [file join $root flow sim.tcl] dac_arrays schematic --workers 2 2>@1
}
file delete -force $work
file mkdir $work
# the replaying ngspice: the op files and the log of $NQ_REPLAY, as a run would leave them
set bin [file join $work bin]
file mkdir $bin
nq::spit [file join $bin ngspice] "#!/bin/sh\n# replays a real run (tests/cases/dac_arrays/run.tcl)\ncp \"\$NQ_REPLAY\"/op_*.dat . && cat \"\$NQ_REPLAY/run.log\"\n"
file attributes [file join $bin ngspice] -permissions 0755

proc tree {name} {
    set t [file join $::work $name]
    file mkdir $t
    foreach d {flow cells spec crosscheck} { file copy [file join $::root $d] $t }
    file mkdir [file join $t build]
    file link -symbolic [file join $t build venv-xcheck] [file join $::root build venv-xcheck]
    set fix [file join $t replay]
    file mkdir $fix
    foreach f [glob -directory $::real op_lo_*.dat] { file copy $f $fix }
    file copy [file join $::real run.log] $fix
    return $t
}
proc run_in {t args} { return [case::run env NQ_REPLAY=[file join $t replay] PATH=$::bin:$::env(PATH) {*}$args] }
proc sim {t} { run_in $t $::tclsh [file join $t flow sim.tcl] dac_arrays schematic --workers 1 }
proc xcheck {t} { run_in $t [file join $t build venv-xcheck bin python] [file join $t crosscheck xcheck.py] dac_arrays schematic }
proc results_of {t} { return [file join $t build dac_arrays results] }
proc rundir_of {t} { return [file join $t build dac_arrays sim dc_schematic schematic typ] }

# One value of an op file (a header of names, one row of values): the script gets the value in
# 'v' and returns the new text; a name the file does not hold is an error of the case.
proc op_edit {path name script} {
    lassign [split [string trim [nq::slurp $path]] "\n"] head row
    set names [regexp -all -inline {\S+} $head]
    set vals [regexp -all -inline {\S+} $row]
    set i [lsearch -exact $names $name]
    if {$i < 0} { error "$path has no vector $name" }
    set v [lindex $vals $i]
    lset vals $i [apply [list v $script] $v]
    nq::spit $path "[join $names { }]\n[join $vals { }]\n"
}
# one column (name and value) dropped from an op file
proc op_drop {path name} {
    lassign [split [string trim [nq::slurp $path]] "\n"] head row
    set names [regexp -all -inline {\S+} $head]
    set vals [regexp -all -inline {\S+} $row]
    set i [lsearch -exact $names $name]
    if {$i < 0} { error "$path has no vector $name" }
    nq::spit $path "[join [lreplace $names $i $i] { }]\n[join [lreplace $vals $i $i] { }]\n"
}
# every value whose name matches the pattern scaled
proc op_scale {path pattern f} {
    lassign [split [string trim [nq::slurp $path]] "\n"] head row
    set names [regexp -all -inline {\S+} $head]
    set vals [regexp -all -inline {\S+} $row]
    set n 0
    set vals [lmap x $names v $vals { if {[string match $pattern $x]} { incr n; expr {$v * $f} } else { set v } }]
    if {!$n} { error "$path: no vector matches $pattern" }
    nq::spit $path "[join $names { }]\n[join $vals { }]\n"
}
# the copy's deck (cells/dac_arrays/bench_dc.cir) with one line edited (regsub -line)
proc deck_edit {t re to} {
    set p [file join $t cells dac_arrays bench_dc.cir]
    if {![regsub -line $re [nq::slurp $p] $to text]} { error "$p: no line /$re/" }
    nq::spit $p $text
}
proc log_drop {path pattern} {
    set lines [split [nq::slurp $path] "\n"]
    set keep [lsearch -all -inline -not -regexp $lines $pattern]
    if {[llength $keep] == [llength $lines]} { error "$path: no line /$pattern/" }
    nq::spit $path [join $keep "\n"]
}
# a Tcl figure of the results file (measurement form) changed: the script gets 'v', returns it
proc tsv_edit {path sel w q script} {
    set out {}
    set n 0
    foreach l [split [nq::slurp $path] "\n"] {
        set f [split $l "\t"]
        if {[llength $f] == 7 && [lindex $f 2] eq $sel && [lindex $f 3] eq $w && [lindex $f 5] eq $q} {
            lset f 6 [apply [list v $script] [lindex $f 6]]
            incr n
        }
        lappend out [join $f "\t"]
    }
    if {$n != 1} { error "$path: $n lines $sel $w $q" }
    nq::spit $path [join $out "\n"]
}

# ---- the sim step on replayed runs ------------------------------------------------------------------
# name, edit of the tree t (its replay folder t/replay), the pattern the failure must print
set fails {
    op_file_missing  { file delete [file join $t replay op_lo_128.dat] } {op_lo_128.dat}
    code_missing     { log_drop [file join $t replay run.log] {^SETTING lo_64 } } {the log shows no setting lo_64}
    current_garbled  { op_edit [file join $t replay op_lo_255.dat] vout_qp#branch { return 1.2.3 } } {not a finite number}
    current_nan      { op_edit [file join $t replay op_lo_0.dat] voutb_in#branch { return nan } } {not a finite number}
    bit_wrong        { op_edit [file join $t replay op_lo_8.dat] b3_qn { return 0.0 } } {v(b3_qn) = 0}
    output_not_held  { op_edit [file join $t replay op_lo_2.dat] iout_b_ip { return 1.6 } } {v(iout_b_ip) = 1.6}
    switch_missing   { op_drop [file join $t replay op_lo_1.dat] {@n.xdut.xaqp.xu09_04.xmb.nsg13_lv_nmos[ids]} } {@n.xdut.xaqp.xu09_04.xmb.nsg13_lv_nmos[ids]}
    deck_iref_one    { deck_edit $t {^Iref 0 iref 320e-6$} {Iref 0 iref 80e-6} } {reference current in the deck is not bench.tsv's iref_A 320e-6}
    deck_vout_level  { deck_edit $t {^Voutb_qn iout_b_qn 0 1.59$} {Voutb_qn iout_b_qn 0 1.79} } {iout_b_qn's level in the deck is not bench.tsv's vout_lo_V 1.59}
    deck_vout_gone   { deck_edit $t {^Vout_in iout_in 0 1.59$} {} } {iout_in's level in the deck is not bench.tsv's vout_lo_V}
    deck_codes_hi    { deck_edit $t {^(set codes_lo = .*)$} "\\1\nset codes_hi = ( 0 255 )" } {sets codes_hi, its bench has no setting at vout_hi_V}
    deck_code_gone   { deck_edit $t {^set codes_lo = .*$} {set codes_lo = ( 0 255 1 2 4 8 16 32 64 )} } {'set codes_lo' is not '0 255 1 2 4 8 16 32 64 128' (bench.tsv)}
    deck_bit_wrong   { deck_edit $t {let b5 = 1.2\*\(floor\(\$c/32\)} {let b5 = 1.2*(floor($c/16)} } {the deck does not set bit 5}
}
foreach {name edit pattern} $fails {
    if {![case::wanted $name]} continue
    set t [tree $name]
    if {[catch $edit err]} { case::report $name 0 "case setup: $err"; continue }
    lassign [sim $t] code out
    set res [file join [results_of $t] sim_schematic_typ.tsv]
    set why {}
    if {$code != 1} { lappend why "exit $code, expected 1" }
    if {[string first $pattern $out] < 0} { lappend why "no '$pattern' in the output: [string range $out end-300 end]" }
    if {[file exists $res] || [file exists $res.tmp]} { lappend why "a results file was left" }
    if {[string first "while executing" $out] >= 0} { lappend why "a Tcl crash" }
    case::report $name [expr {![llength $why]}] [join $why "; "]
}

# the untouched run: the step passes and writes what the flow wrote; the cross-check agrees
set good [tree replay_good]
lassign [sim $good] gcode gout
set good_ok [expr {$gcode == 0}]
if {[case::wanted replay_good]} {
    set why {}
    if {$gcode != 0} { lappend why "sim exit $gcode: [string range $gout end-300 end]" }
    set res [file join [results_of $good] sim_schematic_typ.tsv]
    if {![file exists $res]} { lappend why "no results file" } elseif {[nq::slurp $res] ne [nq::slurp $real_results]} { lappend why "results differ from the flow's $real_results" }
    if {![string match "*(2528 measurements)*" $gout]} { lappend why "not 2528 measurements" }
    lassign [xcheck $good] code out
    if {$code != 0 || ![string match "*2128 figures compared*0 disagreements*" $out]} { lappend why "xcheck exit $code: [string range $out end-300 end]" }
    case::report replay_good [expr {![llength $why]}] [join $why "; "]
}

# ---- the numpy cross-check on the replayed run, one thing changed --------------------------------
# name, edit of the copy c of the good tree (its run folder [rundir_of $c], its results), expected
# kind (error: exit 1, no crosscheck.tsv, the pattern; disagree: exit 1, a DISAGREE line with it)
set xcases {
    x_op_file_missing { file delete [file join [rundir_of $c] op_lo_128.dat] } error {missing op file}
    x_code_missing    { log_drop [file join [rundir_of $c] run.log] {^SETTING lo_64 } } error {['lo_64'] missing}
    x_current_garbled { op_edit [file join [rundir_of $c] op_lo_255.dat] vout_qp#branch { return 1.2.3 } } error {not a number}
    x_factor2         { tsv_edit [file join [results_of $c] sim_schematic_typ.tsv] rec c100 iout_in { expr {2 * $v} } } disagree {rec c100 - iout_in_uA}
    x_sense_swapped   {
        set p [file join [results_of $c] sim_schematic_typ.tsv]
        set text [string map {"\tiout_qp\t" "\tiout_b_qp\t" "\tiout_b_qp\t" "\tiout_qp\t"} [nq::slurp $p]]
        nq::spit $p $text
    } disagree {iout_qp_uA}
    x_exact_factor2   { tsv_edit [file join [results_of $c] sim_schematic_typ.tsv] lo c016 iout_b_ip { expr {2 * $v} } } disagree {lo c016 - iout_b_ip_uA}
}
foreach {name edit kind pattern} $xcases {
    if {![case::wanted $name]} continue
    if {!$good_ok} { case::report $name 0 "the good replay failed: [string range $gout end-300 end]"; continue }
    set c [file join $work $name]
    file copy $good $c
    if {[catch $edit err]} { case::report $name 0 "case setup: $err"; continue }
    # a stale verdict first: an input error must not leave it standing
    nq::spit [file join [results_of $c] crosscheck.tsv] "stale\n"
    lassign [xcheck $c] code out
    set why {}
    if {$code != 1} { lappend why "exit $code, expected 1" }
    if {$kind eq "error"} {
        if {![regexp -line "^ERROR: .*[regsub -all {\W} $pattern {\\&}]" $out]} { lappend why "no 'ERROR: ...$pattern': [string range $out end-300 end]" }
        if {[file exists [file join [results_of $c] crosscheck.tsv]]} { lappend why "crosscheck.tsv left" }
    } else {
        if {![regexp -line "^DISAGREE .*[regsub -all {\W} $pattern {\\&}]" $out]} { lappend why "no 'DISAGREE ...$pattern': [string range $out end-300 end]" }
    }
    case::report $name [expr {![llength $why]}] [join $why "; "]
}

# ---- figures on unequal arrays -------------------------------------------------------------------------
set fnames {f_agree_unequal f_min_for_max_fs f_min_for_max_dnl f_factor2_supply}
if {[llength [lmap n $fnames {expr {[case::wanted $n] ? $n : [continue]}}]]} {
    set u [tree unequal]
    foreach f [glob -directory [file join $u replay] op_lo_*.dat] {
        op_scale $f {vout_qn#branch} 1.05
        op_scale $f {voutb_qn#branch} 1.05
        op_scale $f {@n.xdut.xaqn.xu*.xm?.nsg13_lv_nmos\[ids\]} 1.05
        op_scale $f {@n.xdut.xaqn.xu05_*.xm?.nsg13_lv_nmos\[ids\]} 1.3
    }
    lassign [sim $u] code out
    set setup {}
    if {$code != 0} { set setup "sim exit $code: [string range $out end-300 end]" }
    # the check needs the sign-off files only for the rows it is not asked for: the four rows alone
    set rows dac_dnl,dac_monotonic,dac_full_scale,dac_supply_current
    if {$setup eq ""} {
        lassign [run_in $u $tclsh [file join $u flow check.tcl] dac_arrays --netlists schematic --gate schematic --rows $rows] code out
        if {$code != 0} { set setup "check exit $code: [string range $out end-300 end]" }
    }
    set checktsv [file join [results_of $u] check.tsv]
    # the figures' verdicts of the schematic typ lines of the rows: row -> {verdict tcl numpy}
    proc fig_verdicts {u} {
        set out {}
        foreach r [nq::read_tsv [file join [results_of $u] figures_xcheck.tsv]] {
            if {[dict get $r netlist] eq "schematic" && [dict get $r corner] eq "typ"} {
                dict set out [dict get $r row] [list [dict get $r verdict] [dict get $r figure_tcl] [dict get $r figure_numpy]]
            }
        }
        return $out
    }
    proc figures {u} { run_in $u [file join $u build venv-xcheck bin python] [file join $u crosscheck figures.py] dac_arrays }
    # check.tsv with one row's figure set to a value
    proc plant {u row value} {
        set out {}
        foreach l [split [nq::slurp [file join [results_of $u] check.tsv.good]] "\n"] {
            set f [split $l "\t"]
            if {[lindex $f 1] eq $row && [lindex $f 5] eq "schematic"} { lset f 6 $value }
            lappend out [join $f "\t"]
        }
        nq::spit [file join [results_of $u] check.tsv] [join $out "\n"]
    }
    if {$setup eq ""} { file copy -force $checktsv $checktsv.good }
    # each array's full scale (%) and worst DNL from the Tcl's built transfers, for the plants
    proc best_of {u} {
        set res {}
        foreach r [nq::read_tsv [file join [results_of $u] sim_schematic_typ.tsv]] {
            if {[dict get $r select] eq "rec"} { dict set res [dict get $r quantity] [scan [dict get $r weight] c%d] [dict get $r value] }
        }
        set fs {}; set dnl {}
        foreach a {ip in qp qn} {
            set t [lmap k [lsort -integer [dict keys [dict get $res iout_$a]]] {dict get $res iout_$a $k}]
            lappend fs [expr {100.0 * ([lindex $t 255] / 1.28e-3 - 1.0)}]
            set l [expr {([lindex $t 255] - [lindex $t 0]) / 255.0}]
            set d 0.0
            for {set k 1} {$k < 256} {incr k} { set d [expr {max($d, abs(([lindex $t $k] - [lindex $t $k-1]) / $l - 1.0))}] }
            lappend dnl $d
        }
        # the best: the full scale nearest 0 %, the least DNL
        set bestfs [lindex $fs 0]
        foreach x $fs { if {abs($x) < abs($bestfs)} { set bestfs $x } }
        return [list $bestfs [tcl::mathfunc::min {*}$dnl]]
    }
    foreach name $fnames {
        if {![case::wanted $name]} continue
        if {$setup ne ""} { case::report $name 0 "setup: $setup"; continue }
        set why {}
        switch -- $name {
            f_agree_unequal {
                file copy -force $checktsv.good $checktsv
                lassign [figures $u] code out
                set v [fig_verdicts $u]
                foreach row [split $rows ,] {
                    if {![dict exists $v $row] || [lindex [dict get $v $row] 0] ne "agree"} { lappend why "$row: [expr {[dict exists $v $row] ? [dict get $v $row] : {no line}}]" }
                }
                foreach r [nq::read_tsv $checktsv.good] {
                    if {[dict get $r id] in {dac_full_scale dac_dnl} && ![string match "array qn:*" [dict get $r note]]} { lappend why "[dict get $r id] worst '[dict get $r note]', not array qn" }
                }
            }
            f_min_for_max_fs - f_min_for_max_dnl - f_factor2_supply {
                lassign [best_of $u] bestfs bestdnl
                switch -- $name {
                    f_min_for_max_fs { set row dac_full_scale; plant $u $row $bestfs }
                    f_min_for_max_dnl { set row dac_dnl; plant $u $row $bestdnl }
                    f_factor2_supply {
                        set row dac_supply_current
                        set r [lsearch -inline -index 1 [lmap x [nq::read_tsv $checktsv.good] {list $x [dict get $x id]}] $row]
                        plant $u $row [expr {2 * [dict get [lindex $r 0] figure]}]
                    }
                }
                lassign [figures $u] code out
                set v [fig_verdicts $u]
                if {$code != 1} { lappend why "figures exit $code" }
                if {![dict exists $v $row] || [lindex [dict get $v $row] 0] ne "DISAGREE"} { lappend why "$row: [expr {[dict exists $v $row] ? [dict get $v $row] : {no line}}], expected DISAGREE" }
            }
        }
        case::report $name [expr {![llength $why]}] [join $why "; "]
    }
}

case::finish
