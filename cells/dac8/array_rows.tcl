# array_rows.tcl: what the rows of a block of dac8 arrays share (cells/dac8/rows.tcl,
# cells/dac_arrays/rows.tcl source it after setting rows::design): the block's bench.tsv and
# arrays.tsv as the rows read them, the exact settings of a run, the built transfers, what a
# complete run holds and the number of figures the cross-check must compare. Sourced by
# flow/check.tcl through the block's rows.tcl.
namespace eval rows {}

# bench.tsv's items; the code lists codes_check, codes_hi, codes_mc may be '-' (none: {}).
proc rows::bench_tsv {} {
    variable design
    set b {}
    foreach r [nq::read_tsv [file join [nq::celldir $design] bench.tsv]] { dict set b [dict get $r item] [dict get $r value] }
    foreach k {codes_check codes_hi codes_mc} {
        if {[dict exists $b $k] && [dict get $b $k] eq "-"} { dict set b $k {} }
    }
    return $b
}

# arrays.tsv: list of {name iout iout_b} (the output ports name the results' quantities)
proc rows::arrays {} {
    variable design
    set out {}
    foreach r [nq::read_tsv [file join [nq::celldir $design] arrays.tsv]] {
        lappend out [dict create name [dict get $r array] iout [string tolower [dict get $r iout]] iout_b [string tolower [dict get $r iout_b]]]
    }
    if {![llength $out]} { error "no array in cells/$design/arrays.tsv" }
    return $out
}

# The exact settings of a run: {level code} pairs (a corner run: the code classes and check codes at
# the low output level, codes_hi at the high one; a Monte Carlo run mcNN: codes_mc at the low level).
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
# The least step of a rising transfer in end-point LSBs: {value k LSB}, the step from code k to k+1.
proc rows::least_step {t} {
    set l [rows::lsb $t]
    set steps {}
    for {set k 1} {$k < 256} {incr k} { lappend steps [expr {([lindex $t $k] - [lindex $t [expr {$k - 1}]]) / $l}] }
    lassign [nq::argmin $steps] v i
    return [list $v $i $l]
}
# The worst abs DNL of a rising transfer (end-point LSB): {value k}, the step from code k to k+1.
proc rows::worst_dnl {t} {
    set l [rows::lsb $t]
    set d {}
    for {set k 1} {$k < 256} {incr k} { lappend d [expr {abs(([lindex $t $k] - [lindex $t [expr {$k - 1}]]) / $l - 1.0)}] }
    return [nq::argmax $d]
}

# A complete run: every exact setting with its quantities (each array's outputs among them), every
# HBT and MOSFET count, the transfer at all 256 codes of every array's outputs, no setting the bench
# does not have and no quantity the bench code does not write. One pass over the run's
# measurements (a lookup per name would scan them all each time).
proc rows::complete {bench n c} {
    variable design
    global M
    set settings [rows::settings $c]
    if {![llength $settings]} { error "run $c of bench $bench has no exact setting in bench.tsv" }
    set ports {}
    foreach a [rows::arrays] { lappend ports [dict get $a iout] [dict get $a iout_b] }
    set per_setting [concat $ports {supply_a soa_warnings logic_mismatch mos_count}]
    set nhbt [check::hbt_count $design]
    if {$nhbt < 1} { error "no HBT in the schematic of $design" }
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
        foreach q $per_setting {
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
            if {$q in $per_setting} continue
            if {[regexp {^(mos_(margin_)?(vgs|vgd|vgb|vds|vdb|vsb)|vce|vbe|vbc):\S+$} $q]} continue
            error "$key: quantity $q is not one the bench writes"
        }
    }
    for {set k 0} {$k < 256} {incr k} {
        set key rec/[rows::w $k]
        dict set want $key 1
        if {![dict exists $idx $key] || [lsort [dict get $idx $key]] ne [lsort $ports]} {
            error "$key: the built transfer holds [expr {[dict exists $idx $key] ? [lsort [dict get $idx $key]] : {nothing}}], not [join $ports { and }]"
        }
    }
    set extra [lsort [lmap k [dict keys $idx] {expr {[dict exists $want $k] ? [continue] : $k}}]]
    if {$extra ne ""} { error "settings the bench does not have: $extra" }
}

# Figures the cross-check must have compared for netlist n over the corner runs (those of runs that
# a corner bench of benches.tsv makes on n): both outputs of every array at all 256 codes of the
# built transfer and at every exact setting.
proc rows::crosscheck_need {n runs} {
    variable design
    set made {}
    foreach b [nq::bench_table $design] {
        if {[dict get $b mc_runs] != 0 || $n ni [split [dict get $b netlists] ,]} continue
        lappend made {*}[split [dict get $b corners] ,]
    }
    set per [expr {2 * [llength [rows::arrays]]}]
    set total 0
    foreach c $runs {
        if {$c ni $made} continue
        incr total [expr {$per * 256 + $per * [llength [rows::settings $c]]}]
    }
    return $total
}
