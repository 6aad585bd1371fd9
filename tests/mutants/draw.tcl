# draw.tcl: a seeded draw of random operator mutations of the flow's own code, each
# run against the fast tests of its file; prints the kill ratio and the survivors.
# A score, never a gate: CI does not run it.
#   tclsh tests/mutants/draw.tcl --seed S --count N [--jobs J] [--max-polls P] [--work DIR]
# The flow's code: flow/*.tcl, flow/*.py, flow/lib/*.tcl, crosscheck/*.py,
# crosscheck/cells/*.py, cells/*/rows.tcl, cells/*/bench.tcl, tests/faults/run.tcl.
# Kinds (one drawn first, each with equal chance, then one of its places):
#   cmp     a comparison turned: <= >  >= <  < >=  > <=  == !=  != ==  eq ne  ne eq
#           (written with a space on each side, as the code writes its comparisons)
#   minmax  min and max exchanged (also argmin/argmax)
#   const   a decimal constant doubled (0.05 -> 0.1; written with a point or an exponent)
#   delete  a line of code deleted (not a comment, a blank, a lone brace or a block opener)
# Text is left alone: comments, Python docstrings, and for the first three kinds anything
# inside double quotes on its line (messages, format strings).
# The fast tests of a file: the runners (tests/cases/<step>/run.tcl or tests/test_<x>.tcl)
# that the fixed list's mutants of that file name, run whole; a file that no mutant of
# the fixed list touches gets every runner the fixed list names. The runners are first run
# on the unmutated tree: the draw stops when one of them fails there.
# A mutant is killed when a runner prints a FAIL line (killed), or ends non-zero or does
# not end within the poll count without one (crash, counted apart); it survives when
# every runner passes. Writes <work>/draw.tsv and each mutant's patch.
source [file join [file dirname [info script]] run.tcl]

namespace eval draw {}

proc draw::code_files {} {
    set root [nq::root]
    set files {}
    foreach pat {flow/*.tcl flow/*.py flow/lib/*.tcl crosscheck/*.py crosscheck/cells/*.py
                 cells/*/rows.tcl cells/*/bench.tcl tests/faults/run.tcl} {
        foreach f [lsort [glob -nocomplain -directory $root $pat]] {
            lappend files [string range $f [string length $root]+1 end]
        }
    }
    return $files
}

# Is character s of a line inside double quotes (an odd number of unescaped quotes before it)?
proc draw::quoted {line s} {
    set head [string range $line 0 [expr {$s - 1}]]
    return [expr {([regexp -all {"} $head] - [regexp -all {\\"} $head]) % 2 == 1}]
}

# Every place a kind can mutate: {file line kind start end replacement}, line from 1,
# start/end the character range in the line.
proc draw::sites {files} {
    set turn {<= > >= < < >= > <= == != != == eq ne ne eq}
    set out {}
    foreach f $files {
        set n 0
        set py [string match *.py $f]
        set doc 0
        foreach line [split [nq::slurp [file join [nq::root] $f]] \n] {
            incr n
            set t [string trim $line]
            # a Python docstring: from a line with an odd number of triple quotes to the next
            if {$py && [regexp -all {"""} $t] % 2 == 1} { set doc [expr {!$doc}]; continue }
            if {$doc || ($py && [string match {"""*} $t])} continue
            if {$t eq "" || [string match "#*" $t]} continue
            # -inline -indices gives the whole match, then the group's range
            foreach {whole op} [regexp -all -inline -indices { (<=|>=|==|!=|<|>|eq|ne) } $line] {
                lassign $op s e
                if {[draw::quoted $line $s]} continue
                set o [string range $line $s $e]
                lappend out [list $f $n cmp $s $e [dict get $turn $o]]
            }
            foreach r [regexp -all -inline -indices {\m(?:arg)?(?:min|max)\M} $line] {
                lassign $r s e
                if {[draw::quoted $line $s]} continue
                set w [string range $line $s $e]
                set other [string map {min max max min} $w]
                lappend out [list $f $n minmax $s $e $other]
            }
            foreach r [regexp -all -inline -indices {[0-9]*\.[0-9]+(?:[eE][-+]?[0-9]+)?|[0-9]+[eE][-+]?[0-9]+} $line] {
                lassign $r s e
                if {[draw::quoted $line $s]} continue
                set before [expr {$s > 0 ? [string index $line [expr {$s - 1}]] : " "}]
                if {[string is wordchar $before] || $before eq "."} continue
                set v [string range $line $s $e]
                if {[catch {expr {double($v)}} x] || $x == 0} continue
                lappend out [list $f $n const $s $e [format %.12g [expr {2.0 * $x}]]]
            }
            if {![regexp {^[\{\}\s]*$} $t] && ![regexp {\{$} $t] && !($py && [regexp {:$} $t])} {
                lappend out [list $f $n delete 0 end ""]
            }
        }
    }
    return $out
}

# The text of file f with one site applied.
proc draw::apply {text site} {
    lassign $site f n kind s e rep
    set lines [split $text \n]
    set i [expr {$n - 1}]
    if {$kind eq "delete"} {
        set lines [lreplace $lines $i $i]
    } else {
        set line [lindex $lines $i]
        lset lines $i "[string range $line 0 [expr {$s - 1}]]$rep[string range $line [expr {$e + 1}] end]"
    }
    return [join $lines \n]
}

# runner -> shell command; the fast runners of each file from the fixed list
proc draw::runner_cmd {runner} {
    if {[string match cases/* $runner]} { return "tclsh tests/$runner/run.tcl" }
    return "tclsh tests/run.tcl $runner"
}
proc draw::runners_of_files {} {
    set by [dict create]
    set all {}
    foreach p [lsort [glob -nocomplain -directory [file join [nq::root] tests mutants] *.patch]] {
        set h [mut::header $p]
        set runners [lsort -unique [lmap t [dict get $h tests] {
            expr {[regexp {^(cases/[^/]+)/} $t -> r] ? $r : [lindex [split $t :] 0]}
        }]]
        foreach line [split [nq::slurp $p] \n] {
            if {[regexp {^\+\+\+ b/(\S+)} $line -> f]} {
                dict set by $f [lsort -unique [concat [expr {[dict exists $by $f] ? [dict get $by $f] : {}}] $runners]]
            }
        }
        set all [lsort -unique [concat $all $runners]]
    }
    return [list $by $all]
}

proc draw::script {base tree runners} {
    set sh "#!/bin/bash\ntrap 'touch [list $base/done]' EXIT\ncd [list $tree]\nexport TMPDIR=[list $base/tmp]\n"
    set i 0
    foreach r $runners {
        incr i
        append sh "[draw::runner_cmd $r] > [list $base/r$i.out] 2>&1; echo \$? > [list $base/r$i.rc]\n"
    }
    file mkdir $base/tmp
    nq::spit $base/run.sh $sh
}

# {verdict why}: killed | crash | survived | timeout
proc draw::verdict {base runners} {
    set i 0
    set crashed {}
    foreach r $runners {
        incr i
        set out [expr {[file exists $base/r$i.out] ? [nq::slurp $base/r$i.out] : ""}]
        set fails [regexp -all -line -inline {^FAIL\s+\S+} $out]
        if {[llength $fails]} { return [list killed "$r: [lindex $fails 0]"] }
        set rc [expr {[file exists $base/r$i.rc] ? [string trim [nq::slurp $base/r$i.rc]] : "none"}]
        if {$rc ne "0"} { lappend crashed "$r exit $rc" }
    }
    if {[llength $crashed]} { return [list crash [join $crashed {, }]] }
    return [list survived "every runner passed: [join $runners {, }]"]
}

# run jobs {name base runners}; returns name -> {verdict why}
proc draw::run_all {jobs todo max_polls} {
    return [nq::run_scripts $jobs $todo $max_polls \
        {apply {{job} { lassign $job - base runners; draw::verdict $base $runners }}} \
        {apply {{job polls} { list timeout "not ended after $polls polls" }}}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create seed "" count "" jobs 2 max-polls 1200 work ""]
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $opt $k]} { nq::die "usage: tclsh tests/mutants/draw.tcl --seed S --count N \[--jobs J\] \[--max-polls P\] \[--work DIR\]" }
        dict set opt $k $v
    }
    foreach k {seed count jobs max-polls} {
        if {![string is integer -strict [dict get $opt $k]] || [dict get $opt $k] < 1} { nq::die "--$k needs a whole number >= 1" }
    }
    set seed [dict get $opt seed]
    set work [expr {[dict get $opt work] ne "" ? [file normalize [dict get $opt work]] : [file join [nq::build tests] draw seed$seed]}]
    file delete -force $work
    file mkdir $work

    set files [draw::code_files]
    set sites [draw::sites $files]
    lassign [draw::runners_of_files] byfile allrunners
    if {![llength $allrunners]} { nq::die "no runner named by the fixed list" }
    # the draw: a kind, then one of its places, without repeats
    expr {srand($seed)}
    set bykind [dict create]
    foreach s $sites { dict lappend bykind [lindex $s 2] $s }
    set kinds [lsort [dict keys $bykind]]
    set drawn {}
    set tries 0
    while {[llength $drawn] < [dict get $opt count] && [incr tries] < 100000} {
        set k [lindex $kinds [expr {int(rand() * [llength $kinds])}]]
        set list [dict get $bykind $k]
        set s [lindex $list [expr {int(rand() * [llength $list])}]]
        if {$s ni $drawn} { lappend drawn $s }
    }
    puts "draw: seed $seed, [llength $drawn] mutants from [llength $sites] places in [llength $files] files"

    # the runners on the unmutated tree first: a runner failing there makes every kill empty
    set used {}
    foreach s $drawn {
        set f [lindex $s 0]
        set used [lsort -unique [concat $used [expr {[dict exists $byfile $f] ? [dict get $byfile $f] : $allrunners}]]]
    }
    # one copy a runner, run side by side
    set basejobs {}
    set i 0
    foreach r $used {
        set b [file join $work base[incr i]]
        nq::copy_tree $b/tree
        draw::script $b $b/tree [list $r]
        lappend basejobs [list base$i $b [list $r]]
    }
    dict for {name r} [draw::run_all [dict get $opt jobs] $basejobs [dict get $opt max-polls]] {
        if {[lindex $r 0] ne "survived"} { nq::die "the fast runners do not pass on the unmutated tree: $r" }
    }

    set todo {}
    set i 0
    foreach s $drawn {
        set name [format m%03d [incr i]]
        lassign $s f
        set b [file join $work $name]
        nq::copy_tree $b/tree
        set orig [nq::slurp [file join $b tree $f]]
        nq::spit [file join $b tree $f] [draw::apply $orig $s]
        nq::spit $b/orig [string map {} $orig]
        catch {exec diff -u --label a/$f --label b/$f $b/orig [file join $b tree $f]} patch
        regsub {\nchild process exited abnormally$} $patch "" patch
        nq::spit $b/mutant.patch "$patch\n"
        set runners [expr {[dict exists $byfile $f] ? [dict get $byfile $f] : $allrunners}]
        draw::script $b $b/tree $runners
        lappend todo [list $name $b $runners]
    }
    set results [draw::run_all [dict get $opt jobs] $todo [dict get $opt max-polls]]

    set tally [dict create killed 0 crash 0 timeout 0 survived 0]
    set tsv "mutant\tfile\tline\tkind\treplacement\tverdict\twhy\n"
    set i 0
    set survivors {}
    foreach s $drawn {
        set name [format m%03d [incr i]]
        lassign $s f n kind - - rep
        lassign [dict get $results $name] v why
        dict incr tally $v
        append tsv "$name\t$f\t$n\t$kind\t$rep\t$v\t[regsub -all {[\t\n]+} $why { }]\n"
        if {$v eq "survived"} { lappend survivors $name }
    }
    nq::spit [file join $work draw.tsv] $tsv
    set n [llength $drawn]
    set dead [expr {[dict get $tally killed] + [dict get $tally crash] + [dict get $tally timeout]}]
    puts [format "draw: seed %d: %d of %d killed (%.0f %%): %d by a FAIL line, %d by a runner's non-zero exit, %d by a time-out; %d survived" \
        $seed $dead $n [expr {100.0 * $dead / $n}] [dict get $tally killed] [dict get $tally crash] [dict get $tally timeout] [dict get $tally survived]]
    foreach name $survivors {
        puts "---- survivor $name"
        puts [string trimright [nq::slurp [file join $work $name mutant.patch]]]
    }
    puts "draw: table $work/draw.tsv"
}
