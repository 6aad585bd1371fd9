# mapcheck.tcl: the placement of a tiled block's leaf instances against the block's printed map
# (cells/<design>/map.txt), from the LVS database of the signed-off layout. DRC and LVS both pass a
# layout whose units of two groups trade places in a row (the same counts on the same nets): this
# is the check that sees it. The rule is in flow/mapcheck.py.
#   tclsh flow/mapcheck.tcl <design> [--lvsdb PATH] [--gds PATH] [--map PATH]
# Defaults: build/<design>/lvs/<design>.lvsdb (written by flow/lvs.tcl), build/<design>/gds/<design>.gds,
# cells/<design>/map.txt. A design without a map has no placement to check: the step says so and
# exits 0 without a table (a block row that asks for the table then finds none and fails).
# Writes build/<design>/results/mapcheck.tsv (map_units, map_mismatch) and
# build/<design>/mapcheck/mapcheck.log. Exit 1 when a unit is placed against the map, and when an
# input is missing, unreadable or does not fit the map (never a pass).
source [file join [file dirname [info script]] lib common.tcl]
set nq::mapcheck_flow [file dirname [file normalize [info script]]]

proc nq::mapcheck_main {argv} {
    if {![llength $argv] || [string index [lindex $argv 0] 0] eq "-"} {
        nq::die "usage: tclsh flow/mapcheck.tcl <design> \[--lvsdb PATH\] \[--gds PATH\] \[--map PATH\]"
    }
    set design [lindex $argv 0]
    set opt [dict create lvsdb [file join [nq::build $design] lvs $design.lvsdb] \
                 gds [file join [nq::build $design] gds $design.gds] \
                 map [file join [nq::celldir $design] map.txt]]
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a ni {--lvsdb --gds --map}} { nq::die "unknown argument: $a" }
        if {$i + 1 >= [llength $argv]} { nq::die "$a needs a value" }
        dict set opt [string range $a 2 end] [lindex $argv [incr i]]
    }
    set out [file join [nq::results $design] mapcheck.tsv]
    set dir [file join [nq::build $design] mapcheck]
    # results of an earlier run must not outlive a failure of this one
    file delete $out [file join $dir mapcheck.log]
    if {![file exists [dict get $opt map]]} {
        puts "no placement map for $design ([dict get $opt map]): nothing to check"
        return
    }
    foreach k {lvsdb gds map} { nq::need_file [dict get $opt $k] "mapcheck input ($k)" }
    file mkdir $dir [file dirname $out]
    set tmp $out.tmp
    file delete $tmp
    set script [file join $nq::mapcheck_flow mapcheck.py]
    set args [list lvsdb=[file normalize [dict get $opt lvsdb]] gds=[file normalize [dict get $opt gds]] \
                  design=$design map=[file normalize [dict get $opt map]] out=$tmp]
    if {![info exists ::env(PYTHON_EXE)] || [auto_execok $::env(PYTHON_EXE)] eq ""} {
        nq::die "PYTHON_EXE is not set to a Python with KLayout's module"
    }
    set code [catch {exec $::env(PYTHON_EXE) $script {*}$args 2>@1} msg opts]
    set rc [expr {$code ? [lindex [dict get $opts -errorcode] 2] : 0}]
    nq::spit [file join $dir mapcheck.log] "$msg\n"
    puts $msg
    if {$rc ni {0 1} || ![file exists $tmp]} {
        file delete $tmp
        nq::die "mapcheck.py did not judge the placement (exit $rc)"
    }
    if {[catch {nq::read_tsv $tmp} rows]} { nq::die "mapcheck.py wrote no readable table: $rows" }
    set got {}
    foreach r $rows { dict set got [dict get $r quantity] [dict get $r value] }
    foreach q {map_units map_mismatch} {
        if {![dict exists $got $q] || ![string is integer -strict [dict get $got $q]]} { nq::die "mapcheck.py's table lacks $q" }
    }
    if {($rc == 0) != ([dict get $got map_mismatch] == 0)} { nq::die "mapcheck.py's exit $rc and its table ($got) disagree" }
    file rename -force $tmp $out
    if {$rc} {
        puts "MAPCHECK FAIL: [dict get $got map_mismatch] of [dict get $got map_units] units placed against the map"
        exit 1
    }
    puts "mapcheck: PASS, [dict get $got map_units] units where the map puts them"
}

if {[info exists argv0] && [file tail $argv0] eq "mapcheck.tcl"} {
    nq::mapcheck_main $argv
}
