# run.tcl: hand-made cases of the LVS step's verdict (flow/lvs.tcl --judge-only),
# full runs of the step with a stand-in for the kit's runner (fake_*, about 1 s
# each), cases of the CDL writer (cdl_*), and full runs of the step on two
# layouts the kit's runner cannot read (full_*, a few seconds each; see the end
# of this file).
#   tclsh tests/cases/lvs/run.tcl [--regen] [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed";
# exits 1 when any case is unexpected. Named cases run alone (the real run below
# is made only when a named case needs it). PASS means the step's verdict was
# the expected one, in the step's own words: on the clean pair "LVS PASS" with
# exit 0 and a table of lvs_match 1, 0 mismatches, 0 warnings; on a damaged one
# exit 1 and either the verdict "LVS FAIL: ... N mismatch item(s), M warning(s)"
# with the case's numbers (the table holds the same) and the lines that name the
# fault, or the error message that names the fault (and no table): a crash, a
# missing tool or a Tcl error is never a catch.
#
# The base of the --judge-only cases is a real clean run on vga_slice, made as
# flow/lvs.tcl makes it: flow/cdl.tcl --wrapper, then the kit's run_lvs.py
# --run_mode=deep --topcell=vga_slice_lvs on a copy of
# build/vga_slice/gds/vga_slice.gds. It is cached in build/tests/lvs_src/ and made
# again when absent or with --regen (about 10 s, 2 cores). Each case gets its own
# folder with run_lvs.out and vga_slice.lvsdb, made from the real pair here by
# string edits; the log's paths are moved to the case folder so that every case
# is a self-consistent run unless the case is about the paths.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set design vga_slice
set step [file join [nq::root] flow lvs.tcl]
set src [file join [nq::root] build tests lvs_src]
set work [file join [nq::root] build tests lvs_cases]

# case  want  words  log-script  lvsdb-script
# words: "pass"; or "fail:M/W" (the verdict with M mismatch items and W warnings)
# and then regexps of the lines that must follow it; or regexps of the step's
# error message (each matched line by line).
# A script gives the file's text; "MISSING" = no file. $log0 / $db0 are the real ones.
set cases {
    clean                    pass {pass}  {set log0} {set db0}
    log_dont_match           fail {fail:1/0 {^  log: the netlists do not match$}} {summary_fail [must_map [list $match_line $dont_line] $log0]} {set db0}
    log_dont_match_added     fail {fail:1/0 {^  log: the netlists do not match$}} {must_map [list $match_line "$match_line\n$dont_line"] $log0} {set db0}
    log_no_match_line        fail {{^ERROR: LVS log says neither match nor mismatch \(run incomplete\?\): }} {must_map [list "$match_line\n" ""] $log0} {set db0}
    log_net_only             fail {{^ERROR: LVS log says neither match nor mismatch \(run incomplete\?\): }} {string range $log0 0 [string first "Starting SG13G2 LVS Comparison" $log0]-1} {set db0}
    log_truncated            fail {{^ERROR: LVS log says neither match nor mismatch \(run incomplete\?\): }} {cut_at $log0 0.5} {set db0}
    log_empty                fail {{^ERROR: LVS log empty: }} {string cat ""} {set db0}
    log_missing              fail {{^ERROR: LVS log missing: }} MISSING {set db0}
    log_is_lvsdb             fail {{^ERROR: LVS log is not of one run on cell vga_slice_lvs \(cells named: \): }} {set db0} {set db0}
    log_summary_fail         fail {fail:1/0 {^  log: the netlists do not match$}} {summary_fail $log0} {set db0}
    log_summary_errors       fail {{^ERROR: LVS log says match but its summary counts Errors 1: }} {summary_errors $log0} {set db0}
    log_other_cell           fail {{^ERROR: LVS log is not of one run on cell vga_slice_lvs \(cells named: nokit_lvs\): }} {string map {vga_slice_lvs nokit_lvs} $log0} {set db0}
    log_names_other_lvsdb    fail {{^ERROR: LVS log wrote /nokit/run/vga_slice.lvsdb, not the database judged }} {must_map [list "output at: $srcdir/vga_slice.lvsdb" "output at: /nokit/run/vga_slice.lvsdb"] $log0} {set db0}
    net_nomatch              fail {fail:1/0 {^  not matched \(X\): N\(\d+ \d+\)$}} {set log0} {db_cell cascode_unit {first_pair N X $b}}
    net_mismatch             fail {fail:1/0 {^  not matched \(0\): N\(\d+ \d+\)$}} {set log0} {db_cell vga_slice {first_pair N 0 $b}}
    net_unpaired             fail {fail:5/0 {^  error: 'Net x is not matching any net from reference netlist'$} {^  not matched \(0\): N\(\d+ \(\)\)$} {^  not matched \(0\): N\(\(\) \d+\)$} {^  not matched \(X\): circuit cascode_unit vs CASCODE_UNIT$}} {set log0} {db_cell cascode_unit {pair_edit N "N({a} () 0)\nN(() {b} 0)" [must_map {"CASCODE_UNIT 1\n" "CASCODE_UNIT X\n  L(\n   M(E B('Net x is not matching any net from reference netlist'))\n  )\n"} $b]}}
    net_nomatch_long_keys    fail {fail:1/0 {^  not matched \(nomatch\): net\(\d+ \d+\)$}} {set log0} {db_cell cascode_unit {pair_edit N "net({a} {b} nomatch)" $b}}
    device_param_mismatch    fail {fail:1/0 {^  not matched \(0\): D\(\d+ \d+\)$}} {set log0} {db_cell cascode_unit {first_pair D 0 $b}}
    device_param_mismatch_msg fail {fail:3/0 {^  not matched \(0\): D\(\d+ \d+\)$} {^  not matched \(X\): circuit vga_slice vs VGA_SLICE$}} {set log0} {db_cell vga_slice {first_pair D "0 B('Parameters of devices differ')" [must_map {"VGA_SLICE 1\n" "VGA_SLICE X\n"} $b]}}
    device_param_warning     fail {fail:2/1 {^  warning: D\(\d+ \d+\)$} {^  not matched \(X\): circuit vga_slice vs VGA_SLICE$}} {set log0} {db_cell vga_slice {first_pair D W [must_map {"VGA_SLICE 1\n" "VGA_SLICE X\n"} $b]}}
    device_warning_only      fail {fail:0/1 {^  warning: D\(\d+ \d+\)$}} {set log0} {db_cell vga_slice {first_pair D W $b}}
    device_missing_in_layout fail {fail:1/0 {^  not matched \(0\): D\(\(\) \d+\)$}} {set log0} {db_cell switch_pair {pair_edit D "D({a} {b} 1)\nD(() 3 0)" $b}}
    device_extra_in_layout   fail {fail:1/0 {^  not matched \(0\): D\(\d+ \(\)\)$}} {set log0} {db_cell switch_pair {pair_edit D "D({a} {b} 1)\nD(3 () 0)" $b}}
    pin_mismatch             fail {fail:1/0 {^  not matched \(0\): P\(\d+ \d+\)$}} {set log0} {db_cell switch_pair {first_pair P 0 $b}}
    pin_unpaired             fail {fail:2/0 {^  not matched \(0\): P\(\d+ \(\)\)$} {^  not matched \(0\): P\(\(\) \d+\)$}} {set log0} {db_cell switch_pair {pair_edit P "P({a} () 0)\nP(() {b} 0)" $b}}
    subcircuit_mismatch      fail {fail:1/0 {^  not matched \(0\): X\(\d+ \d+\)$}} {set log0} {db_cell vga_slice {first_pair X 0 $b}}
    warning_entry            fail {fail:0/1 {^  warning: 'Net vb2 has a parameter difference within tolerance'$}} {set log0} {db_cell vga_slice {must_map {"VGA_SLICE 1\n" "VGA_SLICE 1\n  L(\n   M(W B('Net vb2 has a parameter difference within tolerance'))\n  )\n"} $b}}
    warning_entry_long_keys  fail {fail:0/1 {^  warning: 'Some warning'$}} {set log0} {db_cell vga_slice {must_map {"VGA_SLICE 1\n" "VGA_SLICE 1\n  log(\n   entry(warning description('Some warning'))\n  )\n"} $b}}
    error_entry_top          fail {fail:1/0 {^  error: 'Port mismatch }} {set log0} {db_cell vga_slice_lvs {must_map {"VGA_SLICE_LVS 1\n" "VGA_SLICE_LVS 1\n  L(\n   M(E B('Port mismatch \\'vb2\\' vs. \\'VCTL\\''))\n  )\n"} $b}}
    circuit_nomatch          fail {fail:2/0 {^  not matched \(X\): circuit switch_pair vs SWITCH_PAIR$} {^  cell switch_pair not matched as a whole with its devices$}} {set log0} {db_cell switch_pair {must_map {"SWITCH_PAIR 1\n" "SWITCH_PAIR X\n"} $b}}
    circuit_mismatch         fail {fail:2/0 {^  not matched \(0\): circuit switch_pair vs SWITCH_PAIR$} {^  cell switch_pair not matched as a whole with its devices$}} {set log0} {db_cell switch_pair {must_map {"SWITCH_PAIR 1\n" "SWITCH_PAIR 0\n"} $b}}
    circuit_skipped          fail {fail:2/0 {^  not matched \(S\): circuit cascode_unit vs CASCODE_UNIT$} {^  cell cascode_unit not matched as a whole with its devices$}} {set log0} {db_cell cascode_unit {must_map {"CASCODE_UNIT 1\n" "CASCODE_UNIT S\n"} $b}}
    wrapper_nomatch          fail {fail:2/0 {^  not matched \(X\): circuit vga_slice_lvs vs VGA_SLICE_LVS$} {^  cell vga_slice_lvs not matched as a whole with its devices$}} {set log0} {db_cell vga_slice_lvs {must_map {"VGA_SLICE_LVS 1\n" "VGA_SLICE_LVS X\n"} $b}}
    black_box_switch_pair    fail {fail:1/0 {^  cell switch_pair matched without devices \(black box\?\)$}} {set log0} {db_cell switch_pair {regsub -all -line {^\s*D\([^\n]*\n} $b ""}}
    black_box_cascode_unit   fail {fail:1/0 {^  cell cascode_unit matched without devices \(black box\?\)$}} {set log0} {db_cell cascode_unit {regsub -all -line {^\s*D\([^\n]*\n} $b ""}}
    black_box_all_cells      fail {fail:3/0 {^  cell cascode_unit matched without devices} {^  cell switch_pair matched without devices} {^  cell vga_slice matched without devices}} {set log0} {regsub -all -line {^   D\([^\n]*\n} $db0 ""}
    cells_cross_paired       fail {fail:2/0 {^  layout cell cascode_unit paired with schematic switch_pair$} {^  layout cell switch_pair paired with schematic cascode_unit$}} {set log0} {in_cell [db_cell cascode_unit {must_map {"CASCODE_UNIT 1" "SWITCH_PAIR 1"} $b}] switch_pair {must_map {"SWITCH_PAIR 1" "CASCODE_UNIT 1"} $b}}
    xref_missing_cell        fail {fail:1/0 {^  cell switch_pair not matched as a whole with its devices$}} {set log0} {drop_cell $db0 switch_pair}
    xref_missing_wrapper     fail {fail:1/0 {^  cell vga_slice_lvs not matched as a whole with its devices$}} {set log0} {drop_cell $db0 vga_slice_lvs}
    xref_empty               fail {fail:4/0 {^  cell vga_slice_lvs not matched} {^  cell cascode_unit not matched} {^  cell switch_pair not matched} {^  cell vga_slice not matched}} {set log0} {string cat [string range $db0 0 [string last "\nZ(\n" $db0]] "Z(\n)\n"}
    lvsdb_truncated_half     fail {{^ERROR: LVS database truncated \(\d+ sections not closed\): }} {set log0} {cut_at $db0 0.5}
    lvsdb_truncated_in_xref  fail {{^ERROR: LVS database truncated \(1 sections not closed\): }} {set log0} {set e [string first "\n X(vga_slice " $db0]; string range $db0 0 $e}
    lvsdb_truncated_before_xref fail {{^ERROR: LVS database has no cross-reference \(compare did not run\?\): }} {set log0} {string range $db0 0 [string last "\nZ(\n" $db0]}
    lvsdb_empty              fail {{^ERROR: LVS database empty: }} {set log0} {string cat ""}
    lvsdb_missing            fail {{^ERROR: LVS database missing: }} {set log0} MISSING
    lvsdb_is_log             fail {{^ERROR: not a KLayout LVS database \(no #%lvsdb-klayout header\): }} {set log0} {set log0}
    lvsdb_no_header          fail {{^ERROR: not a KLayout LVS database \(no #%lvsdb-klayout header\): }} {set log0} {string range $db0 [string first "\n" $db0] end}
    lvsdb_extra_paren        fail {{^ERROR: LVS database garbled: unbalanced '\)' near token \d+: }} {set log0} {db_cell switch_pair {pair_edit P "P({a} {b} 1))" $b}}
    lvsdb_other_top          fail {fail:1/0 {^  layout top cell is 'nokit_lvs', not vga_slice_lvs$}} {set log0} {must_map {" W(vga_slice_lvs)" " W(nokit_lvs)"} $db0}
    lvsdb_other_cell         fail {{^ERROR: LVS log is not of one run on cell vga_slice_lvs \(cells named: nokit_lvs\): }} {string map {vga_slice_lvs nokit_lvs} $log0} {string map {vga_slice_lvs nokit_lvs VGA_SLICE_LVS NOKIT_LVS} $db0}
    log_and_lvsdb_swapped    fail {{^ERROR: LVS log is not of one run on cell vga_slice_lvs \(cells named: \): }} {set db0} {set log0}
}

proc run_step {log db out} {
    global step design
    return [case::run tclsh $step $design --judge-only $log $db --out $out]
}

# Does the step's output say what the case wants? words as in the table above;
# out: the --out table (or the full run's lvs.tsv). Returns "" when it does.
proc check_words {want words text out} {
    if {$want eq "pass" && [lindex $words 0] ne "pass"} { return "case table: a passing case must say pass" }
    set first [lindex $words 0]
    if {$first eq "pass" || [regexp {^fail:(\d+)/(\d+)$} $first -> m w]} {
        if {$first eq "pass"} {
            set re {(?n)^LVS PASS: netlists match \(}
            set m 0; set w 0; set match 1
        } else {
            set re "(?n)^LVS FAIL: netlists do not match \\(.*\\): $m mismatch item\\(s\\), $w warning\\(s\\)\$"
            set match 0
        }
        if {![regexp -- $re $text]} { return "no verdict line /$re/" }
        foreach p [lrange $words 1 end] {
            if {![regexp -line -- $p $text]} { return "the step's words lack /$p/" }
        }
        if {![file exists $out]} { return "no table written" }
        if {[catch {case::table $out} t]} { return "unreadable table: $t" }
        foreach {q v} [list lvs_match $match lvs_mismatch_items $m lvs_warnings $w] {
            if {![dict exists $t $q] || [dict get $t $q] ne $v} {
                return "table: $q = [expr {[dict exists $t $q] ? [dict get $t $q] : {missing}}], wanted $v"
            }
        }
        return ""
    }
    foreach p $words {
        if {![regexp -line -- $p $text]} { return "the step's words lack /$p/" }
    }
    # no verdict beside the message, unless the case names it
    if {[regexp {(?n)^LVS PASS:} $text]
        || ([regexp {(?n)^LVS FAIL:} $text] && [lsearch -glob $words {^LVS FAIL:*}] < 0)} {
        return "a verdict line beside the error message"
    }
    if {[file exists $out]} {
        # a stale table may stand only when it no longer says match
        if {[catch {dict get [case::table $out] lvs_match} v] || $v ne "0"} { return "a table saying lvs_match '$v' was left" }
    }
    return ""
}

set want_judge 0
foreach {name - - - -} $cases { if {[case::wanted $name]} { set want_judge 1 } }
if {$want_judge} {
# ---- the real clean run (cached)
proc make_source {} {
    global src design
    file delete -force $src
    file mkdir [file join $src lvs]
    set gds [case::real_gds $design $src]
    set cdl [file join $src lvs $design.cdl]
    exec tclsh [file join [nq::root] flow cdl.tcl] $design $cdl --wrapper 2>@1
    set cmd [list {*}[nq::kit_runner lvs] --layout=$gds --netlist=$cdl \
                 --run_dir=[file join $src lvs] --run_mode=deep --topcell=${design}_lvs]
    set rc [case::run_deck $cmd [file join $src lvs run_lvs.out]]
    if {$rc != 0} { error "run_lvs.py exit $rc" }
    if {![file exists [file join $src lvs $design.lvsdb]]} { error "run_lvs.py wrote no $design.lvsdb" }
    nq::spit [file join $src done] ok
}
if {$case::regen || ![file exists [file join $src done]]} {
    if {[catch make_source err]} {
        case::report source 0 "could not make the real clean run: $err"
        case::finish
    }
}
set srcdir [file join $src lvs]
set log0 [nq::slurp [file join $srcdir run_lvs.out]]
set db0 [nq::slurp [file join $srcdir $design.lvsdb]]
# the base must really be a match: the kit's own words, and every xref pair 1
set xref_at [string last "\nZ(\n" $db0]
set src_ok [expr {[string match "*Congratulations! Netlists match.*" $log0] && $xref_at > 0
                  && ![regexp {\n\s*[NPDX]\([^\n]* [0XWS]\)?\n} [string range $db0 $xref_at end]]}]
case::report source_is_match $src_ok "the real run is not a clean match: $srcdir"

# ---- editing helpers (all on the real text)
# the xref block of one circuit pair (layout name $cell): apply regsub/string map
proc in_cell {x cell script} {
    set z [string last "\nZ(\n" $x]
    set a [string first "\n X($cell " $x $z]
    if {$z < 0 || $a < 0} { error "no xref block of $cell" }
    set e [string first "\n X(" $x [expr {$a + 1}]]
    if {$e < 0} { set e [string last "\n)" $x] }
    set b [string range $x $a [expr {$e - 1}]]
    set b2 [apply [list b $script] $b]
    if {$b2 eq $b} { error "edit of $cell changed nothing" }
    return [string cat [string range $x 0 [expr {$a - 1}]] $b2 [string range $x $e end]]
}
proc db_cell {cell script} { global db0; in_cell $db0 $cell $script }
# the text must hold the pattern (an edit that silently changes nothing is an error)
proc must_map {map x} {
    foreach {from to} $map { if {[string first $from $x] < 0} { error "'$from' not found" } }
    return [string map $map $x]
}
# Edit the first pair of one kind (N net, P pin, D device, X subcircuit) with
# status 1: the pair is replaced by a template in which {a} and {b} stand for
# its two ids. Ids depend on the layout, so they are found here, not named.
proc pair_edit {kind template x} {
    if {![regexp -indices "\n(\\s*)${kind}\\((\\d+) (\\d+) 1\\)" $x all ind a b]} {
        error "no matched $kind pair found"
    }
    set ida [string range $x {*}$a]
    set idb [string range $x {*}$b]
    lassign $all from to
    set indent [string range $x {*}$ind]
    set text "\n$indent[string map [list {{a}} $ida {{b}} $idb "\n" "\n$indent"] $template]"
    return [string replace $x $from $to $text]
}
# the first matched pair of a kind with another status
proc first_pair {kind status x} { pair_edit $kind "$kind\({a} {b} $status)" $x }
proc cut_at {x frac} { string range $x 0 [expr {int([string length $x] * $frac)}] }
# the xref section without one circuit pair
proc drop_cell {x cell} { in_cell $x $cell {regsub {^.*$} $b ""} }
# log lines
set match_line "INFO : Congratulations! Netlists match."
set dont_line "ERROR : Netlists don't match"
proc summary_fail {log} {
    must_map [list "| Status           | PASS  " "| Status           | FAIL  " \
                   "Comparison mode: PASS (netlists match).  " "Comparison mode: FAIL (netlists do not match)." \
                   "| Errors           | 0 " "| Errors           | 1 "] $log
}

# the kit's closing summary counts an error (its "Key errors:" list), the match line stays
proc summary_errors {log} {
    set log [must_map [list "| Errors           | 0 " "| Errors           | 1 "] $log]
    set e [string last "\n" [string trimright $log] ]
    set stamp [string range $log [expr {$e + 1}] [expr {$e + 20}]]
    set add "$stamp | ERROR   | Key errors:\n$stamp | ERROR   |   - ERROR : layout netlist extraction failed for cell switch_pair\n"
    return [string cat [string range $log 0 $e] $add [string range $log [expr {$e + 1}] end]]
}

file delete -force $work
file mkdir $work
foreach {name want words logscript dbscript} $cases {
    if {![case::wanted $name]} continue
    set dir [file join $work $name]
    file mkdir $dir
    set log [file join $dir run_lvs.out]
    set db [file join $dir $design.lvsdb]
    set out [file join $dir lvs.tsv]
    set bad ""
    foreach {path script} [list $log $logscript $db $dbscript] {
        if {$script eq "MISSING"} continue
        if {[catch {set text [eval $script]} err]} { set bad "could not build the input: $err"; break }
        # the log's own paths name this case's folder (a run made here)
        if {$path eq $log} { set text [string map [list $srcdir $dir] $text] }
        nq::spit $path $text
    }
    if {$bad ne ""} { case::report $name 0 $bad; continue }
    lassign [run_step $log $db $out] code text
    set why ""
    if {$want eq "pass" && $code != 0} { set why "exit $code, wanted 0 (pass)" }
    if {$want eq "fail" && $code != 1} { set why "exit $code, wanted 1 (fail)" }
    if {$why eq ""} { set why [check_words $want $words $text $out] }
    if {$why ne ""} { append why " | step said: [string trim $text]" }
    case::report $name [expr {$why eq ""}] $why
}
}

# ---- full runs of the step on layouts the kit's runner cannot read
# `tclsh flow/lvs.tcl vga_slice --gds X` in a copy of flow/ and cells/ under
# build/tests/lvs_full/tree (build/vga_slice of the checkout is never written):
# a layout without the design's cells (vga_slice, vga_slice_lvs renamed) and a
# truncated one. run_lvs.py fails on both; the step must fail and print the
# cause line of the kit's log and what the runner printed on its way out, as
# the kit prints them.
set full [file join [nq::root] build tests lvs_full]
proc full_setup {} {
    global full design
    file delete -force $full
    file mkdir [file join $full tree]
    foreach d {flow cells} { file copy [file join [nq::root] $d] [file join $full tree $d] }
    set real [case::real_gds $design $full]
    case::unreadable_gds [lindex [nq::kit_runner lvs] 0] $real $full $design
}
# An lvs.tsv that says match, as an earlier passing run wrote it.
proc plant_match_table {tsv} {
    nq::write_meas $tsv [list [list layout - - - - lvs_match 1] [list layout - - - - lvs_mismatch_items 0] [list layout - - - - lvs_warnings 0]]
}
set full_cases {
    full_no_design_cell    no_design_cell     {{(?n)^ERROR: run_lvs.py \(exit 1\) wrote 0 .lvsdb files, expected one: see } {Cell name vga_slice_lvs not found in input layout} {(?n)^  runner on exit: KLayout run failed with exit code 1}}
    full_truncated_gds     truncated          {{(?n)^ERROR: run_lvs.py \(exit 1\) wrote 0 .lvsdb files, expected one: see } {Unexpected end-of-file \(position=[0-9]+} {(?n)^  runner on exit: KLayout run failed with exit code 1}}
}
set want_full 0
foreach {name - -} $full_cases { if {[case::wanted $name]} { set want_full 1 } }
if {$want_full} {
    if {[catch full_setup err]} {
        case::report full_setup 0 "could not make the layouts: $err"
    } else {
        set tstep [file join $full tree flow lvs.tcl]
        set tsv [file join $full tree build $design results lvs.tsv]
        foreach {name gds pats} $full_cases {
            if {![case::wanted $name]} continue
            set cmd [list tclsh $tstep $design --gds [file join $full $gds.gds]]
            if {[auto_execok taskset] ne ""} { set cmd [concat [list taskset -c 0,1] $cmd] }
            plant_match_table $tsv
            lassign [case::run {*}$cmd] code text
            set why ""
            if {$code != 1} { set why "exit $code, wanted 1 (fail)" }
            foreach p $pats {
                if {$why eq "" && ![regexp -- $p $text]} { set why "the step's words lack /$p/" }
            }
            if {$why eq "" && [file exists $tsv]} { set why "a failed run left lvs.tsv standing" }
            if {$why ne ""} { append why " | step said: [string trim $text]" }
            case::report $name [expr {$why eq ""}] $why
        }
    }
}

# ---- cases of the CDL writer (flow/cdl.tcl, this tree's): the kit's LVS deck reads
# device lines (Q, R, C, M), so every call of a kit device becomes one, named with
# its element letter, its nets and parameters unchanged; other lines stay as they
# are. cdl_vga_slice: the CDL of vga_slice holds every subcircuit of its netlists
# and every kit device call converted; cdl_wrapper_positional: the wrapper
# vga_slice_lvs connects vga_slice by position in the order of ports.txt (its own
# pins may be sorted), which is what makes a port swap in the design's .subckt
# line visible to LVS.
set cdl_units {
    cdl_line_npn         "XQin c1 in tail vee npn13G2 Nx=1 le=0.9u we=0.07u" "Qin c1 in tail vee npn13G2 Nx=1 le=0.9u we=0.07u"
    cdl_line_npn_prefix  "Xa c b e s npn13G2 Nx=1"                 "Qa c b e s npn13G2 Nx=1"
    cdl_line_rppd        "Xfoo a b rppd w=0.5u l=2u"               "Rfoo a b rppd w=0.5u l=2u"
    cdl_line_rppd_named  "XR1 a b rppd w=0.5u l=2u"                "R1 a b rppd w=0.5u l=2u"
    cdl_line_cap         "Xk1 a b cap_cmim w=5u l=5u"              "Ck1 a b cap_cmim w=5u l=5u"
    cdl_line_nmos        "XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=4" "M1 d g s b sg13_lv_nmos w=1u l=0.13u ng=4"
    cdl_line_pmos        "Xp1 d g s b sg13_lv_pmos w=1u l=0.13u"   "Mp1 d g s b sg13_lv_pmos w=1u l=0.13u"
    cdl_line_subckt_call "XS1 a b c cascode_unit"                  "XS1 a b c cascode_unit"
    cdl_line_not_a_call  "R1 a b 1k"                               "R1 a b 1k"
}
set want_cdl 0
foreach n [concat [lmap {n - -} $cdl_units {set n}] cdl_vga_slice cdl_wrapper_positional] { if {[case::wanted $n]} { set want_cdl 1 } }
if {$want_cdl} {
    source [file join [nq::root] flow cdl.tcl]
    foreach {name line want} $cdl_units {
        if {![case::wanted $name]} continue
        if {[catch {nq::cdl_line $line} got]} { set got "error: $got" }
        case::report $name [expr {$got eq $want}] "'$line' gave '$got', wanted '$want'"
    }
    set cdlfile [file join [nq::root] build tests lvs_cdl vga_slice.cdl]
    file delete -force [file dirname $cdlfile]
    set made [catch {nq::write_cdl $design $cdlfile 1} err]
    set cdltext [expr {$made ? "" : [nq::slurp $cdlfile]}]
    set cdllines [lmap l [split $cdltext \n] {regsub -all {\s+} [string trim $l] " "}]
    if {[case::wanted cdl_vga_slice]} {
        set why [expr {$made ? "cdl.tcl failed: $err" : ""}]
        set kitdev {npn13G2 Q rppd R cap_cmim C sg13_lv_nmos M sg13_lv_pmos M}
        set ncalls 0
        foreach f [nq::design_netlists $design] {
            foreach raw [split [nq::slurp $f] \n] {
                set w [regexp -all -inline {\S+} $raw]
                if {[string tolower [lindex $w 0]] eq ".subckt" && ".subckt [lindex $w 1]" ni [lmap l $cdllines {join [lrange [split $l] 0 1]}]} {
                    lappend why "subcircuit [lindex $w 1] of [file tail $f] not in the CDL"
                }
                if {[string toupper [string index [lindex $w 0] 0]] ne "X"} continue
                set model [lindex [lsearch -all -inline -not $w *=*] end]
                if {![dict exists $kitdev $model]} continue
                incr ncalls
                # the device line: element letter + name, the same nets and parameters
                set name [string range [lindex $w 0] 1 end]
                set letter [dict get $kitdev $model]
                if {[string toupper [string index $name 0]] ne $letter} { set name $letter$name }
                set dev [join [concat [list $name] [lrange $w 1 end]] " "]
                if {$dev ni $cdllines} { lappend why "no device line '$dev' for '[join $w { }]'" }
            }
        }
        set left [lsearch -all -inline -regexp $cdllines {^[Xx]\S*\s.*\s(npn13G2|rppd|cap_cmim|sg13_lv_nmos|sg13_lv_pmos)(\s|$)}]
        if {[llength $left]} { lappend why "kit device calls left as X lines: [lrange $left 0 2]" }
        if {$ncalls < 10} { lappend why "only $ncalls kit device calls found in the netlists of $design" }
        case::report cdl_vga_slice [expr {$why eq ""}] [join $why "; "]
    }
    if {[case::wanted cdl_wrapper_positional]} {
        set ports [regexp -all -inline {\S+} [nq::slurp [file join [nq::celldir $design] ports.txt]]]
        set why [expr {$made ? "cdl.tcl failed: $err" : ""}]
        set i [lsearch -exact $cdllines ".subckt ${design}_lvs [lsort $ports]"]
        if {$i < 0} {
            lappend why "no line '.subckt ${design}_lvs [lsort $ports]'"
        } else {
            set body [lrange $cdllines $i+1 $i+2]
            set want [list "X0 [join $ports { }] $design" ".ends ${design}_lvs"]
            if {$body ne $want} { lappend why "wrapper body '[join $body { | }]', wanted '[join $want { | }]'" }
        }
        if {[lsort $ports] eq $ports} { lappend why "ports.txt is in sorted order: a by-name wrapper could not be told from a positional one" }
        case::report cdl_wrapper_positional [expr {$why eq ""}] [join $why "; "]
    }
}

# ---- full runs of the step with a stand-in for the kit's runner (fake_*)
# The step finds the kit's runner as nq::kit_runner says: $PYTHON_EXE running
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py. Each case gets its
# own PDK_ROOT under build/tests/lvs_fake/kits/<case> that holds only a stand-in
# run_lvs.py: it writes the case's .lvsdb files into --run_dir (their layout top
# cell is the --topcell it was given), prints the case's log (in which @RUN@
# stands for --run_dir and @TOP@ for --topcell, as the kit's log names them) and
# exits with the case's code. The step runs in a copy of flow/ and cells/
# (build/tests/lvs_fake/tree; the form fault case in a second copy whose
# vga_slice .subckt line has two ports swapped). Before every case, an lvs.tsv of
# an earlier run that says match is planted; a failed run must not leave it so.
# The .lvsdb is hand-made in the kit's short-key form: every cell of vga_slice
# matched with its devices (the real one's structure, fewer pairs).
set fake [file join [nq::root] build tests lvs_fake]
set fake_db_text {#%lvsdb-klayout
J(
 W(@TOP@)
 U(0.001)
)
H(
 X(vga_slice_lvs)
)
Z(
 X(cascode_unit CASCODE_UNIT 1
  Z(
   N(1 1 1)
   P(1 1 1)
   D(1 1 1)
   D(2 2 1)
  )
 )
 X(switch_pair SWITCH_PAIR 1
  Z(
   N(1 1 1)
   P(1 1 1)
   D(1 1 1)
   D(2 2 1)
  )
 )
 X(vga_slice VGA_SLICE 1
  Z(
   N(1 1 1)
   P(1 1 1)
   D(1 1 1)
   X(1 1 1)
  )
 )
 X(@TOP@ VGA_SLICE_LVS 1
  Z(
   N(1 1 1)
   P(1 1 1)
   X(1 1 1)
  )
 )
)
}
# the database with one edit of the matched one (must change it)
proc fake_db {{from ""} {to ""}} {
    global fake_db_text
    if {$from eq ""} { return $fake_db_text }
    if {[string first $from $fake_db_text] < 0} { error "'$from' not in the stand-in database" }
    return [string map [list $from $to] $fake_db_text]
}
set lvs_stamp "17-Dec-2026 13:21:17 | INFO    |"
set fake_logs [dict create \
    match "$lvs_stamp Running SG13G2 LVS checks on design x.gds on cell @TOP@\n2026-12-17 13:21:13 +0000: Memory Usage (383236K) : SG13G2 Klayout LVS runset output at: @RUN@/vga_slice.lvsdb\n2026-12-17 13:21:16 +0000: Memory Usage (407668K) : INFO : Congratulations! Netlists match.\n$lvs_stamp | Status           | PASS      |\n$lvs_stamp | Top Cell         | @TOP@     |\n$lvs_stamp | Warnings         | 0         |\n$lvs_stamp | Errors           | 0         |\n" \
    dont "$lvs_stamp Running SG13G2 LVS checks on design x.gds on cell @TOP@\n2026-12-17 13:21:13 +0000: Memory Usage (383236K) : SG13G2 Klayout LVS runset output at: @RUN@/vga_slice.lvsdb\n2026-12-17 13:21:16 +0000: Memory Usage (407668K) : ERROR : Netlists don't match\n$lvs_stamp | Status           | FAIL      |\n$lvs_stamp | Top Cell         | @TOP@     |\n$lvs_stamp | Warnings         | 0         |\n$lvs_stamp | Errors           | 1         |\n" \
    match_errors "$lvs_stamp Running SG13G2 LVS checks on design x.gds on cell @TOP@\n2026-12-17 13:21:13 +0000: Memory Usage (383236K) : SG13G2 Klayout LVS runset output at: @RUN@/vga_slice.lvsdb\n2026-12-17 13:21:16 +0000: Memory Usage (407668K) : INFO : Congratulations! Netlists match.\n$lvs_stamp | Status           | PASS      |\n$lvs_stamp | Top Cell         | @TOP@     |\n$lvs_stamp | Warnings         | 0         |\n$lvs_stamp | Errors           | 1         |\n" \
    start "$lvs_stamp Running SG13G2 LVS checks on design x.gds on cell @TOP@\n2026-12-17 13:21:13 +0000: Memory Usage (383236K) : SG13G2 Klayout LVS runset output at: @RUN@/vga_slice.lvsdb\n" \
    crash "$lvs_stamp Running SG13G2 LVS checks on design x.gds on cell @TOP@\nTraceback (most recent call last):\n  File \"run_lvs.py\", line 1, in <module>\nRuntimeError: stand-in kit crash\n" \
]
set fake_runner {# run_lvs.py: a stand-in for the kit's LVS runner, written by tests/cases/lvs/run.tcl
# for one case (see there). Not the kit's code.
import os, sys
here = os.path.dirname(os.path.abspath(__file__))
opt = {}
for a in sys.argv[1:]:
    if a.startswith("--") and "=" in a:
        k, v = a[2:].split("=", 1)
        opt[k] = v
with open(os.path.join(here, "args.txt"), "w") as f:
    f.write("\n".join(sys.argv[1:]) + "\n")
run_dir, top = opt["run_dir"], opt.get("topcell", "")
os.makedirs(run_dir, exist_ok=True)
def text(path):
    with open(path) as f:
        return f.read().replace("@TOP@", top).replace("@RUN@", run_dir)
for name in sorted(os.listdir(os.path.join(here, "dbs"))):
    with open(os.path.join(run_dir, name), "w") as f:
        f.write(text(os.path.join(here, "dbs", name)))
sys.stdout.write(text(os.path.join(here, "log.txt")))
sys.stdout.flush()
sys.exit(int(text(os.path.join(here, "rc.txt"))))
}
set D vga_slice.lvsdb
# case  tree (main | form: ports swapped)  want  words (as for the --judge-only
# cases)  run {rc log dbs}, dbs {file script ...} ("NOKIT": no stand-in runner)
# environment (NAME value, value UNSET: unset; PDK_ROOT defaults to the case's kit)
set fake_cases {
    fake_match             main pass {pass}
                           {0 match {$D {fake_db}}} {}
    fake_match_exit1       main fail {{^ERROR: run_lvs.py exit 1: see }}
                           {1 match {$D {fake_db}}} {}
    fake_mismatch          main fail {fail:3/0 {^  not matched \(0\): D\(1 1\)$} {^  not matched \(X\): circuit switch_pair vs SWITCH_PAIR$} {^  cell switch_pair not matched as a whole with its devices$} {^  log: the netlists do not match$}}
                           {0 dont {$D {fake_db "SWITCH_PAIR 1\n  Z(\n   N(1 1 1)\n   P(1 1 1)\n   D(1 1 1)" "SWITCH_PAIR X\n  Z(\n   N(1 1 1)\n   P(1 1 1)\n   D(1 1 0)"}}} {}
    fake_log_dont_match    main fail {fail:1/0 {^  log: the netlists do not match$}}
                           {0 dont {$D {fake_db}}} {}
    fake_db_net_nomatch    main fail {fail:1/0 {^  not matched \(X\): N\(1 1\)$} {^  log says match but the database disagrees$}}
                           {0 match {$D {fake_db "CASCODE_UNIT 1\n  Z(\n   N(1 1 1)" "CASCODE_UNIT 1\n  Z(\n   N(1 1 X)"}}} {}
    fake_db_pin_mismatch   main fail {fail:1/0 {^  not matched \(0\): P\(1 1\)$}}
                           {0 match {$D {fake_db "VGA_SLICE_LVS 1\n  Z(\n   N(1 1 1)\n   P(1 1 1)" "VGA_SLICE_LVS 1\n  Z(\n   N(1 1 1)\n   P(1 1 0)"}}} {}
    fake_db_device_warning main fail {fail:0/1 {^  warning: D\(2 2\)$}}
                           {0 match {$D {fake_db "   D(2 2 1)\n  )\n )\n X(switch_pair" "   D(2 2 W)\n  )\n )\n X(switch_pair"}}} {}
    fake_db_error_entry    main fail {fail:1/0 {^  error: 'Port mismatch vb2 vs. VCTL'$}}
                           {0 match {$D {fake_db "VGA_SLICE 1\n" "VGA_SLICE 1\n  L(\n   M(E B('Port mismatch vb2 vs. VCTL'))\n  )\n"}}} {}
    fake_db_warning_entry  main fail {fail:0/1 {^  warning: 'Net vb2 differs within tolerance'$}}
                           {0 match {$D {fake_db "VGA_SLICE 1\n" "VGA_SLICE 1\n  L(\n   M(W B('Net vb2 differs within tolerance'))\n  )\n"}}} {}
    fake_db_black_box      main fail {fail:1/0 {^  cell cascode_unit matched without devices \(black box\?\)$}}
                           {0 match {$D {fake_db "   D(1 1 1)\n   D(2 2 1)\n  )\n )\n X(switch_pair" "  )\n )\n X(switch_pair"}}} {}
    fake_db_other_top      main fail {fail:1/0 {^  layout top cell is 'nokit_lvs', not vga_slice_lvs$}}
                           {0 match {$D {fake_db " W(@TOP@)" " W(nokit_lvs)"}}} {}
    fake_log_summary_errors main fail {{^ERROR: LVS log says match but its summary counts Errors 1: }}
                           {0 match_errors {$D {fake_db}}} {}
    fake_log_no_verdict    main fail {{^ERROR: LVS log says neither match nor mismatch \(run incomplete\?\): }}
                           {0 start {$D {fake_db}}} {}
    fake_no_lvsdb          main fail {{^ERROR: run_lvs.py \(exit 1\) wrote 0 .lvsdb files, expected one: see } {^  kit log, first error: RuntimeError: stand-in kit crash$}}
                           {1 crash {}} {}
    fake_no_lvsdb_exit0    main fail {{^ERROR: run_lvs.py \(exit 0\) wrote 0 .lvsdb files, expected one: see }}
                           {0 match {}} {}
    fake_two_lvsdb         main fail {{^ERROR: run_lvs.py \(exit 0\) wrote 2 .lvsdb files, expected one: see }}
                           {0 match {$D {fake_db} vga_slice_lvs.lvsdb {fake_db}}} {}
    fake_form_fault        form fail {{^schematic netlist not well formed \(the step will fail; the kit's compare runs all the same\):$} {^kit compare: netlists match \(cell vga_slice_lvs, kit run_lvs.py deep mode\), on a schematic that is not well formed$} {^LVS FAIL: schematic netlist not well formed \(1 fault\(s\)\):$}}
                           {0 match {$D {fake_db}}} {}
    fake_python_unset      main fail {{^ERROR: PYTHON_EXE is not set to an executable Python with the klayout module$}}
                           {0 match {$D {fake_db}}} {PYTHON_EXE UNSET}
    fake_python_missing    main fail {{^ERROR: PYTHON_EXE is not set to an executable Python with the klayout module$}}
                           {0 match {$D {fake_db}}} {PYTHON_EXE /nokit/bin/python3}
    fake_runner_missing    main fail {{^ERROR: kit LVS runner missing: \S+/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py$}}
                           NOKIT {}
    fake_pdk_root_unset    main fail {{^ERROR: PDK_ROOT is not set$}}
                           {0 match {$D {fake_db}}} {PDK_ROOT UNSET}
    fake_gds_missing       main fail {{^ERROR: GDS missing: }}
                           {0 match {$D {fake_db}}} {GDS MISSING}
}
proc fake_setup {} {
    global fake
    file delete -force $fake
    foreach t {main form} {
        file mkdir [file join $fake $t]
        foreach d {flow cells} { file copy [file join [nq::root] $d] [file join $fake $t $d] }
    }
    # form: the design's .subckt line with its first two ports swapped
    set sp [file join $fake form cells vga_slice vga_slice.spice]
    set x [nq::slurp $sp]
    if {![regsub -line {^(\.subckt vga_slice) (\S+) (\S+)} $x {\1 \3 \2} x]} { error "no .subckt vga_slice line in $sp" }
    nq::spit $sp $x
    # the stand-in reads no layout; the step only needs one that exists
    nq::spit [file join $fake layout.gds] "stand-in layout: the stand-in runner does not read it\n"
}
proc fake_kit {name run} {
    global fake fake_logs fake_runner D
    set root [file join $fake kits $name]
    if {$run eq "NOKIT"} { file mkdir $root; return $root }
    set tech [file join $root ihp-sg13g2 libs.tech klayout tech lvs]
    nq::spit [file join $tech run_lvs.py] $fake_runner
    lassign $run rc log dbs
    nq::spit [file join $tech rc.txt] $rc
    nq::spit [file join $tech log.txt] [dict get $fake_logs $log]
    file mkdir [file join $tech dbs]
    foreach {f script} [subst -nocommands -nobackslashes $dbs] { nq::spit [file join $tech dbs $f] [eval $script] }
    return $root
}
set want_fake 0
foreach {name - - - - -} $fake_cases { if {[case::wanted $name]} { set want_fake 1 } }
if {$want_fake} {
    if {[catch fake_setup err]} {
        case::report fake_setup 0 "could not make the trees: $err"
    } else {
        foreach {name tree want words run envset} $fake_cases {
            if {![case::wanted $name]} continue
            if {[catch {fake_kit $name $run} kit]} { case::report $name 0 "could not make the stand-in kit: $kit"; continue }
            set tsv [file join $fake $tree build $design results lvs.tsv]
            set gds [file join $fake layout.gds]
            set saved [case::env_save PDK_ROOT PYTHON_EXE]
            set ::env(PDK_ROOT) $kit
            foreach {var value} $envset {
                if {$var eq "GDS"} { set gds [file join $fake nokit.gds]; continue }
                if {$value eq "UNSET"} { unset -nocomplain ::env($var) } else { set ::env($var) $value }
            }
            plant_match_table $tsv
            lassign [case::run tclsh [file join $fake $tree flow lvs.tcl] $design --gds $gds] code text
            case::env_restore $saved
            set why ""
            if {$want eq "pass" && $code != 0} { set why "exit $code, wanted 0 (pass)" }
            if {$want eq "fail" && $code != 1} { set why "exit $code, wanted 1 (fail)" }
            if {$why eq ""} { set why [check_words $want $words $text $tsv] }
            if {$why ne ""} { append why " | step said: [string trim $text]" }
            case::report $name [expr {$why eq ""}] $why
        }
    }
}

case::finish
