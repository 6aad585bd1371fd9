# check.tcl: the specification check of one design (any block).
#   tclsh flow/check.tcl <design> [--results DIR] [--netlists schematic,extracted]
#         [--gate extracted] [--ledger FILE] [--require id,id] [--table FILE]
#         [--corners typ,slow,fast] [--rows id,id] [--benches name,name]
# --corners, --rows and --benches narrow the check to some corners, rows or benches (the
# planted-fault runs use them; a row over several benches is judged on those named); the full
# check, as the flow runs it, takes none.
# The block's simulation rows are computed by its own code, cells/<design>/rows.tcl
# (namespace rows: which bench each row is judged on, one proc per row, and what a
# complete run holds), from the results the simulation step wrote for every run of
# that bench (cells/<design>/benches.tsv: one run per corner, or mc01..mcNN);
# the sign-off rows (signoff_drc, signoff_lvs, guard_ring, signoff_pex, crosscheck,
# area) are the same for every block and are computed here. Every row is judged
# here by the relation and limit of spec/table.tsv. Prints one table (row, run,
# frequency, netlist, figure, limit, margin, verdict) and writes results/check.tsv
# and results/rows.tsv (one line per row: its verdict on the gating netlist and
# its worst figure).
# Exit 1 when a result is missing or does not parse, when a row of the ledger
# (rows once met) is missed, or when a row named by --require is missed.
# A row not yet met that is not in the ledger only goes on the unmet list.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib judge.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib bench.tcl]

proc usage {} { nq::die "usage: tclsh flow/check.tcl <design> \[--results DIR\] \[--netlists a,b\] \[--gate NETLIST\] \[--ledger FILE\] \[--require id,..\] \[--table FILE\] \[--corners a,b\] \[--rows id,..\] \[--benches name,..\]" }
if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} usage
set design [lindex $argv 0]
set opt [dict create results [nq::results $design] netlists {schematic extracted} gate extracted \
    ledger [file join [nq::root] spec ledger.tsv] require {} table [file join [nq::root] spec table.tsv] \
    corners {} rows {} benches {}]
foreach {k v} [lrange $argv 1 end] {
    set k [string trimleft $k -]
    if {![dict exists $opt $k] || $v eq ""} usage
    if {$k in {netlists require corners rows benches}} { set v [split $v ,] }
    dict set opt $k $v
}
set resdir [dict get $opt results]
# this run's tables only: an early stop must not leave an earlier run's verdicts
file delete [file join $resdir check.tsv] [file join $resdir rows.tsv]
set gate [dict get $opt gate]
if {$gate ni [dict get $opt netlists]} { nq::die "gating netlist $gate is not among --netlists" }

# ---- inputs -----------------------------------------------------------------
# --corners narrows the corner runs (and a Monte Carlo bench's runs by its corner)
set corners {}
foreach r [nq::read_tsv [file join [nq::root] spec corners.tsv]] { lappend corners [dict get $r corner] }
foreach c [dict get $opt corners] { if {$c ni $corners} { nq::die "unknown corner $c" } }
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

# ---- measurements -----------------------------------------------------------
# M(netlist,run,select,weight,freq,quantity) -> value, from results/sim_<netlist>_<run>.tsv
namespace eval check {}
proc check::load_meas {path} {
    global M
    if {[catch {nq::read_tsv $path} recs]} { nq::die "result unreadable: $recs" }
    if {[llength $recs] == 0} { nq::die "result holds no measurement: $path" }
    foreach r $recs {
        foreach c $nq::meas_header {
            if {![dict exists $r $c]} { nq::die "$path: column $c missing" }
        }
        set key [join [lmap c [lrange $nq::meas_header 0 5] {dict get $r $c}] ,]
        if {[catch {nq::num [dict get $r value] "$key in $path"} v]} { nq::die $v }
        if {[info exists M($key)]} { nq::die "$path: measurement $key twice" }
        set M($key) $v
    }
}
array set M {}

# one measurement, or die: a row never silently skips a missing point
proc check::m {n c sel w f q} {
    global M
    set key "$n,$c,$sel,$w,$f,$q"
    if {![info exists M($key)]} { nq::die "measurement missing: $key" }
    return $M($key)
}
# every value of one quantity pattern for (netlist, run), with its setting
proc check::m_all {n c qpat} {
    global M
    set out {}
    foreach key [lsort [array names M "$n,$c,*"]] {
        lassign [split $key ,] - - sel w f q
        if {[string match $qpat $q]} { lappend out [list $M($key) "$sel/$w/$q"] }
    }
    if {[llength $out] == 0} { nq::die "no measurement $qpat for $n $c" }
    return $out
}
# the quantity names of one (netlist, run, setting) that match a pattern, sorted
proc check::names {n c sel w qpat} {
    global M
    return [lsort [lmap k [array names M "$n,$c,$sel,$w,-,$qpat"] {lindex [split $k ,] 5}]]
}

# ---- items ----------------------------------------------------------------------
# Each row proc adds items {id term run freq netlist figure note}.
set items {}
proc check::item {id term c f n fig note} {
    global items
    lappend items [list $id $term $c $f $n $fig $note]
}

# Rules that several blocks' rows use (cells/<design>/rows.tcl calls them).
# The largest magnitude of a quantity over every setting of one run.
proc check::largest_abs {id n c qpat} {
    set all [check::m_all $n $c $qpat]
    lassign [nq::argmax [lmap x $all {expr {abs([lindex $x 0])}}]] v i
    check::item $id - $c - $n $v [lindex $all $i 1]
}
# The largest signed value (a forward bias: the most positive).
proc check::largest {id n c qpat} {
    set all [check::m_all $n $c $qpat]
    lassign [nq::argmax [lmap x $all {lindex $x 0}]] v i
    check::item $id - $c - $n $v [lindex $all $i 1]
}
# The sum over every setting of one run (warnings counted per setting).
proc check::total {id n c qpat} {
    set all [check::m_all $n $c $qpat]
    set total 0
    foreach x $all { set total [expr {$total + [lindex $x 0]}] }
    check::item $id - $c - $n $total "[llength $all] settings"
}
# The largest supply current (A in the results, mA in the table); the sim step writes the
# current the supply delivers: positive, or a sign is wrong.
proc check::supply_max {id n c qpat} {
    set all [check::m_all $n $c $qpat]
    foreach x $all { if {[lindex $x 0] <= 0} { nq::die "$n $c: supply current [lindex $x 0] A at [lindex $x 1] is not positive" } }
    set ma [lmap x $all {expr {1000.0 * [lindex $x 0]}}]
    lassign [nq::argmax $ma] v i
    check::item $id - $c - $n $v [lindex $all $i 1]
    foreach x $all y $ma { check::span $id $n $y "$c [lindex $x 1]" }
}
# The least and the greatest value of a quantity over every setting and run, per netlist,
# printed under the table (a range quoted in the README comes from here, never from the
# per-run worst figures).
array set span {}
proc check::span {id n v where} {
    global span
    if {![info exists span($id,$n)]} { set span($id,$n) [list $v $where $v $where]; return }
    lassign $span($id,$n) lo lw hi hw
    if {$v < $lo} { set lo $v; set lw $where }
    if {$v > $hi} { set hi $v; set hw $where }
    set span($id,$n) [list $lo $lw $hi $hw]
}
# Of several candidate figures of one run (the arrays of a block: list of {figure note}), the one
# with the least margin by the row's own relation and limit becomes the run's item: one member
# past the limit fails the row, on whichever side of it that member lies.
proc check::worst {id c n cands} {
    set r {}
    foreach x $::rows { if {[dict get $x id] eq $id} { set r $x } }
    if {$r eq ""} { nq::die "check::worst: row $id is not a row of this check" }
    set rel [dict get $r relation]
    if {$rel eq "-"} { nq::die "check::worst: row $id has no limit to take the worst by" }
    if {![llength $cands]} { nq::die "check::worst: row $id, run $c: no candidate" }
    set best {}
    foreach x $cands {
        lassign [nq::judge [lindex $x 0] $rel [dict get $r limit]] - m
        if {$best eq "" || $m < [lindex $best 0]} { set best [list $m {*}$x] }
    }
    check::item $id - $c - $n [lindex $best 1] [lindex $best 2]
}
# npn13G2 instances in the flattened schematic of the design
proc check::hbt_count {design} {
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
    return [check::hbt_count_in $body $design]
}
proc check::hbt_count_in {body cell} {
    set n 0
    if {![dict exists $body $cell]} { return 0 }
    foreach m [dict get $body $cell] {
        if {[string tolower $m] eq "npn13g2"} { incr n } elseif {[dict exists $body $m]} { incr n [check::hbt_count_in $body $m] }
    }
    return $n
}

# ---- sign-off rows (every block) --------------------------------------------------
# one quantity from one result file
proc check::result_value {file quantity} {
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
proc check::row_signoff_drc {} { check::item signoff_drc - - - layout [check::result_value drc.tsv drc_errors] "" }
proc check::row_signoff_lvs {} { check::item signoff_lvs - - - layout [check::result_value lvs.tsv lvs_match] "" }
proc check::row_guard_ring {} { check::item guard_ring - - - layout [check::result_value guardring.tsv mos_groups_unringed] "of [check::result_value guardring.tsv mos_groups] groups" }
# the extraction counts only when its netlist matched the schematic (flow/pex.tcl
# compares connectivity and sizes); a mismatch is an error, never a figure
proc check::row_signoff_pex {} {
    if {[check::result_value pex.tsv pex_netlist_match] != 1} { nq::die "pex.tsv: the extracted netlist does not match the schematic" }
    check::item signoff_pex - - - extracted [check::result_value pex.tsv pex_cap_count] "[check::result_value pex.tsv pex_cap_total_fF] fF in all, netlist matches the schematic"
}
# The cross-check must cover every netlist of this check, each with at least the
# number of figures the block's rows.tcl says its runs make (rows::crosscheck_need).
proc check::row_crosscheck {} {
    set path [file join $::resdir crosscheck.tsv]
    if {[catch {nq::read_tsv $path} recs]} { nq::die "result unreadable: $recs" }
    set tag ""
    foreach r $recs { if {[dict get $r quantity] eq "compared"} { set tag [dict get $r netlist] } }
    set want [join $::netlists +]
    if {[lsort [split $tag +]] ne [lsort $::netlists]} { nq::die "$path covers '$tag', the check needs $want" }
    foreach n $::netlists {
        set need [rows::crosscheck_need $n $::corner_runs]
        set got {}
        foreach r $recs {
            if {[dict get $r netlist] eq $n && [dict get $r quantity] eq "compared_netlist"} { lappend got [dict get $r value] }
        }
        if {[llength $got] != 1 || ![string is integer -strict [lindex $got 0]] || [lindex $got 0] < $need} {
            nq::die "$path: netlist $n compared '$got' figures, at least $need needed"
        }
    }
    check::item crosscheck - - - both [check::result_value crosscheck.tsv disagreements] "of [check::result_value crosscheck.tsv compared] figures"
}
# the placement of a tiled block's leaf instances against its printed map (flow/mapcheck.tcl)
proc check::row_map_check {} { check::item map_check - - - layout [check::result_value mapcheck.tsv map_mismatch] "of [check::result_value mapcheck.tsv map_units] units" }
proc check::row_area {} {
    set w [check::result_value area.tsv width_um]
    set h [check::result_value area.tsv height_um]
    check::item area - - - layout [expr {$w * $h}] [format "%.2f x %.2f um" $w $h]
}
set signoff_rows {signoff_drc signoff_lvs guard_ring signoff_pex crosscheck area map_check}

# ---- the block's rows ----------------------------------------------------------------
set rowsfile [file join [nq::celldir $design] rows.tcl]
if {[catch {nq::need_file $rowsfile "rows of $design"} e]} { nq::die $e }
namespace eval ::rows {}
if {[catch {source $rowsfile} err]} { nq::die "$rowsfile: $err" }
foreach p {bench_of complete crosscheck_need} {
    if {[info procs ::rows::$p] eq ""} { nq::die "$rowsfile defines no rows::$p" }
}
# rows judged per netlist and run: id -> bench
if {[catch {rows::bench_of} per_run]} { nq::die "$rowsfile: $per_run" }
set netlists [dict get $opt netlists]
set benches {}
if {[dict size $per_run]} {
    if {[catch {nq::bench_table $design} btab]} { nq::die $btab }
    foreach b $btab { dict set benches [dict get $b bench] $b }
}
# the (netlist, run) pairs each judged row needs, each loaded once and checked complete
set pairs {}
set row_pairs {}
set corner_runs {}
foreach r $rows {
    set id [dict get $r id]
    if {![dict exists $per_run $id]} continue
    # a row is judged on the runs of one bench, or of several (a row over the corners and the
    # Monte Carlo runs of a cell whose Monte Carlo runs have a deck of their own)
    set bnames [dict get $per_run $id]
    if {![llength $bnames]} { nq::die "row $id: rows::bench_of names no bench" }
    if {[llength [dict get $opt benches]]} {
        set bnames [lmap b $bnames {expr {$b in [dict get $opt benches] ? $b : [continue]}}]
        if {![llength $bnames]} { nq::die "row $id: none of its benches among --benches [join [dict get $opt benches] ,]" }
    }
    set these {}
    set nruns 0
    foreach bname $bnames {
        if {![dict exists $benches $bname]} { nq::die "row $id: bench $bname not in cells/$design/benches.tsv" }
        set b [dict get $benches $bname]
        set runs [lmap x [nq::bench_runs $b [dict get $opt corners]] {dict get $x name}]
        incr nruns [llength $runs]
        if {[dict get $b mc_runs] == 0} { foreach x $runs { if {$x ni $corner_runs} { lappend corner_runs $x } } }
        foreach n $netlists {
            if {$n ni [split [dict get $b netlists] ,]} continue
            foreach x $runs {
                lappend these [list $n $x]
                if {[list $bname $n $x] ni $pairs} { lappend pairs [list $bname $n $x] }
            }
        }
    }
    if {!$nruns} { nq::die "row $id: no run of bench [join $bnames ,] at corners [dict get $opt corners]" }
    dict set row_pairs $id $these
}
foreach p $pairs {
    lassign $p bname n x
    check::load_meas [file join $resdir sim_${n}_$x.tsv]
}
foreach p $pairs {
    lassign $p bname n x
    if {[catch {rows::complete $bname $n $x} err]} { nq::die "$n $x: incomplete results: $err" }
}

foreach r $rows {
    set id [dict get $r id]
    if {[dict exists $per_run $id]} {
        if {[info procs ::rows::row_$id] eq ""} { nq::die "$rowsfile has no rule for row $id (rows::row_$id)" }
        # a rule that cannot compute its figure (garbled or impossible results) stops the check with
        # its reason, never with a Tcl trace
        foreach p [dict get $row_pairs $id] {
            if {[catch {rows::row_$id {*}$p} err]} { nq::die "row $id, $p: $err" }
        }
    } elseif {$id in $signoff_rows} {
        if {[catch {check::row_$id} err]} { nq::die "row $id: $err" }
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
    if {$n eq $gate || ![dict exists $per_run $id]} {
        if {$verdict eq "info"} continue
        if {![dict exists $rowstate $id]} { dict set rowstate $id [list pass {} {}] }
        lassign [dict get $rowstate $id] v wm wf
        if {$verdict eq "FAIL"} { set v FAIL }
        if {$wm eq "" || $raw < $wm} { set wm $raw; set wf [string trim "[format %.6g $fig] ($c $f GHz $n[expr {$term eq "-" ? "" : " $term"}]) $note"] }
        dict set rowstate $id [list $v $wm $wf]
    }
}
puts $table
foreach k [lsort [array names span]] {
    lassign [split $k ,] id n
    lassign $span($k) lo lw hi hw
    puts "range $id $n: least [format %.6g $lo] ($lw), greatest [format %.6g $hi] ($hw), over every setting and run"
}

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
set narrowed [expr {[dict get $opt rows] ne "" || [dict get $opt corners] ne "" || [dict get $opt benches] ne ""
    || [lsort $netlists] ne [lsort {schematic extracted}] || $gate ne "extracted"}]
set runkind [expr {$narrowed ? "narrowed" : "full"}]
set summary "block\tid\tkind\tverdict\tworst\trun\n"
foreach r $rows {
    set id [dict get $r id]
    # stretch rows are judged and written too (the unmet list prints them), but gate nothing
    if {[dict get $r kind] ni {binding stretch}} continue
    if {![dict exists $rowstate $id]} { nq::die "row $id has no figure on netlist $gate" }
    lassign [dict get $rowstate $id] v wm wf
    append summary "$design\t$id\t[dict get $r kind]\t$v\t$wf\t$runkind\n"
    if {[dict get $r kind] eq "stretch"} {
        puts "stretch row (gates nothing): $design.$id: $v, $wf"
        continue
    }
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
