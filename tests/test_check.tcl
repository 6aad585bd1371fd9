# The specification check (flow/check.tcl) on planted results: for every row a
# case just past its limit on each side and for each term, one just inside; a
# single failing item among passing ones; gating on the extracted netlist only;
# missing and garbled inputs; the ledger. And the arithmetic of flow/lib/judge.tcl.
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
# --require the exit code must follow the verdict too
proc case {name row want overrides} {
    t::test check/$name [list apply {{name row want overrides} {
        lassign [run_check $name $overrides {} [list --require $row]] code rows out
        if {![dict exists $rows $row]} { error "row $row not judged (exit $code): [string range $out end-300 end]" }
        set v [lindex [dict get $rows $row] 0]
        if {$v ne $want} { error "verdict $v, wanted $want: [dict get $rows $row]" }
        if {($want eq "pass") != ($code == 0)} { error "exit $code with verdict $v" }
        return 1
    }} $name $row $want $overrides]
}
set X extracted

t::test check/nominal_all_pass {
    lassign [run_check nominal {}] code rows out
    if {$code != 0} { error "exit $code: $out" }
    dict for {id r} $rows { if {[lindex $r 0] ne "pass"} { error "$id: $r" } }
    if {[dict size $rows] != 15} { error "[dict size $rows] binding rows judged, expected 15: [dict keys $rows]" }
    if {![dict exists $rows hbt_vbc_forward]} { error "hbt_vbc_forward not judged" }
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
    expr {$code != 0 && [lindex [dict get $rows slice_sense] 0] eq "FAIL"}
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
    string match "33*" [worst_of w3 slice_weight_range [list [list $X fast straight lo 19.0 s21_db -28.0] [list $X fast crossed lo 19.0 s21_db -32.0]]]
}
t::test check/worst_range_crossed {
    string match "33*" [worst_of w4 slice_weight_range [list [list $X fast straight lo 19.0 s21_db -32.0] [list $X fast crossed lo 19.0 s21_db -28.0]]]
}

# missing or garbled inputs: never a pass
proc must_break {name overrides drop} {
    t::test check/$name [list apply {{name overrides drop} {
        lassign [run_check $name $overrides $drop] code rows out
        if {$code == 0} { error "exit 0 on a broken input" }
        return 1
    }} $name $overrides $drop]
}
must_break missing_sim_file       {} {sim_extracted_slow.tsv}
must_break missing_drc_file       {} {drc.tsv}
must_break missing_area_file      {} {area.tsv}
must_break missing_one_point      {} {extracted,fast,crossed,hi,20.2,s21_deg}
must_break missing_lo_weight      {} {extracted,typ,straight,lo,19.0,s21_db}
must_break nan_value              [list [list $X typ straight hi 19.0 s21_db nan]] {}
must_break text_value             [list [list $X typ straight hi 19.0 s21_db abc]] {}
must_break drc_unparsed           {{- - - - - =drc.tsv:drc_errors some}} {}
t::test check/truncated_line {
    set d [file join $casedir truncated]
    nq::case_results $d
    set f [open $d/sim_extracted_typ.tsv a]; puts $f "extracted\ttyp\tstraight"; close $f
    t::expect_exit 1 tclsh $check vga_slice --results $d --ledger $empty_ledger
}
t::test check/missing_results_dir { t::expect_exit 1 tclsh $check vga_slice --results [file join $casedir nowhere] --ledger $empty_ledger }
t::test check/missing_ledger {
    nq::case_results [file join $casedir noledger]
    t::expect_exit 1 tclsh $check vga_slice --results [file join $casedir noledger] --ledger [file join $casedir no_such_ledger.tsv]
}
t::test check/unknown_design { t::expect_exit 1 tclsh $check nokit --results [file join $casedir noledger] --ledger $empty_ledger }

# the ledger: a row once met fails the check when missed; unlisted misses don't
t::test check/ledger_row_missed_fails {
    set d [file join $casedir ledger]
    nq::case_results $d [list [list $X typ crossed hi 19.0 s21_db 5.3]]
    set l [file join $casedir ledger.tsv]
    nq::spit $l "block\tid\trelation\tlimit\tmet_in\nvga_slice\tslice_polarity_gain\t<=\t0.2\ttest\n"
    t::expect_exit 1 tclsh $check vga_slice --results $d --ledger $l
}
t::test check/unlisted_miss_does_not_fail {
    set d [file join $casedir unlisted]
    nq::case_results $d [list [list $X typ crossed hi 19.0 s21_db 5.3]]
    t::expect_exit 0 tclsh $check vga_slice --results $d --ledger $empty_ledger
}

# judge.tcl arithmetic
t::test judge/argmax_both_orders { expr {[nq::argmax {1 3 2}] eq {3 1} && [nq::argmax {3 1 2}] eq {3 0} && [nq::argmax {1 2 3}] eq {3 2}} }
t::test judge/argmin_both_orders { expr {[nq::argmin {2 1 3}] eq {1 1} && [nq::argmin {1 3 2}] eq {1 0} && [nq::argmin {3 2 1}] eq {1 2}} }
t::test judge/argmax_empty_is_error { t::expect_error { nq::argmax {} } "*empty*" }
t::test judge/spread_both_orders { expr {abs([nq::spread_pct {1.0 1.01}] - 1.0) < 1e-9 && abs([nq::spread_pct {1.01 1.0}] - 1.0) < 1e-9} }
t::test judge/spread_nonpositive_is_error { t::expect_error { nq::spread_pct {0 1} } "*non-positive*" }
t::test judge/wrap { expr {[nq::wrap 190 -180] == -170 && [nq::wrap -180 -180] == 180 && [nq::wrap -150 -90] == 210 && [nq::wrap 270 -90] == 270} }
foreach {v rel lim want} {
    4.2 <= 4.2 pass  4.2001 <= 4.2 FAIL  -10 < -10 FAIL  -10.001 < -10 pass
    30 >= 30 pass  29.999 >= 30 FAIL  64 == 64 pass  63 == 64 FAIL  65 == 64 FAIL
    0 within 0,1 pass  -0.001 within 0,1 FAIL  1.001 within 0,1 FAIL
    0 within_open 0,1 FAIL  1 within_open 0,1 FAIL  0.5 within_open 0,1 pass
} {
    t::test "judge/$v $rel $lim" [list t::eq [lindex [nq::judge $v $rel $lim] 0] $want]
}
t::test judge/bad_interval { t::expect_error { nq::judge 1 within 2,1 } "*bad interval*" }
t::test judge/unknown_relation { t::expect_error { nq::judge 1 ~ 2 } "*unknown relation*" }
t::test judge/nan_is_error { t::expect_error { nq::num nan x } "*not a finite number*" }
t::test judge/huge_is_error { t::expect_error { nq::num 1e301 x } "*not a finite number*" }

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
must_break supply_wrong_sign [list [list $X typ straight lo - supply_a -3.5e-3]] {}

# completeness: a largest value over fewer settings or devices is never judged
must_break one_hbt_missing_in_one_setting {} {extracted,slow,crossed,m3,-,vce:xswn.xqb}
must_break one_setting_missing             {} {extracted,typ,straight,m5,-,tail_a}
must_break setting_the_bench_lacks         [list [list $X typ straight m9 - tail_a 2.6e-3]] {}
must_break soa_count_missing               {} {schematic,fast,crossed,lo,-,soa_warnings}

# the cross-check must cover both netlists with every figure
must_break crosscheck_one_netlist     {{- - - - - =crosscheck.tsv:tag schematic}} {}
must_break crosscheck_too_few_figures {{- - - - - =crosscheck.tsv:compared_extracted 251}} {}
case crosscheck_just_enough crosscheck pass {{- - - - - =crosscheck.tsv:compared_extracted 252}}

# the ledger keeps the limit a row was met with
proc ledger_case {name line} {
    t::test check/$name [list apply {{name line} {
        set d [file join $::casedir $name]
        nq::case_results $d
        set l [file join $::casedir $name.tsv]
        nq::spit $l "block\tid\trelation\tlimit\tmet_in\n$line\n"
        t::expect_exit 1 tclsh $::check vga_slice --results $d --ledger $l
    }} $name $line]
}
ledger_case ledger_limit_eased     "vga_slice\thbt_vce\t<=\t1.5\ttest"
ledger_case ledger_relation_change "vga_slice\thbt_vce\t<\t1.6\ttest"
ledger_case ledger_row_gone        "vga_slice\tnokit_row\t<=\t1\ttest"
t::test check/ledger_same_limit_passes {
    set d [file join $casedir ledger_same]
    nq::case_results $d
    set l [file join $casedir ledger_same.tsv]
    nq::spit $l "block\tid\trelation\tlimit\tmet_in\nvga_slice\thbt_vce\t<=\t1.6\ttest\n"
    t::expect_exit 0 tclsh $check vga_slice --results $d --ledger $l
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
must_break pex_netlist_mismatch {{- - - - - =pex.tsv:pex_netlist_match 0}} {}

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
must_break vbc_forward_missing_device {} {extracted,fast,straight,m2,-,vbc:xcup.xqdump}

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
        if {$code != 1} { error "exit $code (expected 1): [string range $out end-200 end]" }
        if {[string first $pattern $out] < 0} { error "output lacks '$pattern': [string range $out end-200 end]" }
        if {[file exists [file join $d rows.tsv]]} { error "rows.tsv written" }
        return 1
    }} $name $edit $pattern]
}
rows_case rows_file_missing   {file delete $rows} "rows of vga_slice missing"
rows_case rows_file_garbled   {nq::spit $rows "[nq::slurp $rows]\nproc rows::broken \{"} "rows.tcl: missing close-brace"
rows_case rows_no_complete    {nq::spit $rows [string map {"proc rows::complete " "proc rows::complete_renamed "} [nq::slurp $rows]]} "defines no rows::complete"
rows_case rows_rule_missing   {nq::spit $rows [string map {"proc rows::row_hbt_vbc_forward " "proc rows::row_renamed "} [nq::slurp $rows]]} "has no rule for row hbt_vbc_forward (rows::row_hbt_vbc_forward)"
rows_case rows_bench_unknown  {nq::spit $rows [string map {"dict set d $id sp" "dict set d $id nokit_bench"} [nq::slurp $rows]]} "bench nokit_bench not in cells/vga_slice/benches.tsv"
rows_case benches_garbled     {nq::spit [file join $tree cells vga_slice benches.tsv] "bench\tdeck\nsp\n"} "benches of vga_slice: "
