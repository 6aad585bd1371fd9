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
# the runner itself must end cleanly: a crash is never a pass of the faults
t::test fault/runner_ended_cleanly [list apply {{code out} {
    if {$code != 0} { error "fault runner exit $code: [string range $out end-300 end]" }
    return 1
}} $code $out]
foreach r [nq::read_tsv [file join $t::root tests faults faults.tsv]] {
    set f [dict get $r fault]
    t::test fault/$f [list apply {{f caught} {
        if {![dict exists $caught $f]} { error "no result" }
        lassign [dict get $caught $f] c why
        if {$c ne "yes"} { error $why }
        return 1
    }} $f $caught]
}
