# results.tcl: writes a complete, passing set of flow results for the check step
# into a folder, with chosen measurements replaced, so that each test case plants
# exactly one change. Nominal figures sit well inside every limit (the check's 15
# binding rows of vga_slice pass on it, hbt_vbc_forward included).
#   nq::case_results DIR ?overrides? ?drop?
# overrides: list of {netlist corner select weight freq quantity value} that
#   replace (or add) a measurement; quantity "=file:QUANTITY" replaces a value in
#   a sign-off result file instead, e.g. {- - - - - =drc.tsv:drc_errors 1}.
# drop: list of measurement keys (netlist,corner,select,weight,freq,quantity) or
#   file names to leave out.

proc nq::case_results {dir {overrides {}} {drop {}}} {
    file delete -force $dir
    file mkdir $dir
    set freqs {17.8 19.0 20.2}
    # the bench's weights (cells/vga_slice/bench.tsv: 5 points between) and the
    # design's 12 HBTs: the check refuses a result with fewer
    set weights {hi m1 m2 m3 m4 m5 lo}
    set devices {}
    foreach u {xcup xcun} { foreach q {xqin xqcas xqdump xqdc} { lappend devices $u.$q } }
    foreach u {xswp xswn} { foreach q {xqa xqb} { lappend devices $u.$q } }
    set nominal {}
    foreach n {schematic extracted} {
        foreach c {typ slow fast} {
            foreach sel {straight crossed} {
                foreach w $weights {
                    set g [dict get {hi 5.0 m1 4.0 m2 0.0 m3 -6.0 m4 -15.0 m5 -25.0 lo -35.0} $w]
                    foreach f $freqs {
                        lappend nominal [list $n $c $sel $w $f s21_db $g]
                        lappend nominal [list $n $c $sel $w $f s21_deg [expr {$sel eq "straight" ? 30.0 : -150.0}]]
                    }
                    lappend nominal [list $n $c $sel $w - tail_a 2.6e-3]
                    lappend nominal [list $n $c $sel $w - supply_a 3.1e-3]
                    lappend nominal [list $n $c $sel $w - soa_warnings 0]
                    lappend nominal [list $n $c $sel $w - vctl_v 1.5]
                    foreach d $devices {
                        lappend nominal [list $n $c $sel $w - vce:$d 1.2]
                        lappend nominal [list $n $c $sel $w - vbe:$d 0.9]
                        # the dump HBTs' base-collector junctions a little forward (as in the
                        # slice at the lo weight), the others reverse: hbt_vbc_forward is judged
                        # on signed values of both signs, hbt_vbc on magnitudes
                        lappend nominal [list $n $c $sel $w - vbc:$d [expr {[string match *.xqdump $d] ? 0.3 : -1.0}]]
                    }
                }
            }
        }
    }
    set files {
        drc.tsv {drc_errors 0}
        lvs.tsv {lvs_match 1}
        guardring.tsv {mos_groups 1 mos_groups_unringed 0}
        pex.tsv {pex_cap_count 120 pex_cap_total_fF 85.0 pex_netlist_match 1}
        crosscheck.tsv {disagreements 0 compared 558}
        area.tsv {width_um 60.0 height_um 45.0}
    }
    nq::case_write $dir $nominal $files $overrides $drop
}

# Writes a planted result set: nominal measurements {netlist run select weight freq quantity
# value} into sim_<netlist>_<run>.tsv files, the sign-off files (files: name -> {quantity
# value ...}), with the overrides and drops of nq::case_results applied.
proc nq::case_write {dir nominal files overrides drop} {
    # apply overrides
    set byfile {}
    foreach o $overrides {
        lassign $o n c sel w f q v
        if {[string match =* $q]} {
            lassign [split [string range $q 1 end] :] file quantity
            set vals [dict get $files $file]
            dict set vals $quantity $v
            dict set files $file $vals
            continue
        }
        set key [join [list $n $c $sel $w $f $q] ,]
        set found 0
        set nominal [lmap l $nominal {
            if {[join [lrange $l 0 5] ,] eq $key} { set found 1; lset l 6 $v }
            set l
        }]
        if {!$found} { lappend nominal $o }
    }
    # write sim files
    foreach l $nominal {
        set key [join [lrange $l 0 5] ,]
        if {$key in $drop} continue
        dict lappend byfile "sim_[lindex $l 0]_[lindex $l 1].tsv" $l
    }
    dict for {file lines} $byfile {
        if {$file in $drop} continue
        nq::write_meas [file join $dir $file] $lines
    }
    dict for {file vals} $files {
        if {$file in $drop} continue
        set lines {}
        # the cross-check names the netlists it covers; its per-netlist counts
        # may be replaced as =crosscheck.tsv:compared_<netlist>
        set tag [expr {$file eq "crosscheck.tsv" ? "schematic+extracted" : "layout"}]
        if {$file eq "crosscheck.tsv" && [dict exists $vals tag]} { set tag [dict get $vals tag] }
        dict for {q v} $vals {
            if {$q eq "tag"} continue
            if {[regexp {^compared_(\w+)$} $q -> n]} { lappend lines [list $n - - - - compared_netlist $v]; continue }
            lappend lines [list $tag - - - - $q $v]
        }
        if {$file eq "crosscheck.tsv"} {
            foreach n {schematic extracted} {
                if {![dict exists $vals compared_$n]} { lappend lines [list $n - - - - compared_netlist 279] }
            }
        }
        nq::write_meas [file join $dir $file] $lines
    }
}
