# fixtures.tcl: what the cross-check case runners share (tests/cases/crosscheck and
# tests/cases/figures source it; no simulator is run).
#   s2p_scale PATH DB DEG  one Touchstone file's S21 scaled and turned at every frequency
#   iqgen::write DIR ?MC_RUNS?  a synthetic, self-consistent set of iq_generator runs:
# writes, for every corner of spec/corners.tsv on both netlists and for MC_RUNS (default 30,
# as cells/iq_generator/benches.tsv asks) Monte Carlo runs mc01.. of the extracted netlist:
#   DIR/sim/ac/<netlist>/<corner>/  and  DIR/sim/mc/extracted/mcNN/
#       deck.cir   only the lines the cross-check reads: the kit's corner .lib lines (the
#                  _mismatch sections of cornerRES/cornerCAP and a setseed line for a MC run)
#       nodes.dat  v(i_p) v(i_n) v(q_p) v(q_n) v(vd) at the band's frequencies (wrdata form)
#   DIR/results/sim_<netlist>_<run>.tsv  the Tcl figures si_db si_deg sq_db sq_deg (6 decimals,
#                  as the sim step writes them) and the DC levels v_<node> of the same run
# The transfers are made up (no circuit): every run and frequency has its own gain, phase,
# phase balance and amplitude balance, so that a figure of one run or frequency taken for
# another's differs by far more than the tolerances (1e-5 figures, 1e-4 points).
source [file join [file dirname [info script]] .. .. .. flow lib judge.tcl]
# S21 of one Touchstone file (RI or MA form) scaled by db and turned by deg, at every frequency
proc s2p_scale {path db deg} {
    set k [expr {pow(10.0, $db / 20.0)}]
    set r [expr {$deg * acos(-1.0) / 180.0}]
    set form ""
    set out {}
    foreach l [split [string trimright [nq::slurp $path] \n] \n] {
        if {[string match "#*" $l]} {
            if {![regexp {\m(RI|MA)\M} $l -> form]} { error "$path: neither RI nor MA form" }
        } elseif {![string match "!*" $l]} {
            set f [regexp -all -inline {\S+} $l]
            lassign [lrange $f 3 4] a b
            if {$form eq "RI"} {
                set f [lreplace $f 3 4 [format %.9e [expr {$k * ($a * cos($r) - $b * sin($r))}]] \
                                       [format %.9e [expr {$k * ($a * sin($r) + $b * cos($r))}]]]
            } elseif {$form eq "MA"} {
                set f [lreplace $f 3 4 [format %.9e [expr {$k * $a}]] [format %.6f [nq::wrap [expr {$b + $deg}] -180]]]
            } else { error "$path: data before the option line" }
            set l [join $f " "]
        }
        lappend out $l
    }
    nq::spit $path [join $out \n]\n
}

namespace eval iqgen {
    variable pi [expr {acos(-1.0)}]
    # points set by a case instead of the made-up ones: "run,netlist,freq" -> {gi pi gq pq}
    variable override {}
}

# gain (dB) and phase (deg) of si and sq of run number k (0.., corners then mc runs), netlist
# n, frequency index i
proc iqgen::point {k n i} {
    set x [expr {$n eq "extracted" ? 1 : 0}]
    set gi [expr {-3.4 - 0.21 * $i - 0.037 * $k - 0.11 * $x}]
    # amplitude balance some 1e-3 .. 1e-2 dB, its sign alternating over the runs
    set db [expr {(0.0013 + 0.0007 * $k + 0.0011 * $i + 0.0005 * $x) * (($k % 2) ? -1 : 1)}]
    set pi_ [expr {-75.3 - 2.47 * $i - 1.3 * $k - 0.4 * $x}]
    # phase(I) - phase(Q) = 90 + a balance error of some 0.1 .. 1 deg, either sign
    set dp [expr {90.0 + (0.17 + 0.053 * $k + 0.11 * $i + 0.07 * $x) * (($k % 3) ? 1 : -1)}]
    return [list $gi $pi_ [expr {$gi + $db}] [expr {$pi_ - $dp}]]
}

proc iqgen::cplx {db deg} {
    variable pi
    set a [expr {pow(10.0, $db / 20.0)}]
    set r [expr {$deg * $pi / 180.0}]
    return [list [expr {$a * cos($r)}] [expr {$a * sin($r)}]]
}

proc iqgen::deck {path corner_row mc seed} {
    set t "* synthetic iq_generator run for the cross-check cases (tests/cases/crosscheck/fixtures.tcl)\n"
    foreach {kind lib} {hbt cornerHBT.lib mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib} {
        set sec [dict get $corner_row $kind]
        if {$mc && $kind in {res cap}} { append sec _mismatch }
        append t ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/$lib $sec\n"
    }
    append t ".control\n"
    if {$mc} { append t "setseed $seed\n" }
    append t "wrdata nodes.dat v(i_p) v(i_n) v(q_p) v(q_n) v(vd)\n.endc\n.end\n"
    nq::spit $path $t
}

proc iqgen::run {dir resdir n run k corner_row mc seed freqs} {
    file mkdir $dir
    iqgen::deck [file join $dir deck.cir] $corner_row $mc $seed
    set head " frequency"
    foreach v {v(i_p) v(i_n) v(q_p) v(q_n) v(vd)} { append head [format " %-15s %-15s" $v $v] }
    set nodes "$head\n"
    set tsv "netlist\tcorner\tselect\tweight\tfreq_GHz\tquantity\tvalue\n"
    foreach node {in_p in_n i_p i_n q_p q_n} { append tsv "$n\t$run\t-\t-\t-\tv_$node\t1.247654\n" }
    set i 0
    foreach f $freqs {
        lassign [iqgen::point $k $n $i] gi pi_ gq pq
        if {[dict exists $iqgen::override $run,$n,$f]} { lassign [dict get $iqgen::override $run,$n,$f] gi pi_ gq pq }
        # si = 2 (v(i_p) - v(i_n)) / v(vd) with v(vd) = 1: v(i_p) = si/4 = -v(i_n)
        lassign [iqgen::cplx $gi $pi_] ir ii
        lassign [iqgen::cplx $gq $pq] qr qi
        set row [format " %.8e" [expr {$f * 1e9}]]
        foreach {re im} [list [expr {$ir / 4}] [expr {$ii / 4}] [expr {-$ir / 4}] [expr {-$ii / 4}] \
                             [expr {$qr / 4}] [expr {$qi / 4}] [expr {-$qr / 4}] [expr {-$qi / 4}] 1.0 0.0] {
            append row [format " % .8e % .8e" $re $im]
        }
        append nodes "$row\n"
        foreach {q v} [list si_db $gi si_deg [nq::wrap $pi_ -180] sq_db $gq sq_deg [nq::wrap $pq -180]] {
            append tsv "$n\t$run\t-\t-\t$f\t$q\t[format %.6f $v]\n"
        }
        incr i
    }
    nq::spit [file join $dir nodes.dat] $nodes
    nq::spit [file join $resdir sim_${n}_$run.tsv] $tsv
}

proc iqgen::write {dir {mc_runs 30}} {
    set root [nq::root]
    set freqs {}
    foreach r [nq::read_tsv [file join $root spec operating.tsv]] {
        if {[dict get $r item] eq "frequencies_GHz"} { set freqs [dict get $r value] }
    }
    set corners [nq::read_tsv [file join $root spec corners.tsv]]
    set resdir [file join $dir results]
    file mkdir $resdir
    foreach n {schematic extracted} {
        set k 0
        foreach c $corners {
            set run [dict get $c corner]
            iqgen::run [file join $dir sim ac $n $run] $resdir $n $run $k $c 0 - $freqs
            incr k
        }
    }
    set typ [lindex $corners [lsearch -exact [lmap c $corners {dict get $c corner}] typ]]
    for {set m 1} {$m <= $mc_runs} {incr m} {
        set run [format mc%02d $m]
        iqgen::run [file join $dir sim mc extracted $run] $resdir extracted $run [expr {2 + $m}] $typ 1 [expr {100 + $m}] $freqs
    }
}
