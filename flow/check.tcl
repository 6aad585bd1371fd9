# check.tcl: the specification check of one design.
#   tclsh flow/check.tcl <design> [--results DIR] [--netlists schematic,extracted]
#         [--gate extracted] [--ledger FILE] [--require id,id] [--table FILE]
#         [--corners typ,slow,fast] [--rows id,id]
# --corners and --rows narrow the check to some corners or rows (the planted-fault
# runs use them); the full check, as the flow runs it, takes neither.
# Reads every result the flow wrote, computes each block row's figure per netlist,
# corner and frequency, prints one table (row, corner, frequency, netlist, figure,
# limit, margin, verdict) and writes results/check.tsv and results/rows.tsv (one
# line per row: its verdict on the gating netlist and its worst figure).
# Exit 1 when a result is missing or does not parse, when a row of the ledger
# (rows once met) is missed, or when a row named by --require is missed.
# A row not yet met that is not in the ledger only goes on the unmet list.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib judge.tcl]

proc usage {} { nq::die "usage: tclsh flow/check.tcl <design> \[--results DIR\] \[--netlists a,b\] \[--gate NETLIST\] \[--ledger FILE\] \[--require id,..\] \[--table FILE\]" }
if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} usage
set design [lindex $argv 0]
set opt [dict create results [nq::results $design] netlists {schematic extracted} gate extracted \
    ledger [file join [nq::root] spec ledger.tsv] require {} table [file join [nq::root] spec table.tsv] \
    corners {} rows {}]
foreach {k v} [lrange $argv 1 end] {
    set k [string trimleft $k -]
    if {![dict exists $opt $k] || $v eq ""} usage
    if {$k in {netlists require corners rows}} { set v [split $v ,] }
    dict set opt $k $v
}
set resdir [dict get $opt results]
# this run's tables only: an early stop must not leave an earlier run's verdicts
file delete [file join $resdir check.tsv] [file join $resdir rows.tsv]
set gate [dict get $opt gate]
if {$gate ni [dict get $opt netlists]} { nq::die "gating netlist $gate is not among --netlists" }

# ---- inputs -----------------------------------------------------------------
set corners {}
foreach r [nq::read_tsv [file join [nq::root] spec corners.tsv]] { lappend corners [dict get $r corner] }
foreach c [dict get $opt corners] { if {$c ni $corners} { nq::die "unknown corner $c" } }
if {[dict get $opt corners] ne ""} { set corners [dict get $opt corners] }
set conds {}
foreach r [nq::read_tsv [file join [nq::root] spec operating.tsv]] { dict set conds [dict get $r item] [dict get $r value] }
set freqs [dict get $conds frequencies_GHz]

set rows {}
foreach r [nq::read_tsv [dict get $opt table]] {
    if {[dict get $r block] ne $design} continue
    if {[dict get $opt rows] ne "" && [dict get $r id] ni [dict get $opt rows]} continue
    lappend rows $r
}
if {[llength $rows] == 0} { nq::die "no rows of block $design in [dict get $opt table]" }

# measurements: key netlist,corner,select,weight,freq,quantity -> value
proc load_meas {path} {
    global M
    if {[catch {nq::read_tsv $path} recs]} { nq::die "result unreadable: $recs" }
    if {[llength $recs] == 0} { nq::die "result holds no measurement: $path" }
    foreach r $recs {
        foreach c $nq::meas_header {
            if {![dict exists $r $c]} { nq::die "$path: column $c missing" }
        }
        set key [join [lmap c [lrange $nq::meas_header 0 5] {dict get $r $c}] ,]
        if {[catch {nq::num [dict get $r value] "$key in $path"} v]} { nq::die $v }
        set M($key) $v
    }
}
array set M {}
foreach n [dict get $opt netlists] {
    foreach c $corners { load_meas [file join $resdir sim_${n}_$c.tsv] }
}

# What a complete result holds for one netlist and corner: both selects at
# every weight of the bench (hi, m1..mK, lo), and every HBT of the design in
# each. A largest or least value over an incomplete set is never judged.
proc expected_settings {design} {
    set b {}
    foreach r [nq::read_tsv [file join [nq::celldir $design] bench.tsv]] { dict set b [dict get $r item] [dict get $r value] }
    set k [dict get $b weight_points_between]
    set w [list hi]
    for {set i 1} {$i <= $k} {incr i} { lappend w m$i }
    lappend w lo
    set out {}
    foreach sel {straight crossed} { foreach x $w { lappend out $sel/$x } }
    return $out
}
# npn13G2 instances in the flattened schematic of the design
proc hbt_count {design} {
    set body {}; set cur ""
    foreach f [nq::design_netlists $design] {
        foreach line [split [nq::slurp $f] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $w 0]] eq ".subckt"} { set cur [lindex $w 1]; dict set body $cur {}; continue }
            if {[string tolower [lindex $w 0]] eq ".ends"} { set cur ""; continue }
            if {$cur eq "" || [string toupper [string index [lindex $w 0] 0]] ne "X"} continue
            set model ""
            foreach x $w { if {[string first = $x] < 0} { set model $x } }
            dict lappend body $cur $model
        }
    }
    return [hbt_count_in $body $design]
}
proc hbt_count_in {body cell} {
    set n 0
    foreach m [dict get $body $cell] {
        if {[string tolower $m] eq "npn13g2"} { incr n } elseif {[dict exists $body $m]} { incr n [hbt_count_in $body $m] }
    }
    return $n
}
proc need_complete {n c} {
    global M
    set devs {}
    foreach s $::settings {
        lassign [split $s /] sel w
        foreach q {tail_a supply_a soa_warnings} { m $n $c $sel $w - $q }
        foreach f $::freqs { m $n $c $sel $w $f s21_db; m $n $c $sel $w $f s21_deg }
        foreach kind {vce vbe vbc} {
            set here [lsort [lmap k [array names M "$n,$c,$sel,$w,-,$kind:*"] {lindex [split $k ,] 5}]]
            if {[llength $here] != $::nhbt} {
                nq::die "$n $c $sel/$w: [llength $here] HBTs with $kind, the design has $::nhbt"
            }
            if {[dict exists $devs $kind] && [dict get $devs $kind] ne $here} {
                nq::die "$n $c $sel/$w: the HBTs with $kind differ from another setting's"
            }
            dict set devs $kind $here
        }
    }
    set extra [lsort -unique [lmap k [array names M "$n,$c,*"] {
        lassign [split $k ,] - - sel w
        expr {"$sel/$w" in $::settings ? [continue] : "$sel/$w"}
    }]]
    if {$extra ne ""} { nq::die "$n $c: settings the bench does not have: $extra" }
}

# one measurement, or die: a row never silently skips a missing point
proc m {n c sel w f q} {
    global M
    set key "$n,$c,$sel,$w,$f,$q"
    if {![info exists M($key)]} { nq::die "measurement missing: $key" }
    return $M($key)
}
# every value of one quantity pattern for (netlist, corner), with its setting
proc m_all {n c qpat} {
    global M
    set out {}
    foreach key [lsort [array names M "$n,$c,*"]] {
        lassign [split $key ,] - - sel w f q
        if {[string match $qpat $q]} { lappend out [list $M($key) "$sel/$w/$q"] }
    }
    if {[llength $out] == 0} { nq::die "no measurement $qpat for $n $c" }
    return $out
}

# ---- the rows ---------------------------------------------------------------
# Each row proc returns a list of items {term corner freq netlist figure note}.
set items {}
proc item {id term c f n fig note} {
    global items
    lappend items [list $id $term $c $f $n $fig $note]
}

proc row_slice_sense {n c} {
    foreach f $::freqs {
        item slice_sense straight $c $f $n [nq::wrap [m $n $c straight hi $f s21_deg] -180] ""
        item slice_sense crossed $c $f $n [nq::wrap [m $n $c crossed hi $f s21_deg] -90] ""
    }
}
proc row_slice_polarity_phase {n c} {
    foreach f $::freqs {
        set d [expr {[m $n $c crossed hi $f s21_deg] - [m $n $c straight hi $f s21_deg] - 180.0}]
        item slice_polarity_phase - $c $f $n [expr {abs([nq::wrap $d -180])}] ""
    }
}
proc row_slice_polarity_gain {n c} {
    foreach f $::freqs {
        item slice_polarity_gain - $c $f $n [expr {abs([m $n $c crossed hi $f s21_db] - [m $n $c straight hi $f s21_db])}] ""
    }
}
proc row_slice_weight_range {n c} {
    foreach f $::freqs {
        set ranges {}
        foreach sel {straight crossed} {
            lappend ranges [expr {[m $n $c $sel hi $f s21_db] - [m $n $c $sel lo $f s21_db]}]
        }
        lassign [nq::argmin $ranges] worst i
        item slice_weight_range - $c $f $n $worst "worse select [lindex {straight crossed} $i]"
    }
}
proc row_slice_tail_constancy {n c} {
    set v [lmap x [m_all $n $c tail_a] {lindex $x 0}]
    item slice_tail_constancy - $c - $n [nq::spread_pct $v] "[llength $v] settings"
}
proc largest_abs {id n c qpat} {
    set all [m_all $n $c $qpat]
    lassign [nq::argmax [lmap x $all {expr {abs([lindex $x 0])}}]] v i
    item $id - $c - $n $v [lindex $all $i 1]
}
proc row_hbt_soa_warnings {n c} {
    set all [m_all $n $c soa_warnings]
    set total 0
    foreach x $all { set total [expr {$total + [lindex $x 0]}] }
    item hbt_soa_warnings - $c - $n $total "[llength $all] settings"
}
proc row_hbt_vce {n c} { largest_abs hbt_vce $n $c vce:* }
proc row_hbt_vbe {n c} { largest_abs hbt_vbe $n $c vbe:* }
proc row_hbt_vbc {n c} { largest_abs hbt_vbc $n $c vbc:* }
proc row_supply_current {n c} {
    set all [m_all $n $c supply_a]
    # the sim step writes the current the supply delivers: positive, or a sign is wrong
    foreach x $all { if {[lindex $x 0] <= 0} { nq::die "$n $c: supply current [lindex $x 0] A at [lindex $x 1] is not positive" } }
    lassign [nq::argmax [lmap x $all {expr {1000.0 * [lindex $x 0]}}]] v i
    item supply_current - $c - $n $v [lindex $all $i 1]
}

# sign-off results: one quantity from one result file
proc result_value {file quantity} {
    set path [file join $::resdir $file]
    if {[catch {nq::read_tsv $path} recs]} { nq::die "result unreadable: $recs" }
    set found {}
    foreach r $recs {
        if {![dict exists $r quantity] || ![dict exists $r value]} { nq::die "$path: not a measurement file" }
        if {[dict get $r quantity] eq $quantity} { lappend found [dict get $r value] }
    }
    if {[llength $found] != 1} { nq::die "$path: expected one '$quantity', found [llength $found]" }
    if {[catch {nq::num [lindex $found 0] "$quantity in $path"} v]} { nq::die $v }
    return $v
}
proc row_signoff_drc {} { item signoff_drc - - - layout [result_value drc.tsv drc_errors] "" }
proc row_signoff_lvs {} { item signoff_lvs - - - layout [result_value lvs.tsv lvs_match] "" }
proc row_guard_ring {} { item guard_ring - - - layout [result_value guardring.tsv mos_groups_unringed] "of [result_value guardring.tsv mos_groups] groups" }
# the extraction counts only when its netlist matched the schematic (flow/pex.tcl
# compares connectivity and sizes); a mismatch is an error, never a figure
proc row_signoff_pex {} {
    if {[result_value pex.tsv pex_netlist_match] != 1} { nq::die "pex.tsv: the extracted netlist does not match the schematic" }
    item signoff_pex - - - extracted [result_value pex.tsv pex_cap_count] "[result_value pex.tsv pex_cap_total_fF] fF in all, netlist matches the schematic"
}
# The cross-check must cover every netlist of this check, each with every
# setting's S21 at every frequency (gain and phase) at every corner.
proc row_crosscheck {} {
    set path [file join $::resdir crosscheck.tsv]
    if {[catch {nq::read_tsv $path} recs]} { nq::die "result unreadable: $recs" }
    set tag ""
    foreach r $recs { if {[dict get $r quantity] eq "compared"} { set tag [dict get $r netlist] } }
    set want [join $::netlists +]
    if {[lsort [split $tag +]] ne [lsort $::netlists]} { nq::die "$path covers '$tag', the check needs $want" }
    set need [expr {[llength $::settings] * [llength $::freqs] * 2 * [llength $::corners]}]
    foreach n $::netlists {
        set got {}
        foreach r $recs {
            if {[dict get $r netlist] eq $n && [dict get $r quantity] eq "compared_netlist"} { lappend got [dict get $r value] }
        }
        if {[llength $got] != 1 || ![string is integer -strict [lindex $got 0]] || [lindex $got 0] < $need} {
            nq::die "$path: netlist $n compared '$got' figures, at least $need needed"
        }
    }
    item crosscheck - - - both [result_value crosscheck.tsv disagreements] "of [result_value crosscheck.tsv compared] figures"
}
proc row_area {} {
    set w [result_value area.tsv width_um]
    set h [result_value area.tsv height_um]
    item area - - - layout [expr {$w * $h}] [format "%.2f x %.2f um" $w $h]
}

if {[catch {expected_settings $design} settings]} { nq::die "bench settings of $design: $settings" }
if {[catch {hbt_count $design} nhbt] || $nhbt < 1} { nq::die "no HBT count for $design: $nhbt" }
set per_netlist {slice_sense slice_polarity_phase slice_polarity_gain slice_weight_range
    slice_tail_constancy hbt_vce hbt_vbe hbt_vbc hbt_soa_warnings supply_current}
set netlists [dict get $opt netlists]
foreach n $netlists { foreach c $corners { need_complete $n $c } }
foreach r $rows {
    set id [dict get $r id]
    if {$id in $per_netlist} {
        foreach n [dict get $opt netlists] { foreach c $corners { row_$id $n $c } }
    } elseif {[info procs row_$id] ne ""} {
        row_$id
    } else {
        nq::die "no rule computes row $id of $design"
    }
}

# ---- judge and print ----------------------------------------------------------
set bykey {}
foreach r $rows { dict set bykey [dict get $r id] $r }
set lines {}
set table "[format {%-22s %-9s %-5s %-6s %-10s %12s %-14s %10s  %-7s %s} row term corner GHz netlist figure limit margin verdict note]\n"
set rowstate {}
foreach it $items {
    lassign $it id term c f n fig note
    set r [dict get $bykey $id]
    set rel [dict get $r relation]
    set lim [dict get $r limit]
    if {$rel eq "-"} {
        set verdict info; set margin ""
    } else {
        if {$term ne "-"} { set lim [dict get [nq::terms $lim] $term] }
        lassign [nq::judge $fig $rel $lim] verdict raw
        # the printed margin is rounded; the worst item is chosen on the raw one
        set margin [format %.4g [expr {$raw + 0.0 == 0 ? 0.0 : $raw}]]
    }
    append table "[format {%-22s %-9s %-5s %-6s %-10s %12.5g %-14s %10s  %-7s %s} $id $term $c $f $n $fig "$rel $lim" $margin $verdict $note]\n"
    lappend lines [list $design $id $term $c $f $n $fig "$rel $lim" $margin $verdict $note]
    # per-netlist rows gate on the gating netlist; sign-off rows always gate
    if {$n eq $gate || $id ni $per_netlist} {
        if {$verdict eq "info"} continue
        if {![dict exists $rowstate $id]} { dict set rowstate $id [list pass {} {}] }
        lassign [dict get $rowstate $id] v wm wf
        if {$verdict eq "FAIL"} { set v FAIL }
        if {$wm eq "" || $raw < $wm} { set wm $raw; set wf [string trim "[format %.6g $fig] ($c $f GHz $n[expr {$term eq "-" ? "" : " $term"}]) $note"] }
        dict set rowstate $id [list $v $wm $wf]
    }
}
puts $table

set out "block\tid\tterm\tcorner\tfreq_GHz\tnetlist\tfigure\tlimit\tmargin\tverdict\tnote\n"
foreach l $lines { append out [join $l \t]\n }
nq::spit [file join $resdir check.tsv] $out

# per-row summary for the unmet list
set ledger {}
set bad 0
if {[catch {nq::read_tsv [dict get $opt ledger]} lrows]} { nq::die "ledger: $lrows" }
set alltable [nq::read_tsv [dict get $opt table]]
foreach r $lrows {
    lappend ledger "[dict get $r block].[dict get $r id]"
    if {[dict get $r block] ne $design} continue
    # a row once met keeps the relation and limit it was met with
    set now [lsearch -inline -all [lmap t $alltable {
        expr {[dict get $t block] eq $design && [dict get $t id] eq [dict get $r id] ? "[dict get $t relation] [dict get $t limit]" : [continue]}
    }] *]
    if {$now ne [list "[dict get $r relation] [dict get $r limit]"]} {
        puts "LEDGER ROW CHANGED: $design.[dict get $r id]: met with '[dict get $r relation] [dict get $r limit]', the table now has '[join $now]'"
        set bad 1
    }
}
# a run narrowed by options is marked, so that neither the ledger nor the unmet
# list takes its verdicts for a full check
set narrowed [expr {[dict get $opt rows] ne "" || [dict get $opt corners] ne ""
    || [lsort $netlists] ne [lsort {schematic extracted}] || $gate ne "extracted"}]
set runkind [expr {$narrowed ? "narrowed" : "full"}]
set summary "block\tid\tkind\tverdict\tworst\trun\n"
foreach r $rows {
    set id [dict get $r id]
    if {[dict get $r kind] ne "binding"} continue
    if {![dict exists $rowstate $id]} { nq::die "row $id has no figure on netlist $gate" }
    lassign [dict get $rowstate $id] v wm wf
    append summary "$design\t$id\tbinding\t$v\t$wf\t$runkind\n"
    if {$v ne "pass"} {
        if {"$design.$id" in $ledger} {
            puts "LEDGER ROW MISSED: $design.$id (met before, missed now): $wf"
            set bad 1
        } elseif {$id in [dict get $opt require]} {
            puts "REQUIRED ROW MISSED: $design.$id: $wf"
            set bad 1
        } else {
            puts "not met (on the unmet list): $design.$id: $wf"
        }
    }
}
foreach id [dict get $opt require] {
    if {![dict exists $rowstate $id]} { puts "REQUIRED ROW NOT JUDGED: $id"; set bad 1 }
}
nq::spit [file join $resdir rows.tsv] $summary
if {$bad} { puts "check: FAIL"; exit 1 }
puts "check: done (gating netlist $gate)"
