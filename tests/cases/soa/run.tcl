# run.tcl: the model SOA warnings where they are counted: nq::soa_flagged (flow/lib/ngspice.tcl)
# on real ngspice logs of small decks, and the count the vga_slice bench's measure code
# (cells/vga_slice/bench.tcl, cell::measure) writes as soa_warnings, which row hbt_soa_warnings
# of flow/check.tcl adds up.
#   tclsh tests/cases/soa/run.tcl [case ...]
# Test decks and test circuits only (never a design): each drives one npn13G2 past or inside
# the kit model's vce_max of 1.6 V with the model's SOA check on (.option warn=1). Run folders
# under build/tests/soa/<case>/; at most one ngspice process at a time.
#   deck_past_limit     a deck of one npn13G2 at VCE about 1.94 V (base 1.4 V, emitter resistor,
#                       collector 2.5 V) and one at VCE 1.1 V: ngspice's log names the first
#                       and nq::soa_flagged returns exactly it
#   deck_inside         the same deck with the first base at 2.1 V (VCE about 1.3 V): no warning
#                       line, nq::soa_flagged returns none
#   bench_past_limit    flow/sim.tcl (schematic, typ) of a copy of the tree whose vga_slice
#                       netlist is a test circuit with the slice's ports: an input pair on a
#                       mirror tail, loads to vb2 (inside the SOA), and a probe HBT (collector
#                       vcc, base vctl, emitter resistor) at VCE from 1.94 V (weight hi, vctl
#                       1.4 V) to 1.33 V (weight lo, vctl 2.05 V). The step ends 0 and, in
#                       every one of the 14 settings, soa_warnings is 1 where the measured
#                       vce:xqsoa is above 1.6 V and 0 where it is below (at least one setting
#                       each), of both selects; the probe's vbc is vctl - 2.5 V, its vce is
#                       vbe - vbc, supply_a the probe's positive current, tail_a the tail's
#   bench_check_fails   flow/check.tcl on those results (--netlists schematic --gate schematic
#                       --corners typ --require hbt_soa_warnings): exit 1, 'REQUIRED ROW MISSED:
#                       vga_slice.hbt_soa_warnings', the row's figure the sum of the settings'
#                       counts (> 0)
#   bench_inside        the probe's collector on vb2 instead (VCE 1.2 V at most): soa_warnings 0
#                       in every setting, and the check passes the row (exit 0 with --require)
#   bench_garbled_line  bench_past_limit's copy with the deck echoing, in every setting, a
#                       warning line that does not parse ('has exceded'): the step ends 1 with
#                       'unparsed SOA warning line' and writes no results file
#   parse_<form>        nq::soa_flagged on planted lines: each of ngspice's forms (|Vce|, |Vbe|,
#                       |Vbc|, Ic=) counted per instance once, two instances twice; a line of
#                       the form with an odd value, or without quantity and value, still counted;
#                       garbled lines (a misspelt 'exceeded', no 'Instance:' prefix, no model, a
#                       line cut by another message as a run of the bench once printed it, and
#                       the cut-off rest of it) each an error 'unparsed SOA warning line', never
#                       a count of 0
# Prints PASS <case> / FAIL <case> why; exits 1 on any unexpected outcome.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set root [nq::root]
foreach f {judge.tcl ngspice.tcl} { source [file join $root flow lib $f] }

set work [file join $root build tests soa]
set tclsh [auto_execok tclsh]
file delete -force $work
file mkdir $work

# the error message of a script, or "(no error)"
proc error_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "(no error)"
}

# ---- small decks: ngspice's own warning lines, read by nq::soa_flagged ------------------------
proc soa_deck {vb} {
    set models [nq::kit_models]
    return "* soa probe deck of tests/cases/soa (a test deck, never a design): npn13G2 xq1 with\n* its collector at 2.5 V, base at $vb V, a 1 kohm emitter resistor; xq2 at VCE about 1.1 V\n.lib [file join $models cornerHBT.lib] hbt_typ\n.temp 27\n.option warn=1 maxwarns=100\nXQ1 c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u\nVc c 0 2.5\nVb b 0 $vb\nRe e 0 1k\nXQ2 c2 b2 e2 0 npn13G2 Nx=1 le=0.9u we=0.07u\nVc2 c2 0 1.2\nVb2 b2 0 0.9\nRe2 e2 0 1k\n.control\nset num_threads=1\nop\nprint v(c)-v(e) v(c2)-v(e2)\necho BENCH_DONE\n.endc\n.end\n"
}
# run one small deck; returns its log
proc run_small {name vb} {
    set dir [file join $::work $name]
    nq::ngspice_setup $dir
    nq::spit [file join $dir deck.cir] [soa_deck $vb]
    set done [nq::run_jobs [list [dict create id 1 dir $dir]] 1 60]
    set r [dict get $done 1]
    nq::spit [file join $dir run.log] [dict get $r log]
    if {[dict get $r status] ne "ok"} { error "ngspice: [dict get $r status]" }
    nq::check_run_log $dir [dict get $r log] BENCH_DONE
    return [dict get $r log]
}
if {[case::wanted deck_past_limit]} {
    set why {}
    if {[catch {run_small deck_past_limit 1.4} log]} {
        lappend why $log
    } else {
        set lines [regexp -all -inline -line {^.*has exceeded.*$} $log]
        if {[llength $lines] != 1 || ![string match "Instance: q.xq1.qnpn13g2 *|Vce|=1.9* has exceeded Vce_max=1.6" [lindex $lines 0]]} {
            lappend why "the log's warning lines are not one |Vce| line of xq1: $lines"
        }
        set f [nq::soa_flagged $log]
        if {$f ne {q.xq1.qnpn13g2}} { lappend why "nq::soa_flagged gives '$f', expected q.xq1.qnpn13g2" }
    }
    case::report deck_past_limit [expr {![llength $why]}] [join $why "; "]
}
if {[case::wanted deck_inside]} {
    set why {}
    if {[catch {run_small deck_inside 2.1} log]} {
        lappend why $log
    } else {
        if {[regexp -nocase {exceed} $log]} { lappend why "the log has a warning line" }
        if {![regexp -line {^v\(c\)-v\(e\) = 1\.[23]\d*} $log]} { lappend why "VCE of xq1 is not about 1.3 V (log: [regexp -all -inline -line {^v\(c\)-v\(e\).*$} $log])" }
        set f [nq::soa_flagged $log]
        if {$f ne {}} { lappend why "nq::soa_flagged gives '$f', expected none" }
    }
    case::report deck_inside [expr {![llength $why]}] [join $why "; "]
}

# the log of a run keeps stdout's lines whole: a deck printing 300 numbered lines, each followed
# by a line ngspice writes to stderr (an unknown vector to print)
if {[case::wanted log_lines_whole]} {
    set dir [file join $work log_lines_whole]
    nq::ngspice_setup $dir
    nq::spit [file join $dir deck.cir] "* log test deck of tests/cases/soa\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nlet k = 0\nwhile k < 300\n  echo LINE_START \$&k abcdefghijklmnopqrstuvwxyz0123456789abcdefghijklmnopqrstuvwxyz LINE_END\n  print nokit_vector\n  let k = k + 1\nend\necho BENCH_DONE\n.endc\n.end\n"
    set r [dict get [nq::run_jobs [list [dict create id 1 dir $dir]] 1 60] 1]
    nq::spit [file join $dir run.log] [dict get $r log]
    set why {}
    set whole [regexp -all -line {^LINE_START \d+ abcdefghijklmnopqrstuvwxyz0123456789abcdefghijklmnopqrstuvwxyz LINE_END$} [dict get $r log]]
    set starts [regexp -all {LINE_START} [dict get $r log]]
    if {$whole != 300 || $starts != 300} { lappend why "$whole whole lines of $starts, expected 300 of 300 (see $dir/run.log)" }
    if {[string first BENCH_DONE [dict get $r log]] < 0} { lappend why "no BENCH_DONE" }
    case::report log_lines_whole [expr {![llength $why]}] [join $why "; "]
}

# ---- the bench: flow/sim.tcl with a test circuit in place of vga_slice -------------------------
# the test circuit: the slice's ports, one probe HBT xqsoa (collector on $probe_c)
proc test_dut {probe_c} {
    return "* test circuit of tests/cases/soa with the ports of vga_slice, never a design: an input pair
* on a mirror tail, loads to vb2, and a probe HBT with its collector on $probe_c, base on vctl,
* emitter through an rppd to vee
.subckt vga_slice vcc vee in_p in_n out_p out_n sel_p sel_n vctl vb2 ibias
XQinp out_n in_p tail vee npn13G2 Nx=1 le=0.9u we=0.07u
XQinn out_p in_n tail vee npn13G2 Nx=1 le=0.9u we=0.07u
XRLp out_p vb2 vee rppd w=2u l=2u
XRLn out_n vb2 vee rppd w=2u l=2u
XMref ibias ibias vee vee sg13_lv_nmos w=8u l=0.5u ng=4
XMtail tail ibias vee vee sg13_lv_nmos w=80u l=0.5u ng=40
XQsoa $probe_c vctl es vee npn13G2 Nx=1 le=0.9u we=0.07u
XRs es vee vee rppd w=2u l=8u
.ends vga_slice
"
}
# a copy of flow/ cells/ spec/ with the test circuit as vga_slice's only part
proc tree {name probe_c} {
    set t [file join $::work $name]
    file delete -force $t
    file mkdir $t
    foreach d {flow cells spec} { file copy [file join $::root $d] $t }
    nq::spit [file join $t cells vga_slice vga_slice.spice] [test_dut $probe_c]
    nq::spit [file join $t cells vga_slice parts.txt] "vga_slice\n"
    return $t
}
proc sim {t} { return [case::run $::tclsh [file join $t flow sim.tcl] vga_slice schematic --workers 1 --corners typ] }
proc check {t} {
    set ledger [file join $t empty_ledger.tsv]
    nq::spit $ledger "block\tid\trelation\tlimit\tmet_in\n"
    return [case::run $::tclsh [file join $t flow check.tcl] vga_slice --netlists schematic --gate schematic \
        --corners typ --rows hbt_soa_warnings --require hbt_soa_warnings --ledger $ledger]
}
proc res_of {t} { return [file join $t build vga_slice results sim_schematic_typ.tsv] }
# per setting: {soa_warnings vce_of_the_probe}
proc soa_table {path} {
    set d {}
    foreach r [nq::read_tsv $path] {
        set s [dict get $r select]/[dict get $r weight]
        foreach {q k} {soa_warnings n vce:xqsoa vce vbe:xqsoa vbe vbc:xqsoa vbc vctl_v vctl supply_a supply tail_a tail} {
            if {[dict get $r quantity] eq $q} { dict set d $s $k [dict get $r value] }
        }
    }
    return $d
}
# the figure of a row's item in the check's table
proc item_figure {t row} {
    set out {}
    foreach r [nq::read_tsv [file join $t build vga_slice results check.tsv]] {
        if {[dict get $r id] eq $row} { lappend out [dict get $r figure] }
    }
    return $out
}
set settings {}
foreach sel {straight crossed} { foreach w {hi m1 m2 m3 m4 m5 lo} { lappend settings $sel/$w } }

if {[case::wanted bench_past_limit] || [case::wanted bench_check_fails]} {
    set t [tree bench_past_limit vcc]
    lassign [sim $t] code out
    set why {}
    set total 0
    if {$code != 0} {
        lappend why "sim exit $code: [string range [string map {"\n" " | "} $out] end-300 end]"
    } else {
        set d [soa_table [res_of $t]]
        set past 0; set inside 0
        foreach s $settings {
            if {![dict exists $d $s n] || ![dict exists $d $s vce]} { lappend why "$s: no soa_warnings or vce:xqsoa"; continue }
            set n [dict get $d $s n]; set vce [dict get $d $s vce]
            set want [expr {$vce > 1.6 ? 1 : 0}]
            if {$want} { incr past } else { incr inside }
            if {$n != $want} { lappend why "$s: soa_warnings $n with vce:xqsoa $vce V, expected $want" }
            set total [expr {$total + $n}]
            # the probe's terminal voltages as the bench writes them: vce = vc - ve, vbe = vb - ve,
            # vbc = vb - vc with vc = vcc (2.5 V) and vb = vctl (ideal sources); the supply current
            # positive (vcc feeds the probe only: the loads hang on vb2), the tail about 2.75 mA
            set vbe [dict get $d $s vbe]; set vbc [dict get $d $s vbc]; set vctl [dict get $d $s vctl]
            if {abs($vbc - ($vctl - 2.5)) > 1e-4} { lappend why "$s: vbc:xqsoa $vbc V, the bench sets vb - vc = [expr {$vctl - 2.5}] V" }
            if {abs($vce - ($vbe - $vbc)) > 1e-5} { lappend why "$s: vce:xqsoa $vce V is not vbe - vbc = [expr {$vbe - $vbc}] V" }
            if {!($vbe > 0.7 && $vbe < 1.0)} { lappend why "$s: vbe:xqsoa $vbe V is not a forward junction" }
            set supply [dict get $d $s supply]; set tail [dict get $d $s tail]
            if {!($supply > 0.3e-3 && $supply < 3e-3)} { lappend why "$s: supply_a $supply A, not the probe's current (about 0.5 to 1.2 mA) that vcc delivers" }
            if {!($tail > 1e-3 && $tail < 5e-3)} { lappend why "$s: tail_a $tail A, not the mirror's tail of mA" }
        }
        if {!$past || !$inside} { lappend why "$past settings past 1.6 V and $inside inside: the probe does not cross the limit" }
    }
    if {[case::wanted bench_past_limit]} { case::report bench_past_limit [expr {![llength $why]}] [join $why "; "] }
    if {[case::wanted bench_check_fails]} {
        set why2 {}
        if {$code != 0 || $total == 0} {
            lappend why2 "no results with warnings to judge (sim exit $code)"
        } else {
            lassign [check $t] ccode cout
            if {$ccode != 1} { lappend why2 "check exit $ccode, expected 1" }
            if {![regexp -line {^REQUIRED ROW MISSED: vga_slice\.hbt_soa_warnings: } $cout]} { lappend why2 "no 'REQUIRED ROW MISSED: vga_slice.hbt_soa_warnings' line" }
            set figs [item_figure $t hbt_soa_warnings]
            if {[llength $figs] != 1 || [lindex $figs 0] != $total} { lappend why2 "row figure(s) '$figs', expected the settings' sum $total" }
            if {[llength $why2]} { lappend why2 "output: [string range [string map {"\n" " | "} $cout] end-300 end]" }
        }
        case::report bench_check_fails [expr {![llength $why2]}] [join $why2 "; "]
    }
}

if {[case::wanted bench_inside]} {
    set t [tree bench_inside vb2]
    lassign [sim $t] code out
    set why {}
    if {$code != 0} {
        lappend why "sim exit $code: [string range [string map {"\n" " | "} $out] end-300 end]"
    } else {
        set d [soa_table [res_of $t]]
        foreach s $settings {
            if {![dict exists $d $s n] || ![dict exists $d $s vce]} { lappend why "$s: no soa_warnings or vce:xqsoa"; continue }
            if {[dict get $d $s vce] > 1.6} { lappend why "$s: the probe is past the limit ([dict get $d $s vce] V)" }
            if {[dict get $d $s n] != 0} { lappend why "$s: soa_warnings [dict get $d $s n], expected 0" }
        }
        lassign [check $t] ccode cout
        if {$ccode != 0} { lappend why "check exit $ccode: [string range [string map {"\n" " | "} $cout] end-300 end]" }
        set figs [item_figure $t hbt_soa_warnings]
        if {[llength $figs] != 1 || [lindex $figs 0] != 0} { lappend why "row figure(s) '[item_figure $t hbt_soa_warnings]', expected 0" }
    }
    case::report bench_inside [expr {![llength $why]}] [join $why "; "]
}

if {[case::wanted bench_garbled_line]} {
    set t [tree bench_garbled_line vcc]
    set deck [file join $t cells vga_slice bench_sp.cir]
    set text [nq::slurp $deck]
    set new [regsub -line {^(\s*wrdata op_\{\$sel\}_\{\$w\}\.dat all)$} $text "\\1\n    echo Instance: q.xdut.xqsoa.qnpn13g2 Model: xdut.xqsoa:npn13g2_nx_vbic Vce=1.9 has exceded Vce_max=1.6"]
    set why {}
    if {$new eq $text} {
        lappend why "case setup: the deck's 'wrdata op_...' line not found"
    } else {
        nq::spit $deck $new
        lassign [sim $t] code out
        if {$code != 1} { lappend why "exit $code (expected 1)" }
        if {[string first "while executing" $out] >= 0} { lappend why "a Tcl crash" }
        if {![regexp -line {^ERROR: .*unparsed SOA warning line: 'Instance: q.xdut.xqsoa.qnpn13g2 } $out]} { lappend why "no 'ERROR: ... unparsed SOA warning line' naming the line" }
        set left [glob -nocomplain -directory [file dirname [res_of $t]] sim_schematic_*]
        if {[llength $left]} { lappend why "results left: [lmap f $left {file tail $f}]" }
        if {[llength $why]} { lappend why "output: [string range [string map {"\n" " | "} $out] end-300 end]" }
    }
    case::report bench_garbled_line [expr {![llength $why]}] [join $why "; "]
}

# ---- the parser on planted lines ------------------------------------------------------------------
set good_lines {
    {Instance: q.xdut.xqsoa.qnpn13g2 Model: xdut.xqsoa:npn13g2_nx_vbic |Vce|=1.94 has exceeded Vce_max=1.6}
    {Instance: q.xdut.xqsoa.qnpn13g2 Model: xdut.xqsoa:npn13g2_nx_vbic |Vbc|=5.5 has exceeded Vbc_max=5.1}
    {Instance: q.xdut.xq2.qnpn13g2 Model: xdut.xq2:npn13g2_nx_vbic |Vbe|=2 has exceeded Vbe_max=1.6}
    {Instance: q.xdut.xq3.qnpn13g2 Model: xdut.xq3:npn13g2_nx_vbic Ic=0.02 has exceeded Ic_max=0.01}
}
foreach {name log want} [list \
    parse_one_vce     "Doing analysis\n[lindex $good_lines 0]\nNo. of Data Rows : 1\n" {q.xdut.xqsoa.qnpn13g2} \
    parse_two_of_one  "[lindex $good_lines 0]\n[lindex $good_lines 1]\n" {q.xdut.xqsoa.qnpn13g2} \
    parse_vbe_second  "[lindex $good_lines 0]\n[lindex $good_lines 2]\n" {q.xdut.xqsoa.qnpn13g2 q.xdut.xq2.qnpn13g2} \
    parse_ic          "[lindex $good_lines 3]\n" {q.xdut.xq3.qnpn13g2} \
    parse_none        "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n" {} \
    parse_odd_value   "Instance: q.xdut.xq4.qnpn13g2 Model: xdut.xq4:npn13g2_nx_vbic |Vce|=nokit has exceeded Vce_max=1.6\n" {q.xdut.xq4.qnpn13g2} \
    parse_short_form  "Instance: q.xsip.xq5.nqin Model: npn13g2 has exceeded vce_max\n" {q.xsip.xq5.nqin} \
] {
    if {![case::wanted $name]} continue
    if {[catch {nq::soa_flagged $log} got]} {
        case::report $name 0 "error: $got"
    } else {
        case::report $name [expr {$got eq $want}] "got '$got', expected '$want'"
    }
}
foreach {name line} {
    parse_garbled_misspelt  {Instance: q.xdut.xqsoa.qnpn13g2 Model: xdut.xqsoa:npn13g2_nx_vbic |Vce|=1.94 has exceded Vce_max=1.6}
    parse_garbled_no_prefix {q.xdut.xqsoa.qnpn13g2 Model: xdut.xqsoa:npn13g2_nx_vbic |Vce|=1.94 has exceeded Vce_max=1.6}
    parse_garbled_cut       {Instance: q.xdut.xqsoa.qnpn13g2 Model: xNote: only 2 ports 1 and 2 are supported by wrs2p}
    parse_garbled_tail      {dut.xqsoa:npn13g2_nx_vbic |Vce|=1.83956 has exceeded Vce_max=1.6}
    parse_garbled_no_model  {Instance: q.xdut.xqsoa.qnpn13g2 |Vce|=1.94 has exceeded Vce_max=1.6}
} {
    if {![case::wanted $name]} continue
    # among good lines: a count that skipped the garbled one would be 1, never an error
    set msg [error_of [list nq::soa_flagged "[lindex $good_lines 0]\n$line\n"]]
    set want "unparsed SOA warning line: '$line'"
    case::report $name [expr {$msg eq $want}] "error '$msg', expected \"$want\""
}
case::finish
