# sim.tcl: run a cell's benches (the cell-agnostic simulation step).
#   tclsh flow/sim.tcl <design> <schematic|extracted> [--workers N] [--corners typ,slow,fast]
#                      [--benches a,b]
# For every bench of cells/<design>/benches.tsv made for this netlist (flow/lib/bench.tcl): one
# deck per corner (or per Monte Carlo run) from the bench's deck text, its marked places filled
# (corner .lib lines, the DUT include, the cell's dut_hints, the run's output name tag, the seed),
# written with the kit's .spiceinit into its own folder
#   build/<design>/sim/<bench>/<netlist>/<run>/deck.cir
# and run there by its own ngspice process (one thread: the deck sets num_threads=1), at most
# --workers at once, each killed after the bench's timeout_s (hangs only: a run takes seconds).
# Then the cell's code (cells/<design>/bench.tcl, cell::measure) reads each run's output files.
# Results: build/<design>/results/sim_<netlist>_<run>.tsv in the measurement form
# (nq::write_meas). Nothing is reduced here: the check takes the worst cases.
# Any failed run, missing or unparsable output, NaN, a log without the deck's end marker
# (echo BENCH_DONE) or with an error line, or a time-out ends the step with exit 1 and no
# results file for any run of that netlist.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib judge.tcl]
source [file join [file dirname [info script]] lib netlist.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib bench.tcl]

proc nq::usage {} {
    nq::die "usage: tclsh flow/sim.tcl <design> <schematic|extracted> \[--workers N\] \[--corners typ,slow,fast\] \[--benches a,b\]"
}

proc nq::conditions {} {
    set c {}
    if {[catch {nq::read_tsv [file join [nq::root] spec operating.tsv]} rows]} { nq::die $rows }
    foreach r $rows { dict set c [dict get $r item] [dict get $r value] }
    return $c
}

proc nq::corner_table {} {
    set t {}
    if {[catch {nq::read_tsv [file join [nq::root] spec corners.tsv]} rows]} { nq::die $rows }
    foreach r $rows { dict set t [dict get $r corner] $r }
    return $t
}

# The DUT files and their flattened view for one netlist kind.
proc nq::dut {design netlist} {
    if {$netlist eq "schematic"} {
        if {[catch {nq::design_netlists $design} files]} { nq::die $files }
    } else {
        set pex [file join [nq::build $design] pex $design.pex.spice]
        if {![file exists $pex]} {
            nq::die "extracted netlist missing: $pex (written by the parasitic extraction step; run it first)"
        }
        if {[catch {nq::need_file $pex "extracted netlist"} e]} { nq::die $e }
        set files [list $pex]
    }
    set text ""
    foreach f $files { append text [nq::slurp $f] "\n" }
    if {[catch {nq::spice_lines $text} lines]} { nq::die "$netlist netlist: $lines" }
    foreach l $lines {
        # a .lib in the DUT would load a corner of its own on top of the bench's
        if {[lindex [nq::words $l] 0] eq ".lib"} { nq::die "$netlist netlist has a .lib line: $l" }
    }
    if {[catch {nq::subckts $lines} subs]} { nq::die "$netlist netlist: $subs" }
    if {![dict exists $subs $design]} { nq::die "$netlist netlist has no .subckt $design" }
    set want [nq::words [nq::slurp [file join [nq::celldir $design] ports.txt]]]
    set have [dict get $subs $design ports]
    if {$have ne $want} {
        nq::die "$netlist netlist: .subckt $design ports '$have' differ from ports.txt '$want'"
    }
    set portmap {}
    foreach p $want { dict set portmap $p [nq::bench_node $p] }
    set flat {hbt {} mos {}}
    if {[catch {nq::flatten $subs $design $portmap xdut. "" flat} err]} { nq::die "$netlist netlist: $err" }
    return [dict create files $files ports $want flat $flat netlist $netlist]
}

# Bench node of each DUT port: the port's own name, vee is ground (every deck calls its DUT
# with the ports in the order of ports.txt, vee on node 0).
proc nq::bench_node {port} { return [expr {$port eq "vee" ? 0 : $port}] }

# The deck of one run: the bench's text with its marked places filled.
proc nq::run_deck {design bench text netlist run dut corners cond} {
    set fills {}
    set row [dict get $corners [dict get $run corner]]
    if {[catch {nq::bench_corner_lines $bench $row} lib]} { nq::die $lib }
    dict set fills corner $lib
    set inc ""
    foreach f [dict get $dut files] { append inc ".include $f\n" }
    dict set fills dut $inc
    if {[dict exists [nq::deck_marks $text] dut_hints]} {
        if {[catch {::cell::hints $bench $netlist $dut} hints]} { nq::die "cell $design: dut_hints: $hints" }
        dict set fills dut_hints $hints
    }
    set marks [nq::deck_marks $text]
    if {[dict exists $marks names]} { dict set fills names "set tag = ${design}_${netlist}_[dict get $run name]" }
    if {[dict get $run seed] ne "-"} {
        dict set fills seed "setseed [dict get $run seed]"
    } elseif {[dict exists $marks seed]} {
        dict set fills seed "* corner run [dict get $run name]: no Monte Carlo draw"
    }
    if {[catch {nq::fill_deck $text $fills} deck]} {
        nq::die "deck [dict get $bench deck] of $design: $deck"
    }
    if {[catch {nq::absolute_includes $deck [nq::celldir $design]} deck]} {
        nq::die "deck [dict get $bench deck] of $design: $deck"
    }
    # a Monte Carlo run draws through its seed place only; a corner run draws nothing
    set seeds [llength [regexp -all -inline -line {^\s*setseed\M} $deck]]
    set want [expr {[dict get $run seed] eq "-" ? 0 : 1}]
    if {$seeds != $want} {
        nq::die "deck [dict get $bench deck] of $design, run [dict get $run name]: $seeds setseed lines, a [expr {$want ? {Monte Carlo} : {corner}}] run needs $want (the seed place only)"
    }
    return $deck
}

# A deck runs by hand from its cell's folder, so its own .include lines (the bench's parts,
# outside the marked places) name files relative to that folder: the run's copy names them
# absolutely. A file that is not there is an error here, not an ngspice warning later.
proc nq::absolute_includes {deck celldir} {
    set out {}
    foreach line [split $deck "\n"] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> head path]} {
            set path [string trim $path "'\""]
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join $celldir $path]]
                if {![file exists $path]} { error "included file missing: $path" }
                set line "$head$path"
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# The deck text of a bench, checked where it can be checked before any run: the marked places,
# the temperature of spec/operating.tsv, an end marker, one thread, and the cell's own check.
proc nq::bench_text {design bench cond} {
    set path [file join [nq::celldir $design] [dict get $bench deck]]
    if {[catch {nq::need_file $path "bench deck"} e]} { nq::die $e }
    set text [nq::slurp $path]
    if {[catch {nq::deck_marks $text} marks]} { nq::die "$path: $marks" }
    foreach need {corner dut} {
        if {![dict exists $marks $need]} { nq::die "$path: marked place '$need' missing ('*@begin $need' ... '*@end $need')" }
    }
    if {[regexp {\{\$tag\}|\$tag\M} $text] && ![dict exists $marks names]} {
        nq::die "$path: the deck uses {\$tag} but has no marked place 'names' ('*@begin names' ... '*@end names')"
    }
    if {[dict get $bench mc_runs] > 0 && ![dict exists $marks seed]} {
        nq::die "$path: a Monte Carlo bench needs the marked place 'seed'"
    }
    set temps [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $text]
    if {[llength $temps] != 2 || [lindex $temps 1] != [dict get $cond temperature_C]} {
        nq::die "$path: needs one '.temp [dict get $cond temperature_C]' line (spec/operating.tsv)"
    }
    if {![regexp -line {^\s*set num_threads=1\s*$} $text]} { nq::die "$path: the .control section must 'set num_threads=1'" }
    if {![regexp -line {^\s*echo BENCH_DONE\s*$} $text]} { nq::die "$path: no end marker 'echo BENCH_DONE'" }
    if {[info procs ::cell::check_deck] ne ""} {
        if {[catch {::cell::check_deck $bench $text} err]} { nq::die "$path: $err" }
    }
    return $text
}

proc nq::main {argv} {
    if {[llength $argv] < 2} nq::usage
    lassign $argv design netlist
    if {$netlist ni {schematic extracted}} nq::usage
    if {[catch {exec nproc} workers]} { set workers 1 }
    set only {}
    set benchlist {}
    foreach {k v} [lrange $argv 2 end] {
        switch -- $k {
            --workers { set workers $v }
            --corners { set only [split $v ,] }
            --benches { set benchlist [split $v ,] }
            default nq::usage
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} { nq::die "--workers needs a positive integer" }
    if {[catch {nq::bench_table $design} benches]} {
        # no earlier result of this netlist may stand when the benches cannot be read
        foreach f [glob -nocomplain [file join [nq::results $design] sim_${netlist}_*.tsv] [file join [nq::results $design] sim_${netlist}_*.tsv.tmp]] { file delete $f }
        nq::die $benches
    }
    foreach b $benchlist {
        if {$b ni [lmap r $benches {dict get $r bench}]} { nq::die "no bench $b in cells/$design/benches.tsv" }
    }
    set corners [nq::corner_table]
    foreach c $only { if {![dict exists $corners $c]} { nq::die "corner $c not in spec/corners.tsv" } }
    set cond [nq::conditions]

    # the runs this call makes; no stale result of any of them may survive a failure below
    set plan {}
    foreach b $benches {
        if {$netlist ni [split [dict get $b netlists] ,]} continue
        if {$benchlist ne "" && [dict get $b bench] ni $benchlist} continue
        foreach c [split [dict get $b corners] ,] {
            if {![dict exists $corners $c]} { nq::die "bench [dict get $b bench]: corner $c not in spec/corners.tsv" }
        }
        foreach run [nq::bench_runs $b $only] { lappend plan [list $b $run] }
    }
    set results [nq::results $design]
    foreach p $plan { file delete [file join $results sim_${netlist}_[dict get [lindex $p 1] name].tsv] }
    if {![llength $plan]} { nq::die "no bench of $design runs the $netlist netlist (corners: [expr {$only eq {} ? {all} : $only}])" }
    nq::need_tool ngspice

    set hooks [file join [nq::celldir $design] bench.tcl]
    if {[catch {nq::need_file $hooks "the cell's bench code"} e]} { nq::die $e }
    namespace eval ::cell {}
    if {[catch {uplevel #0 [list source $hooks]} err]} { nq::die "$hooks: $err" }
    if {[info procs ::cell::measure] eq ""} { nq::die "$hooks defines no cell::measure" }

    set dut [nq::dut $design $netlist]
    set texts {}
    foreach p $plan {
        set b [lindex $p 0]
        if {![dict exists $texts [dict get $b bench]]} { dict set texts [dict get $b bench] [nq::bench_text $design $b $cond] }
    }
    set t0 [clock milliseconds]
    set jobs {}
    set id 0
    foreach p $plan {
        lassign $p b run
        set dir [file join [nq::build $design] sim [dict get $b bench] $netlist [dict get $run name]]
        file delete -force $dir
        nq::ngspice_setup $dir
        nq::spit [file join $dir deck.cir] [nq::run_deck $design $b [dict get $texts [dict get $b bench]] $netlist $run $dut $corners $cond]
        lappend jobs [dict create id [incr id] dir $dir bench $b run $run]
    }
    set timeout [tcl::mathfunc::max {*}[lmap p $plan {dict get [lindex $p 0] timeout_s}]]
    puts "sim: $design $netlist, [llength $jobs] runs on $workers workers: [join [lsort -unique [lmap j $jobs {dict get $j bench bench}]] ,] ([join [lmap j $jobs {dict get $j run name}] ,])"
    set done [nq::run_jobs $jobs $workers $timeout]

    set failed 0
    set gmin 0
    foreach job $jobs {
        set r [dict get $done [dict get $job id]]
        nq::spit [file join [dict get $job dir] run.log] [dict get $r log]
        if {[dict get $r status] ne "ok"} {
            puts stderr "FAILED [dict get $job dir]: [dict get $r status]"
            incr failed
        }
        if {[regexp -nocase {gmin stepping|source stepping} [dict get $r log]]} { incr gmin }
    }
    if {$failed} { nq::die "$failed of [llength $jobs] ngspice runs failed; no results written" }

    set byrun {}
    foreach job $jobs {
        set r [dict get $done [dict get $job id]]
        set dir [dict get $job dir]
        if {[catch {nq::check_run_log $dir [dict get $r log] BENCH_DONE} err]} { nq::die $err }
        set name [dict get $job run name]
        if {[catch {::cell::measure [dict get $job bench] $netlist [dict get $job run] $dir $dut [dict get $r log]} m]} {
            nq::die "$dir: $m"
        }
        if {![llength $m]} { nq::die "$dir: the cell's code measured nothing" }
        foreach l $m {
            if {[llength $l] != 7 || [lindex $l 0] ne $netlist || [lindex $l 1] ne $name} {
                nq::die "$dir: measurement '$l' is not of netlist $netlist, run $name"
            }
            if {[catch {nq::num [lindex $l 6] "measurement [lrange $l 0 5]"} e]} { nq::die "$dir: $e" }
        }
        dict lappend byrun $name {*}$m
    }
    foreach name [dict keys $byrun] {
        set out [file join $results sim_${netlist}_$name.tsv]
        nq::write_meas $out.tmp [dict get $byrun $name]
        file rename -force $out.tmp $out
        puts "sim: wrote $out ([llength [dict get $byrun $name]] measurements)"
    }
    if {$gmin} { puts "sim: note: $gmin runs needed gmin or source stepping for an op (see run.log)" }
    puts "sim: done in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}

nq::main $argv
