# results_dac8.tcl (sources results.tcl for nq::case_write): writes a complete, passing set of
# dac8 results for the check step into a folder, with chosen measurements replaced, so that each
# test case plants exactly one change. The nominal transfer is the ideal one of every run,
#   iout(code) = (code + 1) LSB    iout_b(code) = (256 - code) LSB    LSB = 5 * 2^-20 A,
# an LSB a power of two times a small whole number so that every point, the end-point LSB, every
# step and every sum is exact in binary: a figure planted at a limit lands on it exactly. The
# figures: every step 1 LSB, DNL 0, INL 0, complement 0, full scale -4.63 % (1.2207 mA against
# 1.28 mA), the exact operating points equal to the transfer (recon 0), no logic mismatch, MOS
# margins 0.4 V, HBTs well inside (vbc of one forward, of the other reverse).
#   nq::case_results_dac8 DIR ?overrides? ?drop?
# overrides: list of {netlist run select weight freq quantity value} that replace (or add) a
#   measurement; quantity "=file:QUANTITY" replaces a value in a sign-off result file.
# drop: list of measurement keys (netlist,run,select,weight,freq,quantity) or file names.
# The nominal files are made once per process, written into one folder beside the cases
# (.nominal_dac8) and hard-linked into each case's folder: a case writes only the files its
# overrides and drops touch (the whole set is about 22000 measurements in 36 files, 1.3 MB). A
# caller that changes a planted file afterwards must delete it and write a new one, never write
# into it: that would change the shared copy under every case.

source [file join [file dirname [info script]] results.tcl]

namespace eval nq::dac8 {
    variable lsb [expr {5.0 * 2.0 ** -20}]
    # per sim file: dict key -> 7-field line, in writing order; and the same as text
    variable lines {}
    variable text {}
    # the settings of cells/dac8/bench.tsv: code classes and check codes at the low output level,
    # codes 0 and 255 at the high one (dc); codes 0 and 255 at the low one (mc)
    variable set_dc {}
    foreach x {0 255 1 2 4 8 16 32 64 128 15 127 191 240} { lappend set_dc [list lo $x] }
    foreach x {0 255} { lappend set_dc [list hi $x] }
    variable set_mc {{lo 0} {lo 255}}
    # one least-margin MOSFET per terminal pair (the bench writes the one with the least margin)
    variable mos_dev {vgs xd00.xm0nc vgd xd00.xm0nc vgb xd00.xm0nc vds xd10.xm1ni vdb xd10.xm1ni vsb xd03.xm0nb}
    # the output cascodes: vbc = vbe - vce, xqa a little forward, xqb reverse
    variable hbt {xqa {0.62 0.78 0.16} xqb {1.05 0.85 -0.2}}
}

# the runs: every corner on both netlists (bench dc), mc01..mc30 on the extracted one (bench mc)
proc nq::dac8::runs {} {
    set runs {}
    foreach n {schematic extracted} { foreach c {typ slow fast} { lappend runs [list $n $c] } }
    for {set k 1} {$k <= 30} {incr k} { lappend runs [list extracted [format mc%02d $k]] }
    return $runs
}
proc nq::dac8::w {code} { return c[format %03d $code] }
# the ideal transfer points (exact doubles; Tcl prints the shortest string that reads back the same)
proc nq::dac8::ideal {port code} {
    variable lsb
    return [expr {$port eq "iout" ? ($code + 1) * $lsb : (256 - $code) * $lsb}]
}

proc nq::dac8::make {} {
    variable lines; variable text; variable set_dc; variable set_mc; variable mos_dev; variable hbt
    if {[dict size $lines]} return
    foreach nr [nq::dac8::runs] {
        lassign $nr n c
        set d [dict create]
        set settings [expr {[string match mc* $c] ? $set_mc : $set_dc}]
        foreach s $settings {
            lassign $s lvl code
            set w [w $code]
            set here {}
            lappend here iout [ideal iout $code] iout_b [ideal iout_b $code]
            lappend here supply_a 1.4e-3 soa_warnings 0 logic_mismatch 0 mos_count 1438
            foreach {q dev} $mos_dev { lappend here mos_margin_$q:$dev 0.4 mos_$q:$dev 1.2 }
            foreach {dev v} $hbt {
                lassign $v vce vbe vbc
                lappend here vce:$dev $vce vbe:$dev $vbe vbc:$dev $vbc
            }
            foreach {q v} $here { dict set d "$n,$c,$lvl,$w,-,$q" [list $n $c $lvl $w - $q $v] }
        }
        for {set k 0} {$k < 256} {incr k} {
            foreach p {iout iout_b} { dict set d "$n,$c,rec,[w $k],-,$p" [list $n $c rec [w $k] - $p [ideal $p $k]] }
        }
        dict set lines sim_${n}_$c.tsv $d
        dict set text sim_${n}_$c.tsv [text_of [dict values $d]]
    }
}
# the folder of the nominal files under parent, written afresh once per process (a folder left by
# an earlier run may hold another writer's files)
proc nq::dac8::store {parent} {
    variable text; variable stores
    set d [file join $parent .nominal_dac8]
    if {![info exists stores] || $d ni $stores} {
        file delete -force $d
        file mkdir $d
        dict for {file t} $text { nq::spit [file join $d $file] $t }
        lappend stores $d
    }
    return $d
}
proc nq::dac8::text_of {ls} {
    set out [join $nq::meas_header "\t"]\n
    foreach l $ls { append out [join $l "\t"]\n }
    return $out
}

proc nq::case_results_dac8 {dir {overrides {}} {drop {}}} {
    nq::dac8::make
    file delete -force $dir
    file mkdir $dir
    # the measurements each touched file ends with
    set touched {}
    set signoff {}
    foreach o $overrides {
        lassign $o n c sel w f q v
        if {[string match =* $q]} { lappend signoff $o; continue }
        if {[llength $o] != 7} { error "override needs 7 fields: $o" }
        set file sim_${n}_$c.tsv
        if {![dict exists $touched $file]} {
            dict set touched $file [expr {[dict exists $nq::dac8::lines $file] ? [dict get $nq::dac8::lines $file] : {}}]
        }
        dict set touched $file "$n,$c,$sel,$w,$f,$q" $o
    }
    foreach k $drop {
        if {[string match *.tsv $k]} continue
        lassign [split $k ,] n c
        set file sim_${n}_$c.tsv
        if {![dict exists $touched $file]} { dict set touched $file [dict get $nq::dac8::lines $file] }
        if {![dict exists $touched $file $k]} { error "drop $k: no such measurement" }
        dict unset touched $file $k
    }
    set store [nq::dac8::store [file dirname $dir]]
    dict for {file text} $nq::dac8::text {
        if {$file in $drop || [dict exists $touched $file]} continue
        # a copy where the file system has no hard links
        if {[catch {file link -hard [file join $dir $file] [file join $store $file]}]} { nq::spit [file join $dir $file] $text }
    }
    dict for {file d} $touched {
        if {$file in $drop} continue
        nq::spit [file join $dir $file] [nq::dac8::text_of [dict values $d]]
    }
    # sign-off results in the project's planted form; the cross-check covers both netlists with
    # the figures rows::crosscheck_need asks of dac8: 3 corners x (2 x 256 + 2 x 16) = 1632 each
    set files {
        drc.tsv {drc_errors 0}
        lvs.tsv {lvs_match 1}
        guardring.tsv {mos_groups 40 mos_groups_unringed 0}
        pex.tsv {pex_cap_count 2400 pex_cap_total_fF 850.0 pex_netlist_match 1}
        crosscheck.tsv {disagreements 0 compared 3264 compared_schematic 1632 compared_extracted 1632}
        area.tsv {width_um 180.0 height_um 150.0}
        mapcheck.tsv {map_units 272 map_mismatch 0}
    }
    nq::case_write $dir {} $files $signoff [lmap k $drop {expr {[string match *.tsv $k] ? $k : [continue]}}]
}
