# iq_generator: the cell's code for its bench (bench_ac.cir), sourced by flow/sim.tcl into
# namespace cell. One setting per run: the I and Q transfers si, sq at the band's frequencies.

# The loads' bias in the deck must be vga_slice's bench bias (cells/vga_slice/bench.tsv): the
# I/Q generator is judged into the input pairs as the slice's own bench runs them.
proc cell::check_deck {bench text} {
    set b {}
    foreach r [nq::read_tsv [file join [nq::celldir vga_slice] bench.tsv]] { dict set b [dict get $r item] [dict get $r value] }
    set hi [expr {[dict get $b hi_weight_end] eq "min" ? [dict get $b vctl_min_V] : [dict get $b vctl_max_V]}]
    foreach {re want what} [list {^Vsel_p sel_p 0 (\S+)$} [dict get $b sel_on_V] "select on level" \
                                {^Vsel_n sel_n 0 (\S+)$} [dict get $b sel_off_V] "select off level" \
                                {^Vvctl vctl 0 (\S+)$} $hi "control at the highest weight" \
                                {^Vvb2 vb2 0 (\S+)$} [dict get $b vb2_V] "cascode base" \
                                {^Vcm cm 0 (\S+)$} [dict get $b vin_cm_V] "input common mode"] {
        if {![regexp -line $re $text -> v] || $v != $want} { error "$what of the loads is not vga_slice's bench.tsv value $want" }
    }
    set refs [regexp -all -inline -line {^Iref_\S+ 0 \S+ (\S+)$} $text]
    if {[llength $refs] != 8} { error "four load references Iref_* expected, found [expr {[llength $refs] / 2}]" }
    foreach {- v} $refs { if {$v != [dict get $b ibias_A]} { error "a load reference is $v A, vga_slice's bench.tsv gives [dict get $b ibias_A]" } }
    set vcc [dict get [nq::conditions] supply_voltage_V]
    if {![regexp -line {^Vcc vcc 0 (\S+)$} $text -> v] || $v != $vcc} { error "the loads' supply is not $vcc V (spec/operating.tsv)" }
}

# Measurements of one run: I and Q transfers (dB, deg) at every frequency, the DC levels of the
# outputs (common mode into the VGA bases) and the supply of the loads as the op found it.
proc cell::measure {bench netlist run dir dut log} {
    set freqs [dict get [nq::conditions] frequencies_GHz]
    set name [dict get $run name]
    set tag [list $netlist $name - -]
    set m {}
    set path [file join $dir op.dat]
    set opd [nq::read_wrdata $path 0]
    set v {}
    foreach node {in_p in_n i_p i_n q_p q_n vcc} {
        set x [nq::get $opd v($node) $path]
        if {[llength $x] != 1} { error "$path: op data has [llength $x] rows" }
        dict set v $node [lindex $x 0]
    }
    set vcc [dict get [nq::conditions] supply_voltage_V]
    if {abs([dict get $v vcc] - $vcc) > 1e-9} { error "$path: v(vcc) = [dict get $v vcc], the supply is $vcc V" }
    foreach node {in_p in_n i_p i_n q_p q_n} { lappend m [list {*}$tag - v_$node [format %.6f [dict get $v $node]]] }
    set path [file join $dir ac.dat]
    set acd [nq::read_wrdata $path 1]
    nq::check_freqs [dict get $acd scale] $freqs $path
    foreach g $freqs si [nq::get $acd si $path] sq [nq::get $acd sq $path] {
        lappend m [list {*}$tag $g si_db [format %.6f [nq::db $si]]]
        lappend m [list {*}$tag $g si_deg [format %.6f [nq::deg $si]]]
        lappend m [list {*}$tag $g sq_db [format %.6f [nq::db $sq]]]
        lappend m [list {*}$tag $g sq_deg [format %.6f [nq::deg $sq]]]
    }
    nq::need_file [file join $dir nodes.dat] "node voltages for the cross-check"
    return $m
}
