# budget.tcl: the core's supply budget against the 25 mA row (section d of the report).
#   tclsh analysis/budget.tcl --out DIR [--workers N]
# Adds, per corner, what the core draws from the 2.5 V rail: four VGA slices with the
# chosen steering interface, their four mirror references, four DACs and their bias
# branches (all from the DAC section's figures, build/analysis/dac/figures.tsv), the
# output subtractor and buffer, and the bias distribution. The last two are allotments
# (the blocks do not exist yet): each is written as such, with its source.
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval nq {}

# Allotments for blocks not yet designed (mA), with where the number comes from.
set nq::allot {
    subtractor_buffer {5.0 "allotment: a schematic sketch of a gain pair and an output pair drew 4.7 to 4.9 mA (../shared/notes/design-probes.md, not the project's figure); block_output_subtractor does not exist yet"}
    bias {0.5 "allotment: the master reference and the mirror branches that hand its current to the slices' 0.3 mA references and the DACs' bias branches (those two are counted above); not designed yet"}
}

# The budget of one corner: list of {item count each_mA note}; the total is the sum
# of count x each. Every number is checked to be finite and not negative.
proc nq::budget_lines {slice_mA ibias_mA dac_mA dacref_mA} {
    set lines [list \
        [list "VGA slice with steering interface (worst code and select)" 4 $slice_mA "DAC section, ngspice"] \
        [list "slice mirror reference (ibias)" 4 $ibias_mA "DAC section"] \
        [list "DAC output current (worst code)" 4 $dac_mA "DAC section"] \
        [list "DAC bias branch" 4 $dacref_mA "DAC section"]]
    foreach k {subtractor_buffer bias} {
        lassign [dict get $nq::allot $k] mA note
        lappend lines [list [dict get {subtractor_buffer "output subtractor and buffer" bias "bias distribution"} $k] 1 $mA $note]
    }
    foreach l $lines {
        set v [nq::num [lindex $l 2] [lindex $l 0]]
        if {$v < 0} { error "negative current for [lindex $l 0]: $v" }
    }
    return $lines
}
proc nq::budget_total {lines} {
    set t 0.0
    foreach l $lines { set t [expr {$t + [lindex $l 1] * [lindex $l 2]}] }
    return $t
}

if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    set o [nq::section_args $argv]
    set dir [dict get $o out]
    set limit 25.0
    foreach r [nq::read_tsv [file join [nq::root] spec table.tsv]] {
        if {[dict get $r block] eq "core" && [dict get $r id] eq "supply_current"} { set limit [nq::num [dict get $r limit] "supply_current limit"] }
    }
    set corners {typ slow fast}
    if {[catch {
        set ibias [nq::analysis_figure dac ibias_ref_mA]
        set dacI [nq::analysis_figure dac dac_supply_mA]
        set dacref [nq::analysis_figure dac dac_ref_mA]
        set lsb [nq::analysis_figure dac dac_lsb_uA]
        set lsb35 [nq::analysis_figure dac lsb35_core_total_mA]
        foreach c $corners { dict set slice $c [nq::analysis_figure dac slice_supply_mA_$c] }
    } err]} { nq::die "budget: $err" }

    set md "## Supply budget (2.5 V rail, against the 25 mA row)\n\n"
    append md "Per corner, from the DAC section's ngspice figures (one slice with the chosen interface at its\n"
    append md "worst code and select; DAC at [nq::f $lsb 1] uA LSB) and two allotments for blocks not yet designed.\n\n"
    append md "| item | count | typ mA | slow mA | fast mA | source |\n|---|---|---|---|---|---|\n"
    set per {}
    foreach c $corners {
        dict set per $c [nq::budget_lines [dict get $slice $c] $ibias $dacI $dacref]
        dict set total $c [nq::budget_total [dict get $per $c]]
    }
    set n [llength [dict get $per typ]]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex [dict get $per typ] $i]
        append md "| [lindex $l 0] | [lindex $l 1] |"
        foreach c $corners { append md " [nq::f [lindex [dict get $per $c] $i 2] 3] |" }
        append md " [lindex $l 3] |\n"
    }
    append md "| **total** | |"
    foreach c $corners { append md " **[nq::f [dict get $total $c] 2]** |" }
    append md " count x each, added |\n\n"
    lassign [nq::argmax [lmap c $corners {dict get $total $c}]] worst wi
    set wc [lindex $corners $wi]
    set margin [expr {$limit - $worst}]
    lassign [nq::judge $worst <= $limit] verdict
    append md "Worst corner: $wc, [nq::f $worst 2] mA against the row's $limit mA: margin [nq::f $margin 2] mA ($verdict as an estimate;\n"
    append md "the row is judged on the extracted core). At the specification's 35 uA LSB the DAC section's best\n"
    append md "attempt puts the core at [nq::f $lsb35 1] mA.\n"
    set figs {}
    foreach c $corners { lappend figs [list total_${c}_mA [format %.6g [dict get $total $c]] mA "budget, $c"] }
    lappend figs [list total_worst_mA [format %.6g $worst] mA "worst corner $wc"]
    lappend figs [list margin_worst_mA [format %.6g $margin] mA "25 mA row less the worst total"]
    lappend figs [list allot_subtractor_buffer_mA [lindex [dict get $nq::allot subtractor_buffer] 0] mA "allotment"]
    lappend figs [list allot_bias_mA [lindex [dict get $nq::allot bias] 0] mA "allotment"]
    nq::write_figures $dir $figs
    nq::spit [file join $dir section.md] $md
}
