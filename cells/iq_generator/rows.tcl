# iq_generator: how its block rows (spec/table.tsv) are computed from its benches' results;
# sourced by flow/check.tcl, which judges every row by its relation and limit. Each row_<id>
# is called once per netlist and run of its bench (rows::bench_of). I = v(i_p) - v(i_n),
# Q = v(q_p) - v(q_n); si, sq their transfers from the differential source (bench_ac.cir).
# Sense: Q lags I, phase(I) - phase(Q) = +90 deg (the core's quadrant map assumes it).
namespace eval rows {
    # the Monte Carlo rows' frequency (spec/table.tsv: typ, 19.0 GHz)
    variable mc_freq 19.0
}

proc rows::bench_of {} {
    return [dict create iq_phase_balance ac iq_amplitude_balance ac iq_sense ac iq_loss ac \
                mc_iq_phase_balance mc mc_iq_amplitude_balance mc]
}

# A complete run: si and sq, gain and phase, at every frequency, the DC levels, and nothing of
# another setting (the bench has one setting a run).
proc rows::complete {bench n c} {
    foreach f $::freqs { foreach q {si_db si_deg sq_db sq_deg} { check::m $n $c - - $f $q } }
    foreach node {in_p in_n i_p i_n q_p q_n} { check::m $n $c - - - v_$node }
    global M
    foreach k [array names M "$n,$c,*"] {
        lassign [split $k ,] - - sel w
        if {$sel ne "-" || $w ne "-"} { error "a setting $sel/$w the bench does not have" }
    }
    if {$rows::mc_freq ni $::freqs} { error "the Monte Carlo rows' frequency $rows::mc_freq GHz is not a band frequency" }
}

# Points the cross-check must have compared for netlist n over the corner runs: si and sq, gain
# and phase, at every frequency.
proc rows::crosscheck_need {n runs} {
    return [expr {4 * [llength $::freqs] * [llength $runs]}]
}

# phase(I) - phase(Q) folded into (-180, 180]
proc rows::iq_phase {n c f} {
    return [nq::wrap [expr {[check::m $n $c - - $f si_deg] - [check::m $n $c - - $f sq_deg]}] -180]
}
proc rows::phase_balance {id n c f} {
    check::item $id - $c $f $n [expr {abs([nq::wrap [expr {[rows::iq_phase $n $c $f] - 90.0}] -180])}] ""
}
proc rows::amplitude_balance {id n c f} {
    check::item $id - $c $f $n [expr {abs([check::m $n $c - - $f si_db] - [check::m $n $c - - $f sq_db])}] ""
}
proc rows::row_iq_phase_balance {n c} { foreach f $::freqs { rows::phase_balance iq_phase_balance $n $c $f } }
proc rows::row_iq_amplitude_balance {n c} { foreach f $::freqs { rows::amplitude_balance iq_amplitude_balance $n $c $f } }
proc rows::row_iq_sense {n c} {
    foreach f $::freqs { check::item iq_sense - $c $f $n [rows::iq_phase $n $c $f] "phase(I) - phase(Q)" }
}
proc rows::row_iq_loss {n c} {
    foreach f $::freqs {
        check::item iq_loss i $c $f $n [check::m $n $c - - $f si_db] "20 log |S21| to I"
        check::item iq_loss q $c $f $n [check::m $n $c - - $f sq_db] "20 log |S21| to Q"
    }
}
proc rows::row_mc_iq_phase_balance {n c} { rows::phase_balance mc_iq_phase_balance $n $c $rows::mc_freq }
proc rows::row_mc_iq_amplitude_balance {n c} { rows::amplitude_balance mc_iq_amplitude_balance $n $c $rows::mc_freq }
