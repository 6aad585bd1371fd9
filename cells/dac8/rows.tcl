# dac8: how its block rows (spec/table.tsv) are computed from its benches' results; sourced by
# flow/check.tcl, which judges every row by its relation and limit. Each row_<id> is called once
# per netlist and run of its bench(es) (rows::bench_of). The transfer rows read the 256-code
# transfer the bench code built (select 'rec', weight cNNN: iout, iout_b); the operating-point rows
# read the exact operating points (select lo or hi, weight the code).
namespace eval rows {
    variable design dac8
}
# the bench.tsv and arrays.tsv readers, settings, transfers, completeness and cross-check count
# that dac8 shares with blocks of several arrays (one array here: iout, iout_b)
source [file join [nq::celldir dac8] array_rows.tcl]

# rows judged per netlist and run: id -> bench or benches
proc rows::bench_of {} {
    set d {}
    foreach id {dac_monotonic dac_dnl_block dac_inl dac_complement dac_full_scale dac_recon_check dac_logic_check} {
        dict set d $id {dc mc}
    }
    foreach id {mos_soa hbt_vce hbt_vbe hbt_vbc hbt_vbc_forward hbt_soa_warnings dac_supply_current} {
        dict set d $id dc
    }
    return $d
}

# ---- the transfer rows ------------------------------------------------------------------------------
proc rows::row_dac_monotonic {n c} {
    lassign [rows::least_step [rows::transfer $n $c iout]] v i l
    check::item dac_monotonic - $c - $n $v "least step of iout, code [expr {$i}] to [expr {$i + 1}], end-point LSB [format %.5g $l] A"
}
proc rows::row_dac_dnl_block {n c} {
    lassign [rows::worst_dnl [rows::transfer $n $c iout]] v i
    check::item dac_dnl_block - $c - $n $v "worst abs DNL of iout, code [expr {$i}] to [expr {$i + 1}]"
}
proc rows::row_dac_inl {n c} {
    set t [rows::transfer $n $c iout]
    set l [rows::lsb $t]
    set d {}
    for {set k 0} {$k < 256} {incr k} { lappend d [expr {abs(([lindex $t $k] - [lindex $t 0]) / $l - $k)}] }
    lassign [nq::argmax $d] v i
    check::item dac_inl - $c - $n $v "worst abs INL of iout (end-point line), code $i"
}
proc rows::row_dac_complement {n c} {
    set a [rows::transfer $n $c iout]
    set b [rows::transfer $n $c iout_b]
    set l [rows::lsb $a]
    set s [lmap x $a y $b {expr {$x + $y}}]
    lassign [nq::argmax $s] hi ih
    lassign [nq::argmin $s] lo il
    check::item dac_complement - $c - $n [expr {($hi - $lo) / $l}] "iout + iout_b greatest at code $ih, least at code $il"
}
proc rows::row_dac_full_scale {n c} {
    set fs [dict get [rows::bench_tsv] fs_design_A]
    set i [check::m $n $c rec [rows::w 255] - iout]
    check::item dac_full_scale - $c - $n [expr {100.0 * ($i / $fs - 1.0)}] "iout at code 255 [format %.6g $i] A against [format %.6g $fs] A"
}
# The built transfer against the exact operating points that were not its anchors: the check codes
# of a dc run, codes 0 and 255 of a Monte Carlo run (built with its corner's ratio).
proc rows::row_dac_recon_check {n c} {
    set b [rows::bench_tsv]
    set codes [expr {[string match mc* $c] ? [dict get $b codes_mc] : [dict get $b codes_check]}]
    set l [rows::lsb [rows::transfer $n $c iout]]
    set errs {}; set where {}
    foreach code $codes {
        foreach p {iout iout_b} {
            lappend errs [expr {abs([check::m $n $c rec [rows::w $code] - $p] - [check::m $n $c lo [rows::w $code] - $p]) / $l}]
            lappend where "$p at code $code"
        }
    }
    lassign [nq::argmax $errs] v i
    check::item dac_recon_check - $c - $n $v "built transfer against the exact op, worst: [lindex $where $i]"
}
proc rows::row_dac_logic_check {n c} { check::total dac_logic_check $n $c logic_mismatch }

# ---- the operating-point rows -----------------------------------------------------------------------
# the least margin (model limit less the terminal voltage's magnitude) of any MOSFET over every
# terminal pair and exact setting: no item over its limit means a margin >= 0
proc rows::row_mos_soa {n c} {
    set all {}
    foreach q {vgs vgd vgb vds vdb vsb} { lappend all {*}[check::m_all $n $c mos_margin_$q:*] }
    lassign [nq::argmin [lmap x $all {lindex $x 0}]] v i
    check::item mos_soa - $c - $n $v [lindex $all $i 1]
}
proc rows::row_hbt_vce {n c} { check::largest_abs hbt_vce $n $c vce:* }
proc rows::row_hbt_vbe {n c} { check::largest_abs hbt_vbe $n $c vbe:* }
proc rows::row_hbt_vbc {n c} { check::largest_abs hbt_vbc $n $c vbc:* }
# forward base-collector bias: vbc = vb - vc, positive when forward; the most positive
proc rows::row_hbt_vbc_forward {n c} { check::largest hbt_vbc_forward $n $c vbc:* }
proc rows::row_hbt_soa_warnings {n c} { check::total hbt_soa_warnings $n $c soa_warnings }
proc rows::row_dac_supply_current {n c} { check::supply_max dac_supply_current $n $c supply_a }
