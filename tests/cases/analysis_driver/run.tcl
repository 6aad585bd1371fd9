# run.tcl: the analysis driver (analysis/run.tcl) on stub sections.
#   tclsh tests/cases/analysis_driver/run.tcl
# Each case is a copy of the driver (analysis/run.tcl, analysis/lib.tcl, flow/lib/common.tcl) in a git
# repository of its own under build/tests/analysis_driver/<case>, with stub section scripts that write
# what the case asks. Expected: good stubs give a report with every section in order under the header
# naming the inputs' commit; a section that fails, or leaves section.md or figures.tsv missing or
# malformed, ends the driver with exit 1, no report and no evidence file; --compare records
# report_current pass only for an identical report.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set work [file join [nq::root] build tests analysis_driver]
file delete -force $work
set sections {marchand polyphase dac stack budget area constellation branch_search}

# a stub section: writes section.md "## <name>" and figures.tsv, unless the case says otherwise
proc stub {name how} {
    set md "## $name\\n\\nstub text\\n"
    set figs "name\\tvalue\\tunit\\tnote\\nx\\t1\\t1\\tstub\\n"
    switch -- $how {
        fail      { return "puts stderr {ERROR: stub failure}; exit 1" }
        no_md     { set md "" }
        no_figs   { set figs "" }
        bad_title { set md "# $name\\n" }
        nan_fig   { set figs "name\\tvalue\\tunit\\tnote\\nx\\tnan\\t1\\tstub\\n" }
    }
    set s "set out \[lindex \$argv 1\]\n"
    if {$md ne ""} { append s "set f \[open \[file join \$out section.md\] w\]; puts -nonewline \$f \"$md\"; close \$f\n" }
    if {$figs ne ""} { append s "set f \[open \[file join \$out figures.tsv\] w\]; puts -nonewline \$f \"$figs\"; close \$f\n" }
    if {$how eq "evidence"} {
        append s "set f \[open \[file join \$out evidence.tsv\] w\]; puts -nonewline \$f \"item\\tstatus\\tnote\\nrms_tcl\\tpass\\tstub\\n\"; close \$f\n"
    }
    return $s
}
proc tree {case {special {}}} {
    set d [file join $::work $case]
    file mkdir $d/analysis $d/flow/lib
    file copy [file join [nq::root] analysis run.tcl] [file join [nq::root] analysis lib.tcl] $d/analysis
    file copy [file join [nq::root] flow lib common.tcl] [file join [nq::root] flow lib judge.tcl] $d/flow/lib
    foreach s $::sections {
        set how [expr {[dict exists $special $s] ? [dict get $special $s] : "good"}]
        nq::spit $d/analysis/$s.tcl [stub $s $how]
    }
    set here [pwd]; cd $d
    exec git init -q . ; exec git -c user.email=t@t -c user.name=t add -A
    exec git -c user.email=t@t -c user.name=t commit -qm stubs
    cd $here
    return $d
}
proc drive {d args} {
    # the stale evidence an earlier run left must not survive
    nq::spit $d/build/analysis/results/evidence.tsv "item\tstatus\tnote\nrms_tcl\tpass\tstale\n"
    return [case::run tclsh $d/analysis/run.tcl --report $d/REPORT.md {*}$args]
}

set d [tree good {branch_search evidence}]
lassign [drive $d] code out
set ok [expr {$code == 0 && [file exists $d/REPORT.md]}]
if {$ok} {
    set text [nq::slurp $d/REPORT.md]
    set commit [string trim [exec git -C $d log -1 --format=%h]]
    set pos -1
    foreach s $sections {
        set p [string first "## $s\n" $text]
        if {$p <= $pos} { set ok 0 }
        set pos $p
    }
    if {![string match "*from the inputs of commit $commit\n*" $text]} { set ok 0 }
    set ev [nq::read_tsv $d/build/analysis/results/evidence.tsv]
    set items [lmap r $ev {dict get $r item}]
    if {"section_branch_search" ni $items || [lsearch -exact $items rms_tcl] < 0} { set ok 0 }
    foreach r $ev { if {[dict get $r item] eq "rms_tcl" && ![string match "branch_search: *" [dict get $r note]]} { set ok 0 } }
}
case::report good_report_in_order $ok "exit $code: $out"

foreach {case how pattern} {
    section_fails fail      "*section dac failed*"
    no_section_md no_md     "*section dac output missing*section.md*"
    no_figures    no_figs   "*section dac output missing*figures.tsv*"
    bad_title     bad_title "*section.md does not start with*"
    nan_figure    nan_fig   "*section dac*not a finite number*figure x*"
} {
    set d [tree $case [list dac $how]]
    lassign [drive $d] code out
    case::report $case [expr {$code != 0 && [string match $pattern $out] && ![file exists $d/REPORT.md]
        && ![file exists $d/build/analysis/results/evidence.tsv]}] "exit $code: $out"
}
# a section missing from the tree
set d [tree missing_script]
file delete $d/analysis/stack.tcl
lassign [drive $d] code out
case::report missing_section_script [expr {$code != 0 && [string match "*section script missing*stack.tcl*" $out]}] "exit $code: $out"

# --compare: identical -> pass, one character changed -> FAIL
set d [tree compare]
lassign [drive $d] code out
file copy -force $d/REPORT.md $d/committed.md
lassign [drive $d --compare $d/committed.md] code out
set st [lmap r [nq::read_tsv $d/build/analysis/results/evidence.tsv] {expr {[dict get $r item] eq "report_current" ? [dict get $r status] : [continue]}}]
case::report compare_identical_pass [expr {$code == 0 && $st eq "pass"}] "exit $code, status '$st': $out"
nq::spit $d/committed.md [string map {"stub text" "stub texT"} [nq::slurp $d/committed.md]]
lassign [drive $d --compare $d/committed.md] code out
set st [lmap r [nq::read_tsv $d/build/analysis/results/evidence.tsv] {expr {[dict get $r item] eq "report_current" ? [dict get $r status] : [continue]}}]
case::report compare_changed_FAIL [expr {$code == 0 && $st eq "FAIL"}] "exit $code, status '$st': $out"
file delete $d/committed.md
lassign [drive $d --compare $d/committed.md] code out
set st [lmap r [nq::read_tsv $d/build/analysis/results/evidence.tsv] {expr {[dict get $r item] eq "report_current" ? [dict get $r status] : [continue]}}]
case::report compare_missing_FAIL [expr {$code == 0 && $st eq "FAIL"}] "exit $code, status '$st': $out"

# an uncommitted change to an input is named in the header
set d [tree dirty]
nq::spit $d/analysis/area.tcl "[nq::slurp $d/analysis/area.tcl]\n# changed\n"
lassign [drive $d] code out
case::report uncommitted_input_named [expr {$code == 0 && [string match "*+ uncommitted changes*" [nq::slurp $d/REPORT.md]]}] "exit $code: $out"
case::finish
