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

# ---- form of a schematic ------------------------------------------------------------
# Is a design's schematic well formed? files: its netlists (ngspice form, X calls
# of the kit devices, or CDL form, device lines Q/R/C/M), read in order as the LVS
# and extraction steps read them; top: the design's cell; ports: its interface
# (cells/<design>/ports.txt, named in the messages as portsfile). Checks that
#   - every .subckt is closed by its .ends within its file (a named .ends names it;
#     no .subckt inside another, no .ends outside one),
#   - no subcircuit is defined twice,
#   - every X line calls a subcircuit the files define or a kit device the flow
#     knows (nq::kit_hbt, nq::kit_mos, nq::kit_other),
#   - the top cell's .subckt line is there with exactly those ports in that order.
# SPICE is case-blind: names are compared in lower case. Comments (*, ; and $)
# are skipped, '+' lines join the line before. Returns a list of faults, each
# naming the file (and line) and the fault; an empty list: well formed. A missing
# or empty file is a fault.
proc nq::netlist_form {files top ports {portsfile "the port list"}} {
    set faults {}
    set kit [concat $nq::kit_hbt $nq::kit_mos $nq::kit_other]
    set defined [dict create]   ;# name -> file:line of its .subckt
    set calls {}                ;# {file:line instance model}
    set tops {}                 ;# {file line ports} of each .subckt $top
    set top [string tolower $top]
    foreach f $files {
        if {![file exists $f]} { lappend faults "$f: netlist missing"; continue }
        if {[file size $f] == 0} { lappend faults "$f: netlist empty"; continue }
        # logical lines: {line-number text}
        set lines {}
        set n 0
        foreach raw [split [nq::slurp $f] "\n"] {
            incr n
            set l [string tolower [string trim $raw]]
            if {$l eq "" || [string index $l 0] eq "*"} continue
            regsub {(^|\s);.*$} $l "" l
            regsub {(^|\s)\$(\s.*)?$} $l "" l
            set l [string trim $l]
            if {$l eq ""} continue
            if {[string index $l 0] eq "+"} {
                if {[llength $lines]} {
                    lset lines end 1 "[lindex $lines end 1] [string range $l 1 end]"
                    continue
                }
                lappend faults "$f:$n: continuation line before any line"
                continue
            }
            lappend lines [list $n $l]
        }
        set open ""     ;# the open subcircuit's name
        set open_at 0
        foreach nl $lines {
            lassign $nl n l
            set w [regexp -all -inline {\S+} $l]
            set key [lindex $w 0]
            if {$key eq ".subckt"} {
                set name [lindex $w 1]
                if {$open ne ""} {
                    lappend faults "$f:$open_at: .subckt $open is not closed by .ends before .subckt $name (line $n)"
                }
                if {$name eq ""} { lappend faults "$f:$n: .subckt without a name"; set open ""; continue }
                if {[dict exists $defined $name]} {
                    lappend faults "$f:$n: .subckt $name defined twice (first at [dict get $defined $name])"
                } else {
                    dict set defined $name $f:$n
                }
                set p {}
                foreach x [lrange $w 2 end] {
                    if {$x eq "params:" || [string first = $x] >= 0} break
                    lappend p $x
                }
                if {$name eq $top} { lappend tops [list $f $n $p] }
                set open $name
                set open_at $n
            } elseif {$key eq ".ends"} {
                set name [lindex $w 1]
                if {$open eq ""} {
                    lappend faults "$f:$n: .ends[expr {$name ne "" ? " $name" : ""}] outside any .subckt"
                } elseif {$name ne "" && $name ne $open} {
                    lappend faults "$f:$n: .ends $name closes .subckt $open (line $open_at)"
                }
                set open ""
            } elseif {[string index $key 0] eq "x"} {
                # the called subcircuit: the last word before the parameters
                set pos {}
                foreach x [lrange $w 1 end] {
                    if {$x eq "params:" || [string first = $x] >= 0} break
                    if {$x ne "/"} { lappend pos $x }
                }
                if {[llength $pos] < 2} {
                    lappend faults "$f:$n: $key calls no subcircuit (no nodes and name)"
                } else {
                    lappend calls [list $f:$n $key [lindex $pos end]]
                }
            }
        }
        if {$open ne ""} { lappend faults "$f:$open_at: .subckt $open is not closed by .ends (the file ends)" }
    }
    foreach c $calls {
        lassign $c at inst model
        if {![dict exists $defined $model] && $model ni $kit} {
            lappend faults "$at: $inst calls subcircuit $model: neither defined in the netlists nor a kit device the flow knows"
        }
    }
    set want [lmap p $ports {string tolower $p}]
    if {![llength $tops]} {
        lappend faults "no .subckt $top line (the top cell) in [join $files {, }]"
    }
    foreach t $tops {
        lassign $t f n have
        if {$have eq $want} continue
        set i 0
        while {$i < [llength $have] && $i < [llength $want] && [lindex $have $i] eq [lindex $want $i]} { incr i }
        set h [expr {$i < [llength $have] ? [lindex $have $i] : "nothing"}]
        set x [expr {$i < [llength $want] ? [lindex $want $i] : "nothing"}]
        lappend faults "$f:$n: .subckt $top ports '[join $have { }]' are not those of $portsfile in that order ('[join $want { }]'): position [expr {$i + 1}] holds $h, wanted $x"
    }
    return $faults
}
