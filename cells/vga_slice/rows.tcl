# vga_slice: how its block rows (spec/table.tsv) are computed from its bench's results;
# sourced by flow/check.tcl, which judges every row by its relation and limit. Each row_<id>
# is called once per netlist and run of its bench (rows::bench_of) and adds items
# {id term run freq netlist figure note} with check::item.
namespace eval rows {
    variable selects {straight crossed}
}

# rows judged per netlist and run: id -> bench (cells/vga_slice/benches.tsv)
proc rows::bench_of {} {
    set d {}
    foreach id {slice_sense slice_polarity_phase slice_polarity_gain slice_weight_range
                slice_tail_constancy hbt_vce hbt_vbe hbt_vbc hbt_vbc_forward hbt_soa_warnings supply_current} {
        dict set d $id sp
    }
    return $d
}

# The settings a complete run holds: both selects at every weight of the bench (hi, m1..mK, lo).
proc rows::settings {} {
    set b {}
    foreach r [nq::read_tsv [file join [nq::celldir vga_slice] bench.tsv]] { dict set b [dict get $r item] [dict get $r value] }
    set k [dict get $b weight_points_between]
    set w [list hi]
    for {set i 1} {$i <= $k} {incr i} { lappend w m$i }
    lappend w lo
    set out {}
    foreach sel $rows::selects { foreach x $w { lappend out $sel/$x } }
    return $out
}

# A complete run: every setting with its DC quantities and S21 at every frequency, every HBT of
# the design in each setting, and no setting the bench does not have. A largest or least value
# over an incomplete set is never judged.
proc rows::complete {bench n c} {
    set settings [rows::settings]
    set nhbt [check::hbt_count vga_slice]
    if {$nhbt < 1} { error "no HBT in the schematic of vga_slice" }
    set devs {}
    foreach s $settings {
        lassign [split $s /] sel w
        foreach q {tail_a supply_a soa_warnings} { check::m $n $c $sel $w - $q }
        foreach f $::freqs { check::m $n $c $sel $w $f s21_db; check::m $n $c $sel $w $f s21_deg }
        foreach kind {vce vbe vbc} {
            set here [check::names $n $c $sel $w $kind:*]
            if {[llength $here] != $nhbt} { error "$sel/$w: [llength $here] HBTs with $kind, the design has $nhbt" }
            if {[dict exists $devs $kind] && [dict get $devs $kind] ne $here} {
                error "$sel/$w: the HBTs with $kind differ from another setting's"
            }
            dict set devs $kind $here
        }
    }
    global M
    set extra [lsort -unique [lmap k [array names M "$n,$c,*"] {
        lassign [split $k ,] - - sel w
        expr {"$sel/$w" in $settings ? [continue] : "$sel/$w"}
    }]]
    if {$extra ne ""} { error "settings the bench does not have: $extra" }
}

# Figures the cross-check must have compared for netlist n: S21 gain and phase of every setting
# at every frequency and corner run.
proc rows::crosscheck_need {n runs} {
    return [expr {[llength [rows::settings]] * [llength $::freqs] * 2 * [llength $runs]}]
}

proc rows::row_slice_sense {n c} {
    foreach f $::freqs {
        check::item slice_sense straight $c $f $n [nq::wrap [check::m $n $c straight hi $f s21_deg] -180] ""
        check::item slice_sense crossed $c $f $n [nq::wrap [check::m $n $c crossed hi $f s21_deg] -90] ""
    }
}
proc rows::row_slice_polarity_phase {n c} {
    foreach f $::freqs {
        set d [expr {[check::m $n $c crossed hi $f s21_deg] - [check::m $n $c straight hi $f s21_deg] - 180.0}]
        check::item slice_polarity_phase - $c $f $n [expr {abs([nq::wrap $d -180])}] ""
    }
}
proc rows::row_slice_polarity_gain {n c} {
    foreach f $::freqs {
        check::item slice_polarity_gain - $c $f $n [expr {abs([check::m $n $c crossed hi $f s21_db] - [check::m $n $c straight hi $f s21_db])}] ""
    }
}
proc rows::row_slice_weight_range {n c} {
    foreach f $::freqs {
        set ranges {}
        foreach sel $rows::selects {
            lappend ranges [expr {[check::m $n $c $sel hi $f s21_db] - [check::m $n $c $sel lo $f s21_db]}]
        }
        lassign [nq::argmin $ranges] worst i
        check::item slice_weight_range - $c $f $n $worst "worse select [lindex $rows::selects $i]"
    }
}
proc rows::row_slice_tail_constancy {n c} {
    set v [lmap x [check::m_all $n $c tail_a] {lindex $x 0}]
    check::item slice_tail_constancy - $c - $n [nq::spread_pct $v] "[llength $v] settings"
}
proc rows::row_hbt_vce {n c} { check::largest_abs hbt_vce $n $c vce:* }
proc rows::row_hbt_vbe {n c} { check::largest_abs hbt_vbe $n $c vbe:* }
proc rows::row_hbt_vbc {n c} { check::largest_abs hbt_vbc $n $c vbc:* }
# forward base-collector bias: vbc = vb - vc, positive when forward; the most positive
proc rows::row_hbt_vbc_forward {n c} { check::largest hbt_vbc_forward $n $c vbc:* }
proc rows::row_hbt_soa_warnings {n c} { check::total hbt_soa_warnings $n $c soa_warnings }
proc rows::row_supply_current {n c} { check::supply_max supply_current $n $c supply_a }
