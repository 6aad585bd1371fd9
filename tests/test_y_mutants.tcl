# The fixed list of mutants of the flow's own code (tests/mutants/*.patch): each
# applied to a copy of the tree must be killed by a test its header names (one of
# them prints FAIL there). A survivor fails this test run.
set jobs [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : [exec nproc]}]
set mutfile [file join [nq::build tests] mutants.tsv]
lassign [t::run tclsh [file join $t::root tests mutants run.tcl] --jobs $jobs --out $mutfile] code out
puts $out
set killed {}
if {[file exists $mutfile]} {
    foreach r [nq::read_tsv $mutfile] { dict set killed [dict get $r mutant] [list [dict get $r killed] [dict get $r why]] }
}
set listed [lsort [lmap p [glob -nocomplain -directory [file join $t::root tests mutants] *.patch] {file rootname [file tail $p]}]]
# the runner must end with a result for every mutant, exit 0 when all were killed and 1
# when one survived
t::test mutant/runner_ended_cleanly [list apply {{code out killed listed} {
    if {![llength $listed]} { error "no mutant in tests/mutants" }
    if {[lsort [dict keys $killed]] ne $listed} { error "results for '[lsort [dict keys $killed]]', the list has '$listed'" }
    set survived 0
    dict for {m r} $killed { if {[lindex $r 0] ne "yes"} { incr survived } }
    set want [expr {$survived ? 1 : 0}]
    if {$code != $want} { error "mutant runner exit $code with $survived survivors (wanted $want): [string range $out end-300 end]" }
    if {$survived && ![string match "*mutants: $survived survived*" $out]} { error "the runner did not say how many survived" }
    return 1
}} $code $out $killed $listed]
foreach m $listed {
    t::test mutant/$m [list apply {{m killed} {
        if {![dict exists $killed $m]} { error "no result" }
        lassign [dict get $killed $m] k why
        if {$k ne "yes"} { error "survived: $why" }
        return 1
    }} $m $killed]
}
