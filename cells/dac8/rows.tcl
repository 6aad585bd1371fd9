# dac8: how its block rows (spec/table.tsv) are computed from its benches' results; sourced by
# flow/check.tcl, which judges every row by its relation and limit. Each row_<id> is called once
# per netlist and run of its bench(es) (rows::bench_of). The transfer rows read the 256-code
# transfer the bench code built (select 'rec', weight cNNN: iout, iout_b); the operating-point rows
# read the exact operating points (select lo or hi, weight the code).
namespace eval rows {}

proc rows::bench_tsv {} {
    set b {}
    foreach r [nq::read_tsv [file join [nq::celldir dac8] bench.tsv]] { dict set b [dict get $r item] [dict get $r value] }
    return $b
}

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

# The exact settings of a run: {level code} pairs (bench dc: the code classes and check codes at the
# low output level, codes_hi at the high one; bench mc: codes_mc at the low level).
proc rows::settings {c} {
    set b [rows::bench_tsv]
    if {[string match mc* $c]} { return [lmap x [dict get $b codes_mc] {list lo $x}] }
    set out [lmap x [concat [dict get $b codes_class] [dict get $b codes_check]] {list lo $x}]
    foreach x [dict get $b codes_hi] { lappend out [list hi $x] }
    return $out
}
proc rows::w {code} { return c[format %03d $code] }

# The built transfer of one output: list of 256 values, code 0 first.
proc rows::transfer {n c port} {
    set out {}
    for {set k 0} {$k < 256} {incr k} { lappend out [check::m $n $c rec [rows::w $k] - $port] }
    return $out
}
# The end-point LSB of a transfer (iout rises with the code, iout_b falls).
proc rows::lsb {t} {
    set l [expr {([lindex $t 255] - [lindex $t 0]) / 255.0}]
    if {$l <= 0} { error "the transfer does not rise from code 0 to code 255 (end-point LSB $l A)" }
    return $l
}

# A complete run: every exact setting with its quantities, every HBT and MOSFET count, the transfer
# at all 256 codes for both outputs, no setting the bench does not have and no quantity the bench
# code does not write. One pass over the run's measurements (a lookup per name would scan them all
# each time).
proc rows::complete {bench n c} {
    global M
    set settings [rows::settings $c]
    set nhbt [check::hbt_count dac8]
    if {$nhbt < 1} { error "no HBT in the schematic of dac8" }
    set idx {}
    foreach k [array names M "$n,$c,*"] {
        set parts [split $k ,]
        if {[llength $parts] != 6} { error "measurement name with a comma: $k" }
        lassign $parts - - sel w f q
        if {$f ne "-"} { error "$sel/$w/$q: a frequency ($f) in a DC result" }
        dict lappend idx $sel/$w $q
    }
    set want {}
    foreach s $settings {
        lassign $s lvl code
        set key $lvl/[rows::w $code]
        dict set want $key 1
        if {![dict exists $idx $key]} { error "$key: no measurement" }
        set qs [dict get $idx $key]
        foreach q {iout iout_b supply_a soa_warnings logic_mismatch mos_count} {
            if {$q ni $qs} { error "$key: no $q" }
        }
        foreach q {vgs vgd vgb vds vdb vsb} {
            if {[llength [lsearch -all -glob $qs mos_$q:*]] != 1 || [llength [lsearch -all -glob $qs mos_margin_$q:*]] != 1} {
                error "$key: no single least-margin MOSFET for $q"
            }
        }
        foreach kind {vce vbe vbc} {
            set here [llength [lsearch -all -glob $qs $kind:*]]
            if {$here != $nhbt} { error "$key: $here HBTs with $kind, the design has $nhbt" }
        }
        # nothing else: a name the bench code does not write is a garbled result
        foreach q $qs {
            if {$q in {iout iout_b supply_a soa_warnings logic_mismatch mos_count}} continue
            if {[regexp {^(mos_(margin_)?(vgs|vgd|vgb|vds|vdb|vsb)|vce|vbe|vbc):\S+$} $q]} continue
            error "$key: quantity $q is not one the bench writes"
        }
    }
    for {set k 0} {$k < 256} {incr k} {
        set key rec/[rows::w $k]
        dict set want $key 1
        if {![dict exists $idx $key] || [lsort [dict get $idx $key]] ne {iout iout_b}} {
            error "$key: the built transfer holds [expr {[dict exists $idx $key] ? [lsort [dict get $idx $key]] : {nothing}}], not iout and iout_b"
        }
    }
    set extra [lsort [lmap k [dict keys $idx] {expr {[dict exists $want $k] ? [continue] : $k}}]]
    if {$extra ne ""} { error "settings the bench does not have: $extra" }
}

# Figures the cross-check must have compared for netlist n over the corner runs: both outputs at
# all 256 codes of the built transfer and at every exact setting.
proc rows::crosscheck_need {n runs} {
    set total 0
    foreach c $runs { incr total [expr {2 * 256 + 2 * [llength [rows::settings $c]]}] }
    return $total
}

# ---- the transfer rows ------------------------------------------------------------------------------
proc rows::row_dac_monotonic {n c} {
    set t [rows::transfer $n $c iout]
    set l [rows::lsb $t]
    set steps {}
    for {set k 1} {$k < 256} {incr k} { lappend steps [expr {([lindex $t $k] - [lindex $t [expr {$k - 1}]]) / $l}] }
    lassign [nq::argmin $steps] v i
    check::item dac_monotonic - $c - $n $v "least step of iout, code [expr {$i}] to [expr {$i + 1}], end-point LSB [format %.5g $l] A"
}
proc rows::row_dac_dnl_block {n c} {
    set t [rows::transfer $n $c iout]
    set l [rows::lsb $t]
    set d {}
    for {set k 1} {$k < 256} {incr k} { lappend d [expr {abs(([lindex $t $k] - [lindex $t [expr {$k - 1}]]) / $l - 1.0)}] }
    lassign [nq::argmax $d] v i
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
