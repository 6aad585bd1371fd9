# run.tcl: the supply-budget and floor-plan sections (analysis/budget.tcl, analysis/area.tcl) on planted
# figures of the sections they read.
#   tclsh tests/cases/budget_area/run.tcl
# Each case lays out build/tests/budget_area/<case>/analysis/{dac,polyphase}/figures.tsv and
# <case>/vga_slice/results/area.tsv, runs the section with --out <case>/analysis/<section> and checks its
# figures against a sum computed here, or its failure message.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] flow lib judge.tcl]
source [file join [nq::root] analysis lib.tcl]
source [file join [nq::root] analysis area.tcl]

set work [file join [nq::root] build tests budget_area]
file delete -force $work

set dac_good {ibias_ref_mA 0.3 dac_supply_mA 1.275 dac_ref_mA 0.05 dac_lsb_uA 5 lsb35_core_total_mA 52.1
    slice_supply_mA_typ 2.74 slice_supply_mA_slow 2.69 slice_supply_mA_fast 2.81
    dac_array_units_w 18 dac_array_units_h 18 dac_unit_pitch_x_um 4 dac_unit_pitch_y_um 6}
set poly_good {device_area_um2 600}

proc figs {path d} {
    set t "name\tvalue\tunit\tnote\n"
    dict for {k v} $d { append t "$k\t$v\t-\tplanted\n" }
    nq::spit $path $t
}
# lay out one case; returns the analysis folder
proc layout {name dac poly {slice {24.1 32.8}}} {
    set d [file join $::work $name]
    figs $d/analysis/dac/figures.tsv $dac
    figs $d/analysis/polyphase/figures.tsv $poly
    if {$slice ne ""} {
        lassign $slice w h
        nq::spit $d/vga_slice/results/area.tsv "netlist\tcorner\tselect\tweight\tfreq_GHz\tquantity\tvalue\nlayout\t-\t-\t-\t-\twidth_um\t$w\nlayout\t-\t-\t-\t-\theight_um\t$h\n"
    }
    return $d/analysis
}
proc run_section {sec adir} {
    lassign [case::run tclsh [file join [nq::root] analysis $sec.tcl] --out [file join $adir $sec]] code out
    set f {}
    if {$code == 0} {
        foreach r [nq::read_tsv [file join $adir $sec figures.tsv]] { dict set f [dict get $r name] [dict get $r value] }
    }
    return [list $code $out $f]
}
# the budget computed here: 4 x (slice + ibias + dac + dacref) + 5.0 + 0.5
proc hand_total {d corner} {
    expr {4 * ([dict get $d slice_supply_mA_$corner] + [dict get $d ibias_ref_mA] + [dict get $d dac_supply_mA] + [dict get $d dac_ref_mA]) + 5.5}
}

# budget: the good case and the worst-corner pick in both orders
lassign [run_section budget [layout good $dac_good $poly_good]] code out f
case::report budget_good [expr {$code == 0 && abs([dict get $f total_worst_mA] - [hand_total $dac_good fast]) < 1e-9
    && abs([dict get $f margin_worst_mA] - (25 - [hand_total $dac_good fast])) < 1e-9}] "exit $code: $out $f"
foreach {name slow fast want} {slow_worst 3.10 2.80 slow fast_worst 2.80 3.10 fast} {
    set d [dict replace $dac_good slice_supply_mA_slow $slow slice_supply_mA_fast $fast]
    lassign [run_section budget [layout $name $d $poly_good]] code out f
    set ok [expr {$code == 0 && abs([dict get $f total_worst_mA] - [hand_total $d $want]) < 1e-9
        && [string match "*worst corner $want*" [nq::slurp [file join $work $name analysis budget figures.tsv]]]}]
    case::report budget_$name $ok "exit $code: $out $f"
}
# budget: a total just past 25 mA is still written, and the section says FAIL for the estimate
set d [dict replace $dac_good slice_supply_mA_fast [expr {(25.0 + 0.01 - 5.5) / 4 - 0.3 - 1.275 - 0.05}]]
lassign [run_section budget [layout over $d $poly_good]] code out f
case::report budget_just_over_25mA_says_FAIL [expr {$code == 0 && [dict get $f margin_worst_mA] < 0
    && [string match "*(FAIL as an estimate*" [nq::slurp [file join $work over analysis budget section.md]]]}] "exit $code: $out"
# budget: removed or garbled input
foreach {name edit pattern} {
    missing_figure  {dict unset d slice_supply_mA_slow}     "*slice_supply_mA_slow*"
    nan_figure      {dict set d dac_supply_mA nan}          "*not a finite number*dac_supply_mA*"
    negative_figure {dict set d dac_ref_mA -0.1}            "*negative current*"
} {
    set d $dac_good
    eval $edit
    lassign [run_section budget [layout $name $d $poly_good]] code out f
    case::report budget_$name [expr {$code != 0 && [string match $pattern $out]}] "exit $code: $out"
}
set adir [layout no_dac_file $dac_good $poly_good]
file delete [file join $adir dac figures.tsv]
lassign [run_section budget $adir] code out f
case::report budget_no_dac_section [expr {$code != 0 && [string match "*table missing*dac*" $out]}] "exit $code: $out"

# area: the good case passes both limits; the box computed here for the strip arrangement
lassign [run_section area [layout good $dac_good $poly_good]] code out f
set dw [expr {18 * 4 + 6.0}]; set dh [expr {18 * 6 + 6.0 + 15.0}]
set row_w [expr {sqrt(600 * 3.0) + 5 + (2 * 24.1 + 5 + 10) + 5 + 24.1}]
set row_h [expr {max(sqrt(1800.0), 2 * 32.8 + 5, 2 * 32.8 + 5 + 20)}]
set w [expr {max($row_w, 4 * $dw + 15) + 20}]
set h [expr {$dh + 20 + $row_h + 20}]
case::report area_good_strip [expr {$code == 0 && abs([dict get $f plan_width_um] - $w) < 1e-6
    && abs([dict get $f plan_height_um] - $h) < 1e-6 && [dict get $f plan_split] == 0}] "exit $code: $out $f; want $w x $h"
# area: the arrangement chosen is the one farther inside the limits, in both orders
set blocks [nq::floor_blocks 24.1 32.8 600 18 18 4 6]
set a [nq::floor_best $blocks 320 380]
case::report area_best_arrangement_strip_when_wide_allowed [expr {[dict get $a arrangement] eq "strip"}] "[dict get $a arrangement]"
set tall [nq::floor_blocks 24.1 32.8 600 40 10 4 6]
set c [nq::floor_best $tall 320 380]
case::report area_best_arrangement_split_for_wide_arrays [expr {[dict get $c arrangement] eq "split"}] "[dict get $c arrangement]"
# area: short and long sides are min and max of the box, in both orders
set s1 [nq::floor_box $blocks strip]
case::report area_short_long_order [expr {[dict get $s1 short] == min([dict get $s1 w], [dict get $s1 h])
    && [dict get $s1 long] == max([dict get $s1 w], [dict get $s1 h])}] "$s1"
set s2 [nq::floor_box $blocks split]
case::report area_short_long_order_split [expr {[dict get $s2 short] == min([dict get $s2 w], [dict get $s2 h])
    && [dict get $s2 long] == max([dict get $s2 w], [dict get $s2 h]) && [dict get $s2 w] < [dict get $s2 h]}] "$s2"
# area: a plan just past a limit says FAIL (DAC pitch grown until the longer side passes 380 um)
set d [dict replace $dac_good dac_unit_pitch_x_um 20 dac_unit_pitch_y_um 20]
lassign [run_section area [layout big $d $poly_good]] code out f
case::report area_too_big_says_FAIL [expr {$code == 0 && [dict get $f plan_long_um] > 380
    && [string match "*(FAIL)*" [nq::slurp [file join $work big analysis area section.md]]]}] "exit $code: $out $f"
# area: removed or garbled input
lassign [run_section area [layout no_slice $dac_good $poly_good ""]] code out f
case::report area_no_slice_box [expr {$code != 0 && [string match "*table missing*area.tsv*" $out]}] "exit $code: $out"
lassign [run_section area [layout zero_slice $dac_good $poly_good {0 32.8}]] code out f
case::report area_zero_slice_width [expr {$code != 0 && [string match "*not positive*" $out]}] "exit $code: $out"
lassign [run_section area [layout nan_pitch [dict replace $dac_good dac_unit_pitch_y_um nan] $poly_good]] code out f
case::report area_nan_pitch [expr {$code != 0 && [string match "*not a finite number*dac_unit_pitch_y_um*" $out]}] "exit $code: $out"
lassign [run_section area [layout no_iq $dac_good {other 1}]] code out f
case::report area_no_iq_area [expr {$code != 0 && [string match "*no figure 'device_area_um2'*" $out]}] "exit $code: $out"
case::finish
