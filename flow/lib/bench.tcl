# bench.tcl: the cells' benches as the simulation step and the check see them.
# Each cell that is simulated has
#   cells/<cell>/benches.tsv   one line per bench: its deck, the netlists and runs it is made for
#   cells/<cell>/bench_*.cir   the decks: ngspice text with a .control section, runnable by hand,
#                              with marked places '*@begin <name>' ... '*@end <name>' that the
#                              simulation step fills for each run
#   cells/<cell>/bench.tcl     the cell's own code for its benches (namespace cell): what goes into
#                              the dut_hints place, and what each run's output files measure
#   cells/<cell>/rows.tcl      the cell's block rows (namespace rows), read by flow/check.tcl
# Marked places the step fills (corner and dut in every deck; the others where the deck has them):
#   corner     the corner's .lib lines (spec/corners.tsv; a Monte Carlo bench's mismatch sections)
#   dut        the .include lines of the DUT netlist (schematic files or the extracted netlist)
#   dut_hints  lines that name the DUT's own nodes or devices (op guesses, device probes): they
#              differ between schematic and extracted netlists, so the cell's code writes them
#   names      '.control' lines naming the run's output files: set tag = <design>_<netlist>_<run>
#   seed       '.control' lines of a Monte Carlo run: setseed <seed>; in a corner run of the same
#              deck a comment saying there is no draw
# The deck's other .include lines (the bench's own parts, e.g. the loads) name files relative to
# the cell's folder, as a designer runs the deck there by hand; the step makes them absolute.
namespace eval nq {}

set nq::bench_marks {corner dut dut_hints names seed}
set nq::bench_columns {bench deck netlists corners mismatch mc_runs seed timeout_s}

# The benches of a cell: list of dicts (columns above), each checked.
proc nq::bench_table {design} {
    set path [file join [nq::celldir $design] benches.tsv]
    if {[catch {nq::read_tsv $path} rows]} { error "benches of $design: $rows" }
    if {![llength $rows]} { error "$path: no bench" }
    set names {}
    set runs {}
    foreach r $rows {
        foreach c $nq::bench_columns {
            if {![dict exists $r $c]} { error "$path: column $c missing" }
        }
        set b [dict get $r bench]
        if {![regexp {^[a-z][a-z0-9_]*$} $b]} { error "$path: bench name '$b' is not a plain word" }
        if {$b in $names} { error "$path: bench $b twice" }
        lappend names $b
        foreach n [split [dict get $r netlists] ,] {
            if {$n ni {schematic extracted}} { error "$path: bench $b: netlist '$n' is not schematic or extracted" }
        }
        set mc [dict get $r mc_runs]
        if {![string is integer -strict $mc] || $mc < 0 || $mc > 99} { error "$path: bench $b: mc_runs '$mc' is not 0..99" }
        if {$mc > 0} {
            if {[llength [split [dict get $r corners] ,]] != 1} { error "$path: bench $b: a Monte Carlo bench has one corner" }
            if {![string is integer -strict [dict get $r seed]]} { error "$path: bench $b: a Monte Carlo bench needs a whole-number seed" }
        } elseif {[dict get $r seed] ne "-"} {
            error "$path: bench $b: a seed without Monte Carlo runs"
        }
        set t [dict get $r timeout_s]
        if {![string is double -strict $t] || $t <= 0} { error "$path: bench $b: timeout_s '$t' is not positive" }
        # run names must be unique over the cell's benches of one netlist: results are named by
        # netlist and run (two benches may share a deck and split its netlists' corners)
        foreach run [nq::bench_runs $r {}] {
            foreach n [split [dict get $r netlists] ,] {
                if {"$n [dict get $run name]" in $runs} { error "$path: run name [dict get $run name] made by two benches for the $n netlist" }
                lappend runs "$n [dict get $run name]"
            }
        }
    }
    return $rows
}

# The runs of one bench: list of {name corner seed}. A corner bench makes one run per corner
# (named after it); a Monte Carlo bench makes mc01..mcNN at its one corner, seeds seed, seed+1, ...
# only: the corners asked for (empty: all).
proc nq::bench_runs {bench only} {
    set runs {}
    set mc [dict get $bench mc_runs]
    if {$mc == 0} {
        foreach c [split [dict get $bench corners] ,] {
            if {$only ne "" && $c ni $only} continue
            lappend runs [dict create name $c corner $c seed -]
        }
    } else {
        set c [dict get $bench corners]
        if {$only ne "" && $c ni $only} { return {} }
        for {set k 1} {$k <= $mc} {incr k} {
            lappend runs [dict create name [format mc%02d $k] corner $c seed [expr {[dict get $bench seed] + $k - 1}]]
        }
    }
    return $runs
}

# The corner's .lib lines; the kinds named by the bench's mismatch column take the kit's
# <section>_mismatch section (per-instance mismatch, drawn anew for each seed).
proc nq::bench_corner_lines {bench row} {
    set mm [expr {[dict get $bench mismatch] eq "-" ? {} : [split [dict get $bench mismatch] ,]}]
    foreach k $mm { if {$k ni {hbt mos res cap}} { error "bench [dict get $bench bench]: mismatch kind '$k' is not hbt, mos, res or cap" } }
    foreach k $mm { dict set row $k "[dict get $row $k]_mismatch" }
    return [nq::corner_libs [nq::kit_models] $row]
}

# The marked places of a deck text: dict name -> {first last} line indexes of the begin and end
# marks. An unknown name, a place twice, a begin without its end or an end without its begin, or
# marks inside another place are errors.
proc nq::deck_marks {text} {
    set marks {}
    set open ""
    set i 0
    foreach line [split $text "\n"] {
        if {[regexp {^\*@(begin|end)\s+(\S+)\s*$} $line -> kind name]} {
            if {$name ni $nq::bench_marks} { error "line [expr {$i + 1}]: unknown marked place '$name' (known: $nq::bench_marks)" }
            if {$kind eq "begin"} {
                if {$open ne ""} { error "line [expr {$i + 1}]: place $name begins inside place $open" }
                if {[dict exists $marks $name]} { error "line [expr {$i + 1}]: place $name marked twice" }
                set open $name
                set first $i
            } else {
                if {$open ne $name} { error "line [expr {$i + 1}]: end of place $name without its begin" }
                dict set marks $name [list $first $i]
                set open ""
            }
        } elseif {[regexp {^\*@} $line]} {
            error "line [expr {$i + 1}]: garbled mark '$line' (a mark is '*@begin <name>' or '*@end <name>')"
        }
        incr i
    }
    if {$open ne ""} { error "place $open has no '*@end $open'" }
    return $marks
}

# The deck with each marked place's lines replaced (the marks stay, so the run's deck shows
# what was filled). fills: name -> text. Every place the deck has must be filled, and every
# fill must have its place: a deck without a place the runner needs would run with its by-hand
# default (the typ corner, the schematic), which is never a silent pass.
proc nq::fill_deck {text fills} {
    set marks [nq::deck_marks $text]
    foreach name [dict keys $fills] {
        if {![dict exists $marks $name]} { error "the deck has no marked place '$name'" }
    }
    foreach name [dict keys $marks] {
        if {![dict exists $fills $name]} { error "the deck's marked place '$name' is not filled by this bench" }
    }
    set lines [split $text "\n"]
    set out {}
    set skip ""
    set i 0
    foreach line $lines {
        set here ""
        dict for {name range} $marks { if {[lindex $range 0] == $i} { set here $name } }
        if {$here ne ""} {
            lappend out $line
            foreach l [split [string trimright [dict get $fills $here] "\n"] "\n"] { lappend out $l }
            set skip $here
        } elseif {$skip ne "" && $i == [lindex [dict get $marks $skip] 1]} {
            lappend out $line
            set skip ""
        } elseif {$skip eq ""} {
            lappend out $line
        }
        incr i
    }
    return [join $out "\n"]
}

# The value of '.param <name>=<value>' in a deck text (one definition), for checks of a deck
# against the cell's settings.
proc nq::deck_param {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*\.param\s} $line]} continue
        foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
            if {[string equal -nocase $k $name]} { lappend found $v }
        }
    }
    if {[llength $found] != 1} { error "the deck defines .param $name [llength $found] times, expected once" }
    return [lindex $found 0]
}

# The split of a run's log at the deck's 'SETTING <name> ...' echo lines: dict name -> the log's
# lines from that echo to the next (what ngspice printed while that setting ran).
proc nq::log_by_setting {log} {
    set out {}
    set cur ""
    foreach l [split $log "\n"] {
        if {[regexp {^SETTING (\S+)} $l -> name]} {
            if {[dict exists $out $name]} { error "the log shows setting $name twice" }
            set cur $name
            dict set out $cur ""
            continue
        }
        if {$cur ne ""} { dict append out $cur "$l\n" }
    }
    return $out
}
