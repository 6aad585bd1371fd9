# vga_slice: the cell's code for its bench (bench_sp.cir), sourced by flow/sim.tcl into
# namespace cell. The settings: both selects (straight: sel_p high; crossed: sel_n high) at
# seven weights, hi, m1..m5, lo (vctl from bench.tsv's hi end to its lo end, evenly spaced).
namespace eval cell {
    variable selects {straight crossed}
}

# bench.tsv's items, every one the bench needs present.
proc cell::settings {} {
    set path [file join [nq::celldir vga_slice] bench.tsv]
    set b {}
    foreach r [nq::read_tsv $path] { dict set b [dict get $r item] [dict get $r value] }
    foreach k {vb2_V vin_cm_V sel_on_V sel_off_V ibias_A vctl_min_V vctl_max_V hi_weight_end
               weight_points_between vout_guess_V vbe_guess_V ibias_guess_V op_itl1 op_itl2} {
        if {![dict exists $b $k]} { error "$path: item $k missing" }
    }
    return $b
}

# Weight points: {hi vctl m1 vctl ... lo vctl}, control voltages as the deck writes them (%.6g).
proc cell::weights {b} {
    set vmin [dict get $b vctl_min_V]
    set vmax [dict get $b vctl_max_V]
    set k [dict get $b weight_points_between]
    switch -- [dict get $b hi_weight_end] {
        min { set vhi $vmin; set vlo $vmax }
        max { set vhi $vmax; set vlo $vmin }
        default { error "bench.tsv: hi_weight_end must be min or max" }
    }
    set w [list hi [nq::fmt $vhi]]
    for {set i 1} {$i <= $k} {incr i} { lappend w m$i [nq::fmt [expr {$vhi + ($vlo - $vhi) * $i / ($k + 1.0)}]] }
    lappend w lo [nq::fmt $vlo]
    return $w
}

# The deck's own values must be bench.tsv's: the deck is the text a designer runs by hand,
# bench.tsv the values the hand analysis and this code use.
proc cell::check_deck {bench text} {
    set b [cell::settings]
    set w [cell::weights $b]
    if {![regexp -line {^set weights = \( (.*) \)$} $text -> names] || [nq::words $names] ne [dict keys $w]} {
        error "'set weights = ( ... )' is not '[dict keys $w]' (bench.tsv)"
    }
    if {![regexp -line {^set vctls = \( (.*) \)$} $text -> vs] || [llength [nq::words $vs]] != [dict size $w]} {
        error "'set vctls = ( ... )' does not list [dict size $w] values"
    }
    foreach v [nq::words $vs] want [dict values $w] {
        if {$v != $want} { error "vctl $v in the deck, bench.tsv gives $want" }
    }
    foreach {name want} [list sel_p_v [dict get $b sel_on_V] sel_n_v [dict get $b sel_off_V] vctl_v [dict get [cell::weights $b] hi]] {
        if {[nq::deck_param $text $name] != $want} { error ".param $name=[nq::deck_param $text $name], bench.tsv gives $want" }
    }
    foreach {re want what} [list {^Vvb2 vb2 0 (\S+)$} vb2_V vb2 {^Vcm incm 0 (\S+)$} vin_cm_V "input common mode" \
                                {^Ibias 0 ibias (\S+)$} ibias_A ibias] {
        if {![regexp -line $re $text -> v] || $v != [dict get $b $want]} { error "$what in the deck is not bench.tsv's $want" }
    }
    foreach {- a b} [regexp -all -inline -line {^\s*alterparam sel_([pn])_v = (\S+)$} $text] {
        if {$b != [dict get [cell::settings] sel_on_V] && $b != [dict get [cell::settings] sel_off_V]} {
            error "alterparam sel_${a}_v = $b is neither select level of bench.tsv"
        }
    }
    if {[nq::deck_param $text sel_p_v] == [nq::deck_param $text sel_n_v]} { error "both selects at one level" }
}

# Op starting guesses and the tail-current probes, in the DUT's own names. The guesses: every
# HBT emitter node at the highest (base - vbe_guess) over the HBTs that have it as emitter,
# propagated from the forced nodes; an emitter whose base follows the setting (a select or the
# control) gets an expression of the deck's setting parameters, so that each setting starts from
# the guesses a deck of its own would have; outputs at vout_guess, the mirror gate at ibias_guess
# (left at 0 V, the first iterations blow up the HBTs' self-heating at slow).
proc cell::hints {bench netlist dut} {
    set b [cell::settings]
    set flat [dict get $dut flat]
    if {![llength [dict get $flat hbt]]} { error "no npn13G2 in the $netlist netlist" }
    set cm [dict get $b vin_cm_V]
    set forced [dict create vcc [dict get [nq::conditions] supply_voltage_V] 0 0 in_p $cm in_n $cm sel_p sel_p_v sel_n sel_n_v vctl vctl_v vb2 [dict get $b vb2_V]]
    set guess [dict create out_p [dict get $b vout_guess_V] out_n [dict get $b vout_guess_V] ibias [dict get $b ibias_guess_V]]
    set ns {}
    dict for {node v} [nq::emitter_guess_exprs $forced $guess [dict get $flat hbt] [dict get $b vbe_guess_V]] {
        if {![regexp {^[^\s(),=]+$} $node]} { error "node name '$node' is not usable in .nodeset" }
        lappend ns "v($node)=$v"
    }
    return ".nodeset [join $ns]\n.save all [join [cell::tail_vectors $flat]]"
}

# The drain-current vectors of the MOS fingers on the input HBTs' common emitter (the tail).
proc cell::tail_vectors {flat} {
    set tails {}
    foreach h [dict get $flat hbt] {
        lassign $h dev c b e
        if {$b in {in_p in_n}} { lappend tails $e }
    }
    set vecs {}
    foreach m [dict get $flat mos] {
        lassign $m dev model d g s bb
        # extraction may name either diffusion of a finger drain or source: a finger counts
        # when exactly one of them is on the tail
        if {($d in $tails) != ($s in $tails)} {
            lappend vecs "@n.xdut.$dev.[dict get $nq::kit_mos_inner $model]\[ids\]"
        }
    }
    if {![llength $vecs]} { error "no MOS device drains the emitters of the input HBTs (tail not found)" }
    return $vecs
}

proc cell::hbt_nodes {flat} {
    set nodes {}
    foreach h [dict get $flat hbt] {
        foreach n [lrange $h 1 3] { if {$n ne "0" && $n ni $nodes} { lappend nodes $n } }
    }
    return $nodes
}

# Measurements of one run (one corner): every setting's DC (HBT terminal voltages, tail and
# supply current, the control voltage, the model's SOA warnings) and S21, S11, S22 at the band's
# frequencies, and its Touchstone file present.
proc cell::measure {bench netlist run dir dut log} {
    variable selects
    set b [cell::settings]
    set flat [dict get $dut flat]
    set freqs [dict get [nq::conditions] frequencies_GHz]
    set supply_v [dict get [nq::conditions] supply_voltage_V]
    set corner [dict get $run name]
    set bylog [nq::log_by_setting $log]
    set m {}
    foreach sel $selects {
        foreach {weight vctl} [cell::weights $b] {
            set tag [list $netlist $corner $sel $weight]
            set s ${sel}_$weight
            if {![dict exists $bylog $s]} { error "the log shows no setting $s (echo SETTING $s)" }
            set path [file join $dir op_$s.dat]
            set opd [nq::read_wrdata $path 0]
            set volt {0 0}
            foreach node [cell::hbt_nodes $flat] {
                set v [nq::get $opd $node $path]
                if {[llength $v] != 1} { error "$path: op data has [llength $v] rows" }
                dict set volt $node [lindex $v 0]
            }
            set vcc [lindex [nq::get $opd vcc $path] 0]
            if {abs($vcc - $supply_v) > 1e-9} { error "$path: v(vcc) = $vcc, the supply is $supply_v V (spec/operating.tsv)" }
            set tail 0.0
            # PSP reports a positive ids whichever diffusion is on the tail: add magnitudes
            foreach vec [cell::tail_vectors $flat] { set tail [expr {$tail + abs([lindex [nq::get $opd $vec $path] 0])}] }
            # a source's branch current flows into its + node from the circuit: the supply delivers -i
            set supply [expr {-[lindex [nq::get $opd vcc#branch $path] 0]}]
            lappend m [list {*}$tag - tail_a [format %.9g $tail]]
            lappend m [list {*}$tag - supply_a [format %.9g $supply]]
            lappend m [list {*}$tag - vctl_v [format %.9g [lindex [nq::get $opd vctl $path] 0]]]
            foreach h [dict get $flat hbt] {
                lassign $h dev c bn e
                set vc [dict get $volt $c]; set vb [dict get $volt $bn]; set ve [dict get $volt $e]
                lappend m [list {*}$tag - vce:$dev [format %.6f [expr {$vc - $ve}]]]
                lappend m [list {*}$tag - vbe:$dev [format %.6f [expr {$vb - $ve}]]]
                lappend m [list {*}$tag - vbc:$dev [format %.6f [expr {$vb - $vc}]]]
            }
            # the kit model's own SOA check (.option warn=1) names each HBT beyond a limit
            lappend m [list {*}$tag - soa_warnings [llength [nq::soa_flagged [dict get $bylog $s]]]]

            set path [file join $dir ac_$s.dat]
            set acd [nq::read_wrdata $path 1]
            nq::check_freqs [dict get $acd scale] $freqs $path
            foreach g $freqs s21 [nq::get $acd s21ac $path] {
                lappend m [list {*}$tag $g s21_db [format %.6f [nq::db $s21]]]
                lappend m [list {*}$tag $g s21_deg [format %.6f [nq::deg $s21]]]
            }
            set path [file join $dir sp_$s.dat]
            set spd [nq::read_wrdata $path 1]
            nq::check_freqs [dict get $spd scale] $freqs $path
            foreach g $freqs s11 [nq::get $spd s_1_1 $path] s22 [nq::get $spd s_2_2 $path] {
                set s22db [nq::db $s22]
                # the output is a resistor load behind switches: |S22| above 1 means a balun sign error
                if {$s22db > 0.0} { error "$path: S22 = [format %.2f $s22db] dB at $g GHz, above 0 dB (bench balun wrong?)" }
                lappend m [list {*}$tag $g s11_db [format %.6f [nq::db $s11]]]
                lappend m [list {*}$tag $g s22_db [format %.6f $s22db]]
            }
            nq::need_file [file join $dir vga_slice_${netlist}_${corner}_$s.s2p] "Touchstone file"
        }
    }
    if {[dict size $bylog] != [llength $selects] * [dict size [cell::weights $b]]} {
        error "the log shows [dict size $bylog] settings, the bench has [expr {[llength $selects] * [dict size [cell::weights $b]]}]"
    }
    return $m
}
