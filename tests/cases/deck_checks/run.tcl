# run.tcl: the cells' own deck checks (cell::check_deck of cells/<cell>/bench.tcl), called
# directly on each cell's real deck (must pass) and on copies with one level changed (must
# fail with the check's message). vga_slice's check is also run through the sim step by
# tests/cases/bench_runner; iq_generator's is run here only: its loads' bias must be
# vga_slice's bench bias (cells/vga_slice/bench.tsv) and its supply spec/operating.tsv's.
#   tclsh tests/cases/deck_checks/run.tcl [case ...]
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] flow lib netlist.tcl]
source [file join [nq::root] flow lib ngspice.tcl]
source [file join [nq::root] flow lib bench.tcl]
# nq::conditions, as flow/sim.tcl reads them
proc nq::conditions {} {
    set c {}
    foreach r [nq::read_tsv [file join [nq::root] spec operating.tsv]] { dict set c [dict get $r item] [dict get $r value] }
    return $c
}

# the cell's check in a fresh namespace cell; returns "" or the error
proc deck_check {cell bench text} {
    catch {namespace delete ::cell}
    namespace eval ::cell {}
    uplevel #0 [list source [file join [nq::celldir $cell] bench.tcl]]
    if {[catch {::cell::check_deck $bench $text} err]} { return $err }
    return ""
}
# one case: the deck with regsub -line re -> rep applied must fail with msg (a glob)
proc must_fail {cell bench deck name re rep msg} {
    if {![case::wanted $name]} return
    set text [nq::slurp [file join [nq::celldir $cell] $deck]]
    set n [regsub -all -line -- $re $text $rep bad]
    if {$n != 1} { case::report $name 0 "the edit /$re/ matched $n lines of $deck (wanted 1)"; return }
    set err [deck_check $cell $bench $bad]
    case::report $name [string match $msg $err] "check said '$err', wanted '$msg'"
}

foreach {cell bench deck} {iq_generator ac bench_ac.cir vga_slice sp bench_sp.cir} {
    set name ${cell}_real_deck
    if {[case::wanted $name]} {
        set err [deck_check $cell $bench [nq::slurp [file join [nq::celldir $cell] $deck]]]
        case::report $name [expr {$err eq ""}] "the real deck failed its check: $err"
    }
}
set iq {iq_generator ac bench_ac.cir}
must_fail {*}$iq iq_sel_p_level  {^Vsel_p sel_p 0 2.3$} {Vsel_p sel_p 0 2.2}  "select on level of the loads is not vga_slice's bench.tsv value 2.3"
must_fail {*}$iq iq_sel_n_level  {^Vsel_n sel_n 0 1.7$} {Vsel_n sel_n 0 1.8}  "select off level of the loads is not vga_slice's bench.tsv value 1.7"
# the control at the other end of the weight range (the lowest weight)
must_fail {*}$iq iq_vctl_lowest  {^Vvctl vctl 0 1.4$}   {Vvctl vctl 0 2.05}   "control at the highest weight of the loads is not vga_slice's bench.tsv value 1.4*"
must_fail {*}$iq iq_vctl_missing {^Vvctl vctl 0 1.4$}   {* Vvctl removed}     "control at the highest weight of the loads is not*"
must_fail {*}$iq iq_vb2_level    {^Vvb2 vb2 0 1.75$}    {Vvb2 vb2 0 1.7}      "cascode base of the loads is not vga_slice's bench.tsv value 1.75"
must_fail {*}$iq iq_cm_level     {^Vcm cm 0 1.25$}      {Vcm cm 0 1.3}        "input common mode of the loads is not vga_slice's bench.tsv value 1.25"
must_fail {*}$iq iq_iref_value   {^Iref_qn 0 ibias_qn 0.3e-3$} {Iref_qn 0 ibias_qn 0.35e-3} "a load reference is 0.35e-3 A, vga_slice's bench.tsv gives *"
must_fail {*}$iq iq_iref_missing {^Iref_qn 0 ibias_qn 0.3e-3$} {* Iref_qn removed}  "four load references Iref_* expected, found 3"
must_fail {*}$iq iq_vcc_level    {^Vcc vcc 0 2.5$}      {Vcc vcc 0 2.4}       "the loads' supply is not 2.5 V (spec/operating.tsv)"
case::finish
