# The planted-fault runner on fake faults: a fault is caught only when the
# steps before the catching check pass and the check fails; a patch that does
# not apply or is missing, a crash before the check, or a passing check is a miss.
# The runner's exit code and last line both ways (all caught: exit 0, "faults: all
# caught"; some missed: exit 1, "faults: N not caught"), and a hanging fault ended by
# the poll limit: reported not caught, "timed out after N polls", its processes gone.
#   tclsh tests/cases/faults/run.tcl [case ...]
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set here [file dirname [file normalize [info script]]]
set runner [file join [nq::root] tests faults run.tcl]
set work [file join [nq::build tests] faults_runner]
file mkdir $work
# Run when one of the named cases is asked for.
proc when {names body} {
    foreach n $names { if {[case::wanted $n]} { uplevel #0 $body; return } }
}

# Run the fault runner with args in its own process group, at most `polls` half-second
# polls; a runner still running then is ended with its group. Returns {exit-code
# output}, exit code "none" when it had to be ended.
proc run_runner {tag polls args} {
    global runner work
    set log [file join $work $tag.log]
    set rcf [file join $work $tag.rc]
    file delete $log $rcf
    set sh "tclsh [list $runner] [join [lmap a $args {list $a}]] > [list $log] 2>&1; echo \$? > [list $rcf]"
    set pid [exec setsid sh -c $sh &]
    for {set i 0} {$i < $polls && ![file exists $rcf]} {incr i} { after 500 }
    if {![file exists $rcf]} {
        catch {exec kill -KILL -- -$pid}
        return [list none [expr {[file exists $log] ? [nq::slurp $log] : ""}]]
    }
    # the rc file may be seen before its line is written out
    for {set i 0} {$i < 20 && [string trim [nq::slurp $rcf]] eq ""} {incr i} { after 50 }
    return [list [string trim [nq::slurp $rcf]] [nq::slurp $log]]
}
proc results {out} {
    set got {}
    if {[file exists $out]} { foreach r [nq::read_tsv $out] { dict set got [dict get $r fault] [list [dict get $r caught] [dict get $r why]] } }
    return $got
}
proc last_line {text} { lindex [split [string trim $text] \n] end }

set list_cases {caught slow_caught check_passes crash_before not_applying no_patch patched_copy wrong_words right_words some_missed_exit_1}
when $list_cases {
    set out [file join $work list.tsv]
    lassign [run_runner list 240 --jobs 2 --list $here/list.tsv --out $out] code log
    set got [results $out]
    foreach {fault want} {caught yes slow_caught yes check_passes no crash_before no not_applying no no_patch no patched_copy yes wrong_words no right_words yes} {
        set have [expr {[dict exists $got $fault] ? [lindex [dict get $got $fault] 0] : "none"}]
        case::report $fault [expr {$have eq $want}] "caught=$have, wanted $want"
    }
    # five of the nine are missed: exit 1 and the count as the last line
    case::report some_missed_exit_1 [expr {$code eq "1" && [last_line $log] eq "faults: 5 not caught"}] \
        "exit $code, last line '[last_line $log]'; wanted exit 1 and 'faults: 5 not caught'"
}
when all_caught_exit_0 {
    set out [file join $work all_caught.tsv]
    lassign [run_runner all_caught 240 --jobs 2 --list $here/list.tsv --out $out caught patched_copy right_words] code log
    set got [results $out]
    set caught [lmap f {caught patched_copy right_words} {expr {[dict exists $got $f] ? [lindex [dict get $got $f] 0] : "none"}}]
    case::report all_caught_exit_0 [expr {$code eq "0" && [last_line $log] eq "faults: all caught"
        && $caught eq {yes yes yes} && [dict size $got] == 3}] \
        "exit $code, last line '[last_line $log]', caught $caught of [dict size $got] results; wanted exit 0, 'faults: all caught', yes yes yes of 3"
}
when {hang_timed_out hang_exit_1 hang_processes_gone} {
    set out [file join $work hang.tsv]
    set pidfile [file join [nq::root] build faults hang hang.pid]
    file delete $pidfile
    lassign [run_runner hang 20 --list $here/hang.tsv --out $out --max-polls 4] code log
    set got [results $out]
    set r [expr {[dict exists $got hang] ? [dict get $got hang] : {none none}}]
    case::report hang_timed_out [expr {[lindex $r 0] eq "no" && [string match "timed out after 4 polls*" [lindex $r 1]]}] \
        "result '$r', wanted no and 'timed out after 4 polls'"
    case::report hang_exit_1 [expr {$code eq "1" && [last_line $log] eq "faults: 1 not caught"}] \
        "exit $code, last line '[last_line $log]'; wanted exit 1 and 'faults: 1 not caught'"
    # the hanging step and its shell: gone (a zombie is gone), waited for by count
    set pids [expr {[file exists $pidfile] ? [string trim [nq::slurp $pidfile]] : ""}]
    set alive [case::still_running $pids]
    case::report hang_processes_gone [expr {[llength $pids] == 2 && ![llength $alive]}] \
        "process ids '$pids' (wanted two), still running: $alive"
    # what this case started and left running is ended here, by its ids
    foreach p $alive { catch {exec kill -KILL $p} }
}

# a result of an earlier run must not survive a runner that stops early
when stale_result_removed {
    set out [file join $work stale.tsv]
    nq::spit $out "fault\tcaught\twhy\ncaught\tyes\tstale\n"
    run_runner stale 40 --jobs 0 --list $here/list.tsv --out $out
    case::report stale_result_removed [expr {![file exists $out]}] "$out survived a runner that stopped"
}
# a list that holds no fault is no pass: the runner stops with its message and writes no result
when empty_list {
    set out [file join $work empty.tsv]
    set list [file join $work empty_list.tsv]
    nq::spit $list "# no fault\nfault\tpatch\tsteps\tcaught_by\texpect\n"
    nq::spit $out "fault\tcaught\twhy\ncaught\tyes\tstale\n"
    lassign [run_runner empty 40 --jobs 1 --list $list --out $out] code log
    case::report empty_list [expr {$code == 1 && [string match "*no fault in $list*" $log] && ![file exists $out]}] \
        "exit $code, result [expr {[file exists $out] ? {left} : {none}}]: $log"
}
case::finish
