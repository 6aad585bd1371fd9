# The specification check (flow/check.tcl) of the second block, iq_generator, on planted
# results: each row just past its limit on each side and just inside; one corner or one
# frequency failing while the others pass, for every row and side; one Monte Carlo run failing
# among thirty; worst values on unequal inputs in both orders; the schematic not gating;
# missing and garbled inputs. Each failing case names the verdict it expects.
source [file join $t::root tests cases check results_iq.tcl]

set check [file join $t::root flow check.tcl]
set iqdir [file join [nq::build tests] check_iq]
set iq_ledger [file join $iqdir empty_ledger.tsv]
nq::spit $iq_ledger "block\tid\trelation\tlimit\tmet_in\n"
set X extracted

# run the check on planted results; returns {exit rows-dict output}
proc iq_check {name overrides {drop {}} {extra {}}} {
    set d [file join $::iqdir $name]
    nq::case_results_iq $d $overrides $drop
    lassign [t::run tclsh $::check iq_generator --results $d --ledger $::iq_ledger {*}$extra] code out
    set rows {}
    if {[file exists $d/rows.tsv]} {
        foreach r [nq::read_tsv $d/rows.tsv] { dict set rows [dict get $r id] [list [dict get $r verdict] [dict get $r worst]] }
    }
    return [list $code $rows $out]
}
# one case: the row's verdict must be $want, and with --require the exit code follows it and
# a FAIL prints the check's own verdict line
proc iq_case {name row want overrides} {
    t::test check_iq/$name [list apply {{name row want overrides} {
        lassign [iq_check $name $overrides {} [list --require $row]] code rows out
        if {![dict exists $rows $row]} { error "row $row not judged (exit $code): [string range $out end-300 end]" }
        set v [lindex [dict get $rows $row] 0]
        if {$v ne $want} { error "verdict $v, wanted $want: [dict get $rows $row]" }
        if {($want eq "pass") != ($code == 0)} { error "exit $code with verdict $v" }
        if {$want eq "FAIL" && ![string match "*REQUIRED ROW MISSED: iq_generator.$row:*" $out]} { error "no verdict line for $row" }
        return 1
    }} $name $row $want $overrides]
}
# The items each row has: netlists x runs x frequencies x terms. A row whose items miss a
# corner, a run, a frequency or a term is never judged whole.
set mc_runs {}
for {set k 1} {$k <= 30} {incr k} { lappend mc_runs [format mc%02d $k] }
set iq_grid [dict create \
    iq_sense                {{schematic extracted} {typ slow fast} {17.8 19.0 20.2} -} \
    iq_phase_balance        {{schematic extracted} {typ slow fast} {17.8 19.0 20.2} -} \
    iq_amplitude_balance    {{schematic extracted} {typ slow fast} {17.8 19.0 20.2} -} \
    iq_loss                 {{schematic extracted} {typ slow fast} {17.8 19.0 20.2} {i q}} \
    mc_iq_phase_balance     [list extracted $mc_runs 19.0 -] \
    mc_iq_amplitude_balance [list extracted $mc_runs 19.0 -]]
# problems with a row's items in a case's check.tsv: not exactly the grid, or a verdict other than
# FAIL for the one item {netlist term run freq} named and pass (info for iq_loss) for every other
proc iq_grid_problems {name row {failing {}}} {
    lassign [dict get $::iq_grid $row] nets runs freqs terms
    set want {}
    foreach n $nets { foreach c $runs { foreach f $freqs { foreach t $terms { lappend want [list $n $t $c $f] } } } }
    set have {}
    set why {}
    foreach r [nq::read_tsv [file join $::iqdir $name check.tsv]] {
        if {[dict get $r id] ne $row} continue
        set k [list [dict get $r netlist] [dict get $r term] [dict get $r corner] [dict get $r freq_GHz]]
        if {$k in $have} { lappend why "item $k twice" }
        lappend have $k
        set v [expr {$k eq $failing ? "FAIL" : ($row eq "iq_loss" ? "info" : "pass")}]
        if {[dict get $r verdict] ne $v} { lappend why "item $k: [dict get $r verdict] ([dict get $r figure]), expected $v" }
    }
    if {[lsort $have] ne [lsort $want]} { lappend why "items [llength $have], expected the [llength $want] of every netlist, run, frequency and term; missing: [lrange [lmap k $want {expr {$k in $have ? [continue] : $k}}] 0 5]" }
    return $why
}
# one item past the limit alone: the row FAIL with the check's verdict line, that item FAIL and
# every other item of the row pass, the row's items complete
proc iq_alone {name row item overrides} {
    t::test check_iq/$name [list apply {{name row item overrides} {
        lassign [iq_check $name $overrides {} [list --require $row]] code rows out
        if {$code != 1} { error "exit $code, expected 1: [string range $out end-300 end]" }
        if {![dict exists $rows $row] || [lindex [dict get $rows $row] 0] ne "FAIL"} { error "row verdict '[expr {[dict exists $rows $row] ? [dict get $rows $row] : {none}}]', expected FAIL" }
        if {![regexp -line "^REQUIRED ROW MISSED: iq_generator\\.$row: " $out]} { error "no 'REQUIRED ROW MISSED: iq_generator.$row' line" }
        set why [iq_grid_problems $name $row $item]
        if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
        return 1
    }} $name $row $item $overrides]
}
# (corner, frequency) pairs: each corner and each frequency once, the pairing turned by k
proc diag {k} {
    set out {}
    foreach c {typ slow fast} i {0 1 2} { lappend out $c [lindex {17.8 19.0 20.2} [expr {($i + $k) % 3}]] }
    return $out
}

# I - Q phase of one item set by moving phase(Q): dphi = phase(I) - phase(Q) wanted
proc q_at {n c f dphi} { list $n $c - - $f sq_deg [expr {-80.0 - $dphi}] }
proc qdb_at {n c f ratio_db} { list $n $c - - $f sq_db [expr {-3.5 - $ratio_db}] }

t::test check_iq/nominal_all_pass {
    lassign [iq_check nominal {}] code rows out
    if {$code != 0} { error "exit $code: $out" }
    dict for {id r} $rows { if {[lindex $r 0] ne "pass"} { error "$id: $r" } }
    expr {[lsort [dict keys $rows]] eq [lsort {iq_sense iq_phase_balance iq_amplitude_balance mc_iq_phase_balance
        mc_iq_amplitude_balance signoff_drc signoff_lvs signoff_pex crosscheck}]}
}
t::test check_iq/items_complete {
    lassign [iq_check items_complete {}] code rows out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    set why {}
    foreach row [dict keys $::iq_grid] { lappend why {*}[lmap w [iq_grid_problems items_complete $row] {string cat "$row: " $w}] }
    if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
    return 1
}

# phase balance: abs(I - Q - 90) <= 3, each side, at each corner and each frequency alone
foreach c {typ slow fast} {
    foreach f {17.8 19.0 20.2} {
        iq_alone phase_plus_fails_${c}_$f  iq_phase_balance [list $X - $c $f] [list [q_at $X $c $f 93.001]]
        iq_alone phase_minus_fails_${c}_$f iq_phase_balance [list $X - $c $f] [list [q_at $X $c $f 86.999]]
    }
}
iq_case phase_plus_at_limit    iq_phase_balance pass [list [q_at $X slow 20.2 93.0]]
iq_case phase_minus_at_limit   iq_phase_balance pass [list [q_at $X slow 20.2 87.0]]
iq_case phase_plus_inside      iq_phase_balance pass [list [q_at $X fast 17.8 92.999]]
iq_case phase_across_wrap      iq_phase_balance pass [list [list $X typ - - 19.0 si_deg 170.0] [list $X typ - - 19.0 sq_deg 81.0]]
iq_case phase_schematic_only   iq_phase_balance pass [list [q_at schematic slow 20.2 95.0]]

# amplitude balance: abs(dB(I) - dB(Q)) <= 0.5, each sign, at each corner and frequency alone
foreach c {typ slow fast} {
    foreach f {17.8 19.0 20.2} {
        iq_alone amp_plus_fails_${c}_$f  iq_amplitude_balance [list $X - $c $f] [list [qdb_at $X $c $f 0.5001]]
        iq_alone amp_minus_fails_${c}_$f iq_amplitude_balance [list $X - $c $f] [list [qdb_at $X $c $f -0.5001]]
    }
}
iq_case amp_plus_at_limit     iq_amplitude_balance pass [list [qdb_at $X typ 19.0 0.5]]
iq_case amp_minus_at_limit    iq_amplitude_balance pass [list [qdb_at $X typ 19.0 -0.5]]
iq_case amp_schematic_only    iq_amplitude_balance pass [list [qdb_at schematic typ 19.0 0.9]]

# sense: phase(I) - phase(Q) in (0, 180): Q lags I
iq_case sense_q_leads_fails   iq_sense FAIL [list [q_at $X fast 19.0 -90.0]]
iq_case sense_at_180_fails    iq_sense FAIL [list [q_at $X fast 19.0 180.0]]
iq_case sense_at_0_fails      iq_sense FAIL [list [q_at $X typ 17.8 0.0]]
iq_case sense_near_180_inside iq_sense pass [list [q_at $X fast 19.0 179.99]]
iq_case sense_near_0_inside   iq_sense pass [list [q_at $X typ 17.8 0.01]]
iq_case sense_folded_270      iq_sense FAIL [list [q_at $X slow 20.2 270.0]]
foreach c {typ slow fast} { iq_case sense_fails_alone_$c iq_sense FAIL [list [q_at $X $c 20.2 -10.0]] }
# each side of (0, 180) at each corner and each frequency, one item alone
set k 0
foreach {side dphi} {low 0.0 high 180.0} {
    foreach {c f} [diag $k] { iq_alone sense_${side}_${c}_$f iq_sense [list $X - $c $f] [list [q_at $X $c $f $dphi]] }
    incr k
}

# Monte Carlo: one run of thirty past the limit at 19.0 GHz; other frequencies are not its rows'
foreach k {01 17 30} {
    iq_alone mc_phase_run${k}_fails mc_iq_phase_balance [list $X - mc$k 19.0] [list [q_at $X mc$k 19.0 93.001]]
    iq_alone mc_amp_run${k}_fails   mc_iq_amplitude_balance [list $X - mc$k 19.0] [list [qdb_at $X mc$k 19.0 -0.5001]]
}
iq_case mc_phase_minus_fails   mc_iq_phase_balance FAIL [list [q_at $X mc09 19.0 86.999]]
iq_case mc_phase_at_limit      mc_iq_phase_balance pass [list [q_at $X mc09 19.0 87.0]]
iq_case mc_amp_plus_fails      mc_iq_amplitude_balance FAIL [list [qdb_at $X mc09 19.0 0.5001]]
iq_case mc_phase_other_freq    mc_iq_phase_balance pass [list [q_at $X mc09 20.2 95.0]]

# worst values on unequal inputs, both orders: the row's worst figure is the larger balance
proc worst_of {name row overrides} {
    lassign [iq_check $name $overrides] code rows out
    if {![dict exists $rows $row]} { error "row $row not judged: [string range $out end-300 end]" }
    return [lindex [dict get $rows $row] 1]
}
t::test check_iq/worst_phase_order_a {
    string match "2.5 (slow 17.8 GHz extracted)*" [worst_of wa iq_phase_balance [list [q_at $X typ 19.0 91.5] [q_at $X slow 17.8 92.5]]]
}
t::test check_iq/worst_phase_order_b {
    string match "2.5 (typ 19.0 GHz extracted)*" [worst_of wb iq_phase_balance [list [q_at $X typ 19.0 92.5] [q_at $X slow 17.8 91.5]]]
}
t::test check_iq/worst_mc_order_a {
    string match "0.45 (mc04 19.0 GHz extracted)*" [worst_of wma mc_iq_amplitude_balance [list [qdb_at $X mc04 19.0 0.45] [qdb_at $X mc21 19.0 0.3]]]
}
t::test check_iq/worst_mc_order_b {
    string match "0.45 (mc21 19.0 GHz extracted)*" [worst_of wmb mc_iq_amplitude_balance [list [qdb_at $X mc04 19.0 -0.3] [qdb_at $X mc21 19.0 -0.45]]]
}

# the loss is printed, never judged
t::test check_iq/loss_is_info {
    lassign [iq_check loss [list [list $X typ - - 19.0 si_db -40.0]] {} [list --rows iq_loss]] code rows out
    expr {$code == 0 && [dict size $rows] == 0 && [string match "*iq_loss*-40*info*" $out]}
}

# missing and garbled inputs: exit 1 with the cause, no verdict table
proc iq_broken {name drop overrides pattern} {
    t::test check_iq/$name [list apply {{name drop overrides pattern} {
        lassign [iq_check $name $overrides $drop] code rows out
        if {$code != 1} { error "exit $code, expected 1" }
        if {[file exists [file join $::iqdir $name rows.tsv]]} { error "rows.tsv written" }
        if {[string first "while executing" $out] >= 0} { error "a Tcl crash: [string range $out end-300 end]" }
        foreach l [split $out \n] { if {[string match "ERROR: $pattern" $l]} { return 1 } }
        error "no line 'ERROR: $pattern': [string range $out end-300 end]"

    }} $name $drop $overrides $pattern]
}
iq_broken mc_run_missing       {sim_extracted_mc13.tsv} {} "result unreadable: table missing: *sim_extracted_mc13.tsv"
iq_broken corner_missing       {sim_extracted_slow.tsv} {} "result unreadable: table missing: *sim_extracted_slow.tsv"
iq_broken schematic_corner_missing {sim_schematic_fast.tsv} {} "result unreadable: table missing: *sim_schematic_fast.tsv"
iq_broken freq_missing         {extracted,fast,-,-,20.2,sq_deg} {} "measurement missing: extracted,fast,-,-,20.2,sq_deg"
iq_broken freq_group_missing   {extracted,slow,-,-,17.8,si_db extracted,slow,-,-,17.8,si_deg extracted,slow,-,-,17.8,sq_db extracted,slow,-,-,17.8,sq_deg} {} "measurement missing: extracted,slow,-,-,17.8,si_db"
iq_broken mc_freq_missing      {extracted,mc22,-,-,19.0,si_db} {} "measurement missing: extracted,mc22,-,-,19.0,si_db"
iq_broken mc_other_freq_missing {extracted,mc05,-,-,20.2,sq_db} {} "measurement missing: extracted,mc05,-,-,20.2,sq_db"
iq_broken dc_level_missing     {schematic,typ,-,-,-,v_q_n} {} "measurement missing: schematic,typ,-,-,-,v_q_n"
iq_broken nan_value            {} [list [list $X typ - - 19.0 si_deg nan]] "not a finite number for extracted,typ,-,-,19.0,si_deg in *sim_extracted_typ.tsv: 'nan'"
iq_broken extra_setting        {} [list [list $X typ straight hi 19.0 si_deg 1.0]] "extracted typ: incomplete results: a setting straight/hi the bench does not have"
iq_broken pex_mismatch         {} [list [list - - - - - =pex.tsv:pex_netlist_match 0]] "pex.tsv: the extracted netlist does not match the schematic"
iq_broken crosscheck_missing   {crosscheck.tsv} {} "result unreadable: table missing: *crosscheck.tsv"
# the cross-check needs si and sq, gain and phase, at every frequency and corner: 36 per netlist
iq_broken crosscheck_too_few   {} [list [list - - - - - =crosscheck.tsv:compared_extracted 35]] "*crosscheck.tsv: netlist extracted compared '35' figures, at least 36 needed"
iq_case crosscheck_just_enough crosscheck pass [list [list - - - - - =crosscheck.tsv:compared_schematic 36]]
