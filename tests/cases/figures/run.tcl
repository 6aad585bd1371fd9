# run.tcl: cases of the figure cross-check (crosscheck/figures.py).
#   tclsh tests/cases/figures/run.tcl
# Builds its inputs at test time, all under build/tests/figures/:
#   tree/    a copy of flow/ cells/ spec/ in which flow/sim.tcl runs the slice at the typ
#            corner (2 x 14 ngspice runs, 2 workers), schematic and a hand-flattened
#            'extracted' netlist with extraction-style names -> tree/build/vga_slice/sim/sp/...
#   base/    flow/check.tcl's check.tsv of the simulation rows on those results
#   gds, pex a small GDS (one 10 x 20 um box in cell vga_slice, via $PYTHON_EXE + klayout)
#            and a small extracted netlist with three C elements, for the area and
#            signoff_pex rows
# Each case copies base/check.tsv (plus an area and a signoff_pex line) into its own folder,
# changes one thing, plants a stale figures_xcheck.tsv and runs figures.py on it.
# Expected outcomes:
#   agree     exit 0, every line of figures_xcheck.tsv 'agree' or 'tool_verdict'
#   disagree  exit 1, the changed figure's line says DISAGREE
#   notrec    exit 1, the named figure's line says NOT_RECOMPUTED
#   error     exit 1, no figures_xcheck.tsv left (the stale one removed)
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
set rows slice_sense,slice_polarity_phase,slice_polarity_gain,slice_weight_range,slice_tail_constancy,hbt_vce,hbt_vbe,hbt_vbc,hbt_vbc_forward,supply_current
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
nq::spit $pex "* small extracted netlist: three parasitic C\n.subckt vga_slice vcc vee\nXQ1 vcc vcc vee vee npn13G2 Nx=1\nC1 vcc vee 1.5f\nC2 vcc 0 2f\n+\nc3 vee 0 0.1f\n.ends vga_slice\n"

set check_lines [split [string trimright [nq::slurp [file join $base check.tsv]] \n] \n]
lappend check_lines [join {vga_slice area - - - layout 200 {- -} {} info {10.00 x 20.00 um}} \t]
lappend check_lines [join {vga_slice signoff_pex - - - extracted 3 {>= 1} 2 pass {3.6 fF in all}} \t]
lappend check_lines [join {vga_slice signoff_drc - - - layout 0 {== 0} 0 pass {}} \t]

# ---- helpers --------------------------------------------------------------------------
# index of the line of (id term corner freq)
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
        {set lines [set_figure $lines $i_pex 4]}}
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
    {garbled_line error {} {set lines [linsert $lines 5 "vga_slice\tslice_sense\tstraight\ttyp"]}}
    {garbled_figure error {}
        {set lines [set_figure $lines $i_vbe 0.8x]}}
    {nan_figure error {}
        {set lines [set_figure $lines $i_vbe nan]}}
    {duplicate_line error {} {set lines [linsert $lines 3 [lindex $lines $i_vce]]}}
    {dropped_line disagree_any {}
        {set lines [lreplace $lines $i_sense_c $i_sense_c]}}
    {no_check_tsv error {} {set lines {}}}
}

foreach c $cases {
    lassign $c name want key script
    set dir [file join $work cases $name]
    file mkdir $dir
    set lines $check_lines
    set simdir $sim
    set extra {}
    if {[catch {eval $script} err]} { case::report $name 0 "case setup: $err"; continue }
    if {[llength $lines]} { nq::spit [file join $dir check.tsv] "[join $lines \n]\n" }
    set outp [file join $dir figures_xcheck.tsv]
    nq::spit $outp "row\tterm\tcorner\tfreq\tnetlist\tfigure_tcl\tfigure_numpy\tdiff\tverdict\nstale\t-\t-\t-\t-\t0\t0\t0\tagree\n"
    lassign [case::run $python $figures vga_slice --results $dir --sim $simdir --gds $gds --pex $pex {*}$extra] code out
    set have [file exists $outp]
    set ok 0
    set why ""
    switch -- $want {
        agree {
            set bad {}
            if {$have} {
                foreach r [nq::read_tsv $outp] {
                    if {[dict get $r verdict] ni {agree tool_verdict}} { lappend bad [dict get $r row] }
                }
                set n [llength [nq::read_tsv $outp]]
            } else { set n 0 }
            set ok [expr {$code == 0 && $have && ![llength $bad] && $n == [llength $lines] - 1}]
            set why "exit $code, $n lines of [expr {[llength $lines] - 1}], not agreeing: $bad"
        }
        disagree - notrec {
            set v [expr {$have ? [verdict_of $outp {*}$key] : "(no file)"}]
            set wantv [expr {$want eq "disagree" ? "DISAGREE" : "NOT_RECOMPUTED"}]
            set ok [expr {$code == 1 && $v eq $wantv}]
            set why "exit $code, '$key' verdict $v (expected $wantv)"
        }
        disagree_any {
            set ok [expr {$code == 1 && [string match "*incomplete check.tsv*" $out]}]
            set why "exit $code, no 'incomplete check.tsv' message"
        }
        error {
            set ok [expr {$code == 1 && !$have && [string match "*ERROR*" $out]}]
            set why "exit $code, figures_xcheck.tsv left: $have"
        }
    }
    if {!$ok} { append why "; output: [string range $out end-300 end]" }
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
    set dir [file join $work cases $name]
    file mkdir $dir
    foreach d {crosscheck spec} { file copy [file join $root $d] $dir }
    foreach d [glob -nocomplain -type d [file join $dir crosscheck __pycache__] [file join $dir crosscheck cells __pycache__]] { file delete -force $d }
    set mod [file join $dir crosscheck cells vga_slice.py]
    if {[catch {eval $edit} err]} { case::report $name 0 "case setup: $err"; continue }
    nq::spit [file join $dir check.tsv] "[join $check_lines \n]\n"
    set outp [file join $dir figures_xcheck.tsv]
    nq::spit $outp "row\tterm\tcorner\tfreq\tnetlist\tfigure_tcl\tfigure_numpy\tdiff\tverdict\nstale\t-\t-\t-\t-\t0\t0\t0\tagree\n"
    lassign [case::run $python [file join $dir crosscheck figures.py] vga_slice --results $dir --sim $sim --gds $gds --pex $pex] code out
    set ok [expr {$code == 1 && ![file exists $outp] && [string first $pattern $out] >= 0}]
    case::report $name $ok "expected exit 1 with '$pattern' and no figures_xcheck.tsv; exit $code, left: [file exists $outp], output: [string range $out end-300 end]"
}
case::finish
