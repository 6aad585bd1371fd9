# array_bench.tcl: the bench code of a block made of dac8 arrays (one: dac8; four: dac_arrays),
# sourced by cells/<block>/bench.tcl after it has set cell::design. What differs between the
# blocks is data: the block's bench.tsv (levels, codes) and arrays.tsv (each array's instance in
# the DUT, its output ports and the bench sources holding them, its bit ports). Each setting is one
# exact operating point: output level (lo: every output at vout_lo_V, hi: at vout_hi_V) and code,
# the same code on every array; its file is op_<level>_<code>.dat. The transfer of each array at
# all 256 codes is built from them (cells/dac8/transfer.tcl, which says why and how).
source [file join [nq::celldir dac8] transfer.tcl]
namespace eval cell {}

# bench.tsv's items, every one present. The code lists codes_check, codes_hi and codes_mc may be
# '-' (none; returned as an empty list), and vout_hi_V '-' when codes_hi is.
proc cell::settings {} {
    variable design
    set path [file join [nq::celldir $design] bench.tsv]
    set b {}
    foreach r [nq::read_tsv $path] { dict set b [dict get $r item] [dict get $r value] }
    foreach k {vout_lo_V vout_hi_V vcb_V vdig_V iref_A lsb_design_A fs_design_A codes_class codes_check codes_hi codes_mc} {
        if {![dict exists $b $k]} { error "$path: item $k missing" }
    }
    foreach k {codes_check codes_hi codes_mc} {
        if {[dict get $b $k] eq "-"} { dict set b $k {} }
    }
    foreach k {codes_class codes_check codes_hi codes_mc} {
        foreach c [dict get $b $k] {
            if {![string is integer -strict $c] || $c < 0 || $c > 255} { error "$path: $k holds '$c', not a code 0..255" }
        }
    }
    foreach c {0 255} {
        if {$c ni [dict get $b codes_class]} { error "$path: codes_class must hold code $c (every unit on one side)" }
        if {[llength [dict get $b codes_mc]] && $c ni [dict get $b codes_mc]} { error "$path: codes_mc must hold code $c (every unit on one side)" }
    }
    foreach c [dict get $b codes_check] {
        if {$c in [dict get $b codes_class]} { error "$path: check code $c is also an anchor (codes_class)" }
    }
    if {([dict get $b vout_hi_V] eq "-") != ([llength [dict get $b codes_hi]] == 0)} {
        error "$path: vout_hi_V is '-' exactly when codes_hi is"
    }
    return $b
}

# arrays.tsv: list of dicts {name inst kinst iout iout_b vout voutb bits}: inst is the dac8
# instance's path in the flattened schematic ('' when the DUT is the array itself), kinst the
# same as KLayout's expanded names write it (no X); port and source names in lower case, as the
# netlists and the op files have them.
proc cell::arrays {} {
    variable design
    set path [file join [nq::celldir $design] arrays.tsv]
    set ports [nq::words [nq::slurp [file join [nq::celldir $design] ports.txt]]]
    set out {}
    set seen {}
    foreach r [nq::read_tsv $path] {
        foreach k {array instance iout iout_b vout voutb bits} {
            if {![dict exists $r $k]} { error "$path: column $k missing" }
        }
        set name [dict get $r array]
        if {$name in $seen} { error "$path: array $name twice" }
        lappend seen $name
        set inst [string tolower [dict get $r instance]]
        if {$inst eq "-"} {
            set inst ""; set kinst ""
        } else {
            if {![regexp {^x[a-z0-9_]+$} $inst]} { error "$path: instance '[dict get $r instance]' is not a subcircuit call X..." }
            set kinst [string range $inst 1 end]
        }
        set bits [string tolower [dict get $r bits]]
        if {[llength $bits] != 8} { error "$path: array $name has [llength $bits] bit ports, not 8" }
        set a [dict create name $name inst $inst kinst $kinst bits $bits]
        foreach k {iout iout_b vout voutb} { dict set a $k [string tolower [dict get $r $k]] }
        foreach p [concat [dict get $a iout] [dict get $a iout_b] $bits] {
            if {$p ni $ports} { error "$path: array $name names port $p, which $design does not have" }
        }
        lappend out $a
    }
    if {![llength $out]} { error "$path: no array" }
    if {[llength $out] > 1 && "" in [lmap a $out {dict get $a inst}]} { error "$path: with several arrays each needs its instance" }
    return $out
}

# The settings a run of a bench holds: list of {level code}. bench: the bench's row of
# benches.tsv (flow/sim.tcl passes it) or its name.
proc cell::run_settings {bench} {
    set b [cell::settings]
    if {[dict exists $bench bench]} { set bench [dict get $bench bench] }
    if {$bench eq "mc"} {
        if {![llength [dict get $b codes_mc]]} { error "bench mc, but bench.tsv has no codes_mc" }
        return [lmap c [dict get $b codes_mc] {list lo $c}]
    }
    set out [lmap c [concat [dict get $b codes_class] [dict get $b codes_check]] {list lo $c}]
    foreach c [dict get $b codes_hi] { lappend out [list hi $c] }
    return $out
}

# The deck's own values must be bench.tsv's and arrays.tsv's.
proc cell::check_deck {bench text} {
    set b [cell::settings]
    set checks {}
    foreach a [cell::arrays] {
        foreach {src port} [list [dict get $a vout] [dict get $a iout] [dict get $a voutb] [dict get $a iout_b]] {
            lappend checks "(?i)^$src $port 0 (\\S+)\$" vout_lo_V "$port's level"
        }
    }
    lappend checks {^Vcb vcb 0 (\S+)$} vcb_V "cascode base" {^Vdig vdig 0 (\S+)$} vdig_V "logic supply" \
        {^Iref 0 iref (\S+)$} iref_A "reference current"
    foreach {re key what} $checks {
        if {![regexp -line $re $text -> v] || $v != [dict get $b $key]} { error "$what in the deck is not bench.tsv's $key [dict get $b $key]" }
    }
    if {[dict get $b vout_hi_V] ne "-"} {
        if {![regexp -line {^set vouts = \( (\S+) (\S+) \)$} $text -> lo hi] || $lo != [dict get $b vout_lo_V] || $hi != [dict get $b vout_hi_V]} {
            error "'set vouts = ( lo hi )' is not bench.tsv's vout_lo_V vout_hi_V"
        }
    } elseif {![regexp -line {^set vouts = \( (\S+) \)$} $text -> lo] || $lo != [dict get $b vout_lo_V]} {
        error "'set vouts = ( lo )' is not bench.tsv's vout_lo_V (it has no vout_hi_V)"
    }
    set lo [lmap s [cell::run_settings $bench] {expr {[lindex $s 0] eq "lo" ? [lindex $s 1] : [continue]}}]
    set hi [lmap s [cell::run_settings $bench] {expr {[lindex $s 0] eq "hi" ? [lindex $s 1] : [continue]}}]
    if {![regexp -line {^set codes_lo = \( (.*) \)$} $text -> v] || [nq::words $v] ne $lo} { error "'set codes_lo' is not '$lo' (bench.tsv)" }
    if {[llength $hi]} {
        if {![regexp -line {^set codes_hi = \( (.*) \)$} $text -> v] || [nq::words $v] ne $hi} { error "'set codes_hi' is not '$hi' (bench.tsv)" }
    } elseif {[regexp -line {^set codes_hi} $text]} {
        error "the [dict get $bench bench] deck sets codes_hi, its bench has no setting at vout_hi_V"
    }
    # every bit written as its own digit of the code, at the logic level
    for {set k 0} {$k < 8} {incr k} {
        set p [expr {1 << $k}]; set q [expr {2 << $k}]
        set want "let b$k = [dict get $b vdig_V]*(floor(\$c/$p) - 2*floor(\$c/$q))"
        if {[string first $want $text] < 0} { error "the deck does not set bit $k as '$want'" }
    }
}

# ---- the schematic's decoder ----------------------------------------------------------------
# dac8.spice as written by cells/dac8/netlist.tcl: units {name -> {iout iout_b sw sw_b}} and
# decoder slots {list of {a b c t tb}}. Every array of a block is this dac8.
proc cell::schematic {} {
    set f [file join [nq::celldir dac8] dac8.spice]
    set units {}; set slots {}
    foreach l [nq::spice_lines [nq::slurp $f]] {
        set w [nq::words $l]
        switch -- [lindex $w end] {
            dac_unit {
                if {[llength $w] != 9} { error "$f: unit line '$l' is not 'X.. iout iout_b sw sw_b vbn vee sub dac_unit'" }
                dict set units [lindex $w 0] [lrange $w 1 4]
            }
            dac_rowdec {
                if {[llength $w] != 14} { error "$f: decoder line '$l' has [llength $w] words, not 14" }
                if {[lrange $w 11 12] ne {vdig vee}} { error "$f: decoder line '$l' is not supplied by vdig and vee" }
                lappend slots [lrange $w 1 5] [lrange $w 6 10]
            }
        }
    }
    if {![dict size $units] || ![llength $slots]} { error "$f: no units or no decoder" }
    # every decoder output net driven by one slot output only, and none a primary input
    set driven {vdig 1 vee 1 b0 1 b1 1 b2 1 b3 1 b4 1 b5 1 b6 1 b7 1}
    foreach s $slots {
        foreach n [lrange $s 3 4] {
            if {[dict exists $driven $n]} { error "$f: decoder net $n is driven twice (or is an input)" }
            dict set driven $n 1
        }
    }
    return [dict create units $units slots $slots]
}

# The logic value of every net the decoder defines, at one code: dict net -> 0|1 (vdig 1, vee 0,
# b0..b7 the code's bits, each slot t = a + b.c, tb = not t; slots evaluated once their inputs are
# known, so the predecoder before the rows).
proc cell::logic {sch code} {
    set v [dict create vdig 1 vee 0]
    for {set k 0} {$k < 8} {incr k} { dict set v b$k [expr {($code >> $k) & 1}] }
    set todo [dict get $sch slots]
    while {[llength $todo]} {
        set left {}
        foreach s $todo {
            lassign $s a b c t tb
            if {[dict exists $v $a] && [dict exists $v $b] && [dict exists $v $c]} {
                set x [expr {[dict get $v $a] || ([dict get $v $b] && [dict get $v $c])}]
                foreach {n val} [list $t $x $tb [expr {!$x}]] {
                    if {[dict exists $v $n] && [dict get $v $n] != $val} { error "decoder net $n driven twice with different values" }
                    dict set v $n $val
                }
            } else {
                lappend left $s
            }
        }
        if {[llength $left] == [llength $todo]} { error "decoder slots with inputs nothing drives: [lmap s $left {lrange $s 0 2}]" }
        set todo $left
    }
    return $v
}

# The units of each side: side net -> dict unit {gate_net port} where port is the unit's switch
# (iout: ma, iout_b: mb).
proc cell::sides {sch} {
    set out [dict create na {} nb {}]
    dict for {u p} [dict get $sch units] {
        lassign $p io iob sw swb
        if {$io eq "na"} { dict set out na $u [list $sw ma] }
        if {$iob eq "nb"} { dict set out nb $u [list $swb mb] }
    }
    return $out
}

# ---- the DUT's device names -----------------------------------------------------------------------
# Every unit's two switches in the DUT's own names, per array: dict array -> dict unit (schematic
# name, lower case) -> {ma DEV mb DEV}. The schematic flattens to <inst>.xuJJ_II.xma (dac8: no
# instance); the extracted netlist's devices are paired with schematic names by the extraction step
# (build/<design>/pex/<design>.pairs.tsv: extracted name, then the schematic's expanded name, e.g.
# U03_01.MA in dac8, AIP.U03_01.MA in dac_arrays).
proc cell::unit_devices {netlist dut sch} {
    variable design
    set arrays [cell::arrays]
    set flat [dict get $dut flat]
    set mosdevs [lmap m [dict get $flat mos] {lindex $m 0}]
    set out {}
    if {$netlist eq "schematic"} {
        foreach a $arrays {
            set pre [expr {[dict get $a inst] eq "" ? "" : "[dict get $a inst]."}]
            set byname($pre) [dict get $a name]
        }
        foreach d $mosdevs {
            if {[regexp {^((?:[^.]+\.)?)(xu\d\d_\d\d)\.x(ma|mb)$} $d -> pre u which] && [info exists byname($pre)]} {
                dict set out $byname($pre) $u $which $d
            }
        }
    } else {
        foreach a $arrays {
            set pre [expr {[dict get $a kinst] eq "" ? "" : "[dict get $a kinst]."}]
            set byname($pre) [dict get $a name]
        }
        set pairs [file join [nq::build $design] pex $design.pairs.tsv]
        nq::need_file $pairs "device pairs of the extraction"
        set sname {}
        foreach l [split [string trim [nq::slurp $pairs]] "\n"] {
            lassign [split $l "\t"] ext sch_name
            dict set sname [string tolower $ext] [string tolower $sch_name]
        }
        foreach d $mosdevs {
            if {![dict exists $sname $d]} continue
            if {[regexp {^((?:[^.]+\.)?)(u\d\d_\d\d)\.(ma|mb)$} [dict get $sname $d] -> pre u which] && [info exists byname($pre)]} {
                set arr $byname($pre)
                # one device a switch (the units' switches have one finger): a second would be a
                # finger whose current the transfer would lose
                if {[dict exists $out $arr x$u $which]} { error "$netlist netlist: two devices for the switch $which of unit x$u[cell::of $arr]" }
                dict set out $arr x$u $which $d
            }
        }
    }
    foreach a $arrays {
        set arr [dict get $a name]
        dict for {u p} [dict get $sch units] {
            set u [string tolower $u]
            foreach which {ma mb} {
                if {![dict exists $out $arr $u $which]} { error "$netlist netlist: no device for the switch $which of unit $u[cell::of $arr]" }
            }
        }
        if {[dict size [dict get $out $arr]] != [dict size [dict get $sch units]]} { error "$netlist netlist: [dict size [dict get $out $arr]] units found[cell::of $arr], the schematic has [dict size [dict get $sch units]]" }
    }
    return $out
}

# ' of array <name>' in messages, nothing for the single array of dac8
proc cell::of {arr} { return [expr {$arr eq "-" ? "" : " of array $arr"}] }

proc cell::switch_vector {dev} { return "@n.xdut.$dev.nsg13_lv_nmos\[ids\]" }

# The .save line: everything, and the two switch currents of every unit of every array.
proc cell::hints {bench netlist dut} {
    set sch [cell::schematic]
    set vecs {}
    dict for {arr units} [cell::unit_devices $netlist $dut $sch] {
        dict for {u p} $units {
            foreach which {ma mb} {
                set d [dict get $p $which]
                if {![regexp {^[^\s(),=]+$} $d]} { error "device name '$d' is not usable in .save" }
                lappend vecs [cell::switch_vector $d]
            }
        }
    }
    set lines {}
    set line ".save all"
    foreach v $vecs {
        if {[string length $line] > 200} { lappend lines $line; set line "+" }
        append line " $v"
    }
    lappend lines $line
    return [join $lines "\n"]
}

# ---- one exact operating point ------------------------------------------------------------------
# SOA limits of the kit's MOS cards (VGS VGD VGB VDS VDB VSB), read from the model files.
proc cell::mos_limits {} {
    variable mos_limits
    if {[info exists mos_limits]} { return $mos_limits }
    set dir [file join [nq::kit_models]]
    set mos_limits {}
    foreach {dev file model} {sg13_lv_nmos sg13g2_moslv_parm.lib sg13g2_lv_nmos_psp
                              sg13_lv_pmos sg13g2_moslv_parm.lib sg13g2_lv_pmos_psp} {
        set path [file join $dir $file]
        nq::need_file $path "model file"
        set text [nq::slurp $path]
        if {![regexp -nocase -indices "\\n\\.model\\s+$model\\s" $text idx]} { error "$file: model $model not found" }
        set card [string range $text [lindex $idx 1] end]
        if {[regexp -indices {\n\.model} $card idx2]} { set card [string range $card 0 [lindex $idx2 0]] }
        foreach q {vgs vgd vgb vds vdb vsb} {
            if {![regexp -nocase "\\m${q}_max\\s*=\\s*(\\S+)" $card -> v]} { error "SOA limit ${q}_max of $model not found in $file" }
            dict set mos_limits $dev $q [nq::num $v "$model ${q}_max"]
        }
    }
    return $mos_limits
}

proc cell::volt {volt node} {
    if {$node eq "0"} { return 0.0 }
    if {![dict exists $volt $node]} { error "node $node has no voltage in the op data" }
    return [dict get $volt $node]
}

# Measurements and raw values of one op file: returns {meas exact} where exact is a dict
# {out {port -> current into the DUT} sw {array -> unit -> {ma I mb I}}}. The measurements name
# each output current by its port (dac8: iout, iout_b).
proc cell::read_op {path tag dut devs lvl code} {
    set b [cell::settings]
    set arrays [cell::arrays]
    set opd [nq::read_wrdata $path 0]
    set one [list apply {{opd path name} {
        set v [nq::get $opd $name $path]
        if {[llength $v] != 1} { error "$path: $name has [llength $v] rows, an op has one" }
        return [lindex $v 0]
    }} $opd $path]
    set held [list vdig [dict get $b vdig_V] vcb [dict get $b vcb_V]]
    foreach a $arrays {
        lappend held [dict get $a iout] [dict get $b vout_${lvl}_V] [dict get $a iout_b] [dict get $b vout_${lvl}_V]
    }
    foreach {node want} $held {
        if {abs([{*}$one $node] - $want) > 1e-9} { error "$path: v($node) = [{*}$one $node], the bench sets $want V" }
    }
    foreach a $arrays {
        for {set k 0} {$k < 8} {incr k} {
            set node [lindex [dict get $a bits] $k]
            set want [expr {(($code >> $k) & 1) * [dict get $b vdig_V]}]
            if {abs([{*}$one $node] - $want) > 1e-9} { error "$path: v($node) = [{*}$one $node], code $code sets $want V" }
        }
    }
    set m {}
    set out {}
    # a source's branch current flows into its + node from the circuit: the DUT sinks -i
    set outs {}
    foreach a $arrays {
        foreach {port src} [list [dict get $a iout] [dict get $a vout] [dict get $a iout_b] [dict get $a voutb]] {
            set i [expr {-[{*}$one $src#branch]}]
            dict set out $port $i
            lappend outs $i
            lappend m [list {*}$tag - $port [format %.12g $i]]
        }
    }
    # the supply side: every output, the cascode bases, the logic supply and the reference
    set supply [expr {[tcl::mathop::+ {*}$outs] - [{*}$one vcb#branch] - [{*}$one vdig#branch] + [dict get $b iref_A]}]
    lappend m [list {*}$tag - supply_a [format %.9g $supply]]
    # node voltages: every name of the op data that is not a current or a device vector
    set volt {}
    dict for {name vals} $opd {
        if {$name eq "scale" || [string first # $name] >= 0 || [string index $name 0] eq "@"} continue
        dict set volt $name [lindex $vals 0]
    }
    # MOS SOA: per terminal pair, the MOSFET with the least margin to its model's limit (the kit's
    # cards state the limits; SWSOA is 0 in the model libraries, so ngspice checks nothing itself)
    set lim [cell::mos_limits]
    set worst {}
    set n 0
    foreach mos [dict get $dut flat mos] {
        lassign $mos dev model d g s bb
        if {![dict exists $lim $model]} { error "MOSFET $dev is a $model: no SOA limits read for it" }
        set vd [cell::volt $volt $d]; set vg [cell::volt $volt $g]; set vs [cell::volt $volt $s]; set vb [cell::volt $volt $bb]
        incr n
        foreach {q x} [list vgs [expr {$vg - $vs}] vgd [expr {$vg - $vd}] vgb [expr {$vg - $vb}] vds [expr {$vd - $vs}] vdb [expr {$vd - $vb}] vsb [expr {$vs - $vb}]] {
            set x [expr {abs($x)}]
            set margin [expr {[dict get $lim $model $q] - $x}]
            if {![dict exists $worst $q] || $margin < [lindex [dict get $worst $q] 0]} { dict set worst $q [list $margin $dev $x] }
        }
    }
    if {!$n} { error "no MOSFET in the DUT" }
    foreach q {vgs vgd vgb vds vdb vsb} {
        lassign [dict get $worst $q] margin dev x
        lappend m [list {*}$tag - mos_margin_$q:$dev [format %.6f $margin]]
        lappend m [list {*}$tag - mos_$q:$dev [format %.6f $x]]
    }
    lappend m [list {*}$tag - mos_count $n]
    # HBT terminal voltages (base minus collector: positive is forward)
    foreach h [dict get $dut flat hbt] {
        lassign $h dev c bn e
        set vc [cell::volt $volt $c]; set vb [cell::volt $volt $bn]; set ve [cell::volt $volt $e]
        lappend m [list {*}$tag - vce:$dev [format %.6f [expr {$vc - $ve}]]]
        lappend m [list {*}$tag - vbe:$dev [format %.6f [expr {$vb - $ve}]]]
        lappend m [list {*}$tag - vbc:$dev [format %.6f [expr {$vb - $vc}]]]
    }
    # every unit's switch currents (PSP's ids is positive whichever diffusion is the drain)
    set sw {}
    dict for {arr units} $devs {
        dict for {u p} $units {
            foreach which {ma mb} {
                dict set sw $arr $u $which [expr {abs([{*}$one [cell::switch_vector [dict get $p $which]]])}]
            }
        }
    }
    return [list $m [dict create out $out sw $sw]]
}

# ---- the run --------------------------------------------------------------------------------------
# The side sums of every code and the output per side: per side a dict unit -> {net gate Ion Ioff},
# the on/off currents from the exact ops at codes 255 (all units on iout) and 0 (all on iout_b).
proc cell::side_units {sch sw0 sw255} {
    set sides [cell::sides $sch]
    set l0 [cell::logic $sch 0]; set l255 [cell::logic $sch 255]
    set out {}
    foreach {net which on_code} {na ma 255 nb mb 0} {
        set units {}
        dict for {u p} [dict get $sides $net] {
            lassign $p gate port
            set lu [string tolower $u]
            set g0 [dict get $l0 $gate]; set g255 [dict get $l255 $gate]
            set i0 [dict get $sw0 $lu $which]; set i255 [dict get $sw255 $lu $which]
            # a switched unit is on its side at one end of the code range and off at the other; a
            # constant one (keep-alive, dummy) takes either end's current
            if {$g0 != $g255} {
                if {$net eq "na" && !$g255} { error "unit $u: its iout switch is off at code 255" }
                if {$net eq "nb" && !$g0} { error "unit $u: its iout_b switch is off at code 0" }
            }
            set ion [expr {$net eq "na" ? $i255 : $i0}]
            set ioff [expr {$net eq "na" ? $i0 : $i255}]
            dict set units $u [list $net $gate $ion $ioff]
        }
        dict set out $net $units
    }
    return $out
}

proc cell::all_states {sch} {
    set st {}
    for {set c 0} {$c < 256} {incr c} { dict set st $c [cell::logic $sch $c] }
    return $st
}

# Simulated switch states at one exact op against the decoder's logic: the number of units whose
# larger switch current is not on the side the logic puts them (units with a switched gate only).
proc cell::logic_mismatches {sch sw code} {
    set v [cell::logic $sch $code]
    set bad 0
    dict for {u p} [dict get $sch units] {
        lassign $p io iob gsw gswb
        if {[dict get $v $gsw] == [dict get $v $gswb]} continue
        set lu [string tolower $u]
        set on_a [expr {[dict get $sw $lu ma] > [dict get $sw $lu mb]}]
        if {$on_a != [dict get $v $gsw]} { incr bad }
    }
    return $bad
}

# The anchors of one array from exact ops (dict key -> exact of cell::read_op; keys lo_<code>):
# per side net {side sums at every code, exact output at each anchor code}.
proc cell::anchors {sch states a exact} {
    set b [cell::settings]
    set arr [dict get $a name]
    set sides [cell::side_units $sch [dict get $exact lo_0 sw $arr] [dict get $exact lo_255 sw $arr]]
    set anchors {}
    foreach {net port} [list na [dict get $a iout] nb [dict get $a iout_b]] {
        set sums [xfer::side_sums [dict get $sides $net] $states]
        set pts {}
        foreach c [dict get $b codes_class] { dict set pts $c [dict get $exact lo_$c out $port] }
        dict set anchors $net [list $sums $pts]
    }
    return $anchors
}

# The anchors' ratio points of a run: the exact ops at the anchor codes and the side sums there.
proc cell::measure {bench netlist run dir dut log} {
    set sch [cell::schematic]
    set devs [cell::unit_devices $netlist $dut $sch]
    set name [dict get $run name]
    set bylog [nq::log_by_setting $log]
    set m {}
    set exact {}
    foreach s [cell::run_settings $bench] {
        lassign $s lvl code
        set key ${lvl}_$code
        if {![dict exists $bylog $key]} { error "the log shows no setting $key (echo SETTING $key)" }
        set tag [list $netlist $name $lvl c[format %03d $code]]
        lassign [cell::read_op [file join $dir op_$key.dat] $tag $dut $devs $lvl $code] mm ex
        lappend m {*}$mm
        lappend m [list {*}$tag - soa_warnings [llength [nq::soa_flagged [dict get $bylog $key]]]]
        set bad 0
        dict for {arr sw} [dict get $ex sw] { incr bad [cell::logic_mismatches $sch $sw $code] }
        lappend m [list {*}$tag - logic_mismatch $bad]
        dict set exact $key $ex
    }
    if {[dict size $bylog] != [llength [cell::run_settings $bench]]} {
        error "the log shows [dict size $bylog] settings, the bench has [llength [cell::run_settings $bench]]"
    }
    # the transfer of every array at all 256 codes (lo level)
    set states [cell::all_states $sch]
    if {[dict get $bench bench] eq "mc"} {
        # the ratio functions of the dc run of this netlist at the same corner (the Monte Carlo draws
        # move the MOS units, not the cascode HBTs whose alpha and temperature the ratio carries)
        set ref [file join [file dirname [file dirname [file dirname $dir]]] dc $netlist [dict get $run corner]]
        set refanchors [cell::ref_anchors $ref $netlist $dut $devs $sch $states]
    }
    foreach a [cell::arrays] {
        set arr [dict get $a name]
        set sides [cell::side_units $sch [dict get $exact lo_0 sw $arr] [dict get $exact lo_255 sw $arr]]
        set anchors [expr {[info exists refanchors] ? [dict get $refanchors $arr] : [cell::anchors $sch $states $a $exact]}]
        foreach {net port} [list na [dict get $a iout] nb [dict get $a iout_b]] {
            set sums [xfer::side_sums [dict get $sides $net] $states]
            lassign [dict get $anchors $net] rsums rpts
            set built [xfer::apply $rsums $rpts $sums]
            dict for {code i} $built {
                lappend m [list $netlist $name rec c[format %03d $code] - $port [format %.12g $i]]
            }
        }
    }
    return $m
}

# The anchors of the dc run in folder ref (the same netlist, corner typ), per array: its side sums
# and exact outputs at the anchor codes, read from its op files.
proc cell::ref_anchors {ref netlist dut devs sch states} {
    set b [cell::settings]
    if {![file isdirectory $ref]} { error "the Monte Carlo transfer needs the dc run at its corner: $ref is missing (run bench dc first)" }
    set ex {}
    foreach c [dict get $b codes_class] {
        set path [file join $ref op_lo_$c.dat]
        lassign [cell::read_op $path [list $netlist ref lo c[format %03d $c]] $dut $devs lo $c] - e
        dict set ex lo_$c $e
    }
    set out {}
    foreach a [cell::arrays] { dict set out [dict get $a name] [cell::anchors $sch $states $a $ex] }
    return $out
}
