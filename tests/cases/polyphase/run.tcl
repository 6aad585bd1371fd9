# run.tcl: cases of the I/Q generator section (analysis/polyphase.tcl).
#   tclsh tests/cases/polyphase/run.tcl
# Pickers (worst corner / worst frequency / least value) on unequal inputs, each in both orders:
#   pp_worst max and min, pp_summary's five picks, the agreement's largest differences, the output
#   common mode's least and largest, the pole search's comparison, the R pick, the stage count.
# Hand model: one stage, unloaded, from an ideal source follows phase(I) - phase(Q) = 2 atan(w R C)
#   with Q lagging I and equal amplitudes; the RMS effect is 0 at the table's own reference.
# Kit libraries (a copy of the kit's ngspice model folder, named by NQ_POLYPHASE_MODELS, damaged
#   one way per case; the section must exit 1 naming what is missing): rsh_rppd deleted from
#   res_wcs, cap_carea deleted from cap_bcs, section res_bcs removed, section hbt_wcs removed,
#   rsh_rppd not a number, rppd's rzspec removed, cap_cmim's CJSW removed; the undamaged copy
#   reads the same values as the kit.
# ngspice output (tests/cases/polyphase/ac_typ.dat, op_typ.dat, run_typ_log.txt: one check run of
#   the two-stage design at typ): the good files read; a row removed, a row cut short, a NaN, a
#   vector renamed, a wrong frequency, an empty file, a NaN in op.dat, a log without the end
#   marker, a log with an error line: each ends the reader with exit 1 and its message.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] analysis polyphase.tcl]

set here [file normalize [file dirname [info script]]]
set root [nq::root]
set work [file join $root build tests polyphase]
file delete -force $work
file mkdir $work

proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# ---- pickers ---------------------------------------------------------------------------------
proc row {corner freq args} { return [dict create corner $corner freq $freq {*}$args] }

set a [row typ 17.8 phase_imb 0.5 amp_imb 0.30 loss 5.0 src_loss 3.9]
set b [row slow 20.2 phase_imb 1.5 amp_imb 0.10 loss 4.0 src_loss 4.2]
foreach {order rows} [list ab [list $a $b] ba [list $b $a]] {
    set w [nq::pp_worst $rows phase_imb max]
    case::report worst_max_corner_$order [expr {[dict get $w value] == 1.5 && [dict get $w corner] eq "slow" && [dict get $w freq] == 20.2}] "got $w"
    set w [nq::pp_worst $rows loss min]
    case::report least_min_corner_$order [expr {[dict get $w value] == 4.0 && [dict get $w corner] eq "slow"}] "got $w"
    set s [nq::pp_summary $rows]
    set ok [expr {[dict get $s phase corner] eq "slow" && [dict get $s amp corner] eq "typ" &&
                  [dict get $s loss_max corner] eq "typ" && [dict get $s loss_min corner] eq "slow" &&
                  [dict get $s src_max corner] eq "slow"}]
    case::report summary_picks_$order $ok "got $s"
}
# the worst frequency at one corner
set f1 [row typ 17.8 phase_imb 0.2 loss 5.3]
set f2 [row typ 19.0 phase_imb 0.9 loss 5.1]
set f3 [row typ 20.2 phase_imb 0.4 loss 5.2]
foreach {order rows} [list 123 [list $f1 $f2 $f3] 321 [list $f3 $f2 $f1]] {
    set w [nq::pp_worst $rows phase_imb max]
    case::report worst_frequency_$order [expr {[dict get $w freq] == 19.0 && [dict get $w value] == 0.9}] "got $w"
    set w [nq::pp_worst $rows loss min]
    case::report least_frequency_$order [expr {[dict get $w freq] == 19.0 && [dict get $w value] == 5.1}] "got $w"
    set w [nq::pp_worst $rows loss max]
    case::report largest_loss_frequency_$order [expr {[dict get $w freq] == 17.8 && [dict get $w value] == 5.3}] "got $w"
}
# a bad 'which' is an error, never a silent pick
case::report worst_bad_which_is_error [catch {nq::pp_worst [list $a $b] phase_imb maximum}] "no error"
case::report worst_empty_is_error [catch {nq::pp_worst {} phase_imb max}] "no error"

# agreement: the largest differences and the verdict
set h1 [row typ 17.8 phase 0.90 amp 0.001 loss 5.20]
set h2 [row slow 20.2 phase -0.90 amp 0.002 loss 5.50]
set n1 [row typ 17.8 phase 0.80 amp 0.031 loss 5.21]
set n2 [row slow 20.2 phase -0.60 amp 0.012 loss 5.40]
foreach {order hand ng} [list ab [list $h1 $h2] [list $n1 $n2] ba [list $h2 $h1] [list $n2 $n1]] {
    set ag [nq::pp_agreement $hand $ng]
    set ok [expr {[dict get $ag phase corner] eq "slow" && [near [dict get $ag phase value] 0.30 1e-9] &&
                  [dict get $ag amp corner] eq "typ" && [near [dict get $ag amp value] 0.030 1e-9] &&
                  [dict get $ag loss corner] eq "slow" && [near [dict get $ag loss value] 0.10 1e-9]}]
    case::report agreement_largest_$order $ok "got [dict remove $ag rows]"
}
case::report agreement_rows_out_of_step_is_error [catch {nq::pp_agreement [list $h1 $h2] [list $n2 $n1]}] "no error"
proc agree {dp da} { return [dict create phase [dict create value $dp] amp [dict create value $da]] }
case::report agree_ok_inside [nq::pp_agree_ok [agree 0.49 0.09]] "0.49 deg / 0.09 dB judged a miss"
case::report agree_phase_0p6_fails [expr {![nq::pp_agree_ok [agree 0.6 0.0]]}] "0.6 deg judged met"
case::report agree_amp_0p11_fails [expr {![nq::pp_agree_ok [agree 0.0 0.11]]}] "0.11 dB judged met"

# output common mode: least and largest over corners and nodes
set dc1 [dict create typ {in_p 1.2495 s2_0 1.2477 s2_1 1.2470 s2_2 1.2479 s2_3 1.2477} \
             slow {in_p 1.2492 s2_0 1.2456 s2_1 1.2460 s2_2 1.2456 s2_3 1.2466} \
             fast {in_p 1.2497 s2_0 1.2488 s2_1 1.2489 s2_2 1.2490 s2_3 1.2488}]
set dc2 [dict create fast [dict get $dc1 fast] slow [dict get $dc1 slow] typ [dict get $dc1 typ]]
foreach {order dc} [list tsf $dc1 fst $dc2] {
    set cm [nq::pp_cm $dc {s2_0 s2_1 s2_2 s2_3}]
    set ok [expr {[dict get $cm lo value] == 1.2456 && [dict get $cm lo corner] eq "slow" &&
                  [dict get $cm hi value] == 1.2490 && [dict get $cm hi corner] eq "fast"}]
    case::report common_mode_min_max_$order $ok "got lo [dict get $cm lo] hi [dict get $cm hi]"
}

# the pole search's comparison: lower phase wins; within 0.005 deg the lower source loss
set p1 {phase 1.00 src 4.0}
set p2 {phase 0.90 src 4.5}
set p3 {phase 0.903 src 4.2}
case::report better_lower_phase_ab [expr {[nq::pp_better $p2 $p1] && ![nq::pp_better $p1 $p2]}] "phase comparison wrong"
case::report better_tie_lower_loss_ab [expr {[nq::pp_better $p3 $p2] && ![nq::pp_better $p2 $p3]}] "tie-break wrong"
case::report better_first_candidate [nq::pp_better $p1 ""] "the first candidate not taken"
# R: least worst loss from the source
set r1 [list 150.0 [dict create src_max [dict create value 4.5]]]
set r2 [list 200.0 [dict create src_max [dict create value 4.1]]]
set r3 [list 250.0 [dict create src_max [dict create value 4.2]]]
case::report pick_r_123 [expr {[nq::pp_pick_r [list $r1 $r2 $r3]] == 200.0}] "got [nq::pp_pick_r [list $r1 $r2 $r3]]"
case::report pick_r_321 [expr {[nq::pp_pick_r [list $r3 $r2 $r1]] == 200.0}] "got [nq::pp_pick_r [list $r3 $r2 $r1]]"
# stage count: the fewest that meet both rows
proc ssum {p a} { return [dict create phase [dict create value $p] amp [dict create value $a]] }
case::report stages_one_fails_two_meets [expr {[nq::pp_choose_stages [dict create one [ssum 14.6 0.003] two [ssum 0.98 0.005]]] eq "two"}] "wrong choice"
case::report stages_one_meets [expr {[nq::pp_choose_stages [dict create one [ssum 2.9 0.4] two [ssum 0.98 0.005]]] eq "one"}] "wrong choice"
case::report stages_amplitude_fails [expr {[nq::pp_choose_stages [dict create one [ssum 1.0 0.6] two [ssum 0.98 0.005]]] eq "two"}] "amplitude not judged"
case::report stages_none_is_error [expr {[catch {nq::pp_choose_stages [dict create one [ssum 14.6 0.003] two [ssum 3.1 0.005]]} m] && [string match "*no stage count meets*" $m]}] "no error"

# ---- hand model ------------------------------------------------------------------------------
# one stage of ideal elements (end resistance 1 uohm, no capacitance to the substrate, no series
# resistance), open outputs, a source of 1 uohm: phase(I) - phase(Q) = 2 atan(w R C)
foreach x {1.0 0.5 1.7} {
    set R 100.0
    set f 19e9
    set C [expr {$x / (2.0 * acos(-1) * $f * $R)}]
    set el {}
    foreach e [dict get [nq::pp_network {{1 1 1 1}}] elements] {
        lassign $e type name na nb
        if {$type eq "R"} { lappend el [list R $na $nb $R 1e-6 0.0] } else { lappend el [list C $na $nb $C 0.0] }
    }
    set vn [dict create elements $el outputs {s1_0 s1_1 s1_2 s1_3}]
    set r [nq::pp_solve $vn $f {1e15 0.0} 1e-6]
    set bal [nq::pp_balance [dict get $r i] [dict get $r q] [dict get $r vin]]
    # the end resistances add 2 uohm to R
    set want [expr {2.0 * atan($x * ($R + 2e-6) / $R) * 180.0 / acos(-1) - 90.0}]
    case::report one_stage_allpass_x$x [expr {[near [dict get $bal phase] $want 1e-6] && [near [dict get $bal amp] 0.0 1e-9]}] \
        "phase [dict get $bal phase] want $want, amp [dict get $bal amp]"
}
# the RMS effect: zero at the reference, above zero elsewhere
set i0 {0.30 -0.46}
set q0 {-0.46 -0.30}
set w [nq::pp_weights $i0 $q0 64 5.625]
set e0 [nq::pp_rms $w $i0 $q0 5.625]
case::report rms_zero_at_reference [expr {[dict get $e0 phase] < 1e-9 && [dict get $e0 gain] < 1e-9}] "got $e0"
set e1 [nq::pp_rms $w $i0 {-0.47 -0.29} 5.625]
case::report rms_positive_elsewhere [expr {[dict get $e1 phase] > 0.1 && [dict get $e1 gain] > 0.01 && [dict get $e1 phase] < 5.0}] "got $e1"
case::report weights_parallel_is_error [catch {nq::pp_weights {1 0} {2 0} 64 5.625}] "no error"

# ---- damaged kit libraries -------------------------------------------------------------------
proc kitcopy {name} {
    set d [file join $::work kit_$name]
    file mkdir $d
    foreach f [glob [file join [nq::kit_models] *]] { file copy $f $d }
    return $d
}
# delete the lines for which script returns 1 (args: line, section we are in)
proc edit {path script} {
    set out {}
    set sec ""
    foreach l [split [nq::slurp $path] "\n"] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $l -> s]} { set sec [string tolower $s] }
        if {![apply $script $l $sec]} { lappend out $l }
    }
    nq::spit $path [join $out "\n"]
}
proc replace {path from to} {
    set t [nq::slurp $path]
    if {[string first $from $t] < 0} { error "$path: '$from' not found" }
    nq::spit $path [string map [list $from $to] $t]
}
proc section_fails {name dir expect} {
    set ::env(NQ_POLYPHASE_MODELS) $dir
    lassign [case::run tclsh [file join $::root analysis polyphase.tcl] --out [file join $::work out_$name] --workers 1] code out
    unset ::env(NQ_POLYPHASE_MODELS)
    case::report $name [expr {$code == 1 && [string match "*$expect*" $out]}] "exit $code: [string range $out 0 300]"
}

set d [kitcopy good]
set ::env(NQ_POLYPHASE_MODELS) $d
set good [nq::pp_corner_values [nq::pp_models] [nq::pp_corners]]
unset ::env(NQ_POLYPHASE_MODELS)
set kit [nq::pp_corner_values [nq::pp_models] [nq::pp_corners]]
case::report kit_copy_reads_the_same [expr {$good eq $kit && [dict get $kit slow rsh_rppd] == 286.0 && [near [dict get $kit fast cap_carea] 1.35e-15 1e-24]}] "copy $good kit $kit"

set d [kitcopy no_rsh_rppd]
edit [file join $d cornerRES.lib] {{l sec} { expr {$sec eq "res_wcs" && [regexp {rsh_rppd} $l]} }}
section_fails no_rsh_rppd $d "parameter rsh_rppd not found in section res_wcs of cornerRES.lib"

set d [kitcopy no_cap_carea]
edit [file join $d cornerCAP.lib] {{l sec} { expr {$sec eq "cap_bcs" && [regexp {cap_carea} $l]} }}
section_fails no_cap_carea $d "parameter cap_carea not found in section cap_bcs of cornerCAP.lib"

set d [kitcopy no_section_res_bcs]
edit [file join $d cornerRES.lib] {{l sec} { expr {$sec eq "res_bcs"} }}
section_fails no_section_res_bcs $d "section res_bcs not found in cornerRES.lib"

set d [kitcopy no_section_hbt_wcs]
edit [file join $d cornerHBT.lib] {{l sec} { expr {$sec eq "hbt_wcs"} }}
section_fails no_section_hbt_wcs $d "section hbt_wcs not found in cornerHBT.lib"

set d [kitcopy rsh_rppd_garbled]
edit [file join $d cornerRES.lib] {{l sec} { expr {$sec eq "res_typ" && [regexp {rsh_rppd} $l]} }}
replace [file join $d cornerRES.lib] ".LIB res_typ\n" ".LIB res_typ\n  .param rsh_rppd  = abc\n"
section_fails rsh_rppd_garbled $d "rsh_rppd in section res_typ of cornerRES.lib: 'abc' is not a number"

set d [kitcopy no_rzspec]
replace [file join $d resistors_mod.lib] "+rzspec=35e-6\n+cax=90e-18" "+cax=90e-18"
section_fails no_rzspec $d "rppd in resistors_mod.lib: parameter rzspec not found"

set d [kitcopy no_cjsw]
replace [file join $d capacitors_mod.lib] " CJSW=40E-18" ""
section_fails no_cjsw $d "cap_cmim model cmim_core: cjsw not found"

# ---- damaged ngspice output ------------------------------------------------------------------
set ac [nq::slurp [file join $here ac_typ.dat]]
set op [nq::slurp [file join $here op_typ.dat]]
set lg [nq::slurp [file join $here run_typ_log.txt]]
# run a reader in a child (the readers end the process on bad data); returns {code output}
proc reader {name call} {
    set s [file join $::work reader_$name.tcl]
    nq::spit $s "source [list [file join $::root analysis polyphase.tcl]]\nputs \[$call\]\n"
    return [case::run tclsh $s]
}
proc read_ac {name text expect} {
    set p [file join $::work ac_$name.dat]
    nq::spit $p $text
    lassign [reader $name [list nq::pp_read_ac $p {vi vq vin} {17.8 19.0 20.2}]] code out
    if {$expect eq "ok"} {
        set ok [expr {$code == 0 && [llength [dict get $out vi]] == 3}]
    } else {
        set ok [expr {$code == 1 && [string match "*$expect*" $out]}]
    }
    case::report ac_$name $ok "exit $code: [string range $out 0 300]"
}
set lines [split [string trimright $ac "\n"] "\n"]
read_ac good $ac ok
read_ac row_removed [join [lrange $lines 0 end-1] "\n"]\n "2 frequencies, conditions give 3"
read_ac row_cut_short "[join [lrange $lines 0 end-1] "\n"]\n[join [lrange [nq::words [lindex $lines end]] 0 3] " "]\n" "row has 4 fields"
read_ac nan [string map {8.27956886e-02 nan} $ac] "not a finite number"
read_ac vector_renamed [regsub -all { vq } $ac { vx }] "vector vq missing"
read_ac wrong_frequency [string map {1.90000000e+10 1.91000000e+10} $ac] "expected 19.0 GHz"
read_ac empty "" "ngspice output empty"

set p [file join $::work op_nan.dat]
nq::spit $p [string map {1.24765424e+00 nan} $op]
lassign [reader op_nan [list nq::pp_read_op $p {in_p in_n s2_0 s2_1 s2_2 s2_3}]] code out
case::report op_nan [expr {$code == 1 && [string match "*not a finite number*" $out]}] "exit $code: $out"
set p [file join $::work op_good.dat]
nq::spit $p $op
lassign [reader op_good [list nq::pp_read_op $p {in_p in_n s2_0 s2_1 s2_2 s2_3}]] code out
case::report op_good [expr {$code == 0 && [near [dict get $out s2_0] 1.24765424 1e-9]}] "exit $code: $out"

case::report log_good [expr {[nq::pp_check_log x $lg] == 0}] "the real log not accepted"
case::report log_no_end_marker [expr {[catch {nq::pp_check_log x [string map {PP_DONE {}} $lg]} m] && [string match "*did not reach its end*" $m]}] "no error"
case::report log_error_line [expr {[catch {nq::pp_check_log x "$lg\nError: no such vector vq\n"} m] && [string match "*ngspice reported*" $m]}] "no error"
case::report log_soa_counted [expr {[nq::pp_check_log x "$lg\nInstance: q.xsip.xcup.xqin.qnpn13g2 Model: xsip.xcup.xqin:npn13g2_nx_vbic |Vce|=1.94 has exceeded Vce_max=1.6\n"] == 1}] "SOA warning not counted"

case::finish
