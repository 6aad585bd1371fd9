# run.tcl: the cell-agnostic simulation step (flow/sim.tcl with flow/lib/bench.tcl) on broken
# benches, and its Monte Carlo path on a small test cell.
#   tclsh tests/cases/bench_runner/run.tcl [case ...]
# Every case runs sim.tcl of its own copy of flow/ cells/ spec/ under
# build/tests/bench_runner/<case>/ (common.tcl roots every path at the copy: the project's
# build/ is never touched), schematic netlist, typ corner, 2 workers, with one thing changed.
#
# Failure cases (vga_slice, bench sp): exit 1, an 'ERROR: ' line with the message named below in
# the output (a Tcl crash -- "while executing" -- is never a catch), and no results file (nor a .tmp) of that
# netlist afterwards. A stale results file of an earlier run (sim_schematic_typ.tsv) is planted
# before each: a failed step must not leave it to be judged as this run's.
#   deck_missing            cells/vga_slice/bench_sp.cir removed
#   place_missing_<p>       the '*@begin <p>' / '*@end <p>' lines of place corner, dut, names removed
#   garbled_mark            '*@begn corner'
#   unclosed_mark           '*@end names' removed (the last place)
#   unknown_mark            place 'corners' (begin and end)
#   mark_twice              a second names place
#   end_without_begin       '*@begin names' removed
#   place_in_place          '*@begin names' moved inside the dut place
#   no_bench_done           'echo BENCH_DONE' removed
#   no_num_threads          'set num_threads=1' removed
#   temp_28, temp_twice     '.temp 28'; a second '.temp 27' line
#   vctl_list, vctl_count, weights_list
#                           one vctl of 'set vctls' changed, one dropped; a weight renamed
#   bias_vb2, bias_incm, bias_ibias, param_sel_p, alterparam_sel
#                           Vvb2, Vcm, Ibias, '.param sel_p_v', one 'alterparam sel_n_v' off
#                           bench.tsv (cell::check_deck)
#   seed_outside_place      a corner bench whose deck sets a seed outside a seed place
#   empty_wrdata            the deck empties ac_crossed_m3.dat with ngspice's shell command
#                           after the loop (truncate -s 0)
#   missing_wrdata          the deck removes op_straight_m5.dat (shell rm) after the loop
#   nan_wrdata              the deck writes 'nan' over one value of sp_straight_lo.dat
#   run_crash_subckt        a deck line calling a subcircuit that does not exist: ngspice fails
#   run_crash_signal        ngspice killed by SIGSEGV (a helper script the deck calls by shell
#                           kills its own ngspice process by id)
#   run_error_in_control    a .control line ngspice reports as an error (a vector that
#                           does not exist), the run otherwise complete
#   end_not_reached         'quit' before 'echo BENCH_DONE': the log lacks the end marker
#   run_timeout             timeout_s 2 in benches.tsv and a deck that waits 5 s (shell sleep)
#   setting_echo_removed    'echo SETTING ...' removed: no setting in the log
# benches.tsv garbled (each also with a planted stale results file, *_stale):
#   benches_unknown_netlist   netlists 'schematic,layout'
#   benches_mc_no_seed        mc_runs 3 with seed '-'
#   benches_same_run_name     a second bench making run typ
#   benches_mc_runs_nan       mc_runs 'three'
# Monte Carlo (cells/mc_probe, made in the copy: one rppd and one cap_cmim, bench 'mc' of 3
# runs at typ with res,cap mismatch, seed 1234):
#   mc_good           exit 0; results sim_schematic_mc01..03.tsv; each run's deck.cir shows
#                     'setseed 1234', 1235, 1236 in its seed place and the _mismatch sections of
#                     cornerRES.lib and cornerCAP.lib (typ sections of HBT and MOS); the three runs'
#                     input current and output at 19.0 GHz all differ
#   mc_repeat         a second run of the same copy gives the same three results files (fixed seeds)
#   mc_check          flow/check.tcl reads the three runs (a row of the probe in the copy's table)
#   mc_run_killed     run mc02 killed by SIGSEGV: exit 1, "1 of 3 ngspice runs failed", no results
#                     of mc01..03 (stale ones planted)
#   mc_run_error      run mc02 reports an ngspice error: exit 1, "mc02: ngspice reported", no results
#   mc_no_seed_place  the Monte Carlo deck without its seed place: exit 1, "needs the marked
#                     place 'seed'", no results
# Found by these cases in flow/sim.tcl (outside tests/; reported, the cases stay in and fail
# until it is fixed):
#   - nq::bench_text asks 'info procs cell::check_deck' inside namespace nq, which looks for
#     ::nq::cell::check_deck: the cell's deck check never runs, so vctl_list, bias_*,
#     param_sel_p and alterparam_sel pass the step (exit 0, results written) and vctl_count,
#     weights_list fail later for another reason. Fix: 'info procs ::cell::check_deck'.
#   - a garbled benches.tsv ends the step before the stale results of the netlist are removed
#     (benches_*_stale). Fix: on a bench_table error, delete results/sim_<netlist>_*.tsv(.tmp).
# Prints PASS <case> / FAIL <case> why; exits 1 on any unexpected outcome.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set root [nq::root]
set work [file join $root build tests bench_runner]
set tclsh [auto_execok tclsh]
file delete -force $work
file mkdir $work

# ---- the Monte Carlo test cell (written into each copy) ------------------------------------
set mc_files {
parts.txt {mc_probe
}
ports.txt {in out vee
}
mc_probe.spice {* mc_probe: a test cell of tests/cases/bench_runner (one rppd, one cap_cmim), never a design
.subckt mc_probe in out vee
XR1 in out vee rppd w=2u l=4u
XC1 out vee cap_cmim w=5u l=5u
.ends mc_probe
}
benches.tsv {# the Monte Carlo bench of the test cell: 3 runs at typ on rppd and cap_cmim mismatch
bench	deck	netlists	corners	mismatch	mc_runs	seed	timeout_s
mc	bench_mc.cir	schematic	typ	res,cap	3	1234	60
}
bench_mc.cir {* mc_probe bench mc: op and ac of an RC divider, one Monte Carlo draw per run
* ideal sources and an ideal 1 kohm load (bench elements)
*@begin corner
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
*@end corner
*@begin dut
.include mc_probe.spice
*@end dut
.temp 27
Xdut in out 0 mc_probe
Vin in 0 dc 1 ac 1
Rload out 0 1k
.control
set num_threads=1
*@begin seed
setseed 1
*@end seed
*@begin names
set tag = mc_probe_schematic_mc01
*@end names
set wr_singlescale
set wr_vecnames
reset
echo SETTING probe
op
wrdata op_probe.dat all
ac lin 3 17.8G 20.2G
wrdata ac_probe.dat v(out)
echo BENCH_DONE
.endc
.end
}
bench.tcl {# mc_probe: the test cell's code for its bench (tests/cases/bench_runner)
namespace eval cell {}
proc cell::measure {bench netlist run dir dut log} {
    set name [dict get $run name]
    set bylog [nq::log_by_setting $log]
    if {![dict exists $bylog probe]} { error "the log shows no setting probe" }
    set op [nq::read_wrdata [file join $dir op_probe.dat] 0]
    set i [expr {-[lindex [nq::get $op vin#branch op_probe.dat] 0]}]
    set ac [nq::read_wrdata [file join $dir ac_probe.dat] 1]
    set freqs [dict get [nq::conditions] frequencies_GHz]
    nq::check_freqs [dict get $ac scale] $freqs ac_probe.dat
    set m [list [list $netlist $name probe - - i_in_a [format %.9g $i]]]
    foreach f $freqs v [nq::get $ac v(out) ac_probe.dat] {
        lappend m [list $netlist $name probe - $f vout_db [format %.9g [nq::db $v]]]
    }
    return $m
}
}
rows.tcl {# mc_probe: the test cell's rows (tests/cases/bench_runner, mc_check)
namespace eval rows {}
proc rows::bench_of {} { return {probe_current mc} }
proc rows::complete {bench n c} {
    check::m $n $c probe - - i_in_a
    foreach f $::freqs { check::m $n $c probe - $f vout_db }
}
proc rows::crosscheck_need {n runs} { return 0 }
proc rows::row_probe_current {n c} {
    check::item probe_current - $c - $n [expr {1000.0 * [check::m $n $c probe - - i_in_a]}] ""
}
}
}

# a fresh copy of the tree for one case, with the test cell
proc tree {name} {
    set t [file join $::work $name]
    file mkdir $t
    foreach d {flow cells spec} { file copy [file join $::root $d] $t }
    file mkdir [file join $t cells mc_probe]
    foreach {f text} $::mc_files { nq::spit [file join $t cells mc_probe $f] $text }
    return $t
}
proc results_of {t design} { return [file join $t build $design results] }
proc rundir {t design bench run} { return [file join $t build $design sim $bench schematic $run] }
# run the copy's sim.tcl; returns {exit-code output}
proc sim {t design args} {
    return [case::run $::tclsh [file join $t flow sim.tcl] $design schematic --workers 2 {*}$args]
}

# edits of a copy's file; each must change something
proc edit {path re sub} {
    set text [nq::slurp $path]
    if {![regsub -all -line $re $text $sub new]} { error "pattern $re not in $path" }
    nq::spit $path $new
}
proc drop {path re} { edit $path "$re\n" "" }
proc deck {t} { return [file join $t cells vga_slice bench_sp.cir] }
proc mcdeck {t} { return [file join $t cells mc_probe bench_mc.cir] }
proc benches {t} { return [file join $t cells vga_slice benches.tsv] }
# a helper script the deck calls with ngspice's shell command (absolute path, no '$' in the deck:
# the control language would take it for a variable)
proc helper {t name text} {
    set p [file join $t $name]
    nq::spit $p $text
    return $p
}
# kills the ngspice process that runs it: its nearest ancestor named ngspice, by id
set kill_script {p=$PPID
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do p=$(awk '{print $4}' /proc/$p/stat); done
[ "$p" -gt 1 ] && kill -SEGV "$p"
}

# ---- failure cases -------------------------------------------------------------------------------
# name  design  stale-runs  pattern  setup script (variable t: the copy; may set 'extra' args)
set cases {
    {deck_missing vga_slice typ "bench deck missing: " {file delete [deck $t]}}
    {place_missing_corner vga_slice typ "marked place 'corner' missing" {drop [deck $t] {^\*@(begin|end) corner}}}
    {place_missing_dut vga_slice typ "marked place 'dut' missing" {drop [deck $t] {^\*@(begin|end) dut}}}
    {place_missing_names vga_slice typ "the deck uses {\$tag} but has no marked place 'names'" {drop [deck $t] {^\*@(begin|end) names}}}
    {garbled_mark vga_slice typ "garbled mark '*@begn corner'" {edit [deck $t] {^\*@begin corner$} {*@begn corner}}}
    {unclosed_mark vga_slice typ "place names has no '*@end names'" {drop [deck $t] {^\*@end names}}}
    {unknown_mark vga_slice typ "unknown marked place 'corners'" {edit [deck $t] {^\*@(begin|end) corner$} {*@\1 corners}}}
    {mark_twice vga_slice typ "place names marked twice" {edit [deck $t] {^(\*@end names)$} "\\1\n*@begin names\nset tag = again\n*@end names"}}
    {end_without_begin vga_slice typ "end of place names without its begin" {drop [deck $t] {^\*@begin names}}}
    {place_in_place vga_slice typ "place names begins inside place dut" {
        drop [deck $t] {^\*@begin names}
        edit [deck $t] {^(\*@begin dut)$} "\\1\n*@begin names"}}
    {no_bench_done vga_slice typ "no end marker 'echo BENCH_DONE'" {drop [deck $t] {^echo BENCH_DONE}}}
    {no_num_threads vga_slice typ "the .control section must 'set num_threads=1'" {drop [deck $t] {^set num_threads=1}}}
    {temp_28 vga_slice typ "needs one '.temp 27' line (spec/operating.tsv)" {edit [deck $t] {^\.temp 27$} {.temp 28}}}
    {temp_twice vga_slice typ "needs one '.temp 27' line (spec/operating.tsv)" {edit [deck $t] {^\.temp 27$} ".temp 27\n.temp 27"}}
    {vctl_list vga_slice typ "vctl 1.51 in the deck, bench.tsv gives 1.50833" {edit [deck $t] {^(set vctls = \( 1\.4) 1\.50833 } {\1 1.51 }}}
    {vctl_count vga_slice typ "'set vctls = ( ... )' does not list 7 values" {edit [deck $t] {^(set vctls = \( 1\.4) 1\.50833 } {\1 }}}
    {weights_list vga_slice typ "'set weights = ( ... )' is not 'hi m1 m2 m3 m4 m5 lo' (bench.tsv)" {edit [deck $t] {^(set weights = \( hi m1 m2) m3 } {\1 mid }}}
    {bias_vb2 vga_slice typ "vb2 in the deck is not bench.tsv's vb2_V" {edit [deck $t] {^Vvb2 vb2 0 1\.75$} {Vvb2 vb2 0 1.80}}}
    {bias_incm vga_slice typ "input common mode in the deck is not bench.tsv's vin_cm_V" {edit [deck $t] {^Vcm incm 0 1\.25$} {Vcm incm 0 1.2}}}
    {bias_ibias vga_slice typ "ibias in the deck is not bench.tsv's ibias_A" {edit [deck $t] {^Ibias 0 ibias 0\.3e-3$} {Ibias 0 ibias 0.35e-3}}}
    {param_sel_p vga_slice typ ".param sel_p_v=2.2, bench.tsv gives 2.3" {edit [deck $t] {^\.param sel_p_v=2\.3 } {.param sel_p_v=2.2 }}}
    {alterparam_sel vga_slice typ "alterparam sel_n_v = 2.2 is neither select level of bench.tsv" {edit [deck $t] {^(\s*alterparam sel_n_v =) 2\.3$} {\1 2.2}}}
    {seed_outside_place vga_slice typ "1 setseed lines, a corner run needs 0 (the seed place only)" {
        edit [deck $t] {^(set num_threads=1)$} "\\1\nsetseed 1"}}
    {empty_wrdata vga_slice typ "ngspice output empty: " {
        set extra_pattern ac_crossed_m3.dat
        edit [deck $t] {^(echo BENCH_DONE)$} "shell truncate -s 0 ac_crossed_m3.dat\n\\1"}}
    {missing_wrdata vga_slice typ "ngspice output missing: " {
        set extra_pattern op_straight_m5.dat
        edit [deck $t] {^(echo BENCH_DONE)$} "shell rm op_straight_m5.dat\n\\1"}}
    {nan_wrdata vga_slice typ "not a finite number" {
        set extra_pattern sp_straight_lo.dat
        set h [helper $t nan.sh "sed -i '2s/^\\( *\[^ \]*\\) *\[^ \]*/\\1 nan/' sp_straight_lo.dat\n"]
        edit [deck $t] {^(echo BENCH_DONE)$} "shell sh $h\n\\1"}}
    {run_crash_subckt vga_slice typ "1 of 1 ngspice runs failed" {
        set extra_pattern "ngspice ended: CHILDSTATUS"
        edit [deck $t] {^(Vcc vcc 0 2\.5)$} "\\1\nXbad vcc 0 nokit_subckt"}}
    {run_crash_signal vga_slice typ "1 of 1 ngspice runs failed" {
        set extra_pattern "ngspice ended: CHILDKILLED"
        set h [helper $t kill.sh $kill_script]
        edit [deck $t] {^(echo BENCH_DONE)$} "shell sh $h\n\\1"}}
    {run_error_in_control vga_slice typ "ngspice reported: " {
        edit [deck $t] {^(echo BENCH_DONE)$} "let nokit_vec = v(nokit_node)\n\\1"}}
    {end_not_reached vga_slice typ "the deck did not reach its end" {
        edit [deck $t] {^(echo BENCH_DONE)$} "quit\n\\1"}}
    {run_timeout vga_slice typ "timeout: killed after the wall-clock limit" {
        edit [benches $t] {\t600$} "\t2"
        edit [deck $t] {^(echo BENCH_DONE)$} "shell sleep 5\n\\1"}}
    {setting_echo_removed vga_slice typ "the log shows no setting straight_hi (echo SETTING straight_hi)" {
        drop [deck $t] {^\s*echo SETTING .*}}}
    {benches_unknown_netlist vga_slice {} "netlist 'layout' is not schematic or extracted" {
        edit [benches $t] {^sp\tbench_sp\.cir\tschematic,extracted\t} "sp\tbench_sp.cir\tschematic,layout\t"}}
    {benches_unknown_netlist_stale vga_slice typ "netlist 'layout' is not schematic or extracted" {
        edit [benches $t] {^sp\tbench_sp\.cir\tschematic,extracted\t} "sp\tbench_sp.cir\tschematic,layout\t"}}
    {benches_mc_no_seed vga_slice {} "a Monte Carlo bench needs a whole-number seed" {
        edit [benches $t] {^(sp\t.*)$} "\\1\nmc\tbench_sp.cir\tschematic\ttyp\tres,cap\t3\t-\t600"}}
    {benches_mc_no_seed_stale vga_slice typ "a Monte Carlo bench needs a whole-number seed" {
        edit [benches $t] {^(sp\t.*)$} "\\1\nmc\tbench_sp.cir\tschematic\ttyp\tres,cap\t3\t-\t600"}}
    {benches_same_run_name vga_slice {} "run name typ made by two benches" {
        edit [benches $t] {^(sp\t.*)$} "\\1\nsp2\tbench_sp.cir\tschematic\ttyp\t-\t0\t-\t600"}}
    {benches_same_run_name_stale vga_slice typ "run name typ made by two benches" {
        edit [benches $t] {^(sp\t.*)$} "\\1\nsp2\tbench_sp.cir\tschematic\ttyp\t-\t0\t-\t600"}}
    {benches_mc_runs_nan vga_slice {} "mc_runs 'three' is not 0..99" {
        edit [benches $t] {^(sp\t.*)$} "\\1\nmc\tbench_sp.cir\tschematic\ttyp\tres,cap\tthree\t1234\t600"}}
    {benches_mc_runs_nan_stale vga_slice typ "mc_runs 'three' is not 0..99" {
        edit [benches $t] {^(sp\t.*)$} "\\1\nmc\tbench_sp.cir\tschematic\ttyp\tres,cap\tthree\t1234\t600"}}
    {mc_run_killed mc_probe {mc01 mc02 mc03} "1 of 3 ngspice runs failed" {
        set extra_pattern "mc02: ngspice ended: CHILDKILLED"
        set h [helper $t kill.sh $kill_script]
        edit [mcdeck $t] {^(echo BENCH_DONE)$} "strcmp notmc02 \$tag mc_probe_schematic_mc02\nif \$notmc02 = 0\n  shell sh $h\nend\n\\1"}}
    {mc_run_error mc_probe {mc01 mc02 mc03} "mc02: ngspice reported: " {
        edit [mcdeck $t] {^(echo BENCH_DONE)$} "strcmp notmc02 \$tag mc_probe_schematic_mc02\nif \$notmc02 = 0\n  let nokit_vec = v(nokit_node)\nend\n\\1"}}
    {mc_no_seed_place mc_probe {mc01 mc02 mc03} "a Monte Carlo bench needs the marked place 'seed'" {
        drop [mcdeck $t] {^\*@(begin|end) seed}}}
}

foreach c $cases {
    lassign $c name design stale pattern script
    if {![case::wanted $name]} continue
    set t [tree $name]
    set extra_pattern ""
    if {[catch {eval $script} err]} { case::report $name 0 "case setup: $err"; continue }
    set res [results_of $t $design]
    file mkdir $res
    foreach run $stale {
        nq::write_meas [file join $res sim_schematic_$run.tsv] [list [list schematic $run stale - - planted 1]]
    }
    lassign [sim $t $design --corners typ] code out
    set out [string trim $out]
    set left [glob -nocomplain -tails -directory $res sim_schematic_*.tsv*]
    set why {}
    if {$code != 1} { lappend why "exit $code (expected 1)" }
    if {[string first "while executing" $out] >= 0} { lappend why "a Tcl crash" }
    if {![regexp -line {^ERROR: } $out]} { lappend why "no 'ERROR: ' line (the step's own stop, nq::die)" }
    foreach p [list $pattern $extra_pattern] {
        if {$p ne "" && [string first $p $out] < 0} { lappend why "output lacks '$p'" }
    }
    if {[llength $left]} {
        lappend why "results left: [join [lsort $left] { }][expr {[llength $stale] ? { (stale ones were planted)} : {}}]"
    }
    set msg [join $why "; "]
    if {[llength $why]} { append msg "; output: [string range [string map {"\n" " | "} $out] end-300 end]" }
    case::report $name [expr {![llength $why]}] $msg
}

# ---- Monte Carlo: the good path -------------------------------------------------------------------
# the measurements of one results file: {select weight freq quantity} -> value
proc meas_of {path} {
    set m {}
    foreach r [nq::read_tsv $path] {
        dict set m [list [dict get $r select] [dict get $r weight] [dict get $r freq_GHz] [dict get $r quantity]] [dict get $r value]
    }
    return $m
}
if {[case::wanted mc_good] || [case::wanted mc_repeat] || [case::wanted mc_check]} {
    set t [tree mc_good]
    lassign [sim $t mc_probe --corners typ] code out
    set res [results_of $t mc_probe]
    set why {}
    if {$code != 0} { lappend why "exit $code: [string range [string map {"\n" " | "} $out] end-300 end]" }
    set values {}
    foreach k {1 2 3} {
        set run [format mc%02d $k]
        set f [file join $res sim_schematic_$run.tsv]
        if {![file exists $f]} { lappend why "no results $f"; continue }
        set m [meas_of $f]
        foreach key [list {probe - - i_in_a} {probe - 19.0 vout_db}] {
            if {![dict exists $m $key]} { lappend why "$run: no $key" } else { dict lappend values $key [dict get $m $key] }
        }
        set dk [file join [rundir $t mc_probe mc $run] deck.cir]
        if {![file exists $dk]} { lappend why "no deck $dk"; continue }
        set text [nq::slurp $dk]
        set seed [expr {1234 + $k - 1}]
        if {![regexp "\n\\*@begin seed\nsetseed $seed\n\\*@end seed\n" $text]} { lappend why "$run: the deck's seed place is not 'setseed $seed'" }
        if {[llength [regexp -all -inline -line {^setseed } $text]] != 1} { lappend why "$run: not one setseed line" }
        foreach {lib sec} {cornerHBT.lib hbt_typ cornerMOSlv.lib mos_tt cornerRES.lib res_typ_mismatch cornerCAP.lib cap_typ_mismatch} {
            if {![regexp -line "^\\.lib \\S+/$lib $sec\$" $text]} { lappend why "$run: deck lacks '.lib .../$lib $sec'" }
        }
        if {![regexp -line "^set tag = mc_probe_schematic_$run\$" $text]} { lappend why "$run: deck's tag is not mc_probe_schematic_$run" }
    }
    dict for {key vs} $values {
        if {[llength $vs] != 3 || [llength [lsort -unique -real $vs]] != 3} { lappend why "$key not three different values over the runs: $vs" }
    }
    # the folders of exactly the three runs
    set runs [lsort [glob -nocomplain -tails -directory [file join $t build mc_probe sim mc schematic] *]]
    if {$runs ne {mc01 mc02 mc03}} { lappend why "run folders '$runs', expected mc01 mc02 mc03" }
    if {[case::wanted mc_good]} { case::report mc_good [expr {![llength $why]}] [join $why "; "] }
    set first {}
    foreach k {1 2 3} {
        set f [file join $res sim_schematic_mc0$k.tsv]
        dict set first $k [expr {[file exists $f] ? [nq::slurp $f] : ""}]
    }

    if {[case::wanted mc_repeat]} {
        # fixed seeds: a second run of the same copy writes the same numbers
        lassign [sim $t mc_probe --corners typ] code out
        set why {}
        if {$code != 0} { lappend why "second run exit $code" }
        foreach k {1 2 3} {
            set f [file join $res sim_schematic_mc0$k.tsv]
            set now [expr {[file exists $f] ? [nq::slurp $f] : ""}]
            if {$now eq "" || $now ne [dict get $first $k]} { lappend why "mc0$k differs between two runs of the same seeds" }
        }
        case::report mc_repeat [expr {![llength $why]}] [join $why "; "]
    }

    if {[case::wanted mc_check]} {
        # the check reads every run of the Monte Carlo bench (one info row of the probe in the copy's table)
        set tab [file join $t spec table.tsv]
        nq::spit $tab "[nq::slurp $tab]mc_probe\tprobe_current\tinfo\tinput current of the test probe (tests/cases/bench_runner)\tmA\t-\t-\ttest\n"
        set ledger [file join $t empty_ledger.tsv]
        nq::spit $ledger "block\tid\trelation\tlimit\tmet_in\n"
        lassign [case::run $tclsh [file join $t flow check.tcl] mc_probe --netlists schematic --gate schematic --ledger $ledger] code out
        set why {}
        if {$code != 0} { lappend why "exit $code: [string range [string map {"\n" " | "} $out] end-300 end]" }
        set items {}
        set ck [file join $res check.tsv]
        if {[file exists $ck]} {
            foreach r [nq::read_tsv $ck] { if {[dict get $r id] eq "probe_current"} { dict set items [dict get $r corner] [dict get $r figure] } }
        }
        if {[lsort [dict keys $items]] ne {mc01 mc02 mc03}} { lappend why "probe_current items of runs '[dict keys $items]', expected mc01 mc02 mc03" }
        case::report mc_check [expr {![llength $why]}] [join $why "; "]
    }
}
case::finish
