# The fixed list of planted faults (tests/faults/faults.tsv): each applied to a
# copy of the tree must be caught by its named check.
set jobs [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : [exec nproc]}]
lassign [t::run tclsh [file join $t::root tests faults run.tcl] --jobs $jobs] code out
puts $out
set resfile [file join [nq::results vga_slice] faults.tsv]
set caught {}
if {[file exists $resfile]} {
    foreach r [nq::read_tsv $resfile] { dict set caught [dict get $r fault] [list [dict get $r caught] [dict get $r why]] }
}
# the runner itself must end cleanly: a crash is never a pass of the faults. It exits 0 when
# every fault was caught and 1 when one was not (a listed miss), with a result for every fault
set listed [lmap r [nq::read_tsv [file join $t::root tests faults faults.tsv]] {dict get $r fault}]
t::test fault/runner_ended_cleanly [list apply {{code out caught listed} {
    if {[lsort [dict keys $caught]] ne [lsort $listed]} { error "results for '[lsort [dict keys $caught]]', the list has '[lsort $listed]'" }
    set missed 0
    dict for {f r} $caught { if {[lindex $r 0] ne "yes"} { incr missed } }
    set want [expr {$missed ? 1 : 0}]
    if {$code != $want} { error "fault runner exit $code with $missed missed (wanted $want): [string range $out end-300 end]" }
    if {$missed && ![string match "*faults: $missed not caught*" $out]} { error "the runner did not say how many it missed" }
    return 1
}} $code $out $caught $listed]
foreach r [nq::read_tsv [file join $t::root tests faults faults.tsv]] {
    set f [dict get $r fault]
    t::test fault/$f [list apply {{f caught} {
        if {![dict exists $caught $f]} { error "no result" }
        lassign [dict get $caught $f] c why
        if {$c ne "yes"} { error $why }
        return 1
    }} $f $caught]
}
