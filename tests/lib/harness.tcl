# harness.tcl: a small test harness. A test is a name and a script; the script
# passes when it returns without error and its result is not false/0. Each test
# prints PASS or FAIL (or MISS for a listed known miss, which is counted as a
# failure in the totals but does not fail the run). The run closes with the line
#   N passed, M failed
source [file join [file dirname [info script]] .. .. flow lib common.tcl]

namespace eval t {
    variable passed 0 failed 0 unexpected 0 misses {} only {}
    variable root [nq::root]
}

# known misses: tests that fail today and stay in, listed with their reason
proc t::load_misses {} {
    variable misses
    set f [file join $t::root tests known_misses.tsv]
    if {[file exists $f]} {
        foreach r [nq::read_tsv $f] { lappend misses [dict get $r test] }
    }
}

proc t::test {name script} {
    variable passed; variable failed; variable unexpected; variable misses; variable only
    if {$only ne "" && ![string match $only $name]} return
    set t0 [clock milliseconds]
    set code [catch {uplevel #0 $script} res]
    # each test's time is printed: CI must stay well inside its hour on two cores
    set took [format "%.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    # code 2 is a 'return' from the test script: a normal end
    set ok [expr {($code == 0 || $code == 2) && ![string is false -strict $res]}]
    if {$ok} {
        incr passed
        puts "PASS $name ($took)"
    } else {
        incr failed
        set why [string range [lindex [split $res \n] 0] 0 200]
        if {$name in $misses} {
            puts "MISS $name ($took; listed in tests/known_misses.tsv): $why"
        } else {
            incr unexpected
            puts "FAIL $name ($took): $why"
        }
    }
    flush stdout
}

# Run a command; return {exit-code output}. Never throws for a non-zero exit.
proc t::run {args} {
    set code [catch {exec {*}$args 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list 255 $out]
    }
    return [list 0 $out]
}

# expectations
proc t::expect_exit {want args} {
    lassign [t::run {*}$args] code out
    if {($want == 0) != ($code == 0)} {
        error "exit $code (wanted [expr {$want == 0 ? 0 : {non-zero}}]): [string range $out end-400 end]"
    }
    return 1
}
proc t::expect_error {script pattern} {
    if {![catch {uplevel 1 $script} res]} { error "no error (result $res)" }
    if {![string match $pattern $res]} { error "error '$res' does not match '$pattern'" }
    return 1
}
proc t::near {a b {tol 1e-9}} {
    if {abs($a - $b) > $tol} { error "$a != $b (tol $tol)" }
    return 1
}
proc t::eq {a b} {
    if {$a ne $b} { error "'$a' ne '$b'" }
    return 1
}

proc t::summary {} {
    variable passed; variable failed; variable unexpected
    puts "$passed passed, $failed failed"
    return $unexpected
}
