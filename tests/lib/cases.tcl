# cases.tcl: what the step case runners (tests/cases/<step>/run.tcl) share: one
# line per case, "PASS <case>" or "FAIL <case> <why>" (tests/test_cases.tcl reads
# them line by line), and the closing count.
source [file join [file dirname [info script]] .. .. flow lib common.tcl]

namespace eval case { variable passed 0 failed 0 }

proc case::report {name ok why} {
    variable passed; variable failed
    if {$ok} { incr passed; puts "PASS $name"; return }
    incr failed
    set why [string range [regsub -all {\s+} $why " "] 0 400]
    puts "FAIL $name $why"
}

# print the count and end: exit 1 when any case was unexpected
proc case::finish {} {
    variable passed; variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
