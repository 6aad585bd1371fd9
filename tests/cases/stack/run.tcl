# run.tcl: cases of the stack section (analysis/stack.tcl).
#   tclsh tests/cases/stack/run.tcl
# Procedures on chosen numbers (stack.tcl's procedures are loaded from a copy without its last
# line, the call of main); the section itself for the good case and broken inputs, in
# build/tests/stack/<case>/. Expected outcomes:
#   worst_*            the worst HBT VCE / forward B-C and the least MOS margin whichever order the
#                      terminals come in; a swapped pick returns the other one (caught)
#   planted_over/_inside  a MOS VDB of 1.601 V against the card's 1.6 V is over (negative margin, counted),
#                      1.599 V is not
#   crossing_*, window_*  interpolated common-mode ends on known data; the window takes the highest
#                      low end and the lowest high end in either corner order; a missing corner fails
#   polyphase_missing  no iq_out_cm_min_V in the polyphase figures beside the section's folder: exit 1 naming it
# Every section run has its own folder build/tests/stack/<case>/ with a planted polyphase/figures.tsv
# (input common modes 1.2456 / 1.2488 V, planted values) beside the section's stack/.
#   corner_missing     a corner table without fast: exit 1 naming it (NQ_CORNERS_FILE)
#   soa_limit_missing  a copy of the lv parameter file without VDB_MAX: exit 1 naming it (NQ_MODELS_DIR)
#   nan_sweep, truncated_sweep  a sweep file with NaN / a point less: reading exits 1
#   good               the section runs with every figure and no terminal over its limit
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set ::nq_lib_only 1
source [file join [nq::root] analysis dac.tcl]
set work [file join [nq::root] build tests stack]
file delete -force $work
file mkdir $work
set tclsh [info nameofexecutable]
# stack.tcl's procedures without running it
set text [nq::slurp [file join [nq::root] analysis stack.tcl]]
set text [string map [list {nq::stack::main $argv} "" {source [file join [file dirname [info script]] dac.tcl]} "" {unset ::nq_lib_only} ""] $text]
eval $text

proc try_case {name body} {
    if {![case::wanted $name]} return
    if {[catch {uplevel 1 $body} res]} { case::report $name 0 "error: $res"; return }
    lassign $res ok why
    case::report $name $ok $why
}
proc rec {dev model q v {corner typ}} { return [dict create corner $corner code 255 sel straight cm 1.25 dev $dev model $model q $q v $v] }
set lims [dict create hbt {vce 1.6 vbe 1.6 vbc 5.1} sg13_lv_nmos {vgs 1.6 vgd 1.6 vds 1.6 vdb 1.6 vsb 1.6}]
set T [list [rec qa npn13g2 vce 0.9] [rec qb npn13g2 vce 1.1] [rec qa npn13g2 vbe 0.9] [rec qb npn13g2 vbe 0.8] \
           [rec qa npn13g2 vbc 0.45] [rec qb npn13g2 vbc -0.8] [rec m1 sg13_lv_nmos vds 0.3] [rec m2 sg13_lv_nmos vgs 0.9]]
foreach {name t} [list worst_fwd $T worst_rev [lreverse $T]] {
    try_case $name [list apply {{t lims} {
        set w [nq::stack::worst $t $lims]
        set ok [expr {[dict get $w hbt_vce dev] eq "qb" && [dict get $w hbt_vbe dev] eq "qa" && [dict get $w hbt_vbc dev] eq "qb"
                      && [dict get $w hbt_bcf dev] eq "qa" && [dict get $w mos dev] eq "m2" && abs([dict get $w mos x] - 0.7) < 1e-9}]
        list $ok "worst: [dict map {k v} $w {dict get $v dev}]"
    }} $t $lims]
}
try_case worst_swapped_caught {
    set r [nq::dac::pick [list [dict create dev a x 1.0] [dict create dev b x 1.1]] x min]
    list [expr {[dict get $r dev] ne "b"}] "a min pick must not give the largest VCE"
}
foreach {name v over} {planted_over 1.601 1 planted_inside 1.599 0} {
    try_case $name [list apply {{v over lims T} {
        set t [concat $T [list [rec mx sg13_lv_nmos vdb $v]]]
        set w [nq::stack::worst $t $lims]
        set isover [lindex [nq::dac::soa $v 1.6] 0]
        set ok [expr {$isover == $over && ($over ? [dict get $w mos dev] eq "mx" && [dict get $w mos x] < 0 : [dict get $w mos x] > 0)}]
        list $ok "vdb $v: over=$isover, least margin [dict get $w mos x] at [dict get $w mos dev]"
    }} $v $over $lims $T]
}
try_case crossing_rise {
    set x [nq::stack::crossing {1.0 1.1 1.2 1.3} {-0.2 -0.1 0.1 0.3} 0.0 rise]
    list [expr {abs($x - 1.15) < 1e-9}] "got $x"
}
try_case crossing_fall {
    set x [nq::stack::crossing {1.0 1.1 1.2 1.3} {0.3 0.4 0.6 0.7} 0.5 fall]
    list [expr {abs($x - 1.15) < 1e-9}] "got $x"
}
try_case crossing_never {
    list [expr {[nq::stack::crossing {1.0 1.1} {-0.2 -0.1} 0.0 rise] eq ""}] "a level never reached must give no end"
}
foreach {name w} {window_order1 {typ {1.20 1.40} slow {1.25 1.35} fast {1.10 1.50}}
                  window_order2 {fast {1.25 1.35} typ {1.20 1.40} slow {1.10 1.50}}} {
    try_case $name [list apply {{w} {
        lassign [nq::stack::window $w] lo loc hi hic
        set want [dict get [dict filter $w script {k v} {expr {[lindex $v 0] == 1.25}}]]
        set c [lindex [dict keys [dict filter $w script {k v} {expr {[lindex $v 0] == 1.25}}]] 0]
        list [expr {$lo == 1.25 && $hi == 1.35 && $loc eq $c && $hic eq $c}] "window $lo $loc $hi $hic"
    }} $w]
}
try_case window_missing_corner {
    list [expr {[catch {nq::stack::window {typ {1 2} slow {1 2}}} e] && [string match "*corner fast missing*" $e]}] "missing fast"
}

# ---- the section with broken inputs
set script [file join [nq::root] analysis stack.tcl]
# a case folder with planted polyphase figures; returns the section's --out
proc casedir {name {figs {iq_out_cm_min_V 1.2456 iq_out_cm_max_V 1.2488}}} {
    set d [file join $::work $name]
    set t "name\tvalue\tunit\tnote\n"
    foreach {k v} $figs { append t "$k\t$v\tV\tplanted\n" }
    nq::spit [file join $d polyphase figures.tsv] $t
    return [file join $d stack]
}
try_case polyphase_missing {
    set o [casedir poly {iq_out_cm_max_V 1.25}]
    lassign [case::run $tclsh $script --out $o] code out
    list [expr {$code == 1 && [string match "*iq_out_cm_min_V*" $out]}] "exit $code: $out"
}
try_case corner_missing {
    set f [file join $work corners_nofast.tsv]
    nq::spit $f [join [lsearch -all -inline -not -regexp [split [nq::slurp [file join [nq::root] spec corners.tsv]] \n] {^fast\t}] \n]
    lassign [case::run env NQ_CORNERS_FILE=$f $tclsh $script --out [casedir corner_missing]] code out
    list [expr {$code == 1 && [string match "*corner fast missing*" $out]}] "exit $code: $out"
}
try_case soa_limit_missing {
    set d [file join $work models]
    file mkdir $d
    set kit [nq::kit_models]
    foreach f {sg13g2_hbt_mod.lib sg13g2_moshv_parm.lib} { file copy -force [file join $kit $f] $d }
    set t [nq::slurp [file join $kit sg13g2_moslv_parm.lib]]
    nq::spit [file join $d sg13g2_moslv_parm.lib] [regsub -all {VDB_MAX = 1.6 } $t {}]
    lassign [case::run env NQ_MODELS_DIR=$d $tclsh $script --out [casedir soa_limit_missing]] code out
    list [expr {$code == 1 && [string match "*VDB_MAX*not found*" $out]}] "exit $code: $out"
}

# ---- sweep files
set reader [file join $work reader.tcl]
nq::spit $reader [string map [list @ROOT@ [nq::root]] {
    set ::nq_lib_only 1
    source [file join {@ROOT@} analysis dac.tcl]
    set text [string map [list {nq::stack::main $argv} "" {source [file join [file dirname [info script]] dac.tcl]} "" {unset ::nq_lib_only} ""] [nq::slurp [file join {@ROOT@} analysis stack.tcl]]]
    eval $text
    lassign [nq::stack::read_sweep [lindex $argv 0] 0] xs m b
    puts "READ_OK [llength $xs]"
}]
proc sweepfile {path npts nanrow} {
    set t "cm tail_0 vdss_0 vbcp_0 vbcn_0\n"
    for {set i 0} {$i < $npts} {incr i} {
        set x [expr {0.95 + 0.005 * $i}]
        set row [list $x [expr {$x - 0.9}] 0.29 [expr {$x - 0.85}] [expr {$x - 0.86}]]
        if {$i == $nanrow} { lset row 3 nan }
        append t [join $row " "] \n
    }
    nq::spit $path $t
}
set npts [expr {int(round((1.6 - 0.95) / 0.005)) + 1}]
foreach {name n nanrow pattern ok0} [list sweep_good $npts -1 READ_OK 0 nan_sweep $npts 40 {not a finite number} 1 \
                                       truncated_sweep [expr {$npts - 1}] -1 {sweep points} 1] {
    try_case $name [list apply {{name n nanrow pattern want} {
        set p [file join $::work $name.dat]
        sweepfile $p $n $nanrow
        lassign [case::run $::tclsh $::reader $p] code out
        list [expr {$code == $want && [regexp -- $pattern $out]}] "exit $code: $out"
    }} $name $n $nanrow $pattern $ok0]
}

# ---- the good run
try_case good {
    set o [casedir good]
    lassign [case::run $tclsh $script --out $o --workers 2] code out
    set why {}
    if {$code != 0} { lappend why "exit $code: [string range $out end-300 end]" }
    set f {}
    if {[file exists [file join $o figures.tsv]]} {
        foreach r [nq::read_tsv [file join $o figures.tsv]] { dict set f [dict get $r name] [dict get $r value] }
    }
    foreach n {hbt_vce_max_V hbt_vbe_max_V hbt_vbc_max_V hbt_bc_forward_max_V mos_margin_min_V cm_window_low_V cm_window_high_V} {
        if {![dict exists $f $n]} { lappend why "figure $n missing" }
    }
    if {[dict exists $f stack_over_limit_count] && [dict get $f stack_over_limit_count] != 0} { lappend why "terminals over their limits" }
    if {[dict exists $f cm_window_low_V] && [dict exists $f cm_window_high_V] && [dict get $f cm_window_low_V] >= [dict get $f cm_window_high_V]} {
        lappend why "empty common-mode window"
    }
    list [expr {![llength $why]}] [join $why "; "]
}
case::finish
