# run.tcl: hand-made cases of the DRC step's verdict (flow/drc.tcl --judge-only),
# full runs of the step with a stand-in for the kit's runner (fake_*, about 1 s
# each), and full runs of the step on planted layouts (full_*).
#   tclsh tests/cases/drc/run.tcl [--regen] [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed";
# exits 1 when any case is unexpected. Named cases run alone (the real report
# below is made only when a named case needs it). PASS means the step's verdict
# was the expected one: exit 0 for a clean report; exit 1 for every damaged one,
# with the step's own words for it (its "DRC FAIL: ..." verdict, or the message
# that names the fault: a crash, a missing tool or a Tcl error is never a catch);
# where a case lists counts, the --out table holds exactly those numbers.
#
# The base of the --judge-only cases is a real clean report of vga_slice: the
# kit's run_drc.py (main, extra and antenna rules, no density, as flow/drc.tcl
# runs it) on a copy of build/vga_slice/gds/vga_slice.gds, cached in
# build/tests/drc_src/ and made again when absent or with --regen (about 20 s,
# 2 cores). Every damaged variant is made from that report here, by string
# edits, at test time.
# The fake_* cases run the whole step on a small layout with a stand-in
# run_drc.py found where the step looks for the kit's (see there). The full_*
# cases run the whole step (kit included) on layouts, in a copy of flow/ (see
# below): the real layout (about 25 s, every time), two design cells without
# geometry (the step's own rule; the kit is not run) and two layouts the kit's
# runner cannot read (a few seconds each).
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set design vga_slice
set step [file join [nq::root] flow drc.tcl]
set src [file join [nq::root] build tests drc_src]
set work [file join [nq::root] build tests drc_cases]

# one violation as the kit's run_drc.py writes it (seen in a real M3.b report)
proc item {cat {cell vga_slice} {mult 1}} {
    return "  <item>\n   <tags />\n   <category>'$cat'</category>\n   <cell>$cell</cell>\n   <visited>false</visited>\n   <multiplicity>$mult</multiplicity>\n   <comment />\n   <image />\n   <values>\n    <value>edge-pair: (-12.05,10.93;12.05,10.93)|(12.05,11.13;-12.05,11.13)</value>\n   </values>\n  </item>\n"
}
proc items_of {spec} {   ;# spec: list of {category count}
    set t ""
    foreach {c n} $spec { for {set i 0} {$i < $n} {incr i} { append t [item $c] } }
    return $t
}

# ---- the --judge-only cases on variants of a real clean report
# case  want  counts (category -> n, "-" = no table check; substituted once the
# real report is read)  pattern (fail cases without counts: a regexp the step's
# words must hold)  text (Tcl script giving the file's content; "MISSING" = no file)
set cases {
    clean                  pass {}                 - {set clean}
    native_prolog          pass {}                 - {regsub {^<\?xml[^>]*\?>} $clean {<?xml version="1.0" encoding="utf-8"?>}}
    items_self_closing     pass {}                 - {regsub {<items>\s*</items>} $clean {<items/>}}
    one_item               fail {M3.b 1}           - {with_items [item M3.b]}
    one_item_unquoted      fail {M3.b 1}           - {with_items [string map {'M3.b' M3.b} [item M3.b]]}
    one_item_escaped       fail {M3.b 1}           - {with_items [string map {'M3.b' &apos;M3.b&apos;} [item M3.b]]}
    one_item_in_subcell    fail {M3.b 1}           - {with_items [item M3.b switch_pair:r0]}
    first_category_only    fail {$first_cat 1}     - {with_items [item $first_cat]}
    last_category_only     fail {$last_cat 1}      - {with_items [item $last_cat]}
    first_and_last         fail {$first_cat 1 $last_cat 2} - {with_items [items_of [list $first_cat 1 $last_cat 2]]}
    last_and_first         fail {$first_cat 1 $last_cat 2} - {with_items [items_of [list $last_cat 2 $first_cat 1]]}
    several_categories     fail {$several}         - {with_items [items_of $several]}
    several_reversed       fail {$several}         - {with_items [items_of $several_rev]}
    several_interleaved    fail {$several}         - {with_items $interleaved}
    item_children_reordered fail {M3.b 1}          - {with_items $odd_item}
    sections_reordered     fail {M3.b 2 M1.b 1}    - {sections_reordered [with_items [items_of {M3.b 2 M1.b 1}]]}
    many_items_one_rule    fail {M1.b 250}         - {with_items [items_of {M1.b 250}]}
    multiplicity_garbled   fail {M3.b 1}           - {with_items [item M3.b vga_slice x?]}
    multiplicity_zero      fail {M3.b 1}           - {with_items [item M3.b vga_slice 0]}
    truncated_half         fail - {^ERROR: DRC report truncated \(no closing </report-database>\)} {string range $clean 0 [expr {[string length $clean] / 2}]}
    truncated_in_items     fail - {^ERROR: DRC report truncated \(no closing </report-database>\)} {set x [with_items [items_of {M3.b 3}]]; string range $x 0 [expr {[string last </item> $x] + 6}]}
    truncated_in_item      fail - {^ERROR: DRC report truncated \(no closing </report-database>\)} {set x [with_items [items_of {M3.b 3}]]; string range $x 0 [expr {[string last <values> $x] - 1}]}
    truncated_no_closing   fail - {^ERROR: DRC report truncated \(no closing </report-database>\)} {regsub {</report-database>\s*$} [with_items [item M3.b]] ""}
    empty_file             fail - {^ERROR: DRC report empty: } {string cat ""}
    blank_file             fail - {^ERROR: DRC report is not a KLayout report database: } {string cat "\n \n"}
    missing_file           fail - {^ERROR: DRC report missing: } MISSING
    not_xml                fail - {^ERROR: DRC report is not a KLayout report database: } {string cat "No DRC violations detected in the layout.\n0 errors\n"}
    run_log_not_report     fail - {^ERROR: DRC report is not a KLayout report database: } {nq::slurp [file join $src run_drc.out]}
    two_databases_clean    fail - {^ERROR: DRC report holds more than one database: } {string cat $clean $clean}
    two_databases_clean_then_items fail - {^ERROR: DRC report holds more than one database: } {string cat $clean [with_items [item M3.b]]}
    two_databases_items_then_clean fail - {^ERROR: DRC report holds more than one database: } {string cat [with_items [item M3.b]] $clean}
    other_top_cell         fail - {^ERROR: DRC report is for cell 'nokit', not 'vga_slice': } {string map {<top-cell>vga_slice</top-cell> <top-cell>nokit</top-cell>} $clean}
    no_top_cell            fail - {^ERROR: DRC report names no top cell: } {regsub {<top-cell>[^<]*</top-cell>} $clean ""}
    item_unclosed          fail - {^ERROR: DRC report items unbalanced \(2 <item>, 1 </item>\)} {with_items [string map {</item> ""} [item M3.b]][item M1.b]}
    item_no_category       fail - {^ERROR: DRC report item without exactly one category: } {with_items [regsub {<category>[^<]*</category>} [item M3.b] ""]}
    item_two_categories    fail - {^ERROR: DRC report item without exactly one category: } {with_items [string map {<cell> "<category>'M1.b'</category>\n   <cell>"} [item M3.b]]}
    item_empty_category    fail - {^ERROR: DRC report item with an empty category: } {with_items [string map {'M3.b' ''} [item M3.b]]}
    item_undeclared_rule   fail - {^ERROR: DRC report item of undeclared category 'NOKIT.x': } {with_items [item NOKIT.x]}
    item_self_closing      fail - {^ERROR: DRC report has 1 empty <item/> elements: } {with_items "  <item/>\n"}
    stray_text_in_items    fail - {^ERROR: DRC report has stray text between items: M3.b violation at \(1,2\)} {with_items "  M3.b violation at (1,2)\n"}
    no_items_section       fail - {^ERROR: DRC report has 0 items sections \(0 open, 0 closed\)} {regsub {<items>\s*</items>} $clean ""}
    two_items_sections     fail - {^ERROR: DRC report has 2 items sections \(2 open, 2 closed\)} {regsub {</items>} [with_items [item M3.b]] "</items>\n <items>\n </items>"}
    item_after_items       fail - {^ERROR: DRC report has 1 items outside its items section: } {regsub {</items>} $clean "</items>\n[item M3.b]"}
    item_outside_self_closed_items fail - {^ERROR: DRC report has 1 items outside its \(empty\) items section: } {regsub {<items>\s*</items>} $clean "<items/>\n[item M3.b]"}
}

proc run_step {file out} {
    global step design
    return [case::run tclsh $step $design --judge-only $file --out $out]
}

# compare the table with the expected per-rule counts; returns "" when right
proc check_counts {path want} {
    if {![file exists $path]} { return "no --out table written" }
    if {[catch {case::table $path} t]} { return "unreadable --out table: $t" }
    set total 0
    set err {}
    dict for {c n} $want {
        incr total $n
        set q drc_errors:$c
        if {![dict exists $t $q]} { lappend err "$q missing"; continue }
        if {[dict get $t $q] ne $n} { lappend err "$q = [dict get $t $q], wanted $n" }
    }
    dict for {q v} $t {
        if {[string match drc_errors:* $q] && ![dict exists $want [string range $q 11 end]]} {
            lappend err "$q = $v not expected"
        }
    }
    if {![dict exists $t drc_errors] || [dict get $t drc_errors] ne $total} {
        lappend err "drc_errors = [expr {[dict exists $t drc_errors] ? [dict get $t drc_errors] : {missing}}], wanted $total"
    }
    if {![dict exists $t drc_density_checked] || [dict get $t drc_density_checked] ne "0"} {
        lappend err "drc_density_checked not stated as 0"
    }
    return [join $err "; "]
}

# The step's verdict line for these counts: "DRC PASS: 0 violations" or "DRC FAIL:
# <total> violations (...): <rule>: <n>, ..." (rules in name order), as a regexp.
proc verdict_re {counts} {
    set total 0
    dict for {c n} $counts { incr total $n }
    if {$total == 0} { return {(?n)^DRC PASS: 0 violations \(} }
    set parts [lmap c [lsort [dict keys $counts]] {string cat $c ": " [dict get $counts $c]}]
    return "(?n)^DRC FAIL: $total violations \\(\[^\\n\]*\\): [string map {. \\.} [join $parts {, }]]\$"
}

set want_judge 0
foreach {name - - - -} $cases { if {[case::wanted $name]} { set want_judge 1 } }
if {$want_judge} {
# ---- the real clean report (cached)
proc make_source {} {
    global src design
    file delete -force $src
    file mkdir $src
    set gds [case::real_gds $design $src]
    set cmd [list {*}[nq::kit_runner drc] --path=$gds --topcell=$design \
                 --run_dir=[file join $src drc] --no_density --antenna --density_thr=1]
    set rc [case::run_deck $cmd [file join $src run_drc.out]]
    set reps [glob -nocomplain -directory [file join $src drc] *.lyrdb]
    if {[llength $reps] != 1} { error "run_drc.py (exit $rc) wrote [llength $reps] reports, expected 1" }
    nq::spit [file join $src rc] $rc
}
set reps [glob -nocomplain -directory [file join $src drc] *.lyrdb]
if {$case::regen || [llength $reps] != 1 || ![file exists [file join $src rc]]} {
    if {[catch make_source err]} {
        case::report source 0 "could not make the real clean report: $err"
        case::finish
    }
    set reps [glob -nocomplain -directory [file join $src drc] *.lyrdb]
}
set real [lindex $reps 0]
set clean [nq::slurp $real]
set src_rc [string trim [nq::slurp [file join $src rc]]]
# the base must really be clean: the kit said so and the report has no item
set src_ok [expr {$src_rc == 0 && [string match "*No DRC violations*" [nq::slurp [file join $src run_drc.out]]]
                  && [regexp -all {<item>} $clean] == 0 && [regexp {<items>\s*</items>} $clean]}]
case::report source_is_clean $src_ok "kit run exit $src_rc, or its report holds items: $real"

# ---- building blocks of the variants
# the categories the real report declares, in file order (first and last used below)
set declared {}
regexp {<categories>(.*)</categories>\s*<cells>} $clean -> cats_text
foreach {- n} [regexp -all -inline {<name>([^<]*)</name>} $cats_text] { lappend declared $n }
set first_cat [lindex $declared 0]
set last_cat [lindex $declared end]
foreach c {M1.b M3.b V2.a Cnt.b} {
    if {$c ni $declared} { case::report declared_$c 0 "rule $c is not a category of the real report" }
}

# the clean report with these items in its items section
proc with_items {items} {
    global clean
    set n [regsub {<items>\s*</items>} $clean "<items>\n[string map {\\ \\\\ & \\&} $items] </items>" x]
    if {$n != 1} { error "the real report has no empty items section" }
    return $x
}

set several {M1.b 2 M3.b 3 V2.a 1 Cnt.b 4}
set several_rev {}
foreach {c n} $several { set several_rev [concat [list $c $n] $several_rev] }
# items of several categories interleaved: A B C D A B D ...
set interleaved ""
foreach k {0 1 2 3} {
    foreach {c n} $several { if {$k < $n} { append interleaved [item $c] } }
}
# an item whose child elements stand in another order than the kit writes them
set odd_item "  <item>\n   <values>\n    <value>edge-pair: (0,0;1,0)|(1,0.1;0,0.1)</value>\n   </values>\n   <multiplicity>1</multiplicity>\n   <cell>vga_slice</cell>\n   <comment />\n   <category>'M3.b'</category>\n   <visited>false</visited>\n   <image />\n   <tags />\n  </item>\n"
# the whole database with its sections in another order: items, cells, categories
proc sections_reordered {x} {
    regexp {\n\s*<categories>.*</categories>(?=\s*<cells>)} $x cats
    regexp {\n\s*<cells>.*</cells>} $x cells
    regexp {\n\s*<items>.*</items>} $x items
    set x [string map [list $cats "" $cells "" $items ""] $x]
    regsub {\n</report-database>} $x "$items$cells$cats\n</report-database>" x
    return $x
}

file delete -force $work
file mkdir $work
foreach {name want counts pattern script} $cases {
    if {![case::wanted $name]} continue
    if {$counts ne "-"} { set counts [subst $counts] }
    set file [file join $work $name.lyrdb]
    set out [file join $work $name.tsv]
    if {$script ne "MISSING"} {
        if {[catch {nq::spit $file [eval $script]} err]} { case::report $name 0 "could not build the input: $err"; continue }
    }
    lassign [run_step $file $out] code text
    set why ""
    if {$want eq "pass" && $code != 0} { set why "exit $code, wanted 0 (pass)" }
    if {$want eq "fail" && $code != 1} { set why "exit $code, wanted 1 (fail)" }
    if {$why eq "" && $counts ne "-"} {
        # counts given: the step must have read the report (a verdict, not an input error)
        if {![regexp -- [verdict_re $counts] $text]} {
            set why "no verdict line /[verdict_re $counts]/ (input rejected instead of counted?)"
        } else {
            set why [check_counts $out $counts]
        }
    } elseif {$why eq ""} {
        # no counts: the step's own message for this fault, and no table
        if {$pattern eq "-" || ![regexp -line -- $pattern $text]} {
            set why "the step's words lack /$pattern/"
        } elseif {[file exists $out]} {
            set why "a rejected report left a --out table"
        }
    }
    if {$why ne ""} { append why " | step said: [string trim $text]" }
    case::report $name [expr {$why eq ""}] $why
}
}

# ---- full runs of the step (the kit's run_drc.py on a layout)
# Each runs `tclsh flow/drc.tcl vga_slice --gds X` in a copy of flow/ under
# build/tests/drc_full/tree, so that build/vga_slice of the checkout is never
# written. Layouts: the real one (must still pass), a design cell that holds no
# geometry and one that holds only an instance of an empty cell (both must fail
# with the step's own verdict, whatever the kit deck says), a layout without the
# design's cell and a truncated one (both must fail, and the step must print the
# cause line the kit's runner logged, as the kit prints it).
set full [file join [nq::root] build tests drc_full]
proc full_setup {} {
    global full design
    file delete -force $full
    file mkdir [file join $full tree]
    file copy [file join [nq::root] flow] [file join $full tree flow]
    set real [case::real_gds $design $full]
    # layouts made with KLayout's Python module (the Python the kit's runner uses)
    set py [lindex [nq::kit_runner drc] 0]
    set script {
import sys, klayout.db as db
real, out, design = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout(); ly.dbu = 0.001
ly.create_cell(design)
ly.write(out + "/empty_cell.gds")
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell(design); hollow = ly.create_cell("hollow")
top.insert(db.CellInstArray(hollow.cell_index(), db.Trans()))
ly.write(out + "/empty_instance.gds")
}
    exec $py -c $script $real $full $design 2>@1
    case::unreadable_gds $py $real $full $design
    return $real
}
# A drc.tsv that says clean, as an earlier passing run wrote it.
proc plant_clean_table {tsv} {
    nq::write_meas $tsv [list [list layout - - - - drc_errors 0] [list layout - - - - drc_density_checked 0]]
}
# The verdict on one full run: "" when the step did what the case wants (exit,
# every pattern in its words, and after a failure no table that says clean).
proc full_verdict {code text want pats tsv} {
    set why ""
    if {$want eq "pass" && $code != 0} { set why "exit $code, wanted 0 (pass)" }
    if {$want eq "fail" && $code != 1} { set why "exit $code, wanted 1 (fail)" }
    foreach p $pats {
        if {$why eq "" && ![regexp -- $p $text]} { set why "the step's words lack /$p/" }
    }
    # a failed run leaves no table that a later check could read as clean
    if {$why eq "" && $want eq "fail" && [file exists $tsv]} {
        if {[catch {dict get [case::table $tsv] drc_errors} n] || ![string is integer -strict $n] || $n < 1} {
            set why "a failed run left drc.tsv without a drc_errors count >= 1 ($n)"
        }
    }
    if {$why ne ""} { append why " | step said: [string trim $text]" }
    return $why
}
# case  gds  want  patterns (each a regexp the step's words must hold)
set full_cases {
    full_real_layout       real               pass {{(?n)^DRC PASS: 0 violations}}
    full_empty_cell        empty_cell         fail {{(?n)^DRC FAIL: cell vga_slice holds no geometry}}
    full_empty_instance    empty_instance     fail {{(?n)^DRC FAIL: cell vga_slice holds no geometry}}
    full_no_design_cell    no_design_cell     fail {{(?n)^ERROR: run_drc.py \(exit 1\) wrote 0 .lyrdb reports, expected one: see } {Cell name vga_slice not found in input layout} {returned non-zero exit status 1}}
    full_truncated_gds     truncated          fail {{(?n)^ERROR: run_drc.py \(exit 1\) wrote 0 .lyrdb reports, expected one: see } {Unexpected end-of-file \(position=[0-9]+} {returned non-zero exit status 1}}
}
set want_full 0
foreach {name -  - -} $full_cases { if {[case::wanted $name]} { set want_full 1 } }
if {$want_full} {
    if {[catch full_setup real]} {
        case::report full_setup 0 "could not make the layouts: $real"
    } else {
        set tstep [file join $full tree flow drc.tcl]
        set tsv [file join $full tree build $design results drc.tsv]
        foreach {name gds want pats} $full_cases {
            if {![case::wanted $name]} continue
            set path [expr {$gds eq "real" ? $real : [file join $full $gds.gds]}]
            set cmd [list tclsh $tstep $design --gds $path]
            if {[auto_execok taskset] ne ""} { set cmd [concat [list taskset -c 0,1] $cmd] }
            # a clean table of an earlier run, which a failed run must not leave standing
            if {$want eq "fail"} { plant_clean_table $tsv }
            lassign [case::run {*}$cmd] code text
            set why [full_verdict $code $text $want $pats $tsv]
            case::report $name [expr {$why eq ""}] $why
        }
    }
}

# ---- full runs of the step with a stand-in for the kit's runner (fake_*)
# The step finds the kit's runner as nq::kit_runner says: $PYTHON_EXE running
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py. Each case gets its
# own PDK_ROOT under build/tests/drc_fake/kits/<case> that holds only a stand-in
# run_drc.py: it writes the case's reports into --run_dir (their top cell is the
# --topcell it was given, as the kit's are), prints the case's log and exits with
# the case's code; with --antenna it does what the case's antenna run says, else
# what its plain run says (the kit finds antenna violations only with --antenna).
# The step runs in a copy of flow/ (build/tests/drc_fake/tree) on small layouts
# made here: a design cell with one Metal1 box, one with only a label, an empty
# one, and a layout whose cell has another name. Before every case that must fail, a clean
# drc.tsv of an earlier run is planted; the failed run must not leave it standing.
set fake [file join [nq::root] build tests drc_fake]
proc fake_report {spec {top @TOP@}} {
    set cats ""
    foreach c {M1.b M3.b V2.a Cnt.b Ant.a} {
        append cats "  <category>\n   <name>$c</name>\n   <description>$c (stand-in)</description>\n   <categories>\n   </categories>\n  </category>\n"
    }
    return "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>stand-in report of tests/cases/drc/run.tcl</description>\n <original-file />\n <generator>tests/cases/drc/run.tcl</generator>\n <top-cell>$top</top-cell>\n <tags>\n </tags>\n <categories>\n$cats </categories>\n <cells>\n  <cell>\n   <name>$top</name>\n   <variant />\n   <layout-name />\n   <references>\n   </references>\n  </cell>\n </cells>\n <items>\n[items_of $spec] </items>\n</report-database>\n"
}
proc cut_before_end {x} { string range $x 0 [expr {[string first </items> $x] - 1}] }
set fake_logs {
    pass  "17-Dec-2026 13:20:35 | INFO    | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---\n"
    fail  "17-Dec-2026 13:20:35 | ERROR   | --- KLayout DRC Check Failed: Violations were detected in the layout. ---\n17-Dec-2026 13:20:35 | ERROR   | Violated rules are : ['M3.b']\n"
    start "17-Dec-2026 13:20:11 | INFO    | Running IHP-SG13G2 main checks on design x.gds, topcell: vga_slice\n"
    nodb  "17-Dec-2026 13:20:35 | ERROR   | KLayout did not generate any result database (.lyrdb). Please check the logs.\n"
    crash "Traceback (most recent call last):\n  File \"run_drc.py\", line 1, in <module>\nRuntimeError: stand-in kit crash\n"
}
set fake_runner {# run_drc.py: a stand-in for the kit's DRC runner, written by tests/cases/drc/run.tcl
# for one case (see there). Not the kit's code.
import os, sys
here = os.path.dirname(os.path.abspath(__file__))
opt, flags = {}, set()
for a in sys.argv[1:]:
    if a.startswith("--") and "=" in a:
        k, v = a[2:].split("=", 1)
        opt[k] = v
    elif a.startswith("--"):
        flags.add(a[2:])
with open(os.path.join(here, "args.txt"), "w") as f:
    f.write("\n".join(sys.argv[1:]) + "\n")
run = os.path.join(here, "antenna" if "antenna" in flags else "plain")
os.makedirs(opt["run_dir"], exist_ok=True)
for name in sorted(os.listdir(os.path.join(run, "reports"))):
    with open(os.path.join(run, "reports", name)) as f:
        text = f.read().replace("@TOP@", opt.get("topcell", ""))
    with open(os.path.join(opt["run_dir"], name), "w") as f:
        f.write(text)
with open(os.path.join(run, "log.txt")) as f:
    sys.stdout.write(f.read())
sys.stdout.flush()
with open(os.path.join(run, "rc.txt")) as f:
    sys.exit(int(f.read()))
}
set F vga_slice_vga_slice_full.lyrdb
# case  layout  want  counts ("-": none; else the verdict and table)  patterns
# (regexps the step's words must hold)  antenna run  plain run ("same": as the
# antenna run)  environment (NAME value, value UNSET: unset; PDK_ROOT defaults to
# the case's stand-in kit). A run: {rc log reports}, reports {file script ...}
# ("NOKIT": no stand-in runner at all).
set fake_cases {
    fake_clean              small pass {} {{(?n)^DRC PASS: 0 violations \(cell vga_slice, kit run_drc.py}}
                            {0 pass {$F {fake_report {}}}} same {}
    fake_items              small fail {M1.b 1 M3.b 2} {}
                            {1 fail {$F {fake_report {M3.b 1 M1.b 1 M3.b 1}}}} same {}
    fake_items_exit0        small fail - {{(?n)^ERROR: run_drc.py exit 0 but its report has 2 violations: see }}
                            {0 fail {$F {fake_report {M3.b 2}}}} same {}
    fake_clean_exit1        small fail - {{(?n)^ERROR: run_drc.py exit 1 but its report has no violation: see }}
                            {1 pass {$F {fake_report {}}}} same {}
    fake_clean_no_pass_line small fail - {{(?n)^ERROR: run_drc.py did not report a completed clean run: see }}
                            {0 start {$F {fake_report {}}}} same {}
    fake_no_report          small fail - {{(?n)^ERROR: run_drc.py \(exit 1\) wrote 0 .lyrdb reports, expected one: see } {(?n)^  kit log, first error: KLayout did not generate any result database \(.lyrdb\)}}
                            {1 nodb {}} same {}
    fake_no_report_exit0    small fail - {{(?n)^ERROR: run_drc.py \(exit 0\) wrote 0 .lyrdb reports, expected one: see }}
                            {0 pass {}} same {}
    fake_two_reports        small fail - {{(?n)^ERROR: run_drc.py \(exit 0\) wrote 2 .lyrdb reports, expected one: see }}
                            {0 pass {vga_slice_vga_slice_main.lyrdb {fake_report {}} vga_slice_vga_slice_antenna.lyrdb {fake_report {}}}} same {}
    fake_two_reports_items  small fail - {{(?n)^ERROR: run_drc.py \(exit 1\) wrote 2 .lyrdb reports, expected one: see }}
                            {1 fail {vga_slice_vga_slice_main.lyrdb {fake_report {}} vga_slice_vga_slice_antenna.lyrdb {fake_report {Ant.a 1}}}} same {}
    fake_garbled_exit1      small fail - {{(?n)^ERROR: run_drc.py \(exit 1\): DRC report truncated \(no closing </report-database>\)}}
                            {1 fail {$F {cut_before_end [fake_report {M3.b 2}]}}} same {}
    fake_garbled_exit0      small fail - {{(?n)^ERROR: DRC report truncated \(no closing </report-database>\)}}
                            {0 pass {$F {cut_before_end [fake_report {}]}}} same {}
    fake_crash              small fail - {{(?n)^ERROR: run_drc.py \(exit 1\) wrote 0 .lyrdb reports, expected one: see } {(?n)^  kit log, first error: RuntimeError: stand-in kit crash$}}
                            {1 crash {}} same {}
    fake_other_top          small fail - {{(?n)^ERROR: DRC report is for cell 'nokit', not 'vga_slice'}}
                            {0 pass {$F {fake_report {} nokit}}} same {}
    fake_antenna_only       small fail {Ant.a 1} {}
                            {1 fail {$F {fake_report {Ant.a 1}}}} {0 pass {$F {fake_report {}}}} {}
    fake_label_only_cell    label_only fail - {{(?n)^DRC FAIL: cell vga_slice holds no geometry}}
                            {0 pass {$F {fake_report {}}}} same {}
    fake_empty_cell         empty_cell fail - {{(?n)^DRC FAIL: cell vga_slice holds no geometry}}
                            {0 pass {$F {fake_report {}}}} same {}
    fake_no_design_cell     other_cell fail - {{(?n)^ERROR: run_drc.py found no violation, but the design cell's geometry was not checked \(unknown: no cell vga_slice in the layout\)}}
                            {0 pass {$F {fake_report {}}}} same {}
    fake_python_unset       small fail - {{(?n)^ERROR: PYTHON_EXE is not set to an executable Python with the klayout module$}}
                            {0 pass {$F {fake_report {}}}} same {PYTHON_EXE UNSET}
    fake_python_missing     small fail - {{(?n)^ERROR: PYTHON_EXE is not set to an executable Python with the klayout module$}}
                            {0 pass {$F {fake_report {}}}} same {PYTHON_EXE /nokit/bin/python3}
    fake_runner_missing     small fail - {{(?n)^ERROR: kit DRC runner missing: \S+/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py$}}
                            NOKIT same {}
    fake_pdk_root_unset     small fail - {{(?n)^ERROR: PDK_ROOT is not set$}}
                            {0 pass {$F {fake_report {}}}} same {PDK_ROOT UNSET}
    fake_gds_missing        missing fail - {{(?n)^ERROR: GDS missing: }}
                            {0 pass {$F {fake_report {}}}} same {}
    fake_gds_empty          empty fail - {{(?n)^ERROR: GDS empty: }}
                            {0 pass {$F {fake_report {}}}} same {}
}
proc fake_setup {} {
    global fake design
    file delete -force $fake
    file mkdir [file join $fake tree] [file join $fake layouts]
    file copy [file join [nq::root] flow] [file join $fake tree flow]
    set script {
import sys, klayout.db as db
out, design = sys.argv[1], sys.argv[2]
def one(name, cell, what="box"):
    ly = db.Layout(); ly.dbu = 0.001
    c = ly.create_cell(cell)
    if what == "label":
        c.shapes(ly.layer(8, 25)).insert(db.Text("vcc", db.Trans(100, 100)))
    elif what == "box":
        c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 2000))
    ly.write(out + "/" + name + ".gds")
one("small", design)
one("label_only", design, "label")
one("empty_cell", design, "nothing")
one("other_cell", "nokit")
}
    exec $::env(PYTHON_EXE) -c $script [file join $fake layouts] $design 2>@1
    nq::spit [file join $fake layouts empty.gds] ""
}
proc fake_kit {name antenna plain} {
    global fake fake_logs fake_runner F
    set root [file join $fake kits $name]
    if {$antenna eq "NOKIT"} { file mkdir $root; return $root }
    set tech [file join $root ihp-sg13g2 libs.tech klayout tech drc]
    nq::spit [file join $tech run_drc.py] $fake_runner
    if {$plain eq "same"} { set plain $antenna }
    foreach {sub run} [list antenna $antenna plain $plain] {
        lassign $run rc log reports
        nq::spit [file join $tech $sub rc.txt] $rc
        nq::spit [file join $tech $sub log.txt] [dict get $fake_logs $log]
        file mkdir [file join $tech $sub reports]
        foreach {f script} [subst -nocommands -nobackslashes $reports] { nq::spit [file join $tech $sub reports $f] [eval $script] }
    }
    return $root
}
set want_fake 0
foreach {name - - - - - - -} $fake_cases { if {[case::wanted $name]} { set want_fake 1 } }
if {$want_fake} {
    if {[catch fake_setup err]} {
        case::report fake_setup 0 "could not make the layouts: $err"
    } else {
        set tstep [file join $fake tree flow drc.tcl]
        set tsv [file join $fake tree build $design results drc.tsv]
        foreach {name layout want counts pats antenna plain envset} $fake_cases {
            if {![case::wanted $name]} continue
            if {[catch {fake_kit $name $antenna $plain} kit]} { case::report $name 0 "could not make the stand-in kit: $kit"; continue }
            set saved [case::env_save PDK_ROOT PYTHON_EXE]
            set ::env(PDK_ROOT) $kit
            foreach {var value} $envset { if {$value eq "UNSET"} { unset -nocomplain ::env($var) } else { set ::env($var) $value } }
            file delete $tsv
            if {$want eq "fail"} { plant_clean_table $tsv }
            set cmd [list tclsh $tstep $design --gds [file join $fake layouts $layout.gds]]
            lassign [case::run {*}$cmd] code text
            case::env_restore $saved
            if {$counts ne "-"} { lappend pats [verdict_re $counts] }
            set why [full_verdict $code $text $want $pats $tsv]
            if {$why eq "" && $counts ne "-"} {
                set why [check_counts $tsv $counts]
                if {$why ne ""} { append why " | step said: [string trim $text]" }
            }
            case::report $name [expr {$why eq ""}] $why
        }
    }
}

case::finish
