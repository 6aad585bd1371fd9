# results_iq.tcl: writes a complete, passing set of iq_generator results for the check step
# into a folder, with chosen measurements replaced, so that each test case plants exactly one
# change. Nominal figures sit well inside every limit: phase(I) - phase(Q) = 90.5 deg,
# |I| / |Q| = +0.1 dB.
#   nq::case_results_iq DIR ?overrides? ?drop?
# overrides: list of {netlist run select weight freq quantity value} that replace (or add) a
#   measurement; quantity "=file:QUANTITY" replaces a value in a sign-off result file.
# drop: list of measurement keys (netlist,run,select,weight,freq,quantity) or file names.

proc nq::case_results_iq {dir {overrides {}} {drop {}}} {
    file delete -force $dir
    file mkdir $dir
    set freqs {17.8 19.0 20.2}
    set runs {}
    foreach n {schematic extracted} { foreach c {typ slow fast} { lappend runs [list $n $c] } }
    for {set k 1} {$k <= 30} {incr k} { lappend runs [list extracted [format mc%02d $k]] }
    set nominal {}
    foreach nr $runs {
        lassign $nr n c
        foreach f $freqs {
            lappend nominal [list $n $c - - $f si_db -3.5]
            lappend nominal [list $n $c - - $f si_deg -80.0]
            lappend nominal [list $n $c - - $f sq_db -3.6]
            lappend nominal [list $n $c - - $f sq_deg -170.5]
        }
        foreach node {in_p in_n i_p i_n q_p q_n} { lappend nominal [list $n $c - - - v_$node 1.248] }
    }
    set files {
        drc.tsv {drc_errors 0}
        lvs.tsv {lvs_match 1}
        pex.tsv {pex_cap_count 40 pex_cap_total_fF 30.0 pex_netlist_match 1}
        area.tsv {width_um 40.0 height_um 30.0}
    }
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
        dict set byfile $key $v
    }
    set out {}
    foreach m $nominal {
        set key [join [lrange $m 0 5] ,]
        if {$key in $drop} continue
        # (not expr: a planted 'nan' would be a domain error there)
        if {[dict exists $byfile $key]} { set v [dict get $byfile $key] } else { set v [lindex $m 6] }
        dict unset byfile $key
        dict lappend out "[lindex $m 0]_[lindex $m 1]" [join [concat [lrange $m 0 5] [list $v]] \t]
    }
    # overrides that name a measurement the nominal set does not have are added
    dict for {key v} $byfile {
        set k [split $key ,]
        dict lappend out "[lindex $k 0]_[lindex $k 1]" [join [concat $k [list $v]] \t]
    }
    dict for {nr lines} $out {
        set name sim_$nr.tsv
        if {$name in $drop} continue
        nq::spit [file join $dir $name] "netlist\tcorner\tselect\tweight\tfreq_GHz\tquantity\tvalue\n[join $lines \n]\n"
    }
    dict for {file vals} $files {
        if {$file in $drop} continue
        set t "netlist\tcorner\tselect\tweight\tfreq_GHz\tquantity\tvalue\n"
        dict for {q v} $vals { append t "layout\t-\t-\t-\t-\t$q\t$v\n" }
        nq::spit [file join $dir $file] $t
    }
    if {"crosscheck.tsv" ni $drop} {
        set t "netlist\tcorner\tselect\tweight\tfreq_GHz\tquantity\tvalue\n"
        append t "schematic\t-\t-\t-\t-\tcompared_netlist\t54\nextracted\t-\t-\t-\t-\tcompared_netlist\t54\n"
        append t "schematic+extracted\t-\t-\t-\t-\tcompared\t108\nschematic+extracted\t-\t-\t-\t-\tdisagreements\t0\n"
        nq::spit [file join $dir crosscheck.tsv] $t
    }
}
