# run.tcl: cases of the figure cross-check (crosscheck/figures.py).
#   tclsh tests/cases/figures/run.tcl [case ...]
# (named cases only when names are given; the slice's simulation is made only when a case of
# vga_slice is asked for: every case whose name does not start with iq_)
# Builds its inputs at test time, all under build/tests/figures/:
#   tree/    a copy of flow/ cells/ spec/ in which flow/sim.tcl runs the slice at the typ
#            corner (2 x 14 ngspice runs, 2 workers), schematic and a hand-flattened
#            'extracted' netlist with extraction-style names -> tree/build/vga_slice/sim/sp/...
#   base/    flow/check.tcl's check.tsv of the simulation rows on those results
#   gds, pex a small GDS (one 10 x 20 um box in cell vga_slice, via $PYTHON_EXE + klayout)
#            and a small extracted netlist with four C elements (4.0 fF in all, one value on
#            a '+' line), for the area and signoff_pex rows; each case folder gets the
#            pex.tsv that reports that total (pex_cap_total_fF 4); case pex_composed: a
#            netlist whose top calls a part's subcircuit twice (the composed form of
#            flow/pex.tcl), counted per call, with a subcircuit nobody calls left out
#   iq/      iq_generator: a synthetic set of runs (tests/cases/crosscheck/fixtures.tcl: every
#            corner on both netlists, 30 Monte Carlo runs) and flow/check.tcl's check.tsv of
#            its six simulation rows on it (iq_* cases)
# figures.py runs with --corners typ on the slice (the check covers typ only) and with every
# corner on iq_generator.
# Each case copies base/check.tsv (plus an area and a signoff_pex line) into its own folder,
# changes one thing, plants a stale figures_xcheck.tsv and runs figures.py on it.
# Expected outcomes:
#   agree     exit 0, every line of figures_xcheck.tsv 'agree' or 'tool_verdict'
#   disagree  exit 1, the changed figure's line says DISAGREE
#   notrec    exit 1, the named figure's line says NOT_RECOMPUTED
#   error     exit 1, no figures_xcheck.tsv left (the stale one removed)
#   incomplete exit 1 with the message "incomplete check.tsv: <pattern>"
# Tolerance cases tol_up, tol_down, tol_in_up, tol_in_down: one figure of every row moved from its Tcl
# figure by 1.3 x (disagree) and 0.7 x (agree) its tolerance (atol + rtol x |figure|, as the cell
# module's TOL states it), both signs; hbt_soa_warnings (exact) by one warning.
# Run folders are the sim step's: sim/<bench>/<netlist>/<run>/ (here sim/sp/schematic/typ/ and
# sim/sp/extracted/typ/, with op_/ac_/sp_<select>_<weight>.dat, the Touchstone files, deck.cir
# and run.log). The module_* cases run figures.py of a copy of crosscheck/ and spec/ whose cell
# module crosscheck/cells/vga_slice.py is removed or garbled: exit 1 with the message
# ("no cross-check module for vga_slice", SyntaxError, the import's exception, "defines no
# figure"), no figures_xcheck.tsv left.
# Prints PASS <case> / FAIL <case> why; exits 1 on any unexpected outcome.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set root [nq::root]
set python [file join $root build venv-xcheck bin python]
set figures [file join $root crosscheck figures.py]
set work [file join $root build tests figures]
proc setup_fail {why} { case::report setup 0 $why; case::finish }

if {![file executable $python]} { setup_fail "no cross-check venv at $python (make setup)" }
if {![info exists ::env(PYTHON_EXE)]} { setup_fail "PYTHON_EXE is not set (klayout for the area case)" }
file delete -force $work
file mkdir $work
# at most 2 cores: numpy's BLAS threads off (sim.tcl runs 2 workers)
foreach v {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} { set ::env($v) 1 }

source [file join $root tests cases crosscheck fixtures.tcl]
set vga_wanted [expr {![llength $case::only] || [llength [lsearch -all -inline -not -glob $case::only iq_*]]}]

# figures.py on a case folder: {exit-code output}
proc run_figures {dir simdir args} {
    set outp [file join $dir figures_xcheck.tsv]
    # a stale verdict that must not survive a failed run
    nq::spit $outp "row\tterm\tcorner\tfreq\tnetlist\tfigure_tcl\tfigure_numpy\tdiff\tverdict\nstale\t-\t-\t-\t-\t0\t0\t0\tagree\n"
    return [case::run $::python [file join $::root crosscheck figures.py] {*}$args --results $dir --sim $simdir]
}
# The verdict of a case from figures.py's exit code, output and figures_xcheck.tsv: {ok why}.
# nlines: the lines figures_xcheck.tsv must hold when every figure agrees.
proc judge_case {want key pattern code out outp nlines} {
    set have [file exists $outp]
    switch -- $want {
        agree {
            set bad {}
            set n 0
            if {$have} {
                foreach r [nq::read_tsv $outp] {
                    if {[dict get $r verdict] ni {agree tool_verdict}} { lappend bad [dict get $r row] }
                }
                set n [llength [nq::read_tsv $outp]]
            }
            set ok [expr {$code == 0 && $have && ![llength $bad] && $n == $nlines}]
            set why "exit $code, $n lines of $nlines, not agreeing: $bad"
        }
        disagree_each {
            set not {}
            foreach k $key {
                set v [expr {$have ? [verdict_of $outp {*}$k] : "(no file)"}]
                if {$v ne "DISAGREE"} { lappend not "$k: $v" }
            }
            set ok [expr {$code == 1 && $have && ![llength $not]}]
            set why "exit $code, not DISAGREE: $not"
        }
        disagree - notrec {
            set v [expr {$have ? [verdict_of $outp {*}$key] : "(no file)"}]
            set wantv [expr {$want eq "disagree" ? "DISAGREE" : "NOT_RECOMPUTED"}]
            set ok [expr {$code == 1 && $v eq $wantv}]
            set why "exit $code, '$key' verdict $v (expected $wantv)"
        }
        incomplete {
            set ok [expr {$code == 1 && [has_line $out "FIGURE incomplete check.tsv: " $pattern]}]
            set why "exit $code, no line 'FIGURE incomplete check.tsv: $pattern'"
        }
        error {
            set ok [expr {$code == 1 && !$have && [has_line $out "ERROR: " $pattern]}]
            set why "exit $code, figures_xcheck.tsv left: $have, expected 'ERROR: *$pattern*'"
        }
    }
    if {!$ok} { append why "; output: [string range $out end-300 end]" }
    return [list $ok $why]
}
# does a line of out start with head and hold text (plain text, no pattern)?
proc has_line {out head text} {
    foreach l [split $out \n] {
        if {[string first $head $l] == 0 && [string first $text $l] >= 0} { return 1 }
    }
    return 0
}
# verdict of a figure in figures_xcheck.tsv
proc verdict_of {path id term corner freq {netlist schematic}} {
    foreach r [nq::read_tsv $path] {
        if {[list [dict get $r row] [dict get $r term] [dict get $r corner] [dict get $r freq]] eq [list $id $term $corner $freq]
            && ([dict get $r netlist] eq $netlist || [dict get $r netlist] ni {schematic extracted})} {
            return [dict get $r verdict]
        }
    }
    return "(no line)"
}
# index of the line of (id term corner freq netlist)
proc find {lines id term corner freq {netlist schematic}} {
    set i 0
    foreach l $lines {
        set f [split $l \t]
        if {[lrange $f 1 4] eq [list $id $term $corner $freq]
            && ([lindex $f 5] eq $netlist || [lindex $f 5] ni {schematic extracted})} { return $i }
        incr i
    }
    error "no check.tsv line $id $term $corner $freq $netlist"
}
proc field {lines i k} { return [lindex [split [lindex $lines $i] \t] $k] }
proc set_figure {lines i value} {
    set f [split [lindex $lines $i] \t]
    lset f 6 $value
    return [lreplace $lines $i $i [join $f \t]]
}
# the lines whose (id netlist corner freq) match the glob patterns removed; error when none
proc drop_lines {lines id netlist corner freq} {
    set out {}
    foreach l $lines {
        set f [split $l \t]
        if {[string match $id [lindex $f 1]] && [string match $netlist [lindex $f 5]]
            && [string match $corner [lindex $f 3]] && [string match $freq [lindex $f 4]]} continue
        lappend out $l
    }
    if {[llength $out] == [llength $lines]} { error "no line $id $netlist $corner $freq" }
    return $out
}
# Tolerance cases: one figure of every row (rows: list of {key atol rtol}) moved from its Tcl
# figure by k x its tolerance (atol + rtol x |figure|; an exact row, atol = rtol = 0, by one
# unit when |k| >= 1, else not at all): returns the script that edits 'lines'.
proc tol_edit {rows k} {
    set script {}
    foreach r $rows {
        lassign $r key atol rtol
        append script [string map [list @KEY@ [list $key] @A@ $atol @R@ $rtol @K@ $k] {
            set i [find $lines {*}@KEY@]
            set t [field $lines $i 6]
            set tol [expr {@A@ + @R@ * abs($t)}]
            set d [expr {$tol != 0 ? @K@ * $tol : (abs(@K@) < 1 ? 0 : (@K@ > 0 ? 1 : -1))}]
            set lines [set_figure $lines $i [format %.12g [expr {$t + $d}]]]
        }]
    }
    return $script
}

if {$vga_wanted} {
# ---- inputs -------------------------------------------------------------------------
set tree [file join $work tree]
file mkdir $tree
foreach d {flow cells spec} { file copy [file join $root $d] $tree }
# the 'extracted' netlist: the schematic flattened by hand, with extraction-style net names
# (\$3 ...), X$n device names and three parasitic capacitors, so both netlists are covered
nq::spit [file join $tree build vga_slice pex vga_slice.pex.spice] [join {
    {* vga_slice flattened by hand for tests/cases/figures (extraction-style names)}
    {.subckt vga_slice vcc vee in_p in_n out_p out_n sel_p sel_n vctl vb2 ibias}
    {X$1 ibias ibias vee vee sg13_lv_nmos w=4u l=0.5u ng=2}
    {X$2 \$3 ibias vee vee sg13_lv_nmos w=40u l=0.5u ng=20}
    {X$3 out_p vcc vee rppd w=2u l=2u}
    {X$4 out_n vcc vee rppd w=2u l=2u}
    {X$25 \$11 in_p \$3 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$26 \$12 in_n \$3 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$27 vcc vcc \$7 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$28 vcc vcc \$9 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$29 \$7 vctl \$11 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$30 \$9 vctl \$12 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$31 \$15 vb2 \$11 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$32 \$16 vb2 \$12 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$33 out_n sel_p \$15 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$34 out_p sel_n \$15 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$35 out_p sel_p \$16 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {X$36 out_n sel_n \$16 vee npn13G2 le=9e-07 we=7e-08 Nx=1}
    {C1 out_p vee 2f}
    {C2 out_n vee 2f}
    {C3 \$3 vee 1f}
    {.ends vga_slice}
} \n]\n
foreach n {schematic extracted} {
    lassign [case::run tclsh [file join $tree flow sim.tcl] vga_slice $n --workers 2 --corners typ] code out
    if {$code != 0} { setup_fail "sim.tcl $n failed: [string range $out end-400 end]" }
}
set sim [file join $tree build vga_slice sim]
set base [file join $work base]
file mkdir $base
foreach n {schematic extracted} { file copy [file join $tree build vga_slice results sim_${n}_typ.tsv] $base }
# every simulation row of the slice (figures.py fails a check that lacks one)
set rows slice_sense,slice_polarity_phase,slice_polarity_gain,slice_weight_range,slice_tail_constancy,hbt_vce,hbt_vbe,hbt_vbc,hbt_vbc_forward,hbt_soa_warnings,supply_current
lassign [case::run tclsh [file join $root flow check.tcl] vga_slice --netlists schematic,extracted --gate schematic \
             --corners typ --rows $rows --results $base] code out
if {$code != 0} { setup_fail "check.tcl failed: [string range $out end-400 end]" }

set gds [file join $work vga_slice.gds]
set py {
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("vga_slice_lvs"); c = ly.create_cell("vga_slice")
c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 10000, 20000))
c.shapes(ly.layer(7, 0)).insert(db.Box(2000, 3000, 4000, 5000))
top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Point(50000, 0))))
ly.write(sys.argv[1])
}
lassign [case::run $::env(PYTHON_EXE) -c $py $gds] code out
if {$code != 0} { setup_fail "GDS writer: $out" }
set pex [file join $work vga_slice.pex.spice]
nq::spit $pex "* small extracted netlist: four parasitic C, 4.0 fF in all\n.subckt vga_slice vcc vee\nXQ1 vcc vcc vee vee npn13G2 Nx=1\nC1 vcc vee 1.5f\nC2 vcc 0 2f\n+\nc3 vee 0 0.1f\nC4 vcc vee\n+ 0.4f\n.ends vga_slice\n"
set pex_tsv "netlist\tcorner\tselect\tweight\tfreq_GHz\tquantity\tvalue\nextracted\t-\t-\t-\t-\tpex_cap_count\t4\nextracted\t-\t-\t-\t-\tpex_cap_total_fF\t4\nextracted\t-\t-\t-\t-\tpex_netlist_match\t1\n"

set signoff_lines {}
lappend signoff_lines [join {vga_slice area - - - layout 200 {- -} {} info {10.00 x 20.00 um}} \t]
lappend signoff_lines [join {vga_slice signoff_pex - - - extracted 4 {>= 1} 3 pass {4 fF in all, netlist matches the schematic}} \t]
lappend signoff_lines [join {vga_slice signoff_drc - - - layout 0 {== 0} 0 pass {}} \t]
set check_lines [concat [split [string trimright [nq::slurp [file join $base check.tsv]] \n] \n] $signoff_lines]

# the least |VCE| of any HBT and setting, from the sim results: 'min taken for max'
set least ""
foreach r [nq::read_tsv [file join $base sim_schematic_typ.tsv]] {
    if {[string match vce:* [dict get $r quantity]]} {
        set v [expr {abs([dict get $r value])}]
        if {$least eq "" || $v < $least} { set least $v }
    }
}
# tail spread over max instead of min: the wrong denominator
set tails [lmap r [nq::read_tsv [file join $base sim_schematic_typ.tsv]] {
    if {[dict get $r quantity] ne "tail_a"} continue
    dict get $r value
}]
set tmax [tcl::mathfunc::max {*}$tails]
set tmin [tcl::mathfunc::min {*}$tails]
set spread_over_max [expr {100.0 * ($tmax - $tmin) / $tmax}]

# ---- cases: name expect {id term corner freq} {script on 'lines' (and 'simdir', 'extra')} ----
set i_sense_s [find $check_lines slice_sense straight typ 19.0]
set i_sense_c [find $check_lines slice_sense crossed typ 19.0]
set i_range [find $check_lines slice_weight_range - typ 19.0]
set i_vce [find $check_lines hbt_vce - typ -]
set i_vbe [find $check_lines hbt_vbe - typ -]
set i_vbc [find $check_lines hbt_vbc - typ -]
set i_vbcf [find $check_lines hbt_vbc_forward - typ -]
set i_tail [find $check_lines slice_tail_constancy - typ -]
set i_supply [find $check_lines supply_current - typ -]
set i_area [find $check_lines area - - -]
set i_pex [find $check_lines signoff_pex - - - extracted]

set cases {
    {good agree {} {}}
    {range_factor2 disagree {slice_weight_range - typ 19.0}
        {set lines [set_figure $lines $i_range [expr {2 * [field $lines $i_range 6]}]]}}
    {range_half_db disagree {slice_weight_range - typ 19.0}
        {set lines [set_figure $lines $i_range [expr {0.5 * [field $lines $i_range 6]}]]}}
    {phase_factor2 disagree {slice_sense straight typ 19.0}
        {set lines [set_figure $lines $i_sense_s [expr {2 * [field $lines $i_sense_s 6]}]]}}
    {vbe_factor2 disagree {hbt_vbe - typ -}
        {set lines [set_figure $lines $i_vbe [expr {2 * [field $lines $i_vbe 6]}]]}}
    {tail_factor2 disagree {slice_tail_constancy - typ -}
        {set lines [set_figure $lines $i_tail [expr {2 * [field $lines $i_tail 6]}]]}}
    {supply_factor2 disagree {supply_current - typ -}
        {set lines [set_figure $lines $i_supply [expr {2 * [field $lines $i_supply 6]}]]}}
    {supply_in_A disagree {supply_current - typ -}
        {set lines [set_figure $lines $i_supply [expr {[field $lines $i_supply 6] / 1000.0}]]}}
    {area_factor2 disagree {area - - -}
        {set lines [set_figure $lines $i_area 400]}}
    {pex_count_off disagree {signoff_pex - - - extracted}
        {set lines [set_figure $lines $i_pex 5]}}
    {pex_total_doubled disagree {pex_cap_total_fF - - - extracted}
        {set pex_text [string map [list "total_fF\t4\n" "total_fF\t8\n"] $pex_tsv]}}
    {pex_total_off_0p1 disagree {pex_cap_total_fF - - - extracted}
        {set pex_text [string map [list "total_fF\t4\n" "total_fF\t3.9\n"] $pex_tsv]}}
    {pex_total_off_1p5e-5 disagree {pex_cap_total_fF - - - extracted}
        {set pex_text [string map [list "total_fF\t4\n" "total_fF\t4.00006\n"] $pex_tsv]}}
    {pex_total_in_0p75e-5 agree {}
        {set pex_text [string map [list "total_fF\t4\n" "total_fF\t4.00003\n"] $pex_tsv]}}
    {pex_total_missing notrec {pex_cap_total_fF - - - extracted} {set pex_text ""}}
    {pex_value_garbled notrec {signoff_pex - - - extracted}
        {nq::spit [file join $dir bad.pex.spice] [string map {0.1f 0.1fx} [nq::slurp $pex]]
         set extra [list --pex [file join $dir bad.pex.spice]]}}
    {pex_composed agree {}
        {nq::spit [file join $dir composed.pex.spice] "* composed: part called twice (1 fF each), two C of the top (1.5 and 0.5 fF), a part never called: four C, 4.0 fF\n.subckt part a b\nC1 a b 1f\n.ends part\n.subckt unused a\nC9 a 0 7f\n.ends unused\n.subckt vga_slice vcc vee\nXQ1 vcc vcc vee vee npn13G2 Nx=1\nXp1 vcc vee part\nXp2 vee vcc part\nC2 vcc 0 1.5f\nC3 vee 0 0.5f\n.ends vga_slice\n"
         set extra [list --pex [file join $dir composed.pex.spice]]}}
    {no_polarity_lines incomplete "slice_polarity_phase: no figure at all"
        {set lines [drop_lines $lines slice_polarity_phase * * *]}}
    {no_soa_lines incomplete "hbt_soa_warnings: no figure at all"
        {set lines [drop_lines $lines hbt_soa_warnings * * *]}}
    {extracted_gain_gone incomplete "slice_polarity_gain: no figures for runs \[('extracted', 'typ')\]"
        {set lines [drop_lines $lines slice_polarity_gain extracted * *]}}
    {range_freq_gone incomplete "slice_weight_range schematic typ: figures for"
        {set lines [drop_lines $lines slice_weight_range schematic typ 20.2]}}
    {first_line_factor2 disagree {[lrange [split [lindex $check_lines 1] \t] 1 5]}
        {set lines [set_figure $lines 1 [expr {2 * [field $lines 1 6] + 1}]]}}
    {last_sim_line_factor2 disagree {[lrange [split [lindex $check_lines end-3] \t] 1 5]}
        {set lines [set_figure $lines end-3 [expr {2 * [field $lines end-3 6] + 1}]]}}
    {range_straight_worse agree {} {lassign [range_edit $dir crossed -1.0] simdir lines}}
    {range_crossed_worse agree {} {lassign [range_edit $dir straight -1.0] simdir lines}}
    {sense_swapped disagree {slice_sense straight typ 19.0}
        {set lines [set_figure $lines $i_sense_s [field $lines $i_sense_c 6]]}}
    {sense_sign disagree {slice_sense straight typ 19.0}
        {set lines [set_figure $lines $i_sense_s [expr {-[field $lines $i_sense_s 6]}]]}}
    {crossed_unwrapped disagree {slice_sense crossed typ 19.0}
        {set lines [set_figure $lines $i_sense_c [expr {[field $lines $i_sense_c 6] - 360.0}]]}}
    {vce_min_for_max disagree {hbt_vce - typ -}
        {set lines [set_figure $lines $i_vce $least]}}
    {tail_over_max disagree {slice_tail_constancy - typ -}
        {set lines [set_figure $lines $i_tail $spread_over_max]}}
    {missing_sim_corner notrec {hbt_vce - typ -}
        {set simdir [file join $dir nosim]}}
    {missing_sim_folder notrec {slice_weight_range - typ 19.0}
        {set simdir [file join $dir sim]; file copy $sim $simdir
         file delete -force [file join $simdir sp schematic typ]}}
    {missing_setting_files notrec {slice_weight_range - typ 19.0}
        {set simdir [file join $dir sim]; file copy $sim $simdir
         foreach f {op_straight_m3.dat ac_straight_m3.dat sp_straight_m3.dat vga_slice_schematic_typ_straight_m3.s2p} {
             file delete [file join $simdir sp schematic typ $f]
         }}}
    {missing_op_dat notrec {hbt_vbc - typ -}
        {set simdir [file join $dir sim]; file copy $sim $simdir
         file delete [file join $simdir sp schematic typ op_crossed_lo.dat]}}
    {missing_s2p notrec {slice_sense crossed typ 19.0}
        {set simdir [file join $dir sim]; file copy $sim $simdir
         file delete [file join $simdir sp schematic typ vga_slice_schematic_typ_crossed_hi.s2p]}}
    {missing_gds notrec {area - - -}
        {set extra [list --gds [file join $dir none.gds]]}}
    {unknown_row notrec {hbt_vcc - typ -}
        {set lines [lreplace $lines $i_vce $i_vce [string map {hbt_vce hbt_vcc} [lindex $lines $i_vce]]]}}
    {extracted_range_factor2 disagree {slice_weight_range - typ 20.2 extracted}
        {set i [find $lines slice_weight_range - typ 20.2 extracted]
         set lines [set_figure $lines $i [expr {2 * [field $lines $i 6]}]]}}
    {extracted_vbc_third disagree {hbt_vbc - typ - extracted}
        {set i [find $lines hbt_vbc - typ - extracted]
         set lines [set_figure $lines $i [expr {[field $lines $i 6] / 3.0}]]}}
    {extracted_sim_absent notrec {hbt_vce - typ - extracted}
        {set simdir [file join $dir sim]; file copy $sim $simdir
         file delete -force [file join $simdir sp extracted]}}
    {vbc_forward_abs disagree {hbt_vbc_forward - typ -}
        {set lines [set_figure $lines $i_vbcf [field $lines $i_vbc 6]]}}
    {vbc_forward_factor2 disagree {hbt_vbc_forward - typ - extracted}
        {set i [find $lines hbt_vbc_forward - typ - extracted]
         set lines [set_figure $lines $i [expr {2 * [field $lines $i 6]}]]}}
    {garbled_line error "4 fields, header has 11" {set lines [linsert $lines 5 "vga_slice\tslice_sense\tstraight\ttyp"]}}
    {garbled_figure error "not a number: '0.8x'"
        {set lines [set_figure $lines $i_vbe 0.8x]}}
    {nan_figure error "not finite: 'nan'"
        {set lines [set_figure $lines $i_vbe nan]}}
    {duplicate_line error "twice" {set lines [linsert $lines 3 [lindex $lines $i_vce]]}}
    {dropped_line incomplete "slice_sense schematic typ: figures for"
        {set lines [lreplace $lines $i_sense_c $i_sense_c]}}
    {no_check_tsv error "missing file" {set lines {}}}
}
# the key of a case may be a command (first_line_factor2, last_sim_line_factor2)
set cases [lmap c $cases {
    lassign $c name want key script
    if {[string match {\[*} $key]} { set key [eval [string range $key 1 end-1]] }
    list $name $want $key $script
}]
# tolerance edges: one figure of every simulation row moved by 1.3 x its tolerance, either way
# (each moved figure must disagree: a row whose tolerance grew to 1.3 x shows), and by 0.7 x
# (every figure agrees: a tolerance shrunk below 0.7 x shows); atol rtol as the module's TOL
set tol_rows {}
foreach {id term freq netlist atol rtol} {
    slice_sense          straight 19.0 schematic 0.05 0
    slice_polarity_phase -        19.0 schematic 0.05 0
    slice_polarity_gain  -        17.8 schematic 0.01 0
    slice_weight_range   -        20.2 schematic 0.01 0
    slice_tail_constancy -        -    schematic 1e-5 1e-3
    hbt_vce              -        -    extracted 1e-4 0
    hbt_vbe              -        -    schematic 1e-4 0
    hbt_vbc              -        -    schematic 1e-4 0
    hbt_vbc_forward      -        -    extracted 1e-4 0
    supply_current       -        -    schematic 1e-6 1e-5
    hbt_soa_warnings     -        -    extracted 0    0
} {
    lappend tol_rows [list [list $id $term typ $freq $netlist] $atol $rtol]
}
set tol_keys [lmap r $tol_rows {lindex $r 0}]
lappend cases [list tol_up disagree_each $tol_keys [tol_edit $tol_rows 1.3]] \
              [list tol_down disagree_each $tol_keys [tol_edit $tol_rows -1.3]] \
              [list tol_in_up agree {} [tol_edit $tol_rows 0.7]] \
              [list tol_in_down agree {} [tol_edit $tol_rows -0.7]]

# The weight range with the other select the worse one: one select's lo S21 lowered by db
# (-1 dB: its range grows by 1 dB) in a copy of the schematic run's Touchstone file and in its
# Tcl results, and flow/check.tcl run again on them; returns {simdir check-lines}.
proc range_edit {dir sel db} {
    set simdir [file join $dir sim]
    file copy $::sim $simdir
    s2p_scale [file join $simdir sp schematic typ vga_slice_schematic_typ_${sel}_lo.s2p] $db 0
    set res [file join $dir res]
    file mkdir $res
    foreach n {schematic extracted} { file copy [file join $::base sim_${n}_typ.tsv] $res }
    set path [file join $res sim_schematic_typ.tsv]
    set out {}
    set hit 0
    foreach l [split [string trimright [nq::slurp $path] \n] \n] {
        set x [split $l \t]
        if {[lrange $x 2 3] eq [list $sel lo] && [lindex $x 5] eq "s21_db"} {
            lset x 6 [format %.6f [expr {[lindex $x 6] + $db}]]
            incr hit
        }
        lappend out [join $x \t]
    }
    if {$hit != 3} { error "$path: $hit s21_db lines of $sel lo" }
    nq::spit $path [join $out \n]\n
    lassign [case::run tclsh [file join $::root flow check.tcl] vga_slice --netlists schematic,extracted --gate schematic \
                 --corners typ --rows $::rows --results $res] code out
    if {$code != 0} { error "check.tcl on the edited results: [string range $out end-300 end]" }
    set lines [concat [split [string trimright [nq::slurp [file join $res check.tsv]] \n] \n] $::signoff_lines]
    # the edit made the other select the worse one (its note names it)
    set other [expr {$sel eq "straight" ? "crossed" : "straight"}]
    foreach l $lines {
        set f [split $l \t]
        if {[lindex $f 1] eq "slice_weight_range" && [lindex $f 5] eq "schematic" && [lindex $f 10] ne "worse select $other"} {
            error "check.tcl's weight range after the edit: [lindex $f 10], not 'worse select $other'"
        }
    }
    return [list $simdir $lines]
}


foreach c $cases {
    lassign $c name want key script
    if {![case::wanted $name]} continue
    set dir [file join $work cases $name]
    file mkdir $dir
    set lines $check_lines
    set simdir $sim
    set extra {}
    set pex_text $pex_tsv
    if {[catch {eval $script} err]} { case::report $name 0 "case setup: $err"; continue }
    if {[llength $lines]} { nq::spit [file join $dir check.tsv] "[join $lines \n]\n" }
    if {$pex_text ne ""} { nq::spit [file join $dir pex.tsv] $pex_text }
    set outp [file join $dir figures_xcheck.tsv]
    lassign [run_figures $dir $simdir vga_slice --corners typ --gds $gds --pex $pex {*}$extra] code out
    # figures_xcheck.tsv: a line per check line, and one for pex.tsv's total
    set nlines [expr {[llength $lines] - 1 + ([lsearch -glob $lines "*\tsignoff_pex\t*"] >= 0)}]
    lassign [judge_case $want $key $key $code $out $outp $nlines] ok why
    case::report $name $ok $why
}
# ---- the cell's cross-check module removed or garbled ---------------------------------------
# figures.py of a copy of crosscheck/ and spec/ whose crosscheck/cells/vga_slice.py is removed
# or garbled, on the good check.tsv: exit 1 with the message, no figures_xcheck.tsv left.
set module_cases {
    {module_missing   {file delete $mod} "no cross-check module for vga_slice"}
    {module_syntax    {nq::spit $mod "[nq::slurp $mod]\nthis is not python (\n"} "SyntaxError"}
    {module_raises    {nq::spit $mod "[nq::slurp $mod]\n_ = 1 / 0\n"} "ZeroDivisionError"}
    {module_no_figure {
        set text [nq::slurp $mod]
        if {![regsub -line {^def figure\(} $text {def figure_renamed(} text]} { error "no 'def figure(' in $mod" }
        nq::spit $mod $text} "defines no figure"}
}
foreach c $module_cases {
    lassign $c name edit pattern
    if {![case::wanted $name]} continue
    set dir [file join $work cases $name]
    file mkdir $dir
    foreach d {crosscheck spec cells} { file copy [file join $root $d] $dir }
    foreach d [glob -nocomplain -type d [file join $dir crosscheck __pycache__] [file join $dir crosscheck cells __pycache__]] { file delete -force $d }
    set mod [file join $dir crosscheck cells vga_slice.py]
    if {[catch {eval $edit} err]} { case::report $name 0 "case setup: $err"; continue }
    nq::spit [file join $dir check.tsv] "[join $check_lines \n]\n"
    nq::spit [file join $dir pex.tsv] $pex_tsv
    set outp [file join $dir figures_xcheck.tsv]
    nq::spit $outp "row\tterm\tcorner\tfreq\tnetlist\tfigure_tcl\tfigure_numpy\tdiff\tverdict\nstale\t-\t-\t-\t-\t0\t0\t0\tagree\n"
    lassign [case::run $python [file join $dir crosscheck figures.py] vga_slice --corners typ --results $dir --sim $sim --gds $gds --pex $pex] code out
    set ok [expr {$code == 1 && ![file exists $outp] && [string first $pattern $out] >= 0}]
    case::report $name $ok "expected exit 1 with '$pattern' and no figures_xcheck.tsv; exit $code, left: [file exists $outp], output: [string range $out end-300 end]"
}
}
# ---- iq_generator ---------------------------------------------------------------------------
# A synthetic set of runs (fixtures.tcl) and flow/check.tcl's check of its six simulation rows
# (an empty ledger: the check's verdicts on made-up figures stop nothing); returns the check's
# lines. override: points set by the case (iqgen::override).
set iq_rows iq_sense,iq_phase_balance,iq_amplitude_balance,iq_loss,mc_iq_phase_balance,mc_iq_amplitude_balance
proc iq_set {dir {override {}}} {
    set iqgen::override $override
    iqgen::write $dir 30
    set iqgen::override {}
    set ledger [file join $dir ledger.tsv]
    nq::spit $ledger "block\tid\trelation\tlimit\tmet_in\n"
    lassign [case::run tclsh [file join $::root flow check.tcl] iq_generator --results [file join $dir results] \
                 --rows $::iq_rows --ledger $ledger] code out
    if {$code != 0} { error "check.tcl on the iq set: [string range $out end-300 end]" }
    return [split [string trimright [nq::slurp [file join $dir results check.tsv]] \n] \n]
}
proc iq_nodes_drop_line {dir run_path k} {
    set p [file join $dir sim {*}$run_path nodes.dat]
    set l [split [string trimright [nq::slurp $p] \n] \n]
    nq::spit $p [join [lreplace $l $k $k] \n]\n
}
proc deck_edit {dir run_path map} {
    set p [file join $dir sim {*}$run_path deck.cir]
    set t [nq::slurp $p]
    set u [string map $map $t]
    if {$u eq $t} { error "$p: no change by $map" }
    nq::spit $p $u
}
set iq_cases {
    {iq_good agree {} {}}
    {iq_no_phase_balance incomplete "iq_phase_balance: no figure at all"
        {set lines [drop_lines $lines iq_phase_balance * * *]}}
    {iq_no_mc_amplitude incomplete "mc_iq_amplitude_balance: no figure at all"
        {set lines [drop_lines $lines mc_iq_amplitude_balance * * *]}}
    {iq_fast_gone incomplete "iq_sense: no figures for runs \[('extracted', 'fast'), ('schematic', 'fast')\]"
        {set lines [drop_lines $lines * * fast *]}}
    {iq_typ_gone incomplete "iq_loss: no figures for runs \[('extracted', 'typ'), ('schematic', 'typ')\]"
        {set lines [drop_lines $lines iq_* * typ *]}}
    {iq_loss_slow_gone incomplete "iq_loss: no figures for runs \[('schematic', 'slow')\]"
        {set lines [drop_lines $lines iq_loss schematic slow *]}}
    {iq_mc30_gone incomplete "mc_iq_phase_balance: no figures for runs \[('extracted', 'mc30')\]"
        {set lines [drop_lines $lines mc_* extracted mc30 *]}}
    {iq_mc01_gone incomplete "mc_iq_amplitude_balance: no figures for runs \[('extracted', 'mc01')\]"
        {set lines [drop_lines $lines mc_* extracted mc01 *]}}
    {iq_mc31_extra incomplete "mc_iq_phase_balance: figures for runs \[('extracted', 'mc31')\] that bench mc does not make"
        {set i [find $lines mc_iq_phase_balance - mc30 19.0 extracted]
         lappend lines [string map {mc30 mc31} [lindex $lines $i]]}}
    {iq_freq_gone incomplete "iq_sense extracted slow: figures for"
        {set lines [drop_lines $lines iq_sense extracted slow 20.2]}}
    {iq_first_freq_gone incomplete "iq_loss schematic fast: figures for"
        {set lines [drop_lines $lines iq_loss schematic fast 17.8]}}
    {iq_balance_factor2 disagree {iq_amplitude_balance - typ 19.0 schematic}
        {set i [find $lines iq_amplitude_balance - typ 19.0 schematic]
         set lines [set_figure $lines $i [expr {2 * [field $lines $i 6]}]]}}
    {iq_sense_sign disagree {iq_sense - slow 17.8 extracted}
        {set i [find $lines iq_sense - slow 17.8 extracted]
         set lines [set_figure $lines $i [expr {-[field $lines $i 6]}]]}}
    {iq_corner_for_corner disagree {iq_phase_balance - fast 20.2 schematic}
        {set i [find $lines iq_phase_balance - fast 20.2 schematic]
         set lines [set_figure $lines $i [field $lines [find $lines iq_phase_balance - slow 20.2 schematic] 6]]}}
    {iq_mc_run_for_run disagree {mc_iq_phase_balance - mc02 19.0 extracted}
        {set i [find $lines mc_iq_phase_balance - mc02 19.0 extracted]
         set lines [set_figure $lines $i [field $lines [find $lines mc_iq_phase_balance - mc01 19.0 extracted] 6]]}}
    {iq_loss_i_for_q disagree {iq_loss q typ 20.2 extracted}
        {set i [find $lines iq_loss q typ 20.2 extracted]
         set lines [set_figure $lines $i [field $lines [find $lines iq_loss i typ 20.2 extracted] 6]]}}
    {iq_wrong_corner_deck notrec {iq_sense - slow 17.8 schematic}
        {deck_edit $dir {ac schematic slow} {hbt_wcs hbt_typ}}}
    {iq_mc_no_mismatch notrec {mc_iq_phase_balance - mc04 19.0 extracted}
        {deck_edit $dir {mc extracted mc04} {res_typ_mismatch res_typ}}}
    {iq_mc_no_seed notrec {mc_iq_phase_balance - mc05 19.0 extracted}
        {deck_edit $dir {mc extracted mc05} {"setseed 105\n" ""}}}
    {iq_nodes_line_dropped notrec {iq_loss i typ 17.8 schematic}
        {iq_nodes_drop_line $dir {ac schematic typ} 2}}
    {iq_nodes_missing notrec {iq_loss q fast 19.0 extracted}
        {file delete [file join $dir sim ac extracted fast nodes.dat]}}
    {iq_sense_edge agree {} {
        # phase(I) - phase(Q) 2e-7 deg short of 180 at schematic typ 19.0: numpy's figure sits at
        # the fold's upper edge; the Tcl figure planted just across it (-179.9999995, the same
        # angle) must agree
        set lines [iq_set $dir [dict create typ,schematic,19.0 [list -3.6 -75.3 -3.6 [expr {-75.3 - 179.9999998}]]]]
        set i [find $lines iq_sense - typ 19.0 schematic]
        set lines [set_figure $lines $i -179.9999995]}}
    {iq_sense_edge_off disagree {iq_sense - typ 19.0 schematic} {
        set lines [iq_set $dir [dict create typ,schematic,19.0 [list -3.6 -75.3 -3.6 [expr {-75.3 - 179.9999998}]]]]
        set i [find $lines iq_sense - typ 19.0 schematic]
        set lines [set_figure $lines $i -179.9999]}}
}
set iq_tol_rows {}
foreach key {
    {iq_sense - slow 19.0 schematic}
    {iq_phase_balance - fast 20.2 extracted}
    {iq_amplitude_balance - typ 17.8 schematic}
    {iq_loss q slow 20.2 extracted}
    {mc_iq_phase_balance - mc07 19.0 extracted}
    {mc_iq_amplitude_balance - mc30 19.0 extracted}
} { lappend iq_tol_rows [list $key 1e-5 0] }
set iq_tol_keys [lmap r $iq_tol_rows {lindex $r 0}]
lappend iq_cases [list iq_tol_up disagree_each $iq_tol_keys [tol_edit $iq_tol_rows 1.3]] \
                 [list iq_tol_down disagree_each $iq_tol_keys [tol_edit $iq_tol_rows -1.3]] \
                 [list iq_tol_in_up agree {} [tol_edit $iq_tol_rows 0.7]] \
                 [list iq_tol_in_down agree {} [tol_edit $iq_tol_rows -0.7]]

set iq_wanted [expr {![llength $case::only] || [llength [lsearch -all -inline -glob $case::only iq_*]]}]
if {$iq_wanted} {
    set iqbase [file join $work iq]
    if {[catch {iq_set $iqbase} iq_lines]} { setup_fail $iq_lines }
}
foreach c $iq_cases {
    lassign $c name want key script
    if {![case::wanted $name]} continue
    set dir [file join $work cases $name]
    file mkdir [file dirname $dir]
    file copy $iqbase $dir
    set lines $iq_lines
    if {[catch {eval $script} err]} { case::report $name 0 "case setup: $err"; continue }
    nq::spit [file join $dir check.tsv] "[join $lines \n]\n"
    lassign [run_figures $dir [file join $dir sim] iq_generator] code out
    lassign [judge_case $want $key $key $code $out [file join $dir figures_xcheck.tsv] [expr {[llength $lines] - 1}]] ok why
    case::report $name $ok $why
}
case::finish
