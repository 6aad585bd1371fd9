# dac_arrays: how its block rows (spec/table.tsv) are computed from its bench's results; sourced by
# flow/check.tcl, which judges every row by its relation and limit. Each row_<id> is called once
# per netlist and run of its benches (dc: extracted at every corner; dc_schematic: the schematic at
# typ). A run holds the four arrays (cells/dac_arrays/arrays.tsv) at the same codes; each array's
# transfer at all 256 codes is built as dac8's (select 'rec', weight cNNN, quantity the output
# port: iout_ip, iout_b_ip, ...). A row's item of a run is its worst array, by the row's own
# relation and limit (check::worst), and its note names that array.
namespace eval rows {
    variable design dac_arrays
}
source [file join [nq::celldir dac8] array_rows.tcl]

# rows judged per netlist and run: id -> benches
proc rows::bench_of {} {
    set d {}
    foreach id {dac_dnl dac_monotonic dac_full_scale dac_supply_current} { dict set d $id {dc dc_schematic} }
    return $d
}

# The worst abs DNL of each array's iout (the stretch row; dac8's Monte Carlo runs are its own
# rows' business, cells/dac8/rows.tcl).
proc rows::row_dac_dnl {n c} {
    set cands {}
    foreach a [rows::arrays] {
        lassign [rows::worst_dnl [rows::transfer $n $c [dict get $a iout]]] v i
        lappend cands [list $v "array [dict get $a name]: worst abs DNL of [dict get $a iout], code $i to [expr {$i + 1}]"]
    }
    check::worst dac_dnl $c $n $cands
}
proc rows::row_dac_monotonic {n c} {
    set cands {}
    foreach a [rows::arrays] {
        lassign [rows::least_step [rows::transfer $n $c [dict get $a iout]]] v i l
        lappend cands [list $v "array [dict get $a name]: least step of [dict get $a iout], code $i to [expr {$i + 1}], end-point LSB [format %.5g $l] A"]
    }
    check::worst dac_monotonic $c $n $cands
}
proc rows::row_dac_full_scale {n c} {
    set fs [dict get [rows::bench_tsv] fs_design_A]
    set cands {}
    foreach a [rows::arrays] {
        set i [check::m $n $c rec [rows::w 255] - [dict get $a iout]]
        lappend cands [list [expr {100.0 * ($i / $fs - 1.0)}] "array [dict get $a name]: [dict get $a iout] at code 255 [format %.6g $i] A against [format %.6g $fs] A"]
    }
    check::worst dac_full_scale $c $n $cands
}
# the four arrays together: each setting's supply_a holds every output, the shared reference, the
# cascode bases and the logic supply
proc rows::row_dac_supply_current {n c} { check::supply_max dac_supply_current $n $c supply_a }
