# drc.tcl: the kit's full KLayout DRC (main + extra + antenna rules) on the design's cell.
#   tclsh flow/drc.tcl <design> [--gds PATH]
#   tclsh flow/drc.tcl <design> --judge-only REPORT.lyrdb [--out FILE]
# Runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py with
# $PYTHON_EXE on cell <design> of build/<design>/gds/<design>.gds, counts the
# violations in its one .lyrdb report (each <item>, per category) and writes
# build/<design>/results/drc.tsv:
#   layout - - - - drc_errors N            all violations
#   layout - - - - drc_errors:<rule> n     per violated rule
#   layout - - - - drc_density_checked 0   density rules were not run (why below)
# Exit 0 only on a readable report with zero items. A missing GDS, a missing,
# empty, truncated or unparsable report, a missing tool or a tool exit that the
# report does not explain all end in exit 1 with a message, never in a pass;
# when the kit's runner failed, the message quotes its log's cause line (the
# first error line and what the runner printed on exit, nq::kit_log_cause).
# The step's own rule, before the kit runs: the design cell must hold geometry
# (a shape other than a text, on any layer, anywhere in its hierarchy). A cell
# that holds none fails with "DRC FAIL: cell <design> holds no geometry",
# whatever the kit deck would say (it finds no violation in an empty cell); the
# table then counts it as rule empty_design_cell and the kit is not run. A layout
# this check cannot read, or without the cell, goes to the kit, whose failure
# is reported; the step never passes a layout this check did not see.
# --judge-only judges an existing report only (for hand-made test cases); it
# writes the table only when --out is given.
source [file join [file dirname [info script]] lib common.tcl]

# Density rules (M1.j/k and the other fill-density rules) belong to a finished
# tile with its fill; every design this step runs on so far (vga_slice, iq_generator)
# is a block that a tile will be built around, so its metal density alone says
# nothing about the tile.
set density_reason "density rules not run (--no_density): the design is a block, not a finished tile with fill"

namespace eval drc {}
proc drc::decode {s} {
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $s]
}

# Count the items of a KLayout report database, per category. Returns a dict
# category -> count; raises an error on anything that is not a whole, well
# formed report of cell $top.
proc drc::judge_report {path top} {
    if {![file exists $path]} { error "DRC report missing: $path" }
    if {[file size $path] == 0} { error "DRC report empty: $path" }
    set x [nq::slurp $path]
    # whole document: one report-database element, closed at the end
    if {![regexp {^\s*(<\?xml[^>]*\?>\s*)?<report-database>} $x]} {
        error "DRC report is not a KLayout report database: $path"
    }
    if {![regexp {</report-database>\s*$} $x]} { error "DRC report truncated (no closing </report-database>): $path" }
    if {[regexp -all {<report-database>} $x] != 1} { error "DRC report holds more than one database: $path" }
    # the cell it checked
    if {![regexp {<top-cell>([^<]*)</top-cell>} $x -> cell]} { error "DRC report names no top cell: $path" }
    if {$top ne "" && [drc::decode $cell] ne $top} {
        error "DRC report is for cell '[drc::decode $cell]', not '$top': $path"
    }
    # the rule names the report declares (categories may nest; take every name)
    if {![regexp {<categories>(.*)</categories>\s*<cells>} $x -> cats]
        && ![regexp {<categories>(.*?)</categories>\s*<items} $x -> cats]} {
        # a report may list its categories before <cells> or directly before <items>
        set cats ""
    }
    set declared {}
    foreach {- n} [regexp -all -inline {<name>([^<]*)</name>} $cats] { lappend declared [drc::decode $n] }
    # the items section: either <items/> or one <items> ... </items>
    set nopen [regexp -all {<items>} $x]
    set nclose [regexp -all {</items>} $x]
    set nempty [regexp -all {<items\s*/>} $x]
    if {$nopen + $nempty != 1 || $nopen != $nclose} {
        error "DRC report has [expr {$nopen + $nempty}] items sections ($nopen open, $nclose closed): $path"
    }
    # every item of the file must stand inside the items section
    set anywhere [regexp -all {<item[\s>/]} $x]
    set counts [dict create]
    if {$nempty == 1} {
        if {$anywhere > 0} { error "DRC report has $anywhere items outside its (empty) items section: $path" }
        return $counts
    }
    regexp {<items>(.*)</items>} $x -> body
    set n_open [regexp -all {<item>} $body]
    set n_close [regexp -all {</item>} $body]
    set n_self [regexp -all {<item\s*/>} $body]
    if {$n_self > 0} { error "DRC report has $n_self empty <item/> elements: $path" }
    if {$n_open != $n_close} { error "DRC report items unbalanced ($n_open <item>, $n_close </item>): $path" }
    if {$anywhere != $n_open} { error "DRC report has [expr {$anywhere - $n_open}] items outside its items section: $path" }
    set blocks [regexp -all -inline {<item>(.*?)</item>} $body]
    if {[llength $blocks] / 2 != $n_open} { error "DRC report items nested or garbled: $path" }
    # nothing but whitespace may stand between items
    set rest [regsub -all {<item>.*?</item>} $body ""]
    if {[string trim $rest] ne ""} { error "DRC report has stray text between items: [string range [string trim $rest] 0 80]" }
    foreach {- it} $blocks {
        if {[regexp -all {<category>} $it] != 1 || ![regexp {<category>([^<]*)</category>} $it -> c]} {
            error "DRC report item without exactly one category: [string range $it 0 120]"
        }
        set c [string trim [drc::decode $c]]
        # items name their category quoted ('M1.b') when the name needs it
        if {[regexp {^'(.*)'$} $c -> inner]} { set c $inner }
        if {$c eq ""} { error "DRC report item with an empty category: $path" }
        if {[llength $declared] > 0 && $c ni $declared} {
            error "DRC report item of undeclared category '$c': $path"
        }
        dict incr counts $c
    }
    return $counts
}

proc drc::verdict {counts what} {
    set total 0
    dict for {c n} $counts { incr total $n }
    if {$total == 0} {
        puts "DRC PASS: 0 violations ($what)"
        return 0
    }
    set parts {}
    foreach c [lsort [dict keys $counts]] { lappend parts "$c: [dict get $counts $c]" }
    puts "DRC FAIL: $total violations ($what): [join $parts {, }]"
    return 1
}

proc drc::write_results {path counts} {
    set total 0
    dict for {c n} $counts { incr total $n }
    set lines [list [list layout - - - - drc_errors $total]]
    foreach c [lsort [dict keys $counts]] {
        lappend lines [list layout - - - - drc_errors:$c [dict get $counts $c]]
    }
    lappend lines [list layout - - - - drc_density_checked 0]
    nq::write_meas $path $lines
    set f [open $path a]
    puts $f "# rules: kit run_drc.py main + extra + antenna rules, deep mode"
    puts $f "# $::density_reason"
    close $f
}

# Does cell $cell of $gds hold geometry? Reads the layout with KLayout's Python
# module ($py, the kit runner's Python). Returns "geometry", "empty", or
# "unknown: <why>" (unreadable layout, no such cell, the check did not run).
proc drc::geometry {py gds cell} {
    set script {
import sys
import klayout.db as db
path, name = sys.argv[1], sys.argv[2]
ly = db.Layout()
try:
    ly.read(path)
except Exception as e:
    print("unknown: layout unreadable: " + (str(e).splitlines() or ["?"])[0])
    sys.exit(0)
c = ly.cell(name)
if c is None:
    print("unknown: no cell " + name + " in the layout")
    sys.exit(0)
for li in ly.layer_indexes():
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        if not it.shape().is_text():
            print("geometry")
            sys.exit(0)
        it.next()
print("empty")
}
    if {[catch {exec $py -c $script $gds $cell 2>@1} out]} {
        return "unknown: the geometry check did not run: [string range [string trim $out] 0 300]"
    }
    set out [string trim $out]
    set verdict [lindex [split $out "\n"] end]
    if {$verdict in {geometry empty} || [string match "unknown: *" $verdict]} { return $verdict }
    return "unknown: the geometry check printed no verdict: [string range $out 0 300]"
}

# The verdict on a design cell without geometry: the table counts it as the
# step's own rule empty_design_cell (the kit's rules were not run on it).
proc drc::empty_cell_fail {design gds tsv} {
    nq::write_meas $tsv [list [list layout - - - - drc_errors 1] \
                             [list layout - - - - drc_errors:empty_design_cell 1] \
                             [list layout - - - - drc_density_checked 0]]
    set f [open $tsv a]
    puts $f "# rules: flow/drc.tcl's own rule empty_design_cell; the kit's run_drc.py was not run (nothing to check)"
    puts $f "# $::density_reason"
    close $f
    puts "results: $tsv"
    puts "DRC FAIL: cell $design holds no geometry (no shape on any layer in its hierarchy: $gds)"
    return 1
}

# The failure message of a kit run: what went wrong, where the log is, and the
# log's cause line(s).
proc drc::run_failed {what rundir} {
    set out [file join $rundir run_drc.out]
    set logs [concat [list $out] [lsort [glob -nocomplain -directory $rundir *.log]]]
    nq::die "$what: see $out\n[join [nq::kit_log_cause $logs] \n]"
}

# ---- arguments
if {[llength $argv] < 1} { nq::die "usage: tclsh flow/drc.tcl <design> \[--gds PATH\] | <design> --judge-only REPORT.lyrdb \[--out FILE\]" }
set design [lindex $argv 0]
set gds [file join [nq::build $design] gds $design.gds]
set judge ""
set out ""
for {set i 1} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a ni {--gds --judge-only --out}} { nq::die "unknown argument: $a" }
    if {$i + 1 >= [llength $argv] || [lindex $argv $i+1] eq ""} { nq::die "$a needs a path" }
    set v [file normalize [lindex $argv [incr i]]]
    switch -- $a {
        --gds        { set gds $v }
        --judge-only { set judge $v }
        --out        { set out $v }
    }
}

if {$judge ne ""} {
    if {[catch {drc::judge_report $judge $design} counts]} { nq::die $counts }
    if {$out ne ""} { drc::write_results $out $counts }
    exit [drc::verdict $counts "report $judge"]
}

# ---- full run
# the result of an earlier run never survives this one's failure
file delete [file join [nq::results $design] drc.tsv]
if {[catch {nq::need_file $gds "GDS"} e]} { nq::die $e }
if {[catch {nq::kit_runner drc} kit]} { nq::die $kit }

set rundir [file join [nq::build $design] drc]
file delete -force $rundir
file mkdir $rundir

# the step's own rule first: a design cell without geometry fails here
set geometry [drc::geometry [lindex $kit 0] $gds $design]
if {$geometry eq "empty"} { exit [drc::empty_cell_fail $design $gds [file join [nq::results $design] drc.tsv]] }
if {$geometry ne "geometry"} { puts "note: geometry of cell $design not checked before the kit run ($geometry)" }
# antenna rules are off by default in run_drc.py; they cost seconds here and
# judge the gates the block itself wires, so they run too. --density_thr also
# sets the antenna deck's thread count (default: every core): one thread, since
# the planted-fault runs start several DRC runs at once.
set cmd [list {*}$kit --path=$gds --run_dir=$rundir --topcell=$design --no_density --antenna --density_thr=1]
puts "running: [join $cmd { }]"
set rc 0
if {[catch {exec {*}$cmd > [file join $rundir run_drc.out] 2>@1} msg opts]} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { nq::die "run_drc.py did not run: $msg" }
}
set reports [glob -nocomplain -directory $rundir *.lyrdb]
# the kit's runner merges its decks' reports into one (its check_drc_results):
# none, or more than one left behind, is a run that did not end as it should
if {[llength $reports] != 1} {
    drc::run_failed "run_drc.py (exit $rc) wrote [llength $reports] .lyrdb reports, expected one" $rundir
}
set counts [dict create]
foreach r $reports {
    if {[catch {drc::judge_report $r $design} c]} {
        if {$rc != 0} { drc::run_failed "run_drc.py (exit $rc): $c" $rundir }
        nq::die $c
    }
    dict for {k n} $c { dict incr counts $k $n }
}
set total 0
dict for {k n} $counts { incr total $n }
# run_drc.py exits 1 when it finds violations and 0 when it finds none; any
# other combination means the run itself went wrong.
if {$rc != 0 && $total == 0} { drc::run_failed "run_drc.py exit $rc but its report has no violation" $rundir }
if {$rc == 0 && $total > 0} { drc::run_failed "run_drc.py exit 0 but its report has $total violations" $rundir }
set log [nq::slurp [file join $rundir run_drc.out]]
if {$total == 0 && ![string match "*No DRC violations*" $log]} {
    drc::run_failed "run_drc.py did not report a completed clean run" $rundir
}
# a clean kit run never passes a layout whose design cell the step did not see
if {$total == 0 && $geometry ne "geometry"} {
    nq::die "run_drc.py found no violation, but the design cell's geometry was not checked ($geometry)"
}

set tsv [file join [nq::results $design] drc.tsv]
drc::write_results $tsv $counts
puts "results: $tsv"
puts "reports: [join $reports { }]"
puts "note: $density_reason"
exit [drc::verdict $counts "cell $design, kit run_drc.py main + extra + antenna rules"]
