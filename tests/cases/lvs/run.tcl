# run.tcl: hand-made cases of the LVS step's verdict (flow/lvs.tcl --judge-only),
# and full runs of the step on two layouts the kit's runner cannot read (full_*,
# a few seconds each; see the end of this file).
#   tclsh tests/cases/lvs/run.tcl [--regen] [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed";
# exits 1 when any case is unexpected. PASS means the step's verdict was the
# expected one (exit 0 on the clean pair, exit 1 on every damaged one), the
# --out table agrees with it (lvs_match 1 with 0 mismatches and 0 warnings on a
# pass; lvs_match 0 and at least one counted item when the step gave a verdict
# of fail), and where a case names a pattern, the step's words hold it.
#
# The base is a real clean run on vga_slice, made as flow/lvs.tcl makes it:
# flow/cdl.tcl --wrapper, then the kit's run_lvs.py --run_mode=deep
# --topcell=vga_slice_lvs on a copy of build/vga_slice/gds/vga_slice.gds. It is
# cached in build/tests/lvs_src/ and made again when absent or with --regen
# (about 10 s, 2 cores). Each case gets its own folder with run_lvs.out and
# vga_slice.lvsdb, made from the real pair here by string edits; the log's
# paths are moved to the case folder so that every case is a self-consistent
# run unless the case is about the paths.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set design vga_slice
set step [file join [nq::root] flow lvs.tcl]
set src [file join [nq::root] build tests lvs_src]
set work [file join [nq::root] build tests lvs_cases]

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

# case  want  pattern (regexp on the step's words, "" = none)  log-script  lvsdb-script
# A script gives the file's text; "MISSING" = no file. $log0 / $db0 are the real ones.
set cases {
    clean                    pass ""  {set log0} {set db0}
    log_dont_match           fail {do not match} {summary_fail [must_map [list $match_line $dont_line] $log0]} {set db0}
    log_dont_match_added     fail {do not match} {must_map [list $match_line "$match_line\n$dont_line"] $log0} {set db0}
    log_no_match_line        fail {neither match} {must_map [list "$match_line\n" ""] $log0} {set db0}
    log_net_only             fail {neither match} {string range $log0 0 [string first "Starting SG13G2 LVS Comparison" $log0]-1} {set db0}
    log_truncated            fail "" {cut_at $log0 0.5} {set db0}
    log_empty                fail {log empty} {string cat ""} {set db0}
    log_missing              fail {log missing} MISSING {set db0}
    log_is_lvsdb             fail "" {set db0} {set db0}
    log_summary_fail         fail "" {summary_fail $log0} {set db0}
    log_summary_errors       fail "" {summary_errors $log0} {set db0}
    log_other_cell           fail "" {string map {vga_slice_lvs nokit_lvs} $log0} {set db0}
    log_names_other_lvsdb    fail "" {must_map [list "output at: $srcdir/vga_slice.lvsdb" "output at: /nokit/run/vga_slice.lvsdb"] $log0} {set db0}
    net_nomatch              fail {not matched} {set log0} {db_cell cascode_unit {first_pair N X $b}}
    net_mismatch             fail {not matched} {set log0} {db_cell vga_slice {first_pair N 0 $b}}
    net_unpaired             fail {not matched} {set log0} {db_cell cascode_unit {pair_edit N "N({a} () 0)\nN(() {b} 0)" [must_map {"CASCODE_UNIT 1\n" "CASCODE_UNIT X\n  L(\n   M(E B('Net x is not matching any net from reference netlist'))\n  )\n"} $b]}}
    net_nomatch_long_keys    fail {not matched} {set log0} {db_cell cascode_unit {pair_edit N "net({a} {b} nomatch)" $b}}
    device_param_mismatch    fail {not matched} {set log0} {db_cell cascode_unit {first_pair D 0 $b}}
    device_param_mismatch_msg fail {not matched} {set log0} {db_cell vga_slice {first_pair D "0 B('Parameters of devices differ')" [must_map {"VGA_SLICE 1\n" "VGA_SLICE X\n"} $b]}}
    device_param_warning     fail {warning} {set log0} {db_cell vga_slice {first_pair D W [must_map {"VGA_SLICE 1\n" "VGA_SLICE X\n"} $b]}}
    device_warning_only      fail {warning} {set log0} {db_cell vga_slice {first_pair D W $b}}
    device_missing_in_layout fail {not matched} {set log0} {db_cell switch_pair {pair_edit D "D({a} {b} 1)\nD(() 3 0)" $b}}
    device_extra_in_layout   fail {not matched} {set log0} {db_cell switch_pair {pair_edit D "D({a} {b} 1)\nD(3 () 0)" $b}}
    pin_mismatch             fail {not matched} {set log0} {db_cell switch_pair {first_pair P 0 $b}}
    pin_unpaired             fail {not matched} {set log0} {db_cell switch_pair {pair_edit P "P({a} () 0)\nP(() {b} 0)" $b}}
    subcircuit_mismatch      fail {not matched} {set log0} {db_cell vga_slice {first_pair X 0 $b}}
    warning_entry            fail {warning} {set log0} {db_cell vga_slice {must_map {"VGA_SLICE 1\n" "VGA_SLICE 1\n  L(\n   M(W B('Net vb2 has a parameter difference within tolerance'))\n  )\n"} $b}}
    warning_entry_long_keys  fail {warning} {set log0} {db_cell vga_slice {must_map {"VGA_SLICE 1\n" "VGA_SLICE 1\n  log(\n   entry(warning description('Some warning'))\n  )\n"} $b}}
    error_entry_top          fail {error} {set log0} {db_cell vga_slice_lvs {must_map {"VGA_SLICE_LVS 1\n" "VGA_SLICE_LVS 1\n  L(\n   M(E B('Port mismatch \\'vb2\\' vs. \\'VCTL\\''))\n  )\n"} $b}}
    circuit_nomatch          fail {not matched} {set log0} {db_cell switch_pair {must_map {"SWITCH_PAIR 1\n" "SWITCH_PAIR X\n"} $b}}
    circuit_mismatch         fail {not matched} {set log0} {db_cell switch_pair {must_map {"SWITCH_PAIR 1\n" "SWITCH_PAIR 0\n"} $b}}
    circuit_skipped          fail {not matched} {set log0} {db_cell cascode_unit {must_map {"CASCODE_UNIT 1\n" "CASCODE_UNIT S\n"} $b}}
    wrapper_nomatch          fail {not matched} {set log0} {db_cell vga_slice_lvs {must_map {"VGA_SLICE_LVS 1\n" "VGA_SLICE_LVS X\n"} $b}}
    black_box_switch_pair    fail {black box} {set log0} {db_cell switch_pair {regsub -all -line {^\s*D\([^\n]*\n} $b ""}}
    black_box_cascode_unit   fail {black box} {set log0} {db_cell cascode_unit {regsub -all -line {^\s*D\([^\n]*\n} $b ""}}
    black_box_all_cells      fail {black box} {set log0} {regsub -all -line {^   D\([^\n]*\n} $db0 ""}
    cells_cross_paired       fail {paired with} {set log0} {in_cell [db_cell cascode_unit {must_map {"CASCODE_UNIT 1" "SWITCH_PAIR 1"} $b}] switch_pair {must_map {"SWITCH_PAIR 1" "CASCODE_UNIT 1"} $b}}
    xref_missing_cell        fail {switch_pair not matched} {set log0} {drop_cell $db0 switch_pair}
    xref_missing_wrapper     fail {vga_slice_lvs not matched} {set log0} {drop_cell $db0 vga_slice_lvs}
    xref_empty               fail "" {set log0} {string cat [string range $db0 0 [string last "\nZ(\n" $db0]] "Z(\n)\n"}
    lvsdb_truncated_half     fail {truncated} {set log0} {cut_at $db0 0.5}
    lvsdb_truncated_in_xref  fail {truncated} {set log0} {set e [string first "\n X(vga_slice " $db0]; string range $db0 0 $e}
    lvsdb_truncated_before_xref fail {no cross-reference} {set log0} {string range $db0 0 [string last "\nZ(\n" $db0]}
    lvsdb_empty              fail {database empty} {set log0} {string cat ""}
    lvsdb_missing            fail {database missing} {set log0} MISSING
    lvsdb_is_log             fail {not a KLayout LVS database} {set log0} {set log0}
    lvsdb_no_header          fail {not a KLayout LVS database} {set log0} {string range $db0 [string first "\n" $db0] end}
    lvsdb_extra_paren        fail {garbled} {set log0} {db_cell switch_pair {pair_edit P "P({a} {b} 1))" $b}}
    lvsdb_other_top          fail {nokit_lvs} {set log0} {must_map {" W(vga_slice_lvs)" " W(nokit_lvs)"} $db0}
    lvsdb_other_cell         fail "" {string map {vga_slice_lvs nokit_lvs} $log0} {string map {vga_slice_lvs nokit_lvs VGA_SLICE_LVS NOKIT_LVS} $db0}
    log_and_lvsdb_swapped    fail "" {set db0} {set log0}
}

proc run_step {log db out} {
    global step design
    return [case::run tclsh $step $design --judge-only $log $db --out $out]
}

# the --out table must agree with the verdict; returns "" when it does
proc check_table {path want text} {
    set verdict [regexp {(?n)^LVS (PASS|FAIL):} $text]
    if {!$verdict} {
        if {$want eq "pass"} { return "no verdict line" }
        return ""   ;# an input error writes no table; the exit code said enough
    }
    if {![file exists $path]} { return "no --out table written" }
    if {[catch {case::table $path} t]} { return "unreadable --out table: $t" }
    foreach q {lvs_match lvs_mismatch_items lvs_warnings} {
        if {![dict exists $t $q] || ![string is integer -strict [dict get $t $q]]} { return "$q missing or not a number" }
    }
    set m [dict get $t lvs_match]; set n [dict get $t lvs_mismatch_items]; set w [dict get $t lvs_warnings]
    if {$want eq "pass" && ($m != 1 || $n != 0 || $w != 0)} { return "table says match $m, mismatches $n, warnings $w on a pass" }
    if {$want eq "fail" && ($m != 0 || $n + $w < 1)} { return "table says match $m, mismatches $n, warnings $w on a fail" }
    return ""
}

file delete -force $work
file mkdir $work
foreach {name want pattern logscript dbscript} $cases {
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
    if {$why eq ""} { set why [check_table $out $want $text] }
    if {$why eq "" && $pattern ne "" && ![regexp -nocase -- $pattern $text]} { set why "the step's words lack /$pattern/" }
    if {$why ne ""} { append why " | step said: [string trim $text]" }
    case::report $name [expr {$why eq ""}] $why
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
set full_cases {
    full_no_design_cell    no_design_cell     {{Cell name vga_slice_lvs not found in input layout} {KLayout run failed with exit code 1}}
    full_truncated_gds     truncated          {{Unexpected end-of-file \(position=[0-9]+} {KLayout run failed with exit code 1}}
}
set want_full 0
foreach {name - -} $full_cases { if {[case::wanted $name]} { set want_full 1 } }
if {$want_full} {
    if {[catch full_setup err]} {
        case::report full_setup 0 "could not make the layouts: $err"
    } else {
        set tstep [file join $full tree flow lvs.tcl]
        foreach {name gds pats} $full_cases {
            if {![case::wanted $name]} continue
            set cmd [list tclsh $tstep $design --gds [file join $full $gds.gds]]
            if {[auto_execok taskset] ne ""} { set cmd [concat [list taskset -c 0,1] $cmd] }
            lassign [case::run {*}$cmd] code text
            set why ""
            if {$code != 1} { set why "exit $code, wanted 1 (fail)" }
            foreach p $pats {
                if {$why eq "" && ![regexp -- $p $text]} { set why "the step's words lack /$p/" }
            }
            if {$why ne ""} { append why " | step said: [string trim $text]" }
            case::report $name [expr {$why eq ""}] $why
        }
    }
}

case::finish
