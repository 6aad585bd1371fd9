# run.tcl: unit cases of flow/lib/bench.tcl (marked places, filling a deck, the log split, the
# bench table's runs) and of nq::emitter_guess_exprs (flow/lib/netlist.tcl).
#   tclsh tests/cases/bench_lib/run.tcl [case ...]
# No ngspice run; the procs are called in this process. Each failing call names the message it
# expects (the error text), so that another error never counts as a catch.
#   fill_keeps_marks        nq::fill_deck on a small deck: every mark line stays, each place's
#                           lines become the fill (multi-line, trailing newline trimmed), every
#                           line outside the places is kept in order
#   fill_real_deck          the same on cells/vga_slice/bench_sp.cir with its four places filled
#   fill_twice_same         filling the filled deck again with the same fills gives the same text
#   fill_no_place           a fill for a place the deck lacks: "the deck has no marked place 'seed'"
#   place_no_fill           a place without a fill: "the deck's marked place 'names' is not filled by this bench"
#   marks_*                 nq::deck_marks: positions; garbled, unknown, twice, unclosed, end
#                           without begin, nested, case-changed marks with their messages
#   log_by_setting          lines to the next SETTING; lines before the first dropped; a setting twice fails
#   deck_param              one definition read; none or two fail
#   bench_runs_mc           Monte Carlo runs mc01..mcNN with seeds seed, seed+1, ...; corner runs
#   bench_table_split       cells/dac_arrays/benches.tsv: two benches of one deck make run typ, one
#                           on each netlist, and the table is accepted (run names are unique per
#                           netlist; the same name twice on one netlist: tests/cases/bench_runner)
#   guess_numbers           every candidate a number: numbers (nq::fmt), equal to nq::emitter_guesses
#   guess_expr              a base on a parameter: '{max(0.87,vctl_v-0.88)}'; a chain through two HBTs
#   guess_equal_<order>_<setting>
#                           the vga_slice schematic, flattened as the sim step does: with the
#                           parameters sel_p_v, sel_n_v, vctl_v replaced by the setting's numbers,
#                           every expression equals nq::emitter_guesses on the numeric forced
#                           values (same nodes, within 1e-6 V), at vctl 1.4 and 2.05 V, both
#                           selects, and in both orders of the HBT list (the candidates' order)
# And the readers of ngspice's output in flow/lib/ngspice.tcl (nq::die made an error here, so that
# a stop is caught with its message):
#   wrdata_complex          nq::read_wrdata of an ac file (frequency, two complex vectors, three
#                           rows): every row, each value as {re im}, the scale
#   wrdata_real             an op file of several vectors, one row; a vector twice is an error
#   wrdata_<broken>         a row with a field missing, a header that is not complex pairs, a
#                           'nan', a file of a header only: each stops with its message
#   freqs_tolerance         nq::check_freqs: a frequency 0.9e-6 (relative) off passes, 1.1e-6 off
#                           fails on either side, a point missing fails
#   run_log_<kind>          nq::check_run_log: each kind of ngspice error line (error, aborted,
#                           singular matrix, timestep too small, ignored, no such; each line holds
#                           one of the words only) stops it with
#                           'ngspice reported: <the line>'; a log without the end marker stops it;
#                           a clean log passes
#   db_deg                  nq::db and nq::deg of chosen complex values, the phase in (-180, 180]
# Prints PASS <case> / FAIL <case> why; exits 1 on any unexpected outcome.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set root [nq::root]
foreach f {judge.tcl netlist.tcl ngspice.tcl bench.tcl} { source [file join $root flow lib $f] }

# run one case: the script returns a list of problems (empty: pass); an error is a failure
proc check {name script} {
    if {![case::wanted $name]} return
    if {[catch {uplevel #0 $script} why]} { case::report $name 0 "error: $why"; return }
    case::report $name [expr {![llength $why]}] [join $why "; "]
}
# the error message of a script, or "(no error)"
proc error_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "(no error)"
}
proc expect_error {script pattern} {
    set msg [error_of $script]
    if {[string first $pattern $msg] < 0} { return [list "error '$msg' lacks '$pattern'"] }
    return {}
}

# ---- fill_deck ----------------------------------------------------------------------------------
set small [join {
    {* a small deck}
    {*@begin corner}
    {.lib by_hand.lib typ}
    {*@end corner}
    {R1 a 0 1k}
    {*@begin dut}
    {.include one.spice}
    {.include two.spice}
    {*@end dut}
    {.control}
    {*@begin names}
    {set tag = by_hand}
    {*@end names}
    {echo BENCH_DONE}
    {.endc}
    {.end}
} \n]

check fill_keeps_marks {
    set why {}
    set out [nq::fill_deck $::small [dict create corner ".lib a.lib x\n.lib b.lib y\n" dut ".include dut.spice" names "set tag = d_schematic_typ"]]
    set want [join {
        {* a small deck}
        {*@begin corner}
        {.lib a.lib x}
        {.lib b.lib y}
        {*@end corner}
        {R1 a 0 1k}
        {*@begin dut}
        {.include dut.spice}
        {*@end dut}
        {.control}
        {*@begin names}
        {set tag = d_schematic_typ}
        {*@end names}
        {echo BENCH_DONE}
        {.endc}
        {.end}
    } \n]
    if {$out ne $want} { lappend why "filled deck differs:\n$out" }
    # the marks of the filled deck are the same places
    if {[lsort [dict keys [nq::deck_marks $out]]] ne {corner dut names}} { lappend why "marks after the fill: [dict keys [nq::deck_marks $out]]" }
    set why
}

# the real deck: only its places change
proc outside {text} {
    set keep {}
    set in 0
    foreach l [split $text \n] {
        if {[regexp {^\*@begin } $l]} { set in 1; lappend keep $l; continue }
        if {[regexp {^\*@end } $l]} { set in 0; lappend keep $l; continue }
        if {!$in} { lappend keep $l }
    }
    return $keep
}
proc inside {text name} {
    set lines {}
    set in 0
    foreach l [split $text \n] {
        if {$l eq "*@begin $name"} { set in 1; continue }
        if {$l eq "*@end $name"} { set in 0; continue }
        if {$in} { lappend lines $l }
    }
    return $lines
}
set real [nq::slurp [file join $root cells vga_slice bench_sp.cir]]
set real_fills [dict create corner ".lib /k/cornerHBT.lib hbt_wcs\n.lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n.lib /k/cornerCAP.lib cap_wcs\n" \
    dut ".include /d/vga_slice.pex.spice\n" dut_hints ".nodeset v(out_p)=2.1\n.save all" names "set tag = vga_slice_extracted_slow"]
check fill_real_deck {
    set why {}
    set out [nq::fill_deck $::real $::real_fills]
    if {[outside $out] ne [outside $::real]} { lappend why "lines outside the places changed" }
    dict for {name fill} $::real_fills {
        if {[inside $out $name] ne [split [string trimright $fill \n] \n]} { lappend why "place $name holds '[inside $out $name]'" }
    }
    if {[dict keys [nq::deck_marks $out]] ne [dict keys [nq::deck_marks $::real]]} { lappend why "marks differ after the fill" }
    set why
}
check fill_twice_same {
    set once [nq::fill_deck $::real $::real_fills]
    expr {[nq::fill_deck $once $::real_fills] eq $once ? {} : [list "a second fill changed the deck"]}
}
check fill_no_place {
    expect_error { nq::fill_deck $::small [dict create corner x dut y names z seed "setseed 1"] } "the deck has no marked place 'seed'"
}
check place_no_fill {
    expect_error { nq::fill_deck $::small [dict create corner x dut y] } "the deck's marked place 'names' is not filled by this bench"
}

# ---- deck_marks -----------------------------------------------------------------------------------
check marks_positions {
    set m [nq::deck_marks $::small]
    expr {$m eq {corner {1 3} dut {5 8} names {10 12}} ? {} : [list "marks $m"]}
}
proc swap_line {text from to} {
    set n [string map [list $from $to] $text]
    if {$n eq $text} { error "'$from' not in the deck" }
    return $n
}
foreach {name from to pattern} {
    marks_garbled      "*@begin corner" "*@begn corner"  "line 2: garbled mark '*@begn corner'"
    marks_no_name      "*@begin corner" "*@begin"        "line 2: garbled mark '*@begin'"
    marks_upper        "*@begin corner" "*@BEGIN corner" "line 2: garbled mark '*@BEGIN corner'"
    marks_unknown      "*@begin dut\n.include one.spice\n.include two.spice\n*@end dut" "*@begin duts\n*@end duts" "line 6: unknown marked place 'duts'"
    marks_unclosed     "*@end names\n" ""                "place names has no '*@end names'"
    marks_end_only     "*@begin names\n" ""              "end of place names without its begin"
    marks_twice        "*@end names\n" "*@end names\n*@begin names\n*@end names\n" "place names marked twice"
    marks_nested       "*@end corner\n" ""               "line 5: place dut begins inside place corner"
    marks_end_other    "*@end corner" "*@end dut"        "line 4: end of place dut without its begin"
} {
    check $name [list apply {{from to pattern} {
        set text [swap_line $::small [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]]
        expect_error [list nq::deck_marks $text] $pattern
    }} $from $to $pattern]
}

# ---- log_by_setting, deck_param, bench_runs -----------------------------------------------------------
check log_by_setting {
    set why {}
    set d [nq::log_by_setting "Circuit: x\nSETTING a_hi vctl 1.4\nline 1\nline 2\nSETTING b_lo vctl 2.05\nline 3\n"]
    if {[dict keys $d] ne {a_hi b_lo}} { lappend why "settings [dict keys $d]" }
    if {[dict get $d a_hi] ne "line 1\nline 2\n"} { lappend why "a_hi holds '[dict get $d a_hi]'" }
    if {[dict get $d b_lo] ne "line 3\n\n"} { lappend why "b_lo holds '[dict get $d b_lo]'" }
    if {[nq::log_by_setting "no setting here\n"] ne {}} { lappend why "a log without SETTING gives settings" }
    lappend why {*}[expect_error { nq::log_by_setting "SETTING a\nx\nSETTING a\n" } "the log shows setting a twice"]
    set why
}
check deck_param {
    set why {}
    if {[nq::deck_param ".param a=1 b = 2.5\nR1 x 0 {b}\n" b] != 2.5} { lappend why "b not 2.5" }
    if {[nq::deck_param ".PARAM Vctl_v=1.4\n" vctl_v] != 1.4} { lappend why "case of .PARAM or name not folded" }
    lappend why {*}[expect_error { nq::deck_param ".param a=1\n" b } "defines .param b 0 times, expected once"]
    lappend why {*}[expect_error { nq::deck_param ".param b=1\n.param b=2\n" b } "defines .param b 2 times, expected once"]
    set why
}
check bench_runs_mc {
    set why {}
    set mc [dict create bench mc corners typ mc_runs 3 seed 1234]
    set runs [nq::bench_runs $mc {}]
    set want {{name mc01 corner typ seed 1234} {name mc02 corner typ seed 1235} {name mc03 corner typ seed 1236}}
    if {$runs ne $want} { lappend why "runs $runs" }
    if {[nq::bench_runs $mc {slow}] ne {}} { lappend why "runs at a corner the bench lacks" }
    set c [dict create bench sp corners typ,slow,fast mc_runs 0 seed -]
    if {[lmap r [nq::bench_runs $c {}] {dict get $r name}] ne {typ slow fast}} { lappend why "corner runs [nq::bench_runs $c {}]" }
    if {[lmap r [nq::bench_runs $c {fast}] {dict get $r name}] ne {fast}} { lappend why "--corners fast: [nq::bench_runs $c {fast}]" }
    set why
}

check bench_table_split {
    set why {}
    set made {}
    foreach b [nq::bench_table dac_arrays] {
        foreach n [split [dict get $b netlists] ,] {
            foreach r [nq::bench_runs $b {}] { lappend made "[dict get $b bench] $n [dict get $r name]" }
        }
    }
    if {$made ne {{dc extracted typ} {dc extracted slow} {dc extracted fast} {dc_schematic schematic typ}}} { lappend why "runs $made" }
    set why
}

# ---- emitter_guess_exprs --------------------------------------------------------------------------
# the numeric value of an output of emitter_guess_exprs at the given parameter values
proc value_of {v params} {
    set v [string trim $v "{}"]
    # longest names first, so that no name is replaced inside another
    set map {}
    foreach k [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $params]] {
        lappend map $k [dict get $params $k]
    }
    return [expr [string map $map $v]]
}
# compare the expressions at params with emitter_guesses on forced values made numeric
proc compare_guesses {forced guess hbts vbe params} {
    set why {}
    set exprs [nq::emitter_guess_exprs $forced $guess $hbts $vbe]
    set numf {}
    dict for {n v} $forced { dict set numf $n [expr {[dict exists $params $v] ? [dict get $params $v] : $v}] }
    set nums [nq::emitter_guesses $numf $guess $hbts $vbe]
    if {[lsort [dict keys $exprs]] ne [lsort [dict keys $nums]]} {
        lappend why "nodes differ: [lsort [dict keys $exprs]] against [lsort [dict keys $nums]]"
    }
    dict for {n v} $exprs {
        if {![dict exists $nums $n]} continue
        set x [value_of $v $params]
        if {abs($x - [dict get $nums $n]) > 1e-6} { lappend why "$n: '$v' = $x, emitter_guesses [dict get $nums $n]" }
    }
    return $why
}

check guess_numbers {
    set why {}
    # every base a number: numbers out, as nq::fmt writes them, equal to emitter_guesses
    set hbts {{q1 vcc b1 e1} {q2 vcc e1 e2} {q3 vcc b3 e2}}
    set forced {vcc 2.5 b1 2.0 b3 1.0}
    set out [nq::emitter_guess_exprs $forced {} $hbts 0.88]
    foreach {n want} {e1 1.12 e2 0.24} {
        if {![dict exists $out $n] || [dict get $out $n] ne $want} { lappend why "$n: '[expr {[dict exists $out $n] ? [dict get $out $n] : {none}}]', expected $want" }
    }
    dict for {n v} $out { if {![string is double -strict $v]} { lappend why "$n is not a number: $v" } }
    lappend why {*}[compare_guesses $forced {} $hbts 0.88 {}]
    lappend why {*}[compare_guesses $forced {} [lreverse $hbts] 0.88 {}]
    # a guess above every candidate stays, one below is raised
    set out [nq::emitter_guess_exprs $forced {e1 1.5 out 2.1} $hbts 0.88]
    if {[dict get $out e1] ne "1.5" || [dict get $out out] ne "2.1"} { lappend why "guesses not kept: $out" }
    set out [nq::emitter_guess_exprs $forced {e1 0.5} $hbts 0.88]
    if {[dict get $out e1] ne "1.12"} { lappend why "a low guess not raised: $out" }
    set why
}
check guess_expr {
    set why {}
    # c1 is the emitter of an HBT on a fixed base (1.75) and of one on the control parameter
    foreach hbts [list {{qcas xp vb2 c1} {qdump d vctl c1}} {{qdump d vctl c1} {qcas xp vb2 c1}}] {
        set out [nq::emitter_guess_exprs {vb2 1.75 vctl vctl_v} {} $hbts 0.88]
        if {[dict get $out c1] ne "{max(0.87,vctl_v-0.88)}"} { lappend why "c1 is '[dict get $out c1]' (order [lmap h $hbts {lindex $h 0}])" }
    }
    # only parameters: no number in the max()
    set out [nq::emitter_guess_exprs {sel_p sel_p_v sel_n sel_n_v} {} {{qa o1 sel_p xp} {qb o2 sel_n xp}} 0.88]
    if {[dict get $out xp] ne "{max(sel_p_v-0.88,sel_n_v-0.88)}"} { lappend why "xp is '[dict get $out xp]'" }
    # a chain: the emitter of a parameter-based HBT is the base of the next
    set hbts {{q1 vcc p e1} {q2 vcc e1 e2} {q3 vcc b3 e2}}
    foreach order [list $hbts [lreverse $hbts]] {
        foreach p {1.8 2.6} {
            lappend why {*}[compare_guesses {vcc 2.5 p par_v b3 1.2} {} $order 0.88 [dict create par_v $p]]
        }
    }
    set out [nq::emitter_guess_exprs {vcc 2.5 p par_v b3 1.2} {} $hbts 0.88]
    if {[string is double -strict [dict get $out e2]] || [string first par_v [dict get $out e2]] < 0} { lappend why "e2 is '[dict get $out e2]', not an expression of par_v" }
    set why
}

# the vga_slice schematic flattened as flow/sim.tcl does (ports on bench nodes, vee on 0)
set text ""
foreach f [nq::design_netlists vga_slice] { append text [nq::slurp $f] "\n" }
set subs [nq::subckts [nq::spice_lines $text]]
set portmap {}
foreach p [nq::words [nq::slurp [file join [nq::celldir vga_slice] ports.txt]]] { dict set portmap $p [expr {$p eq "vee" ? 0 : $p}] }
set flat {hbt {} mos {}}
nq::flatten $subs vga_slice $portmap xdut. "" flat
set vga_hbts [dict get $flat hbt]
# forced and guessed nodes as cell::hints writes them (cells/vga_slice/bench.tcl, bench.tsv)
set vga_forced {vcc 2.5 0 0 in_p 1.25 in_n 1.25 sel_p sel_p_v sel_n sel_n_v vctl vctl_v vb2 1.75}
set vga_guess {out_p 2.1 out_n 2.1 ibias 0.65}
check guess_vga_has_exprs {
    set why {}
    if {[llength $::vga_hbts] != 12} { lappend why "[llength $::vga_hbts] HBTs in the flattened slice, expected 12" }
    set out [nq::emitter_guess_exprs $::vga_forced $::vga_guess $::vga_hbts 0.88]
    set nexpr 0
    dict for {n v} $out { if {![string is double -strict $v]} { incr nexpr } }
    # c1 of both cascode units (vctl) and both switch emitters (selects)
    if {$nexpr != 4} { lappend why "$nexpr expressions, expected 4: $out" }
    if {[dict get $out xdut.tail] ne "0.37"} { lappend why "tail guess '[dict get $out xdut.tail]', expected 0.37" }
    set why
}
foreach order {forward reversed} {
    foreach {setting sp sn vc} {straight_hi 2.3 1.7 1.4 straight_lo 2.3 1.7 2.05 crossed_hi 1.7 2.3 1.4 crossed_lo 1.7 2.3 2.05} {
        check guess_equal_${order}_$setting [list apply {{order sp sn vc} {
            set hbts [expr {$order eq "forward" ? $::vga_hbts : [lreverse $::vga_hbts]}]
            compare_guesses $::vga_forced $::vga_guess $hbts 0.88 [dict create sel_p_v $sp sel_n_v $sn vctl_v $vc]
        }} $order $sp $sn $vc]
    }
}

# ---- ngspice output readers -------------------------------------------------------------------------
proc nq::die {msg} { error "DIE: $msg" }
set rdir [file join $root build tests bench_lib]
file delete -force $rdir
file mkdir $rdir
proc planted {name text} {
    set p [file join $::rdir $name]
    nq::spit $p $text
    return $p
}
set ac_text " frequency       s21ac           s21ac           s_2_2           s_2_2          \n 1.78000000e+10  1.41063068e+00 -5.74792074e-01  7.0e-01 -5.0e-02 \n 1.90000000e+10  1.39253843e+00 -6.09868554e-01  7.1e-01 -5.1e-02 \n 2.02000000e+10  1.37344682e+00 -6.44276770e-01  7.2e-01 -5.2e-02 \n"
check wrdata_complex {
    set why {}
    set d [nq::read_wrdata [planted ac.dat $::ac_text] 1]
    if {[dict get $d scale] ne {17800000000.0 19000000000.0 20200000000.0}} { lappend why "scale [dict get $d scale]" }
    if {[dict get $d s21ac] ne {{1.41063068 -0.574792074} {1.39253843 -0.609868554} {1.37344682 -0.64427677}}} { lappend why "s21ac [dict get $d s21ac]" }
    if {[dict get $d s_2_2] ne {{0.7 -0.05} {0.71 -0.051} {0.72 -0.052}}} { lappend why "s_2_2 [dict get $d s_2_2]" }
    set why
}
check wrdata_real {
    set why {}
    set d [nq::read_wrdata [planted op.dat " xdut.c1  vcc  vcc#branch  @n.xdut.xm1.nsg13_lv_nmos\[ids\] \n 8.7e-01 2.5 -3.1e-03 2.6e-03 \n"] 0]
    foreach {k v} {scale 0.87 vcc 2.5 vcc#branch -0.0031 @n.xdut.xm1.nsg13_lv_nmos\[ids\] 0.0026} {
        if {![dict exists $d $k] || [dict get $d $k] != $v} { lappend why "$k: [expr {[dict exists $d $k] ? [dict get $d $k] : {none}}], expected $v" }
    }
    lappend why {*}[expect_error { nq::read_wrdata [planted twice.dat " a b c b \n 1 2 3 4 \n"] 0 } "vector b appears twice"]
    set why
}
foreach {name text complex pattern} [list \
    wrdata_field_missing " frequency s21ac s21ac \n 1.78e10 1.0 -0.5 \n 1.9e10 1.0 \n 2.02e10 1.0 -0.5 \n" 1 "row has 2 fields, header 3: " \
    wrdata_not_pairs     " frequency s21ac s_2_2 \n 1.78e10 1.0 -0.5 \n" 1 "header 's21ac s_2_2' is not one complex vector" \
    wrdata_nan           " frequency s21ac s21ac \n 1.78e10 nan -0.5 \n" 1 "not a finite number for " \
    wrdata_header_only   " frequency s21ac s21ac \n" 1 ": no data rows" \
] {
    check $name [list apply {{name text complex pattern} {
        expect_error [list nq::read_wrdata [planted $name.dat $text] $complex] $pattern
    }} $name $text $complex $pattern]
}
check freqs_tolerance {
    set why {}
    set f {17.8 19.0 20.2}
    if {[catch {nq::check_freqs [list 17.8e9 [expr {19.0e9 * (1 + 0.9e-6)}] [expr {20.2e9 * (1 - 0.9e-6)}]] $f x.dat} e]} { lappend why "0.9e-6 off: $e" }
    lappend why {*}[expect_error { nq::check_freqs [list 17.8e9 [expr {19.0e9 * (1 + 1.1e-6)}] 20.2e9] {17.8 19.0 20.2} x.dat } "x.dat: frequency 19000020900"]
    lappend why {*}[expect_error { nq::check_freqs [list [expr {17.8e9 * (1 - 1.1e-6)}] 19.0e9 20.2e9] {17.8 19.0 20.2} x.dat } "x.dat: frequency 17799980420"]
    lappend why {*}[expect_error { nq::check_freqs {17.8e9 19.0e9} {17.8 19.0 20.2} x.dat } "x.dat: 2 frequencies, conditions give 3"]
    set why
}
set clean "Circuit: * bench\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 3\nBENCH_DONE\n"
check run_log_clean { expr {[catch {nq::check_run_log /r $::clean BENCH_DONE} e] ? [list $e] : {}} }
check run_log_no_marker { expect_error { nq::check_run_log /r "Circuit: * bench\nNo. of Data Rows : 3\n" BENCH_DONE } "/r: the deck did not reach its end" }
foreach {kind line} {
    error       "Error: unknown subckt: xbad vcc 0 nokit_subckt"
    aborted     "run simulation(s) aborted"
    singular    "Warning: singular matrix:  check node xdut.tail"
    timestep    "tran: timestep too small"
    ignored     "Warning: parameter nokit ignored"
    no_such     "print: no such vector nokit_vec"
} {
    check run_log_$kind [list apply {{line} {
        expect_error [list nq::check_run_log /r "Circuit: x\n$line\n$::clean" BENCH_DONE] "/r: ngspice reported: $line"
    }} $line]
}
# a singular matrix inside a dynamic gmin stepping that completes is one of its steps (as the kit's
# HBTs made it in a dac_arrays op, CI on 2026-12-17); everywhere else it fails the run
set gmin_start "Note: Starting dynamic gmin stepping"
set gmin_done "Note: Dynamic gmin stepping completed"
set sing "Warning: singular matrix:  check node q.xdut.xaqn.x\$989.qnpn13g2#collCI"
check run_log_singular_in_completed_gmin {
    expr {[catch {nq::check_run_log /r "$::clean$::gmin_start\n$::sing\n\n$::gmin_done\n" BENCH_DONE} e] ? [list $e] : {}}
}
check run_log_singular_gmin_never_completed {
    expect_error [list nq::check_run_log /r "$::clean$::gmin_start\n$::sing\n" BENCH_DONE] "/r: ngspice reported: $::sing (in a gmin stepping that did not complete)"
}
check run_log_singular_gmin_failed {
    expect_error [list nq::check_run_log /r "$::clean$::gmin_start\n$::sing\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n" BENCH_DONE] "/r: ngspice reported: $::sing (in a gmin stepping that did not complete)"
}
check run_log_singular_before_gmin {
    # a plain Newton start's singular matrix, then a completed stepping: the first still fails
    expect_error [list nq::check_run_log /r "$::clean$::sing\n$::gmin_start\n$::gmin_done\n" BENCH_DONE] "/r: ngspice reported: [string trim $::sing]"
}
check run_log_singular_after_gmin {
    expect_error [list nq::check_run_log /r "$::clean$::gmin_start\n$::gmin_done\n$::sing\n" BENCH_DONE] "/r: ngspice reported: [string trim $::sing]"
}
check run_log_singular_next_stepping_starts {
    # a stepping that never says completed, then another one that does: the first one's warning stays
    expect_error [list nq::check_run_log /r "$::clean$::gmin_start\n$::sing\n$::gmin_start\n$::gmin_done\n" BENCH_DONE] "/r: ngspice reported: $::sing (in a gmin stepping that did not complete)"
}
check db_deg {
    set why {}
    foreach {c db deg} {{3 4} 13.979400087 53.130102354 {-1 0} 0 180 {-1 -0.0} 0 180 {0 -2} 6.020599913 -90 {-1 -1e-9} 0 -179.99999994} {
        if {abs([nq::db $c] - $db) > 1e-6} { lappend why "db of $c: [nq::db $c], expected $db" }
        if {abs([nq::deg $c] - $deg) > 1e-6} { lappend why "deg of $c: [nq::deg $c], expected $deg" }
    }
    set why
}
case::finish
