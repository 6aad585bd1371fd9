# run.tcl: the fixed list of mutants of the flow's own code (tests/mutants/*.patch,
# in name order). Each patch is applied to its own copy of the tree and the tests
# its header names are run there; a mutant is killed when one of those tests
# prints FAIL, and survives when every named test passes, when a named test prints
# no verdict at all (a crash of its runner is not a kill) or when its patch does
# not apply.
#   tclsh tests/mutants/run.tcl [--jobs N] [--dir DIR] [--work DIR] [--out FILE] [--max-polls N] [mutant ...]
# --dir points the runner at another folder of patches and --work at another folder
# for the copies (build/tests/mutants/ by default; its own cases use both).
# Writes build/tests/mutants.tsv (mutant, killed yes|no, why) and prints one line
# per mutant. Exit 1 when any mutant survived.
#
# A patch's header (the lines before the first '--- '):
#   # deliberate test bug: <what the patch changes in the flow's code>
#   # breaks: <which gate would pass what it must fail>
#   # killed by: <test> [<test> ...]
# where a test is cases/<step>/<case> (a case of tests/cases/<step>/run.tcl) or
# tests/<file>.tcl:<test name> (a test of that file run by tests/run.tcl, the name
# a glob). Several tests of one runner are run by one call of that runner.
source [file join [file dirname [info script]] .. lib tree.tcl]

namespace eval mut {}

# The header of a patch: dict {bug breaks tests}, or an error naming what is missing.
proc mut::header {patch} {
    set bug ""; set breaks ""; set tests {}
    foreach line [split [nq::slurp $patch] \n] {
        if {[string match "--- *" $line]} break
        if {[regexp {^#\s*deliberate test bug:\s*(.+)$} $line -> x]} { set bug $x }
        if {[regexp {^#\s*breaks:\s*(.+)$} $line -> x]} { append breaks "$x " }
        if {[regexp {^#\s*killed by:\s*(.+)$} $line -> x]} { lappend tests {*}$x }
    }
    if {$bug eq ""} { error "[file tail $patch]: no '# deliberate test bug:' line before the diff" }
    if {[string trim $breaks] eq ""} { error "[file tail $patch]: no '# breaks:' line" }
    if {![llength $tests]} { error "[file tail $patch]: no '# killed by:' test" }
    foreach t $tests {
        if {![regexp {^cases/[^/]+/[^/]+$} $t] && ![regexp {^tests/test_[^/:]+[.]tcl:.+$} $t]} {
            error "[file tail $patch]: test '$t' is neither cases/<step>/<case> nor tests/<file>.tcl:<name>"
        }
    }
    return [dict create bug $bug breaks [string trim $breaks] tests $tests]
}

# The shell lines that run a mutant's tests in its tree: one call per runner; each
# call's output goes to its own file, named after the runner.
proc mut::commands {tests} {
    set byrunner [dict create]
    foreach t $tests {
        if {[regexp {^cases/([^/]+)/(.+)$} $t -> step name]} {
            dict lappend byrunner cases/$step $name
        } else {
            regexp {^(tests/[^:]+):(.+)$} $t -> file name
            dict lappend byrunner $file $name
        }
    }
    set cmds {}
    dict for {runner names} $byrunner {
        set out [string map {/ _} $runner].out
        if {[string match cases/* $runner]} {
            lappend cmds [list $out "tclsh tests/$runner/run.tcl [join [lmap n $names {list $n}]]"]
        } else {
            # tests/run.tcl takes one --only glob: each named test its own call
            set i 0
            foreach n $names {
                lappend cmds [list [string map {/ _} $runner]_[incr i].out "tclsh tests/run.tcl $runner --only [list $n]"]
            }
        }
    }
    return $cmds
}

# The verdicts printed for the named tests, from the runners' outputs in base:
# test -> PASS|FAIL|MISS|none.
proc mut::verdicts {base tests} {
    set text ""
    foreach f [glob -nocomplain -directory $base *.out] { append text [nq::slurp $f] \n }
    set v [dict create]
    foreach t $tests { dict set v $t none }
    foreach line [split $text \n] {
        if {![regexp {^(PASS|FAIL|MISS)\s+(\S+)} $line -> verdict name]} continue
        foreach t $tests {
            if {[regexp {^cases/[^/]+/(.+)$} $t -> c]} {
                set hit [expr {$name eq $c}]
            } else {
                set hit [string match [lindex [split $t :] 1] $name]
            }
            # a test name may cover several printed tests (a glob): one FAIL is a kill
            if {$hit && [dict get $v $t] ne "FAIL"} { dict set v $t $verdict }
        }
    }
    return $v
}

proc mut::verdict {base tests} {
    if {![file exists $base/done]} { return [list no "its tests did not end"] }
    set v [mut::verdicts $base $tests]
    set failed [lmap t $tests {expr {[dict get $v $t] eq "FAIL" ? $t : [continue]}}]
    if {[llength $failed]} { return [list yes "killed by [join $failed {, }]"] }
    set silent [lmap t $tests {expr {[dict get $v $t] eq "none" ? $t : [continue]}}]
    if {[llength $silent]} { return [list no "no verdict printed by [join $silent {, }] (see $base)"] }
    return [list no "every named test passed: [join $tests {, }]"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs 1
    set only {}
    set dir [file join [nq::root] tests mutants]
    set outfile [file join [nq::build tests] mutants.tsv]
    set work [file join [nq::build tests] mutants]
    # a mutant whose tests have not ended after this many half-second polls counts
    # as survived (a hang is never a kill); 2400 polls are 20 minutes
    set max_polls 2400
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --jobs { set jobs [lindex $argv [incr i]] }
            --dir { set dir [file normalize [lindex $argv [incr i]]] }
            --out { set outfile [file normalize [lindex $argv [incr i]]] }
            --work { set work [file normalize [lindex $argv [incr i]]] }
            --max-polls { set max_polls [lindex $argv [incr i]] }
            default { lappend only $a }
        }
    }
    # no result of an earlier run may stand in for this one, whatever happens next
    file delete $outfile
    if {![string is integer -strict $jobs] || $jobs < 1} { nq::die "--jobs needs a whole number >= 1" }
    if {![string is integer -strict $max_polls] || $max_polls < 1} { nq::die "--max-polls needs a whole number >= 1" }
    set patches [lsort [glob -nocomplain -directory $dir *.patch]]
    if {![llength $patches]} { nq::die "no mutant (*.patch) in $dir" }
    set known [lmap p $patches {file rootname [file tail $p]}]
    foreach o $only { if {$o ni $known} { nq::die "no such mutant: $o" } }

    set t0 [clock seconds]
    set results [dict create]
    set todo {}
    foreach p $patches {
        set name [file rootname [file tail $p]]
        if {$only ne "" && $name ni $only} continue
        if {[catch {mut::header $p} h]} { dict set results $name [list no "bad header: $h"]; continue }
        set base [file join $work $name]
        # nothing of an earlier run (its done mark, its outputs) may stand in for this one
        file delete -force $base
        set tree [file join $base tree]
        nq::copy_tree $tree
        set problem [nq::apply_patch $tree $p]
        if {$problem ne ""} { dict set results $name [list no $problem]; continue }
        # each mutant its own temp folder: the kit's PCell library writes fixed names there
        file mkdir $base/tmp
        set sh "#!/bin/bash\ntrap 'touch [list $base/done]' EXIT\ncd [list $tree]\nexport TMPDIR=[list $base/tmp]\n"
        foreach c [mut::commands [dict get $h tests]] {
            lassign $c out cmd
            append sh "$cmd > [list $base/$out] 2>&1\n"
        }
        nq::spit $base/run.sh $sh
        lappend todo [list $name $base [dict get $h tests]]
    }
    # run the scripts, $jobs at a time; a hang is never a kill
    set results [dict merge $results [nq::run_scripts $jobs $todo $max_polls \
        {apply {{job} { lassign $job - base tests; mut::verdict $base $tests }}} \
        {apply {{job polls} { list no "its tests had not ended after $polls polls" }}}]]

    set out "mutant\tkilled\twhy\n"
    set survived 0
    foreach name $known {
        if {![dict exists $results $name]} continue
        lassign [dict get $results $name] killed why
        puts [format "%-8s %-36s %s" [expr {$killed eq "yes" ? "KILLED" : "SURVIVED"}] $name $why]
        set why [regsub -all {[\t\n\r]+} $why " "]
        append out "$name\t$killed\t$why\n"
        if {$killed ne "yes"} { incr survived }
    }
    nq::spit $outfile $out
    set took "[dict size $results] mutants in [expr {[clock seconds] - $t0}] s on $jobs jobs"
    if {$survived} { puts "mutants: $survived survived ($took)"; exit 1 }
    puts "mutants: all killed ($took)"
}
