# results_dac_arrays.tcl (sources results.tcl for nq::case_write): writes a complete, passing set
# of dac_arrays results for the check step into a folder, with chosen measurements replaced, so
# that each test case plants exactly one change. The runs are those of cells/dac_arrays/benches.tsv
# (extracted: typ, slow, fast; schematic: typ); each holds the ten anchor codes at the low level and
# the built transfers of the four arrays' eight outputs. Nominal transfers are ideal: iout_<a> at
# code k is (k + 1) x 5 uA and iout_b_<a> (256 - k) x 5 uA (DNL 0, every step 1 LSB, full scale
# 1.28 mA: 0 %).
#   nq::case_results_dac_arrays DIR ?overrides? ?drop? ?transfers?
# overrides: list of {netlist run select weight freq quantity value} that replace (or add) a
#   measurement; quantity "=file:QUANTITY" replaces a value in a sign-off result file.
# drop: list of measurement keys (netlist,run,select,weight,freq,quantity) or file names.
# transfers: dict {netlist run port} -> the 256 built values of that output (code 0 first), in
#   place of the nominal ones.
# nq::dac_steps SIZE AT: a transfer of 256 codes whose step from code AT to AT+1 is SIZE LSB and
#   whose other 254 steps share the rest equally, so that the end points stay at 5 uA and 1.28 mA
#   (the end-point LSB stays 5 uA): its worst DNL is SIZE - 1 at that step.

source [file join [file dirname [info script]] results.tcl]

set nq::dac_arrays_names {ip in qp qn}
set nq::dac_arrays_runs {{extracted typ} {extracted slow} {extracted fast} {schematic typ}}

proc nq::dac_steps {size at} {
    set lsb 5e-6
    set other [expr {(255.0 - $size) / 254.0}]
    set t [list $lsb]
    for {set k 1} {$k < 256} {incr k} {
        set s [expr {$k - 1 == $at ? $size : $other}]
        lappend t [expr {[lindex $t end] + $s * $lsb}]
    }
    # the last point exactly at 256 LSB (the sum of the steps rounds)
    lset t 255 [expr {256 * $lsb}]
    return $t
}

proc nq::case_results_dac_arrays {dir {overrides {}} {drop {}} {transfers {}}} {
    file delete -force $dir
    file mkdir $dir
    set codes {0 255 1 2 4 8 16 32 64 128}
    set nominal {}
    foreach nr $nq::dac_arrays_runs {
        lassign $nr n c
        foreach code $codes {
            set w c[format %03d $code]
            foreach a $nq::dac_arrays_names {
                lappend nominal [list $n $c lo $w - iout_$a [expr {($code + 1) * 5e-6}]]
                lappend nominal [list $n $c lo $w - iout_b_$a [expr {(256 - $code) * 5e-6}]]
            }
            lappend nominal [list $n $c lo $w - supply_a 5.47e-3]
            lappend nominal [list $n $c lo $w - soa_warnings 0]
            lappend nominal [list $n $c lo $w - logic_mismatch 0]
            lappend nominal [list $n $c lo $w - mos_count 5320]
            foreach q {vgs vgd vgb vds vdb vsb} {
                lappend nominal [list $n $c lo $w - mos_$q:xaip.xu01_01.xms 0.5]
                lappend nominal [list $n $c lo $w - mos_margin_$q:xaip.xu01_01.xms 1.1]
            }
            # the design's eight HBTs (two cascodes an array): the check counts them
            foreach a $nq::dac_arrays_names {
                foreach h {xqa xqb} {
                    lappend nominal [list $n $c lo $w - vce:xa$a.$h 0.9]
                    lappend nominal [list $n $c lo $w - vbe:xa$a.$h 0.85]
                    lappend nominal [list $n $c lo $w - vbc:xa$a.$h -0.1]
                }
            }
        }
        foreach a $nq::dac_arrays_names {
            foreach p [list iout_$a iout_b_$a] {
                if {[dict exists $transfers [list $n $c $p]]} {
                    set t [dict get $transfers [list $n $c $p]]
                } else {
                    set t {}
                    for {set k 0} {$k < 256} {incr k} { lappend t [expr {($p eq "iout_$a" ? $k + 1 : 256 - $k) * 5e-6}] }
                }
                for {set k 0} {$k < 256} {incr k} { lappend nominal [list $n $c rec c[format %03d $k] - $p [lindex $t $k]] }
            }
        }
    }
    # the cross-check's counts: 8 outputs x (256 built codes + 10 settings) a run
    set files {
        drc.tsv {drc_errors 0}
        lvs.tsv {lvs_match 1}
        guardring.tsv {mos_groups 4 mos_groups_unringed 0}
        pex.tsv {pex_cap_count 20000 pex_cap_total_fF 5500.0 pex_netlist_match 1}
        crosscheck.tsv {disagreements 0 compared 8512 compared_schematic 2128 compared_extracted 6384}
        area.tsv {width_um 280.88 height_um 99.95}
    }
    nq::case_write $dir $nominal $files $overrides $drop
}
