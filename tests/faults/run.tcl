# run.tcl: apply each planted fault of tests/faults/faults.tsv to its own copy of
# the tree and run its steps there.
#   tclsh tests/faults/run.tcl [--jobs N] [--list FILE --out FILE] [--max-polls N] [fault ...]
# --list and --out point the runner at another list (the runner's own tests use
# them); patches are looked up beside the list.
# Writes build/vga_slice/results/faults.tsv (fault, caught yes|no, why) and
# prints one line per fault. Exit 1 when any fault was not caught.
source [file join [file dirname [info script]] .. lib tree.tcl]

set jobs 1
set only {}
# a fault whose steps have not ended after this many half-second polls (40 min)
# counts as not caught
set max_polls 4800
set listfile [file join [nq::root] tests faults faults.tsv]
set outfile ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--jobs"} { set jobs [lindex $argv [incr i]]; continue }
    if {$a eq "--list"} { set listfile [file normalize [lindex $argv [incr i]]]; continue }
    if {$a eq "--out"} { set outfile [file normalize [lindex $argv [incr i]]]; continue }
    if {$a eq "--max-polls"} { set max_polls [lindex $argv [incr i]]; continue }
    lappend only $a
}
if {$outfile eq ""} { set outfile [file join [nq::results vga_slice] faults.tsv] }
# no result of an earlier run may stand in for this one, whatever happens next
file delete $outfile
if {![string is integer -strict $jobs] || $jobs < 1} { nq::die "--jobs needs a whole number >= 1" }
if {![string is integer -strict $max_polls] || $max_polls < 1} { nq::die "--max-polls needs a whole number >= 1" }
if {[catch {nq::read_tsv $listfile} list]} { nq::die $list }
if {[llength $list] == 0} { nq::die "no fault in $listfile" }
set known [lmap r $list {dict get $r fault}]
foreach o $only { if {$o ni $known} { nq::die "no such fault: $o" } }

# Prepare one fault's copy and write a shell script that runs its steps; the
# verdict is read from the exit codes the script records.
proc prepare {r} {
    set name [dict get $r fault]
    set base [file join [nq::root] build faults $name]
    file delete -force $base
    set tree [file join $base tree]
    nq::copy_tree $tree
    set problem [nq::apply_patch $tree [file join [file dirname $::listfile] [dict get $r patch]]]
    if {$problem ne ""} { return [list $base $problem] }
    set steps [split [string map {" ; " \x01} [dict get $r steps]] \x01]
    file delete $base/done
    set sh "#!/bin/bash\ntrap 'touch [list $base/done]' EXIT\ncd [list $tree]\n"
    set i 0
    foreach s $steps {
        incr i
        append sh "{ $s\n} > [list $base/step$i.out] 2>&1; echo \$? > [list $base/step$i.rc]\n"
        if {$i < [llength $steps]} { append sh "\[ \"\$(cat [list $base/step$i.rc])\" = 0 \] || exit 0\n" }
    }
    nq::spit $base/run.sh $sh
    return [list $base ""]
}

proc verdict {r base} {
    set steps [split [string map {" ; " \x01} [dict get $r steps]] \x01]
    set n [llength $steps]
    for {set i 1} {$i <= $n} {incr i} {
        set rcf $base/step$i.rc
        if {![file exists $rcf]} { return [list no "step $i did not run"] }
        set rc [string trim [nq::slurp $rcf]]
        if {$i < $n && $rc ne "0"} {
            return [list no "step $i ([lindex $steps [expr {$i-1}]]) failed before the catching check: see $base/step$i.out"]
        }
        if {$i == $n} {
            if {$rc eq "0"} { return [list no "the catching check passed: see $base/step$i.out"] }
            set said [nq::slurp $base/step$i.out]
            if {![regexp -line -- [dict get $r expect] $said]} {
                return [list no "the catching check failed (exit $rc) without its verdict /[dict get $r expect]/: see $base/step$i.out"]
            }
            return [list yes "[dict get $r caught_by] failed (exit $rc) with its verdict"]
        }
    }
}

set todo {}
set results {}
foreach r $list {
    if {$only ne "" && [dict get $r fault] ni $only} continue
    lassign [prepare $r] base problem
    if {$problem ne ""} { dict set results [dict get $r fault] [list no $problem]; continue }
    lappend todo [list [dict get $r fault] $base $r]
}
# run the scripts, $jobs at a time; a hang is never a catch
set results [dict merge $results [nq::run_scripts $jobs $todo $max_polls \
    {apply {{job} { lassign $job - base r; verdict $r $base }}} \
    {apply {{job polls} { list no "timed out after $polls polls" }}}]]

set out "fault\tcaught\twhy\n"
set missed 0
foreach r $list {
    set name [dict get $r fault]
    if {![dict exists $results $name]} continue
    lassign [dict get $results $name] caught why
    puts [format "%-5s %-28s %s" [expr {$caught eq "yes" ? "CAUGHT" : "MISSED"}] $name $why]
    # one line per fault: tool messages may hold tabs and newlines
    set why [regsub -all {[\t\n\r]+} $why " "]
    append out "$name\t$caught\t$why\n"
    if {$caught ne "yes"} { incr missed }
}
nq::spit $outfile $out
if {$missed} { puts "faults: $missed not caught"; exit 1 }
puts "faults: all caught"
