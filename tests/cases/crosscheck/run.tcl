# run.tcl: cases of the cross-check (crosscheck/xcheck.py) on small hand-made inputs.
#   tclsh tests/cases/crosscheck/run.tcl [case ...]
# Each case is the set good/ (Tcl figures in results/, Touchstone files in the sim step's run
# folder sim/sp/schematic/typ/: bench sp, schematic netlist, run typ) with the files of the
# case's own folder laid over it, run in build/tests/crosscheck/<case>/.
# Prints PASS|FAIL <case> per case and "N passed, N failed"; exits 1 on any unexpected outcome.
# Expected outcomes:
#   agree     exit 0, crosscheck.tsv says 0 disagreements
#   disagree  exit 1, a DISAGREE line naming the quantity, crosscheck.tsv says > 0 disagreements
#   error     exit 1 with the message, and no crosscheck.tsv left (a stale one is planted first)
# Scripted cases (vga_slice): the good set with one edit made at test time (tsv_add: a Tcl
# figure moved; s2p_scale: one Touchstone file's S21 scaled; swap_hilo: both files and the Tcl
# rows of one select relabelled; add_corner: a second corner run, a copy of typ's).
# iq_* cases: iq_generator's module on a synthetic set of runs (fixtures.tcl: every corner,
# both netlists), one edit each, run over the corners typ,slow,fast.
# The cell's own module (crosscheck/cells/<design>.py): run on the good set from a copy of
# crosscheck/ and spec/ (build/tests/crosscheck/module_<case>/) whose module is removed or
# garbled; each must exit 1 with its message and leave no crosscheck.tsv, never a pass:
#   module_missing     cells/vga_slice.py deleted        -> "no cross-check module for vga_slice"
#   module_nokit       design nokit (no module at all)   -> "no cross-check module for nokit"
#   module_syntax      a line that is not Python          -> "SyntaxError"
#   module_raises      the module raises on import        -> "ZeroDivisionError"
#   module_no_figure   'def crosscheck_run' renamed       -> "defines no crosscheck_run"
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [file dirname [info script]] fixtures.tcl]

set here [file normalize [file dirname [info script]]]
set python [file join [nq::root] build venv-xcheck bin python]
set xcheck [file join [nq::root] crosscheck xcheck.py]
if {![file executable $python]} { nq::die "no cross-check venv at $python (make setup)" }
set work [file join [nq::root] build tests crosscheck]
file delete -force $work
# at most 2 cores: numpy's BLAS threads off
foreach v {OMP_NUM_THREADS OPENBLAS_NUM_THREADS MKL_NUM_THREADS} { set ::env($v) 1 }

# the sim step's run folder of bench sp, schematic netlist, run typ: sim/<bench>/<netlist>/<run>/
set s2p_dir {sim sp schematic typ}
proc s2p {select weight} {
    return [file join {*}$::s2p_dir vga_slice_schematic_typ_${select}_$weight.s2p]
}

# name  expected  pattern in the output  files of good/ to delete
set cases [list \
    [list good           agree    "0 disagreements"          {}] \
    [list inside_tol     agree    "0 disagreements"          {}] \
    [list wrap_180       agree    "0 disagreements"          {}] \
    [list factor2        disagree "straight hi 17.8 s21_db"  {}] \
    [list sign_flip      disagree "crossed hi 17.8 s21_deg"  {}] \
    [list swapped_hilo   disagree "straight hi 17.8 s21_db"  {}] \
    [list phase_1deg     disagree "straight hi 17.8 s21_deg" {}] \
    [list gain_0p1db     disagree "straight lo 17.8 s21_db"  {}] \
    [list wrong_z0       error    "reference impedance"      {}] \
    [list unreadable_s2p error    "unreadable Touchstone"    {}] \
    [list nan_value      error    "not finite"               {}] \
    [list missing_s2p    error    "missing Touchstone file: [file join $work missing_s2p [s2p straight lo]]" [list [s2p straight lo]]] \
    [list missing_tsv    error    "missing file"             [list results/sim_schematic_typ.tsv]] \
]

proc overlay {from to} {
    foreach f [glob -nocomplain -directory $from *] {
        set dest [file join $to [file tail $f]]
        if {[file isdirectory $f]} {
            file mkdir $dest
            overlay $f $dest
        } else {
            file copy -force $f $dest
        }
    }
}

proc disagreements {path} {
    if {![file exists $path]} { return "" }
    foreach r [nq::read_tsv $path] {
        if {[dict get $r quantity] eq "disagreements"} { return [dict get $r value] }
    }
    return ""
}

# Runs the cross-check on the case folder dir (results/, sim/) and reports the case: exit code,
# the summary's count, and the pattern in a line of the verdict the case expects ("DISAGREE ..."
# for disagree, "ERROR: ..." for error, the closing line for agree), so that a crash or an error
# never passes for a disagreement.
proc run_case {name want pattern dir design netlist corners} {
    set summary [file join $dir results crosscheck.tsv]
    # a stale verdict that must not survive a failed run
    nq::write_meas $summary [list {schematic - - - - compared 1} {schematic - - - - disagreements 0}]
    lassign [case::run $::python $::xcheck $design $netlist --results [file join $dir results] \
                 --sim [file join $dir sim] --corners $corners] code out
    set n [disagreements $summary]
    set lines [split $out \n]
    switch -- $want {
        agree    { set ok [expr {$code == 0 && $n eq "0"}]; set pat "xcheck: *$pattern*" }
        disagree { set ok [expr {$code == 1 && [string is integer -strict $n] && $n > 0}]; set pat "DISAGREE *$pattern*" }
        error    { set ok [expr {$code == 1 && ![file exists $summary]}]; set pat "ERROR: *$pattern*" }
    }
    if {$ok && [lsearch -glob $lines $pat] < 0} { set ok 0 }
    case::report $name $ok "expected $want ('$pat'); exit $code, disagreements '$n', output: [string range $out end-600 end]"
}

foreach c $cases {
    lassign $c name want pattern deletions
    if {![case::wanted $name]} continue
    set dir [file join $work $name]
    file mkdir $dir
    overlay [file join $here good] $dir
    if {$name ne "good"} {
        if {![file isdirectory [file join $here $name]] && ![llength $deletions]} {
            nq::die "case $name has neither a folder nor deletions"
        }
        if {[file isdirectory [file join $here $name]]} { overlay [file join $here $name] $dir }
    }
    foreach d $deletions { file delete [file join $dir $d] }
    run_case $name $want $pattern $dir vga_slice schematic typ
}

# ---- scripted cases of vga_slice: the good set with one edit ------------------------------
# a Tcl figure of results/sim_schematic_<corner>.tsv moved by delta (a number) or through the
# command prefix fn (old value -> new); error when no row matched
proc tsv_edit {dir corner sel w f q fn} {
    set path [file join $dir results sim_schematic_$corner.tsv]
    set out {}
    set hit 0
    foreach l [split [string trimright [nq::slurp $path] \n] \n] {
        set x [split $l \t]
        if {[lrange $x 1 5] eq [list $corner $sel $w $f $q]} {
            lset x 6 [format %.6f [{*}$fn [lindex $x 6]]]
            incr hit
        }
        lappend out [join $x \t]
    }
    if {!$hit} { error "$path: no row $corner $sel $w $f $q" }
    nq::spit $path [join $out \n]\n
}
proc plus {d x} { return [expr {$x + $d}] }
proc times {k x} { return [expr {$x * $k}] }
proc tsv_add {dir sel w f q delta} { tsv_edit $dir typ $sel $w $f $q [list plus $delta] }
# one select's hi and lo swapped in both the Touchstone file names and the Tcl rows
proc swap_hilo {dir sel} {
    set a [file join $dir [s2p $sel hi]]
    set b [file join $dir [s2p $sel lo]]
    file rename $a $a.tmp; file rename $b $a; file rename $a.tmp $b
    set path [file join $dir results sim_schematic_typ.tsv]
    set out {}
    foreach l [split [string trimright [nq::slurp $path] \n] \n] {
        set x [split $l \t]
        if {[lindex $x 2] eq $sel} { lset x 3 [dict get {hi lo lo hi} [lindex $x 3]] }
        lappend out [join $x \t]
    }
    nq::spit $path [join $out \n]\n
}
# a second corner run: typ's files under the corner's names
proc add_corner {dir corner} {
    set from [file join $dir sim sp schematic typ]
    set to [file join $dir sim sp schematic $corner]
    file mkdir $to
    foreach f [glob -directory $from *.s2p] {
        file copy $f [file join $to [string map [list _typ_ _${corner}_] [file tail $f]]]
    }
    set t [nq::slurp [file join $dir results sim_schematic_typ.tsv]]
    nq::spit [file join $dir results sim_schematic_$corner.tsv] [regsub -all -line {^schematic\ttyp\t} $t "schematic\t$corner\t"]
}

# name  expected  pattern  corners  edit (script on 'dir', the case folder)
set scripted {
    {db_up_0p06      disagree "schematic typ straight hi 19.0 s21_db:" typ {tsv_add $dir straight hi 19.0 s21_db 0.06}}
    {db_down_0p06    disagree "schematic typ crossed lo 20.2 s21_db:" typ {tsv_add $dir crossed lo 20.2 s21_db -0.06}}
    {db_up_0p04      agree    "0 disagreements" typ {tsv_add $dir straight hi 19.0 s21_db 0.04}}
    {db_down_0p04    agree    "0 disagreements" typ {tsv_add $dir crossed lo 20.2 s21_db -0.04}}
    {deg_up_0p6      disagree "schematic typ crossed lo 19.0 s21_deg:" typ {tsv_add $dir crossed lo 19.0 s21_deg 0.6}}
    {deg_down_0p6    disagree "schematic typ straight lo 17.8 s21_deg:" typ {tsv_add $dir straight lo 17.8 s21_deg -0.6}}
    {deg_up_0p4      agree    "0 disagreements" typ {tsv_add $dir crossed lo 19.0 s21_deg 0.4}}
    {deg_down_0p4    agree    "0 disagreements" typ {tsv_add $dir straight lo 17.8 s21_deg -0.4}}
    {factor2_202     disagree "schematic typ straight hi 20.2 s21_db:" typ {tsv_edit $dir typ straight hi 20.2 s21_db {times 2}}}
    {range_straight_worse agree "0 disagreements" typ {
        s2p_scale [file join $dir [s2p straight lo]] 2.0 0
        foreach f {17.8 19.0 20.2} { tsv_add $dir straight lo $f s21_db 2.0 }}}
    {range_crossed_worse agree "0 disagreements" typ {
        s2p_scale [file join $dir [s2p crossed lo]] 2.0 0
        foreach f {17.8 19.0 20.2} { tsv_add $dir crossed lo $f s21_db 2.0 }}}
    {hilo_swapped_crossed disagree "schematic typ - - 20.2 weight_range_db:" typ {swap_hilo $dir crossed}}
    {hilo_swapped_straight disagree "schematic typ - - 17.8 polarity_gain_db:" typ {swap_hilo $dir straight}}
    {two_corners     agree    "over corners typ,slow, 0 disagreements" typ,slow {add_corner $dir slow}}
    {two_corners_typ_off  disagree "schematic typ straight lo 19.0 s21_db:" typ,slow {
        add_corner $dir slow; tsv_add $dir straight lo 19.0 s21_db 0.3}}
    {two_corners_slow_off disagree "schematic slow straight lo 19.0 s21_db:" typ,slow {
        add_corner $dir slow; tsv_edit $dir slow straight lo 19.0 s21_db {plus 0.3}}}
}
foreach c $scripted {
    lassign $c name want pattern corners edit
    if {![case::wanted $name]} continue
    set dir [file join $work $name]
    file mkdir $dir
    overlay [file join $here good] $dir
    if {[catch $edit err]} { case::report $name 0 "case setup: $err"; continue }
    run_case $name $want $pattern $dir vga_slice schematic $corners
}

# ---- iq_generator: its module on a synthetic set of runs ----------------------------------
set iqbase [file join $work iq_base]
iqgen::write $iqbase 0
# a Tcl figure of results/sim_<netlist>_<run>.tsv moved through fn
proc iq_edit {dir n run f q fn} {
    set path [file join $dir results sim_${n}_$run.tsv]
    set out {}
    set hit 0
    foreach l [split [string trimright [nq::slurp $path] \n] \n] {
        set x [split $l \t]
        if {[lindex $x 1] eq $run && [lindex $x 4] eq $f && [lindex $x 5] eq $q} {
            lset x 6 [format %.6f [{*}$fn [lindex $x 6]]]
            incr hit
        }
        lappend out [join $x \t]
    }
    if {!$hit} { error "$path: no row $run $f $q" }
    nq::spit $path [join $out \n]\n
}
proc iq_drop {dir n run f q} {
    set path [file join $dir results sim_${n}_$run.tsv]
    set lines [split [string trimright [nq::slurp $path] \n] \n]
    set keep [lsearch -all -inline -not -glob $lines "$n\t$run\t-\t-\t$f\t$q\t*"]
    if {[llength $keep] != [llength $lines] - 1} { error "$path: no single row $run $f $q" }
    nq::spit $path [join $keep \n]\n
}
# name  expected  pattern  netlist  edit
set iq_cases {
    {iq_good            agree    "0 disagreements" schematic {}}
    {iq_good_extracted  agree    "0 disagreements" extracted {}}
    {iq_db_up_1p5e-4    disagree "schematic slow - - 19.0 si_db:" schematic {iq_edit $dir schematic slow 19.0 si_db {plus 1.5e-4}}}
    {iq_db_down_1p5e-4  disagree "schematic fast - - 17.8 sq_db:" schematic {iq_edit $dir schematic fast 17.8 sq_db {plus -1.5e-4}}}
    {iq_db_up_0p5e-4    agree    "0 disagreements" schematic {iq_edit $dir schematic slow 19.0 si_db {plus 0.5e-4}}}
    {iq_db_down_0p5e-4  agree    "0 disagreements" schematic {iq_edit $dir schematic fast 17.8 sq_db {plus -0.5e-4}}}
    {iq_deg_up_1p5e-4   disagree "extracted typ - - 20.2 sq_deg:" extracted {iq_edit $dir extracted typ 20.2 sq_deg {plus 1.5e-4}}}
    {iq_deg_down_1p5e-4 disagree "extracted fast - - 19.0 si_deg:" extracted {iq_edit $dir extracted fast 19.0 si_deg {plus -1.5e-4}}}
    {iq_deg_up_0p5e-4   agree    "0 disagreements" extracted {iq_edit $dir extracted typ 20.2 sq_deg {plus 0.5e-4}}}
    {iq_deg_down_0p5e-4 agree    "0 disagreements" extracted {iq_edit $dir extracted fast 19.0 si_deg {plus -0.5e-4}}}
    {iq_factor2         disagree "schematic typ - - 19.0 si_db:" schematic {iq_edit $dir schematic typ 19.0 si_db {times 2}}}
    {iq_sign            disagree "schematic slow - - 17.8 sq_deg:" schematic {iq_edit $dir schematic slow 17.8 sq_deg {plus 180}}}
    {iq_last_freq_off   disagree "schematic fast - - 20.2 sq_db:" schematic {iq_edit $dir schematic fast 20.2 sq_db {plus 0.01}}}
    {iq_first_corner_off disagree "schematic typ - - 17.8 si_deg:" schematic {iq_edit $dir schematic typ 17.8 si_deg {plus 0.01}}}
    {iq_nodes_line_dropped error "nodes.dat: frequencies" schematic {
        set p [file join $dir sim ac schematic slow nodes.dat]
        set l [split [string trimright [nq::slurp $p] \n] \n]
        nq::spit $p [join [lreplace $l 2 2] \n]\n}}
    {iq_nodes_missing   error    "missing file" schematic {file delete [file join $dir sim ac schematic fast nodes.dat]}}
    {iq_deck_wrong_corner error  "cornerHBT.lib sections" schematic {
        set p [file join $dir sim ac schematic slow deck.cir]
        nq::spit $p [string map {hbt_wcs hbt_typ} [nq::slurp $p]]}}
    {iq_point_missing   error    "transfers missing" schematic {iq_drop $dir schematic fast 20.2 sq_deg}}
}
foreach c $iq_cases {
    lassign $c name want pattern netlist edit
    if {![case::wanted $name]} continue
    set dir [file join $work $name]
    file copy $iqbase $dir
    if {[catch $edit err]} { case::report $name 0 "case setup: $err"; continue }
    run_case $name $want $pattern $dir iq_generator $netlist typ,slow,fast
}

# ---- the cell's cross-check module removed or garbled -------------------------------------
set goodset [file join $work module_good]
if {[file isdirectory $goodset]} { file delete -force $goodset }
file mkdir $goodset
overlay [file join $here good] $goodset
# name  design  edit of the copy's module (Tcl script on variable 'mod', the module's path)  pattern
set module_cases {
    {module_missing   vga_slice {file delete $mod} "no cross-check module for vga_slice"}
    {module_nokit     nokit     {} "no cross-check module for nokit"}
    {module_syntax    vga_slice {nq::spit $mod "[nq::slurp $mod]\nthis is not python (\n"} "SyntaxError"}
    {module_raises    vga_slice {nq::spit $mod "[nq::slurp $mod]\n_ = 1 / 0\n"} "ZeroDivisionError"}
    {module_no_figure vga_slice {
        set text [nq::slurp $mod]
        if {![regsub -line {^def crosscheck_run\(} $text {def crosscheck_run_renamed(} text]} { error "no 'def crosscheck_run(' in $mod" }
        nq::spit $mod $text} "defines no crosscheck_run"}
}
foreach c $module_cases {
    lassign $c name design edit pattern
    if {![case::wanted $name]} continue
    set tree [file join $work $name]
    file mkdir $tree
    foreach d {crosscheck spec} { file copy [file join [nq::root] $d] $tree }
    foreach d [glob -nocomplain -type d [file join $tree crosscheck __pycache__] [file join $tree crosscheck cells __pycache__]] { file delete -force $d }
    set mod [file join $tree crosscheck cells vga_slice.py]
    if {[catch {eval $edit} err]} { case::report $name 0 "case setup: $err"; continue }
    set res [file join $tree results]
    file mkdir $res
    foreach f [glob -directory [file join $goodset results] *] { file copy -force $f $res }
    set summary [file join $res crosscheck.tsv]
    nq::write_meas $summary [list {schematic - - - - compared 1} {schematic - - - - disagreements 0}]
    lassign [case::run $python [file join $tree crosscheck xcheck.py] $design schematic --results $res \
                 --sim [file join $goodset sim] --corners typ] code out
    set ok [expr {$code == 1 && ![file exists $summary] && [string first $pattern $out] >= 0}]
    case::report $name $ok "expected exit 1 with '$pattern' and no crosscheck.tsv; exit $code, crosscheck.tsv left: [file exists $summary], output: [string range $out end-300 end]"
}
case::finish
