# stack.tcl: hand analysis, issue 5 section e: the 2.5 V stack of the chosen interface.
#   tclsh analysis/stack.tcl --out build/analysis/stack [--workers N]
# Every HBT's VCE, VBE, VBC (forward base-collector bias too) at codes 255 and 0 of the
# chosen interface (analysis/dac.tcl: complementary DAC, 5 uA LSB, Nx=1 replica pair), both
# selects, typ/slow/fast, at the input common modes the I/Q generator delivers (figures
# iq_out_cm_min_V and iq_out_cm_max_V of the polyphase section: required, never defaulted);
# every MOSFET's VGS, VGD, VDS, VDB, VSB against the limits of its model card (the slice's
# mirror and the transistor-level DAC at its output compliance); the gain at 19 GHz against the
# input HBTs' forward base-collector bias (quasi-saturation) at a few input common modes; the
# input common-mode window (tail in saturation, input HBT's base-collector below 0.5 V forward).
# Test-only environment variables: those of analysis/dac.tcl. The polyphase figures are read from
# the polyphase folder beside --out (analysis/lib.tcl), so a test plants its own.
set ::nq_lib_only 1
source [file join [file dirname [info script]] dac.tcl]
unset ::nq_lib_only

namespace eval nq::stack {
    variable codes {255 0}
    variable lsb 5.0
    variable qsat_cms {1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50}
    variable sweep {0.95 1.6 0.005}
    variable bcf_limit 0.5
}

# The I/Q generator's output common modes {min max}: an absent figure is an error.
# (the polyphase folder beside this section's own, analysis/lib.tcl)
proc nq::stack::input_cm {} {
    set lo [nq::analysis_figure polyphase iq_out_cm_min_V]
    set hi [nq::analysis_figure polyphase iq_out_cm_max_V]
    if {$lo > $hi} { error "polyphase figures: iq_out_cm_min_V $lo above iq_out_cm_max_V $hi" }
    return [list $lo $hi]
}

# The input common mode where a sampled quantity crosses a level, by linear interpolation
# between sweep points: dir rise (the first point where y >= level, coming from below) or
# fall (the last point where y <= level before it goes above). xs ascending. Returns "" when
# the level is never reached inside the sweep in that sense.
proc nq::stack::crossing {xs ys level mode} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} { error "crossing: [llength $xs] x and [llength $ys] y values" }
    if {$mode eq "rise"} {
        if {[lindex $ys 0] >= $level} { return [lindex $xs 0] }
        for {set i 1} {$i < $n} {incr i} {
            set y0 [lindex $ys $i-1]; set y1 [lindex $ys $i]
            if {$y1 >= $level} {
                set x0 [lindex $xs $i-1]; set x1 [lindex $xs $i]
                return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            }
        }
        return ""
    }
    if {[lindex $ys 0] > $level} { return "" }
    for {set i 1} {$i < $n} {incr i} {
        set y0 [lindex $ys $i-1]; set y1 [lindex $ys $i]
        if {$y1 > $level} {
            set x0 [lindex $xs $i-1]; set x1 [lindex $xs $i]
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    return [lindex $xs end]
}

# The window over corners: low = the largest of the corners' low ends, high = the least of
# their high ends; bycorner: corner -> {low high}. Every one of typ, slow, fast must be there.
proc nq::stack::window {bycorner} {
    foreach c {typ slow fast} {
        if {![dict exists $bycorner $c]} { error "corner $c missing from the common-mode window" }
    }
    set lows {}; set highs {}
    foreach c {typ slow fast} { lassign [dict get $bycorner $c] l h; lappend lows $l; lappend highs $h }
    lassign [nq::argmax $lows] lo ilo
    lassign [nq::argmin $highs] hi ihi
    return [list $lo [lindex {typ slow fast} $ilo] $hi [lindex {typ slow fast} $ihi]]
}

# One common-mode sweep file of instance i: {cm-values tail-saturation-margins input-b-c-forward};
# a missing, NaN or truncated file ends the section.
proc nq::stack::read_sweep {p i} {
    set d [nq::read_wrdata $p 0]
    set xs [dict get $d scale]
    lassign $nq::stack::sweep slo shi sst
    set npts [expr {int(round(($shi - $slo) / $sst)) + 1}]
    if {[llength $xs] != $npts} { nq::die "$p: [llength $xs] sweep points, $npts expected (truncated?)" }
    set marg {}; set bc {}
    foreach t [nq::get $d tail_$i $p] s [nq::get $d vdss_$i $p] bp [nq::get $d vbcp_$i $p] bn [nq::get $d vbcn_$i $p] {
        lappend marg [expr {$t - $s}]
        lappend bc [expr {max($bp, $bn)}]
    }
    return [list $xs $marg $bc]
}

proc nq::stack::main {argv} {
    set o [nq::section_args $argv]
    set out [file normalize [dict get $o out]]
    set workers [dict get $o workers]
    foreach f {section.md figures.tsv} { file delete [file join $out $f] }
    set runs [file join $out runs]
    file delete -force $runs
    if {[catch {
        set cms [nq::stack::input_cm]
        set corners [nq::dac::corners]
        set bench [nq::dac::bench]
        set cond [nq::dac::operating]
        set limits [nq::dac::soa_limits]
    } err]} { nq::die $err }
    set lsb $nq::stack::lsb
    set nx [nq::dac::nxof $lsb]
    set subs [nq::dac::interface_subs]

    # stage 1: SOA decks (corner x select; codes x input common modes), quasi-saturation decks,
    # common-mode sweeps
    set jobs {}
    set soajobs {}
    foreach corner {typ slow fast} {
        foreach sel $nq::dac::selects {
            set inst {}
            foreach c $nq::stack::codes { foreach cm $cms { lappend inst [dict create code $c cm $cm] } }
            set spec [dict create attempt ci lsb_uA $lsb nx $nx corner $corner select $sel \
                          corners $corners bench $bench cond $cond vb2_fixed 0]
            set id soa_${corner}_$sel
            lappend jobs [dict create id $id dir [file join $runs $id] deck [nq::dac::interface_deck $spec $inst]]
            lappend soajobs [dict create id $id spec $spec inst $inst corner $corner sel $sel]
        }
        set inst {}
        foreach cm $nq::stack::qsat_cms { lappend inst [dict create code 255 cm $cm] }
        set spec [dict create attempt ci lsb_uA $lsb nx $nx corner $corner select straight \
                      corners $corners bench $bench cond $cond vb2_fixed 0]
        lappend jobs [dict create id qsat_$corner dir [file join $runs qsat_$corner] deck [nq::dac::interface_deck $spec $inst]]
        lappend soajobs [dict create id qsat_$corner spec $spec inst $inst corner $corner sel straight]
        set inst {}
        foreach c $nq::stack::codes { lappend inst [dict create code $c cm [lindex $nq::stack::sweep 0]] }
        dict set spec cm_sweep $nq::stack::sweep
        lappend jobs [dict create id sweep_$corner dir [file join $runs sweep_$corner] deck [nq::dac::interface_deck $spec $inst]]
    }
    nq::dac::run $jobs $workers
    set S {}
    foreach j $soajobs {
        dict set S [dict get $j id] [nq::dac::read_interface [file join $runs [dict get $j id]] [dict get $j spec] [dict get $j inst] $subs]
    }

    # stage 2: the DAC at its compliance at the same codes, common modes and corners
    set jobs {}
    set dacouts {}
    foreach corner {typ slow fast} {
        set outs {}
        foreach sel $nq::dac::selects {
            foreach r [dict get $S soa_${corner}_$sel] {
                lappend outs [dict create code [dict get $r code] va [dict get $r vcode] vb [dict get $r vcomp] \
                                  tag "code [dict get $r code], $sel, cm [nq::f [dict get $r cm] 3] V"]
            }
        }
        dict set dacouts $corner $outs
        set spec [dict create corner $corner corners $corners cond $cond lsb_uA $lsb vcb 1.45 von 1.2]
        lappend jobs [dict create id dac_$corner dir [file join $runs dac_$corner] deck [nq::dac::dac_deck $spec $outs]]
    }
    nq::dac::run $jobs $workers

    # ---- every terminal, tagged
    set T {}
    foreach corner {typ slow fast} {
        foreach sel $nq::dac::selects {
            foreach r [dict get $S soa_${corner}_$sel] {
                foreach t [dict get $r terms] {
                    lassign $t dev model q v
                    lappend T [dict create corner $corner code [dict get $r code] sel $sel cm [dict get $r cm] \
                                   dev $dev model $model q $q v $v]
                }
            }
        }
        set outs [dict get $dacouts $corner]
        set path [file join $runs dac_$corner op.dat]
        set opd [nq::read_wrdata $path 0]
        set k 0
        set flat [nq::dac::dac_flat $outs]
        foreach t [nq::dac::terminals $opd $path $flat] {
            lassign $t dev model q v
            regexp {^dac(\d+)\.} $dev -> k
            set oo [lindex $outs $k]
            lappend T [dict create corner $corner code [dict get $oo code] sel [lindex [split [dict get $oo tag] ,] 1] \
                           cm [lindex [regexp -inline {cm ([0-9.]+)} [dict get $oo tag]] 1] \
                           dev "dac.[join [lrange [split $dev .] 1 end] .]" model $model q $q v $v]
        }
    }
    nq::stack::report $out [dict create T $T S $S limits $limits cms $cms runs $runs corners $corners]
}

# Worst records of a set of tagged terminals: dict quantity -> record, quantities hbt_vce,
# hbt_vbe, hbt_vbc (largest magnitude), hbt_bcf (largest forward b-c), mos (least margin, the
# record gains lim and margin)
proc nq::stack::worst {T limits} {
    set g {hbt_vce {} hbt_vbe {} hbt_vbc {} hbt_bcf {} mos {}}
    foreach r $T {
        set q [dict get $r q]; set v [dict get $r v]
        if {[dict get $r model] eq "npn13g2"} {
            dict lappend g hbt_$q [dict replace $r x [expr {abs($v)}]]
            if {$q eq "vbc"} { dict lappend g hbt_bcf [dict replace $r x $v] }
        } else {
            set lim [dict get $limits [dict get $r model] $q]
            dict lappend g mos [dict replace $r x [expr {$lim - abs($v)}] lim $lim]
        }
    }
    set w {}
    foreach k {hbt_vce hbt_vbe hbt_vbc hbt_bcf} {
        if {![llength [dict get $g $k]]} { error "no HBT $k values" }
        dict set w $k [nq::dac::pick [dict get $g $k] x max]
    }
    if {![llength [dict get $g mos]]} { error "no MOSFET values" }
    dict set w mos [nq::dac::pick [dict get $g mos] x min]
    return $w
}

proc nq::stack::where {r} {
    return "[dict get $r dev], [dict get $r corner], code [dict get $r code], [string trim [dict get $r sel]], input cm [nq::f [dict get $r cm] 3] V"
}

proc nq::stack::report {out a} {
    dict with a {}
    lassign $cms cmlo cmhi
    set W [nq::stack::worst $T $limits]
    set per {}
    foreach corner {typ slow fast} {
        set sub {}
        foreach r $T { if {[dict get $r corner] eq $corner} { lappend sub $r } }
        dict set per $corner [nq::stack::worst $sub $limits]
    }
    # over-limit count (a terminal beyond its card's limit)
    set over {}
    foreach r $T {
        if {[dict get $r model] eq "npn13g2"} {
            set lim [dict get $limits hbt [dict get $r q]]
        } else {
            set lim [dict get $limits [dict get $r model] [dict get $r q]]
        }
        if {[lindex [nq::dac::soa [dict get $r v] $lim] 0]} { lappend over $r }
    }
    # quasi-saturation: gain at 19 GHz against the input HBTs' forward b-c bias
    set Q {}
    foreach corner {typ slow fast} {
        set rows {}
        foreach r [dict get $S qsat_$corner] {
            set bcf -1e9
            foreach t [dict get $r terms] {
                lassign $t dev model q v
                if {[string match *xqin $dev] && $q eq "vbc"} { set bcf [expr {max($bcf, $v)}] }
            }
            lappend rows [list [dict get $r cm] [nq::db [dict get $r s21]] $bcf]
        }
        dict set Q $corner $rows
    }
    # common-mode window from the sweeps
    set win {}
    set wtab {}
    foreach corner {typ slow fast} {
        set lows {}; set highs {}
        foreach i {0 1} {
            set p [file join $runs sweep_$corner sweep$i.dat]
            lassign [nq::stack::read_sweep $p $i] xs marg bc
            set lo [nq::stack::crossing $xs $marg 0.0 rise]
            set hi [nq::stack::crossing $xs $bc $nq::stack::bcf_limit fall]
            if {$lo eq "" || $hi eq ""} { nq::die "$p: the common-mode window does not close inside the sweep" }
            lappend lows $lo; lappend highs $hi
        }
        set l [lindex [nq::argmax $lows] 0]
        set h [lindex [nq::argmin $highs] 0]
        dict set win $corner [list $l $h]
    }
    lassign [nq::stack::window $win] wlo wloc whi whic

    set lim [dict get $limits hbt]
    set F {}
    foreach {k name} {hbt_vce hbt_vce_max_V hbt_vbe hbt_vbe_max_V hbt_vbc hbt_vbc_max_V hbt_bcf hbt_bc_forward_max_V} {
        set r [dict get $W $k]
        lappend F [list $name [nq::f [dict get $r x] 4] V [nq::stack::where $r]]
    }
    set m [dict get $W mos]
    lappend F [list mos_margin_min_V [nq::f [dict get $m x] 4] V "[string toupper [dict get $m q]] [nq::f [dict get $m v] 3] V of [nq::stack::where $m] (limit [dict get $m lim] V)"]
    lappend F [list cm_window_low_V [nq::f $wlo 4] V "tail VDS = VDSAT at $wloc (the highest low end)"]
    lappend F [list cm_window_high_V [nq::f $whi 4] V "input HBT base-collector $nq::stack::bcf_limit V forward at $whic (the lowest high end)"]
    lappend F [list stack_over_limit_count [llength $over] 1 "terminals beyond their card's limit"]
    lappend F [list input_cm_min_V [nq::f $cmlo 4] V "polyphase iq_out_cm_min_V"]
    lappend F [list input_cm_max_V [nq::f $cmhi 4] V "polyphase iq_out_cm_max_V"]
    nq::write_figures $out $F

    set md "## The 2.5 V stack (issue 5 e)\n\n"
    append md "Written by analysis/stack.tcl. The chosen interface of the DAC section (complementary DAC, 5 uA LSB, ideal\n"
    append md "sources, Nx=1 replica pair, analysis/circuits/interface.spice slice_ci) around cells/vga_slice; codes 255 and 0\n"
    append md "(highest and lowest weight), straight and crossed, typ/slow/fast, input common mode [nq::f $cmlo 4] and\n"
    append md "[nq::f $cmhi 4] V (polyphase figures iq_out_cm_min_V / iq_out_cm_max_V). The transistor-level DAC\n"
    append md "(analysis/circuits/dac_unit.spice) at the same output voltages. VBC is base minus collector: positive is\n"
    append md "forward. Limits read from the model cards: npn13G2 VCE [dict get $lim vce], VBE [dict get $lim vbe], VBC [dict get $lim vbc] V (magnitudes);\n"
    append md "MOS: [join [lmap d {sg13_lv_nmos sg13_hv_nmos} {string cat $d " VGS/VGD/VDS/VDB/VSB " [join [lmap q {vgs vgd vds vdb vsb} {dict get $limits $d $q}] /] " V"}] {; }].\n\n"
    append md "| corner | VCE max V | VBE max V | \\|VBC\\| max V | B-C forward max V | least MOS margin V |\n|---|---|---|---|---|---|\n"
    foreach corner {typ slow fast} {
        set w [dict get $per $corner]
        set row "| $corner |"
        foreach k {hbt_vce hbt_vbe hbt_vbc hbt_bcf} {
            set r [dict get $w $k]
            append row " [nq::f [dict get $r x] 3] ([dict get $r dev], code [dict get $r code], [string trim [dict get $r sel]]) |"
        }
        set r [dict get $w mos]
        append row " [nq::f [dict get $r x] 3] ([dict get $r dev] [string toupper [dict get $r q]] [nq::f [dict get $r v] 3] V, code [dict get $r code]) |"
        append md $row \n
    }
    append md "\nTerminals beyond their card's limit: [llength $over] of [llength $T].\n"
    append md "Worst over everything: VCE [nq::f [dict get $W hbt_vce x] 3] V, VBE [nq::f [dict get $W hbt_vbe x] 3] V, |VBC| [nq::f [dict get $W hbt_vbc x] 3] V,\n"
    append md "forward B-C [nq::f [dict get $W hbt_bcf x] 3] V ([nq::stack::where [dict get $W hbt_bcf]]); least MOS margin\n"
    append md "[nq::f [dict get $W mos x] 3] V ([nq::stack::where [dict get $W mos]]).\n\n"
    append md "### Quasi-saturation: gain at 19.0 GHz against the input HBTs' forward base-collector bias\n\n"
    append md "Code 255 (highest weight, where the input HBT's collector c1 is lowest), straight; S21 through the 100-ohm baluns.\n\n"
    append md "| input cm V |"
    foreach corner {typ slow fast} { append md " $corner S21 dB | $corner B-C fwd V |" }
    append md "\n|---|[string repeat ---| 6]\n"
    for {set i 0} {$i < [llength $nq::stack::qsat_cms]} {incr i} {
        append md "| [nq::f [lindex [dict get $Q typ] $i 0] 2] |"
        foreach corner {typ slow fast} {
            lassign [lindex [dict get $Q $corner] $i] c g b
            append md " [nq::f $g 2] | [nq::f $b 3] |"
        }
        append md \n
    }
    append md "\n| corner | peak S21 dB at cm V (B-C fwd V) | 0.5 dB below the peak at B-C fwd V | 1 dB below at B-C fwd V |\n|---|---|---|---|\n"
    foreach corner {typ slow fast} {
        set rows [dict get $Q $corner]
        set gs [lmap r $rows {lindex $r 1}]
        lassign [nq::argmax $gs] gpk ipk
        set after [lrange $rows $ipk end]
        set drops [lmap r $after {expr {[lindex $r 1] - $gpk}}]
        set bcs [lmap r $after {lindex $r 2}]
        set row "| $corner | [nq::f $gpk 2] at [nq::f [lindex $rows $ipk 0] 2] ([nq::f [lindex $rows $ipk 2] 3]) |"
        foreach lvl {-0.5 -1.0} {
            # the b-c bias where the gain, past its peak, first falls to the level
            set x ""
            for {set i 1} {$i < [llength $after]} {incr i} {
                set d0 [lindex $drops $i-1]; set d1 [lindex $drops $i]
                if {$d1 <= $lvl} {
                    set b0 [lindex $bcs $i-1]; set b1 [lindex $bcs $i]
                    set x [expr {$b0 + ($lvl - $d0) * ($b1 - $b0) / ($d1 - $d0)}]
                    break
                }
            }
            append row [expr {$x eq "" ? " not reached |" : " [nq::f $x 3] |"}]
        }
        append md $row \n
    }
    append md "\nBelow the peak the tail is in or near triode; past it the gain falls as the input HBT's base-collector\n"
    append md "junction goes further forward (quasi-saturation); the table gives where it has lost 0.5 and 1 dB.\n\n"
    append md "### Input common-mode window\n\n"
    append md "DC sweep of the input common mode [lindex $nq::stack::sweep 0] to [lindex $nq::stack::sweep 1] V in [expr {int([lindex $nq::stack::sweep 2] * 1000)}] mV steps, codes 255 and 0, straight:\n"
    append md "low end where the tail NMOS's VDS reaches its VDSAT (PSP vdss), high end where either input HBT's\n"
    append md "base-collector reaches $nq::stack::bcf_limit V forward (linear interpolation between steps).\n\n"
    append md "| corner | low V | high V |\n|---|---|---|\n"
    foreach corner {typ slow fast} {
        lassign [dict get $win $corner] l h
        append md "| $corner | [nq::f $l 3] | [nq::f $h 3] |\n"
    }
    append md "\nWindow at the worst corner: [nq::f $wlo 3] V ($wloc) to [nq::f $whi 3] V ($whic), [nq::f [expr {($whi - $wlo) * 1000}] 0] mV wide. The I/Q generator\n"
    append md "delivers [nq::f $cmlo 3] to [nq::f $cmhi 3] V: [nq::f [expr {($cmlo - $wlo) * 1000}] 0] mV above the low end, [nq::f [expr {($whi - $cmhi) * 1000}] 0] mV below the high end.\n"
    nq::spit [file join $out section.md] $md
    puts "stack: wrote [file join $out section.md]"
}

nq::stack::main $argv
