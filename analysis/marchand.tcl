# marchand.tcl: the lumped Marchand balun's element values (section a of the report).
#   tclsh analysis/marchand.tcl --out DIR [--workers N]
# Equations (1) to (7) of "A 17.8-20.2 GHz Compact Vector-Sum Phase Shifter in 130 nm
# SiGe BiCMOS Technology for LEO Gateways Receivers", section 3 (Circuit Design), with
# Z0 = Zl = 50 ohm at 19 GHz (the specification's hand_analysis_marchand condition).
# The values serve the next release's lumped balun; the first release's balun stays
# behavioural in the benches.
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval nq {}

# The seven equations, in the reference's numbering. Returns a dict of SI values.
proc nq::marchand {z0 zl f} {
    set w [expr {2.0 * acos(-1) * $f}]
    set c   [expr {1.0 / sqrt(2.0 * $zl / $z0 + 1.0)}]            ;# (7) transformation ratio
    set zoo [expr {$z0 * sqrt((1.0 - $c) / (1.0 + $c))}]         ;# (5) odd-mode impedance
    set zoe [expr {$z0 * $z0 / $zoo}]                            ;# (6) even-mode impedance
    set ls  [expr {($zoe + $zoo) / (2.0 * $w)}]                  ;# (1) inductance
    set k   [expr {($zoe - $zoo) / (2.0 * $w * $ls)}]            ;# (2) coupling factor
    set cs  [expr {1.0 / ($w * $zoe)}]                           ;# (3) shunt capacitance
    set cc  [expr {1.0 / (2.0 * $w * $zoo) - 0.5 * $cs}]         ;# (4) coupled capacitance
    return [dict create c $c zoo $zoo zoe $zoe ls $ls k $k cs $cs cc $cc]
}

# The reference's printed values and their precision (digits after the point in
# the printed unit): Ls 513 pH, k 0.577, Cs 86.7 fF, Cc 118.5 fF.
set nq::marchand_printed {ls {513 pH 1e-12 0} k {0.577 - 1 3} cs {86.7 fF 1e-15 1} cc {118.5 fF 1e-15 1}}

# Each value rounded to the printed precision; returns dict name -> rounded text.
proc nq::marchand_rounded {values} {
    set out {}
    dict for {name spec} $nq::marchand_printed {
        lassign $spec printed unit scale digits
        dict set out $name [format %.${digits}f [expr {[dict get $values $name] / $scale}]]
    }
    return $out
}

# Values that differ from the reference at its printed precision: a list of
# "<element> <rounded> against <printed>", empty when all agree.
proc nq::marchand_check {values} {
    set bad {}
    set r [nq::marchand_rounded $values]
    dict for {name spec} $nq::marchand_printed {
        lassign $spec printed unit scale digits
        if {[dict get $r $name] ne [format %.${digits}f $printed]} {
            lappend bad "$name [dict get $r $name] against $printed"
        }
    }
    return $bad
}

if {[info exists argv0] && [file tail $argv0] eq "marchand.tcl"} {
    set o [nq::section_args $argv]
    set dir [dict get $o out]
    set z0 50.0; set zl 50.0; set f 19e9
    set v [nq::marchand $z0 $zl $f]
    set r [nq::marchand_rounded $v]
    set md "## Marchand balun (lumped, reference section 3, Equations (1) to (7))\n\n"
    append md "Z0 = Zl = 50 ohm, f = 19 GHz. C = 1/sqrt(2 Zl/Z0 + 1) = [nq::f [dict get $v c] 5]; "
    append md "Zoo = [nq::f [dict get $v zoo] 3] ohm, Zoe = [nq::f [dict get $v zoe] 3] ohm.\n\n"
    append md "| element | computed | at the reference's precision | reference |\n|---|---|---|---|\n"
    set figs {}
    dict for {name spec} $nq::marchand_printed {
        lassign $spec printed unit scale digits
        set x [expr {[dict get $v $name] / $scale}]
        set u [expr {$unit eq "-" ? "" : " $unit"}]
        set label [dict get {ls Ls k k cs Cs cc Cc} $name]
        append md "| $label | [nq::f $x [expr {$digits + 3}]]$u | [dict get $r $name]$u | $printed$u |\n"
        set fname [dict get {ls ls_pH k k cs cs_fF cc cc_fF} $name]
        lappend figs [list $fname [format %.9g $x] [expr {$unit eq "-" ? "1" : $unit}] "equation [dict get {ls 1 k 2 cs 3 cc 4} $name]"]
    }
    set bad [nq::marchand_check $v]
    if {[llength $bad]} { nq::die "Marchand values differ from the reference: [join $bad {; }]" }
    append md "\nEvery value agrees with the reference at its printed precision. They are kept for the next\n"
    append md "release's lumped balun (inventory item next_marchand_balun); the first release's benches drive the\n"
    append md "core through a behavioural balun.\n"
    lappend figs [list zoo_ohm [format %.9g [dict get $v zoo]] ohm "equation 5"]
    lappend figs [list zoe_ohm [format %.9g [dict get $v zoe]] ohm "equation 6"]
    lappend figs [list c_ratio [format %.9g [dict get $v c]] 1 "equation 7"]
    nq::write_figures $dir $figs
    nq::spit [file join $dir section.md] $md
}
