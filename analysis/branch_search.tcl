# branch_search.tcl: the code-table search on the landed slice's branch data (issue 5, item 4).
#   tclsh analysis/branch_search.tcl --out DIR [--workers N] [--codes N]
#       [--tables DIR] [--runs DIR] [--iq FILE]
# 1. Branch tables: the SCHEMATIC netlist of cells/vga_slice (the analysis does not depend on
#    the layout steps) in the bench of cells/vga_slice/bench_sp.cir (behavioural E/F baluns, 100 ohm differential
#    ports, op + ac), at every corner of spec/corners.tsv, both selects, the band frequencies of
#    spec/operating.tsv, with the control port vctl swept as the code axis: code 0 = lowest
#    weight = vctl_max (2.05 V), code N-1 = highest weight = vctl_min (1.40 V).
#    Code spacing: a probe sweep (typ, straight, vctl evenly in 10 mV steps, 19.0 GHz) gives
#    |S21|(vctl); the codes are placed so that |S21| at typ, 19.0 GHz steps evenly (linear
#    amplitude) from the vctl_max end to the vctl_min end: a current DAC steps the weight
#    linearly, and the vector sum's resolution is the step in linear amplitude. Evenly in vctl
#    would spend about 40 % of the codes on the flat ends of the exponential control law (first
#    run: below 1.55 V and above 1.93 V |S21| moves by less than 2 of the 255 even steps) and
#    make the steps about 2.5 times the even step where the law is steepest; section.md states
#    both from the run's own codes. The same vctl values serve every corner (one code axis).
#    Runs: each ngspice deck holds $nq::bs_copies independent copies of the bench (own vctl,
#    bias source, baluns and ports; supplies and selects shared, ideal sources), solved by one
#    op + ac. Measured (typ, 1 thread): one process per point 0.21 s a point (parsing
#    dominates); an alter loop in one process 0.04 s a point but every op fell back to gmin
#    stepping (the .nodeset fits one vctl only); copies 0.032 s a point at 32 a deck, 0.067 at
#    64 and 0.31 at 128 (the matrix load time grows faster than the copy count).
# 2. nq::code_search (flow/lib/metrics.tcl) on the typ tables at 19.0 GHz with ideal I/Q (the
#    four branches I+, I-, Q+, Q- all use the one slice's table), then that code table
#    unchanged at every corner and frequency with (a) ideal I/Q and (b) the polyphase section's
#    I/Q generator (build/analysis/polyphase/iq.tsv; its absence is an error): the 64 states
#    (nq::core_gain), RMS phase and gain error, the states verdict, the mean gain.
# Outputs (--out): tables_<corner>.tsv, codes.tsv, iq_<ideal|polyphase>.tsv, code_table.tsv,
# results.tsv, touchstone/<iq>/<corner>/*.s2p, section.md, figures.tsv, evidence.tsv; ngspice
# run folders under runs/.
# Options for the tests only (the analysis run uses none of them):
#   --codes N     number of codes (default 256)
#   --tables DIR  read tables_<corner>.tsv from DIR instead of simulating
#   --runs DIR    copy an earlier run's run folders (DIR = a copy of its runs/) and read their
#                 ngspice outputs instead of running ngspice; each copied deck.cir must equal
#                 the deck this run would write
#   --iq FILE     the polyphase I/Q table (default build/analysis/polyphase/iq.tsv)
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] .. flow lib netlist.tcl]
source [file join [file dirname [info script]] .. flow lib ngspice.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval nq {
    variable bs_design vga_slice
    variable bs_selects {straight crossed}
    variable bs_copies 32          ;# bench copies per ngspice deck (see the timing above)
    variable bs_probe_step 0.01    ;# V, the probe sweep's vctl step
    variable bs_codes_default 256
    variable bs_search_freq 19.0   ;# GHz
    variable bs_search_corner typ
    variable bs_branches {ip in qp qn}
}

# ---- settings ---------------------------------------------------------------------------

proc nq::bs_items {path keys} {
    if {[catch {nq::read_tsv $path} rows]} { error $rows }
    set d {}
    foreach r $rows { dict set d [dict get $r item] [dict get $r value] }
    foreach k $keys { if {![dict exists $d $k]} { error "$path: item $k missing" } }
    return $d
}

proc nq::bs_bench {} {
    return [nq::bs_items [file join [nq::celldir $nq::bs_design] bench.tsv] \
                {vb2_V vin_cm_V sel_on_V sel_off_V ibias_A vctl_min_V vctl_max_V hi_weight_end
                 in_plus_pin out_plus_pin vout_guess_V vbe_guess_V ibias_guess_V op_itl1 op_itl2 run_timeout_s}]
}

proc nq::bs_conditions {} {
    set c [nq::bs_items [file join [nq::root] spec operating.tsv] \
               {supply_voltage_V frequencies_GHz state_count phase_step_deg temperature_C reference_impedance_ohm}]
    set f [dict get $c frequencies_GHz]
    if {[llength $f] < 3} { error "need at least 3 frequencies (ngspice 'ac lin 2' gives one point)" }
    set step [expr {([lindex $f end] - [lindex $f 0]) / ([llength $f] - 1)}]
    set i 0
    foreach g $f {
        if {abs($g - [lindex $f 0] - $i * $step) > 1e-9} { error "frequencies $f are not evenly spaced" }
        incr i
    }
    if {[lsearch -exact $f $nq::bs_search_freq] < 0} { error "search frequency $nq::bs_search_freq GHz not among $f" }
    return $c
}

proc nq::bs_corners {} {
    set t {}
    if {[catch {nq::read_tsv [file join [nq::root] spec corners.tsv]} rows]} { error $rows }
    foreach r $rows { dict set t [dict get $r corner] $r }
    if {![dict exists $t $nq::bs_search_corner]} { error "spec/corners.tsv has no corner $nq::bs_search_corner" }
    return $t
}

# ---- the DUT ------------------------------------------------------------------------------

# Schematic files, ports and the flattened devices of one copy (node names of copy k are
# given by the portmap; internal nodes get the prefix xdut_k.).
proc nq::bs_dut {} {
    set design $nq::bs_design
    set files [nq::design_netlists $design]
    set text ""
    foreach f $files { append text [nq::slurp $f] "\n" }
    set lines [nq::spice_lines $text]
    foreach l $lines {
        if {[lindex [nq::words $l] 0] eq ".lib"} { error "schematic netlist has a .lib line: $l" }
    }
    set subs [nq::subckts $lines]
    if {![dict exists $subs $design]} { error "schematic netlist has no .subckt $design" }
    set want [nq::words [nq::slurp [file join [nq::celldir $design] ports.txt]]]
    if {[dict get $subs $design ports] ne $want} {
        error ".subckt $design ports '[dict get $subs $design ports]' differ from ports.txt '$want'"
    }
    return [dict create files $files ports $want subs $subs]
}

# The bench node of port p in copy k: shared sources keep their names, the rest get _k.
proc nq::bs_node {p k} {
    switch -- $p {
        vee { return 0 }
        vcc - sel_p - sel_n - vb2 { return $p }
        default { return ${p}_$k }
    }
}

# .nodeset guesses of one copy, as in cells/vga_slice/bench_sp.cir: every HBT emitter at the highest
# (base - vbe_guess) over the HBTs that have it as emitter, from the forced nodes; outputs
# at vout_guess, the mirror gate at ibias_guess.
proc nq::bs_nodesets {bench forced hbts k} {
    set guess [dict create out_p_$k [dict get $bench vout_guess_V] out_n_$k [dict get $bench vout_guess_V] \
                   ibias_$k [dict get $bench ibias_guess_V]]
    return [nq::emitter_guesses $forced $guess $hbts [dict get $bench vbe_guess_V]]
}

# ---- decks --------------------------------------------------------------------------------

# One deck: copies of the bench at the given vctl values (one corner, one select). S21 of
# copy k is the vector s21_k (2 v(p2_k): the 1 V source sits behind z0 and the load is z0).
proc nq::bs_deck {title corner select vctls bench cond corners dut} {
    set row [dict get $corners $corner]
    set models [nq::kit_models]
    set z0 [expr {2 * [dict get $cond reference_impedance_ohm]}]
    set freqs [dict get $cond frequencies_GHz]
    set on [dict get $bench sel_on_V]
    set off [dict get $bench sel_off_V]
    lassign [expr {$select eq "straight" ? [list $on $off] : [list $off $on]}] sp sn
    set cm [dict get $bench vin_cm_V]
    set ip [dict get $bench in_plus_pin]
    set im [expr {$ip eq "in_p" ? "in_n" : "in_p"}]
    set op [dict get $bench out_plus_pin]
    set om [expr {$op eq "out_p" ? "out_n" : "out_p"}]

    set d "* $title\n"
    append d "* $nq::bs_design schematic, corner $corner, select $select, [llength $vctls] independent bench copies\n"
    append d "* (one per vctl value); written by analysis/branch_search.tcl from cells/$nq::bs_design/bench.tsv,\n"
    append d "* spec/operating.tsv, spec/corners.tsv. Ideal sources and baluns (bench only).\n"
    append d [nq::corner_libs $models $row]
    foreach f [dict get $dut files] { append d ".include $f\n" }
    append d ".temp [dict get $cond temperature_C]\n"
    append d ".option warn=1 maxwarns=500 itl1=[dict get $bench op_itl1] itl2=[dict get $bench op_itl2]\n\n"
    append d "* shared ideal sources\n"
    append d "Vcc vcc 0 [dict get $cond supply_voltage_V]\n"
    append d "Vsel_p sel_p 0 [nq::fmt $sp]\nVsel_n sel_n 0 [nq::fmt $sn]\n"
    append d "Vvb2 vb2 0 [nq::fmt [dict get $bench vb2_V]]\n"
    append d "Vcm incm 0 [nq::fmt $cm]\n\n"

    set forced0 [dict create vcc [dict get $cond supply_voltage_V] 0 0 sel_p $sp sel_n $sn vb2 [dict get $bench vb2_V]]
    set ns {}
    set vecs {}
    set k 0
    foreach v $vctls {
        set pm {}
        set nodes {}
        foreach p [dict get $dut ports] {
            dict set pm $p [nq::bs_node $p $k]
            lappend nodes [nq::bs_node $p $k]
        }
        append d "* copy $k: vctl [nq::fmt $v] V\n"
        append d "Xdut_$k [join $nodes] $nq::bs_design\n"
        append d "Vvctl_$k vctl_$k 0 [nq::fmt $v]\n"
        append d "Ibias_$k 0 ibias_$k [dict get $bench ibias_A]\n"
        # input balun (as cells/vga_slice/bench_sp.cir): half the port voltage on each input around the common mode
        append d "Ebp_$k balp_$k incm p1_$k 0 0.5\n"
        append d "Ebn_$k incm baln_$k p1_$k 0 0.5\n"
        append d "Vsp_$k balp_$k ${ip}_$k 0\n"
        append d "Vsn_$k baln_$k ${im}_$k 0\n"
        append d "Fbp_$k p1_$k 0 Vsp_$k 0.5\n"
        append d "Fbn_$k p1_$k 0 Vsn_$k -0.5\n"
        append d "Vs_$k src_$k 0 dc 0 ac 1\n"
        append d "Rs_$k src_$k p1_$k $z0\n"
        # output balun: port 2 sees v(+) - v(-), its current enters + and leaves -
        append d "Vso_$k p2_$k bo_$k 0\n"
        append d "Ebo_$k bo_$k 0 ${op}_$k ${om}_$k 1\n"
        append d "Fbop_$k 0 ${op}_$k Vso_$k 1\n"
        append d "Fbom_$k ${om}_$k 0 Vso_$k 1\n"
        append d "Rl_$k p2_$k 0 $z0\n"
        set flat {hbt {} mos {}}
        nq::flatten [dict get $dut subs] $nq::bs_design $pm xdut_$k. "" flat
        set forced [dict merge $forced0 [dict create ${ip}_$k $cm ${im}_$k $cm vctl_$k $v]]
        dict for {node g} [nq::bs_nodesets $bench $forced [dict get $flat hbt] $k] {
            lappend ns "v($node)=[nq::fmt $g]"
        }
        lappend vecs s21_$k
        incr k
    }
    append d "\n"
    foreach i [lsearch -all $ns *] {
        if {$i % 8 == 0} { append d "\n.nodeset" }
        append d " [lindex $ns $i]"
    }
    append d "\n\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append d "ac lin [llength $freqs] [lindex $freqs 0]G [lindex $freqs end]G\n"
    foreach s $vecs { append d "let $s = 2*v(p2_[string range $s 4 end])\n" }
    append d "wrdata ac.dat [join $vecs]\n"
    append d "echo BENCH_DONE\n.endc\n.end\n"
    return $d
}

# S21 of every copy of one finished run: list (per copy) of lists (per frequency) of {re im}.
proc nq::bs_read_run {dir ncopies freqs log} {
    if {[catch {nq::check_run_log $dir $log BENCH_DONE} err]} { nq::die $err }
    set path [file join $dir ac.dat]
    set acd [nq::read_wrdata $path 1]
    nq::check_freqs [dict get $acd scale] $freqs $path
    set out {}
    for {set k 0} {$k < $ncopies} {incr k} {
        set s [nq::get $acd s21_$k $path]
        if {[llength $s] != [llength $freqs]} { nq::die "$path: s21_$k has [llength $s] values" }
        lappend out $s
    }
    if {[dict size $acd] != $ncopies + 1} {
        nq::die "$path: [expr {[dict size $acd] - 1}] vectors, the deck has $ncopies copies"
    }
    return $out
}

# Run (or, with runs_from, re-read) a list of decks. jobs: list of dicts {id dir vctls deck}.
# Returns id -> S21 list (per copy, per frequency). Failures end the section.
proc nq::bs_run {jobs workers bench freqs runs_from} {
    if {$runs_from eq ""} {
        foreach j $jobs {
            nq::ngspice_setup [dict get $j dir]
            nq::spit [file join [dict get $j dir] deck.cir] [dict get $j deck]
        }
        set done [nq::run_jobs $jobs $workers [dict get $bench run_timeout_s]]
    } else {
        set done {}
        foreach j $jobs {
            set src [file join $runs_from [file tail [dict get $j dir]]]
            if {![file isdirectory $src]} { nq::die "--runs: run folder missing: $src" }
            file delete -force [dict get $j dir]
            file mkdir [file dirname [dict get $j dir]]
            file copy $src [dict get $j dir]
            set logf [file join [dict get $j dir] run.log]
            if {![file exists $logf]} { nq::die "--runs: $logf missing" }
            if {[nq::slurp [file join [dict get $j dir] deck.cir]] ne [dict get $j deck]} {
                nq::die "--runs: [dict get $j dir]/deck.cir differs from the deck this run would write"
            }
            dict set done [dict get $j id] [dict create status ok log [nq::slurp $logf]]
        }
    }
    set failed 0
    foreach j $jobs {
        set r [dict get $done [dict get $j id]]
        if {$runs_from eq ""} { nq::spit [file join [dict get $j dir] run.log] [dict get $r log] }
        if {[dict get $r status] ne "ok"} {
            puts stderr "FAILED [dict get $j dir]: [dict get $r status]"
            incr failed
        }
    }
    if {$failed} { nq::die "$failed of [llength $jobs] ngspice runs failed" }
    set out {}
    set gmin 0
    foreach j $jobs {
        set log [dict get $done [dict get $j id] log]
        if {[regexp -nocase {gmin stepping|source stepping} $log]} { incr gmin }
        dict set out [dict get $j id] [nq::bs_read_run [dict get $j dir] [llength [dict get $j vctls]] $freqs $log]
    }
    return [list $out $gmin]
}

# Split values into chunks of at most n.
proc nq::bs_chunks {values n} {
    set out {}
    for {set i 0} {$i < [llength $values]} {incr i $n} { lappend out [lrange $values $i [expr {$i + $n - 1}]] }
    return $out
}

# ---- code placement -------------------------------------------------------------------------

# vctl of each code 0..n-1 from a probe curve (vctl ascending, |S21| linear): code 0 at
# vhi_v (lowest weight), code n-1 at vlo_v (highest weight), codes between where the
# probe's |S21| crosses evenly spaced levels between its values at the two ends (linear
# interpolation in vctl between probe points; the first crossing from the low-vctl end).
# Values are rounded to 0.1 mV; they must come out strictly monotonic.
proc nq::bs_place_codes {probe_v probe_a vlo_v vhi_v n} {
    if {$n < 2} { error "need at least 2 codes" }
    if {[llength $probe_v] != [llength $probe_a] || [llength $probe_v] < 2} { error "probe curve malformed" }
    set a_hi [lindex $probe_a 0]
    set a_lo [lindex $probe_a end]
    if {!($a_hi > $a_lo)} { error "probe: |S21| at vctl $vlo_v ($a_hi) not above that at $vhi_v ($a_lo)" }
    set out {}
    for {set c 0} {$c < $n} {incr c} {
        if {$c == 0} { lappend out [format %.4f $vhi_v]; continue }
        if {$c == $n - 1} { lappend out [format %.4f $vlo_v]; continue }
        set a [expr {$a_lo + ($a_hi - $a_lo) * $c / ($n - 1.0)}]
        set v ""
        for {set j 0} {$j < [llength $probe_v] - 1} {incr j} {
            set a0 [lindex $probe_a $j]; set a1 [lindex $probe_a $j+1]
            if {$a0 >= $a && $a >= $a1} {
                set v0 [lindex $probe_v $j]; set v1 [lindex $probe_v $j+1]
                set v [expr {$a0 == $a1 ? $v0 : $v0 + ($v1 - $v0) * ($a0 - $a) / ($a0 - $a1)}]
                break
            }
        }
        if {$v eq ""} { error "probe: no crossing of |S21| = $a" }
        lappend out [format %.4f $v]
    }
    for {set c 1} {$c < $n} {incr c} {
        if {!([lindex $out $c] < [lindex $out $c-1])} {
            error "code placement: vctl of code $c ([lindex $out $c]) not below that of code [expr {$c-1}] ([lindex $out $c-1]): too many codes for the 0.1 mV grid"
        }
    }
    return $out
}

# ---- tables ---------------------------------------------------------------------------------

# tables dict: corner -> select -> freq -> list of {re im} per code
proc nq::bs_write_tables {dir tables cond} {
    dict for {corner bysel} $tables {
        set t "select\tcode\tfreq_GHz\tre\tim\n"
        foreach sel $nq::bs_selects {
            foreach f [dict get $cond frequencies_GHz] {
                set c 0
                foreach s [dict get $bysel $sel $f] {
                    append t "$sel\t$c\t$f\t[format %.9g [lindex $s 0]]\t[format %.9g [lindex $s 1]]\n"
                    incr c
                }
            }
        }
        nq::spit [file join $dir tables_$corner.tsv] $t
    }
}

# A table written in full ends with a newline: a file cut inside its last row may still
# parse (a number cut short is a number), so a missing final newline is an error.
proc nq::bs_whole_file {path} {
    nq::need_file $path "table"
    set f [open $path rb]
    seek $f -1 end
    set last [read $f 1]
    close $f
    if {$last ne "\n"} { error "$path does not end with a newline (cut inside its last row?)" }
}

# Read tables_<corner>.tsv of every corner from dir. Every select x frequency must hold the
# same codes 0..N-1 exactly once, every value finite. Returns {tables N}. Errors name the file.
proc nq::bs_read_tables {dir corners freqs} {
    set tables {}
    set n ""
    foreach corner $corners {
        set path [file join $dir tables_$corner.tsv]
        if {![file exists $path]} { error "branch table of corner $corner missing: $path" }
        nq::bs_whole_file $path
        set rows [nq::read_tsv $path]
        if {[llength $rows] && [dict keys [lindex $rows 0]] ne {select code freq_GHz re im}} {
            error "$path: header is not 'select code freq_GHz re im'"
        }
        set seen {}
        foreach r $rows {
            set sel [dict get $r select]
            if {$sel ni $nq::bs_selects} { error "$path: select '$sel'" }
            set f [dict get $r freq_GHz]
            set fi [lsearch -exact $freqs $f]
            if {$fi < 0} { error "$path: frequency '$f' not among $freqs" }
            set c [dict get $r code]
            if {![string is integer -strict $c] || $c < 0} { error "$path: code '$c'" }
            if {[dict exists $seen $sel $f $c]} { error "$path: $sel code $c at $f GHz twice" }
            dict set seen $sel $f $c [list [nq::num [dict get $r re] "$path $sel code $c $f GHz re"] \
                                          [nq::num [dict get $r im] "$path $sel code $c $f GHz im"]]
        }
        foreach sel $nq::bs_selects {
            foreach f $freqs {
                if {![dict exists $seen $sel $f]} { error "$path: no rows for $sel at $f GHz" }
                set m [dict size [dict get $seen $sel $f]]
                if {$n eq ""} { set n $m }
                if {$m != $n} { error "$path: $sel at $f GHz has $m codes, expected $n (truncated table?)" }
                set list {}
                for {set c 0} {$c < $n} {incr c} {
                    if {![dict exists $seen $sel $f $c]} { error "$path: $sel at $f GHz lacks code $c" }
                    lappend list [dict get $seen $sel $f $c]
                }
                dict set tables $corner $sel $f $list
            }
        }
    }
    if {$n eq "" || $n < 2} { error "branch tables hold fewer than 2 codes" }
    return [list $tables $n]
}

# ---- I/Q --------------------------------------------------------------------------------------

# iq dict: corner -> freq -> {i {re im} q {re im}}
proc nq::bs_iq_ideal {corners freqs} {
    set iq {}
    foreach c $corners { foreach f $freqs { dict set iq $c $f [dict create i {1.0 0.0} q {0.0 -1.0}] } }
    return $iq
}

proc nq::bs_read_iq {path corners freqs} {
    if {![file exists $path]} { error "I/Q table of the polyphase section missing: $path (run section polyphase first)" }
    nq::bs_whole_file $path
    set rows [nq::read_tsv $path]
    set iq {}
    foreach r $rows {
        foreach k {corner freq_GHz i_re i_im q_re q_im} {
            if {![dict exists $r $k]} { error "$path: column $k missing" }
        }
        set c [dict get $r corner]
        set f [dict get $r freq_GHz]
        set fi -1
        set i 0
        foreach g $freqs { if {[string is double -strict $f] && abs($f - $g) < 1e-9} { set fi $i }; incr i }
        if {$c ni $corners || $fi < 0} continue
        set g [lindex $freqs $fi]
        if {[dict exists $iq $c $g]} { error "$path: corner $c at $g GHz twice" }
        set v {}
        foreach k {i_re i_im q_re q_im} { lappend v [nq::num [dict get $r $k] "$path $c $g GHz $k"] }
        dict set iq $c $g [dict create i [lrange $v 0 1] q [lrange $v 2 3]]
    }
    foreach c $corners {
        foreach f $freqs {
            if {![dict exists $iq $c $f]} { error "$path: no row for corner $c at $f GHz" }
        }
    }
    return $iq
}

proc nq::bs_write_iq {path iq} {
    set t "corner\tfreq_GHz\ti_re\ti_im\tq_re\tq_im\n"
    dict for {c byf} $iq {
        dict for {f v} $byf {
            append t "$c\t$f"
            foreach x [concat [dict get $v i] [dict get $v q]] { append t "\t[format %.9g $x]" }
            append t "\n"
        }
    }
    nq::spit $path $t
}

# ---- the core model and the verdicts ---------------------------------------------------------

# The four branches' tables at one corner and frequency, as nq::core_gain wants them: every
# branch uses the one slice's table.
proc nq::bs_branch_tables {tables corner f} {
    set one {}
    foreach sel $nq::bs_selects { dict set one $sel [dict get $tables $corner $sel $f] }
    set t {}
    foreach b $nq::bs_branches { dict set t $b $one }
    return $t
}

# One case: the 64 states' complex gains and their figures.
proc nq::bs_case {tables iq corner f states count step} {
    set bt [nq::bs_branch_tables $tables $corner $f]
    set gains {}
    set phases {}
    set dbs {}
    foreach s $states {
        set g [nq::core_gain $bt $iq $s]
        lappend gains $g
        lappend phases [nq::deg $g]
        lappend dbs [nq::db $g]
    }
    set ph [nq::rms_phase_error $phases $step]
    set ga [nq::rms_gain_error $dbs]
    set st [nq::judge_states $phases $step $count]
    return [dict create gains $gains rms_phase [dict get $ph rms] rms_gain [dict get $ga rms] \
                verdict [dict get $st verdict] min_step [dict get $st min_step] max_step [dict get $st max_step] \
                mean_gain [dict get $ga mean] why [dict get $st why]]
}

# The worst (largest) value of key over result rows: {value row}. Ties keep the first row.
proc nq::bs_worst {rows key} {
    set vals {}
    foreach r $rows { lappend vals [dict get $r $key] }
    lassign [nq::argmax $vals] v i
    return [list $v [lindex $rows $i]]
}

proc nq::bs_write_touchstone {path freqs gains_by_f what} {
    set t "! $what\n! behavioural core: S21 = the model's gain, S11 = S12 = S22 = 0 (not simulated)\n"
    append t "# GHz S RI R 100\n"
    foreach f $freqs {
        lassign [dict get $gains_by_f $f] re im
        append t [format "%s 0 0 %.9g %.9g 0 0 0 0\n" $f $re $im]
    }
    nq::spit $path $t
}

# ---- main ---------------------------------------------------------------------------------

proc nq::bs_args {argv} {
    set mine [dict create codes $nq::bs_codes_default tables "" runs "" iq ""]
    set rest {}
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {$key in {codes tables runs iq}} {
            if {$v eq ""} { nq::die "option $k needs a value" }
            dict set mine $key $v
        } else {
            lappend rest $k $v
        }
    }
    set o [dict merge [nq::section_args $rest] $mine]
    set n [dict get $o codes]
    if {![string is integer -strict $n] || $n < 2} { nq::die "--codes needs an integer of at least 2" }
    if {[dict get $o tables] ne "" && [dict get $o runs] ne ""} { nq::die "--tables and --runs exclude each other" }
    if {[dict get $o iq] eq ""} {
        dict set o iq [file join [nq::analysis_dir] polyphase iq.tsv]
    }
    return $o
}

proc nq::bs_main {argv} {
    set o [nq::bs_args $argv]
    set dir [file normalize [dict get $o out]]
    set workers [dict get $o workers]
    if {[catch {
        set bench [nq::bs_bench]
        set cond [nq::bs_conditions]
        set cornertab [nq::bs_corners]
    } err]} { nq::die $err }
    set corners [dict keys $cornertab]
    set freqs [dict get $cond frequencies_GHz]
    set count [dict get $cond state_count]
    set step [dict get $cond phase_step_deg]
    if {[dict get $bench hi_weight_end] ne "min"} { nq::die "bench.tsv: hi_weight_end must be min (code 0 = vctl_max end)" }
    set vlo [dict get $bench vctl_min_V]
    set vhi [dict get $bench vctl_max_V]

    # metrics: the project's library (flow/lib/metrics.tcl), never a copy of it here
    set metrics [file join [nq::root] flow lib metrics.tcl]
    if {[catch {nq::need_file $metrics "metrics library"} err]} { nq::die $err }
    uplevel #0 [list source $metrics]   ;# at global level: a source inside namespace nq would nest nq::nq
    # the polyphase I/Q is an input: its absence ends the section before anything is simulated
    if {[catch {nq::bs_read_iq [dict get $o iq] $corners $freqs} iq_poly]} { nq::die $iq_poly }
    set iqs [dict create ideal [nq::bs_iq_ideal $corners $freqs] polyphase $iq_poly]

    foreach k {tables runs} {
        set p [dict get $o $k]
        if {$p ne "" && [string first $dir/ [file normalize $p]/] == 0} { nq::die "--$k $p lies inside --out $dir (cleared at the start)" }
    }
    # stale outputs of an earlier run never survive this one
    foreach pat {tables_*.tsv codes.tsv iq_*.tsv code_table.tsv results.tsv section.md figures.tsv evidence.tsv touchstone runs} {
        foreach f [glob -nocomplain -directory $dir $pat] { file delete -force $f }
    }

    lassign [nq::bs_make_tables $o $dir $bench $cond $cornertab] tables ncodes vctls source probe_note gmin
    nq::bs_search_and_report $dir $tables $ncodes $vctls $source $probe_note $gmin $iqs $corners $freqs $count $step
}

# The branch tables: simulated (probe, code placement, table decks) or read (--tables).
# Returns {tables ncodes vctls source probe_note gmin}; writes tables_<corner>.tsv, codes.tsv.
proc nq::bs_make_tables {o dir bench cond cornertab} {
    set workers [dict get $o workers]
    set corners [dict keys $cornertab]
    set freqs [dict get $cond frequencies_GHz]
    set vlo [dict get $bench vctl_min_V]
    set vhi [dict get $bench vctl_max_V]
    set gmin 0
    set vctls {}
    set probe_note ""
    if {[dict get $o tables] ne ""} {
        if {[catch {nq::bs_read_tables [dict get $o tables] $corners $freqs} res]} { nq::die $res }
        lassign $res tables ncodes
        set source "read from existing tables (test option --tables), not simulated"
    } else {
        set ncodes [dict get $o codes]
        if {[catch {nq::bs_dut} dut]} { nq::die "schematic netlist: $dut" }
        set runs [file join $dir runs]
        set runs_from [dict get $o runs]
        if {$runs_from ne ""} { set runs_from [file normalize $runs_from] }
        # 1. probe: typ, straight, vctl evenly from vctl_min to vctl_max
        set np [expr {int(round(($vhi - $vlo) / $nq::bs_probe_step)) + 1}]
        set pv {}
        for {set i 0} {$i < $np} {incr i} { lappend pv [format %.4f [expr {$vlo + ($vhi - $vlo) * $i / ($np - 1.0)}]] }
        set jobs {}
        set id 0
        foreach ch [nq::bs_chunks $pv $nq::bs_copies] {
            set jd [file join $runs probe_[format %02d $id]]
            lappend jobs [dict create id [incr id] dir $jd vctls $ch \
                              deck [nq::bs_deck "probe sweep for the code placement" $nq::bs_search_corner straight $ch $bench $cond $cornertab $dut]]
        }
        puts "branch_search: probe, [llength $pv] points in [llength $jobs] decks"
        lassign [nq::bs_run $jobs $workers $bench $freqs $runs_from] res g
        incr gmin $g
        set fi [lsearch -exact $freqs $nq::bs_search_freq]
        set pa {}
        foreach j $jobs { foreach s [dict get $res [dict get $j id]] { lappend pa [expr {hypot(
            [lindex $s $fi 0], [lindex $s $fi 1])}] } }
        if {[catch {nq::bs_place_codes $pv $pa $vlo $vhi $ncodes} vctls]} { nq::die $vctls }
        set probe_note "The probe: [llength $pv] points, |S21| [nq::f [nq::db [list [lindex $pa 0] 0]] 2] dB at vctl [nq::f $vlo 2] V, [nq::f [nq::db [list [lindex $pa end] 0]] 2] dB at [nq::f $vhi 2] V (typ, straight, $nq::bs_search_freq GHz)"
        # 2. tables: every corner x select at the codes' vctl values
        set jobs {}
        foreach corner $corners {
            foreach sel $nq::bs_selects {
                set base 0
                foreach ch [nq::bs_chunks $vctls $nq::bs_copies] {
                    set jd [file join $runs ${corner}_${sel}_[format %03d $base]]
                    lappend jobs [dict create id [incr id] dir $jd vctls $ch corner $corner select $sel base $base \
                        deck [nq::bs_deck "branch table: codes $base..[expr {$base + [llength $ch] - 1}] of $ncodes" $corner $sel $ch $bench $cond $cornertab $dut]]
                    incr base [llength $ch]
                }
            }
        }
        puts "branch_search: tables, [llength $corners] corners x 2 selects x $ncodes codes in [llength $jobs] decks on $workers workers"
        lassign [nq::bs_run $jobs $workers $bench $freqs $runs_from] res g
        incr gmin $g
        set tables {}
        set acc {}
        foreach j $jobs {
            set c [dict get $j base]
            foreach s [dict get $res [dict get $j id]] {
                foreach f $freqs v $s { dict set acc [dict get $j corner] [dict get $j select] $f $c $v }
                incr c
            }
        }
        foreach corner $corners {
            foreach sel $nq::bs_selects {
                foreach f $freqs {
                    set l {}
                    for {set c 0} {$c < $ncodes} {incr c} { lappend l [dict get $acc $corner $sel $f $c] }
                    dict set tables $corner $sel $f $l
                }
            }
        }
        nq::bs_write_tables $dir $tables $cond
        # the files written are the files read: the analysis below runs on the read-back tables
        if {[catch {nq::bs_read_tables $dir $corners $freqs} res]} { nq::die $res }
        lassign $res tables ncodes
        set t "code\tvctl_V\n"
        set c 0
        foreach v $vctls { append t "$c\t$v\n"; incr c }
        nq::spit [file join $dir codes.tsv] $t
        set source "simulated ([expr {[llength $jobs]}] table decks of up to $nq::bs_copies copies)"
    }
    if {[dict get $o tables] ne ""} { nq::bs_write_tables $dir $tables $cond }
    return [list $tables $ncodes $vctls $source $probe_note $gmin]
}

proc nq::bs_search_and_report {dir tables ncodes vctls source probe_note gmin iqs corners freqs count step} {
    # 3. the search at typ, search frequency, ideal I/Q
    set f0 $nq::bs_search_freq
    set c0 $nq::bs_search_corner
    set bt [nq::bs_branch_tables $tables $c0 $f0]
    set opts [dict create count $count step $step amp_fraction 0.9]
    if {[catch {nq::code_search $bt [dict get $iqs ideal $c0 $f0] $opts} search]} { puts stderr $::errorInfo; nq::die "code_search: $search" }
    set states [dict get $search states]
    if {[llength $states] != $count} { nq::die "code_search returned [llength $states] states, expected $count" }
    set t "state\tsel_i\tsel_q\tcode_ip\tcode_in\tcode_qp\tcode_qn\n"
    set i 0
    foreach s $states {
        set cd [dict get $s codes]
        append t "$i\t[dict get $s sel_i]\t[dict get $s sel_q]\t[dict get $cd ip]\t[dict get $cd in]\t[dict get $cd qp]\t[dict get $cd qn]\n"
        incr i
    }
    nq::spit [file join $dir code_table.tsv] $t

    # 4. every iq x corner x frequency with that table
    set results {}
    dict for {iqname iqd} $iqs {
        nq::bs_write_iq [file join $dir iq_$iqname.tsv] $iqd
        foreach corner $corners {
            set byf {}
            foreach f $freqs {
                if {[catch {nq::bs_case $tables [dict get $iqd $corner $f] $corner $f $states $count $step} r]} {
                    nq::die "$iqname $corner $f GHz: $r"
                }
                dict set byf $f [dict get $r gains]
                lappend results [dict merge [dict create iq $iqname corner $corner freq_GHz $f] [dict remove $r gains]]
            }
            for {set s 0} {$s < $count} {incr s} {
                set g {}
                foreach f $freqs { dict set g $f [lindex [dict get $byf $f] $s] }
                set nn [format %02d $s]
                nq::bs_write_touchstone [file join $dir touchstone $iqname $corner core_behav_${iqname}_${corner}_s$nn.s2p] \
                    $freqs $g "core_behav $iqname I/Q, corner $corner, state $s; analysis/branch_search.tcl"
            }
        }
    }
    set t "iq\tcorner\tfreq_GHz\trms_phase_deg\trms_gain_dB\tstates_verdict\tmin_step_deg\tmax_step_deg\tmean_gain_dB\n"
    foreach r $results {
        append t [join [list [dict get $r iq] [dict get $r corner] [dict get $r freq_GHz] \
            [nq::f [dict get $r rms_phase] 4] [nq::f [dict get $r rms_gain] 4] [dict get $r verdict] \
            [nq::f [dict get $r min_step] 4] [nq::f [dict get $r max_step] 4] [nq::f [dict get $r mean_gain] 4]] \t] \n
    }
    nq::spit [file join $dir results.tsv] $t

    nq::bs_report $dir $results $ncodes $vctls $source $probe_note $gmin $search $corners $freqs
}

# What evenly-in-vctl codes would have done, from the placed codes (vctl descending with
# code): the share of the vctl range outside the span of codes 1..n-2 (where |S21| moves by
# less than two even steps in all) and the steepest placed spacing against the even one.
proc nq::bs_spacing_note {vctls} {
    set n [llength $vctls]
    set span [expr {[lindex $vctls 0] - [lindex $vctls end]}]
    set flat [expr {$span - ([lindex $vctls 1] - [lindex $vctls end-1])}]
    set dmin ""
    for {set c 1} {$c < $n} {incr c} {
        set d [expr {[lindex $vctls $c-1] - [lindex $vctls $c]}]
        if {$dmin eq "" || $d < $dmin} { set dmin $d; set at $c }
    }
    set even [expr {$span / ($n - 1.0)}]
    return "would put [nq::f [expr {100.0 * $flat / $span}] 0] % of the codes where |S21| moves by less than two even steps\nin all (vctl below [lindex $vctls end-1] V or above [lindex $vctls 1] V), and its [nq::f [expr {1000 * $even}] 2] mV step would be [nq::f [expr {$even / $dmin}] 1] times the placed spacing where the law is steepest (code $at):\namplitude steps [nq::f [expr {$even / $dmin}] 1] times the even step there"
}

proc nq::bs_where {r} { return "[dict get $r iq] I/Q, [dict get $r corner], [dict get $r freq_GHz] GHz" }

proc nq::bs_report {dir results ncodes vctls source probe_note gmin search corners freqs} {
    set lim_ph 4.2
    set lim_g 1.46
    set typ19 ""
    foreach r $results {
        if {[dict get $r iq] eq "ideal" && [dict get $r corner] eq $nq::bs_search_corner && [dict get $r freq_GHz] == $nq::bs_search_freq} { set typ19 $r }
    }
    lassign [nq::bs_worst $results rms_phase] wph wphr
    lassign [nq::bs_worst $results rms_gain] wg wgr
    set figs {}
    lappend figs [list rms_phase_typ_19_deg [nq::f [dict get $typ19 rms_phase] 4] deg "ideal I/Q, typ, 19.0 GHz (the search case)"]
    lappend figs [list rms_gain_typ_19_dB [nq::f [dict get $typ19 rms_gain] 4] dB "ideal I/Q, typ, 19.0 GHz"]
    lappend figs [list rms_phase_worst_deg [nq::f $wph 4] deg "worst over iq x corner x frequency: [nq::bs_where $wphr]"]
    lappend figs [list rms_gain_worst_dB [nq::f $wg 4] dB "worst over iq x corner x frequency: [nq::bs_where $wgr]"]
    lappend figs [list mean_gain_typ_19_dB [nq::f [dict get $typ19 mean_gain] 4] dB "mean of the 64 states' gains, ideal I/Q, typ, 19.0 GHz"]
    lappend figs [list codes $ncodes 1 "code points per select of the branch tables"]
    set fails 0
    foreach r $results { if {[dict get $r verdict] ne "pass"} { incr fails } }
    foreach iqname {ideal polyphase} {
        set rows {}
        foreach r $results { if {[dict get $r iq] eq $iqname} { lappend rows $r } }
        lassign [nq::bs_worst $rows rms_phase] v r
        lappend figs [list rms_phase_worst_${iqname}_deg [nq::f $v 4] deg "worst over corner x frequency: [nq::bs_where $r]"]
        lassign [nq::bs_worst $rows rms_gain] v r
        lappend figs [list rms_gain_worst_${iqname}_dB [nq::f $v 4] dB "worst over corner x frequency: [nq::bs_where $r]"]
    }
    lappend figs [list states_fail_cases $fails 1 "cases (of [llength $results]) whose states verdict is FAIL"]
    if {[catch {nq::write_figures $dir $figs} err]} { nq::die $err }

    set md "## Code-table search on the slice's branch data\n\n"
    append md "An estimate, not the core's figures: a behavioural core built from one slice's measured branch\n"
    append md "tables (all four VGAs I+, I-, Q+, Q- use the same table), an ideal output subtractor, the\n"
    append md "voltage control port standing in for the DAC (no DAC yet). The specification's limits apply to\n"
    append md "the extracted core and are quoted for orientation only.\n\n"
    append md "### Branch tables\n\n"
    if {[llength $vctls]} {
        append md "The schematic netlist of cells/vga_slice (the analysis does not depend on the layout steps) in\n"
        append md "the bench of cells/vga_slice/bench_sp.cir (the same bias, behavioural E/F baluns, 100 ohm differential ports, here\n"
        append md "as a 1 V ac source behind 100 ohm and a 100 ohm load; ac at [join $freqs {, }] GHz), at\n"
        append md "[join $corners {, }], both selects, $source.\n"
        append md "Code 0 = lowest weight = vctl [lindex $vctls 0] V; code [expr {$ncodes - 1}] = highest weight = vctl [lindex $vctls end] V.\n"
        append md "$ncodes codes, placed so that |S21| at typ, 19.0 GHz steps evenly in linear amplitude (the\n"
        append md "way a current DAC steps the weight; the search's resolution is the linear step). Evenly in vctl\n"
        append md "[nq::bs_spacing_note $vctls].\n"
        append md "$probe_note;\ncodes.tsv lists each code's vctl.\n"
        append md "Runs that needed gmin or source stepping for their operating point: $gmin. The decks run ac\n"
        append md "only (its operating point included), where the model's SOA warnings do not fire: the slice's\n"
        append md "SOA stays with the seven weights of cells/vga_slice/bench_sp.cir on the same bench.\n"
        append md "Open point: the extracted slice lags about 5 deg more than the schematic (design-probes:\n"
        append md "4.6 to 5.4 deg); these tables are schematic, so that lag is not in them. A lag common to all\n"
        append md "codes only turns every state alike (p0 takes it up); how the extracted lag changes with the\n"
        append md "weight is not known from here.\n\n"
    } else {
        append md "Branch tables $source ($ncodes codes).\n\n"
    }
    set f0 $nq::bs_search_freq
    append md "### Search\n\n"
    append md "nq::code_search (flow/lib/metrics.tcl) at $nq::bs_search_corner, $f0 GHz, ideal I/Q (I = 1, Q = -j),\n"
    append md "64 states at 5.625 deg, target amplitude 0.9 of the largest amplitude reachable at every angle\n"
    append md "(amp_fraction 0.9); cost [format %.6g [dict get $search cost]], target |gain| [nq::f [dict get $search amplitude] 4],\n"
    append md "p0 [nq::f [dict get $search p0] 3] deg. The code table (code_table.tsv) is then used unchanged at\n"
    append md "every corner and frequency, with ideal I/Q and with the polyphase section's I/Q generator\n"
    append md "(its iq.tsv, copied to iq_polyphase.tsv).\n\n"
    append md "### Results (results.tsv)\n\n"
    append md "| I/Q | corner | GHz | RMS phase (deg) | RMS gain (dB) | states | min / max step (deg) | mean gain (dB) |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    foreach r $results {
        append md "| [dict get $r iq] | [dict get $r corner] | [dict get $r freq_GHz] | [nq::f [dict get $r rms_phase] 3] | [nq::f [dict get $r rms_gain] 3] | [dict get $r verdict] | [nq::f [dict get $r min_step] 3] / [nq::f [dict get $r max_step] 3] | [nq::f [dict get $r mean_gain] 2] |\n"
    }
    append md "\nWorst RMS phase error [nq::f $wph 3] deg ([nq::bs_where $wphr]) against <= $lim_ph deg; worst RMS gain\n"
    append md "error [nq::f $wg 3] dB ([nq::bs_where $wgr]) against <= $lim_g dB; states verdict FAIL in $fails of\n"
    append md "[llength $results] cases (each step between two neighbouring states must lie in (0, 11.25) deg).\n"
    append md "[expr {$wph <= $lim_ph && $wg <= $lim_g && $fails == 0 ? "Within" : "Not within"}] the limits in this estimate.\n"
    nq::spit [file join $dir section.md] $md

    set ev {}
    foreach f {code_table.tsv results.tsv iq_ideal.tsv iq_polyphase.tsv section.md figures.tsv} {
        if {[catch {nq::need_file [file join $dir $f] "output"} err]} { nq::die $err }
    }
    foreach c $corners { if {[catch {nq::need_file [file join $dir tables_$c.tsv] "output"} err]} { nq::die $err } }
    set ns2p [llength [glob -nocomplain [file join $dir touchstone * * *.s2p]]]
    set want [expr {2 * [llength $corners] * 64}]
    set ok [expr {$ns2p == $want}]
    lappend ev [list rms_tcl [expr {$ok ? "pass" : "FAIL"}] "nq::rms_phase_error, nq::rms_gain_error, nq::judge_states ran on the slice's branch tables ($source) for [llength $results] cases; results.tsv, $ns2p of $want Touchstone files written"]
    lappend ev [list code_table_tcl [expr {$ok ? "pass" : "FAIL"}] "nq::code_search ran on the typ $f0 GHz branch tables ($ncodes codes); code_table.tsv written"]
    nq::write_evidence $dir $ev
}

if {[info exists argv0] && [file tail $argv0] eq "branch_search.tcl"} {
    nq::bs_main $argv
}
