# run.tcl: cases of the guard-ring step (flow/guardring.tcl). Prints PASS|FAIL
# <case> per case and "N passed, N failed"; exits 1 on any unexpected outcome.
#   tclsh tests/cases/guardring/run.tcl [--judge-only] [case ...]
# Builds the case layouts with make_cases.py (kit PCells, about 1 s), then runs the
# step on each. --judge-only reuses the layouts of an earlier run when they are
# there and skips the cases that only test the step's input handling. Before each
# case a clean guardring.tsv of an earlier run is planted: a case that must fail
# fails too when the run leaves a table without an unringed group.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set here [file normalize [file dirname [info script]]]
set step [file join [nq::root] flow guardring.tcl]
set work [file join [nq::root] build tests guardring]
set judge_only [expr {"--judge-only" in $argv}]
set only [lsearch -all -inline -not -glob $argv --*]

# case  expected  pattern the step's output must hold (why it fails / what it counted)
set cases {
    ringed                 pass {ringed MOS group at \(0.000, 0.000\)}
    two_in_one_ring        pass {mos_groups 1|ringed MOS group at \(0.000, 0.000\) .. \(4.180}
    contacts_pitch_1u8     pass {PASS}
    bad_inner_good_outer   pass {ringed MOS group at \(0.000, 0.000\) .. \(1.180, 2.000\) um: in ring at -3.500}
    no_ring                fail {no closed p\+ ring around it}
    open_ring              fail {no closed p\+ ring around it}
    psd_gap                fail {not p\+ all the way round}
    n_ring                 fail {not p\+ all the way round}
    nwell_over_ring        fail {not p\+ all the way round}
    no_contacts            fail {ring has no contact under Metal1 \(0 contacts}
    contacts_no_metal      fail {ring has no contact under Metal1 \([1-9]}
    contacts_three_sides   fail {farther than 1.0 um from a contact.*near \(2.430, 1.000\)}
    contacts_pitch_2u6     fail {farther than 1.0 um from a contact}
    contacts_gap_1u95      pass {ringed MOS group at \(0.000, 0.000\) .. \(1.180, 2.000\) um: in ring at -1.500 -1.500 2.680 3.500}
    contacts_gap_2u05      fail {unringed MOS group at \(0.000, 0.000\) .. \(1.180, 2.000\) um: 1 ring stretch\(es\) farther than 1.0 um from a contact under Metal1, the largest near \(0.590, -1.250\)}
    two_gaps_larger_bottom fail {2 ring stretch\(es\) farther than 1.0 um from a contact under Metal1, the largest near \(0.590, -1.250\)}
    two_gaps_larger_top    fail {2 ring stretch\(es\) farther than 1.0 um from a contact under Metal1, the largest near \(0.590, 3.250\)}
    good_inner_good_outer  pass {ringed MOS group at \(0.000, 0.000\) .. \(1.180, 2.000\) um: in ring at -1.500 -1.500 2.680 3.500}
    good_inner_bad_outer   pass {ringed MOS group at \(0.000, 0.000\) .. \(1.180, 2.000\) um: in ring at -1.500 -1.500 2.680 3.500}
    bad_inner_bad_outer    fail {unringed MOS group at \(0.000, 0.000\) .. \(1.180, 2.000\) um: ring has no contact under Metal1 \(0 contacts in its Activ\)}
    gap_inner_bad_outer    fail {unringed MOS group at \(0.000, 0.000\) .. \(1.180, 2.000\) um: 1 ring stretch\(es\) farther than 1.0 um from a contact under Metal1, the largest near \(0.590, -1.250\)}
    two_groups_one_ringed  fail {unringed MOS group at \(10.000, 0.000\).*1 of 2 MOS groups}
    hbt_res_only           fail {gates 0, MOS islands 0.*no MOSFET found}
    empty_cell             fail {no MOSFET found}
    empty_cell_pmos_schematic fail {FAIL: no MOSFET found in the layout, but the schematic has MOSFETs}
    empty_cell_hv_schematic fail {FAIL: no MOSFET found in the layout, but the schematic has MOSFETs}
    empty_cell_no_mos      pass {no MOSFET in grcase: nothing to ring}
    other_cell             fail {cell grcase not in}
    hbt_res_only_no_mos    pass {gates 0, MOS islands 0}
    garbled_gds            fail {guard-ring geometry failed}
    empty_gds              fail {layout GDS empty}
    missing_gds            fail {layout GDS missing}
}
set input_cases {other_cell garbled_gds empty_gds missing_gds}
# and after the table: iq_generator_no_mos (the real iq_generator layout)


file mkdir $work
set lay [file join $work layouts]
if {!$judge_only || ![file exists [file join $lay ringed.gds]]} {
    file delete -force $lay
    if {![info exists env(KLAYOUT_PATH)]} {
        set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    }
    if {[catch {exec klayout -zz -r [file join $here make_cases.py] -rd out=$lay 2>@1} err]} {
        case::report make_cases 0 $err
        case::finish
    }
}
set mos_cdl [file join $work mos.cdl]
nq::spit $mos_cdl "* schematic with a MOSFET\n.subckt grcase d g s\nM1 d g s s sg13_lv_nmos W=2u L=0.5u\n.ends grcase\n"
set no_mos_cdl [file join $work no_mos.cdl]
nq::spit $no_mos_cdl "* schematic without a MOSFET\n.subckt grcase c b e\nQ1 c b e e npn13G2 le=0.9u we=0.07u Nx=1\n.ends grcase\n"
set pmos_cdl [file join $work pmos.cdl]
nq::spit $pmos_cdl "* schematic whose only MOSFET is a PMOS\n.subckt grcase d g s\nXp1 d g s s sg13_lv_pmos w=2u l=0.5u\n.ends grcase\n"
set hv_cdl [file join $work hv.cdl]
nq::spit $hv_cdl "* schematic whose only MOSFET is a thick-oxide NMOS\n.subckt grcase d g s\nM1 d g s s sg13_hv_nmos W=2u L=0.5u\n.ends grcase\n"
nq::spit [file join $work garbled_gds.gds] "this is not a GDS file\n"
nq::spit [file join $work empty_gds.gds] ""

foreach {name want pattern} $cases {
    if {[llength $only] && $name ni $only} continue
    if {$judge_only && $name in $input_cases} continue
    set cdl $mos_cdl
    switch -- $name {
        hbt_res_only_no_mos { set gds [file join $lay hbt_res_only.gds]; set cdl $no_mos_cdl }
        empty_cell_pmos_schematic { set gds [file join $lay empty_cell.gds]; set cdl $pmos_cdl }
        empty_cell_hv_schematic { set gds [file join $lay empty_cell.gds]; set cdl $hv_cdl }
        empty_cell_no_mos { set gds [file join $lay empty_cell.gds]; set cdl $no_mos_cdl }
        garbled_gds - empty_gds { set gds [file join $work $name.gds] }
        missing_gds { set gds [file join $work no_such.gds] }
        default { set gds [file join $lay $name.gds] }
    }
    # a clean table of an earlier run: a failed run must not leave it (or any
    # table without an unringed group) standing
    set tsv [file join [nq::build grcase] results guardring.tsv]
    nq::write_meas $tsv [list [list layout - - - - mos_groups 1] [list layout - - - - mos_groups_unringed 0]]
    set code 0
    if {[catch {exec tclsh $step grcase --gds $gds --cdl $cdl 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    set t {}
    if {[file exists $tsv]} { append out "\n" [nq::slurp $tsv]; catch {case::table $tsv} t }
    set ok [expr {($want eq "pass" ? $code == 0 : $code == 1) && [regexp -- $pattern $out]}]
    if {$ok && $want eq "fail" && [file exists $tsv]
        && (![dict exists $t mos_groups_unringed] || [dict get $t mos_groups_unringed] < 1)} {
        set ok 0
        set out "a failed run left guardring.tsv without an unringed group:\n$out"
    }
    case::report $name $ok "exit $code, wanted $want and /$pattern/:\n$out"
    file delete $tsv
}

# A block without any MOSFET (the real iq_generator: rppd and cap_cmim only, in a
# p+ ring): the step must say so plainly, count 0 groups and exit 0, neither fail
# nor print a bare PASS.
set name iq_generator_no_mos
if {(![llength $only] || $name in $only)} {
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    if {[catch {case::real_gds iq_generator $dir} gds]} {
        case::report $name 0 "could not build the iq_generator layout: $gds"
    } else {
        lassign [case::run tclsh $step iq_generator --gds $gds] code out
        set tsv [file join [nq::build iq_generator] results guardring.tsv]
        set t [expr {[file exists $tsv] ? [case::table $tsv] : {}}]
        set ok [expr {$code == 0 && [regexp -line {^no MOSFET in iq_generator: nothing to ring} $out]
                      && [dict exists $t mos_groups] && [dict get $t mos_groups] == 0
                      && [dict get $t mos_groups_unringed] == 0}]
        case::report $name $ok "exit $code, wanted 0 and 'no MOSFET in iq_generator: nothing to ring', mos_groups 0:\n$out\n$t"
    }
}

case::finish
