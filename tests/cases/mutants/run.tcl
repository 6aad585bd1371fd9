# The mutant runner (tests/mutants/run.tcl) on fake mutants (patches/): each adds a
# small case runner or test file to its copy that prints the verdict the case wants.
# A mutant is killed only when a named test prints FAIL; a pass, a named test that
# prints nothing, a crashed runner, a hang, a patch that does not apply and a bad
# header are survivals, each with its own reason. The runner's exit code follows.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set here [file dirname [file normalize [info script]]]
set runner [file join [nq::root] tests mutants run.tcl]
set work [file join [nq::build tests] mutant_cases]
set out [file join $work result.tsv]
file delete -force $work
file mkdir $work

proc run_mutants {args} {
    file delete $::out
    lassign [case::run tclsh $::runner --dir [file join $::here patches] --work [file join $::work copies] \
        --out $::out {*}$args] code log
    set got {}
    if {[file exists $::out]} {
        foreach r [nq::read_tsv $::out] { dict set got [dict get $r mutant] [list [dict get $r killed] [dict get $r why]] }
    }
    return [list $code $log $got]
}

# every fake mutant in one run: verdict and the words of its reason
lassign [run_mutants --jobs 2 --max-polls 8] code log got
foreach {m want words} {
    killed          yes "killed by cases/zzfake/marker"
    one_of_two      yes "killed by cases/zzfake/other"
    testfile        yes "killed by tests/test_zzfake.tcl:fake/*"
    survives        no  "every named test passed"
    testfile_passes no  "every named test passed"
    silent          no  "no verdict printed by cases/zzfake/marker"
    crash           no  "no verdict printed by cases/zzfake/marker"
    hang            no  "had not ended after 8 polls"
    not_applying    no  "patch does not apply"
    no_killed_by    no  "bad header: no_killed_by.patch: no '# killed by:' test"
    no_bug_line     no  "bad header: no_bug_line.patch: no '# deliberate test bug:' line"
    bad_test_form   no  "is neither cases/<step>/<case> nor tests/<file>.tcl:<name>"
} {
    if {![dict exists $got $m]} { case::report $m 0 "no result (exit $code): [string range $log end-300 end]"; continue }
    lassign [dict get $got $m] k why
    case::report $m [expr {$k eq $want && [string first $words $why] >= 0}] "killed=$k ($why), wanted $want with '$words'"
}
# the whole run: 9 survivors, exit 1, and the count said
case::report exit_with_survivors [expr {$code == 1 && [string match "*mutants: 9 survived*" $log]}] \
    "exit $code: [string range $log end-200 end]"
# the hang's processes are gone: its runner and the child it slept in (their ids in hang.pid;
# looked up by id, as other runs on the machine may run the same command)
set pidfile [file join $work copies hang tree hang.pid]
if {![file exists $pidfile]} {
    case::report hang_processes_ended 0 "no $pidfile: the hanging runner did not start"
} else {
    set pids [string trim [nq::slurp $pidfile]]
    set alive [case::still_running $pids]
    case::report hang_processes_ended [expr {[llength $pids] == 2 && ![llength $alive]}] "process ids '$pids' (wanted two), still running: $alive"
    # what this case started and left running is ended here, by its ids
    foreach p $alive { catch {exec kill -KILL $p} }
}

# only killed mutants: exit 0 and "all killed"
lassign [run_mutants --jobs 2 killed testfile] code log got
case::report exit_all_killed [expr {$code == 0 && [string match "*mutants: all killed*" $log]
    && [dict size $got] == 2}] "exit $code, [dict size $got] results: [string range $log end-200 end]"
# one survivor among killed ones: exit 1
lassign [run_mutants --jobs 1 killed survives] code log got
case::report exit_one_survivor [expr {$code == 1 && [string match "*mutants: 1 survived*" $log]}] \
    "exit $code: [string range $log end-200 end]"
# a mutant the folder does not have, and a bad --jobs: the runner stops with its message and
# leaves no result of an earlier run behind
nq::spit $out "mutant\tkilled\twhy\nkilled\tyes\tstale\n"
lassign [case::run tclsh $runner --dir [file join $here patches] --work [file join $work copies] --out $out nosuch] code log
case::report unknown_mutant [expr {$code == 1 && [string match "*no such mutant: nosuch*" $log] && ![file exists $out]}] \
    "exit $code: $log"
nq::spit $out "mutant\tkilled\twhy\nkilled\tyes\tstale\n"
lassign [case::run tclsh $runner --dir [file join $here patches] --work [file join $work copies] --out $out --jobs 0] code log
case::report bad_jobs [expr {$code == 1 && [string match "*--jobs needs a whole number*" $log] && ![file exists $out]}] \
    "exit $code: $log"
# an empty folder of patches is no pass
file mkdir [file join $work empty]
lassign [case::run tclsh $runner --dir [file join $work empty] --work [file join $work copies] --out $out] code log
case::report no_mutant [expr {$code == 1 && [string match "*no mutant (*.patch) in*" $log] && ![file exists $out]}] \
    "exit $code: $log"
case::finish
