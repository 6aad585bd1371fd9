# dac.tcl: hand analysis, issue 5 section c: the DAC and its interface to the steering pair.
#   tclsh analysis/dac.tcl --out build/analysis/dac [--workers N]
# Writes section.md, figures.tsv, evidence.tsv, law.tsv in --out; ngspice run folders under
# --out/runs/. Benches: cells/vga_slice (the landed slice) inside the interface cells of
# analysis/circuits/interface.spice, ideal DAC current sources (stated), behavioural baluns
# as in cells/vga_slice/bench_sp.cir; the unit cell of analysis/circuits/dac_unit.spice with the kit's MOS
# mismatch sections for the Monte Carlo.
# Test-only environment variables (never set by the flow):
#   NQ_MODELS_DIR   the folder the kit's model files are READ from for the hand numbers
#                   (mismatch parameters, SOA limits); the simulations always use the kit's
#   NQ_CORNERS_FILE a corner table in place of spec/corners.tsv
# Sourced with ::nq_lib_only set, it only defines its procedures (analysis/stack.tcl and the
# case runners use them).
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] .. flow lib ngspice.tcl]
source [file join [file dirname [info script]] .. flow lib netlist.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval nq::dac {
    variable here [file normalize [file dirname [info script]]]
    # codes of the law (brief), plus 0 for the lowest weight (stack section)
    variable law_codes {255 128 64 16 4 1}
    variable bits 8
    # one always-on unit on each DAC output (keep-alive; see dac_unit.spice): the outputs
    # never carry zero current, so the PMOS cascodes never leave their drains floating
    variable keepalive_units 1
    # the slice's bench values (cells/vga_slice/bench.tsv) that these benches use
    variable bench_items {vin_cm_V sel_on_V sel_off_V ibias_A vb2_V vout_guess_V ibias_guess_V vbe_guess_V}
    variable selects {straight crossed}
    variable z0 100
    variable timeout_s 300
}

# ---- inputs -----------------------------------------------------------------------------------

proc nq::dac::models_dir {} {
    if {[info exists ::env(NQ_MODELS_DIR)] && $::env(NQ_MODELS_DIR) ne ""} { return $::env(NQ_MODELS_DIR) }
    return [nq::kit_models]
}

# typ, slow and fast from the corner table; a missing one is an error naming it
proc nq::dac::corners {} {
    set path [file join [nq::root] spec corners.tsv]
    if {[info exists ::env(NQ_CORNERS_FILE)] && $::env(NQ_CORNERS_FILE) ne ""} { set path $::env(NQ_CORNERS_FILE) }
    set t [dict create]
    foreach r [nq::read_tsv $path] {
        foreach col {corner hbt mos res cap} {
            if {![dict exists $r $col]} { error "$path: column $col missing" }
        }
        dict set t [dict get $r corner] $r
    }
    foreach c {typ slow fast} {
        if {![dict exists $t $c]} { error "$path: corner $c missing (typ, slow and fast are needed)" }
    }
    return [dict filter $t key typ slow fast]
}

proc nq::dac::bench {} {
    variable bench_items
    set path [file join [nq::root] cells vga_slice bench.tsv]
    set b [dict create]
    foreach r [nq::read_tsv $path] { dict set b [dict get $r item] [dict get $r value] }
    foreach k $bench_items {
        if {![dict exists $b $k]} { error "$path: item $k missing" }
        nq::num [dict get $b $k] "bench.tsv $k"
    }
    return $b
}

proc nq::dac::operating {} {
    set c [dict create]
    foreach r [nq::read_tsv [file join [nq::root] spec operating.tsv]] { dict set c [dict get $r item] [dict get $r value] }
    foreach k {supply_voltage_V frequencies_GHz temperature_C reference_impedance_ohm} {
        if {![dict exists $c $k]} { error "spec/operating.tsv: item $k missing" }
    }
    return $c
}

# dac_bits and dac_lsb_uA of the specification's conditions
proc nq::dac::spec_conditions {} {
    set path [file join [nq::root] tests fixtures specification conditions.tsv]
    set c [dict create]
    foreach l [split [nq::slurp $path] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        dict set c [lindex $f 0] [lindex $f 1]
    }
    foreach k {dac_bits dac_lsb_uA} {
        if {![dict exists $c $k]} { error "$path: $k missing" }
        nq::num [dict get $c $k] "conditions $k"
    }
    return $c
}

# One '.param name = value' of a model file; a parameter not found is an error naming it.
proc nq::dac::model_param {path name} {
    nq::need_file $path "model file"
    foreach l [split [nq::slurp $path] \n] {
        if {[regexp -nocase "^\\s*\\.param\\s+[string map {. \\.} $name]\\s*=\\s*(\\S+)" $l -> v]} {
            return [nq::num $v "$name in [file tail $path]"]
        }
    }
    error "mismatch parameter $name not found in [file tail $path]"
}

# The kit's MOS mismatch model (one sigma): A_VT (V um), A_beta (fraction um), sigma W and
# sigma L (m, absolute), of one device type (lv_nmos, lv_pmos, hv_nmos, hv_pmos).
proc nq::dac::mismatch {type} {
    set dir [nq::dac::models_dir]
    set file [expr {[string match lv_* $type] ? "sg13g2_moslv_mismatch.lib" : "sg13g2_moshv_mismatch.lib"}]
    set path [file join $dir $file]
    set m [dict create file $file]
    foreach {key p} {avt delvto abeta factuo sw dw sl dl} {
        dict set m $key [nq::dac::model_param $path sg13g2_${type}_${p}_mm]
    }
    return $m
}

# SOA limits stated by the model cards: HBT (npn13G2's VBIC card) and MOS (PSP cards, per
# device). A limit not found is an error naming it.
proc nq::dac::soa_limits {} {
    set dir [nq::dac::models_dir]
    set lim [dict create]
    set path [file join $dir sg13g2_hbt_mod.lib]
    nq::need_file $path "model file"
    set text [nq::slurp $path]
    set i [string first ".model npn13G2_NX_vbic" $text]
    if {$i < 0} { error "sg13g2_hbt_mod.lib: model npn13G2_NX_vbic not found" }
    set card [string range $text $i [expr {$i + 20000}]]
    set j [string first "\n.model" [string range $card 1 end]]
    if {$j > 0} { set card [string range $card 0 $j] }
    foreach q {vce vbe vbc} {
        if {![regexp -nocase "\\m${q}_max\\s*=\\s*(\\S+)" $card -> v]} {
            error "SOA limit ${q}_max of npn13G2 not found in sg13g2_hbt_mod.lib"
        }
        dict set lim hbt $q [nq::num $v "npn13G2 ${q}_max"]
    }
    foreach {dev file model} {sg13_lv_nmos sg13g2_moslv_parm.lib sg13g2_lv_nmos_psp
                              sg13_lv_pmos sg13g2_moslv_parm.lib sg13g2_lv_pmos_psp
                              sg13_hv_nmos sg13g2_moshv_parm.lib sg13g2_hv_nmos_psp
                              sg13_hv_pmos sg13g2_moshv_parm.lib sg13g2_hv_pmos_psp} {
        set path [file join $dir $file]
        nq::need_file $path "model file"
        set text [nq::slurp $path]
        if {![regexp -nocase -indices "\\n\\.model\\s+$model\\s" $text idx]} { error "$file: model $model not found" }
        set card [string range $text [lindex $idx 1] end]
        if {[regexp -indices {\n\.model} $card idx2]} { set card [string range $card 0 [lindex $idx2 0]] }
        foreach q {vgs vgd vds vdb vsb} {
            if {![regexp -nocase "\\m${q}_max\\s*=\\s*(\\S+)" $card -> v]} {
                error "SOA limit [string toupper $q]_MAX of $model not found in $file"
            }
            dict set lim $dev $q [nq::num $v "$model ${q}_max"]
        }
    }
    return $lim
}

# ---- netlists ---------------------------------------------------------------------------------

proc nq::dac::slice_files {} {
    set files {}
    foreach c {switch_pair cascode_unit vga_slice} { lappend files [file join [nq::root] cells $c $c.spice] }
    return $files
}

# subcircuits of a list of files
proc nq::dac::subckts_of {files} {
    set text ""
    foreach f $files { nq::need_file $f "netlist"; append text [nq::slurp $f] \n }
    return [nq::subckts [nq::spice_lines $text]]
}

# Flat devices of one instance of cell (ports mapped to bench nodes, inner nodes prefixed)
proc nq::dac::flat_of {subs cell nodes prefix} {
    set ports [dict get $subs $cell ports]
    if {[llength $ports] != [llength $nodes]} { error "$cell: [llength $nodes] nodes for [llength $ports] ports" }
    set pm {}
    foreach p $ports n $nodes { dict set pm $p $n }
    set flat {hbt {} mos {}}
    nq::flatten $subs $cell $pm $prefix "" flat
    return $flat
}

# ---- the interface bench: one deck, one instance per code ------------------------------------
# spec: dict with attempt (ci single reuse), lsb_uA, nx (replica), corner, select, codes,
#       cm (input common mode), vb2_fixed (single only), corners, bench, cond
# Each instance k has its own vcc source, slice, interface, ideal DAC sources, balun and load.
proc nq::dac::cell_of {attempt nx} {
    set base [dict get {ci slice_ci single slice_single reuse slice_reuse} $attempt]
    return [expr {$nx == 1 ? $base : "${base}_nx$nx"}]
}

proc nq::dac::dac_currents {attempt lsb_uA code} {
    variable keepalive_units
    variable bits
    set full [expr {(1 << $bits) - 1}]
    set k $keepalive_units
    set icode [expr {($code + $k) * $lsb_uA * 1e-6}]
    set icomp [expr {$attempt eq "single" ? 0.0 : ($full - $code + $k) * $lsb_uA * 1e-6}]
    return [list $icode $icomp]
}

# instances: list of dicts {code cm} (one per instance)
proc nq::dac::interface_deck {spec instances} {
    dict with spec {}
    set models [nq::kit_models]
    set row [dict get $corners $corner]
    set cell [nq::dac::cell_of $attempt $nx]
    set vcc [dict get $cond supply_voltage_V]
    set freqs [dict get $cond frequencies_GHz]
    set on [dict get $bench sel_on_V]
    set off [dict get $bench sel_off_V]
    lassign [expr {$select eq "straight" ? [list $on $off] : [list $off $on]}] vsp vsn
    set d "* interface bench (analysis/dac.tcl): attempt $attempt, LSB $lsb_uA uA, replica Nx=$nx, corner $corner, select $select\n"
    append d "* ideal DAC current sources (stated): output 'code' sinks from the dump-side replica (vctl),\n"
    append d "* output '255 - code' from the cascode-side replica (vb2); one keep-alive unit on each output\n"
    append d [nq::corner_libs $models $row]
    foreach f [nq::dac::slice_files] { append d ".include $f\n" }
    append d ".include [file join $nq::dac::here circuits interface.spice]\n"
    append d ".temp [dict get $cond temperature_C]\n"
    append d ".option warn=1 maxwarns=500\n"
    append d "Vsp sel_p 0 $vsp\nVsn sel_n 0 $vsn\n"
    # a DC sweep of the input common mode (analysis/stack.tcl): one source for every instance
    set sweep [expr {[info exists cm_sweep] ? $cm_sweep : ""}]
    if {$sweep ne ""} { append d "Vcmsw cmsw 0 [lindex $sweep 0]\n" }
    set saves {}
    set ns {}
    set k 0
    foreach inst $instances {
        set code [dict get $inst code]
        set cm [dict get $inst cm]
        lassign [nq::dac::dac_currents $attempt $lsb_uA $code] icode icomp
        set sink [expr {$attempt eq "reuse" ? "ibias_$k" : "0"}]
        append d "\n* instance $k: code $code, input common mode $cm V\n"
        append d "Vcc_$k vcc_$k 0 $vcc\n"
        append d "Xd_$k vcc_$k 0 inp_$k inn_$k outp_$k outn_$k sel_p sel_n code_$k comp_$k ibias_$k $cell\n"
        append d "Icode_$k code_$k $sink [nq::fmt $icode]\n"
        if {$attempt eq "single"} {
            append d "Vb2_$k comp_$k 0 [nq::fmt $vb2_fixed]\n"
        } else {
            append d "Icomp_$k comp_$k $sink [nq::fmt $icomp]\n"
        }
        if {$attempt ne "reuse"} { append d "Ibias_$k 0 ibias_$k [dict get $bench ibias_A]\n" }
        # balun as cells/vga_slice/bench_sp.cir, the port's source behind z0 written out as a resistor
        if {$sweep ne ""} {
            append d "Vcm_$k incm_$k cmsw 0\n"
        } else {
            append d "Vcm_$k incm_$k 0 $cm\n"
        }
        append d "Ebp_$k balp_$k incm_$k port1_$k 0 0.5\nEbn_$k incm_$k baln_$k port1_$k 0 0.5\n"
        append d "Vsp_$k balp_$k inp_$k 0\nVsn_$k baln_$k inn_$k 0\n"
        append d "Fbp_$k port1_$k 0 Vsp_$k 0.5\nFbn_$k port1_$k 0 Vsn_$k -0.5\n"
        append d "Vs_$k src_$k 0 dc 0 ac 1\nRs_$k src_$k port1_$k $nq::dac::z0\n"
        append d "Vso_$k port2_$k balo_$k 0\nEbo_$k balo_$k 0 outp_$k outn_$k 1\n"
        append d "Fbop_$k 0 outp_$k Vso_$k 1\nFbom_$k outn_$k 0 Vso_$k 1\n"
        append d "Rl_$k port2_$k 0 $nq::dac::z0\n"
        lappend saves "@n.xd_$k.xs.xmtail.nsg13_lv_nmos\[ids\]" "@n.xd_$k.xs.xmtail.nsg13_lv_nmos\[vdss\]"
        # starting guesses: outputs, mirror gate, every emitter one vbe below its base
        set vbe [dict get $bench vbe_guess_V]
        set vout [dict get $bench vout_guess_V]
        lappend ns "v(outp_$k)=$vout" "v(outn_$k)=$vout" "v(ibias_$k)=[dict get $bench ibias_guess_V]"
        set vrep [expr {$vcc - $vbe}]
        lappend ns "v(code_$k)=[nq::fmt $vrep]"
        if {$attempt ne "single"} { lappend ns "v(comp_$k)=[nq::fmt $vrep]" }
        lappend ns "v(xd_$k.xs.tail)=[nq::fmt [expr {$cm - $vbe}]]"
        lappend ns "v(xd_$k.xs.xp)=[nq::fmt [expr {$on - $vbe}]]" "v(xd_$k.xs.xn)=[nq::fmt [expr {$on - $vbe}]]"
        lappend ns "v(xd_$k.xs.xcup.c1)=[nq::fmt [expr {$vrep - $vbe}]]" "v(xd_$k.xs.xcun.c1)=[nq::fmt [expr {$vrep - $vbe}]]"
        lappend ns "v(xd_$k.xs.xcup.d)=[nq::fmt $vrep]" "v(xd_$k.xs.xcun.d)=[nq::fmt $vrep]"
        incr k
    }
    append d "\n.nodeset [join $ns]\n"
    append d ".save all [join $saves]\n"
    append d "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    if {$sweep ne ""} {
        lassign $sweep lo hi step
        set vecs {}
        for {set i 0} {$i < $k} {incr i} {
            lappend vecs v(xd_$i.xs.tail) "@n.xd_$i.xs.xmtail.nsg13_lv_nmos\[vdss\]" \
                "v(inp_$i)-v(xd_$i.xs.xcup.c1)" "v(inn_$i)-v(xd_$i.xs.xcun.c1)"
        }
        append d "dc Vcmsw $lo $hi $step\n"
        for {set i 0} {$i < $k} {incr i} {
            append d "let tail_$i = v(xd_$i.xs.tail)\nlet vdss_$i = @n.xd_$i.xs.xmtail.nsg13_lv_nmos\[vdss\]\n"
            append d "let vbcp_$i = v(inp_$i)-v(xd_$i.xs.xcup.c1)\nlet vbcn_$i = v(inn_$i)-v(xd_$i.xs.xcun.c1)\n"
            append d "wrdata sweep$i.dat tail_$i vdss_$i vbcp_$i vbcn_$i\n"
        }
        append d "echo BENCH_DONE\n.endc\n.end\n"
        return $d
    }
    append d "op\nwrdata op.dat all\n"
    set n [llength $freqs]
    append d "ac lin $n [lindex $freqs 0]G [lindex $freqs end]G\n"
    set lets {}
    for {set i 0} {$i < $k} {incr i} { append d "let s21_$i = 2*v(port2_$i)\n"; lappend lets s21_$i }
    append d "wrdata ac.dat [join $lets]\n"
    append d "echo BENCH_DONE\n.endc\n.end\n"
    return $d
}

# The fixed vb2 of attempt (ii): the voltage of one replica (Nx) carrying c0 LSB at typ
# (the half-weight point at code c0 at typ); the deck's op writes it.
variable nq::dac::single_c0 64
proc nq::dac::vb2fix_deck {lsb_uA nx corners cond} {
    set models [nq::kit_models]
    set row [dict get $corners typ]
    set i0 [expr {$nq::dac::single_c0 * $lsb_uA * 1e-6}]
    set d "* fixed vb2 of attempt (ii): a replica npn13G2 Nx=$nx diode from vcc at $nq::dac::single_c0 LSB = [nq::fmt $i0] A, typ\n"
    append d [nq::corner_libs $models $row hbt]
    append d ".temp [dict get $cond temperature_C]\n"
    append d "Vcc vcc 0 [dict get $cond supply_voltage_V]\n"
    append d "XQ vcc vcc e 0 npn13G2 Nx=$nx le=0.9u we=0.07u\n"
    append d "I0 e 0 [nq::fmt $i0]\n"
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\nwrdata op.dat v(e)\necho BENCH_DONE\n.endc\n.end\n"
    return $d
}

# ---- the DAC itself (transistor level) at its output compliance ----------------------------
# Cells (dac_unit.spice) of one DAC set to one code: segment i (1..15) on to output A (code)
# when i <= code >> 4, LSB group 2^b on to A when bit b of code is set; the rest to B.
variable nq::dac::unit_files {}
proc nq::dac::dac_subckt {code} {
    set m [expr {$code >> 4}]
    set t ".subckt dac_c$code outa outb vcb vbn von vee\n"
    append t "XCa outa vcb na vee dac_casc\nXCb outb vcb nb vee dac_casc\n"
    append t "XKa na von vbn vee dac_keep\nXKb nb von vbn vee dac_keep\n"
    for {set i 1} {$i <= 15} {incr i} {
        set g [expr {$i <= $m ? "von vee" : "vee von"}]
        append t "XS$i na nb $g vbn vee dac_group16\n"
    }
    for {set b 0} {$b < 4} {incr b} {
        set g [expr {($code >> $b) & 1 ? "von vee" : "vee von"}]
        append t "XG$b na nb $g vbn vee dac_group[expr {1 << $b}]\n"
    }
    append t ".ends dac_c$code\n"
    return $t
}

# spec: corner corners cond lsb_uA vcb von; outs: list of dicts {code va vb} (the output
# voltages: A = code output at the dump-side replica, B = the complement's at the cascode side)
proc nq::dac::dac_deck {spec outs} {
    dict with spec {}
    set models [nq::kit_models]
    set row [dict get $corners $corner]
    set d "* DAC at its output compliance (analysis/dac.tcl): corner $corner, LSB $lsb_uA uA\n"
    append d "* outputs held by ideal sources at the replica emitters' voltages of the interface bench;\n"
    append d "* reference current, cascode base vcb and logic level von ideal (stated)\n"
    append d [nq::corner_libs $models $row {hbt mos}]
    append d ".include [file join $nq::dac::here circuits dac_unit.spice]\n"
    append d ".temp [dict get $cond temperature_C]\n"
    append d ".option warn=1 maxwarns=500\n"
    append d "Vcb vcb 0 $vcb\nVon von 0 $von\n"
    set done {}
    set saves {}
    set k 0
    foreach o $outs {
        set code [dict get $o code]
        if {$code ni $done} { append d [nq::dac::dac_subckt $code]; lappend done $code }
        append d "* instance $k: code $code\n"
        append d "Iref_$k 0 vbn_$k [nq::fmt [expr {16 * $lsb_uA * 1e-6}]]\nXb_$k vbn_$k 0 dac_bias\n"
        append d "Va_$k outa_$k 0 [nq::fmt [dict get $o va]]\nVb_$k outb_$k 0 [nq::fmt [dict get $o vb]]\n"
        append d "Xdac_$k outa_$k outb_$k vcb vbn_$k von 0 dac_c$code\n"
        foreach q {gm ids vdss} { lappend saves "@n.xdac_$k.xg0.xmu.nsg13_lv_nmos\[$q\]" }
        incr k
    }
    append d ".save all [join $saves]\n"
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\nwrdata op.dat all\necho BENCH_DONE\n.endc\n.end\n"
    return $d
}

# flat devices of the DAC instances of a dac deck: dict hbt/mos as nq::flatten gives
proc nq::dac::dac_flat {outs} {
    set text [nq::slurp [file join $nq::dac::here circuits dac_unit.spice]]
    set done {}
    foreach o $outs {
        set c [dict get $o code]
        if {$c ni $done} { append text \n [nq::dac::dac_subckt $c]; lappend done $c }
    }
    set subs [nq::subckts [nq::spice_lines $text]]
    set flat {hbt {} mos {}}
    set k 0
    foreach o $outs {
        set f [nq::dac::flat_of $subs dac_c[dict get $o code] [list outa_$k outb_$k vcb vbn_$k von 0] xdac_$k.]
        foreach h [dict get $f hbt] { dict lappend flat hbt [list "dac$k.[lindex $h 0]" {*}[lrange $h 1 end]] }
        foreach m [dict get $f mos] { dict lappend flat mos [list "dac$k.[lindex $m 0]" {*}[lrange $m 1 end]] }
        # the bias replica of the instance
        dict lappend flat mos [list dac$k.xb.xmr sg13_lv_nmos vbn_$k vbn_$k 0 0]
        incr k
    }
    return $flat
}

# Monte Carlo of the unit: n instances of one unit and its on switch, drain na held at vna,
# the kit's mismatch section, setseed then reset before the one op.
variable nq::dac::mc_count 300
variable nq::dac::mc_seed 17
proc nq::dac::mc_deck {corners cond lsb_uA vna von} {
    set models [nq::kit_models]
    set row [dict get $corners typ]
    set n $nq::dac::mc_count
    set d "* DAC unit Monte Carlo (analysis/dac.tcl): $n units, typ with the kit's per-instance mismatch\n"
    append d ".lib [file join $models cornerMOSlv.lib] [dict get $row mos]_mismatch\n"
    append d ".include [file join $nq::dac::here circuits dac_unit.spice]\n"
    append d ".temp [dict get $cond temperature_C]\n"
    append d "Iref 0 vbn [nq::fmt [expr {16 * $lsb_uA * 1e-6}]]\nXb vbn 0 dac_bias\n"
    append d "Vna na 0 [nq::fmt $vna]\nVon von 0 $von\n"
    set vecs {}
    for {set k 0} {$k < $n} {incr k} {
        append d "Xu_$k na von vbn 0 dac_mc_unit\n"
        lappend vecs "@n.xu_$k.xmu.nsg13_lv_nmos\[ids\]"
    }
    append d ".save [join $vecs]\n"
    append d ".control\nset num_threads=1\nsetseed $nq::dac::mc_seed\nreset\nset wr_singlescale\nset wr_vecnames\nop\n"
    # one wrdata line per 50 vectors keeps the control lines short
    for {set i 0} {$i < $n} {incr i 50} {
        append d "wrdata mc$i.dat [join [lrange $vecs $i [expr {$i + 49}]]]\n"
    }
    append d "echo BENCH_DONE\n.endc\n.end\n"
    return $d
}

# ---- running and reading -------------------------------------------------------------------------

# A run's log: the deck reached its end, ngspice reported no error
proc nq::dac::check_log {dir log} {
    if {[catch {nq::check_run_log $dir $log BENCH_DONE} err]} { nq::die $err }
}

# Run a list of jobs {id dir deck}; returns id -> log. Any failure ends the section.
proc nq::dac::run {jobs workers} {
    set js {}
    foreach j $jobs {
        nq::ngspice_setup [dict get $j dir]
        nq::spit [file join [dict get $j dir] deck.cir] [dict get $j deck]
        lappend js [dict create id [dict get $j id] dir [dict get $j dir]]
    }
    set done [nq::run_jobs $js $workers $nq::dac::timeout_s]
    set logs {}
    foreach j $jobs {
        set r [dict get $done [dict get $j id]]
        nq::spit [file join [dict get $j dir] run.log] [dict get $r log]
        if {[dict get $r status] ne "ok"} { nq::die "[dict get $j dir]: [dict get $r status]" }
        nq::dac::check_log [dict get $j dir] [dict get $r log]
        dict set logs [dict get $j id] [dict get $r log]
    }
    return $logs
}

# One op value
proc nq::dac::opv {opd name path} {
    set v [nq::get $opd $name $path]
    if {[llength $v] != 1} { nq::die "$path: $name has [llength $v] rows, one expected" }
    return [lindex $v 0]
}

# Terminal voltages of HBTs and MOSFETs from op data: list of {dev kind q value}
proc nq::dac::terminals {opd path flat} {
    set out {}
    foreach h [dict get $flat hbt] {
        lassign $h dev c b e
        foreach n {c b e} { set v$n [expr {[set $n] eq "0" ? 0.0 : [nq::dac::opv $opd [set $n] $path]}] }
        lappend out [list $dev npn13g2 vce [expr {$vc - $ve}]] [list $dev npn13g2 vbe [expr {$vb - $ve}]] \
            [list $dev npn13g2 vbc [expr {$vb - $vc}]]
    }
    foreach m [dict get $flat mos] {
        lassign $m dev model d g s b
        foreach n {d g s b} { set v$n [expr {[set $n] eq "0" ? 0.0 : [nq::dac::opv $opd [set $n] $path]}] }
        lappend out [list $dev $model vgs [expr {$vg - $vs}]] [list $dev $model vgd [expr {$vg - $vd}]] \
            [list $dev $model vds [expr {$vd - $vs}]] [list $dev $model vdb [expr {$vd - $vb}]] \
            [list $dev $model vsb [expr {$vs - $vb}]]
    }
    return $out
}

# ---- judging (kept apart so the case runner can call them on chosen numbers) ----------------

# The record of a list with the largest (mode max) or least (mode min) value of field key;
# an empty list is an error.
proc nq::dac::pick {records key mode} {
    if {![llength $records]} { error "pick of an empty list" }
    set vals {}
    foreach r $records { lappend vals [nq::num [dict get $r $key] "$key"] }
    lassign [expr {$mode eq "max" ? [nq::argmax $vals] : [nq::argmin $vals]}] v i
    return [lindex $records $i]
}

# SOA of one terminal voltage: {over margin}; a voltage whose magnitude exceeds the limit is
# over (1.601 V against 1.6 V is over, 1.599 V is not). Limits are magnitudes (the cards'
# vce/vbe/vbc_max, VGS..VSB_MAX); forward base-collector bias is reported on its own.
proc nq::dac::soa {value limit} {
    set m [expr {$limit - abs($value)}]
    return [list [expr {$m < 0}] $m]
}

# Relative weight of code (dB against code 255) from two complex S21 values
proc nq::dac::rel_db {s21 s21_ref} { return [expr {[nq::db $s21] - [nq::db $s21_ref]}] }

# Corner spread of one quantity: max - min over the corners given as dict corner -> value;
# every one of typ, slow, fast must be there.
proc nq::dac::spread {bycorner} {
    foreach c {typ slow fast} {
        if {![dict exists $bycorner $c]} { error "corner $c missing from the spread" }
    }
    set v [dict values [dict filter $bycorner key typ slow fast]]
    return [expr {[lindex [nq::argmax $v] 0] - [lindex [nq::argmin $v] 0]}]
}

# ---- interface runs ------------------------------------------------------------------------------

proc nq::dac::interface_subs {} {
    return [nq::dac::subckts_of [concat [nq::dac::slice_files] [list [file join $nq::dac::here circuits interface.spice]]]]
}

# Results of one interface deck: list of dicts per instance: code cm s21 (19 GHz, complex)
# s21_all supply_a idac_a tail_a vcode vcomp vibias terms (terminal voltages)
proc nq::dac::read_interface {dir spec instances subs} {
    dict with spec {}
    set cell [nq::dac::cell_of $attempt $nx]
    set path [file join $dir op.dat]
    set opd [nq::read_wrdata $path 0]
    set apath [file join $dir ac.dat]
    set acd [nq::read_wrdata $apath 1]
    set freqs [dict get $cond frequencies_GHz]
    nq::check_freqs [dict get $acd scale] $freqs $apath
    set mid [lsearch -exact $freqs 19.0]
    if {$mid < 0} { nq::die "spec/operating.tsv: 19.0 GHz is not one of the frequencies" }
    set res {}
    set k 0
    foreach inst $instances {
        set code [dict get $inst code]
        lassign [nq::dac::dac_currents $attempt $lsb_uA $code] icode icomp
        set s21s [nq::get $acd s21_$k $apath]
        set r [dict create code $code cm [dict get $inst cm] s21 [lindex $s21s $mid] s21_all $s21s]
        dict set r supply_a [expr {-[nq::dac::opv $opd vcc_$k#branch $path]}]
        dict set r idac_a [expr {$icode + $icomp}]
        dict set r tail_a [expr {abs([nq::dac::opv $opd "@n.xd_$k.xs.xmtail.nsg13_lv_nmos\[ids\]" $path])}]
        dict set r vcode [nq::dac::opv $opd code_$k $path]
        dict set r vcomp [nq::dac::opv $opd comp_$k $path]
        dict set r vibias [nq::dac::opv $opd ibias_$k $path]
        set flat [nq::dac::flat_of $subs $cell [list vcc_$k 0 inp_$k inn_$k outp_$k outn_$k sel_p sel_n code_$k comp_$k ibias_$k] xd_$k.]
        dict set r terms [nq::dac::terminals $opd $path $flat]
        lappend res $r
        incr k
    }
    return $res
}

# Worst SOA figures over a list of terminal records {dev model q value}: dict with
# hbt_vce hbt_vbe hbt_vbc (largest magnitude) hbt_bcf (largest forward b-c) and mos (least
# margin), each {value dev}
proc nq::dac::soa_summary {terms limits} {
    set recs {hbt_vce {} hbt_vbe {} hbt_vbc {} hbt_bcf {} mos {}}
    foreach t $terms {
        lassign $t dev model q v
        if {$model eq "npn13g2"} {
            dict lappend recs hbt_$q [dict create dev $dev v [expr {abs($v)}] q $q]
            if {$q eq "vbc"} { dict lappend recs hbt_bcf [dict create dev $dev v $v q $q] }
        } else {
            set lim [dict get $limits $model $q]
            dict lappend recs mos [dict create dev $dev v [expr {$lim - abs($v)}] q $q raw $v lim $lim]
        }
    }
    set out {}
    foreach k {hbt_vce hbt_vbe hbt_vbc hbt_bcf} {
        if {[llength [dict get $recs $k]]} { dict set out $k [nq::dac::pick [dict get $recs $k] v max] }
    }
    if {[llength [dict get $recs mos]]} { dict set out mos [nq::dac::pick [dict get $recs mos] v min] }
    return $out
}

# ---- sizing arithmetic --------------------------------------------------------------------------

# a SPICE number with a scale suffix (1u, 0.13u, 2e-6)
proc nq::dac::spice_num {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $s -> n suf]} { error "not a SPICE number: '$s'" }
    set mult [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suf]]
    return [expr {[nq::num $n "SPICE number $s"] * $mult}]
}

# W and L (um) of the unit transistor XMu of dac_mc_unit in dac_unit.spice
proc nq::dac::unit_wl {} {
    set subs [nq::dac::subckts_of [list [file join $nq::dac::here circuits dac_unit.spice]]]
    foreach l [dict get $subs dac_mc_unit body] {
        set w [nq::words $l]
        if {[lindex $w 0] ne "xmu"} continue
        set p {}
        foreach t [lrange $w 1 end] { if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set p $k $v } }
        return [list [expr {[nq::dac::spice_num [dict get $p w]] * 1e6}] [expr {[nq::dac::spice_num [dict get $p l]] * 1e6}]]
    }
    error "dac_unit.spice: no XMu in dac_mc_unit"
}

# sigma(I)/I of one unit (fraction): mismatch dict (avt V um, abeta fraction um, sw, sl m),
# W, L (um), gm/I (1/V)
proc nq::dac::sigma_hand {mm w l gm_id} {
    set a [expr {sqrt($w * $l)}]
    set svt [expr {[dict get $mm avt] / $a}]
    set sb [expr {[dict get $mm abeta] / $a}]
    set sw [expr {[dict get $mm sw] * 1e6 / $w}]
    set sl [expr {[dict get $mm sl] * 1e6 / $l}]
    return [expr {sqrt(pow($gm_id * $svt, 2) + $sb * $sb + $sw * $sw + $sl * $sl)}]
}

# The number of unit sigmas behind the worst DNL step of a segmented DAC (bits n, s MSBs
# thermometer): binary (s = 0) 2^(n-1) units against 2^(n-1) - 1; segmented one segment of
# 2^(n-s) units against the 2^(n-s) - 1 units of the LSB part.
proc nq::dac::dnl_units {n s} {
    if {$s == 0} { return [expr {sqrt((1 << $n) - 1)}] }
    return [expr {sqrt((1 << ($n - $s + 1)) - 1)}]
}

# Replica Nx for the density match of interface.spice: the DAC's total current (255 + 2
# keep-alive units) over one steering HBT's full-weight current (1.37 mA), rounded, at least 1
proc nq::dac::nxof {lsb_uA} {
    set units [expr {(1 << $nq::dac::bits) - 1 + 2 * $nq::dac::keepalive_units}]
    return [expr {max(1, round($units * $lsb_uA * 1e-6 / 1.37e-3))}]
}

# ---- the section ------------------------------------------------------------------------------

proc nq::dac::main {argv} {
    set o [nq::section_args $argv]
    set out [file normalize [dict get $o out]]
    set workers [dict get $o workers]
    foreach f {section.md figures.tsv evidence.tsv law.tsv} { file delete [file join $out $f] }
    set runs [file join $out runs]
    file delete -force $runs

    if {[catch {
        set corners [nq::dac::corners]
        set bench [nq::dac::bench]
        set cond [nq::dac::operating]
        set sc [nq::dac::spec_conditions]
        set mm [nq::dac::mismatch lv_nmos]
        set limits [nq::dac::soa_limits]
        lassign [nq::dac::unit_wl] uw ul
    } err]} { nq::die $err }
    if {[dict get $sc dac_bits] != $nq::dac::bits} { nq::die "conditions dac_bits [dict get $sc dac_bits], the analysis is for $nq::dac::bits" }
    set lsb_spec [expr {double([dict get $sc dac_lsb_uA])}]
    set lsb_pick 5.0
    set lsbs [list $lsb_spec $lsb_pick]
    set full [expr {(1 << $nq::dac::bits) - 1}]
    set subs [nq::dac::interface_subs]
    set cm [dict get $bench vin_cm_V]
    set extra {254 240 127 15}
    set allcodes [concat $nq::dac::law_codes 0]

    # stage 1: fixed vb2 of (ii); (i) and (iii) interface decks
    set jobs {}
    set ifjobs {}
    foreach lsb $lsbs {
        set nx [nq::dac::nxof $lsb]
        set tag [string map {. p} [nq::f $lsb 0]]
        lappend jobs [dict create id vb2fix_$tag dir [file join $runs vb2fix_$tag] deck [nq::dac::vb2fix_deck $lsb $nx $corners $cond]]
        foreach attempt {ci reuse} {
            foreach corner {typ slow fast} {
                set sels [expr {$attempt eq "ci" && $lsb == $lsb_pick ? {straight crossed} : {straight}}]
                foreach sel $sels {
                    set codes $allcodes
                    if {$attempt eq "ci" && $lsb == $lsb_pick} { set codes [concat $codes $extra] }
                    set inst {}
                    foreach c $codes { lappend inst [dict create code $c cm $cm] }
                    set spec [dict create attempt $attempt lsb_uA $lsb nx $nx corner $corner select $sel \
                                  corners $corners bench $bench cond $cond vb2_fixed 0]
                    set id if_${attempt}_${tag}_${corner}_$sel
                    lappend jobs [dict create id $id dir [file join $runs $id] deck [nq::dac::interface_deck $spec $inst]]
                    lappend ifjobs [dict create id $id spec $spec inst $inst]
                }
            }
        }
    }
    # side runs at typ: the specification's LSB with Nx=1 replicas (density mismatch), and a
    # 0.5 uA LSB (full scale 0.13 mA, where the steering pair's base currents compete)
    foreach {name lsb nx} [list side_nx1 $lsb_spec 1 side_small 0.5 1] {
        set inst {}
        foreach c $allcodes { lappend inst [dict create code $c cm $cm] }
        set spec [dict create attempt ci lsb_uA $lsb nx $nx corner typ select straight \
                      corners $corners bench $bench cond $cond vb2_fixed 0]
        lappend jobs [dict create id $name dir [file join $runs $name] deck [nq::dac::interface_deck $spec $inst]]
        lappend ifjobs [dict create id $name spec $spec inst $inst]
    }
    nq::dac::run $jobs $workers
    set vb2fix {}
    foreach lsb $lsbs {
        set tag [string map {. p} [nq::f $lsb 0]]
        set p [file join $runs vb2fix_$tag op.dat]
        dict set vb2fix $lsb [nq::dac::opv [nq::read_wrdata $p 0] v(e) $p]
    }
    set R {}
    foreach j $ifjobs {
        dict set R [dict get $j id] [nq::dac::read_interface [file join $runs [dict get $j id]] [dict get $j spec] [dict get $j inst] $subs]
    }

    # stage 2: (ii) decks and the DAC at its compliance (chosen: ci at lsb_pick)
    set jobs {}
    foreach lsb $lsbs {
        set nx [nq::dac::nxof $lsb]
        set tag [string map {. p} [nq::f $lsb 0]]
        foreach corner {typ slow fast} {
            set inst {}
            foreach c $allcodes { lappend inst [dict create code $c cm $cm] }
            set spec [dict create attempt single lsb_uA $lsb nx $nx corner $corner select straight \
                          corners $corners bench $bench cond $cond vb2_fixed [dict get $vb2fix $lsb]]
            set id if_single_${tag}_${corner}_straight
            lappend jobs [dict create id $id dir [file join $runs $id] deck [nq::dac::interface_deck $spec $inst]]
            lappend ifjobs [dict create id $id spec $spec inst $inst]
        }
    }
    set vcb 1.45
    set von 1.2
    set ptag [string map {. p} [nq::f $lsb_pick 0]]
    set dacouts {}
    foreach corner {typ slow fast} {
        set outs {}
        foreach r [dict get $R if_ci_${ptag}_${corner}_straight] {
            lappend outs [dict create code [dict get $r code] va [dict get $r vcode] vb [dict get $r vcomp]]
        }
        dict set dacouts $corner $outs
        set spec [dict create corner $corner corners $corners cond $cond lsb_uA $lsb_pick vcb $vcb von $von]
        lappend jobs [dict create id dac_$corner dir [file join $runs dac_$corner] deck [nq::dac::dac_deck $spec $outs]]
    }
    nq::dac::run $jobs $workers
    foreach j [lrange $ifjobs end-5 end] {
        dict set R [dict get $j id] [nq::dac::read_interface [file join $runs [dict get $j id]] [dict get $j spec] [dict get $j inst] $subs]
    }
    set D {}
    foreach corner {typ slow fast} {
        set outs [dict get $dacouts $corner]
        set path [file join $runs dac_$corner op.dat]
        set opd [nq::read_wrdata $path 0]
        set flat [nq::dac::dac_flat $outs]
        set recs {}
        set k 0
        foreach o $outs {
            set ia [expr {-[nq::dac::opv $opd va_$k#branch $path]}]
            set ib [expr {-[nq::dac::opv $opd vb_$k#branch $path]}]
            set rec [dict create code [dict get $o code] ia $ia ib $ib na [nq::dac::opv $opd xdac_$k.na $path] \
                         nb [nq::dac::opv $opd xdac_$k.nb $path]]
            foreach q {gm ids vdss} { dict set rec $q [nq::dac::opv $opd "@n.xdac_$k.xg0.xmu.nsg13_lv_nmos\[$q\]" $path] }
            lappend recs $rec
            incr k
        }
        dict set D $corner recs $recs
        dict set D $corner terms [nq::dac::terminals $opd $path $flat]
    }

    # stage 3: Monte Carlo of the unit at the typ drain voltage of code 128
    set vna ""
    foreach r [dict get $D typ recs] { if {[dict get $r code] == 128} { set vna [dict get $r na] } }
    nq::dac::run [list [dict create id mc dir [file join $runs mc] deck [nq::dac::mc_deck $corners $cond $lsb_pick $vna $von]]] $workers
    set ids {}
    for {set i 0} {$i < $nq::dac::mc_count} {incr i 50} {
        set p [file join $runs mc mc$i.dat]
        set d [nq::read_wrdata $p 0]
        for {set k $i} {$k < min($i + 50, $nq::dac::mc_count)} {incr k} {
            lappend ids [expr {abs([nq::dac::opv $d "@n.xu_$k.xmu.nsg13_lv_nmos\[ids\]" $p])}]
        }
    }
    if {[llength $ids] != $nq::dac::mc_count} { nq::die "Monte Carlo: [llength $ids] currents, $nq::dac::mc_count expected" }

    nq::dac::report $out [dict create R $R D $D ids $ids mm $mm limits $limits uw $uw ul $ul lsbs $lsbs \
        lsb_spec $lsb_spec lsb_pick $lsb_pick vb2fix $vb2fix vcb $vcb von $von vna $vna bench $bench full $full \
        nx_spec [nq::dac::nxof $lsb_spec] nx_pick [nq::dac::nxof $lsb_pick] \
        side_nx1 [dict get $R side_nx1] side_small [dict get $R side_small]]
}

proc nq::dac::tag {lsb} { return [string map {. p} [nq::f $lsb 0]] }

# Records of one attempt, LSB, corner, select
proc nq::dac::recs {R attempt lsb corner {sel straight}} {
    set id if_${attempt}_[nq::dac::tag $lsb]_${corner}_$sel
    if {![dict exists $R $id]} { error "no results for $id" }
    return [dict get $R $id]
}
proc nq::dac::at_code {recs code} {
    foreach r $recs { if {[dict get $r code] == $code} { return $r } }
    error "no instance at code $code"
}

# law: dict code -> {rel_db phase_deg} at 19 GHz
proc nq::dac::law {recs codes} {
    set ref [dict get [nq::dac::at_code $recs 255] s21]
    set l {}
    foreach c $codes {
        set s [dict get [nq::dac::at_code $recs $c] s21]
        dict set l $c [list [nq::dac::rel_db $s $ref] [nq::deg $s]]
    }
    return $l
}

proc nq::dac::report {out a} {
    dict with a {}
    set law_codes $nq::dac::law_codes
    set spread_code 64
    set attempts {ci single reuse}
    set aname {ci "(i) complementary, replica pair" single "(ii) single DAC, one diode, fixed vb2" reuse "(iii) (i) with the DAC sum as the tail reference"}
    set ibias_ma [expr {[dict get $bench ibias_A] * 1e3}]
    set alloc_ma 5.0
    set A {}
    set lawrows {}
    set nover 0
    set nterms 0
    foreach att $attempts {
        foreach lsb $lsbs {
            set dacref_ma [expr {16 * $lsb * 1e-3 + 0.02}]
            set terms {}
            set spreadv {}
            foreach corner {typ slow fast} {
                set recs [nq::dac::recs $R $att $lsb $corner]
                set lw [nq::dac::law $recs $law_codes]
                foreach c $law_codes {
                    lassign [dict get $lw $c] db ph
                    lappend lawrows [list $att [nq::f $lsb 0] $corner $c [nq::f $db 3] [nq::f $ph 2]]
                }
                dict set spreadv $corner [lindex [dict get $lw $spread_code] 0]
                dict set A $att $lsb law $corner $lw
                foreach r $recs { lappend terms {*}[dict get $r terms] }
            }
            set typ [nq::dac::recs $R $att $lsb typ]
            set w [nq::dac::pick $typ supply_a max]
            set ivcc [expr {[dict get $w supply_a] * 1e3}]
            set rail [expr {$ivcc + ($att eq "reuse" ? 0 : $ibias_ma) + $dacref_ma}]
            dict set A $att $lsb ivcc $ivcc
            dict set A $att $lsb worst_code [dict get $w code]
            dict set A $att $lsb idac [expr {[dict get $w idac_a] * 1e3}]
            dict set A $att $lsb rail $rail
            dict set A $att $lsb core [expr {4 * $rail + $alloc_ma}]
            dict set A $att $lsb spread [nq::dac::spread $spreadv]
            dict set A $att $lsb soa [nq::dac::soa_summary $terms $limits]
            foreach t $terms {
                lassign $t dev model q v
                set l [expr {$model eq "npn13g2" ? [dict get $limits hbt $q] : [dict get $limits $model $q]}]
                if {[lindex [nq::dac::soa $v $l] 0]} { incr nover }
                incr nterms
            }
            dict set A $att $lsb dacref $dacref_ma
        }
    }
    set pick ci
    # chosen design's slice current per corner (worst code and select), less the DAC's current
    foreach corner {typ slow fast} {
        set v {}
        foreach sel {straight crossed} {
            foreach r [nq::dac::recs $R ci $lsb_pick $corner $sel] {
                lappend v [dict create x [expr {([dict get $r supply_a] - [dict get $r idac_a]) * 1e3}] code [dict get $r code] sel $sel]
            }
        }
        dict set slice $corner [nq::dac::pick $v x max]
    }
    # the least-drawing attempt at the specification's LSB
    set least ""
    foreach att $attempts {
        if {$least eq "" || [dict get $A $att $lsb_spec core] < [dict get $A $least $lsb_spec core]} { set least $att }
    }
    set lsb35_core [dict get $A $least $lsb_spec core]
    set units [expr {$full + 2 * $nq::dac::keepalive_units}]
    set dac_supply [expr {$units * $lsb_pick * 1e-3}]
    set lsb35_dac [expr {$units * $lsb_spec * 1e-3}]

    # unit: hand vs Monte Carlo
    set r128 [nq::dac::at_code [dict get $D typ recs] 128]
    set gm_id [expr {[dict get $r128 gm] / abs([dict get $r128 ids])}]
    set s_hand [expr {100 * [nq::dac::sigma_hand $mm $uw $ul $gm_id]}]
    set n [llength $ids]
    set mean 0.0
    foreach i $ids { set mean [expr {$mean + $i / $n}] }
    set var 0.0
    foreach i $ids { set var [expr {$var + pow($i - $mean, 2) / ($n - 1)}] }
    set s_mc [expr {100 * sqrt($var) / $mean}]
    set msb 4
    set ku [nq::dac::dnl_units $nq::dac::bits $msb]
    set kb [nq::dac::dnl_units $nq::dac::bits 0]
    set s_use [expr {max($s_hand, $s_mc)}]
    set dnl [expr {3 * $ku * $s_use / 100}]
    set need_seg [expr {100 * 0.5 / (3 * $ku)}]
    set need_bin [expr {100 * 0.5 / (3 * $kb)}]
    # area a binary design would need for need_bin, same gm/I (sigma scales with 1/sqrt(WL))
    set wl_bin [expr {$uw * $ul * pow($s_hand / $need_bin, 2)}]

    # DAC at its compliance, every code class and corner
    set dterms {}
    set pc {}
    set worst_dev 0.0
    set sw_vds 0.0
    set dsoa [nq::dac::soa_summary [concat {*}[lmap c {typ slow fast} {dict get $D $c terms}]] $limits]
    set vdss 0.0
    foreach corner {typ slow fast} {
        set ts [dict get $D $corner terms]
        lappend dterms {*}$ts
        dict set pc $corner [nq::dac::soa_summary $ts $limits]
        # each output against the straight line through its own end points (INL, LSB), and the
        # gain error of the slope against the nominal LSB
        set recs [dict get $D $corner recs]
        set r0 [nq::dac::at_code $recs 0]
        set r255 [nq::dac::at_code $recs 255]
        set sa [expr {([dict get $r255 ia] - [dict get $r0 ia]) / 255.0}]
        set sb [expr {([dict get $r0 ib] - [dict get $r255 ib]) / 255.0}]
        foreach r $recs {
            set c [dict get $r code]
            set xa [expr {([dict get $r ia] - [dict get $r0 ia] - $c * $sa) / $sa}]
            set xb [expr {([dict get $r ib] - [dict get $r255 ib] - ($full - $c) * $sb) / $sb}]
            set worst_dev [expr {max($worst_dev, abs($xa), abs($xb))}]
            set vdss [expr {max($vdss, [dict get $r vdss])}]
        }
        foreach x [list $sa $sb] { set gain_err [expr {max([expr {[info exists gain_err] ? $gain_err : 0}], abs($x / ($lsb_pick * 1e-6) - 1))}] }
        # on switches: VGS above 0.4 V
        set gs {}
        foreach t $ts { lassign $t dev model q v; if {[regexp {\.xs[ab]$} $dev] && $q eq "vgs"} { dict set gs $dev $v } }
        foreach t $ts {
            lassign $t dev model q v
            if {$q eq "vds" && [dict exists $gs $dev] && [dict get $gs $dev] > 0.4} { set sw_vds [expr {max($sw_vds, $v)}] }
        }
    }
    # (iii): room between the outputs and the reference node against what the DAC needs
    set room 1e9
    foreach corner {typ slow fast} {
        foreach r [nq::dac::recs $R reuse $lsb_pick $corner] {
            set room [expr {min($room, min([dict get $r vcode], [dict get $r vcomp]) - [dict get $r vibias])}]
        }
    }
    set vce_floor 0.3
    set need_room [expr {$vdss + $sw_vds + $vce_floor}]
    set vibias_max 0.0
    set vout_min 1e9
    set vout_max -1e9
    foreach corner {typ slow fast} {
        foreach r [nq::dac::recs $R reuse $lsb_pick $corner] { set vibias_max [expr {max($vibias_max, [dict get $r vibias])}] }
        foreach sel {straight crossed} {
            foreach r [nq::dac::recs $R ci $lsb_pick $corner $sel] {
                set vout_min [expr {min($vout_min, [dict get $r vcode], [dict get $r vcomp])}]
                set vout_max [expr {max($vout_max, [dict get $r vcode], [dict get $r vcomp])}]
            }
        }
    }
    # (iii): the cascode base that would leave vdss + switch VDS below the cascode's emitter
    set casc_vbe [dict get $dsoa hbt_vbe v]
    set vcb_reuse [expr {$vibias_max + $vdss + $sw_vds + $casc_vbe}]
    # (ii) at the specification's LSB: the highest code that keeps the core within 25 mA
    set x [dict get $A single $lsb_spec]
    set fixed_ma [expr {[dict get $x rail] - [dict get $x idac]}]
    set c68 [expr {int(floor(((25.0 - $alloc_ma) / 4.0 - $fixed_ma) / ($lsb_spec * 1e-3))) - $nq::dac::keepalive_units}]
    set lw_nx1 [nq::dac::law $side_nx1 {64 16 1}]
    set lw_small [nq::dac::law $side_small {64 16 1 0}]
    set lw_ci_lo [nq::dac::law [nq::dac::recs $R ci $lsb_pick typ] {0}]

    # ---- figures
    set pitch_x 4.0
    set pitch_y 5.0
    set arr_w 18
    set arr_h 19
    set law_pick [dict get $A ci $lsb_pick law typ]
    set F {}
    lappend F [list dac_lsb_uA [nq::f $lsb_pick 1] uA "chosen; the specification's $lsb_spec uA fails the 25 mA row (lsb35_core_total_mA)"]
    lappend F [list dac_full_scale_uA [nq::f [expr {$full * $lsb_pick}] 0] uA "255 LSB on one output; plus one keep-alive unit on each output"]
    lappend F [list dac_bits $nq::dac::bits bit "conditions.tsv"]
    lappend F [list dac_segmentation_msb_bits $msb bit "4 MSBs unary (15 segments of 16 units), 4 LSBs binary"]
    lappend F [list dac_unit_w_um [nq::f $uw 2] um "sg13_lv_nmos unit, analysis/circuits/dac_unit.spice"]
    lappend F [list dac_unit_l_um [nq::f $ul 2] um "sg13_lv_nmos unit"]
    lappend F [list dac_unit_count $units units "255 switched + 2 keep-alive; bias replica (16 units) and dummies not counted"]
    lappend F [list dac_unit_sigma_pct_hand [nq::f $s_hand 3] % "kit mismatch model, gm/I [nq::f $gm_id 2] /V from the typ op"]
    lappend F [list dac_unit_sigma_pct_mc [nq::f $s_mc 3] % "$n units, seed $nq::dac::mc_seed, mos_tt_mismatch"]
    lappend F [list dac_dnl_3sigma_lsb [nq::f $dnl 3] LSB "3 x sqrt(31) x max(hand, MC) sigma"]
    foreach corner {typ slow fast} {
        set w [dict get $slice $corner]
        lappend F [list slice_supply_mA_$corner [nq::f [dict get $w x] 3] mA "from vcc less the DAC's current, worst code [dict get $w code], [dict get $w sel]"]
    }
    lappend F [list ibias_ref_mA [nq::f $ibias_ma 3] mA "tail mirror reference per slice (cells/vga_slice/bench.tsv)"]
    lappend F [list dac_supply_mA [nq::f $dac_supply 3] mA "257 units x [nq::f $lsb_pick 0] uA, the same at every code"]
    lappend F [list dac_ref_mA [nq::f [dict get $A ci $lsb_pick dacref] 3] mA "estimate: 16-unit bias replica (simulated) + 0.02 mA cascode-base bias (not simulated)"]
    lappend F [list lsb35_dac_supply_mA [nq::f $lsb35_dac 3] mA "257 units x [nq::f $lsb_spec 0] uA at every code (complementary); (ii) draws the same at code 255"]
    lappend F [list lsb35_core_total_mA [nq::f $lsb35_core 2] mA "attempt [dict get $aname $least], typ, worst code: 4 x rail + 5 mA allotment"]
    foreach c $law_codes {
        lappend F [list weight_db_code_$c [nq::f [lindex [dict get $law_pick $c] 0] 3] dB "chosen design, typ, 19.0 GHz, straight, relative to code 255"]
    }
    lappend F [list weight_spread_db [nq::f [dict get $A ci $lsb_pick spread] 3] dB "typ/slow/fast at code $spread_code"]
    lappend F [list dac_array_units_w $arr_w units "16 + dummy ring"]
    lappend F [list dac_array_units_h $arr_h units "17 + dummy ring (257 units, 15 inner dummies)"]
    lappend F [list dac_unit_pitch_x_um [nq::f $pitch_x 1] um "estimate: unit with its switch pair share"]
    lappend F [list dac_unit_pitch_y_um [nq::f $pitch_y 1] um "estimate"]
    lappend F [list dac_core_total_mA [nq::f [dict get $A ci $lsb_pick core] 2] mA "chosen design, typ, 4 x rail + 5 mA allotment"]
    lappend F [list dac_mos_margin_min_V [nq::f [dict get $dsoa mos v] 3] V "DAC MOSFETs at their compliance, every code class and corner"]
    nq::write_figures $out $F

    set t "attempt\tlsb_uA\tcorner\tcode\tweight_db\tphase_deg\n"
    foreach r $lawrows { append t [join $r \t] \n }
    nq::spit [file join $out law.tsv] $t

    set ok [expr {$lsb_pick == $lsb_spec && [dict get $A ci $lsb_pick core] <= 25.0}]
    nq::write_evidence $out [list [list lsb35 [expr {$ok ? "pass" : "FAIL"}] \
        "at $lsb_spec uA the least-drawing attempt ([dict get $aname $least]) needs [nq::f $lsb35_core 1] mA for the core (4 DACs [nq::f [expr {4 * $lsb35_dac}] 1] mA at the worst code) against 25 mA; the design uses [nq::f $lsb_pick 0] uA ([nq::f [dict get $A ci $lsb_pick core] 1] mA at typ in this section's count; the budget section's worst corner, with the bias allotment, is its total_worst_mA)"]]

    # ---- section.md
    set m "## DAC and steering interface (issue 5 c)\n\n"
    append m "Written by analysis/dac.tcl. Benches: cells/vga_slice inside the interface cells of\n"
    append m "analysis/circuits/interface.spice, one ngspice deck per attempt, LSB, corner and select with one\n"
    append m "instance per code; 17.8/19.0/20.2 GHz; the behavioural baluns of cells/vga_slice/bench_sp.cir (100-ohm ports).\n"
    append m "The DAC is ideal current sources in the interface benches (stated): output 'code' sinks (code + 1) LSB\n"
    append m "from the dump-side replica (vctl), output '255 - code' sinks (256 - code) LSB from the cascode-side\n"
    append m "replica (vb2): the + 1 is one keep-alive unit on each output. The translinear loop gives\n"
    append m "I(qcas)/I(qdump) = I(dump-side replica)/I(cascode-side replica), so the cascode's share follows code.\n"
    append m "Input common mode [nq::f [dict get $bench vin_cm_V] 2] V, select levels and the 0.3 mA reference from\n"
    append m "cells/vga_slice/bench.tsv. Replica Nx = DAC total / 1.37 mA (density of one steering HBT at full weight):\n"
    append m "Nx=$nx_pick at [nq::f $lsb_pick 0] uA, Nx=$nx_spec at [nq::f $lsb_spec 0] uA. Attempt (ii) holds vb2 at\n"
    append m "[nq::f [dict get $vb2fix $lsb_pick] 4] V ([nq::f $lsb_pick 0] uA) / [nq::f [dict get $vb2fix $lsb_spec] 4] V ([nq::f $lsb_spec 0] uA): a replica's voltage at\n"
    append m "$nq::dac::single_c0 LSB, typ (half weight at code $nq::dac::single_c0 at typ).\n\n"
    append m "Rail current = I(vcc) of the slice bench at the worst code (slice, interface, DAC outputs) + the 0.3 mA\n"
    append m "mirror reference (not in (iii), where the DAC's sum is the reference) + the DAC's bias branch\n"
    append m "(16 LSB + 0.02 mA, estimate). Core = 4 x rail + 5 mA for subtractor and buffer (allotment, not simulated).\n\n"
    append m "| attempt | LSB uA | rail mA (typ, worst code) | core mA | 128 | 64 | 16 | 4 | 1 dB (typ, 19 GHz) | spread at $spread_code dB | VCE / VBE / \\|VBC\\| max V | B-C forward max V | MOS margin V |\n"
    append m "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach att $attempts {
        foreach lsb $lsbs {
            set x [dict get $A $att $lsb]
            set lw [dict get $x law typ]
            set s [dict get $x soa]
            set row "| [dict get $aname $att] | [nq::f $lsb 0] | [nq::f [dict get $x rail] 3] (code [dict get $x worst_code]) | [nq::f [dict get $x core] 2] |"
            foreach c {128 64 16 4 1} { append row " [nq::f [lindex [dict get $lw $c] 0] 2] |" }
            append row " [nq::f [dict get $x spread] 2] | [nq::f [dict get $s hbt_vce v] 3] / [nq::f [dict get $s hbt_vbe v] 3] / [nq::f [dict get $s hbt_vbc v] 3] |"
            append row " [nq::f [dict get $s hbt_bcf v] 3] ([dict get $s hbt_bcf dev]) | [nq::f [dict get $s mos v] 3] |"
            append m $row \n
        }
    }
    append m "\nSOA limits read from the model cards: npn13G2 VCE/VBE/VBC [dict get $limits hbt vce]/[dict get $limits hbt vbe]/[dict get $limits hbt vbc] V;\n"
    append m "sg13_lv_nmos VGS/VGD/VDS/VDB/VSB [join [lmap q {vgs vgd vds vdb vsb} {dict get $limits sg13_lv_nmos $q}] /] V. HBT maxima over codes 255 .. 0 and the\n"
    append m "three corners (straight); MOS margins of the slice's mirror (and (iii)'s added reference). Terminals beyond\n"
    append m "their card's limit over all attempts, LSBs, codes and corners: $nover of $nterms.\n\n"
    append m "Weight law at 19.0 GHz, relative to code 255, typ (law.tsv has every corner and the phases): the RF weight is\n"
    append m "compressed against the DC split (ideal code/255: -6.02, -12.04, -24.08, -36.12, -48.13 dB) by the\n"
    append m "steering HBTs' emitter resistance; the code table absorbs a monotonic law.\n\n"
    append m "### Choice: complementary DAC at [nq::f $lsb_pick 0] uA LSB into the replica pair (attempt (i))\n\n"
    append m "- At [nq::f $lsb_spec 0] uA every attempt is over 25 mA: one DAC draws 257 x [nq::f $lsb_spec 0] uA = [nq::f $lsb35_dac 3] mA at its\n"
    append m "  worst code (at every code for (i) and (iii), at code 255 for (ii)); the least-drawing attempt puts the core at\n"
    append m "  [nq::f $lsb35_core 2] mA. (ii) at [nq::f $lsb_spec 0] uA fits 25 mA only while the table stays at or below code $c68; and its law\n"
    append m "  spans only [nq::f [expr {-[lindex [dict get $A single $lsb_spec law typ 1] 0]}] 1] dB from code 255 to code 1 (typ) against\n"
    append m "  [nq::f [expr {-[lindex [dict get $A ci $lsb_spec law typ 1] 0]}] 1] dB for (i): the fixed vb2 compresses the top of the range. Its small spread in dB at code\n"
    append m "  $spread_code is that of a weight only [nq::f [expr {-[lindex [dict get $A single $lsb_spec law typ 64] 0]}] 1] dB below full.\n"
    append m "- At [nq::f $lsb_pick 0] uA, (i) puts the core at [nq::f [dict get $A ci $lsb_pick core] 2] mA (typ), [nq::f [expr {25.0 - [dict get $A ci $lsb_pick core]}] 2] mA below the row\n"
    append m "  for the corners' spread and what is not counted. The largest LSB that fits 25 mA with this accounting is about\n"
    append m "  [nq::f [expr {(25.0 - $alloc_ma - 4 * ([dict get $A ci $lsb_pick ivcc] - $dac_supply + $ibias_ma + 0.02)) / (4 * ($units + 16) * 1e-3)}] 1] uA. 5 uA keeps\n"
    append m "  the Nx=1 replicas at one steering HBT's density (1.285 mA against 1.37 mA). Side run side_nx1 (typ,\n"
    append m "  [nq::f $lsb_spec 0] uA with Nx=1 replicas): code 64 [nq::f [lindex [dict get $lw_nx1 64] 0] 1] dB, code 16 [nq::f [lindex [dict get $lw_nx1 16] 0] 1] dB: the replica's ohmic drop\n"
    append m "  no longer cancels and the law collapses; the Nx=[nq::dac::nxof $lsb_spec] replicas of the table restore it.\n"
    append m "- A much smaller LSB loses the law to the steering pair's base currents (about 2.75 mA / beta): side run side_small\n"
    append m "  (typ, 0.5 uA LSB, 0.13 mA full scale) reaches only [nq::f [lindex [dict get $lw_small 0] 0] 1] dB at code 0 and [nq::f [lindex [dict get $lw_small 16] 0] 1] dB at code 16,\n"
    append m "  against [nq::f [lindex [dict get $lw_ci_lo 0] 0] 1] dB and [nq::f [lindex [dict get $A ci $lsb_pick law typ 16] 0] 1] dB at 5 uA.\n"
    append m "- (iii) was tried: the DAC's constant sum (257 LSB) sinks into the mirror's reference diode (widened to keep\n"
    append m "  2.75 mA in the tail). It saves the 0.3 mA reference a slice ([nq::f [expr {[dict get $A ci $lsb_pick core] - [dict get $A reuse $lsb_pick core]}] 2] mA on the core) and keeps the law\n"
    append m "  (table). The DAC's outputs then have [nq::f $room 3] V above the reference node (least over codes and corners)\n"
    append m "  against [nq::f $need_room 3] V the transistor DAC needs (unit VDSAT [nq::f $vdss 3] V + on-switch VDS [nq::f $sw_vds 3] V + [nq::f $vce_floor 1] V\n"
    append m "  VCE floor of the output cascode), but only with the cascode base at about [nq::f $vcb_reuse 2] V (reference node\n"
    append m "  [nq::f $vibias_max 3] V + VDSAT + switch + cascode VBE [nq::f $casc_vbe 3] V), which is [nq::f [expr {$vcb_reuse - $vout_min}] 2] V above the lowest output\n"
    append m "  (cascode base-collector forward), and with switch gates above [nq::f [expr {$vibias_max + $vdss + 0.5}] 1] V, above the 1.2 V logic.\n"
    append m "  It also ties each slice's tail to its DAC's full scale. Not chosen: the saving is small against that; it\n"
    append m "  stays the fallback if the budget tightens (its DAC would need its own compliance run). Stacking the DAC\n"
    append m "  current through another stage does not fit 2.5 V: the replica diodes hang from vcc.\n\n"
    append m "### DAC unit and array\n\n"
    append m "Mismatch read from the kit's model file [dict get $mm file] (sg13g2_lv_nmos_*_mm, one sigma):\n"
    append m "A_VT [nq::f [expr {[dict get $mm avt] * 1e3}] 2] mV um, A_beta [nq::f [expr {[dict get $mm abeta] * 100}] 2] % um,\n"
    append m "sigma W [nq::f [expr {[dict get $mm sw] * 1e9}] 1] nm, sigma L [nq::f [expr {[dict get $mm sl] * 1e9}] 1] nm (absolute).\n"
    append m "DNL within 0.5 LSB at 3 sigma needs sigma(I)/I <= [nq::f $need_bin 2] % for a binary array (128 units against 127) and\n"
    append m "<= [nq::f $need_seg 2] % for 4+4 segmentation (one 16-unit segment against the 15 LSB units). Segmented 4+4 is chosen:\n"
    append m "at the same gm/I a binary unit would need W x L about [nq::f $wl_bin 1] um2 instead of [nq::f [expr {$uw * $ul}] 1] um2, and its MSB switch\n"
    append m "would carry 128 units; the cost is a 4-to-15 thermometer decoder.\n\n"
    append m "| unit | W/L um | LSB uA | gm/I /V (typ) | sigma(I)/I hand | sigma(I)/I MC | DNL 3 sigma LSB |\n|---|---|---|---|---|---|---|\n"
    append m "| sg13_lv_nmos | [nq::f $uw 2]/[nq::f $ul 2] | [nq::f $lsb_pick 1] | [nq::f $gm_id 2] | [nq::f $s_hand 2] % | [nq::f $s_mc 2] % ($n units, seed $nq::dac::mc_seed) | [nq::f $dnl 3] |\n\n"
    append m "Hand: sigma^2 = (gm/I x A_VT)^2/WL + A_beta^2/WL + (sigma W/W)^2 + (sigma L/L)^2. Monte Carlo: $n units\n"
    append m "each with its on switch, drain held at [nq::f $vna 3] V (the typ code-128 operating point), mos_tt_mismatch,\n"
    append m "`setseed $nq::dac::mc_seed` then `reset`, one op. The DNL figure uses the larger of the two sigmas.\n\n"
    append m "Output compliance: the outputs sit at the replica emitters, [nq::f $vout_min 3] to [nq::f $vout_max 3] V over codes, selects and corners.\n"
    append m "An NMOS drain there would have VDB that high, above the lv and the hv cards' 1.6 V (hv devices do not help:\n"
    append m "their VDB limit is 1.6 V too), so each output has an npn13G2 cascode (base at [nq::f $vcb 2] V, ideal bias) and every\n"
    append m "MOSFET sits below it. The transistor-level DAC (analysis/circuits/dac_unit.spice; 15 segments, binary groups,\n"
    append m "keep-alive units, bias replica at 16 LSB, switch gates 0 / [nq::f $von 1] V ideal) was run at the interface's output\n"
    append m "voltages for codes [join [lsort -integer -decreasing [lsort -unique [lmap r [dict get $D typ recs] {dict get $r code}]]] {, }]\n"
    append m "(every code class: all on one side, all on the other, segment boundaries, mid scale):\n\n"
    append m "| corner | worst MOS term | margin V | cascode VCE max V | cascode B-C forward max V |\n|---|---|---|---|---|\n"
    foreach corner {typ slow fast} {
        set s [dict get $pc $corner]
        append m "| $corner | [dict get $s mos dev] [string toupper [dict get $s mos q]] [nq::f [dict get $s mos raw] 3] V (limit [dict get $s mos lim]) | [nq::f [dict get $s mos v] 3] | [nq::f [dict get $s hbt_vce v] 3] | [nq::f [dict get $s hbt_bcf v] 3] |\n"
    }
    append m "\nThe DAC's outputs against the straight line through their own end points: worst [nq::f $worst_dev 3] LSB over the codes\n"
    append m "and corners (nominal devices); slope against the nominal [nq::f $lsb_pick 0] uA within [nq::f [expr {100 * $gain_err}] 2] % (the bias replica's VDS\n"
    append m "differs from the units', the cascodes' base current): a full-scale error common to both outputs, not a DNL.\n\n"
    append m "Array: 257 units in a 16 x 17 core (15 inner dummies) with a dummy ring: $arr_w x $arr_h positions at an estimated\n"
    append m "[nq::f $pitch_x 1] x [nq::f $pitch_y 1] um pitch (unit 1 x 2 um gate with its diffusions, its share of the switches and a routing\n"
    append m "channel): [nq::f [expr {$arr_w * $pitch_x}] 0] x [nq::f [expr {$arr_h * $pitch_y}] 0] um a DAC before the guard ring, about [nq::f [expr {4 * $arr_w * $pitch_x * $arr_h * $pitch_y * 1e-6}] 4] mm2 for four.\n\n"
    append m "### Currents of the chosen design\n\n"
    append m "| corner | slice mA (worst code, select; less the DAC) |\n|---|---|\n"
    foreach corner {typ slow fast} {
        set w [dict get $slice $corner]
        append m "| $corner | [nq::f [dict get $w x] 3] (code [dict get $w code], [dict get $w sel]) |\n"
    }
    append m "\nOne DAC [nq::f $dac_supply 3] mA at every code + bias branch [nq::f [dict get $A ci $lsb_pick dacref] 3] mA (estimate); reference 0.3 mA a slice;\n"
    append m "core at typ [nq::f [dict get $A ci $lsb_pick core] 2] mA against the 25 mA row. At the specification's [nq::f $lsb_spec 0] uA: one DAC\n"
    append m "[nq::f $lsb35_dac 3] mA, core [nq::f $lsb35_core 2] mA: inventory item dac_lsb_35uA stays unmet (evidence.tsv: lsb35 FAIL).\n"
    nq::spit [file join $out section.md] $m
    puts "dac: wrote [file join $out section.md]"
}

if {![info exists ::nq_lib_only]} { nq::dac::main $argv }
