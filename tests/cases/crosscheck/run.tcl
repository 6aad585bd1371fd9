# run.tcl: cases of the cross-check (crosscheck/xcheck.py) on small hand-made inputs.
#   tclsh tests/cases/crosscheck/run.tcl
# Each case is the set good/ (Tcl figures in results/, Touchstone files in sim/) with the
# files of the case's own folder laid over it, run in build/tests/crosscheck/<case>/.
# Prints PASS|FAIL <case> per case and "N passed, N failed"; exits 1 on any unexpected outcome.
# Expected outcomes:
#   agree     exit 0, crosscheck.tsv says 0 disagreements
#   disagree  exit 1, a DISAGREE line naming the quantity, crosscheck.tsv says > 0 disagreements
#   error     exit 1 with the message, and no crosscheck.tsv left (a stale one is planted first)
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set here [file normalize [file dirname [info script]]]
set python [file join [nq::root] build venv-xcheck bin python]
set xcheck [file join [nq::root] crosscheck xcheck.py]
if {![file executable $python]} { nq::die "no cross-check venv at $python (make setup)" }
set work [file join [nq::root] build tests crosscheck]
file delete -force $work

set s2p_dir {sim schematic typ}
proc s2p {select weight} {
    return [file join {*}$::s2p_dir ${select}_$weight vga_slice_schematic_typ_${select}_$weight.s2p]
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
    [list missing_s2p    error    "missing Touchstone"       [list [s2p straight lo]]] \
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
case::finish
