# The planted-fault runner on fake faults: a fault is caught only when the
# steps before the catching check pass and the check fails; a patch that does
# not apply or is missing, a crash before the check, or a passing check is a miss.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set here [file dirname [file normalize [info script]]]
set out [file join [nq::build tests] faults_runner.tsv]
file delete $out
catch {exec tclsh [file join [nq::root] tests faults run.tcl] --jobs 2 --list $here/list.tsv --out $out 2>@1} log
set got {}
if {[file exists $out]} { foreach r [nq::read_tsv $out] { dict set got [dict get $r fault] [dict get $r caught] } }
foreach {fault want} {caught yes check_passes no crash_before no not_applying no no_patch no patched_copy yes wrong_words no right_words yes} {
    set have [expr {[dict exists $got $fault] ? [dict get $got $fault] : "none"}]
    case::report $fault [expr {$have eq $want}] "caught=$have, wanted $want"
}
# a result of an earlier run must not survive a runner that stops early
nq::spit $out "fault\tcaught\twhy\ncaught\tyes\tstale\n"
catch {exec tclsh [file join [nq::root] tests faults run.tcl] --jobs 0 --list $here/list.tsv --out $out 2>@1}
case::report stale_result_removed [expr {![file exists $out]}] "$out survived a runner that stopped"
case::finish
