# guardring.tcl: every MOSFET group of the layout must sit inside a closed,
# contacted p+ guard ring (Activ with pSD, contacts under Metal1 along it).
# DRC and LVS do not see a missing ring when any other substrate tie lies within
# the latch-up distance, so this is our own check. The geometry and the exact
# criterion are in flow/guardring.py.
#   tclsh flow/guardring.tcl <design> [--gds PATH] [--cell NAME] [--cdl PATH]
# --gds: default build/<design>/gds/<design>.gds; --cell: default <design>;
# --cdl: the schematic that says whether the design has MOSFETs (default the
# design's netlists, cells/<design>/parts.txt).
# Writes build/<design>/results/guardring.tsv (mos_groups, mos_groups_unringed) and
# build/<design>/guardring/guardring.log (one line per group with its place); no
# table when the layout has no MOSFET but the schematic has (it would read as 0
# unringed groups, a pass).
# Exit 1 when a group is unringed, when no MOSFET is found in a layout whose
# schematic has MOSFETs, or when the GDS is missing, empty or unreadable. A
# design with no MOSFET in layout and schematic (iq_generator) prints "no MOSFET
# in <design>: nothing to ring" and exits 0 with mos_groups 0.
source [file join [file dirname [info script]] lib common.tcl]
set nq::guardring_flow [file dirname [file normalize [info script]]]

proc nq::guardring_main {argv} {
    if {![llength $argv] || [string index [lindex $argv 0] 0] eq "-"} {
        nq::die "usage: tclsh flow/guardring.tcl <design> \[--gds PATH\] \[--cell NAME\] \[--cdl PATH\]"
    }
    set design [lindex $argv 0]
    set opt [dict create gds [file join [nq::build $design] gds $design.gds] cell $design cdl ""]
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a ni {--gds --cell --cdl}} { nq::die "unknown argument: $a" }
        if {$i + 1 >= [llength $argv]} { nq::die "$a needs a value" }
        dict set opt [string range $a 2 end] [lindex $argv [incr i]]
    }
    # results of an earlier run must not outlive a failure of this one
    file delete [file join [nq::results $design] guardring.tsv] \
        [file join [nq::build $design] guardring guardring.log]
    set gds [dict get $opt gds]
    nq::need_file $gds "layout GDS"

    # Does the schematic have MOSFETs? Then a layout without one is wrong (a missing
    # layer, a wrong cell), not a pass.
    if {[dict get $opt cdl] ne ""} {
        nq::need_file [dict get $opt cdl] "schematic"
        set sources [list [dict get $opt cdl]]
    } else {
        set sources [nq::design_netlists $design]
    }
    set want_mos 0
    foreach f $sources {
        if {[regexp -line -nocase {^\s*[mx]\S*\s.*\msg13_(lv|hv)_[np]mos\M} [nq::slurp $f]]} { set want_mos 1 }
    }

    set dir [file join [nq::build $design] guardring]
    file mkdir $dir
    set groups [file join $dir groups.tsv]
    file delete $groups
    set script [file join $nq::guardring_flow guardring.py]
    # KLayout's Python module when the machine names an interpreter that has it
    # (starts in 0.2 s); else the klayout binary (3 s here: it loads its macros)
    set args [list gds=[file normalize $gds] cell=[dict get $opt cell] out=$groups]
    if {[info exists ::env(PYTHON_EXE)] && [auto_execok $::env(PYTHON_EXE)] ne ""} {
        set cmd [list $::env(PYTHON_EXE) $script {*}$args]
    } else {
        nq::need_tool klayout
        set cmd [list klayout -zz -r $script]
        foreach a $args { lappend cmd -rd $a }
    }
    if {[catch {exec {*}$cmd 2>@1} err]} {
        nq::die "guard-ring geometry failed on $gds: [string trim $err]"
    }
    if {[catch {nq::read_tsv $groups} rows]} { nq::die "guard-ring geometry wrote no result: $rows" }

    set log "guard-ring check of cell [dict get $opt cell] in [file normalize $gds]\n"
    foreach line [split [nq::slurp $groups] "\n"] {
        if {[string index $line 0] eq "#"} { append log "[string range $line 2 end]\n" }
    }
    set n 0
    set bad 0
    foreach r $rows {
        incr n
        set where "([dict get $r x1_um], [dict get $r y1_um]) .. ([dict get $r x2_um], [dict get $r y2_um]) um"
        if {[dict get $r status] eq "unringed"} { incr bad }
        append log "[dict get $r status] MOS group at $where: [dict get $r note]\n"
    }
    # no table when the layout shows no MOSFET that the schematic has: 0 unringed
    # groups would read as a pass
    if {!($n == 0 && $want_mos)} {
        nq::write_meas [file join [nq::results $design] guardring.tsv] [list \
            [list layout - - - - mos_groups $n] \
            [list layout - - - - mos_groups_unringed $bad]]
    }
    set fails {}
    if {$bad} { lappend fails "$bad of $n MOS groups not inside a closed, contacted p+ guard ring" }
    if {$n == 0 && $want_mos} { lappend fails "no MOSFET found in the layout, but the schematic has MOSFETs" }
    if {$n == 0 && !$want_mos} {
        # neither layout nor schematic has a MOSFET: say so, not a bare PASS
        append log "no MOSFET in $design: nothing to ring (0 MOS groups; the schematic has no MOSFET either)\n"
    }
    append log [expr {[llength $fails] ? "FAIL: [join $fails {; }]" : "PASS"}] "\n"
    nq::spit [file join $dir guardring.log] $log
    puts -nonewline $log
    if {[llength $fails]} { exit 1 }
}

if {[info exists argv0] && [file tail $argv0] eq "guardring.tcl"} {
    nq::guardring_main $argv
}
