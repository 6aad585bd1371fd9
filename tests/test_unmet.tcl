# The printed unmet list on planted results: built items leave it only with all
# their evidence; unbuilt ones and missed rows stay on it with a figure.
source [file join $t::root flow unmet.tcl]

set udir [file join [nq::build tests] unmet]
set inventory [lmap r [nq::read_tsv [file join $t::root tests fixtures specification brief-inventory.tsv]] {dict get $r id}]
set builtspec [nq::read_tsv [file join $t::root spec built.tsv]]
# the binding block rows of every block the main job signs off, block -> ids
set designs {vga_slice iq_generator dac8 dac_arrays}
set binding {}
foreach r [nq::read_tsv [file join $t::root spec table.tsv]] {
    if {[dict get $r block] in $designs && [dict get $r kind] eq "binding"} { dict lappend binding [dict get $r block] [dict get $r id] }
}
set faults {vq_swap layout_device_missized layout_net_short layout_net_open layout_spacing_cut
    lvs_size_tolerance lvs_port_swap lvs_port_swap_outputs iq_lvs_port_swap_outputs layout_guard_ring_deleted ppf_cap_double
    dac_msb_open dac_msb_open_extracted dac_lsb_missized dac_map_swap dac_guard_ring_deleted dac_bits_swapped}

# the planted worst figure of a block row: each row its own number and words
set figures {}
set figure_n 0
dict for {block ids} $binding {
    foreach id $ids { dict set figures $block.$id "[format %.2f [expr {1.25 + 0.01 * [incr figure_n]}]] (typ 19.0 GHz extracted, $block.$id)" }
}
proc figure {key} { dict get $::figures $key }

# write <dir>/<block>/rows.tsv for every block, <dir>/vga_slice/faults.tsv (the fault runner's
# one file) and the analysis's files in <dir>; failing: row ids that missed (in any block);
# uncaught: faults missed; absent: row ids left out
proc plant {name failing uncaught {run full} {absent {}}} {
    set d [file join $::udir $name]
    file delete -force $d; file mkdir $d
    dict for {block ids} $::binding {
        set t "block\tid\tkind\tverdict\tworst\trun\n"
        foreach id $ids {
            if {$id in $absent} continue
            set v [expr {$id in $failing ? "FAIL" : "pass"}]
            append t "$block\t$id\tbinding\t$v\t[figure $block.$id]\t$run\n"
        }
        nq::spit $d/$block/rows.tsv $t
    }
    set t "fault\tcaught\twhy\n"
    foreach f $::faults { append t "$f\t[expr {$f in $uncaught ? "no" : "yes"}]\tplanted\n" }
    nq::spit $d/vga_slice/faults.tsv $t
    # the hand analysis's evidence: every analysis item spec/built.tsv names, recorded as pass
    set t "item\tstatus\tnote\n"
    foreach r $::builtspec {
        foreach e [dict get $r evidence] {
            if {[string match analysis:* $e]} { append t "[string range $e 9 end]\tpass\tplanted\n" }
        }
    }
    nq::spit $d/evidence.tsv $t
    nq::spit $d/crosscheck.tsv "item\tstatus\tnote\n"
    return $d
}
proc listed {dir} {
    lassign [nq::unmet_list $::designs [list apply {{dir d} {file join $dir $d}} $dir] $dir] lines notes
    return [lmap l $lines { lindex [split [string range $l 6 end] \t] 0 }]
}
proc lines_of {dir} { lindex [nq::unmet_list $::designs [list apply {{dir d} {file join $dir $d}} $dir] $dir] 0 }

t::test unmet/no_results_lists_every_inventory_id {
    set d [file join $udir none]; file delete -force $d; file mkdir $d
    set l [listed $d]
    foreach id $inventory { if {$id ni $l} { error "$id missing" } }
    return 1
}
t::test unmet/all_evidence_removes_exactly_the_built_items {
    set l [listed [plant all {} {}]]
    set built [lmap r $builtspec {expr {[dict get $r evidence] eq "-" ? [continue] : [dict get $r id]}}]
    foreach id $inventory {
        if {$id in $built && $id in $l} { error "$id listed though built" }
        if {$id ni $built && $id ni $l} { error "$id not listed though not built" }
    }
    return 1
}
foreach f $faults {
    t::test unmet/uncaught_$f [list apply {{f} {
        set l [listed [plant uncaught_$f {} [list $f]]]
        set inv [lindex [lmap r $::builtspec {expr {"fault:$f" in [dict get $r evidence] ? [dict get $r id] : [continue]}}] 0]
        if {$inv eq ""} { error "no inventory item rests on fault $f" }
        if {$inv ni $l} { error "$inv not listed" }
        foreach g $::faults {
            if {$g eq $f} continue
            set other [lindex [lmap r $::builtspec {expr {"fault:$g" in [dict get $r evidence] ? [dict get $r id] : [continue]}}] 0]
            # an item resting on both faults stays listed for f's sake
            if {$other eq $inv} continue
            if {[llength [lmap r $::builtspec {expr {[dict get $r id] eq $other && "fault:$f" in [dict get $r evidence] ? 1 : [continue]}}]]} continue
            if {$other in $l} { error "$other listed though $g was caught" }
        }
        return 1
    }} $f]
}
t::test unmet/missed_row_listed_with_figure {
    set lines [lines_of [plant missed {slice_polarity_phase} {}]]
    set hit [lsearch -inline $lines "UNMET vga_slice.slice_polarity_phase*"]
    t::eq $hit "UNMET vga_slice.slice_polarity_phase\tblock row\tworst figure: [figure vga_slice.slice_polarity_phase]"
    set l [listed [file join $udir missed]]
    expr {"signoff_pex" in $l && "bench_ac" ni $l}
}
t::test unmet/core_row_shows_slice_figure {
    set hit [lsearch -inline [lines_of [plant fig {} {}]] "UNMET hbt_vce\t*"]
    string match "*\tvga_slice only: [figure vga_slice.hbt_vce]*" $hit
}
# every missed row of both blocks at once: each line carries its own row's figure
t::test unmet/each_missed_row_carries_its_own_figure {
    set all [concat {*}[dict values $binding]]
    set lines [lines_of [plant every_row [lsort -unique $all] {}]]
    set n 0
    dict for {block ids} $binding {
        foreach id $ids {
            set want "UNMET $block.$id\tblock row\tworst figure: [figure $block.$id]"
            if {$want ni $lines} { error "no line '$want': [lsearch -all -inline $lines "UNMET $block.$id\t*"]" }
            incr n
        }
    }
    expr {$n > 10}
}
# every core row that a block row of the same id judges: the block's own figure
t::test unmet/core_rows_carry_their_own_slice_figure {
    set lines [lines_of [plant core_figs {} {}]]
    set core [lmap r [nq::read_tsv [file join $t::root spec table.tsv]] {expr {[dict get $r block] eq "core" ? [dict get $r id] : [continue]}}]
    set n 0
    foreach id $core {
        if {![dict exists $::figures vga_slice.$id]} continue
        set hit [lsearch -inline $lines "UNMET $id\t*"]
        if {![string match "*\tvga_slice only: [figure vga_slice.$id]*" $hit]} { error "$id: $hit" }
        # a row that dac8 has too carries dac8's figure beside the slice's
        if {[dict exists $::figures dac8.$id] && ![string match "*; dac8 only: [figure dac8.$id]*" $hit]} { error "$id: no dac8 figure: $hit" }
        incr n
    }
    expr {$n >= 3}
}
# the listed test misses, each with its reason
t::test unmet/known_misses_listed {
    set lines [lines_of [plant misses {} {}]]
    set misses [nq::read_tsv [file join $t::root tests known_misses.tsv]]
    if {![llength $misses]} { error "tests/known_misses.tsv lists no miss" }
    foreach r $misses {
        set want "UNMET test:[dict get $r test]\tlisted test miss\t[dict get $r reason]"
        if {$want ni $lines} { error "not listed: $want" }
    }
    return 1
}
t::test unmet/stretch_rows_marked {
    set hit [lsearch -inline [lines_of [plant st {} {}]] "UNMET s22\t*"]
    string match "*stretch row, gates nothing*" $hit
}
t::test unmet/garbled_rows_file_is_an_error {
    set d [plant garbled {} {}]
    nq::spit $d/vga_slice/rows.tsv "block\tid\tkind\tverdict\tworst\trun\nvga_slice\tslice_sense\tbinding\n"
    t::expect_error { listed $d } "*fields*"
}
t::test unmet/garbled_faults_file_is_an_error {
    set d [plant garbled2 {} {}]
    nq::spit $d/vga_slice/faults.tsv "fault\tcaught\twhy\nvq_swap\n"
    t::expect_error { listed $d } "*fields*"
}
t::test unmet/narrowed_check_counts_nothing {
    set l [listed [plant narrowed {} {} narrowed]]
    expr {"signoff_drc" in $l && "cell_cascode_unit" in $l}
}
# one row of a block marked narrowed (the first) makes the whole file count as unmet
t::test unmet/narrowed_first_row_counts_nothing {
    set d [plant narrowed_first {} {}]
    set f $d/vga_slice/rows.tsv
    set rows [split [string trimright [nq::slurp $f] \n] \n]
    lset rows 1 [regsub {\tfull$} [lindex $rows 1] "\tnarrowed"]
    nq::spit $f "[join $rows \n]\n"
    set l [listed $d]
    expr {"signoff_drc" in $l && "cell_cascode_unit" in $l}
}
t::test unmet/row_not_judged_is_listed {
    set lines [lines_of [plant absent {} {} full {slice_weight_range}]]
    set hit [lsearch -inline $lines "UNMET vga_slice.slice_weight_range*"]
    string match "*not judged*" $hit
}

# the hand analysis's evidence (analysis:<item> in spec/built.tsv)
proc set_analysis {d item status note} {
    set t "item\tstatus\tnote\n"
    foreach r [nq::read_tsv $d/evidence.tsv] {
        if {[dict get $r item] ne $item} { append t "[dict get $r item]\t[dict get $r status]\t[dict get $r note]\n" }
    }
    append t "$item\t$status\t$note\n"
    nq::spit $d/evidence.tsv $t
}
t::test unmet/analysis_item_failed_is_listed_with_its_note {
    set d [plant an_fail {} {}]
    set_analysis $d lsb35 FAIL "35 uA LSB: core 49.9 mA against 25 mA"
    set hit [lsearch -inline [lines_of $d] "UNMET dac_lsb_35uA\t*"]
    if {![string match "*49.9 mA against 25 mA*" $hit]} { error "not listed with its note: $hit" }
    set l [listed $d]
    expr {"rms_tcl" ni $l && "hand_analysis" ni $l}
}
t::test unmet/analysis_item_absent_is_listed {
    set d [plant an_absent {} {}]
    nq::spit $d/evidence.tsv "item\tstatus\tnote\nrms_tcl\tpass\tplanted\n"
    set l [listed $d]
    expr {"hand_analysis" in $l && "code_table_tcl" in $l && "rms_tcl" ni $l}
}
t::test unmet/no_analysis_results_lists_analysis_items {
    set d [plant an_none {} {}]
    file delete $d/evidence.tsv $d/crosscheck.tsv
    set l [listed $d]
    expr {"hand_analysis" in $l && "rms_numpy_skrf" in $l && "signoff_drc" ni $l}
}
t::test unmet/garbled_analysis_status_is_an_error {
    set d [plant an_garbled {} {}]
    set_analysis $d rms_tcl maybe "?"
    t::expect_error { listed $d } "*status*"
}
t::test unmet/core_row_shows_analysis_estimate {
    set d [plant an_est {} {}]
    set sec [file join [file dirname $d] branch_search]
    file mkdir $sec
    nq::spit $sec/figures.tsv "name\tvalue\tunit\tnote\nrms_phase_worst_deg\t3.75\tdeg\tplanted\n"
    set hit [lsearch -inline [lines_of $d] "UNMET rms_phase_error\t*"]
    string match "*estimate only: 3.75 deg*" $hit
}
# a second block: its missed row lists that block's items only
t::test unmet/iq_row_missed_lists_the_iq_block {
    set d [plant iq_missed {mc_iq_phase_balance} {}]
    set l [listed $d]
    set hit [lsearch -inline [lines_of $d] "UNMET iq_generator.mc_iq_phase_balance*"]
    t::eq $hit "UNMET iq_generator.mc_iq_phase_balance\tblock row\tworst figure: [figure iq_generator.mc_iq_phase_balance]"
    expr {"block_iq_generator" in $l && "signoff_pex" in $l && "cell_polyphase_section" ni $l && "cell_cascode_unit" ni $l}
}

# an item whose evidence is '-' (a part exists) is printed with its own scope text from
# spec/built.tsv, each item with its own: the first and the last such item of the table
t::test unmet/partly_built_items_carry_their_own_scope {
    set lines [lines_of [plant all_built_scope {} {}]]
    set partial [lmap r $::builtspec {expr {[dict get $r evidence] eq "-" ? $r : [continue]}}]
    if {[llength $partial] < 1} { error "spec/built.tsv has no item with evidence '-': the test needs one" }
    foreach r [list [lindex $partial 0] [lindex $partial end]] {
        set id [dict get $r id]
        set l [lsearch -inline -glob $lines "UNMET $id\t*"]
        if {$l eq ""} { error "$id not listed" }
        if {[string first "not built; what exists: [dict get $r scope]" $l] < 0} { error "$id's line does not carry its scope: $l" }
    }
    return 1
}
