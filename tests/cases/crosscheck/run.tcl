# run.tcl: cases of the cross-check (crosscheck/xcheck.py) on small hand-made inputs.
#   tclsh tests/cases/crosscheck/run.tcl
# Each case is the set good/ (Tcl figures in results/, Touchstone files in the sim step's run
# folder sim/sp/schematic/typ/: bench sp, schematic netlist, run typ) with the files of the
# case's own folder laid over it, run in build/tests/crosscheck/<case>/.
# Prints PASS|FAIL <case> per case and "N passed, N failed"; exits 1 on any unexpected outcome.
# Expected outcomes:
#   agree     exit 0, crosscheck.tsv says 0 disagreements
#   disagree  exit 1, a DISAGREE line naming the quantity, crosscheck.tsv says > 0 disagreements
#   error     exit 1 with the message, and no crosscheck.tsv left (a stale one is planted first)
# The cell's own module (crosscheck/cells/<design>.py): run on the good set from a copy of
# crosscheck/ and spec/ (build/tests/crosscheck/module_<case>/) whose module is removed or
# garbled; each must exit 1 with its message and leave no crosscheck.tsv, never a pass:
#   module_missing     cells/vga_slice.py deleted        -> "no cross-check module for vga_slice"
#   module_nokit       design nokit (no module at all)   -> "no cross-check module for nokit"
#   module_syntax      a line that is not Python          -> "SyntaxError"
#   module_raises      the module raises on import        -> "ZeroDivisionError"
#   module_no_figure   'def crosscheck_run' renamed       -> "defines no crosscheck_run"
source [file join [file dirname [info script]] .. .. lib cases.tcl]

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

foreach c $cases {
    lassign $c name want pattern deletions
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
    set summary [file join $dir results crosscheck.tsv]
    # a stale verdict that must not survive a failed run
    nq::write_meas $summary [list {schematic - - - - compared 1} {schematic - - - - disagreements 0}]

    set code 0
    if {[catch {exec $python $xcheck vga_slice schematic --results [file join $dir results] \
                    --sim [file join $dir sim] --corners typ 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    set n [disagreements $summary]
    switch -- $want {
        agree    { set ok [expr {$code == 0 && $n eq "0"}] }
        disagree { set ok [expr {$code == 1 && [string is integer -strict $n] && $n > 0
                                 && [string match "*DISAGREE*" $out]}] }
        error    { set ok [expr {$code == 1 && ![file exists $summary]}] }
    }
    if {$ok && [string first $pattern $out] < 0} { set ok 0 }
    case::report $name $ok "expected $want ('$pattern'); exit $code, disagreements '$n', output: $out"
}

# ---- the cell's cross-check module removed or garbled -------------------------------------
set goodset [file join $work good]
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
