# run.tcl: the Marchand balun section (analysis/marchand.tcl) against the reference's printed values.
#   tclsh tests/cases/marchand/run.tcl
# The computed values pass; a value off by one unit of the last printed digit, on either side, fails the
# check and names the element; a value inside half a unit passes; a copy of the section with one term of one
# equation changed (tests/cases/marchand/equation_term.patch, a deliberate test bug) must fail.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] analysis marchand.tcl]

set here [file normalize [file dirname [info script]]]
set v [nq::marchand 50.0 50.0 19e9]
case::report computed_values_agree [expr {[nq::marchand_check $v] eq ""}] "check says: [nq::marchand_check $v]"

# one element set to printed +- delta units of its last printed digit; the others as computed
proc moved {name delta} {
    lassign [dict get $nq::marchand_printed $name] printed unit scale digits
    set unit_step [expr {pow(10, -$digits)}]
    set w $::v
    dict set w $name [expr {($printed + $delta * $unit_step) * $scale}]
    return [nq::marchand_check $w]
}
foreach name {ls k cs cc} {
    foreach {delta expect} {1.0 FAIL -1.0 FAIL 0.45 pass -0.45 pass} {
        set bad [moved $name $delta]
        if {$expect eq "FAIL"} {
            set ok [expr {[llength $bad] == 1 && [string match "$name *" [lindex $bad 0]]}]
        } else {
            set ok [expr {$bad eq ""}]
        }
        case::report ${name}_[string map {- minus . p} $delta]_unit_$expect $ok "check says: '$bad'"
    }
}

# the deliberate test bug: one term of equation (4) changed, in a copy of the section
set work [file join [nq::root] build tests marchand]
file delete -force $work
file mkdir $work/analysis $work/flow/lib
file copy [file join [nq::root] analysis marchand.tcl] [file join [nq::root] analysis lib.tcl] $work/analysis
foreach f {common.tcl judge.tcl} { file copy [file join [nq::root] flow lib $f] $work/flow/lib }
lassign [case::run patch -s -p1 -d $work -i [file join $here equation_term.patch]] code out
if {$code != 0} {
    case::report equation_term_patch_fails 0 "the patch did not apply: $out"
} else {
    lassign [case::run tclsh $work/analysis/marchand.tcl --out $work/out] code out
    case::report equation_term_patch_fails [expr {$code != 0 && [string match "*Marchand values differ*cc *" $out]}] \
        "exit $code: $out"
}
# garbled input: a missing --out is a usage error, never a pass
lassign [case::run tclsh [file join [nq::root] analysis marchand.tcl]] code out
case::report no_out_folder_is_an_error [expr {$code != 0 && [string match "*usage*" $out]}] "exit $code: $out"
case::finish
