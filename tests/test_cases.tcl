# Hand-made inputs of the sign-off steps (tests/cases/<step>/run.tcl): each runner
# prints one line "PASS <case>" or "FAIL <case> ..." per case; every line becomes
# a test here. A runner that crashes or prints no case is a failed test.
foreach runner [lsort [glob -nocomplain [file join $t::root tests cases * run.tcl]]] {
    set step [file tail [file dirname $runner]]
    lassign [t::run tclsh $runner] code out
    set n 0
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL)\s+(\S+)\s*(.*)$} $line -> v name why]} {
            incr n
            t::test cases/$step/$name [list apply {{v why} {
                if {$v ne "PASS"} { error $why }
                return 1
            }} $v $why]
        }
    }
    t::test cases/$step/runner_ran [list apply {{code n out} {
        if {$n == 0} { error "no case reported: [string range $out end-300 end]" }
        if {$code != 0} { error "runner exit $code" }
        return 1
    }} $code $n $out]
}
