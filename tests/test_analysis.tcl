# The hand analysis (analysis/run.tcl) regenerated into build/ and compared with the committed
# analysis/REPORT.md: any difference fails, so the report cannot go stale. Then its numpy/scikit-rf
# recomputation (crosscheck/analysis.py). Runs after test_1_flow (the floor plan reads the slice's
# measured box, written by the flow's area step).
set workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : [exec nproc]}]
set built_report [file join $t::root build analysis REPORT.md]
set committed [file join $t::root analysis REPORT.md]

t::test analysis/runs {
    file delete $built_report
    t::expect_exit 0 tclsh [file join $t::root analysis run.tcl] --report $built_report --compare $committed --workers $workers
}
t::test analysis/report_equals_committed {
    if {![file exists $committed]} { error "no committed analysis/REPORT.md" }
    if {![file exists $built_report]} { error "the analysis wrote no report" }
    set a [split [nq::slurp $committed] \n]
    set b [split [nq::slurp $built_report] \n]
    foreach x $a y $b n [lsearch -all $a *] {
        if {$x ne $y} { error "line [expr {$n + 1}] differs: committed '$x', regenerated '$y' (make analysis, then commit)" }
    }
    if {[llength $a] != [llength $b]} { error "committed [llength $a] lines, regenerated [llength $b]" }
    return 1
}
t::test analysis/crosscheck {
    t::expect_exit 0 [file join $t::root build venv-xcheck bin python] [file join $t::root crosscheck analysis.py]
}
# every analysis item that spec/built.tsv names is recorded as pass, but the 35 uA LSB verdict, which
# the DAC section records either way (it stays on the unmet list while it is FAIL)
t::test analysis/evidence_recorded {
    set have {}
    foreach f {evidence.tsv crosscheck.tsv} {
        foreach r [nq::read_tsv [file join $t::root build analysis results $f]] {
            dict set have [dict get $r item] [dict get $r status]
        }
    }
    foreach r [nq::read_tsv [file join $t::root spec built.tsv]] {
        foreach e [dict get $r evidence] {
            if {![string match analysis:* $e]} continue
            set item [string range $e 9 end]
            if {![dict exists $have $item]} { error "analysis item $item not recorded" }
            if {$item ne "lsb35" && [dict get $have $item] ne "pass"} { error "analysis item $item: [dict get $have $item]" }
        }
    }
    return 1
}
