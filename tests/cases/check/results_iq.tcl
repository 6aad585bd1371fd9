# results_iq.tcl (sources results.tcl for nq::case_write): writes a complete, passing set of iq_generator results for the check step
# into a folder, with chosen measurements replaced, so that each test case plants exactly one
# change. Nominal figures sit well inside every limit: phase(I) - phase(Q) = 90.5 deg,
# |I| / |Q| = +0.1 dB.
#   nq::case_results_iq DIR ?overrides? ?drop?
# overrides: list of {netlist run select weight freq quantity value} that replace (or add) a
#   measurement; quantity "=file:QUANTITY" replaces a value in a sign-off result file.
# drop: list of measurement keys (netlist,run,select,weight,freq,quantity) or file names.

source [file join [file dirname [info script]] results.tcl]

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
        crosscheck.tsv {disagreements 0 compared 108 compared_schematic 54 compared_extracted 54}
        area.tsv {width_um 40.0 height_um 30.0}
    }
    nq::case_write $dir $nominal $files $overrides $drop
}
