# run.tcl: cases of the DAC section (analysis/dac.tcl).
#   tclsh tests/cases/dac/run.tcl
# Procedures are called on chosen numbers (the section sourced with ::nq_lib_only); the
# section script itself is run for the good case and for broken inputs, in
# build/tests/dac/<case>/. Each failing case names the message it expects, so a crash does
# not count as a catch. Expected outcomes:
#   pick_max_*, pick_min_*   the picker returns the largest / least record whichever order the
#                            records come in; the opposite mode returns the other one (a swapped
#                            min/max is caught)
#   spread_*                 max - min over typ/slow/fast in either order; a missing corner fails
#   soa_*                    1.601 V against 1.6 V is over, 1.599 V is not, either sign
#   soa_summary_*            the worst HBT and MOS terms in both orders
#   dnl_units, sigma_hand    the DNL unit count of binary and 4+4, the hand sigma on known numbers
#   mismatch_missing         a copy of the mismatch file without sg13g2_lv_nmos_delvto_mm:
#                            the section exits 1 naming it (NQ_MODELS_DIR, test only)
#   corner_missing           a corner table without slow: exit 1 naming it (NQ_CORNERS_FILE)
#   nan_op, truncated_ac, truncated_op   a real one-instance run's outputs damaged: reading exits 1
#   good                     the section runs: figures, law.tsv, evidence lsb35 FAIL
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set ::nq_lib_only 1
source [file join [nq::root] analysis dac.tcl]

set work [file join [nq::root] build tests dac]
file delete -force $work
file mkdir $work
set tclsh [info nameofexecutable]

proc try_case {name body} {
    if {![case::wanted $name]} return
    if {[catch {uplevel 1 $body} res]} { case::report $name 0 "error: $res"; return }
    lassign $res ok why
    case::report $name $ok $why
}
# run a Tcl script text in its own process with env additions; returns {exit output}
proc sub {script {envs {}}} {
    set f [file join $::work sub_[incr ::subn].tcl]
    nq::spit $f $script
    set saved [array get ::env]
    foreach {k v} $envs { set ::env($k) $v }
    set r [case::run $::tclsh $f]
    foreach {k v} $envs { unset ::env($k) }
    array set ::env $saved
    return $r
}
set subn 0

# ---- pickers
set a [dict create name a v 1.0]
set b [dict create name b v 2.5]
try_case pick_max_ab { list [expr {[dict get [nq::dac::pick [list $a $b] v max] name] eq "b"}] "max of (1, 2.5)" }
try_case pick_max_ba { list [expr {[dict get [nq::dac::pick [list $b $a] v max] name] eq "b"}] "max of (2.5, 1)" }
try_case pick_min_ab { list [expr {[dict get [nq::dac::pick [list $a $b] v min] name] eq "a"}] "min of (1, 2.5)" }
try_case pick_min_ba { list [expr {[dict get [nq::dac::pick [list $b $a] v min] name] eq "a"}] "min of (2.5, 1)" }
# a swapped picker gives the other record: the max case would fail with it
try_case pick_swapped_caught { list [expr {[dict get [nq::dac::pick [list $a $b] v min] name] ne "b"}] "min must not return the max" }
try_case pick_empty { list [expr {[catch {nq::dac::pick {} v max} e] && [string match *empty* $e]}] "empty list must be an error" }

# ---- corner spread
try_case spread_order1 { list [expr {abs([nq::dac::spread {typ -8.7 slow -8.2 fast -9.4}] - 1.2) < 1e-9}] "spread" }
try_case spread_order2 { list [expr {abs([nq::dac::spread {fast -8.2 typ -8.7 slow -9.4}] - 1.2) < 1e-9}] "spread reordered" }
try_case spread_missing_corner {
    list [expr {[catch {nq::dac::spread {typ 1 fast 2}} e] && [string match "*corner slow missing*" $e]}] "missing slow must fail naming it"
}

# ---- SOA
foreach {name v lim want} {soa_over_pos 1.601 1.6 1 soa_inside_pos 1.599 1.6 0 soa_over_neg -1.601 1.6 1
                           soa_inside_neg -1.599 1.6 0 soa_at_limit 1.6 1.6 0} {
    try_case $name [list apply {{v lim want} {
        set r [lindex [nq::dac::soa $v $lim] 0]
        list [expr {$r == $want}] "soa $v against $lim: over=$r, expected $want"
    }} $v $lim $want]
}
set lims [dict create hbt {vce 1.6 vbe 1.6 vbc 5.1} sg13_lv_nmos {vgs 1.6 vgd 1.6 vds 1.6 vdb 1.6 vsb 1.6}]
set t1 {{q1 npn13g2 vce 1.2} {q2 npn13g2 vce 1.5} {q1 npn13g2 vbc 0.3} {q2 npn13g2 vbc -0.9} {m1 sg13_lv_nmos vds 1.0} {m2 sg13_lv_nmos vdb 1.601}}
foreach {name terms} [list soa_summary_fwd $t1 soa_summary_rev [lreverse $t1]] {
    try_case $name [list apply {{terms lims} {
        set s [nq::dac::soa_summary $terms $lims]
        set ok [expr {[dict get $s hbt_vce dev] eq "q2" && [dict get $s hbt_vbc dev] eq "q2" && [dict get $s hbt_bcf dev] eq "q1"
                      && [dict get $s mos dev] eq "m2" && [dict get $s mos v] < 0}]
        list $ok "summary: $s"
    }} $terms $lims]
}

# ---- arithmetic
try_case dnl_units { list [expr {abs([nq::dac::dnl_units 8 4] - sqrt(31)) < 1e-12 && abs([nq::dac::dnl_units 8 0] - sqrt(255)) < 1e-12}] "sqrt(31), sqrt(255)" }
try_case sigma_hand {
    set mm [dict create avt 0.0039 abeta 0.005 sw 4e-9 sl 2e-9]
    set s [nq::dac::sigma_hand $mm 1.0 4.0 5.0]
    set want [expr {sqrt(pow(5 * 0.0039 / 2, 2) + pow(0.005 / 2, 2) + pow(0.004, 2) + pow(0.0005, 2))}]
    list [expr {abs($s - $want) < 1e-12}] "got $s want $want"
}

# ---- the section with broken inputs
set kit [nq::kit_models]
try_case mismatch_missing {
    set d [file join $work mm_models]
    file mkdir $d
    set text [nq::slurp [file join $kit sg13g2_moslv_mismatch.lib]]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {sg13g2_lv_nmos_delvto_mm}]
    nq::spit [file join $d sg13g2_moslv_mismatch.lib] [join $lines \n]
    lassign [case::run env NQ_MODELS_DIR=$d $tclsh [file join [nq::root] analysis dac.tcl] --out [file join $work mm_out]] code out
    list [expr {$code == 1 && [string match "*sg13g2_lv_nmos_delvto_mm*not found*" $out]}] "exit $code: $out"
}
try_case mismatch_missing_proc {
    set d [file join $work mm_models]
    set ::env(NQ_MODELS_DIR) $d
    set r [catch {nq::dac::mismatch lv_nmos} e]
    unset ::env(NQ_MODELS_DIR)
    list [expr {$r && [string match "*sg13g2_lv_nmos_delvto_mm*" $e]}] "$r $e"
}
try_case corner_missing {
    set f [file join $work corners_noslow.tsv]
    set lines [lsearch -all -inline -not -regexp [split [nq::slurp [file join [nq::root] spec corners.tsv]] \n] {^slow\t}]
    nq::spit $f [join $lines \n]
    lassign [case::run env NQ_CORNERS_FILE=$f $tclsh [file join [nq::root] analysis dac.tcl] --out [file join $work cm_out]] code out
    list [expr {$code == 1 && [string match "*corner slow missing*" $out]}] "exit $code: $out"
}

# ---- damaged ngspice outputs of a real one-instance run
set rdir [file join $work real]
set spec [dict create attempt ci lsb_uA 5.0 nx 1 corner typ select straight corners [nq::dac::corners] \
              bench [nq::dac::bench] cond [nq::dac::operating] vb2_fixed 0]
set inst [list [dict create code 128 cm 1.25]]
nq::dac::run [list [dict create id real dir $rdir deck [nq::dac::interface_deck $spec $inst]]] 1
set reader [string map [list @ROOT@ [nq::root] @SPEC@ [list $spec] @INST@ [list $inst]] {
    set ::nq_lib_only 1
    source [file join {@ROOT@} analysis dac.tcl]
    set r [nq::dac::read_interface [lindex $argv 0] @SPEC@ @INST@ [nq::dac::interface_subs]]
    puts "READ_OK [nq::db [dict get [lindex $r 0] s21]]"
}]
nq::spit [file join $work reader.tcl] $reader
try_case real_reads {
    lassign [case::run $tclsh [file join $work reader.tcl] $rdir] code out
    list [expr {$code == 0 && [string match "*READ_OK*" $out]}] "exit $code: $out"
}
proc damaged {name file how pattern} {
    set d [file join $::work $name]
    file delete -force $d
    file copy $::rdir $d
    set p [file join $d $file]
    set lines [split [string trimright [nq::slurp $p] \n] \n]
    switch -- $how {
        nan { lset lines 1 [regsub {\S+\s*$} [lindex $lines 1] nan] }
        drop_last { set lines [lrange $lines 0 end-1] }
        header_only { set lines [lrange $lines 0 0] }
    }
    nq::spit $p [join $lines \n]\n
    lassign [case::run $::tclsh [file join $::work reader.tcl] $d] code out
    list [expr {$code == 1 && [regexp -- $pattern $out]}] "exit $code: $out"
}
try_case nan_op { damaged nan_op op.dat nan {not a finite number} }
try_case nan_ac { damaged nan_ac ac.dat nan {not a finite number} }
try_case truncated_ac { damaged truncated_ac ac.dat drop_last {2 frequencies, conditions give 3} }
try_case truncated_op { damaged truncated_op op.dat header_only {no data rows} }

# ---- the good run
try_case good {
    set o [file join $work good]
    lassign [case::run $tclsh [file join [nq::root] analysis dac.tcl] --out $o --workers 2] code out
    set why {}
    if {$code != 0} { lappend why "exit $code: [string range $out end-300 end]" }
    set names {}
    if {[file exists [file join $o figures.tsv]]} {
        foreach r [nq::read_tsv [file join $o figures.tsv]] { dict set names [dict get $r name] [dict get $r value] }
    }
    foreach n {dac_lsb_uA dac_full_scale_uA dac_bits dac_segmentation_msb_bits dac_unit_w_um dac_unit_l_um dac_unit_count
               dac_unit_sigma_pct_hand dac_unit_sigma_pct_mc dac_dnl_3sigma_lsb slice_supply_mA_typ slice_supply_mA_slow
               slice_supply_mA_fast ibias_ref_mA dac_supply_mA dac_ref_mA lsb35_dac_supply_mA lsb35_core_total_mA
               weight_db_code_255 weight_db_code_128 weight_db_code_64 weight_db_code_16 weight_db_code_4 weight_db_code_1
               weight_spread_db dac_array_units_w dac_array_units_h dac_unit_pitch_x_um dac_unit_pitch_y_um} {
        if {![dict exists $names $n]} { lappend why "figure $n missing" }
    }
    if {[dict exists $names dac_dnl_3sigma_lsb] && [dict get $names dac_dnl_3sigma_lsb] > 0.5} { lappend why "DNL over 0.5 LSB" }
    set law [file join $o law.tsv]
    if {![file exists $law] || [lindex [split [nq::slurp $law] \n] 0] ne "attempt\tlsb_uA\tcorner\tcode\tweight_db\tphase_deg"} {
        lappend why "law.tsv missing or its header wrong"
    } elseif {[llength [nq::read_tsv $law]] != 3 * 2 * 3 * 6} { lappend why "law.tsv: [llength [nq::read_tsv $law]] rows, 108 expected" }
    set ev [file join $o evidence.tsv]
    if {![file exists $ev] || [dict get [lindex [nq::read_tsv $ev] 0] item] ne "lsb35" || [dict get [lindex [nq::read_tsv $ev] 0] status] ne "FAIL"} {
        lappend why "evidence.tsv: lsb35 FAIL expected"
    }
    list [expr {![llength $why]}] [join $why "; "]
}
case::finish
