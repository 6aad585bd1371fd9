# run.tcl: hand-made cases of the DRC step's verdict (flow/drc.tcl --judge-only),
# and full runs of the step on planted layouts.
#   tclsh tests/cases/drc/run.tcl [--regen] [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed";
# exits 1 when any case is unexpected. PASS means the step's verdict was the
# expected one: exit 0 for a clean report, exit 1 for every damaged one, and
# where a case lists counts, the --out table holds exactly those numbers.
#
# The base is a real clean report of vga_slice: the kit's run_drc.py (main,
# extra and antenna rules, no density, as flow/drc.tcl runs it) on a copy of
# build/vga_slice/gds/vga_slice.gds, cached in build/tests/drc_src/ and made
# again when absent or with --regen (about 20 s, 2 cores). Every damaged
# variant is made from that report here, by string edits, at test time.
# The full_* cases run the whole step (kit included) on layouts, in a copy of
# flow/ (see below): the real layout (about 25 s, every time), two design cells
# without geometry (the step's own rule; the kit is not run) and two layouts
# the kit's runner cannot read (a few seconds each).
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set design vga_slice
set step [file join [nq::root] flow drc.tcl]
set src [file join [nq::root] build tests drc_src]
set work [file join [nq::root] build tests drc_cases]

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

# one violation as the kit's run_drc.py writes it (seen in a real M3.b report)
proc item {cat {cell vga_slice} {mult 1}} {
    return "  <item>\n   <tags />\n   <category>'$cat'</category>\n   <cell>$cell</cell>\n   <visited>false</visited>\n   <multiplicity>$mult</multiplicity>\n   <comment />\n   <image />\n   <values>\n    <value>edge-pair: (-12.05,10.93;12.05,10.93)|(12.05,11.13;-12.05,11.13)</value>\n   </values>\n  </item>\n"
}
# the clean report with these items in its items section
proc with_items {items} {
    global clean
    set n [regsub {<items>\s*</items>} $clean "<items>\n[string map {\\ \\\\ & \\&} $items] </items>" x]
    if {$n != 1} { error "the real report has no empty items section" }
    return $x
}
proc items_of {spec} {   ;# spec: list of {category count}
    set t ""
    foreach {c n} $spec { for {set i 0} {$i < $n} {incr i} { append t [item $c] } }
    return $t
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

# case  want  counts (category -> n, "-" = no table check)  text (Tcl script giving
# the file's content; "MISSING" = no file)
set cases [list \
    clean                  pass {}                 {set clean} \
    native_prolog          pass {}                 {regsub {^<\?xml[^>]*\?>} $clean {<?xml version="1.0" encoding="utf-8"?>}} \
    items_self_closing     pass {}                 {regsub {<items>\s*</items>} $clean {<items/>}} \
    one_item               fail {M3.b 1}           {with_items [item M3.b]} \
    one_item_unquoted      fail {M3.b 1}           {with_items [string map {'M3.b' M3.b} [item M3.b]]} \
    one_item_escaped       fail {M3.b 1}           {with_items [string map {'M3.b' &apos;M3.b&apos;} [item M3.b]]} \
    one_item_in_subcell    fail {M3.b 1}           {with_items [item M3.b switch_pair:r0]} \
    first_category_only    fail [list $first_cat 1] {with_items [item $first_cat]} \
    last_category_only     fail [list $last_cat 1]  {with_items [item $last_cat]} \
    first_and_last         fail [list $first_cat 1 $last_cat 2] {with_items [items_of [list $first_cat 1 $last_cat 2]]} \
    last_and_first         fail [list $first_cat 1 $last_cat 2] {with_items [items_of [list $last_cat 2 $first_cat 1]]} \
    several_categories     fail $several           {with_items [items_of $several]} \
    several_reversed       fail $several           {with_items [items_of $several_rev]} \
    several_interleaved    fail $several           {with_items $interleaved} \
    item_children_reordered fail {M3.b 1}          {with_items $odd_item} \
    sections_reordered     fail {M3.b 2 M1.b 1}    {sections_reordered [with_items [items_of {M3.b 2 M1.b 1}]]} \
    many_items_one_rule    fail {M1.b 250}         {with_items [items_of {M1.b 250}]} \
    truncated_half         fail -                  {string range $clean 0 [expr {[string length $clean] / 2}]} \
    truncated_in_items     fail -                  {set x [with_items [items_of {M3.b 3}]]; string range $x 0 [expr {[string last </item> $x] + 6}]} \
    truncated_in_item      fail -                  {set x [with_items [items_of {M3.b 3}]]; string range $x 0 [expr {[string last <values> $x] - 1}]} \
    truncated_no_closing   fail -                  {regsub {</report-database>\s*$} [with_items [item M3.b]] ""} \
    empty_file             fail -                  {string cat ""} \
    blank_file             fail -                  {string cat "\n \n"} \
    missing_file           fail -                  MISSING \
    not_xml                fail -                  {string cat "No DRC violations detected in the layout.\n0 errors\n"} \
    run_log_not_report     fail -                  {nq::slurp [file join $src run_drc.out]} \
    two_databases_clean    fail -                  {string cat $clean $clean} \
    two_databases_clean_then_items fail -          {string cat $clean [with_items [item M3.b]]} \
    two_databases_items_then_clean fail -          {string cat [with_items [item M3.b]] $clean} \
    other_top_cell         fail -                  {string map {<top-cell>vga_slice</top-cell> <top-cell>nokit</top-cell>} $clean} \
    no_top_cell            fail -                  {regsub {<top-cell>[^<]*</top-cell>} $clean ""} \
    multiplicity_garbled   fail -                  {with_items [item M3.b vga_slice x?]} \
    multiplicity_zero      fail -                  {with_items [item M3.b vga_slice 0]} \
    item_unclosed          fail -                  {with_items [string map {</item> ""} [item M3.b]][item M1.b]} \
    item_no_category       fail -                  {with_items [regsub {<category>[^<]*</category>} [item M3.b] ""]} \
    item_two_categories    fail -                  {with_items [string map {<cell> "<category>'M1.b'</category>\n   <cell>"} [item M3.b]]} \
    item_empty_category    fail -                  {with_items [string map {'M3.b' ''} [item M3.b]]} \
    item_undeclared_rule   fail -                  {with_items [item NOKIT.x]} \
    item_self_closing      fail -                  {with_items "  <item/>\n"} \
    stray_text_in_items    fail -                  {with_items "  M3.b violation at (1,2)\n"} \
    no_items_section       fail -                  {regsub {<items>\s*</items>} $clean ""} \
    two_items_sections     fail -                  {regsub {</items>} [with_items [item M3.b]] "</items>\n <items>\n </items>"} \
    item_after_items       fail -                  {regsub {</items>} $clean "</items>\n[item M3.b]"} \
    item_outside_self_closed_items fail -          {regsub {<items>\s*</items>} $clean "<items/>\n[item M3.b]"} \
]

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

file delete -force $work
file mkdir $work
foreach {name want counts script} $cases {
    if {![case::wanted $name]} continue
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
        if {![regexp {^DRC (PASS|FAIL):} [lindex [split [string trim $text] \n] end]]} {
            set why "no verdict line (input rejected instead of counted)"
        } else {
            set why [check_counts $out $counts]
        }
    }
    if {$why ne ""} { append why " | step said: [string trim $text]" }
    case::report $name [expr {$why eq ""}] $why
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
# case  gds  want  patterns (each a regexp the step's words must hold)
set full_cases {
    full_real_layout       real               pass {{(?n)^DRC PASS: 0 violations}}
    full_empty_cell        empty_cell         fail {{(?n)^DRC FAIL: cell vga_slice holds no geometry}}
    full_empty_instance    empty_instance     fail {{(?n)^DRC FAIL: cell vga_slice holds no geometry}}
    full_no_design_cell    no_design_cell     fail {{Cell name vga_slice not found in input layout} {returned non-zero exit status 1}}
    full_truncated_gds     truncated          fail {{Unexpected end-of-file \(position=[0-9]+} {returned non-zero exit status 1}}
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
            lassign [case::run {*}$cmd] code text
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
            case::report $name [expr {$why eq ""}] $why
        }
    }
}

case::finish
