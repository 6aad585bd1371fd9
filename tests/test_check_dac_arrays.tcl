# The specification check (flow/check.tcl) of block dac_arrays, on planted results
# (tests/cases/check/results_dac_arrays.tcl: the four arrays' built transfers and exact settings
# of every run the benches make: extracted at typ, slow, fast; schematic at typ): each row just
# past its limit on each side and just inside; one array at one corner failing while the other
# arrays and runs pass, for each row and side; worst values on unequal arrays in both orders;
# the schematic not gating; missing and garbled inputs. Each failing case names the verdict it
# expects: a binding row "REQUIRED ROW MISSED: dac_arrays.<row>: ", the stretch row dac_dnl its
# FAIL in rows.tsv and the line "stretch row (gates nothing): dac_arrays.dac_dnl: FAIL" with exit
# 0 (a stretch row gates nothing), a broken input "ERROR: <its message>".
source [file join $t::root tests cases check results_dac_arrays.tcl]

set check [file join $t::root flow check.tcl]
set dadir [file join [nq::build tests] check_dac_arrays]
set da_ledger [file join $dadir empty_ledger.tsv]
file mkdir $dadir
nq::spit $da_ledger "block\tid\trelation\tlimit\tmet_in\n"
set X extracted
set S schematic

# run the check on planted results; returns {exit rows-dict output}
proc da_check {name overrides {drop {}} {extra {}} {transfers {}}} {
    set d [file join $::dadir $name]
    nq::case_results_dac_arrays $d $overrides $drop $transfers
    lassign [t::run tclsh $::check dac_arrays --results $d --ledger $::da_ledger {*}$extra] code out
    set rows {}
    if {[file exists $d/rows.tsv]} {
        foreach r [nq::read_tsv $d/rows.tsv] { dict set rows [dict get $r id] [list [dict get $r verdict] [dict get $r worst]] }
    }
    return [list $code $rows $out]
}
# the verdict line a FAIL of the row prints, and whether the row gates the exit
proc da_fail_line {row} {
    if {$row eq "dac_dnl"} { return "stretch row (gates nothing): dac_arrays.dac_dnl: FAIL, " }
    return "REQUIRED ROW MISSED: dac_arrays.$row: "
}
# the check.tsv items of one row: list of {netlist term run freq verdict figure note}
proc da_items {name row} {
    set out {}
    foreach r [nq::read_tsv [file join $::dadir $name check.tsv]] {
        if {[dict get $r id] ne $row} continue
        lappend out [list [dict get $r netlist] [dict get $r term] [dict get $r corner] [dict get $r freq_GHz] [dict get $r verdict] [dict get $r figure] [dict get $r note]]
    }
    return $out
}
# problems with a row's items: not one item per run of the benches (extracted typ, slow, fast;
# schematic typ), or a verdict other than FAIL for the one item {netlist run} named and pass (info
# for dac_supply_current) for every other
proc da_grid_problems {name row {failing {}}} {
    set want {{extracted typ} {extracted slow} {extracted fast} {schematic typ}}
    set have {}
    set why {}
    foreach it [da_items $name $row] {
        lassign $it n term c f v fig note
        if {$term ne "-" || $f ne "-"} { lappend why "item $n $c has term '$term', freq '$f'" }
        set k [list $n $c]
        if {$k in $have} { lappend why "item $k twice" }
        lappend have $k
        set want_v [expr {$k eq $failing ? "FAIL" : ($row eq "dac_supply_current" ? "info" : "pass")}]
        if {$v ne $want_v} { lappend why "item $k: $v ($fig), expected $want_v" }
    }
    if {[lsort $have] ne [lsort $want]} { lappend why "items [lsort $have], expected [lsort $want]" }
    return $why
}
# one case: the row's verdict on the gating netlist must be $want; a binding row's exit follows it
# (--require) and its FAIL prints the check's verdict line; the stretch row exits 0 either way
proc da_case {name row want overrides {transfers {}}} {
    t::test check_dac_arrays/$name [list apply {{name row want overrides transfers} {
        lassign [da_check $name $overrides {} [list --require $row] $transfers] code rows out
        if {![dict exists $rows $row]} { error "row $row not judged (exit $code): [string range $out end-300 end]" }
        set v [lindex [dict get $rows $row] 0]
        if {$v ne $want} { error "verdict $v, wanted $want: [dict get $rows $row]" }
        set gates [expr {$row ne "dac_dnl"}]
        if {($want eq "pass" || !$gates) != ($code == 0)} { error "exit $code with verdict $v" }
        set line [da_fail_line $row]
        if {$want eq "FAIL" && [string first "\n$line" "\n$out"] < 0} { error "no line '$line'" }
        if {$want eq "pass" && [string first $line $out] >= 0} { error "a '$line' line for a passing row" }
        return 1
    }} $name $row $want $overrides $transfers]
}
# one item past the limit alone: the row FAIL with its verdict line, that item FAIL and naming the
# array planted, every other item of the row pass, one item per run
proc da_alone {name row run array overrides {transfers {}}} {
    t::test check_dac_arrays/$name [list apply {{name row run array overrides transfers} {
        lassign [da_check $name $overrides {} [list --require $row] $transfers] code rows out
        set gates [expr {$row ne "dac_dnl"}]
        if {$code != ($gates ? 1 : 0)} { error "exit $code: [string range $out end-300 end]" }
        if {![dict exists $rows $row] || [lindex [dict get $rows $row] 0] ne "FAIL"} { error "row verdict '[expr {[dict exists $rows $row] ? [dict get $rows $row] : {none}}]', expected FAIL" }
        set line [da_fail_line $row]
        if {[string first "\n$line" "\n$out"] < 0} { error "no line '$line'" }
        if {![string match "* array $array:*" [lindex [dict get $rows $row] 1]]} { error "worst '[lindex [dict get $rows $row] 1]' does not name array $array" }
        set why [da_grid_problems $name $row $run]
        if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
        return 1
    }} $name $row $run $array $overrides $transfers]
}
# the worst figure the row reports (rows.tsv)
proc da_worst {name row overrides {transfers {}}} {
    lassign [da_check $name $overrides {} {} $transfers] code rows out
    if {![dict exists $rows $row]} { error "row $row not judged: [string range $out end-300 end]" }
    return [lindex [dict get $rows $row] 1]
}
# full scale of one array in one run as a percentage of 1.28 mA: the built iout at code 255
proc fs_at {n c a pct} { list $n $c rec c255 - iout_$a [expr {1.28e-3 * (1.0 + $pct / 100.0)}] }
# a transfer with one step of the size given (in LSB) at code at -> at+1, for {netlist run port}
proc steps_at {n c a size at} { dict create [list $n $c iout_$a] [nq::dac_steps $size $at] }

t::test check_dac_arrays/nominal_all_pass {
    lassign [da_check nominal {}] code rows out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    dict for {id r} $rows { if {[lindex $r 0] ne "pass"} { error "$id: $r" } }
    expr {[lsort [dict keys $rows]] eq [lsort {dac_dnl dac_monotonic dac_full_scale signoff_drc signoff_lvs guard_ring signoff_pex crosscheck}]}
}
t::test check_dac_arrays/items_complete {
    lassign [da_check items_complete {}] code rows out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    set why {}
    foreach row {dac_dnl dac_monotonic dac_full_scale dac_supply_current} {
        lappend why {*}[lmap w [da_grid_problems items_complete $row] {string cat "$row: " $w}]
    }
    if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
    return 1
}
# the planted transfer helper itself: its worst DNL and end points as meant
t::test check_dac_arrays/steps_helper {
    set t [nq::dac_steps 1.6 100]
    t::near [lindex $t 0] 5e-6 1e-18
    t::near [lindex $t 255] 1.28e-3 1e-18
    t::near [expr {([lindex $t 101] - [lindex $t 100]) / 5e-6}] 1.6 1e-9
    t::near [expr {([lindex $t 11] - [lindex $t 10]) / 5e-6}] [expr {253.4 / 254}] 1e-9
}

# ---- dac_dnl (stretch): worst abs DNL <= 0.5, each sign, one array at one corner alone -------------
da_alone dnl_plus_fails_ip_slow    dac_dnl {extracted slow} ip {} [steps_at $X slow ip 1.5001 100]
da_alone dnl_minus_fails_qn_fast   dac_dnl {extracted fast} qn {} [steps_at $X fast qn 0.4999 37]
da_alone dnl_plus_fails_in_typ     dac_dnl {extracted typ} in {} [steps_at $X typ in 1.5001 254]
da_alone dnl_minus_fails_qp_typ    dac_dnl {extracted typ} qp {} [steps_at $X typ qp 0.4999 0]
da_case dnl_plus_inside            dac_dnl pass {} [steps_at $X slow ip 1.4999 100]
da_case dnl_minus_inside           dac_dnl pass {} [steps_at $X fast qn 0.5001 37]
# the schematic is printed, the extracted netlist gates (here: judges the stretch row)
da_case dnl_schematic_not_judged   dac_dnl pass {} [steps_at $S typ qp 1.8 128]
# worst over unequal arrays, both orders and both signs: +0.6 on one, -0.4 on another -> 0.6
t::test check_dac_arrays/worst_dnl_plus_first {
    set t [dict merge [steps_at $X typ ip 1.6 50] [steps_at $X typ in 0.6 60]]
    string match "0.6 (typ - GHz extracted) array ip: *code 50 to 51" [da_worst wd1 dac_dnl {} $t]
}
t::test check_dac_arrays/worst_dnl_plus_last {
    set t [dict merge [steps_at $X typ ip 0.6 50] [steps_at $X typ in 1.6 60]]
    string match "0.6 (typ - GHz extracted) array in: *code 60 to 61" [da_worst wd2 dac_dnl {} $t]
}
t::test check_dac_arrays/worst_dnl_minus_first {
    set t [dict merge [steps_at $X slow qp 0.4 50] [steps_at $X slow qn 1.4 60]]
    string match "0.6 (slow - GHz extracted) array qp: *code 50 to 51" [da_worst wd3 dac_dnl {} $t]
}
t::test check_dac_arrays/worst_dnl_minus_last {
    set t [dict merge [steps_at $X slow qp 1.4 50] [steps_at $X slow qn 0.4 60]]
    string match "0.6 (slow - GHz extracted) array qn: *code 60 to 61" [da_worst wd4 dac_dnl {} $t]
}
# over the runs too: the worse run is reported whichever comes first
t::test check_dac_arrays/worst_dnl_over_runs {
    set t [dict merge [steps_at $X typ ip 1.3 50] [steps_at $X fast in 0.55 60]]
    string match "0.45 (fast - GHz extracted) array in: *" [da_worst wd5 dac_dnl {} $t]
}

# ---- dac_monotonic: least step > 0, one array at one corner alone ---------------------------------
da_alone mono_zero_step_fails_in_typ   dac_monotonic {extracted typ} in {} [steps_at $X typ in 0.0 200]
da_alone mono_negative_fails_qp_fast   dac_monotonic {extracted fast} qp {} [steps_at $X fast qp -0.0001 3]
da_alone mono_negative_fails_ip_slow   dac_monotonic {extracted slow} ip {} [steps_at $X slow ip -0.5 127]
da_case mono_small_inside              dac_monotonic pass {} [steps_at $X fast qp 0.0001 3]
da_case mono_schematic_not_gating      dac_monotonic pass {} [steps_at $S typ qn -0.2 9]
t::test check_dac_arrays/worst_mono_first {
    set t [dict merge [steps_at $X typ ip 0.3 10] [steps_at $X typ qn 0.5 20]]
    string match "0.3 (typ - GHz extracted) array ip: *code 10 to 11*" [da_worst wm1 dac_monotonic {} $t]
}
t::test check_dac_arrays/worst_mono_last {
    set t [dict merge [steps_at $X typ ip 0.5 10] [steps_at $X typ qn 0.3 20]]
    string match "0.3 (typ - GHz extracted) array qn: *code 20 to 21*" [da_worst wm2 dac_monotonic {} $t]
}

# ---- dac_full_scale: within -10, +10 %, each side, one array at one corner alone -------------------
da_alone fs_plus_fails_qp_slow    dac_full_scale {extracted slow} qp [list [fs_at $X slow qp 10.0001]]
da_alone fs_minus_fails_in_typ    dac_full_scale {extracted typ} in [list [fs_at $X typ in -10.0001]]
da_alone fs_plus_fails_ip_fast    dac_full_scale {extracted fast} ip [list [fs_at $X fast ip 10.0001]]
da_alone fs_minus_fails_qn_fast   dac_full_scale {extracted fast} qn [list [fs_at $X fast qn -10.0001]]
da_case fs_plus_inside            dac_full_scale pass [list [fs_at $X slow qp 9.9999]]
da_case fs_minus_inside           dac_full_scale pass [list [fs_at $X typ in -9.9999]]
da_case fs_schematic_not_gating   dac_full_scale pass [list [fs_at $S typ ip 12.0]]
# one array outside while another sits near the other bound: the one outside fails the row
da_alone fs_one_out_one_near      dac_full_scale {extracted typ} qn [list [fs_at $X typ ip 9.99] [fs_at $X typ qn -10.0001]]
t::test check_dac_arrays/worst_fs_first {
    string match "-9.5 (typ - GHz extracted) array ip: *" [da_worst wf1 dac_full_scale [list [fs_at $X typ ip -9.5] [fs_at $X typ qn 9.0]]]
}
t::test check_dac_arrays/worst_fs_last {
    string match "9.5 (typ - GHz extracted) array qn: *" [da_worst wf2 dac_full_scale [list [fs_at $X typ ip -9.0] [fs_at $X typ qn 9.5]]]
}

# ---- dac_supply_current: printed, the largest setting of each run ---------------------------------
t::test check_dac_arrays/supply_largest_setting {
    lassign [da_check supply [list [list $X slow lo c128 - supply_a 6.1e-3]] {} [list --rows dac_supply_current]] code rows out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    set it [lsearch -inline -index 2 [da_items supply dac_supply_current] slow]
    if {abs([lindex $it 5] - 6.1) > 1e-9 || [lindex $it 4] ne "info" || ![string match "lo/c128/supply_a" [lindex $it 6]]} { error "slow item $it" }
    return 1
}

# ---- sign-off rows ---------------------------------------------------------------------------------
da_case drc_one_error_fails      signoff_drc FAIL [list [list - - - - - =drc.tsv:drc_errors 1]]
da_case lvs_unmatched_fails      signoff_lvs FAIL [list [list - - - - - =lvs.tsv:lvs_match 0]]
da_case guard_ring_one_fails     guard_ring FAIL [list [list - - - - - =guardring.tsv:mos_groups_unringed 1]]
da_case pex_no_cap_fails         signoff_pex FAIL [list [list - - - - - =pex.tsv:pex_cap_count 0]]
da_case pex_one_cap_passes       signoff_pex pass [list [list - - - - - =pex.tsv:pex_cap_count 1]]
da_case crosscheck_one_disagree  crosscheck FAIL [list [list - - - - - =crosscheck.tsv:disagreements 1]]
# the cross-check must cover every run made: 8 outputs x (256 + 10) = 2128 figures a run
da_case crosscheck_just_enough   crosscheck pass [list [list - - - - - =crosscheck.tsv:compared_schematic 2128] [list - - - - - =crosscheck.tsv:compared_extracted 6384]]

# ---- missing and garbled inputs: exit 1 with the cause, no verdict table ----------------------------
proc da_broken {name drop overrides pattern} {
    t::test check_dac_arrays/$name [list apply {{name drop overrides pattern} {
        lassign [da_check $name $overrides $drop] code rows out
        if {$code != 1} { error "exit $code, expected 1" }
        if {[file exists [file join $::dadir $name rows.tsv]]} { error "rows.tsv written" }
        if {[string first "while executing" $out] >= 0} { error "a Tcl crash: [string range $out end-300 end]" }
        foreach l [split $out \n] { if {[string match "ERROR: $pattern" $l]} { return 1 } }
        error "no line 'ERROR: $pattern': [string range $out end-300 end]"
    }} $name $drop $overrides $pattern]
}
da_broken run_missing            {sim_extracted_fast.tsv} {} "result unreadable: table missing: *sim_extracted_fast.tsv"
da_broken schematic_run_missing  {sim_schematic_typ.tsv} {} "result unreadable: table missing: *sim_schematic_typ.tsv"
da_broken built_code_missing     {extracted,slow,rec,c128,-,iout_qp} {} "extracted slow: incomplete results: rec/c128: the built transfer holds iout_b_in iout_b_ip iout_b_qn iout_b_qp iout_in iout_ip iout_qn, not iout_ip and iout_b_ip and iout_in and iout_b_in and iout_qp and iout_b_qp and iout_qn and iout_b_qn"
da_broken built_last_code_missing {schematic,typ,rec,c255,-,iout_b_qn} {} "schematic typ: incomplete results: rec/c255: the built transfer holds iout_b_in iout_b_ip iout_b_qp iout_in iout_ip iout_qn iout_qp, not iout_ip and iout_b_ip and iout_in and iout_b_in and iout_qp and iout_b_qp and iout_qn and iout_b_qn"
da_broken exact_current_missing  {extracted,typ,lo,c064,-,iout_b_in} {} "extracted typ: incomplete results: lo/c064: no iout_b_in"
da_broken supply_missing         {extracted,fast,lo,c002,-,supply_a} {} "extracted fast: incomplete results: lo/c002: no supply_a"
da_broken current_garbled        {} [list [list $X typ rec c200 - iout_ip 1.2.3e-3]] "not a finite number for extracted,typ,rec,c200,-,iout_ip in *sim_extracted_typ.tsv: '1.2.3e-3'"
da_broken current_nan            {} [list [list $X slow lo c255 - iout_qn nan]] "not a finite number for extracted,slow,lo,c255,-,iout_qn in *sim_extracted_slow.tsv: 'nan'"
da_broken extra_setting          {} [list [list $X typ lo c015 - iout_ip 8e-5]] "extracted typ: incomplete results: settings the bench does not have: lo/c015"
# every quantity of one exact setting of the planted set
proc setting_keys {n c w} {
    set out {}
    foreach a $nq::dac_arrays_names { lappend out $n,$c,lo,$w,-,iout_$a $n,$c,lo,$w,-,iout_b_$a }
    foreach q {supply_a soa_warnings logic_mismatch mos_count} { lappend out $n,$c,lo,$w,-,$q }
    foreach q {vgs vgd vgb vds vdb vsb} { lappend out $n,$c,lo,$w,-,mos_$q:xaip.xu01_01.xms $n,$c,lo,$w,-,mos_margin_$q:xaip.xu01_01.xms }
    foreach a $nq::dac_arrays_names { foreach h {xqa xqb} { foreach k {vce vbe vbc} { lappend out $n,$c,lo,$w,-,$k:xa$a.$h } } }
    return $out
}
da_broken setting_missing        [setting_keys extracted fast c032] {} "extracted fast: incomplete results: lo/c032: no measurement"
da_broken quantity_not_written   {} [list [list $X slow lo c016 - iout_xx 1e-4]] "extracted slow: incomplete results: lo/c016: quantity iout_xx is not one the bench writes"
da_broken hbt_missing            {extracted,typ,lo,c001,-,vce:xaqn.xqb} {} "extracted typ: incomplete results: lo/c001: 7 HBTs with vce, the design has 8"
da_broken supply_not_positive    {} [list [list $X typ lo c004 - supply_a -5.47e-3]] "extracted typ: supply current -0.00547 A at lo/c004/supply_a is not positive"
da_broken pex_mismatch           {} [list [list - - - - - =pex.tsv:pex_netlist_match 0]] "pex.tsv: the extracted netlist does not match the schematic"
da_broken crosscheck_too_few_sch {} [list [list - - - - - =crosscheck.tsv:compared_schematic 2127]] "*crosscheck.tsv: netlist schematic compared '2127' figures, at least 2128 needed"
da_broken crosscheck_too_few_ext {} [list [list - - - - - =crosscheck.tsv:compared_extracted 6383]] "*crosscheck.tsv: netlist extracted compared '6383' figures, at least 6384 needed"
