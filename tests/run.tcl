# run.tcl: runs the test files tests/test_*.tcl in name order (or those given on
# the command line), prints PASS/FAIL/MISS per test and closes with
# "N passed, M failed". Exit 1 when any test failed that is not a listed miss.
#   tclsh tests/run.tcl [test_file ...] [--only GLOB]
source [file join [file dirname [info script]] lib harness.tcl]
t::load_misses
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--only"} { set t::only [lindex $argv [incr i]]; continue }
    lappend files [file normalize $a]
}
if {$files eq ""} { set files [lsort [glob -nocomplain [file join $t::root tests test_*.tcl]]] }
if {$files eq ""} { puts "no test files"; exit 1 }
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {source $f} err]} {
        # a test file that crashes counts as one failed test, never a silent skip
        incr t::failed; incr t::unexpected
        puts "FAIL [file tail $f]: crashed: $err"
    }
}
exit [expr {[t::summary] > 0}]
