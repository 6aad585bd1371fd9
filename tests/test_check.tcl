# The specification check (flow/check.tcl) on planted results: for every row a
# case just past its limit on each side and for each term, one just inside; a
# single failing item among passing ones, at each corner and each frequency (the
# row's other items all pass, and every row's items cover every corner, frequency
# and term); gating on the extracted netlist only; missing and garbled inputs; the
# ledger; worst values on unequal inputs in both orders. And the arithmetic of
# flow/lib/judge.tcl. Every failing case names the check's own message (REQUIRED
# ROW MISSED: ..., ERROR: measurement missing: ..., LEDGER ROW ...), so that a crash
# is never counted as a catch.
source [file join $t::root flow lib judge.tcl]
source [file join $t::root tests cases check results.tcl]

set check [file join $t::root flow check.tcl]
set casedir [file join [nq::build tests] check]
set empty_ledger [file join $casedir empty_ledger.tsv]
nq::spit $empty_ledger "block\tid\trelation\tlimit\tmet_in\n"

# run the check on a planted result set; returns {exit rows-dict out}
proc run_check {name overrides {drop {}} {extra {}}} {
    set d [file join $::casedir $name]
    nq::case_results $d $overrides $drop
    lassign [t::run tclsh $::check vga_slice --results $d --ledger $::empty_ledger {*}$extra] code out
    set rows {}
    if {[file exists $d/rows.tsv]} {
        foreach r [nq::read_tsv $d/rows.tsv] { dict set rows [dict get $r id] [list [dict get $r verdict] [dict get $r worst]] }
    }
    return [list $code $rows $out]
}
# one case: the row's verdict on the gating netlist must be $want; with
# --require the exit code must follow the verdict too, and a FAIL prints the
# check's own verdict line
proc case {name row want overrides} {
    t::test check/$name [list apply {{name row want overrides} {
        lassign [run_check $name $overrides {} [list --require $row]] code rows out
        if {![dict exists $rows $row]} { error "row $row not judged (exit $code): [string range $out end-300 end]" }
        set v [lindex [dict get $rows $row] 0]
        if {$v ne $want} { error "verdict $v, wanted $want: [dict get $rows $row]" }
        if {($want eq "pass") != ($code == 0)} { error "exit $code with verdict $v" }
        if {$want eq "FAIL" && ![regexp -line "^REQUIRED ROW MISSED: vga_slice\\.$row: " $out]} { error "no 'REQUIRED ROW MISSED: vga_slice.$row' line" }
        if {$want eq "pass" && [string match "*ROW MISSED: vga_slice.$row:*" $out]} { error "a ROW MISSED line for a passing row" }
        return 1
    }} $name $row $want $overrides]
}
set X extracted

# The items each row has on each netlist: one per corner run x frequency x term ('-' where the
# row has none). A row whose items miss a corner, a frequency or a term is never judged whole.
set grid_corners {typ slow fast}
set grid {
    slice_sense          {{straight crossed} {17.8 19.0 20.2}}
    slice_polarity_phase {- {17.8 19.0 20.2}}
    slice_polarity_gain  {- {17.8 19.0 20.2}}
    slice_weight_range   {- {17.8 19.0 20.2}}
    slice_tail_constancy {- -}
    hbt_vce              {- -}
    hbt_vbe              {- -}
    hbt_vbc              {- -}
    hbt_vbc_forward      {- -}
    hbt_soa_warnings     {- -}
    supply_current       {- -}
}
# a case's check.tsv items of one row: list of {netlist term corner freq verdict figure}
proc row_items {name row} {
    set out {}
    foreach r [nq::read_tsv [file join $::casedir $name check.tsv]] {
        if {[dict get $r id] ne $row} continue
        lappend out [list [dict get $r netlist] [dict get $r term] [dict get $r corner] [dict get $r freq_GHz] [dict get $r verdict] [dict get $r figure]]
    }
    return $out
}
# problems with a row's items: not exactly the grid on both netlists, or a verdict other than
# FAIL for the one item {netlist term corner freq} named and pass (info for an info row) for
# every other
proc grid_problems {name row {failing {}}} {
    set want {}
    lassign [dict get $::grid $row] terms freqs
    foreach n {schematic extracted} { foreach c $::grid_corners { foreach f $freqs { foreach t $terms { lappend want [list $n $t $c $f] } } } }
    set have {}
    set why {}
    foreach it [row_items $name $row] {
        set k [lrange $it 0 3]
        if {$k in $have} { lappend why "item $k twice" }
        lappend have $k
        set ok [expr {$row eq "supply_current" ? "info" : "pass"}]
        set v [expr {$k eq $failing ? "FAIL" : $ok}]
        if {[lindex $it 4] ne $v} { lappend why "item $k: [lindex $it 4] ([lindex $it 5]), expected $v" }
    }
    if {[lsort $have] ne [lsort $want]} { lappend why "items [llength $have], expected the [llength $want] of every netlist, corner, frequency and term; missing: [lmap k $want {expr {$k in $have ? [continue] : $k}}]" }
    return $why
}
# one item past the limit alone: the row FAIL with the check's verdict line, that item FAIL,
# every other item of the row pass, on both netlists, and the row's items complete
proc alone {name row item overrides} {
    t::test check/$name [list apply {{name row item overrides} {
        lassign [run_check $name $overrides {} [list --require $row]] code rows out
        if {$code != 1} { error "exit $code, expected 1: [string range $out end-300 end]" }
        if {![dict exists $rows $row] || [lindex [dict get $rows $row] 0] ne "FAIL"} { error "row verdict '[expr {[dict exists $rows $row] ? [dict get $rows $row] : {none}}]', expected FAIL" }
        if {![regexp -line "^REQUIRED ROW MISSED: vga_slice\\.$row: " $out]} { error "no 'REQUIRED ROW MISSED: vga_slice.$row' line" }
        set why [grid_problems $name $row $item]
        if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
        return 1
    }} $name $row $item $overrides]
}

t::test check/nominal_all_pass {
    lassign [run_check nominal {}] code rows out
    if {$code != 0} { error "exit $code: $out" }
    dict for {id r} $rows { if {[lindex $r 0] ne "pass"} { error "$id: $r" } }
    if {[dict size $rows] != 15} { error "[dict size $rows] binding rows judged, expected 15: [dict keys $rows]" }
    if {![dict exists $rows hbt_vbc_forward]} { error "hbt_vbc_forward not judged" }
    return 1
}
# every row's items on the nominal set: the whole grid of netlists, corners, frequencies and terms
t::test check/items_complete {
    lassign [run_check items_complete {}] code rows out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    set why {}
    foreach row [dict keys $::grid] { lappend why {*}[lmap w [grid_problems items_complete $row] {string cat "$row: " $w}] }
    if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
    return 1
}

# slice_sense: each term, each side, one item (extracted, slow, 20.2 GHz)
case sense_straight_hi_edge_fails    slice_sense FAIL [list [list $X slow straight hi 20.2 s21_deg 90.0]]
case sense_straight_hi_inside        slice_sense pass [list [list $X slow straight hi 20.2 s21_deg 89.99]]
case sense_straight_lo_edge_fails    slice_sense FAIL [list [list $X slow straight hi 20.2 s21_deg -90.0]]
case sense_straight_lo_inside        slice_sense pass [list [list $X slow straight hi 20.2 s21_deg -89.99]]
case sense_crossed_lo_edge_fails     slice_sense FAIL [list [list $X fast crossed hi 17.8 s21_deg 90.0]]
case sense_crossed_lo_inside         slice_sense pass [list [list $X fast crossed hi 17.8 s21_deg 90.01]]
case sense_crossed_hi_edge_fails     slice_sense FAIL [list [list $X fast crossed hi 17.8 s21_deg -90.0]]
case sense_crossed_hi_inside         slice_sense pass [list [list $X fast crossed hi 17.8 s21_deg -90.01]]
case sense_crossed_wrapped_inside    slice_sense pass [list [list $X fast crossed hi 17.8 s21_deg 180.0]]
case sense_straight_is_crossed_fails slice_sense FAIL [list [list $X typ straight hi 19.0 s21_deg 180.0]]

# polarity phase: abs(crossed - straight - 180) <= 2, both signs
case pol_phase_plus_fails   slice_polarity_phase FAIL [list [list $X typ crossed hi 19.0 s21_deg -147.99]]
case pol_phase_minus_fails  slice_polarity_phase FAIL [list [list $X typ crossed hi 19.0 s21_deg -152.01]]
case pol_phase_plus_inside  slice_polarity_phase pass [list [list $X typ crossed hi 19.0 s21_deg -148.01]]
case pol_phase_minus_inside slice_polarity_phase pass [list [list $X typ crossed hi 19.0 s21_deg -151.99]]
case pol_phase_at_limit     slice_polarity_phase pass [list [list $X typ crossed hi 19.0 s21_deg -148.0]]
case pol_phase_across_wrap  slice_polarity_phase pass [list [list $X slow straight hi 19.0 s21_deg -179.0] [list $X slow crossed hi 19.0 s21_deg 0.5]]

# polarity gain: abs(gc - gs) <= 0.2, both signs
case pol_gain_plus_fails    slice_polarity_gain FAIL [list [list $X fast crossed hi 20.2 s21_db 5.2001]]
case pol_gain_minus_fails   slice_polarity_gain FAIL [list [list $X fast straight hi 20.2 s21_db 5.2001]]
case pol_gain_inside        slice_polarity_gain pass [list [list $X fast crossed hi 20.2 s21_db 4.8001]]

# weight range >= 30 on the worse select; either select alone
case range_straight_short   slice_weight_range FAIL [list [list $X slow straight lo 17.8 s21_db -24.9999]]
case range_crossed_short    slice_weight_range FAIL [list [list $X slow crossed lo 17.8 s21_db -24.9999]]
case range_at_limit         slice_weight_range pass [list [list $X slow crossed lo 17.8 s21_db -25.0]]
case range_hi_low           slice_weight_range FAIL [list [list $X slow straight hi 17.8 s21_db -5.0001] [list $X slow crossed hi 17.8 s21_db -5.0001]]

# tail constancy: (max - min) / min <= 1 %, one setting high or one low
case tail_one_high_fails    slice_tail_constancy FAIL [list [list $X typ crossed m1 - tail_a 2.62601e-3]]
case tail_one_high_inside   slice_tail_constancy pass [list [list $X typ crossed m1 - tail_a 2.62599e-3]]
case tail_one_low_fails     slice_tail_constancy FAIL [list [list $X fast straight lo - tail_a 2.574e-3]]
case tail_one_low_inside    slice_tail_constancy pass [list [list $X fast straight lo - tail_a 2.575e-3]]

# SOA: one device, one setting, either sign
foreach {q row lim} {vce hbt_vce 1.6 vbe hbt_vbe 1.6 vbc hbt_vbc 5.1} {
    case ${q}_past_fails      $row FAIL [list [list $X slow crossed lo - $q:xswn.xqb [expr {$lim + 0.0001}]]]
    case ${q}_negative_fails  $row FAIL [list [list $X slow crossed lo - $q:xcup.xqin [expr {-$lim - 0.0001}]]]
    case ${q}_at_limit        $row pass [list [list $X slow crossed lo - $q:xswn.xqb $lim]]
}

# ---- one item past its limit alone, at each corner and each frequency, each side and term ------
# (corner, frequency) pairs: over the three cases of one side, every corner and every frequency
# once; the pairing turns with the side, so that no corner keeps one frequency
proc diag {k} {
    set out {}
    foreach c {typ slow fast} i {0 1 2} { lappend out $c [lindex {17.8 19.0 20.2} [expr {($i + $k) % 3}]] }
    return $out
}
# slice_sense: straight in (-90,90) and crossed in (90,270), both ends of both terms
set k 0
foreach {term side v} {straight hi 90.0 straight lo -90.0 crossed lo 90.0 crossed hi -90.0} {
    foreach {c f} [diag $k] {
        alone sense_${term}_${side}_${c}_$f slice_sense [list $X $term $c $f] [list [list $X $c $term hi $f s21_deg $v]]
    }
    incr k
}
# slice_polarity_phase: crossed - straight - 180 past +2 (crossed moved) and past -2 (straight moved)
set k 0
foreach {side sel v} {plus crossed -147.99 minus straight 32.01} {
    foreach {c f} [diag $k] {
        alone pol_phase_${side}_${c}_$f slice_polarity_phase [list $X - $c $f] [list [list $X $c $sel hi $f s21_deg $v]]
    }
    incr k
}
# slice_polarity_gain: gain(crossed) - gain(straight) past +0.2 and past -0.2
set k 0
foreach {side sel} {plus crossed minus straight} {
    foreach {c f} [diag $k] {
        alone pol_gain_${side}_${c}_$f slice_polarity_gain [list $X - $c $f] [list [list $X $c $sel hi $f s21_db 5.2001]]
    }
    incr k
}
# slice_weight_range: either select's range short of 30 dB, by its lo end raised or its hi end lowered
set k 0
foreach {sel end v} {straight lo -24.9999 crossed lo -24.9999 straight hi -5.0001 crossed hi -5.0001} {
    foreach {c f} [diag $k] {
        alone range_${sel}_${end}_${c}_$f slice_weight_range [list $X - $c $f] [list [list $X $c $sel $end $f s21_db $v]]
    }
    incr k
}
# slice_tail_constancy: one setting's tail high, or one low, at each corner
foreach {c sel w} {typ straight m2 slow crossed hi fast straight lo} {
    alone tail_high_$c slice_tail_constancy [list $X - $c -] [list [list $X $c $sel $w - tail_a 2.62601e-3]]
    alone tail_low_$c  slice_tail_constancy [list $X - $c -] [list [list $X $c $sel $w - tail_a 2.574e-3]]
}
# the HBT rows: one device in one setting past the limit, either sign, at each corner
foreach {q row lim} {vce hbt_vce 1.6 vbe hbt_vbe 1.6 vbc hbt_vbc 5.1} {
    foreach {c sel w d} {typ straight hi xcup.xqin slow crossed m4 xswn.xqb fast straight lo xcun.xqdump} {
        alone ${q}_pos_$c $row [list $X - $c -] [list [list $X $c $sel $w - $q:$d [expr {$lim + 0.0001}]]]
        alone ${q}_neg_$c $row [list $X - $c -] [list [list $X $c $sel $w - $q:$d [expr {-$lim - 0.0001}]]]
    }
}
# the model's SOA warnings: one in one setting, at each corner
foreach {c sel w} {typ crossed hi slow straight m5 fast crossed lo} {
    alone soa_one_$c hbt_soa_warnings [list $X - $c -] [list [list $X $c $sel $w - soa_warnings 1]]
}
# just inside, the sides the cases above do not have
case pol_gain_minus_inside slice_polarity_gain pass [list [list $X slow straight hi 19.0 s21_db 5.1999]]
case range_hi_inside       slice_weight_range  pass [list [list $X typ crossed hi 20.2 s21_db -4.9999]]
case soa_zero_inside       hbt_soa_warnings    pass [list [list $X fast crossed m1 - soa_warnings 0]]

# sign-off results
case drc_one_error      signoff_drc FAIL {{- - - - - =drc.tsv:drc_errors 1}}
case lvs_no_match       signoff_lvs FAIL {{- - - - - =lvs.tsv:lvs_match 0}}
case guard_ring_missing guard_ring  FAIL {{- - - - - =guardring.tsv:mos_groups_unringed 1}}
case pex_no_caps        signoff_pex FAIL {{- - - - - =pex.tsv:pex_cap_count 0}}
case pex_one_cap        signoff_pex pass {{- - - - - =pex.tsv:pex_cap_count 1}}
case crosscheck_one_off crosscheck  FAIL {{- - - - - =crosscheck.tsv:disagreements 1}}

# gating: a miss on the schematic netlist only is printed, does not gate
case schematic_miss_not_gating slice_sense pass [list [list schematic slow straight hi 19.0 s21_deg 120.0]]
t::test check/schematic_gate_option {
    lassign [run_check gate_schematic [list [list schematic slow straight hi 19.0 s21_deg 120.0]] {} {--gate schematic --require slice_sense}] code rows out
    expr {$code == 1 && [lindex [dict get $rows slice_sense] 0] eq "FAIL" && [regexp -line {^REQUIRED ROW MISSED: vga_slice\.slice_sense: 120 \(slow 19\.0 GHz schematic straight\)} $out]}
}

# worst values: the reported worst must be the extreme, whichever order the
# items come in (device names sort differently from values)
proc worst_of {name row overrides} {
    lassign [run_check $name $overrides] code rows out
    return [lindex [dict get $rows $row] 1]
}
t::test check/worst_vce_first_device {
    string match "1.5*xcup.xqin*" [worst_of w1 hbt_vce [list [list $X typ straight hi - vce:xcup.xqin 1.5] [list $X typ straight hi - vce:xswp.xqa 1.3]]]
}
t::test check/worst_vce_last_device {
    string match "1.5*xswp.xqa*" [worst_of w2 hbt_vce [list [list $X typ straight hi - vce:xcup.xqin 1.3] [list $X typ straight hi - vce:xswp.xqa 1.5]]]
}
t::test check/worst_range_straight {
    string match "33 (fast 19.0 GHz extracted) worse select straight" [worst_of w3 slice_weight_range [list [list $X fast straight lo 19.0 s21_db -28.0] [list $X fast crossed lo 19.0 s21_db -32.0]]]
}
t::test check/worst_range_crossed {
    string match "33 (fast 19.0 GHz extracted) worse select crossed" [worst_of w4 slice_weight_range [list [list $X fast straight lo 19.0 s21_db -32.0] [list $X fast crossed lo 19.0 s21_db -28.0]]]
}
# the largest magnitude whichever sign and order: a negative -1.5 against a positive 1.3
t::test check/worst_vce_negative_first {
    string match "1.5 (slow - GHz extracted) crossed/m2/vce:xcup.xqin" [worst_of w5 hbt_vce [list [list $X slow crossed m2 - vce:xcup.xqin -1.5] [list $X slow crossed m2 - vce:xswp.xqa 1.3]]]
}
t::test check/worst_vce_negative_last {
    string match "1.5 (slow - GHz extracted) crossed/m2/vce:xswp.xqa" [worst_of w6 hbt_vce [list [list $X slow crossed m2 - vce:xcup.xqin 1.3] [list $X slow crossed m2 - vce:xswp.xqa -1.5]]]
}
# the same over settings of one run: the first setting and the last
t::test check/worst_vbe_first_setting {
    string match "1.1 (fast - GHz extracted) crossed/hi/vbe:xcun.xqin" [worst_of w7 hbt_vbe [list [list $X fast crossed hi - vbe:xcun.xqin 1.1] [list $X fast straight lo - vbe:xcun.xqin 1.0]]]
}
t::test check/worst_vbe_last_setting {
    string match "1.1 (fast - GHz extracted) straight/lo/vbe:xcun.xqin" [worst_of w8 hbt_vbe [list [list $X fast crossed hi - vbe:xcun.xqin 1.0] [list $X fast straight lo - vbe:xcun.xqin -1.1]]]
}
# the worst frequency of a run, both orders
t::test check/worst_pol_phase_last_freq {
    string match "1.8 (typ 20.2 GHz extracted)" [worst_of w9 slice_polarity_phase [list [list $X typ crossed hi 17.8 s21_deg -148.5] [list $X typ crossed hi 20.2 s21_deg -151.8]]]
}
t::test check/worst_pol_phase_first_freq {
    string match "1.8 (typ 17.8 GHz extracted)" [worst_of w10 slice_polarity_phase [list [list $X typ crossed hi 17.8 s21_deg -148.2] [list $X typ crossed hi 20.2 s21_deg -151.5]]]
}
# the tail's spread: its largest and least over the settings, either first
t::test check/worst_tail_spread_high_first {
    string match "0.8 (slow - GHz extracted) 14 settings" [worst_of w11 slice_tail_constancy [list [list $X slow straight hi - tail_a 2.6208e-3] [list $X slow crossed lo - tail_a 2.6e-3]]]
}
t::test check/worst_tail_spread_low_last {
    string match "0.8 (slow - GHz extracted) 14 settings" [worst_of w12 slice_tail_constancy [list [list $X slow straight hi - tail_a 2.6208e-3] [list $X slow crossed lo - tail_a 2.6e-3] [list $X slow straight m1 - tail_a 2.6104e-3]]]
}
# the SOA warnings of a run are the sum over its settings, whichever setting holds more
proc soa_figure {name overrides} {
    lassign [run_check $name $overrides] code rows out
    foreach r [nq::read_tsv [file join $::casedir $name check.tsv]] {
        if {[dict get $r id] eq "hbt_soa_warnings" && [dict get $r netlist] eq "extracted" && [dict get $r corner] eq "slow"} { return [dict get $r figure] }
    }
    error "no hbt_soa_warnings item of extracted slow (exit $code)"
}
t::test check/soa_total_small_first { t::near [soa_figure st1 [list [list $X slow straight hi - soa_warnings 1] [list $X slow crossed lo - soa_warnings 2]]] 3 }
t::test check/soa_total_large_first { t::near [soa_figure st2 [list [list $X slow straight hi - soa_warnings 2] [list $X slow crossed lo - soa_warnings 1]]] 3 }

# missing or garbled inputs: never a pass. The check stops with exit 1 and its own 'ERROR: '
# line holding the pattern (a Tcl crash, 'while executing', is never a catch)
proc expect_stop {out code pattern} {
    if {$code != 1} { error "exit $code (expected 1): [string range $out end-300 end]" }
    if {[string first "while executing" $out] >= 0} { error "a Tcl crash: [string range $out end-300 end]" }
    foreach l [split $out \n] {
        if {[string match "ERROR: *" $l] && [string first $pattern $l] >= 0} { return 1 }
    }
    error "no 'ERROR: ...$pattern...' line: [string range $out end-300 end]"
}
proc must_break {name overrides drop pattern} {
    t::test check/$name [list apply {{name overrides drop pattern} {
        lassign [run_check $name $overrides $drop] code rows out
        if {[file exists [file join $::casedir $name rows.tsv]]} { error "rows.tsv written" }
        expect_stop $out $code $pattern
    }} $name $overrides $drop $pattern]
}
must_break missing_sim_file       {} {sim_extracted_slow.tsv} "result unreadable: table missing: "
must_break missing_drc_file       {} {drc.tsv} "result unreadable: table missing: "
must_break missing_area_file      {} {area.tsv} "result unreadable: table missing: "
must_break missing_one_point      {} {extracted,fast,crossed,hi,20.2,s21_deg} "measurement missing: extracted,fast,crossed,hi,20.2,s21_deg"
must_break missing_lo_weight      {} {extracted,typ,straight,lo,19.0,s21_db} "measurement missing: extracted,typ,straight,lo,19.0,s21_db"
must_break nan_value              [list [list $X typ straight hi 19.0 s21_db nan]] {} "not a finite number for extracted,typ,straight,hi,19.0,s21_db in "
must_break text_value             [list [list $X typ straight hi 19.0 s21_db abc]] {} "not a finite number for extracted,typ,straight,hi,19.0,s21_db in "
must_break drc_unparsed           {{- - - - - =drc.tsv:drc_errors some}} {} "not a finite number for drc_errors in "
# incomplete sets: a whole corner, a frequency group of one run, a point no row reads (a middle
# weight: the cross-check compares it), one setting's DC values
must_break missing_fast_corner    {} {sim_extracted_fast.tsv} "result unreadable: table missing: "
must_break missing_schematic_typ  {} {sim_schematic_typ.tsv} "result unreadable: table missing: "
set group {}
foreach sel {straight crossed} { foreach w {hi m1 m2 m3 m4 m5 lo} { foreach q {s21_db s21_deg} { lappend group extracted,slow,$sel,$w,20.2,$q } } }
must_break missing_20g2_group     {} $group "measurement missing: extracted,slow,straight,hi,20.2,s21_db"
set group {}
foreach sel {straight crossed} { foreach w {hi m1 m2 m3 m4 m5 lo} { foreach q {s21_db s21_deg} { lappend group schematic,fast,$sel,$w,17.8,$q } } }
must_break missing_17g8_group_schematic {} $group "measurement missing: schematic,fast,straight,hi,17.8,s21_db"
must_break missing_mid_weight_point {} {extracted,typ,crossed,m3,19.0,s21_deg} "measurement missing: extracted,typ,crossed,m3,19.0,s21_deg"
must_break missing_supply_point   {} {extracted,fast,crossed,m4,-,supply_a} "measurement missing: extracted,fast,crossed,m4,-,supply_a"
must_break missing_mid_weight_20g2 {} {extracted,fast,straight,m4,20.2,s21_db} "measurement missing: extracted,fast,straight,m4,20.2,s21_db"
# a sign-off quantity twice in its file (0 and 3): which one is meant is unknown
t::test check/drc_count_twice {
    set d [file join $casedir drc_twice]
    nq::case_results $d
    set f [open $d/drc.tsv a]; puts $f "layout\t-\t-\t-\t-\tdrc_errors\t3"; close $f
    lassign [t::run tclsh $check vga_slice --results $d --ledger $empty_ledger] code out
    expect_stop $out $code "drc.tsv: expected one 'drc_errors', found 2"
}
t::test check/truncated_line {
    set d [file join $casedir truncated]
    nq::case_results $d
    set f [open $d/sim_extracted_typ.tsv a]; puts $f "extracted\ttyp\tstraight"; close $f
    lassign [t::run tclsh $check vga_slice --results $d --ledger $empty_ledger] code out
    expect_stop $out $code "sim_extracted_typ.tsv:646: 3 fields, header has 7"
}
t::test check/missing_results_dir {
    lassign [t::run tclsh $check vga_slice --results [file join $casedir nowhere] --ledger $empty_ledger] code out
    expect_stop $out $code "result unreadable: table missing: "
}
t::test check/missing_ledger {
    nq::case_results [file join $casedir noledger]
    lassign [t::run tclsh $check vga_slice --results [file join $casedir noledger] --ledger [file join $casedir no_such_ledger.tsv]] code out
    expect_stop $out $code "ledger: table missing: "
}
t::test check/unknown_design {
    lassign [t::run tclsh $check nokit --results [file join $casedir noledger] --ledger $empty_ledger] code out
    expect_stop $out $code "no rows of block nokit in "
}

# the ledger: a row once met fails the check when missed; unlisted misses don't
t::test check/ledger_row_missed_fails {
    set d [file join $casedir ledger]
    nq::case_results $d [list [list $X typ crossed hi 19.0 s21_db 5.3]]
    set l [file join $casedir ledger.tsv]
    nq::spit $l "block\tid\trelation\tlimit\tmet_in\nvga_slice\tslice_polarity_gain\t<=\t0.2\ttest\n"
    lassign [t::run tclsh $check vga_slice --results $d --ledger $l] code out
    if {$code != 1} { error "exit $code, expected 1" }
    if {![regexp -line {^LEDGER ROW MISSED: vga_slice\.slice_polarity_gain \(met before, missed now\): 0\.3 \(typ 19\.0 GHz extracted\)} $out]} { error "no 'LEDGER ROW MISSED: vga_slice.slice_polarity_gain' line naming 0.3 at typ 19.0 GHz" }
    if {![regexp -line {^check: FAIL$} $out]} { error "no 'check: FAIL' line" }
    return 1
}
t::test check/unlisted_miss_does_not_fail {
    set d [file join $casedir unlisted]
    nq::case_results $d [list [list $X typ crossed hi 19.0 s21_db 5.3]]
    lassign [t::run tclsh $check vga_slice --results $d --ledger $empty_ledger] code out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    if {![regexp -line {^not met \(on the unmet list\): vga_slice\.slice_polarity_gain: } $out]} { error "no 'not met (on the unmet list)' line" }
    return 1
}

# judge.tcl arithmetic
t::test judge/argmax_both_orders { expr {[nq::argmax {1 3 2}] eq {3 1} && [nq::argmax {3 1 2}] eq {3 0} && [nq::argmax {1 2 3}] eq {3 2}} }
t::test judge/argmin_both_orders { expr {[nq::argmin {2 1 3}] eq {1 1} && [nq::argmin {1 3 2}] eq {1 0} && [nq::argmin {3 2 1}] eq {1 2}} }
t::test judge/argmax_empty_is_error { t::expect_error { nq::argmax {} } "*empty*" }
t::test judge/spread_both_orders { expr {abs([nq::spread_pct {1.0 1.01}] - 1.0) < 1e-9 && abs([nq::spread_pct {1.01 1.0}] - 1.0) < 1e-9} }
t::test judge/spread_nonpositive_is_error { t::expect_error { nq::spread_pct {0 1} } "*non-positive*" }
t::test judge/wrap { expr {[nq::wrap 190 -180] == -170 && [nq::wrap -180 -180] == 180 && [nq::wrap -150 -90] == 210 && [nq::wrap 270 -90] == 270} }
# each relation at, just past and just inside its limit, on both sides where it has two; the
# margin's sign with the verdict (> 0 inside; 0 at the limit of a closed relation). Test names
# spell the relation (le lt ge gt eq within within_open), so that they are plain words.
foreach {v rel lim want m} {
    4.2 <= 4.2 pass 0  4.2001 <= 4.2 FAIL -0.0001  4.1999 <= 4.2 pass 0.0001
    -10 < -10 FAIL 0  -10.001 < -10 pass 0.001  -9.999 < -10 FAIL -0.001
    30 >= 30 pass 0  29.999 >= 30 FAIL -0.001  30.001 >= 30 pass 0.001
    5 > 5 FAIL 0  5.001 > 5 pass 0.001  4.999 > 5 FAIL -0.001
    64 == 64 pass 0  63 == 64 FAIL -1  65 == 64 FAIL -1
    0 within 0,1 pass 0  -0.001 within 0,1 FAIL -0.001  1.001 within 0,1 FAIL -0.001  1 within 0,1 pass 0  0.3 within 0,1 pass 0.3
    0 within_open 0,1 FAIL 0  1 within_open 0,1 FAIL 0  0.5 within_open 0,1 pass 0.5  0.001 within_open 0,1 pass 0.001  0.999 within_open 0,1 pass 0.001
} {
    set word [dict get {<= le < lt >= ge > gt == eq within within within_open within_open} $rel]
    t::test "judge/${word}_${v}_vs_$lim" [list apply {{v rel lim want m} {
        lassign [nq::judge $v $rel $lim] verdict margin
        t::eq $verdict $want
        t::near $margin $m 1e-9
    }} $v $rel $lim $want $m]
}
t::test judge/bad_interval { t::expect_error { nq::judge 1 within 2,1 } "*bad interval*" }
t::test judge/unknown_relation { t::expect_error { nq::judge 1 ~ 2 } "*unknown relation*" }
t::test judge/nan_is_error { t::expect_error { nq::num nan x } "not a finite number for x: 'nan'" }
t::test judge/inf_is_error { t::expect_error { nq::num -Inf x } "not a finite number for x: '-Inf'" }
t::test judge/huge_is_error { t::expect_error { nq::num 1e301 x } "not a finite number for x: '1e301'" }
t::test judge/huge_just_past_is_error { t::expect_error { nq::num -1.5e300 x } "not a finite number for x: '-1.5e300'" }
t::test judge/text_is_error { t::expect_error { nq::num 1.2.3 x } "not a finite number for x: '1.2.3'" }
t::test judge/num_values { expr {[nq::num 1e300 x] == 1e300 && [nq::num -1e300 x] == -1e300 && [nq::num -3 x] == -3.0} }
t::test judge/terms { t::eq [nq::terms "straight=-90,90;crossed=90,270"] {straight -90,90 crossed 90,270} }
t::test judge/terms_garbled { t::expect_error { nq::terms "straight=-90,90;crossed" } "bad term 'crossed' in 'straight=-90,90;crossed'" }
t::test judge/wrap_edges { expr {[nq::wrap 180 -180] == 180 && [nq::wrap -179.999 -180] == -179.999 && [nq::wrap 540 -180] == 180 && [nq::wrap -540 -180] == 180 && [nq::wrap 90 -90] == 90 && [nq::wrap -90 -90] == 270} }
t::test judge/argmax_ties_first { expr {[nq::argmax {2 5 5 1}] eq {5 1} && [nq::argmin {4 1 1 3}] eq {1 1}} }
t::test judge/argmin_empty_is_error { t::expect_error { nq::argmin {} } "argmin of an empty list" }
t::test judge/spread_values { expr {abs([nq::spread_pct {2.0 2.1 2.05}] - 5.0) < 1e-9 && abs([nq::spread_pct {2.1 2.0 2.05}] - 5.0) < 1e-9 && abs([nq::spread_pct {2.05 2.1 2.0}] - 5.0) < 1e-9} }

# the worst item is chosen on the unrounded margin (printed margins have 4 digits)
t::test check/worst_on_raw_margin_slow {
    string match "1.3*slow*" [worst_of r1 hbt_vce [list [list $X typ straight hi - vce:xcup.xqin 1.300001] [list $X slow straight hi - vce:xcup.xqin 1.300002]]]
}
t::test check/worst_on_raw_margin_typ {
    string match "1.3*typ*" [worst_of r2 hbt_vce [list [list $X typ straight hi - vce:xcup.xqin 1.300002] [list $X slow straight hi - vce:xcup.xqin 1.300001]]]
}

# the model's SOA warnings: one warning in one setting fails the row
case soa_one_warning hbt_soa_warnings FAIL [list [list $X slow crossed m3 - soa_warnings 1]]

# supply current: the largest, in both orders; a current of the wrong sign is an error
proc supply_of {name overrides} {
    lassign [run_check $name $overrides] code rows out
    foreach r [nq::read_tsv [file join $::casedir $name check.tsv]] {
        if {[dict get $r id] eq "supply_current" && [dict get $r netlist] eq "extracted" && [dict get $r corner] eq "typ"} {
            return [dict get $r figure]
        }
    }
    error "no supply figure (exit $code)"
}
t::test check/supply_largest_first { t::near [supply_of s1 [list [list $X typ crossed hi - supply_a 3.5e-3] [list $X typ straight lo - supply_a 3.2e-3]]] 3.5 1e-9 }
t::test check/supply_largest_last  { t::near [supply_of s2 [list [list $X typ crossed hi - supply_a 3.2e-3] [list $X typ straight lo - supply_a 3.5e-3]]] 3.5 1e-9 }
must_break supply_wrong_sign [list [list $X typ straight lo - supply_a -3.5e-3]] {} "extracted typ: supply current -0.0035 A at straight/lo/supply_a is not positive"
must_break supply_zero        [list [list $X fast crossed m2 - supply_a 0]] {} "extracted fast: supply current 0.0 A at crossed/m2/supply_a is not positive"

# completeness: a largest value over fewer settings or devices is never judged
must_break one_hbt_missing_in_one_setting {} {extracted,slow,crossed,m3,-,vce:xswn.xqb} "extracted slow: incomplete results: crossed/m3: 11 HBTs with vce, the design has 12"
must_break one_setting_missing             {} {extracted,typ,straight,m5,-,tail_a} "measurement missing: extracted,typ,straight,m5,-,tail_a"
must_break setting_the_bench_lacks         [list [list $X typ straight m9 - tail_a 2.6e-3]] {} "extracted typ: incomplete results: settings the bench does not have: straight/m9"
must_break soa_count_missing               {} {schematic,fast,crossed,lo,-,soa_warnings} "measurement missing: schematic,fast,crossed,lo,-,soa_warnings"
must_break hbt_renamed_in_one_setting      [list [list $X typ straight m1 - vbe:xcup.xqnokit 0.9]] {extracted,typ,straight,m1,-,vbe:xcup.xqin} "extracted typ: incomplete results: straight/m1: the HBTs with vbe differ from another setting's"
t::test check/measurement_twice_in_file {
    set d [file join $casedir twice]
    nq::case_results $d
    set f [open $d/sim_extracted_slow.tsv a]; puts $f "extracted\tslow\tcrossed\tm2\t-\tvce:xcup.xqin\t1.2"; close $f
    lassign [t::run tclsh $check vga_slice --results $d --ledger $empty_ledger] code out
    expect_stop $out $code "sim_extracted_slow.tsv: measurement extracted,slow,crossed,m2,-,vce:xcup.xqin twice"
}

# the cross-check must cover both netlists with every figure
must_break crosscheck_one_netlist     {{- - - - - =crosscheck.tsv:tag schematic}} {} "crosscheck.tsv covers 'schematic', the check needs schematic+extracted"
must_break crosscheck_too_few_figures {{- - - - - =crosscheck.tsv:compared_extracted 251}} {} "crosscheck.tsv: netlist extracted compared '251' figures, at least 252 needed"
case crosscheck_just_enough crosscheck pass {{- - - - - =crosscheck.tsv:compared_extracted 252}}

# the ledger keeps the limit a row was met with
proc ledger_case {name line pattern} {
    t::test check/$name [list apply {{name line pattern} {
        set d [file join $::casedir $name]
        nq::case_results $d
        set l [file join $::casedir $name.tsv]
        nq::spit $l "block\tid\trelation\tlimit\tmet_in\n$line\n"
        lassign [t::run tclsh $::check vga_slice --results $d --ledger $l] code out
        if {$code != 1} { error "exit $code, expected 1" }
        if {[string first $pattern $out] < 0} { error "output lacks '$pattern': [string range $out end-300 end]" }
        if {![regexp -line {^check: FAIL$} $out]} { error "no 'check: FAIL' line" }
        return 1
    }} $name $line $pattern]
}
ledger_case ledger_limit_eased     "vga_slice\thbt_vce\t<=\t1.5\ttest" "LEDGER ROW CHANGED: vga_slice.hbt_vce: met with '<= 1.5', the table now has '<= 1.6'"
ledger_case ledger_relation_change "vga_slice\thbt_vce\t<\t1.6\ttest" "LEDGER ROW CHANGED: vga_slice.hbt_vce: met with '< 1.6', the table now has '<= 1.6'"
ledger_case ledger_row_gone        "vga_slice\tnokit_row\t<=\t1\ttest" "LEDGER ROW CHANGED: vga_slice.nokit_row: met with '<= 1', the table now has ''"
t::test check/ledger_same_limit_passes {
    set d [file join $casedir ledger_same]
    nq::case_results $d
    set l [file join $casedir ledger_same.tsv]
    nq::spit $l "block\tid\trelation\tlimit\tmet_in\nvga_slice\thbt_vce\t<=\t1.6\ttest\n"
    lassign [t::run tclsh $check vga_slice --results $d --ledger $l] code out
    if {$code != 0 || ![regexp -line {^check: done } $out]} { error "exit $code: [string range $out end-300 end]" }
    return 1
}

# a row named by --require that the check did not judge (no such row of the block) fails it
t::test check/require_unknown_row {
    lassign [run_check require_unknown {} {} {--require nokit_row}] code rows out
    if {$code != 1} { error "exit $code, expected 1" }
    if {![regexp -line {^REQUIRED ROW NOT JUDGED: nokit_row$} $out]} { error "no 'REQUIRED ROW NOT JUDGED: nokit_row' line" }
    if {![regexp -line {^check: FAIL$} $out]} { error "no 'check: FAIL' line" }
    return 1
}
# a row narrowed away by --rows but named by --require is not judged either
t::test check/require_row_narrowed_away {
    lassign [run_check require_narrowed {} {} {--rows hbt_vce --require slice_sense}] code rows out
    if {$code != 1} { error "exit $code, expected 1" }
    if {![regexp -line {^REQUIRED ROW NOT JUDGED: slice_sense$} $out]} { error "no 'REQUIRED ROW NOT JUDGED: slice_sense' line" }
    return 1
}

# a narrowed check is marked so in rows.tsv
t::test check/narrowed_run_marked {
    lassign [run_check narrowed {} {} {--corners typ}] code rows out
    set r [nq::read_tsv [file join $casedir narrowed rows.tsv]]
    expr {$code == 0 && [lsort -unique [lmap x $r {dict get $x run}]] eq "narrowed"}
}
t::test check/full_run_marked {
    lassign [run_check fullrun {}] code rows out
    set r [nq::read_tsv [file join $casedir fullrun rows.tsv]]
    expr {$code == 0 && [lsort -unique [lmap x $r {dict get $x run}]] eq "full"}
}
must_break pex_netlist_mismatch {{- - - - - =pex.tsv:pex_netlist_match 0}} {} "pex.tsv: the extracted netlist does not match the schematic"

# ---- hbt_vbc_forward: the largest signed vb - vc (forward bias), <= 0.5 V -----------------------
# the row's items on one netlist of a case's check.tsv: corner -> verdict
proc items_of {name row netlist} {
    set out {}
    foreach r [nq::read_tsv [file join $::casedir $name check.tsv]] {
        if {[dict get $r id] eq $row && [dict get $r netlist] eq $netlist} { dict set out [dict get $r corner] [dict get $r verdict] }
    }
    return $out
}
# each extracted corner just past the limit alone: that corner's item FAIL, the other two pass,
# the row FAIL (exit 1 with --require) and its worst figure names that corner
foreach c {typ slow fast} {
    t::test check/vbc_forward_past_${c}_alone [list apply {{c} {
        set name vbcf_past_$c
        lassign [run_check $name [list [list extracted $c crossed lo - vbc:xcun.xqdump 0.5001]] {} {--require hbt_vbc_forward}] code rows out
        if {$code != 1} { error "exit $code, expected 1" }
        lassign [dict get $rows hbt_vbc_forward] v worst
        if {$v ne "FAIL"} { error "row verdict $v" }
        if {![string match "0.5001 ($c *" $worst]} { error "worst '$worst' does not name 0.5001 at $c" }
        if {![regexp -line "^REQUIRED ROW MISSED: vga_slice\\.hbt_vbc_forward: 0\\.5001 \\($c - GHz extracted\\) crossed/lo/vbc:xcun\\.xqdump$" $out]} { error "no 'REQUIRED ROW MISSED: vga_slice.hbt_vbc_forward: 0.5001 ($c ...' line" }
        set items [items_of $name hbt_vbc_forward extracted]
        foreach k {typ slow fast} {
            set want [expr {$k eq $c ? "FAIL" : "pass"}]
            if {![dict exists $items $k] || [dict get $items $k] ne $want} { error "item $k: '[expr {[dict exists $items $k] ? [dict get $items $k] : {none}}]', expected $want" }
        }
        return 1
    }} $c]
    case vbc_forward_at_limit_$c   hbt_vbc_forward pass [list [list $X $c straight hi - vbc:xswp.xqb 0.5]]
    case vbc_forward_inside_$c     hbt_vbc_forward pass [list [list $X $c straight hi - vbc:xswp.xqb 0.4999]]
}
# one device in one setting is enough, whichever select and weight
case vbc_forward_past_straight_m3 hbt_vbc_forward FAIL [list [list $X slow straight m3 - vbc:xcup.xqin 0.5001]]
# signed, not abs: a large reverse bias does not fail the forward row (and passes hbt_vbc's 5.1)
case vbc_forward_reverse_passes   hbt_vbc_forward pass [list [list $X fast crossed lo - vbc:xswn.xqa -4.9]]
# schematic-only excess is printed (its item FAIL) but does not gate
t::test check/vbc_forward_schematic_only {
    lassign [run_check vbcf_schem [list [list schematic slow crossed lo - vbc:xcun.xqdump 0.7]] {} {--require hbt_vbc_forward}] code rows out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    if {[lindex [dict get $rows hbt_vbc_forward] 0] ne "pass"} { error "row [dict get $rows hbt_vbc_forward]" }
    set items [items_of vbcf_schem hbt_vbc_forward schematic]
    if {[dict get $items slow] ne "FAIL"} { error "schematic slow item [dict get $items slow], expected FAIL (printed)" }
    return 1
}
# the worst forward value over devices and corners, in both orders
t::test check/vbc_forward_worst_first_device {
    string match "0.48*xcup.xqdump*" [worst_of vf1 hbt_vbc_forward [list [list $X typ straight lo - vbc:xcup.xqdump 0.48] [list $X typ straight lo - vbc:xswp.xqa 0.45]]]
}
t::test check/vbc_forward_worst_last_device {
    string match "0.48*xswp.xqa*" [worst_of vf2 hbt_vbc_forward [list [list $X typ straight lo - vbc:xcup.xqdump 0.45] [list $X typ straight lo - vbc:xswp.xqa 0.48]]]
}
t::test check/vbc_forward_worst_slow_over_typ {
    string match "0.48 (slow *" [worst_of vf3 hbt_vbc_forward [list [list $X typ crossed m1 - vbc:xcun.xqin 0.45] [list $X slow crossed m1 - vbc:xcun.xqin 0.48]]]
}
t::test check/vbc_forward_worst_typ_over_slow {
    string match "0.48 (typ *" [worst_of vf4 hbt_vbc_forward [list [list $X typ crossed m1 - vbc:xcun.xqin 0.48] [list $X slow crossed m1 - vbc:xcun.xqin 0.45]]]
}
must_break vbc_forward_missing_device {} {extracted,fast,straight,m2,-,vbc:xcup.xqdump} "extracted fast: incomplete results: straight/m2: 11 HBTs with vbc, the design has 12"

# ---- the 'range supply_current' line: least and greatest over every setting and run --------------
# "range supply_current <netlist>: least <mA> (<run> <select>/<weight>/supply_a), greatest ..."
proc range_line {name overrides netlist} {
    lassign [run_check $name $overrides] code rows out
    set found [regexp -all -inline -line "^range supply_current $netlist: .*\$" $out]
    if {[llength $found] != 1} { error "[llength $found] range lines of $netlist (exit $code): [string range $out end-300 end]" }
    return [lindex $found 0]
}
proc range_is {line lo lw hi hw} {
    set want "least $lo ($lw), greatest $hi ($hw), over every setting and run"
    if {[string first $want $line] < 0} { error "'$line' is not '... $want'" }
    return 1
}
# low at the first run, high at the last, then swapped
t::test check/range_low_typ_high_fast {
    range_is [range_line rg1 [list [list $X typ crossed m2 - supply_a 2.0e-3] [list $X fast straight m4 - supply_a 4.0e-3]] extracted] \
        2 "typ crossed/m2/supply_a" 4 "fast straight/m4/supply_a"
}
t::test check/range_high_typ_low_fast {
    range_is [range_line rg2 [list [list $X typ crossed m2 - supply_a 4.0e-3] [list $X fast straight m4 - supply_a 2.0e-3]] extracted] \
        2 "fast straight/m4/supply_a" 4 "typ crossed/m2/supply_a"
}
# within one run: low at its first setting and high at its last, then swapped
t::test check/range_low_first_setting_of_slow {
    range_is [range_line rg3 [list [list $X slow crossed hi - supply_a 2.5e-3] [list $X slow straight m5 - supply_a 3.5e-3]] extracted] \
        2.5 "slow crossed/hi/supply_a" 3.5 "slow straight/m5/supply_a"
}
t::test check/range_high_first_setting_of_slow {
    range_is [range_line rg4 [list [list $X slow crossed hi - supply_a 3.5e-3] [list $X slow straight m5 - supply_a 2.5e-3]] extracted] \
        2.5 "slow straight/m5/supply_a" 3.5 "slow crossed/hi/supply_a"
}
# each netlist has its own range: a schematic extreme does not enter the extracted line
t::test check/range_per_netlist {
    set o [list [list schematic slow crossed lo - supply_a 1.0e-3] [list schematic fast crossed lo - supply_a 5.0e-3] \
                [list $X typ straight hi - supply_a 2.9e-3] [list $X slow straight hi - supply_a 3.3e-3]]
    range_is [range_line rg5 $o extracted] 2.9 "typ straight/hi/supply_a" 3.3 "slow straight/hi/supply_a"
    range_is [range_line rg5 $o schematic] 1 "slow crossed/lo/supply_a" 5 "fast crossed/lo/supply_a"
}

# ---- the block's rows file (cells/<design>/rows.tcl) removed or garbled: exit 1 with the cause ----
# each on a copy of flow/ cells/ spec/ (the check roots every path at its copy) with nominal results
proc rows_case {name edit pattern} {
    t::test check/$name [list apply {{name edit pattern} {
        set tree [file join $::casedir tree_$name]
        file delete -force $tree
        file mkdir $tree
        foreach d {flow cells spec} { file copy [file join $t::root $d] $tree }
        set rows [file join $tree cells vga_slice rows.tcl]
        eval $edit
        set d [file join $::casedir $name]
        nq::case_results $d
        lassign [t::run tclsh [file join $tree flow check.tcl] vga_slice --results $d --ledger $::empty_ledger] code out
        if {[file exists [file join $d rows.tsv]]} { error "rows.tsv written" }
        expect_stop $out $code $pattern
    }} $name $edit $pattern]
}
rows_case rows_file_missing   {file delete $rows} "rows of vga_slice missing"
rows_case rows_file_garbled   {nq::spit $rows "[nq::slurp $rows]\nproc rows::broken \{"} "rows.tcl: missing close-brace"
rows_case rows_no_complete    {nq::spit $rows [string map {"proc rows::complete " "proc rows::complete_renamed "} [nq::slurp $rows]]} "defines no rows::complete"
rows_case rows_rule_missing   {nq::spit $rows [string map {"proc rows::row_hbt_vbc_forward " "proc rows::row_renamed "} [nq::slurp $rows]]} "has no rule for row hbt_vbc_forward (rows::row_hbt_vbc_forward)"
rows_case rows_bench_unknown  {nq::spit $rows [string map {"dict set d $id sp" "dict set d $id nokit_bench"} [nq::slurp $rows]]} "bench nokit_bench not in cells/vga_slice/benches.tsv"
rows_case benches_garbled     {nq::spit [file join $tree cells vga_slice benches.tsv] "bench\tdeck\nsp\n"} "benches of vga_slice: "
