# polyphase.tcl: the I/Q generator's poles (section b of the report): a differential
# RC-CR polyphase network of the kit's rppd and cap_cmim, one stage and two stages,
# loaded by the VGA slices' input pairs and driven by a behavioural balun.
#   tclsh analysis/polyphase.tcl --out DIR [--workers N]
# Environment (tests only): NQ_POLYPHASE_MODELS names a folder used instead of the kit's
# ngspice model folder (corner libraries and device libraries, for the hand model and the
# decks alike).
#
# What it does:
#  1. reads rsh_rppd (cornerRES.lib), cap_carea and cap_cpara (cornerCAP.lib) per section, the
#     rppd subcircuit's own parameter chain and model card (resistors_mod.lib: width offsets,
#     end resistance, end capacitances) and cap_cmim's model (capacitors_mod.lib: CJ, CJSW, the
#     series resistor); a section or parameter that is not found is an error;
#  2. measures the differential input impedance of cells/vga_slice at its bench bias with
#     ngspice at every corner (one deck per corner);
#  3. solves the network by nodal analysis (the hand model: ideal R, C elements with the kit's
#     values, the measured slice impedance as the load of each output, 50 ohm a side);
#  4. chooses the pole frequencies and R, draws rppd / cap_cmim sizes on the kit's grid;
#  5. checks the hand result against ngspice .ac decks of the same network built from the kit's
#     rppd and cap_cmim, loaded by four real vga_slice instances at their bias;
#  6. estimates the RMS phase and gain error that the I/Q errors leave when one table, exact
#     at typ 19.0 GHz with ideal VGAs, is used everywhere.
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] .. flow lib netlist.tcl]
source [file join [file dirname [info script]] .. flow lib ngspice.tcl]
source [file join [file dirname [info script]] .. flow lib metrics.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval nq {
    variable pp_pi [expr {acos(-1.0)}]
    # the block-row limits the I/Q generator is judged by (issue 6)
    variable pp_limit_phase_deg 3.0
    variable pp_limit_amp_db 0.5
    # agreement asked of the hand model against ngspice
    variable pp_agree_phase_deg 0.5
    variable pp_agree_amp_db 0.1
    # where the hand model puts rppd's end capacitance: inner (r3_cmc's place, behind the end
    # resistance) or terminals (only to show the difference it makes)
    variable pp_rppd_caps inner
}

# ---- the kit's model folder and corner libraries ---------------------------------------

proc nq::pp_models {} {
    if {[info exists ::env(NQ_POLYPHASE_MODELS)] && $::env(NQ_POLYPHASE_MODELS) ne ""} {
        set d $::env(NQ_POLYPHASE_MODELS)
        if {![file isdirectory $d]} { error "NQ_POLYPHASE_MODELS is not a folder: $d" }
        return [file normalize $d]
    }
    return [nq::kit_models]
}

# The lines of one section (.LIB name ... .ENDL) of a corner library; error when absent.
proc nq::lib_section {path name} {
    nq::need_file $path "kit corner library"
    set in 0
    set found 0
    set body {}
    foreach line [split [nq::slurp $path] "\n"] {
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $t -> n] && [string equal -nocase $n $name]} {
                set in 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl} $t]} { set in 0; break }
        lappend body $t
    }
    if {!$found} { error "section $name not found in [file tail $path]" }
    if {$in} { error "section $name in [file tail $path] has no .ENDL" }
    return $body
}

# A number written in SPICE form (suffixes f p n u m k meg g t) or a product/quotient/sum of
# such numbers, such as 0.9*1.5E-15; anything else (a parameter name, a function) is an error.
proc nq::pp_eval {text what} {
    set s [string tolower [string trim $text]]
    set s [string trim $s "'\{\}"]
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set out ""
    set rest $s
    while {$rest ne ""} {
        if {[regexp {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*(.*)$} $rest -> num suf rest]} {
            # SPICE ignores letters after a suffix (1.5pF); a bare unit (e.g. 5v) is no suffix
            set v [expr {double($num)}]
            if {$suf ne ""} { set v [expr {$v * [dict get $scale $suf]}] }
            append out "($v)"
        } elseif {[regexp {^([-+*/() ])(.*)$} $rest -> op rest]} {
            append out $op
        } else {
            error "$what: '$text' is not a number or an arithmetic of numbers"
        }
    }
    if {[catch {expr "double($out)"} v]} { error "$what: '$text' does not evaluate: $v" }
    return [nq::num $v $what]
}

# One .param of a section; error naming the parameter, section and file when absent.
proc nq::lib_param {path section name} {
    set hits {}
    foreach l [nq::lib_section $path $section] {
        if {[regexp -nocase "^\\.param\\s+${name}\\s*=\\s*(.+)\$" $l -> v]} { lappend hits $v }
    }
    if {![llength $hits]} { error "parameter $name not found in section $section of [file tail $path]" }
    if {[llength $hits] > 1} { error "parameter $name set [llength $hits] times in section $section of [file tail $path]" }
    return [nq::pp_eval [lindex $hits 0] "$name in section $section of [file tail $path]"]
}

# The corner values the hand model needs, per corner: rsh_rppd, cap_carea, cap_cpara.
# Every corner's HBT and MOS sections must exist too (the decks load them).
proc nq::pp_corner_values {models corners} {
    set out {}
    dict for {name row} $corners {
        foreach {lib col} {cornerHBT.lib hbt cornerMOSlv.lib mos} {
            nq::lib_section [file join $models $lib] [dict get $row $col]
        }
        set res [dict get $row res]
        set cap [dict get $row cap]
        set v [dict create res $res cap $cap]
        dict set v rsh_rppd [nq::lib_param [file join $models cornerRES.lib] $res rsh_rppd]
        dict set v cap_carea [nq::lib_param [file join $models cornerCAP.lib] $cap cap_carea]
        dict set v cap_cpara [nq::lib_param [file join $models cornerCAP.lib] $cap cap_cpara]
        dict set out $name $v
    }
    return $out
}

# The text of one .subckt (lower case, continuations joined) of a device library.
proc nq::pp_subckt_lines {path name} {
    nq::need_file $path "kit device library"
    set lines [nq::spice_lines [nq::slurp $path]]
    set in 0
    set body {}
    foreach l $lines {
        set w [nq::words $l]
        if {!$in} {
            if {[lindex $w 0] eq ".subckt" && [lindex $w 1] eq $name} { set in 1; lappend body $l }
            continue
        }
        lappend body $l
        if {[lindex $w 0] eq ".ends"} { return $body }
    }
    error "subcircuit $name not found in [file tail $path]"
}

# name=value pairs of a line (values without spaces, as the kit writes them)
proc nq::pp_assignments {line} {
    set d {}
    foreach t [nq::words $line] {
        if {[regexp {^([a-z_][a-z0-9_]*)=(.+)$} $t -> k v]} { dict set d $k $v }
    }
    return $d
}

# Evaluate a subcircuit parameter expression with the values known so far (identifiers
# replaced by numbers; Tcl's expr then does the arithmetic, comparisons included).
proc nq::pp_expr {text vals what} {
    set s [string tolower $text]
    set out ""
    while {$s ne ""} {
        if {[regexp {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?(.*)$} $s -> num suf s]} {
            append out "([nq::pp_eval $num$suf $what])"
        } elseif {[regexp {^([a-z_][a-z0-9_]*)(.*)$} $s -> id s]} {
            if {![dict exists $vals $id]} { error "$what: '$text' uses $id, which is not known" }
            append out "([dict get $vals $id])"
        } elseif {[regexp {^([-+*/()<>=! ])(.*)$} $s -> op s]} {
            append out $op
        } else {
            error "$what: cannot read '$text'"
        }
    }
    if {[catch {expr "double($out)"} v]} { error "$what: '$text' does not evaluate: $v" }
    return [nq::num $v $what]
}

# rppd as the kit writes it (resistors_mod.lib): the subcircuit's .param chain and the
# r3_cmc model card res_rppd. Returns dict params (the .param line, name -> expression, in
# order), xw (model width offset), rsh_name (the corner parameter the card uses).
proc nq::pp_rppd_kit {models} {
    set path [file join $models resistors_mod.lib]
    set body [nq::pp_subckt_lines $path rppd]
    set params {}
    foreach l $body {
        if {[lindex [nq::words $l] 0] eq ".param"} { set params [dict merge $params [nq::pp_assignments $l]] }
    }
    foreach k {w l b ps weff leff lhead rzspec cax cpx a p rz} {
        if {![dict exists $params $k]} { error "rppd in [file tail $path]: parameter $k not found" }
    }
    # the device line passes L=leff W=weff, rc, a1/a2, p1/p2 to the model
    set dev ""
    foreach l $body { if {[string match "nr1 *" $l]} { set dev $l } }
    if {$dev eq ""} { error "rppd in [file tail $path]: device line NR1 not found" }
    set da [nq::pp_assignments $dev]
    foreach {k want} {l leff w weff a1 a a2 a p1 p p2 p c1 1 c2 1} {
        if {![dict exists $da $k] || [dict get $da $k] ne $want} {
            error "rppd in [file tail $path]: NR1 $k is not $want (the hand model reads the kit as it was written)"
        }
    }
    set model [lindex [nq::words $dev] 5]
    # the model card: rsh=rsh_rppd, xw, rc=rz, ca=cax, cp=cpx
    set card ""
    set lines [nq::spice_lines [nq::slurp $path]]
    foreach l $lines {
        set w [nq::words $l]
        if {[lindex $w 0] eq ".model" && [lindex $w 1] eq $model} { set card $l }
    }
    if {$card eq ""} { error "rppd in [file tail $path]: model card $model not found" }
    set ca [nq::pp_assignments $card]
    foreach {k want} {rsh rsh_rppd rc rz ca cax cp cpx} {
        if {![dict exists $ca $k] || [dict get $ca $k] ne $want} {
            error "rppd model $model in [file tail $path]: $k is not $want"
        }
    }
    foreach k {xw smm_w smm_l} {
        if {![dict exists $ca $k]} { error "rppd model $model in [file tail $path]: $k not found" }
    }
    return [dict create params $params xw [nq::pp_eval [dict get $ca xw] "rppd xw"] rsh_name rsh_rppd \
                smm_w [nq::pp_eval [dict get $ca smm_w] "rppd smm_w"] smm_l [nq::pp_eval [dict get $ca smm_l] "rppd smm_l"]]
}

# cap_cmim as the kit writes it (capacitors_mod.lib): series resistor R1, the core capacitor's
# model with CJ = cap_carea (per um2 of l/sf x w/sf) and CJSW (per um of perimeter).
proc nq::pp_cmim_kit {models} {
    set path [file join $models capacitors_mod.lib]
    set body [nq::pp_subckt_lines $path cap_cmim]
    set params {}
    foreach l $body {
        if {[lindex [nq::words $l] 0] eq ".param"} { set params [dict merge $params [nq::pp_assignments $l]] }
    }
    if {![dict exists $params sf]} { error "cap_cmim in [file tail $path]: parameter sf not found" }
    set rs ""
    set core ""
    foreach l $body {
        set w [nq::words $l]
        if {[string match "r*" [lindex $w 0]] && [lindex $w 1] eq "plus"} {
            set a [nq::pp_assignments $l]
            if {![dict exists $a r]} { error "cap_cmim: series resistor without r=" }
            set rs [nq::pp_eval [dict get $a r] "cap_cmim series resistor"]
        }
        if {[string match "c*" [lindex $w 0]] && [lindex $w 2] eq "minus"} { set core $l }
    }
    if {$rs eq ""} { error "cap_cmim in [file tail $path]: series resistor not found" }
    if {$core eq ""} { error "cap_cmim in [file tail $path]: core capacitor not found" }
    if {[string first cap_cpara [join $body]] >= 0} {
        error "cap_cmim in [file tail $path] uses cap_cpara: the hand model does not know how"
    }
    set cw [nq::words $core]
    set model [lindex $cw 3]
    set ca [nq::pp_assignments $core]
    foreach {k want} {l l/sf w w/sf scale 1} {
        if {![dict exists $ca $k] || [dict get $ca $k] ne $want} { error "cap_cmim core: $k is not $want" }
    }
    set card ""
    foreach l [nq::spice_lines [nq::slurp $path]] {
        set w [nq::words $l]
        if {[lindex $w 0] eq ".model" && [lindex $w 1] eq $model} { set card $l }
    }
    if {$card eq ""} { error "cap_cmim: model card $model not found in [file tail $path]" }
    set mc [nq::pp_assignments [string map {( " " ) " "} $card]]
    if {![dict exists $mc cj] || [dict get $mc cj] ne "cap_carea"} { error "cap_cmim model $model: cj is not cap_carea" }
    if {![dict exists $mc cjsw]} { error "cap_cmim model $model: cjsw not found" }
    foreach k {narrow short} {
        if {[dict exists $mc $k]} { error "cap_cmim model $model sets $k: the hand model does not apply it" }
    }
    return [dict create rs $rs cjsw [nq::pp_eval [dict get $mc cjsw] "cap_cmim cjsw"] \
                sf [nq::pp_eval [dict get $params sf] "cap_cmim sf"]]
}

# rppd of drawn w, l (m) at one corner: dict r (ohm, body + both ends), cend (F, to the
# substrate at each end), weff, leff, rend (one end). r3_cmc: body rsh * leff / (weff + xw),
# xw in um; end resistance rc = rz per end; end capacitance ca * a + cp * p with a in um2 and
# p in um (ca in F/um2, cp in F/um), at each end of the body (behind the end resistance) to the
# substrate terminal: a single rppd's y11 and y21 in ngspice (w 6u, l 3.196u and 20u, 1 GHz)
# match this placement to 5 digits; at the terminals y21 would have no imaginary part.
proc nq::pp_rppd {kit rsh w l} {
    variable pp_rppd_cache
    set key [list $kit $rsh $w $l]
    if {[info exists pp_rppd_cache($key)]} { return $pp_rppd_cache($key) }
    set vals [dict create w $w l $l]
    # the chain is evaluated in the kit's order; drawn b = 0 (one stripe), postsim 0
    dict for {k e} [dict get $kit params] {
        if {$k in {w l}} continue
        if {$k eq "b"} { dict set vals b 0; continue }
        if {$k eq "postsim"} { dict set vals postsim 0; continue }
        dict set vals $k [nq::pp_expr $e $vals "rppd parameter $k"]
    }
    set weff [expr {[dict get $vals weff] + [dict get $kit xw] * 1e-6}]
    set leff [dict get $vals leff]
    set rend [dict get $vals rz]
    set r [expr {$rsh * $leff / $weff + 2.0 * $rend}]
    set cend [expr {[dict get $vals cax] * [dict get $vals a] * 1e12 + [dict get $vals cpx] * [dict get $vals p] * 1e6}]
    set pp_rppd_cache($key) [dict create r $r cend $cend weff $weff leff $leff rend $rend]
    return $pp_rppd_cache($key)
}

# cap_cmim of drawn w, l (m) at one corner: dict c (F), rs (ohm)
proc nq::pp_cmim {kit carea w l} {
    set sf [dict get $kit sf]
    set wu [expr {$w / $sf}]
    set lu [expr {$l / $sf}]
    set c [expr {$carea * $wu * $lu + [dict get $kit cjsw] * 2.0 * ($wu + $lu)}]
    return [dict create c $c rs [dict get $kit rs]]
}

# ---- complex arithmetic and the nodal solve ----------------------------------------------

proc nq::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc nq::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc nq::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc nq::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} { error "complex division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc nq::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Solve Y v = i (complex; Gaussian elimination with partial pivoting). Y: list of rows of
# {re im}; I: list of {re im}. Works on separate real and imaginary arrays for speed.
proc nq::csolve {Y I} {
    set n [llength $I]
    for {set r 0} {$r < $n} {incr r} {
        for {set c 0} {$c < $n} {incr c} {
            lassign [lindex $Y $r $c] a($r,$c) b($r,$c)
        }
        lassign [lindex $I $r] x($r) y($r)
    }
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        set best [expr {hypot($a($k,$k), $b($k,$k))}]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set m [expr {hypot($a($r,$k), $b($r,$k))}]
            if {$m > $best} { set best $m; set p $r }
        }
        if {$best == 0.0} { error "singular nodal matrix (column $k)" }
        if {$p != $k} {
            for {set c 0} {$c < $n} {incr c} {
                set t $a($k,$c); set a($k,$c) $a($p,$c); set a($p,$c) $t
                set t $b($k,$c); set b($k,$c) $b($p,$c); set b($p,$c) $t
            }
            set t $x($k); set x($k) $x($p); set x($p) $t
            set t $y($k); set y($k) $y($p); set y($p) $t
        }
        set pr $a($k,$k); set pi $b($k,$k)
        set d [expr {$pr * $pr + $pi * $pi}]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set ur $a($r,$k); set ui $b($r,$k)
            if {$ur == 0.0 && $ui == 0.0} continue
            set fr [expr {($ur * $pr + $ui * $pi) / $d}]
            set fi [expr {($ui * $pr - $ur * $pi) / $d}]
            for {set c $k} {$c < $n} {incr c} {
                set vr $a($k,$c); set vi $b($k,$c)
                set a($r,$c) [expr {$a($r,$c) - ($fr * $vr - $fi * $vi)}]
                set b($r,$c) [expr {$b($r,$c) - ($fr * $vi + $fi * $vr)}]
            }
            set x($r) [expr {$x($r) - ($fr * $x($k) - $fi * $y($k))}]
            set y($r) [expr {$y($r) - ($fr * $y($k) + $fi * $x($k))}]
        }
    }
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sr $x($k); set si $y($k)
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set sr [expr {$sr - ($a($k,$c) * $vr_($c) - $b($k,$c) * $vi_($c))}]
            set si [expr {$si - ($a($k,$c) * $vi_($c) + $b($k,$c) * $vr_($c))}]
        }
        set pr $a($k,$k); set pi $b($k,$k)
        set d [expr {$pr * $pr + $pi * $pi}]
        set vr_($k) [expr {($sr * $pr + $si * $pi) / $d}]
        set vi_($k) [expr {($si * $pr - $sr * $pi) / $d}]
    }
    set v {}
    for {set k 0} {$k < $n} {incr k} { lappend v [list $vr_($k) $vi_($k)] }
    return $v
}

# ---- the network ------------------------------------------------------------------------
# Nodes: in_p, in_n (the polyphase's input pins), s<k>_<i> (stage k's output i, i = 0..3).
# Stage k's output i has R from input i and C from input i-1 (mod 4). Stage 1's inputs 0 and 1
# are in_p, inputs 2 and 3 are in_n (the differential input on two adjacent inputs each), stage
# k+1's inputs are stage k's outputs. Unloaded one stage gives, with x = w R C:
#   s1_1 = in, s1_0 = in (1 - jx)/(1 + jx):  s1_0 lags s1_1 by 2 atan(x), with equal amplitude.
# I = s<n>_1 - s<n>_3, Q = s<n>_0 - s<n>_2: Q lags I (phase(I) - phase(Q) = +90 deg at the poles).
# Elements: {R name a b w l} and {C name a b w l} with drawn w, l in m.
proc nq::pp_network {stages} {
    set el {}
    set in {in_p in_p in_n in_n}
    set k 0
    foreach st $stages {
        incr k
        lassign $st rw rl cw cl
        set out {}
        for {set i 0} {$i < 4} {incr i} {
            set o s${k}_$i
            lappend el [list R r${k}$i [lindex $in $i] $o $rw $rl]
            lappend el [list C c${k}$i [lindex $in [expr {($i + 3) % 4}]] $o $cw $cl]
            lappend out $o
        }
        set in $out
    }
    return [dict create elements $el outputs $in]
}

proc nq::pp_iq_nodes {net} {
    lassign [dict get $net outputs] q0 i1 q2 i3
    return [list $i1 $i3 $q0 $q2]
}

# The network's elements with the kit's values at one corner (values = dict rsh_rppd
# cap_carea; kits = dict rppd cmim): {R a b rbody rend cend} and {C a b c rs}.
proc nq::pp_valued {net kits values} {
    set out {}
    set cache {}
    foreach e [dict get $net elements] {
        lassign $e type name a b dw dl
        set key [list $type $dw $dl]
        if {![dict exists $cache $key]} {
            if {$type eq "R"} {
                set r [nq::pp_rppd [dict get $kits rppd] [dict get $values rsh_rppd] $dw $dl]
                dict set cache $key [list [expr {[dict get $r r] - 2.0 * [dict get $r rend]}] [dict get $r rend] [dict get $r cend]]
            } else {
                set c [nq::pp_cmim [dict get $kits cmim] [dict get $values cap_carea] $dw $dl]
                dict set cache $key [list [dict get $c c] [dict get $c rs]]
            }
        }
        lappend out [list $type $a $b {*}[dict get $cache $key]]
    }
    return [dict create elements $out outputs [dict get $net outputs]]
}

# rppd's two-port admittance {y11 y12} (y22 = y11, y21 = y12) at angular frequency w: end
# resistance rend at each terminal, body rbody between, cend to the substrate at each inner node.
# Y11 = gz - gz^2 p / (p^2 - q^2), Y12 = -gz^2 q / (p^2 - q^2), gz = 1/rend, q = 1/rbody,
# p = gz + q + j w cend.
proc nq::pp_rppd_y {rbody rend cend w} {
    set gz [expr {1.0 / $rend}]
    set q [expr {1.0 / $rbody}]
    set p [list [expr {$gz + $q}] [expr {$w * $cend}]]
    set den [nq::csub [nq::cmul $p $p] [list [expr {$q * $q}] 0.0]]
    set y11 [nq::csub [list $gz 0.0] [nq::cdiv [nq::cmul [list [expr {$gz * $gz}] 0.0] $p] $den]]
    set y12 [nq::cdiv [list [expr {-$gz * $gz * $q}] 0.0] $den]
    return [list $y11 $y12]
}

# Hand solve at one frequency of a valued network: zload = complex load impedance of each
# output node to ground (AC); rsrc = source resistance a side. Source: +-1/2 V behind rsrc on
# in_p / in_n. zload_q, when given, loads the Q nodes instead (unequal loading).
# Returns dict i q vin (complex) and v (node -> complex).
proc nq::pp_solve {vnet f zload rsrc {zload_q ""}} {
    variable pp_pi
    set w [expr {2.0 * $pp_pi * $f}]
    set nodes {in_p in_n}
    foreach e [dict get $vnet elements] {
        foreach n [lrange $e 1 2] { if {$n ni $nodes} { lappend nodes $n } }
    }
    set n [llength $nodes]
    set idx {}
    set i 0
    foreach nd $nodes { dict set idx $nd $i; incr i }
    set Y [lrepeat $n [lrepeat $n {0.0 0.0}]]
    set I [lrepeat $n {0.0 0.0}]
    # branch admittance y between a and b (b = "" for ground)
    set stamp {{Yname a b y} {
        upvar $Yname Y
        lset Y $a $a [nq::cadd [lindex $Y $a $a] $y]
        if {$b ne ""} {
            lset Y $b $b [nq::cadd [lindex $Y $b $b] $y]
            set m [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
            lset Y $a $b [nq::cadd [lindex $Y $a $b] $m]
            lset Y $b $a [nq::cadd [lindex $Y $b $a] $m]
        }
    }}
    foreach e [dict get $vnet elements] {
        lassign $e type a b v1 v2 v3
        set ia [dict get $idx $a]; set ib [dict get $idx $b]
        if {$type eq "R"} {
            # rppd (r3_cmc): end resistance rend at each terminal, the body rbody between, the end
            # capacitance cend to the substrate at each inner node (behind rend). As a two-port:
            # Y11 = Y22 = gz - gz^2 p / (p^2 - q^2), Y12 = Y21 = -gz^2 q / (p^2 - q^2), with
            # gz = 1/rend, p = gz + 1/rbody + j w cend, q = 1/rbody.
            if {$nq::pp_rppd_caps eq "terminals"} {
                # the placement the hand model does not use (kept to show its difference)
                set yc [list 0.0 [expr {$w * $v3}]]
                apply $stamp Y $ia $ib [list [expr {1.0 / ($v1 + 2.0 * $v2)}] 0.0]
                apply $stamp Y $ia "" $yc
                apply $stamp Y $ib "" $yc
                continue
            }
            lassign [nq::pp_rppd_y $v1 $v2 $v3 $w] y11 y12
            # stamp: the two-port as a branch -y12 between a and b plus y11 + y12 from each to ground
            set m [list [expr {-[lindex $y12 0]}] [expr {-[lindex $y12 1]}]]
            apply $stamp Y $ia $ib $m
            set sh [nq::cadd $y11 $y12]
            apply $stamp Y $ia "" $sh
            apply $stamp Y $ib "" $sh
        } else {
            apply $stamp Y $ia $ib [nq::cdiv {1.0 0.0} [list $v2 [expr {-1.0 / ($w * $v1)}]]]
        }
    }
    set gs [expr {1.0 / $rsrc}]
    apply $stamp Y [dict get $idx in_p] "" [list $gs 0.0]
    apply $stamp Y [dict get $idx in_n] "" [list $gs 0.0]
    lset I [dict get $idx in_p] [list [expr {0.5 * $gs}] 0.0]
    lset I [dict get $idx in_n] [list [expr {-0.5 * $gs}] 0.0]
    set yl [nq::cdiv {1.0 0.0} $zload]
    set yq $yl
    if {$zload_q ne ""} { set yq [nq::cdiv {1.0 0.0} $zload_q] }
    lassign [nq::pp_iq_nodes $vnet] ip im qp qm
    foreach o [dict get $vnet outputs] {
        if {$o in [list $qp $qm]} { apply $stamp Y [dict get $idx $o] "" $yq } else { apply $stamp Y [dict get $idx $o] "" $yl }
    }
    set v [nq::csolve $Y $I]
    set vd {}
    foreach nd $nodes { dict set vd $nd [lindex $v [dict get $idx $nd]] }
    lassign [nq::pp_iq_nodes $vnet] ip im qp qm
    return [dict create i [nq::csub [dict get $vd $ip] [dict get $vd $im]] \
                q [nq::csub [dict get $vd $qp] [dict get $vd $qm]] \
                vin [nq::csub [dict get $vd in_p] [dict get $vd in_n]] v $vd]
}

# Balance and loss of one I/Q pair over the input: dict phase (phase(I) - phase(Q) - 90,
# wrapped to (-180, 180]), phase_imb (its magnitude), amp (20 log10 |I|/|Q|), amp_imb (its
# magnitude), loss (dB, positive: -20 log10 |I|/|Vin|).
proc nq::pp_balance {i q vin} {
    set d [nq::wrap180 [expr {[nq::deg $i] - [nq::deg $q] - 90.0}]]
    set a [expr {20.0 * log10([nq::cabs $i] / [nq::cabs $q])}]
    set loss [expr {-20.0 * log10([nq::cabs $i] / [nq::cabs $vin])}]
    return [dict create phase $d phase_imb [expr {abs($d)}] amp $a amp_imb [expr {abs($a)}] loss $loss]
}

# ---- inputs of the project ----------------------------------------------------------------

proc nq::pp_kv {path keycol valcol} {
    set d {}
    foreach r [nq::read_tsv $path] { dict set d [dict get $r $keycol] [dict get $r $valcol] }
    return $d
}

proc nq::pp_bench {} {
    set path [file join [nq::celldir vga_slice] bench.tsv]
    set b [nq::pp_kv $path item value]
    foreach k {vb2_V vin_cm_V sel_on_V sel_off_V ibias_A vctl_min_V vctl_max_V hi_weight_end
               vout_guess_V vbe_guess_V ibias_guess_V op_itl1 op_itl2 run_timeout_s} {
        if {![dict exists $b $k]} { error "$path: item $k missing" }
    }
    if {[dict get $b hi_weight_end] ni {min max}} { error "$path: hi_weight_end must be min or max" }
    return $b
}

proc nq::pp_conditions {} {
    set path [file join [nq::root] spec operating.tsv]
    set c [nq::pp_kv $path item value]
    foreach k {supply_voltage_V frequencies_GHz temperature_C reference_impedance_ohm phase_step_deg state_count} {
        if {![dict exists $c $k]} { error "$path: item $k missing" }
    }
    set f [dict get $c frequencies_GHz]
    if {[llength $f] != 3} { error "$path: the decks sweep 'ac lin 3' over three band frequencies; found [llength $f]" }
    lassign $f f1 f2 f3
    if {abs(($f2 - $f1) - ($f3 - $f2)) > 1e-9} { error "$path: frequencies $f are not evenly spaced" }
    return $c
}

# Corners: typ, slow, fast of spec/corners.tsv, then the four RC-only corners (res_wcs/res_bcs x
# cap_wcs/cap_bcs with the typ corner's HBT and MOS sections), named res_X.cap_Y.
proc nq::pp_corners {} {
    set path [file join [nq::root] spec corners.tsv]
    set t {}
    foreach r [nq::read_tsv $path] { dict set t [dict get $r corner] $r }
    foreach c {typ slow fast} { if {![dict exists $t $c]} { error "$path: corner $c missing" } }
    set out {}
    foreach c {typ slow fast} { dict set out $c [dict get $t $c] }
    foreach res {res_wcs res_bcs} {
        foreach cap {cap_wcs cap_bcs} {
            dict set out $res.$cap [dict create corner $res.$cap hbt [dict get $t typ hbt] mos [dict get $t typ mos] res $res cap $cap]
        }
    }
    return $out
}

# The kit's drawn-size limits and grid (the KLayout PCells' technology file).
proc nq::pp_kit_limits {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    nq::need_file $path "kit technology file"
    set t [nq::slurp $path]
    set out {}
    foreach k {rppd_minW rppd_minL cmim_minLW cmim_minC cmim_maxC grid} {
        if {![regexp "\"$k\"\\s*:\\s*\"?(\[^\",\}\]+)\"?" $t -> v]} { error "$path: $k not found" }
        # lengths in m, capacitances in F, the grid in um (as written)
        dict set out $k [nq::pp_eval [string trim $v] "kit $k"]
    }
    return $out
}

# ---- decks ------------------------------------------------------------------------------------

# The slice netlists and their flattened HBTs below an instance (for .nodeset guesses).
proc nq::pp_slice {} {
    set files [nq::design_netlists vga_slice]
    set text ""
    foreach f $files { append text [nq::slurp $f] "\n" }
    set subs [nq::subckts [nq::spice_lines $text]]
    if {![dict exists $subs vga_slice]} { error "vga_slice netlist has no .subckt vga_slice" }
    return [dict create files $files subs $subs ports [dict get $subs vga_slice ports]]
}

# An instance line of the slice with its ports mapped (dict port -> node); returns
# {line hbts} with hbts = list of {dev c b e} in flat names.
proc nq::pp_slice_instance {slice inst map} {
    set nodes {}
    foreach p [dict get $slice ports] {
        if {![dict exists $map $p]} { error "slice instance $inst: port $p not connected" }
        lappend nodes [dict get $map $p]
    }
    set flat {hbt {} mos {}}
    nq::flatten [dict get $slice subs] vga_slice $map "$inst." "" flat
    return [list "$inst [join $nodes] vga_slice" [dict get $flat hbt]]
}

proc nq::pp_deck_head {title corner row models slice cond bench} {
    set d "* $title\n"
    append d "* corner $corner: [dict get $row hbt] [dict get $row mos] [dict get $row res] [dict get $row cap]\n"
    append d "* written by analysis/polyphase.tcl (ideal sources and the balun are bench elements)\n"
    append d [nq::corner_libs $models $row]
    foreach f [dict get $slice files] { append d ".include $f\n" }
    append d ".temp [dict get $cond temperature_C]\n"
    append d ".option warn=1 maxwarns=100 itl1=[dict get $bench op_itl1] itl2=[dict get $bench op_itl2]\n\n"
    return $d
}

# The slices' bias sources (shared) for a deck; vctl at the highest weight unless given.
proc nq::pp_bias_lines {bench cond vctls} {
    set d "Vcc vcc 0 [dict get $cond supply_voltage_V]\n"
    append d "Vsel_p sel_p 0 [dict get $bench sel_on_V]\n"
    append d "Vsel_n sel_n 0 [dict get $bench sel_off_V]\n"
    append d "Vvb2 vb2 0 [dict get $bench vb2_V]\n"
    dict for {node v} $vctls { append d "V$node $node 0 [nq::fmt $v]\n" }
    return $d
}

proc nq::pp_vctl {bench which} {
    set hi [expr {[dict get $bench hi_weight_end] eq "min" ? [dict get $bench vctl_min_V] : [dict get $bench vctl_max_V]}]
    set lo [expr {[dict get $bench hi_weight_end] eq "min" ? [dict get $bench vctl_max_V] : [dict get $bench vctl_min_V]}]
    return [expr {$which eq "hi" ? $hi : $lo}]
}

# Input impedance deck: two slices, one at the highest weight (h), one at the lowest (l), each
# driven differentially at the bench's input common mode by an ideal source (no source
# impedance). zh, zl = differential input impedance v_diff / i(in_p).
proc nq::pp_zin_deck {corner row models slice cond bench} {
    set d [nq::pp_deck_head "vga_slice differential input impedance at its bench bias" $corner $row $models $slice $cond $bench]
    set cm [dict get $bench vin_cm_V]
    set forced [dict create vcc [dict get $cond supply_voltage_V] sel_p [dict get $bench sel_on_V] \
                    sel_n [dict get $bench sel_off_V] vb2 [dict get $bench vb2_V] cm $cm]
    set guess {}
    set hbts {}
    foreach s {h l} {
        set map [dict create vcc vcc vee 0 in_p in${s}_p in_n in${s}_n out_p o${s}_p out_n o${s}_n \
                     sel_p sel_p sel_n sel_n vctl vctl$s vb2 vb2 ibias ibias$s]
        lassign [nq::pp_slice_instance $slice x$s $map] line h
        append d "$line\n"
        lappend hbts {*}$h
        dict set forced vctl$s [nq::pp_vctl $bench [expr {$s eq "h" ? "hi" : "lo"}]]
        dict set forced in${s}_p $cm
        dict set forced in${s}_n $cm
        dict set guess o${s}_p [dict get $bench vout_guess_V]
        dict set guess o${s}_n [dict get $bench vout_guess_V]
        dict set guess ibias$s [dict get $bench ibias_guess_V]
    }
    append d [nq::pp_bias_lines $bench $cond [dict create vctlh [dict get $forced vctlh] vctll [dict get $forced vctll]]]
    append d "Vcm cm 0 $cm\n"
    append d "Vd vd 0 dc 0 ac 1\n"
    foreach s {h l} {
        append d "Iref$s 0 ibias$s [dict get $bench ibias_A]\n"
        append d "E${s}p e${s}_p cm vd 0 0.5\n"
        append d "E${s}n cm e${s}_n vd 0 0.5\n"
        append d "Vs${s}p e${s}_p in${s}_p 0\n"
        append d "Vs${s}n e${s}_n in${s}_n 0\n"
    }
    set ns {}
    dict for {node v} [nq::emitter_guesses $forced $guess $hbts [dict get $bench vbe_guess_V]] { lappend ns "v($node)=[nq::fmt $v]" }
    append d ".nodeset [join $ns]\n\n"
    set f [dict get $cond frequencies_GHz]
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append d "op\n"
    append d "ac lin [llength $f] [lindex $f 0]G [lindex $f end]G\n"
    append d "let zh = 1/i(vshp)\nlet zl = 1/i(vslp)\n"
    append d "wrdata zin.dat zh zl\n"
    append d "echo PP_DONE\n.endc\n.end\n"
    return $d
}

# Check deck: the polyphase network of the kit's rppd and cap_cmim, driven by the behavioural
# balun (+-vd/2 around the input common mode, 50 ohm a side), loaded by four vga_slice
# instances at the highest weight: ip (in_p = I+, in_n = I-), in (swapped), qp (Q+, Q-), qn
# (swapped). Writes op.dat (output and input pin DC voltages) and ac.dat (vi, vq, vin).
proc nq::pp_check_deck {title net corner row models slice cond bench} {
    set d [nq::pp_deck_head $title $corner $row $models $slice $cond $bench]
    set cm [dict get $bench vin_cm_V]
    set rs [dict get $cond reference_impedance_ohm]
    append d "* behavioural balun: differential source vd, 50 ohm a side, common mode [nq::fmt $cm] V\n"
    append d "Vcm cm 0 $cm\nVd vd 0 dc 0 ac 1\n"
    append d "Ebp src_p cm vd 0 0.5\nEbn cm src_n vd 0 0.5\n"
    append d "Rsrc_p src_p in_p $rs\nRsrc_n src_n in_n $rs\n\n"
    append d "* polyphase network (kit devices; rppd body to vee = 0)\n"
    foreach e [dict get $net elements] {
        lassign $e type name a b w l
        set wu [format %.4fu [expr {$w * 1e6}]]
        set lu [format %.4fu [expr {$l * 1e6}]]
        if {$type eq "R"} { append d "X$name $a $b 0 rppd w=$wu l=$lu\n" } \
        else { append d "X$name $a $b cap_cmim w=$wu l=$lu\n" }
    }
    lassign [nq::pp_iq_nodes $net] ip im qp qm
    set forced [dict create vcc [dict get $cond supply_voltage_V] sel_p [dict get $bench sel_on_V] \
                    sel_n [dict get $bench sel_off_V] vb2 [dict get $bench vb2_V] cm $cm vctl [nq::pp_vctl $bench hi]]
    set guess [dict create in_p $cm in_n $cm]
    foreach e [dict get $net elements] { dict set guess [lindex $e 3] $cm }
    set hbts {}
    append d "\n* loads: four slices at the highest weight, straight select, each with its own outputs\n"
    foreach {s a b} [list ip $ip $im in $im $ip qp $qp $qm qn $qm $qp] {
        set map [dict create vcc vcc vee 0 in_p $a in_n $b out_p o${s}_p out_n o${s}_n \
                     sel_p sel_p sel_n sel_n vctl vctl vb2 vb2 ibias ibias_$s]
        lassign [nq::pp_slice_instance $slice xs$s $map] line h
        append d "$line\n"
        lappend hbts {*}$h
        dict set guess o${s}_p [dict get $bench vout_guess_V]
        dict set guess o${s}_n [dict get $bench vout_guess_V]
        dict set guess ibias_$s [dict get $bench ibias_guess_V]
    }
    append d [nq::pp_bias_lines $bench $cond [dict create vctl [dict get $forced vctl]]]
    foreach s {ip in qp qn} { append d "Iref_$s 0 ibias_$s [dict get $bench ibias_A]\n" }
    set ns {}
    dict for {node v} [nq::emitter_guesses $forced $guess $hbts [dict get $bench vbe_guess_V]] { lappend ns "v($node)=[nq::fmt $v]" }
    append d ".nodeset [join $ns]\n\n"
    set f [dict get $cond frequencies_GHz]
    set outs [dict get $net outputs]
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append d "op\n"
    set dc {}
    foreach o [concat in_p in_n $outs] { lappend dc "v($o)" }
    append d "wrdata op.dat [join $dc]\n"
    append d "ac lin [llength $f] [lindex $f 0]G [lindex $f end]G\n"
    append d "let vi = v($ip) - v($im)\nlet vq = v($qp) - v($qm)\nlet vin = v(in_p) - v(in_n)\n"
    append d "wrdata ac.dat vi vq vin\n"
    append d "echo PP_DONE\n.endc\n.end\n"
    return $d
}

# A finished run: the end marker reached, no error line. Returns the number of HBT SOA
# warnings (the kit model's own check, .option warn=1).
proc nq::pp_check_log {dir log} {
    nq::check_run_log $dir $log PP_DONE
    return [llength [nq::soa_flagged $log]]
}

# The complex vectors of an ac wrdata file at the band frequencies (a truncated file, a NaN,
# a missing vector or a wrong frequency ends the section).
proc nq::pp_read_ac {path names freqs} {
    set d [nq::read_wrdata $path 1]
    nq::check_freqs [dict get $d scale] $freqs $path
    set out {}
    foreach n $names { dict set out $n [nq::get $d $n $path] }
    return $out
}

proc nq::pp_read_op {path names} {
    set d [nq::read_wrdata $path 0]
    set out {}
    foreach n $names {
        set v [nq::get $d "v($n)" $path]
        if {[llength $v] != 1} { nq::die "$path: op data has [llength $v] rows" }
        dict set out $n [lindex $v 0]
    }
    return $out
}

# Run decks (dict id -> {dir deck}) on the workers; the logs go to run.log. Any failed run ends
# the section. Returns dict id -> log.
proc nq::pp_run {decks workers timeout} {
    set jobs {}
    dict for {id j} $decks {
        nq::ngspice_setup [dict get $j dir]
        nq::spit [file join [dict get $j dir] deck.cir] [dict get $j deck]
        lappend jobs [dict create id $id dir [dict get $j dir]]
    }
    set done [nq::run_jobs $jobs $workers $timeout]
    set logs {}
    set failed {}
    dict for {id j} $decks {
        set r [dict get $done $id]
        nq::spit [file join [dict get $j dir] run.log] [dict get $r log]
        if {[dict get $r status] ne "ok"} { lappend failed "$id: [dict get $r status]" }
        dict set logs $id [dict get $r log]
    }
    if {[llength $failed]} { nq::die "ngspice runs failed: [join $failed {; }]" }
    return $logs
}

# ---- evaluation over corners and frequencies -------------------------------------------------

# One row per corner x frequency of a design (stages: list of {rw rl cw cl}, m): hand solve with
# zin (corner -> {zh {..} zl {..}}, the slice's differential input impedance per frequency) as
# four slices' load: each output node carries two slice inputs in differential mode, Zdiff/4.
proc nq::pp_hand_rows {stages kits cv zin freqs rsrc} {
    set net [nq::pp_network $stages]
    set rows {}
    dict for {c v} $cv {
        set vn [nq::pp_valued $net $kits $v]
        foreach f $freqs z [dict get $zin $c zh] {
            set zl [list [expr {[lindex $z 0] / 4.0}] [expr {[lindex $z 1] / 4.0}]]
            set r [nq::pp_solve $vn [expr {$f * 1e9}] $zl $rsrc]
            lappend rows [nq::pp_row $c $f [dict get $r i] [dict get $r q] [dict get $r vin]]
        }
    }
    return $rows
}

# A row: corner, freq_GHz, complex i q vin (over a 1 V differential source EMF) and the balance
# figures; src_loss = -20 log10 |2 I / V_emf| (0 dB: I as large as the source's voltage on a
# matched 100 ohm load).
proc nq::pp_row {corner f i q vin} {
    set b [nq::pp_balance $i $q $vin]
    dict set b corner $corner
    dict set b freq $f
    dict set b i $i
    dict set b q $q
    dict set b vin $vin
    dict set b src_loss [expr {-20.0 * log10(2.0 * [nq::cabs $i])}]
    return $b
}

# The largest (which = max) or least (min) value of key over rows, with where it occurs:
# dict value corner freq index.
proc nq::pp_worst {rows key which} {
    set vals {}
    foreach r $rows { lappend vals [dict get $r $key] }
    if {$which eq "max"} { lassign [nq::argmax $vals] v k } \
    elseif {$which eq "min"} { lassign [nq::argmin $vals] v k } \
    else { error "pp_worst: which must be max or min" }
    set r [lindex $rows $k]
    return [dict create value $v corner [dict get $r corner] freq [dict get $r freq] index $k]
}

proc nq::pp_summary {rows} {
    return [dict create phase [nq::pp_worst $rows phase_imb max] amp [nq::pp_worst $rows amp_imb max] \
                loss_max [nq::pp_worst $rows loss max] loss_min [nq::pp_worst $rows loss min] \
                src_max [nq::pp_worst $rows src_loss max]]
}

# ---- sizing ----------------------------------------------------------------------------------

# rppd length (m) for a resistance R at width w and sheet resistance rsh (R is affine in l)
proc nq::pp_l_for_r {kits rsh w R} {
    set r1 [dict get [nq::pp_rppd [dict get $kits rppd] $rsh $w 1e-6] r]
    set r2 [dict get [nq::pp_rppd [dict get $kits rppd] $rsh $w 2e-6] r]
    set l [expr {1e-6 + ($R - $r1) / ($r2 - $r1) * 1e-6}]
    if {$l <= 0} { error "no rppd of width $w gives $R ohm" }
    return $l
}

# side (m) of a square cap_cmim of capacitance C at cap_carea (carea x^2 + 4 cjsw x = C, x in um)
proc nq::pp_side_for_c {kits carea C} {
    set k [dict get $kits cmim]
    set a $carea
    set b [expr {4.0 * [dict get $k cjsw]}]
    set x [expr {(-$b + sqrt($b * $b + 4.0 * $a * $C)) / (2.0 * $a)}]
    return [expr {$x * [dict get $k sf]}]
}

# nearest multiple of the grid (um) of a length in m
proc nq::pp_snap {x grid_um} {
    set g [expr {$grid_um * 1e-6}]
    return [expr {round($x / $g) * $g}]
}

# Stages for resistance R (typ) and pole frequencies (GHz, nominal f = 1/(2 pi R C) at typ),
# rppd width w; sizes on the grid when grid_um > 0, continuous otherwise.
proc nq::pp_stages {kits typ R w poles grid_um} {
    variable pp_pi
    set l [nq::pp_l_for_r $kits [dict get $typ rsh_rppd] $w $R]
    if {$grid_um > 0} { set l [nq::pp_snap $l $grid_um] }
    set st {}
    foreach f $poles {
        set C [expr {1.0 / (2.0 * $pp_pi * $R * $f * 1e9)}]
        set x [nq::pp_side_for_c $kits [dict get $typ cap_carea] $C]
        if {$grid_um > 0} { set x [nq::pp_snap $x $grid_um] }
        lappend st [list $w $l $x $x]
    }
    return $st
}

# The pole search for n stages at resistance R: the pole frequencies minimising the worst phase
# balance over every corner and frequency (a tie within 0.005 deg goes to the lower worst loss
# from the source). Two stages: a 1 GHz grid over lo..hi with f1 < f2, then 0.25 GHz steps within
# +-1 GHz of the best; one stage: 0.25 GHz steps over lo..hi. Returns dict poles summary count.
proc nq::pp_pole_search {n kits cv zin freqs rsrc R w lo hi} {
    set typ [dict get $cv typ]
    set count 0
    set best ""
    set try {{poles} {
        upvar kits kits cv cv zin zin freqs freqs rsrc rsrc R R w w typ typ best best count count
        set s [nq::pp_summary [nq::pp_hand_rows [nq::pp_stages $kits $typ $R $w $poles 0] $kits $cv $zin $freqs $rsrc]]
        incr count
        set cand [dict create poles $poles phase [dict get $s phase value] src [dict get $s src_max value] summary $s]
        if {[nq::pp_better $cand $best]} { set best $cand }
    }}
    if {$n == 1} {
        for {set k 0} {$lo + 0.25 * $k <= $hi + 1e-9} {incr k} { apply $try [list [expr {$lo + 0.25 * $k}]] }
    } else {
        for {set a 0} {$lo + $a <= $hi + 1e-9} {incr a} {
            for {set b [expr {$a + 1}]} {$lo + $b <= $hi + 1e-9} {incr b} {
                apply $try [list [expr {$lo + $a}] [expr {$lo + $b}]]
            }
        }
        lassign [dict get $best poles] c1 c2
        for {set a -4} {$a <= 4} {incr a} {
            for {set b -4} {$b <= 4} {incr b} {
                set f1 [expr {$c1 + 0.25 * $a}]
                set f2 [expr {$c2 + 0.25 * $b}]
                if {$f1 < $f2 && ($a != 0 || $b != 0)} { apply $try [list $f1 $f2] }
            }
        }
    }
    return [dict create poles [dict get $best poles] summary [dict get $best summary] count $count]
}

# Is candidate a better than b (dicts phase, src; b may be "")? The lower worst phase balance
# wins; within 0.005 deg, the lower worst loss from the source.
proc nq::pp_better {a b} {
    if {$b eq ""} { return 1 }
    set pa [dict get $a phase]; set pb [dict get $b phase]
    if {$pa < $pb - 0.005} { return 1 }
    if {abs($pa - $pb) <= 0.005 && [dict get $a src] < [dict get $b src]} { return 1 }
    return 0
}

# R of the least worst loss from the source: rtab = list of {R summary}; the first on a tie.
proc nq::pp_pick_r {rtab} {
    set v {}
    foreach r $rtab { lappend v [dict get [lindex $r 1] src_max value] }
    lassign [nq::argmin $v] best k
    return [lindex $rtab $k 0]
}

# The stage count: the fewest stages (order of sums: dict name -> summary, fewest first) whose
# worst phase and amplitude balance meet the block rows; error when none does.
proc nq::pp_choose_stages {sums} {
    variable pp_limit_phase_deg
    variable pp_limit_amp_db
    dict for {k s} $sums {
        if {[dict get $s phase value] <= $pp_limit_phase_deg && [dict get $s amp value] <= $pp_limit_amp_db} { return $k }
    }
    error "no stage count meets phase balance <= $pp_limit_phase_deg deg and amplitude balance <= $pp_limit_amp_db dB in the hand model"
}

# Output common mode: dc = dict corner -> {node -> V}; the least and largest over the corners
# and the output nodes: dict lo {value corner} hi {value corner} rows (per corner lo, hi).
proc nq::pp_cm {dc outs} {
    set rows {}
    dict for {c v} $dc {
        set x {}
        foreach n $outs { lappend x [dict get $v $n] }
        lappend rows [dict create corner $c freq 0 lo [lindex [nq::argmin $x] 0] hi [lindex [nq::argmax $x] 0] in [dict get $v in_p]]
    }
    return [dict create lo [nq::pp_worst $rows lo min] hi [nq::pp_worst $rows hi max] rows $rows]
}

# ---- the RMS effect of the I/Q errors --------------------------------------------------------

# Ideal VGAs with real weights (wI, wQ) per state, solved so that wI I0 + wQ Q0 = exp(j k step)
# exactly with the reference I0, Q0 (typ, 19.0 GHz); applied with another I, Q: the 64 outputs'
# RMS phase and gain error by the specification's definitions (flow/lib/metrics.tcl).
proc nq::pp_weights {i0 q0 count step} {
    variable pp_pi
    lassign $i0 a c
    lassign $q0 b d
    set det [expr {$a * $d - $b * $c}]
    if {abs($det) < 1e-12 * [nq::cabs $i0] * [nq::cabs $q0]} { error "I and Q are parallel: no weights" }
    set w {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step * $pp_pi / 180.0}]
        set x [expr {cos($t)}]; set y [expr {sin($t)}]
        lappend w [list [expr {($d * $x - $b * $y) / $det}] [expr {(-$c * $x + $a * $y) / $det}]]
    }
    return $w
}

proc nq::pp_rms {weights i q step} {
    set ph {}
    set g {}
    foreach wt $weights {
        lassign $wt wi wq
        set o [list [expr {$wi * [lindex $i 0] + $wq * [lindex $q 0]}] [expr {$wi * [lindex $i 1] + $wq * [lindex $q 1]}]]
        lappend ph [nq::deg $o]
        lappend g [nq::db $o]
    }
    set p [nq::rms_phase_error $ph $step]
    set a [nq::rms_gain_error $g]
    return [dict create phase [dict get $p rms] gain [dict get $a rms]]
}

# rows -> rows with rms_phase, rms_gain added (reference: the row at corner typ, freq ref_f)
proc nq::pp_rms_rows {rows ref_f count step} {
    set ref ""
    foreach r $rows {
        if {[dict get $r corner] eq "typ" && abs([dict get $r freq] - $ref_f) < 1e-9} { set ref $r }
    }
    if {$ref eq ""} { error "no typ row at $ref_f GHz for the table's reference" }
    set w [nq::pp_weights [dict get $ref i] [dict get $ref q] $count $step]
    set out {}
    foreach r $rows {
        set e [nq::pp_rms $w [dict get $r i] [dict get $r q] $step]
        dict set r rms_phase [dict get $e phase]
        dict set r rms_gain [dict get $e gain]
        lappend out $r
    }
    return $out
}

# ---- ngspice: the slice's input impedance and the check decks -------------------------------

# Input impedance runs at every corner: dict corner -> {zh {..} zl {..}} (complex per frequency).
proc nq::pp_zin_runs {dir corners models slice cond bench workers} {
    set decks {}
    dict for {c row} $corners {
        dict set decks $c [dict create dir [file join $dir zin $c] deck [nq::pp_zin_deck $c $row $models $slice $cond $bench]]
    }
    set logs [nq::pp_run $decks $workers [dict get $bench run_timeout_s]]
    set out {}
    dict for {c row} $corners {
        set d [file join $dir zin $c]
        if {[catch {nq::pp_check_log $d [dict get $logs $c]} soa]} { nq::die $soa }
        if {$soa} { nq::die "$d: $soa HBTs beyond the model's SOA at the slice's bench bias" }
        dict set out $c [nq::pp_read_ac [file join $d zin.dat] {zh zl} [dict get $cond frequencies_GHz]]
    }
    return $out
}

# Check runs of one design at every corner: rows (as the hand rows, from ngspice's I, Q, Vin
# over the 1 V source) and dict corner -> {node -> DC volts}; the HBT SOA warning count.
proc nq::pp_check_runs {dir tag stages corners models slice cond bench workers} {
    set net [nq::pp_network $stages]
    set decks {}
    set title "RC-CR polyphase, [llength $stages] stage(s), loaded by four vga_slice inputs"
    dict for {c row} $corners {
        dict set decks $c [dict create dir [file join $dir $tag $c] deck [nq::pp_check_deck $title $net $c $row $models $slice $cond $bench]]
    }
    set logs [nq::pp_run $decks $workers [dict get $bench run_timeout_s]]
    set rows {}
    set dc {}
    set soa 0
    set freqs [dict get $cond frequencies_GHz]
    dict for {c row} $corners {
        set d [file join $dir $tag $c]
        if {[catch {nq::pp_check_log $d [dict get $logs $c]} n]} { nq::die $n }
        incr soa $n
        dict set dc $c [nq::pp_read_op [file join $d op.dat] [concat in_p in_n [dict get $net outputs]]]
        set ac [nq::pp_read_ac [file join $d ac.dat] {vi vq vin} $freqs]
        foreach f $freqs i [dict get $ac vi] q [dict get $ac vq] vin [dict get $ac vin] {
            lappend rows [nq::pp_row $c $f $i $q $vin]
        }
    }
    return [dict create rows $rows dc $dc soa $soa]
}

# Device deck (typ): one rppd and one cap_cmim of the chosen sizes as two-ports (port 1 driven,
# port 2 shorted): r11, r21 (rppd), c11, c21 (cap_cmim) = -i(source) per volt.
proc nq::pp_device_deck {row models cond rw rl cw cl} {
    set d "* the chosen rppd and cap_cmim as two-ports (y11, y21), corner res [dict get $row res], cap [dict get $row cap]\n"
    append d "* written by analysis/polyphase.tcl\n"
    foreach {lib col} {cornerRES.lib res cornerCAP.lib cap} { append d ".lib [file join $models $lib] [dict get $row $col]\n" }
    append d ".temp [dict get $cond temperature_C]\n"
    append d "XR a b 0 rppd w=[format %.4fu [expr {$rw * 1e6}]] l=[format %.4fu [expr {$rl * 1e6}]]\n"
    append d "Va a 0 dc 0 ac 1\nVb b 0 dc 0 ac 0\n"
    append d "XC c d cap_cmim w=[format %.4fu [expr {$cw * 1e6}]] l=[format %.4fu [expr {$cl * 1e6}]]\n"
    append d "Vc c 0 dc 0 ac 1\nVd d 0 dc 0 ac 0\n"
    set f [dict get $cond frequencies_GHz]
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append d "ac lin [llength $f] [lindex $f 0]G [lindex $f end]G\n"
    append d "let r11 = -i(va)\nlet r21 = -i(vb)\nlet c11 = -i(vc)\nlet c21 = -i(vd)\n"
    append d "wrdata dev.dat r11 r21 c11 c21\necho PP_DONE\n.endc\n.end\n"
    return $d
}

# Hand against ngspice, row by row: dict rows {corner freq dphase damp dloss} worst_phase worst_amp worst_loss
proc nq::pp_agreement {hand ng} {
    if {[llength $hand] != [llength $ng]} { error "agreement: [llength $hand] hand rows, [llength $ng] ngspice rows" }
    set out {}
    foreach h $hand n $ng {
        if {[dict get $h corner] ne [dict get $n corner] || [dict get $h freq] != [dict get $n freq]} {
            error "agreement: rows out of step ([dict get $h corner] [dict get $h freq] against [dict get $n corner] [dict get $n freq])"
        }
        lappend out [dict create corner [dict get $h corner] freq [dict get $h freq] \
                         dphase [expr {abs([nq::wrap180 [expr {[dict get $h phase] - [dict get $n phase]}]])}] \
                         damp [expr {abs([dict get $h amp] - [dict get $n amp])}] \
                         dloss [expr {abs([dict get $h loss] - [dict get $n loss])}]]
    }
    return [dict create rows $out phase [nq::pp_worst $out dphase max] amp [nq::pp_worst $out damp max] \
                loss [nq::pp_worst $out dloss max]]
}

# Is the agreement asked for met (worst phase and amplitude balance differences)?
proc nq::pp_agree_ok {agree} {
    variable pp_agree_phase_deg
    variable pp_agree_amp_db
    return [expr {[dict get $agree phase value] <= $pp_agree_phase_deg && [dict get $agree amp value] <= $pp_agree_amp_db}]
}

# ---- the section -----------------------------------------------------------------------------

proc nq::pp_c {z digits} {
    lassign $z re im
    set m [nq::f [expr {abs($im)}] $digits]
    set s [expr {$im < 0 && [string trim $m 0.] ne "" ? "-" : "+"}]
    return "[nq::f $re $digits] $s j$m"
}

# A table of rows: corner, f, phase(I)-phase(Q)-90, amplitude balance, loss, loss from the source
proc nq::pp_table {rows {rms 0}} {
    set t "| corner | f GHz | phase(I) - phase(Q) - 90 deg | 20 log10 abs(I/Q) dB | loss from pins dB | loss from source dB |"
    set u "|---|---|---|---|---|---|"
    if {$rms} { append t " RMS phase deg | RMS gain dB |"; append u "---|---|" }
    set t "$t\n$u\n"
    foreach r $rows {
        append t "| [dict get $r corner] | [nq::f [dict get $r freq] 1] | [nq::f [dict get $r phase] 3] | [nq::f [dict get $r amp] 4] | [nq::f [dict get $r loss] 3] | [nq::f [dict get $r src_loss] 3] |"
        if {$rms} { append t " [nq::f [dict get $r rms_phase] 3] | [nq::f [dict get $r rms_gain] 4] |" }
        append t "\n"
    }
    return $t
}

proc nq::pp_where {w} { return "[dict get $w corner], [nq::f [dict get $w freq] 1] GHz" }

proc nq::pp_worst_text {s} {
    set t "- worst phase balance [nq::f [dict get $s phase value] 3] deg ([nq::pp_where [dict get $s phase]]); "
    append t "worst amplitude balance [nq::f [dict get $s amp value] 4] dB ([nq::pp_where [dict get $s amp]]);\n"
    append t "  loss from the pins [nq::f [dict get $s loss_min value] 3] dB ([nq::pp_where [dict get $s loss_min]]) to "
    append t "[nq::f [dict get $s loss_max value] 3] dB ([nq::pp_where [dict get $s loss_max]]); "
    append t "worst loss from the source [nq::f [dict get $s src_max value] 3] dB ([nq::pp_where [dict get $s src_max]])\n"
    return $t
}

proc nq::pp_main {argv} {
    variable pp_limit_phase_deg
    variable pp_limit_amp_db
    variable pp_agree_phase_deg
    variable pp_agree_amp_db
    set o [nq::section_args $argv]
    set out [dict get $o out]
    set workers [dict get $o workers]
    set runs [file join $out runs]
    file delete -force $runs
    foreach f {section.md figures.tsv iq.tsv} { file delete [file join $out $f] }

    if {[catch {
        set models [nq::pp_models]
        set bench [nq::pp_bench]
        set cond [nq::pp_conditions]
        set corners [nq::pp_corners]
        set kits [dict create rppd [nq::pp_rppd_kit $models] cmim [nq::pp_cmim_kit $models]]
        set cv [nq::pp_corner_values $models $corners]
        set lim [nq::pp_kit_limits]
        set slice [nq::pp_slice]
    } err]} { nq::die $err }
    set freqs [dict get $cond frequencies_GHz]
    set fref [lindex $freqs [expr {[llength $freqs] / 2}]]
    set rsrc [dict get $cond reference_impedance_ohm]
    set step [dict get $cond phase_step_deg]
    set nstates [dict get $cond state_count]
    set grid [dict get $lim grid]
    set typ [dict get $cv typ]

    # the slice's input impedance
    set zin [nq::pp_zin_runs $runs $corners $models $slice $cond $bench $workers]

    # the pole search (hand model), at 150 ohm first; then R with those poles; then the poles again
    # near the first result at the chosen R
    set w_rppd 6e-6
    set s2 [nq::pp_pole_search 2 $kits $cv $zin $freqs $rsrc 150.0 $w_rppd 14.0 25.0]
    set rtab {}
    foreach R {100.0 125.0 150.0 175.0 200.0 250.0} {
        set s [nq::pp_summary [nq::pp_hand_rows [nq::pp_stages $kits $typ $R $w_rppd [dict get $s2 poles] 0] $kits $cv $zin $freqs $rsrc]]
        lappend rtab [list $R $s]
    }
    set R [nq::pp_pick_r $rtab]
    lassign [dict get $s2 poles] p1 p2
    set refine ""
    set nref 0
    foreach a {-2 -1 0 1 2} {
        foreach b {-2 -1 0 1 2} {
            set poles [list [expr {$p1 + 0.25 * $a}] [expr {$p2 + 0.25 * $b}]]
            set s [nq::pp_summary [nq::pp_hand_rows [nq::pp_stages $kits $typ $R $w_rppd $poles 0] $kits $cv $zin $freqs $rsrc]]
            incr nref
            set cand [dict create poles $poles phase [dict get $s phase value] src [dict get $s src_max value]]
            if {[nq::pp_better $cand $refine]} { set refine $cand }
        }
    }
    set poles2 [dict get $refine poles]
    set s1 [nq::pp_pole_search 1 $kits $cv $zin $freqs $rsrc $R $w_rppd 16.0 22.0]
    set poles1 [dict get $s1 poles]

    # drawn designs on the kit's grid
    set designs [dict create one [nq::pp_stages $kits $typ $R $w_rppd $poles1 $grid] \
                     two [nq::pp_stages $kits $typ $R $w_rppd $poles2 $grid]]
    foreach {k st} $designs {
        foreach s $st {
            lassign $s rw rl cw cl
            if {$rw < [dict get $lim rppd_minW] || $rl < [dict get $lim rppd_minL]} { nq::die "design $k: rppd $rw x $rl below the kit's minimum" }
            if {$cw < [dict get $lim cmim_minLW] || $cl < [dict get $lim cmim_minLW]} { nq::die "design $k: cap_cmim $cw x $cl below the kit's minimum" }
            set c [dict get [nq::pp_cmim [dict get $kits cmim] [dict get $typ cap_carea] $cw $cl] c]
            if {$c < [dict get $lim cmim_minC] || $c > [dict get $lim cmim_maxC]} { nq::die "design $k: cap_cmim of [nq::fmt $c] F outside the kit's range" }
        }
    }
    set hand {}
    set sum {}
    foreach {k st} $designs {
        dict set hand $k [nq::pp_rms_rows [nq::pp_hand_rows $st $kits $cv $zin $freqs $rsrc] $fref $nstates $step]
        dict set sum $k [nq::pp_summary [dict get $hand $k]]
    }
    # the stage count: the fewest stages that meet the block rows in the hand model
    if {[catch {nq::pp_choose_stages $sum} chosen]} { nq::die $chosen }

    # unequal loading (typ): I nodes at the highest weight's impedance, Q nodes at the lowest's, and the reverse
    set vn [nq::pp_valued [nq::pp_network [dict get $designs $chosen]] $kits $typ]
    set unequal {}
    foreach f $freqs zh [dict get $zin typ zh] zl [dict get $zin typ zl] {
        set a [list [expr {[lindex $zh 0] / 4.0}] [expr {[lindex $zh 1] / 4.0}]]
        set b [list [expr {[lindex $zl 0] / 4.0}] [expr {[lindex $zl 1] / 4.0}]]
        set r0 [nq::pp_solve $vn [expr {$f * 1e9}] $a $rsrc]
        set b0 [nq::pp_balance [dict get $r0 i] [dict get $r0 q] [dict get $r0 vin]]
        foreach {zi zq tag} [list $a $b "I high, Q low" $b $a "I low, Q high"] {
            set r [nq::pp_solve $vn [expr {$f * 1e9}] $zi $rsrc $zq]
            set bb [nq::pp_balance [dict get $r i] [dict get $r q] [dict get $r vin]]
            lappend unequal [dict create corner $tag freq $f dphase [expr {abs([dict get $bb phase] - [dict get $b0 phase])}] \
                                 damp [expr {abs([dict get $bb amp] - [dict get $b0 amp])}] phase_imb [dict get $bb phase_imb] amp_imb [dict get $bb amp_imb]]
        }
    }

    # the chosen devices as two-ports at typ: ngspice against the hand model
    set st0 [lindex [dict get $designs $chosen] 0]
    lassign $st0 drw drl dcw dcl
    set ddir [file join $runs device]
    nq::pp_run [dict create dev [dict create dir $ddir deck [nq::pp_device_deck [dict get $corners typ] $models $cond $drw $drl $dcw $dcl]]] 1 [dict get $bench run_timeout_s]
    if {[catch {nq::pp_check_log $ddir [nq::slurp [file join $ddir run.log]]} err]} { nq::die $err }
    set dev [nq::pp_read_ac [file join $ddir dev.dat] {r11 r21 c11 c21} $freqs]
    set rr [nq::pp_rppd [dict get $kits rppd] [dict get $typ rsh_rppd] $drw $drl]
    set cc [nq::pp_cmim [dict get $kits cmim] [dict get $typ cap_carea] $dcw $dcl]
    set devrows {}
    foreach f $freqs r11 [dict get $dev r11] r21 [dict get $dev r21] c11 [dict get $dev c11] c21 [dict get $dev c21] {
        set w [expr {2.0 * acos(-1) * $f * 1e9}]
        lassign [nq::pp_rppd_y [expr {[dict get $rr r] - 2.0 * [dict get $rr rend]}] [dict get $rr rend] [dict get $rr cend] $w] h11 h21
        set t11 [list [expr {1.0 / [dict get $rr r]}] [expr {$w * [dict get $rr cend]}]]
        set t21 [list [expr {-1.0 / [dict get $rr r]}] 0.0]
        set y [nq::cdiv {1.0 0.0} [list [dict get $cc rs] [expr {-1.0 / ($w * [dict get $cc c])}]]]
        set k11 $y
        set k21 [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
        foreach {name h n t} [list rppd_y11 $h11 $r11 $t11 rppd_y21 $h21 $r21 $t21 cmim_y11 $k11 $c11 "" cmim_y21 $k21 $c21 ""] {
            set e [expr {[nq::cabs [nq::csub $h $n]] / [nq::cabs $n]}]
            set et [expr {$t eq "" ? "" : [nq::cabs [nq::csub $t $n]] / [nq::cabs $n]}]
            lappend devrows [dict create corner $name freq $f hand $h ng $n err $e terr $et]
        }
    }
    set dworst [nq::pp_worst $devrows err max]

    # ngspice check of both designs at every corner
    set ng {}
    set agree {}
    foreach {k st} $designs {
        set r [nq::pp_check_runs $runs check_$k $st $corners $models $slice $cond $bench $workers]
        if {[dict get $r soa]} { nq::die "design $k: [dict get $r soa] HBT SOA warnings in the check runs" }
        dict set r rows [nq::pp_rms_rows [dict get $r rows] $fref $nstates $step]
        dict set ng $k $r
        dict set agree $k [nq::pp_agreement [dict get $hand $k] [dict get $r rows]]
    }
    set ok 1
    foreach k {one two} { if {![nq::pp_agree_ok [dict get $agree $k]]} { set ok 0 } }
    # the same comparison with the end capacitance at the terminals
    set nq::pp_rppd_caps terminals
    set alt {}
    foreach {k st} $designs {
        dict set alt $k [nq::pp_agreement [nq::pp_hand_rows $st $kits $cv $zin $freqs $rsrc] [dict get $ng $k rows]]
    }
    set nq::pp_rppd_caps inner

    # ---- section.md
    set st [dict get $designs $chosen]
    set nst [llength $st]
    set md "## I/Q generator poles (RC-CR polyphase)\n\n"
    append md "Made by `tclsh analysis/polyphase.tcl --out build/analysis/polyphase --workers 2`: the kit's ngspice corner and device\n"
    append md "libraries, cells/vga_slice at cells/vga_slice/bench.tsv, spec/operating.tsv and spec/corners.tsv. Decks (one per corner)\n"
    append md "under build/analysis/polyphase/runs/. The hand model is a nodal solve of ideal R and C elements with the kit's values.\n\n"
    append md "### Network, source, load and conventions\n\n"
    append md "- Stage k has four outputs; output i takes rppd from input i and cap_cmim from input i-1 (mod 4). Stage 1's inputs 0 and 1\n"
    append md "  are in_p, 2 and 3 are in_n (the differential input on two adjacent inputs); stage k+1 takes stage k's outputs.\n"
    append md "  I = out1 - out3, Q = out0 - out2 of the last stage. Sign convention: Q lags I; phase balance = abs(phase(I) - phase(Q) - 90 deg),\n"
    append md "  amplitude balance = abs(20 log10(abs(I)/abs(Q))). Loss from the pins = -20 log10(abs(I)/abs(Vin)), Vin the differential voltage at\n"
    append md "  the polyphase's input pins; loss from the source = -20 log10(abs(2 I / Vemf)) (0 dB = the voltage the source puts on a\n"
    append md "  matched 100 ohm load).\n"
    append md "- Source: the behavioural balun (ideal, a bench element): a differential source of $rsrc ohm a side, input common mode\n"
    append md "  [dict get $bench vin_cm_V] V (cells/vga_slice/bench.tsv vin_cm_V); the common mode reaches the bases through the resistors.\n"
    append md "- Load: four slice input pairs, two on I and two on Q (design-probes.md). Assumed wiring: the I+ VGA takes (I+, I-), the I- VGA\n"
    append md "  (I-, I+), the same for Q, so each output node carries one base of two slices in differential mode: Zload = Zdiff / 4, Zdiff\n"
    append md "  the slice's differential input impedance. All four slices at the highest weight (vctl [nq::f [nq::pp_vctl $bench hi] 2] V), straight select, each on its\n"
    append md "  own rppd loads (the core's shared loads are not modelled). The hand model uses Zdiff from ngspice; the check decks use the\n"
    append md "  four slices as transistors.\n\n"

    append md "### Kit values read\n\n"
    append md "| corner | cornerRES section | rsh_rppd ohm/sq | cornerCAP section | cap_carea fF/um2 | cap_cpara |\n|---|---|---|---|---|---|\n"
    dict for {c v} $cv {
        append md "| $c | [dict get $v res] | [nq::f [dict get $v rsh_rppd] 1] | [dict get $v cap] | [nq::f [expr {[dict get $v cap_carea] * 1e15}] 4] | [nq::f [dict get $v cap_cpara] 2] |\n"
    }
    set rk [dict get $kits rppd]
    set rp [dict get $rk params]
    set ck [dict get $kits cmim]
    append md "\nFrom resistors_mod.lib (rppd): weff = [dict get $rp weff] (subcircuit) plus the model card's xw = [nq::f [dict get $rk xw] 4] um;\n"
    append md "leff = l (b = 0); end resistance rz = [dict get $rp rz] per end (rzspec = [dict get $rp rzspec]); end capacitance to the substrate\n"
    append md "cax * a + cpx * p at each end of the body, behind the end resistance (cax = [dict get $rp cax] F/um2, cpx = [dict get $rp cpx] F/um,\n"
    append md "a = [dict get $rp a0], p = [dict get $rp p0], lhead = [dict get $rp lhead]; the placement is r3_cmc's:\n"
    append md "the device check below matches it; with the capacitance at the terminals instead, the hand model differs from\n"
    append md "the ngspice check below by up to [nq::f [dict get $alt one amp value] 4] dB (one stage) and [nq::f [dict get $alt two amp value] 4] dB (two stages) in amplitude balance and\n"
    append md "[nq::f [dict get $alt one phase value] 3] / [nq::f [dict get $alt two phase value] 3] deg in phase balance: the hand model was corrected to r3_cmc's placement). From capacitors_mod.lib (cap_cmim): C = cap_carea w l + CJSW 2 (w + l) with CJSW =\n"
    append md "[nq::f [expr {[dict get $ck cjsw] * 1e18}] 1] aF/um (not a corner parameter), series [nq::f [expr {[dict get $ck rs] * 1e3}] 1] mohm; cap_cpara is read but cap_cmim does not use it\n"
    append md "(only the kit's cparasitic subcircuit does). Kit limits (KLayout PCell technology file): rppd w, l >= [nq::f [expr {[dict get $lim rppd_minW] * 1e6}] 2] um,\n"
    append md "cap_cmim w, l >= [nq::f [expr {[dict get $lim cmim_minLW] * 1e6}] 2] um and C [nq::f [expr {[dict get $lim cmim_minC] * 1e15}] 0] fF to [nq::f [expr {[dict get $lim cmim_maxC] * 1e12}] 0] pF, grid [nq::f $grid 3] um.\n\n"

    append md "### Device check (typ): the chosen rppd and cap_cmim (stage 1) as two-ports\n\n"
    append md "| two-port term | f GHz | hand model mS | ngspice mS | difference % | with the end capacitance at the terminals % |\n|---|---|---|---|---|---|\n"
    foreach r $devrows {
        set tt [expr {[dict get $r terr] eq "" ? "-" : [nq::f [expr {100.0 * [dict get $r terr]}] 3]}]
        set h [list [expr {1e3 * [lindex [dict get $r hand] 0]}] [expr {1e3 * [lindex [dict get $r hand] 1]}]]
        set n [list [expr {1e3 * [lindex [dict get $r ng] 0]}] [expr {1e3 * [lindex [dict get $r ng] 1]}]]
        append md "| [dict get $r corner] | [nq::f [dict get $r freq] 1] | [nq::pp_c $h 5] | [nq::pp_c $n 5] | [nq::f [expr {100.0 * [dict get $r err]}] 3] | $tt |\n"
    }
    append md "\nLargest difference [nq::f [expr {100.0 * [dict get $dworst value]}] 3] % ([dict get $dworst corner], [nq::f [dict get $dworst freq] 1] GHz).\n\n"
    append md "### Load: the slice's differential input impedance (ngspice, each corner)\n\n"
    append md "| corner | Zdiff 17.8 GHz ohm | Zdiff 19.0 GHz ohm | Zdiff 20.2 GHz ohm | Zdiff lowest weight 19.0 GHz ohm | Zload = Zdiff/4 at 19.0 GHz as C fF |\n|---|---|---|---|---|---|\n"
    set mid [expr {[llength $freqs] / 2}]
    dict for {c z} $zin {
        set zh [dict get $z zh]
        set zm [lindex $zh $mid]
        set cl [expr {-4.0 / (2.0 * acos(-1) * $fref * 1e9 * [lindex $zm 1]) * 1e15}]
        append md "| $c | [nq::pp_c [lindex $zh 0] 1] | [nq::pp_c $zm 1] | [nq::pp_c [lindex $zh 2] 1] | [nq::pp_c [lindex [dict get $z zl] $mid] 1] | [nq::f $cl 2] |\n"
    }
    set wu [nq::pp_worst $unequal dphase max]
    set wa [nq::pp_worst $unequal damp max]
    append md "\nThe load moves with the weight: with the I nodes at the highest weight's impedance and the Q nodes at the lowest's (or the\n"
    append md "reverse), typ, the chosen design's phase balance moves by up to [nq::f [dict get $wu value] 3] deg ([dict get $wu corner], [nq::f [dict get $wu freq] 1] GHz) and the amplitude\n"
    append md "balance by up to [nq::f [dict get $wa value] 4] dB ([dict get $wa corner], [nq::f [dict get $wa freq] 1] GHz): a state-dependent I/Q error that the tables below leave out.\n\n"

    append md "### Pole placement and R (hand model)\n\n"
    append md "Pole search at R = 150 ohm (typ), rppd w = [nq::f [expr {$w_rppd * 1e6}] 1] um: the pole frequencies (nominal 1/(2 pi R C) at typ) that minimise the worst\n"
    append md "phase balance over all [dict size $corners] corners and [llength $freqs] frequencies (ties within 0.005 deg to the lower loss from the source). Two stages: 1 GHz\n"
    append md "grid over 14..25 GHz with f1 < f2, then 0.25 GHz steps within 1 GHz of the best ([dict get $s2 count] candidates); lower pole first (the\n"
    append md "other order gives the same balance and more loss, see below). Then R (typ) over the list below with those poles, chosen\n"
    append md "for the least worst loss from the source; then the two poles again in 0.25 GHz steps within 0.5 GHz at that R ($nref\n"
    append md "candidates). One stage: 0.25 GHz steps over 16..22 GHz at that R.\n\n"
    append md "| R ohm | worst phase balance deg | worst loss from pins dB | worst loss from source dB |\n|---|---|---|---|\n"
    foreach rr $rtab {
        lassign $rr rv s
        append md "| [nq::f $rv 0] | [nq::f [dict get $s phase value] 3] | [nq::f [dict get $s loss_max value] 3] | [nq::f [dict get $s src_max value] 3] |\n"
    }
    # the other order, for the record
    set rev [nq::pp_summary [nq::pp_hand_rows [nq::pp_stages $kits $typ $R $w_rppd [lreverse $poles2] 0] $kits $cv $zin $freqs $rsrc]]
    append md "\nChosen: R = [nq::f $R 0] ohm; one stage at [nq::f [lindex $poles1 0] 2] GHz; two stages at [nq::f [lindex $poles2 0] 2] then [nq::f [lindex $poles2 1] 2] GHz.\n"
    append md "The reverse order ([nq::f [lindex $poles2 1] 2] then [nq::f [lindex $poles2 0] 2] GHz): worst phase [nq::f [dict get $rev phase value] 3] deg, loss from the pins up to\n"
    append md "[nq::f [dict get $rev loss_max value] 3] dB against [nq::f [dict get $sum two loss_max value] 3] dB.\n\n"

    foreach k {one two} title {"One stage" "Two stages"} {
        set d [dict get $designs $k]
        append md "### $title (drawn sizes; hand model)\n\n"
        set i 0
        foreach s $d {
            incr i
            lassign $s rw rl cw cl
            set r [nq::pp_rppd [dict get $kits rppd] [dict get $typ rsh_rppd] $rw $rl]
            set c [nq::pp_cmim [dict get $kits cmim] [dict get $typ cap_carea] $cw $cl]
            append md "- stage $i: rppd w=[nq::f [expr {$rw * 1e6}] 3]u l=[nq::f [expr {$rl * 1e6}] 3]u ([nq::f [dict get $r r] 2] ohm typ, [nq::f [expr {[dict get $r cend] * 1e15}] 3] fF to the substrate\n"
            append md "  at each end), cap_cmim w=[nq::f [expr {$cw * 1e6}] 3]u l=[nq::f [expr {$cl * 1e6}] 3]u ([nq::f [expr {[dict get $c c] * 1e15}] 2] fF typ); pole\n"
            append md "  [nq::f [expr {1.0 / (2.0 * acos(-1) * [dict get $r r] * [dict get $c c]) / 1e9}] 3] GHz at typ\n"
        }
        append md "\n[nq::pp_table [dict get $hand $k]]\n"
        append md [nq::pp_worst_text [dict get $sum $k]]
        set met [expr {[dict get $sum $k phase value] <= $pp_limit_phase_deg && [dict get $sum $k amp value] <= $pp_limit_amp_db}]
        append md "- block rows (phase balance <= [nq::f $pp_limit_phase_deg 1] deg, amplitude balance <= [nq::f $pp_limit_amp_db 1] dB): [expr {$met ? "met" : "NOT met"}] in the hand model\n\n"
    }

    # choice
    set area 0.0
    foreach s $st {
        lassign $s rw rl cw cl
        set area [expr {$area + 4.0 * ($rw * $rl + $cw * $cl) * 1e12}]
    }
    set rtyp [dict get [nq::pp_rppd [dict get $kits rppd] [dict get $typ rsh_rppd] [lindex $st 0 0] [lindex $st 0 1]] r]
    append md "### Choice\n\n"
    append md "[expr {$chosen eq "two" ? "Two stages" : "One stage"}]: the fewest stages that meet both block rows at every corner and frequency in the hand model"
    if {$chosen eq "two"} {
        append md "\n(one stage reaches [nq::f [dict get $sum one phase value] 2] deg at [nq::pp_where [dict get $sum one phase]], the RC corners moving its single pole)"
    }
    append md ".\n[expr {4 * $nst}] rppd w=[nq::f [expr {[lindex $st 0 0] * 1e6}] 3]u l=[nq::f [expr {[lindex $st 0 1] * 1e6}] 3]u ([nq::f $rtyp 2] ohm typ); "
    set i 0
    foreach s $st {
        incr i
        append md "4 cap_cmim w=l=[nq::f [expr {[lindex $s 2] * 1e6}] 3]u (stage $i); "
    }
    set rr0 [nq::pp_rppd [dict get $kits rppd] [dict get $typ rsh_rppd] [lindex $st 0 0] [lindex $st 0 1]]
    set cfr {}
    foreach sg $st {
        lappend cfr [expr {100.0 * [dict get $rr0 cend] / [dict get [nq::pp_cmim [dict get $kits cmim] [dict get $typ cap_carea] [lindex $sg 2] [lindex $sg 3]] c]}]
    }
    append md "drawn device area (sum of w x l,\ncontact heads and spacing not included) [nq::f $area 1] um2. rppd w = [nq::f [expr {$w_rppd * 1e6}] 1] um is design-probes.md's width, not searched:\n"
    append md "the model card's absolute mismatch sigma of w and l (smm_w [nq::f [dict get $rk smm_w] 3] um, smm_l [nq::f [dict get $rk smm_l] 3] um) is\n"
    append md "[nq::f [expr {100.0 * [dict get $rk smm_w] / ([lindex $st 0 0] * 1e6)}] 2] % of w and [nq::f [expr {100.0 * [dict get $rk smm_l] / ([lindex $st 0 1] * 1e6)}] 2] % of l; each end's capacitance to the substrate is\n"
    append md "[join [lmap x $cfr {nq::f $x 1}] { and }] % of the stages' capacitors (it is in the hand model and the decks).\n\n"

    # common mode
    append md "### Output common mode (ngspice op of the check decks, chosen design)\n\n"
    append md "| corner | input pins V | outputs min V | outputs max V |\n|---|---|---|---|\n"
    set cm [nq::pp_cm [dict get $ng $chosen dc] [dict get [nq::pp_network $st] outputs]]
    foreach r [dict get $cm rows] {
        append md "| [dict get $r corner] | [nq::f [dict get $r in] 4] | [nq::f [dict get $r lo] 4] | [nq::f [dict get $r hi] 4] |\n"
    }
    set cmlo [dict get $cm lo]
    set cmhi [dict get $cm hi]
    append md "\niq_out_cm_min_V [nq::f [dict get $cmlo value] 4] ([dict get $cmlo corner]), iq_out_cm_max_V [nq::f [dict get $cmhi value] 4] ([dict get $cmhi corner]): the\n"
    append md "bench's [dict get $bench vin_cm_V] V less the base currents' drop in the source and the resistors. HBT SOA warnings in the check runs: 0.\n\n"

    # agreement
    append md "### Hand model against ngspice (kit rppd and cap_cmim, four vga_slice instances as loads)\n\n"
    append md "| design | corner | f GHz | phase balance hand deg | ngspice deg | difference deg | amplitude hand dB | ngspice dB | difference dB | loss hand dB | ngspice dB | difference dB |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach k {one two} {
        foreach h [dict get $hand $k] n [dict get $ng $k rows] a [dict get $agree $k rows] {
            append md "| $k | [dict get $h corner] | [nq::f [dict get $h freq] 1] | [nq::f [dict get $h phase] 3] | [nq::f [dict get $n phase] 3] | [nq::f [dict get $a dphase] 4] |"
            append md " [nq::f [dict get $h amp] 4] | [nq::f [dict get $n amp] 4] | [nq::f [dict get $a damp] 5] | [nq::f [dict get $h loss] 3] | [nq::f [dict get $n loss] 3] | [nq::f [dict get $a dloss] 3] |\n"
        }
    }
    append md "\n"
    foreach k {one two} {
        set a [dict get $agree $k]
        append md "- $k: largest differences [nq::f [dict get $a phase value] 4] deg ([nq::pp_where [dict get $a phase]]), [nq::f [dict get $a amp value] 5] dB amplitude\n"
        append md "  ([nq::pp_where [dict get $a amp]]), [nq::f [dict get $a loss value] 3] dB loss ([nq::pp_where [dict get $a loss]])\n"
    }
    append md "- asked: within [nq::f $pp_agree_phase_deg 1] deg and [nq::f $pp_agree_amp_db 1] dB: [expr {$ok ? "met" : "NOT met"}]\n\n"

    # RMS
    append md "### RMS effect of the I/Q errors (one table for all)\n\n"
    append md "Ideal VGAs with real weights: for state k the weights (wI, wQ) solve wI I0 + wQ Q0 = exp(j k [nq::f $step 3] deg) exactly with\n"
    append md "the typ, [nq::f $fref 1] GHz I0 and Q0 (cos/sin compensated for the typ I/Q error); the same weights are applied with each corner's\n"
    append md "and frequency's I and Q; RMS phase and gain error of the $nstates states by the specification's definitions\n"
    append md "(nq::rms_phase_error, nq::rms_gain_error of flow/lib/metrics.tcl). Chosen design, ngspice I and Q:\n\n"
    append md [nq::pp_table [dict get $ng $chosen rows] 1]
    set rp_ng [nq::pp_worst [dict get $ng $chosen rows] rms_phase max]
    set rg_ng [nq::pp_worst [dict get $ng $chosen rows] rms_gain max]
    set rp_h [nq::pp_worst [dict get $hand $chosen] rms_phase max]
    set rg_h [nq::pp_worst [dict get $hand $chosen] rms_gain max]
    set rp_1 [nq::pp_worst [dict get $hand one] rms_phase max]
    set rg_1 [nq::pp_worst [dict get $hand one] rms_gain max]
    append md "\nWorst (chosen design): ngspice [nq::f [dict get $rp_ng value] 3] deg ([nq::pp_where $rp_ng]), [nq::f [dict get $rg_ng value] 4] dB ([nq::pp_where $rg_ng]);\n"
    append md "hand model [nq::f [dict get $rp_h value] 3] deg, [nq::f [dict get $rg_h value] 4] dB. One stage (hand): [nq::f [dict get $rp_1 value] 3] deg ([nq::pp_where $rp_1]),\n"
    append md "[nq::f [dict get $rg_1 value] 4] dB ([nq::pp_where $rg_1]). Against rms_phase_error <= 4.2 deg and rms_gain_error <= 1.46 dB these are the I/Q\n"
    append md "generator's share alone (ideal VGAs, no quantisation, no mismatch).\n"
    nq::spit [file join $out section.md] $md
    if {!$ok} {
        nq::die "hand model and ngspice differ by more than $pp_agree_phase_deg deg or $pp_agree_amp_db dB (see section.md) and no correction is stated"
    }

    # ---- iq.tsv (ngspice, chosen design, typ/slow/fast)
    set t "corner\tfreq_GHz\ti_re\ti_im\tq_re\tq_im\n"
    foreach r [dict get $ng $chosen rows] {
        if {[dict get $r corner] ni {typ slow fast}} continue
        lassign [nq::cdiv [dict get $r i] [dict get $r vin]] ir ii
        lassign [nq::cdiv [dict get $r q] [dict get $r vin]] qr qi
        append t [join [list [dict get $r corner] [nq::f [dict get $r freq] 1] [format %.9g $ir] [format %.9g $ii] [format %.9g $qr] [format %.9g $qi]] \t] \n
    }
    nq::spit [file join $out iq.tsv] $t

    # ---- figures.tsv
    set s [dict get $sum $chosen]
    set sng [nq::pp_summary [dict get $ng $chosen rows]]
    set a [dict get $agree $chosen]
    set figs {}
    lappend figs [list stages $nst 1 "RC-CR polyphase stages ($chosen); hand model picks the fewest that meet the block rows"]
    lappend figs [list r_ohm [format %.6g $rtyp] ohm "every stage, typ, from the drawn rppd"]
    lappend figs [list rppd_w_um [format %.6g [expr {[lindex $st 0 0] * 1e6}]] um "every rppd"]
    lappend figs [list rppd_l_um [format %.6g [expr {[lindex $st 0 1] * 1e6}]] um "every rppd"]
    set i 0
    foreach sg $st {
        incr i
        set c [nq::pp_cmim [dict get $kits cmim] [dict get $typ cap_carea] [lindex $sg 2] [lindex $sg 3]]
        lappend figs [list c_fF_stage$i [format %.6g [expr {[dict get $c c] * 1e15}]] fF "stage $i, typ, from the drawn cap_cmim"]
        lappend figs [list cmim_w_um_stage$i [format %.6g [expr {[lindex $sg 2] * 1e6}]] um "stage $i"]
        lappend figs [list cmim_l_um_stage$i [format %.6g [expr {[lindex $sg 3] * 1e6}]] um "stage $i"]
        lappend figs [list pole_GHz_stage$i [format %.6g [lindex [expr {$chosen eq "two" ? $poles2 : $poles1}] [expr {$i - 1}]]] GHz "stage $i, nominal 1/(2 pi R C) of the search"]
    }
    lappend figs [list rppd_count [expr {4 * $nst}] 1 "rppd devices"]
    lappend figs [list cmim_count [expr {4 * $nst}] 1 "cap_cmim devices"]
    lappend figs [list phase_balance_worst_deg [format %.6g [dict get $s phase value]] deg "hand model, [nq::pp_where [dict get $s phase]]"]
    lappend figs [list amplitude_balance_worst_dB [format %.6g [dict get $s amp value]] dB "hand model, [nq::pp_where [dict get $s amp]]"]
    lappend figs [list loss_worst_dB [format %.6g [dict get $s loss_max value]] dB "hand model, from the input pins, [nq::pp_where [dict get $s loss_max]]"]
    lappend figs [list loss_best_dB [format %.6g [dict get $s loss_min value]] dB "hand model, from the input pins, [nq::pp_where [dict get $s loss_min]]"]
    lappend figs [list loss_from_source_worst_dB [format %.6g [dict get $s src_max value]] dB "hand model, -20 log10 abs(2 I / Vemf), [nq::pp_where [dict get $s src_max]]"]
    lappend figs [list phase_balance_worst_ngspice_deg [format %.6g [dict get $sng phase value]] deg "ngspice check, [nq::pp_where [dict get $sng phase]]"]
    lappend figs [list amplitude_balance_worst_ngspice_dB [format %.6g [dict get $sng amp value]] dB "ngspice check, [nq::pp_where [dict get $sng amp]]"]
    lappend figs [list iq_out_cm_min_V [format %.6g [dict get $cmlo value]] V "ngspice op, [dict get $cmlo corner]"]
    lappend figs [list iq_out_cm_max_V [format %.6g [dict get $cmhi value]] V "ngspice op, [dict get $cmhi corner]"]
    lappend figs [list hand_vs_ngspice_phase_worst_deg [format %.6g [dict get $a phase value]] deg "[nq::pp_where [dict get $a phase]]"]
    lappend figs [list hand_vs_ngspice_amp_worst_dB [format %.6g [dict get $a amp value]] dB "[nq::pp_where [dict get $a amp]]"]
    lappend figs [list hand_vs_ngspice_loss_worst_dB [format %.6g [dict get $a loss value]] dB "[nq::pp_where [dict get $a loss]]"]
    lappend figs [list rms_phase_from_iq_worst_deg [format %.6g [dict get $rp_ng value]] deg "ngspice I/Q, ideal VGAs, table exact at typ $fref GHz, [nq::pp_where $rp_ng]"]
    lappend figs [list rms_gain_from_iq_worst_dB [format %.6g [dict get $rg_ng value]] dB "ngspice I/Q, ideal VGAs, table exact at typ $fref GHz, [nq::pp_where $rg_ng]"]
    lappend figs [list phase_balance_unequal_load_deg [format %.6g [dict get $wu value]] deg "typ, change with I and Q loaded at the highest/lowest weight's impedance"]
    lappend figs [list amplitude_balance_unequal_load_dB [format %.6g [dict get $wa value]] dB "typ, change with I and Q loaded at the highest/lowest weight's impedance"]
    lappend figs [list device_area_um2 [format %.6g $area] um2 "sum of w x l of the polyphase's rppd and cap_cmim"]
    lappend figs [list one_stage_phase_balance_worst_deg [format %.6g [dict get $sum one phase value]] deg "hand model, [nq::pp_where [dict get $sum one phase]]"]
    nq::write_figures $out $figs
    puts "polyphase: $chosen stage(s), R [nq::f $rtyp 2] ohm, worst phase [nq::f [dict get $s phase value] 3] deg, amplitude [nq::f [dict get $s amp value] 4] dB, hand vs ngspice [nq::f [dict get $a phase value] 3] deg / [nq::f [dict get $a amp value] 4] dB"
}

if {[info exists argv0] && [file tail $argv0] eq "polyphase.tcl"} {
    nq::pp_main $argv
}
