# netlist.tcl: reading SPICE netlists (joined continuations, subcircuits, a flat
# view of the kit devices below one instance), shared by the simulation step and
# the analysis.
namespace eval nq {}

# kit subcircuits the bench knows; any other subcircuit call that the DUT does not define is an error
set nq::kit_hbt {npn13g2}
set nq::kit_mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set nq::kit_other {rppd rsil rhigh cap_cmim}
# ngspice name of the PSP instance inside the kit's MOS subcircuits (element Nsg13_lv_nmos)
set nq::kit_mos_inner {sg13_lv_nmos nsg13_lv_nmos sg13_lv_pmos nsg13_lv_pmos
                        sg13_hv_nmos nsg13_hv_nmos sg13_hv_pmos nsg13_hv_pmos}

# ---- netlist reading -------------------------------------------------------------
# Joined '+' continuations, comments dropped, lower case (ngspice is case-blind and
# names its vectors in lower case).
proc nq::spice_lines {text} {
    set out {}
    foreach raw [split $text "\n"] {
        set l [string tolower [string trimright $raw]]
        if {[string trim $l] eq "" || [string index [string trimleft $l] 0] eq "*"} continue
        regsub {\s;.*$|^;.*$} $l "" l
        regsub {\s\$\s.*$} $l "" l
        if {[string index [string trimleft $l] 0] eq "+"} {
            if {![llength $out]} { error "continuation line before any line: $raw" }
            lset out end "[lindex $out end] [string range [string trimleft $l] 1 end]"
        } else {
            lappend out [string trim $l]
        }
    }
    return $out
}

proc nq::words {line} { return [regexp -all -inline {\S+} $line] }

# Subcircuits of the DUT text: name -> {ports body}
proc nq::subckts {lines} {
    set s {}
    set cur ""
    foreach l $lines {
        set w [nq::words $l]
        switch -- [lindex $w 0] {
            .subckt {
                if {$cur ne ""} { error ".subckt [lindex $w 1] inside $cur" }
                set cur [lindex $w 1]
                set ports {}
                foreach p [lrange $w 2 end] {
                    if {$p eq "params:" || [string first = $p] >= 0} break
                    lappend ports $p
                }
                dict set s $cur [dict create ports $ports body {}]
            }
            .ends {
                if {$cur eq ""} { error ".ends outside a subcircuit" }
                set cur ""
            }
            default {
                if {$cur ne ""} {
                    dict with s $cur { lappend body $l }
                }
            }
        }
    }
    if {$cur ne ""} { error "subcircuit $cur has no .ends" }
    return $s
}

# Flatten the DUT instance Xdut. Returns dict hbt -> list of {dev c b e}, mos -> {dev model d g s b}
# with nodes in ngspice's flat names (xdut.xcup.c1) and dev the path below the DUT (xcup.xqin).
proc nq::flatten {subckts cell portmap prefix devpath resultVar} {
    upvar $resultVar res
    set ports [dict get $subckts $cell ports]
    foreach l [dict get $subckts $cell body] {
        set w [nq::words $l]
        set name [lindex $w 0]
        set first [string index $name 0]
        if {$first in {q m}} {
            error "device line '$name' in $cell: kit devices must be subcircuit calls (X...)"
        }
        if {$first ne "x"} continue
        set pos {}
        foreach t [lrange $w 1 end] {
            if {$t eq "params:" || [string first = $t] >= 0} break
            lappend pos $t
        }
        set model [lindex $pos end]
        set nodes {}
        foreach n [lrange $pos 0 end-1] {
            if {[dict exists $portmap $n]} {
                lappend nodes [dict get $portmap $n]
            } elseif {$n in {0 gnd}} {
                lappend nodes 0
            } else {
                lappend nodes $prefix$n
            }
        }
        set dev [expr {$devpath eq "" ? $name : "$devpath.$name"}]
        if {[dict exists $subckts $model]} {
            set subports [dict get $subckts $model ports]
            if {[llength $subports] != [llength $nodes]} {
                error "$name in $cell: [llength $nodes] nodes, $model has [llength $subports] ports"
            }
            set m {}
            foreach p $subports n $nodes { dict set m $p $n }
            nq::flatten $subckts $model $m "$prefix$name." $dev res
        } elseif {$model in $nq::kit_hbt} {
            lassign $nodes c b e
            dict lappend res hbt [list $dev $c $b $e]
        } elseif {$model in $nq::kit_mos} {
            lassign $nodes d g s b
            dict lappend res mos [list $dev $model $d $g $s $b]
        } elseif {$model ni $nq::kit_other} {
            error "$name in $cell calls $model: neither a subcircuit of the netlist nor a known kit device"
        }
    }
}

# Operating-point starting guesses (.nodeset) for HBT circuits: every emitter node
# at the highest (base - vbe) over the HBTs that have it as emitter, propagated
# from the forced nodes and the guesses given (without a guess the first
# iterations blow up the HBTs' self-heating: "temperature limiting function
# received NaN"). hbts: list of {dev c b e}. Returns guess with the emitters added.
proc nq::emitter_guesses {forced guess hbts vbe} {
    for {set pass 0} {$pass < 20} {incr pass} {
        set changed 0
        foreach h $hbts {
            lassign $h dev c b e
            if {[dict exists $forced $e]} continue
            if {[dict exists $forced $b]} { set vb [dict get $forced $b] } \
            elseif {[dict exists $guess $b]} { set vb [dict get $guess $b] } \
            else continue
            set ve [expr {$vb - $vbe}]
            if {![dict exists $guess $e] || $ve > [dict get $guess $e] + 1e-9} {
                dict set guess $e $ve
                set changed 1
            }
        }
        if {!$changed} break
    }
    return $guess
}

# The same guesses where some forced values are the names of a deck's .param (a setting that
# a .control loop changes): dict node -> value, a number (as nq::fmt writes it) where every
# candidate is a number, else an ngspice expression in braces, {max(0.87,vctl_v-0.88)}.
proc nq::emitter_guess_exprs {forced guess hbts vbe} {
    set cand {}
    for {set pass 0} {$pass < 20} {incr pass} {
        set changed 0
        foreach h $hbts {
            lassign $h dev c b e
            if {[dict exists $forced $e]} continue
            if {[dict exists $forced $b]} { set vb [dict get $forced $b] } \
            elseif {[dict exists $cand $b]} { set vb [nq::guess_combine [dict get $cand $b]] } \
            elseif {[dict exists $guess $b]} { set vb [dict get $guess $b] } \
            else continue
            set t [expr {[string is double -strict $vb] ? [expr {$vb - $vbe}] : "$vb-$vbe"}]
            if {![dict exists $cand $e] || $t ni [dict get $cand $e]} {
                dict lappend cand $e $t
                set changed 1
            }
        }
        if {!$changed} break
    }
    set out {}
    dict for {n v} $guess { if {![dict exists $cand $n]} { dict set out $n [nq::fmt $v] } }
    dict for {n terms} $cand {
        if {[dict exists $guess $n]} { lappend terms [dict get $guess $n] }
        set v [nq::guess_combine $terms]
        dict set out $n [expr {[string is double -strict $v] ? [nq::fmt $v] : "{$v}"}]
    }
    return $out
}

# The largest of candidate values: a number when all are numbers, else a max() expression.
proc nq::guess_combine {terms} {
    set nums {}
    set exprs {}
    foreach t $terms { if {[string is double -strict $t]} { lappend nums $t } else { lappend exprs $t } }
    if {![llength $exprs]} { return [tcl::mathfunc::max {*}$nums] }
    set v [expr {[llength $nums] ? [nq::fmt [tcl::mathfunc::max {*}$nums]] : ""}]
    foreach x $exprs { set v [expr {$v eq "" ? $x : "max($v,$x)"}] }
    return $v
}
