# gen.tcl: synthetic inputs for crosscheck/analysis.py in the formats of the
# branch-search files (/work/briefs/metrics_api.md), made with the Tcl metrics
# library as analysis/branch_search.tcl would make them, plus the constellation
# and Marchand sections run for real.
#   tclsh tests/cases/xcheck_analysis/gen.tcl --out DIR [--codes N]
# DIR gets branch_search/ (tables_<corner>.tsv, iq_<iq>.tsv, code_table.tsv,
# results.tsv, touchstone/...), constellation/, marchand/.
# The slice's table is a made-up smooth law shaped like the probe numbers of
# ../shared/notes/design-probes.md (a relative weight of 0 to -60 dB over the
# codes, the phase moving with weight: +0.75 deg at -5 dB, -4.3 at -12, -18.4 at
# -20, -43 at -31), shifted a little per corner and frequency; crossed = -straight
# with a small error. Not the project's data.
source [file join [file dirname [info script]] .. .. .. flow lib common.tcl]
source [file join [nq::root] flow lib judge.tcl]
source [file join [nq::root] flow lib metrics.tcl]

set opt [dict create out "" codes 32]
foreach {k v} $argv { dict set opt [string trimleft $k -] $v }
set out [file normalize [dict get $opt out]]
set N [dict get $opt codes]
if {$out eq "" || ![string is integer -strict $N] || $N < 4} { nq::die "usage: gen.tcl --out DIR \[--codes N\]" }

set freqs {17.8 19.0 20.2}
set corners {typ slow fast}
set d2r [expr {acos(-1.0) / 180.0}]
proc cx {mag deg} {
    set r [expr {$deg * acos(-1.0) / 180.0}]
    return [list [expr {$mag * cos($r)}] [expr {$mag * sin($r)}]]
}
proc g {x} { return [format %.10g $x] }
# phase change with relative weight (dB), linear between the probe points
proc ampm {db} {
    set pts {0 0 -5 0.75 -12 -4.3 -20 -18.4 -31 -43 -60 -80}
    foreach {x0 y0 x1 y1} [lrange $pts 0 end] {}
    for {set k 0} {$k + 3 < [llength $pts]} {incr k 2} {
        lassign [lrange $pts $k [expr {$k + 3}]] x0 y0 x1 y1
        if {$db <= $x0 && $db >= $x1} { return [expr {$y0 + ($db - $x0) * ($y1 - $y0) / ($x1 - $x0)}] }
    }
    return -80.0
}
# one slice's S21 per select and code at one corner and frequency
proc slice_table {corner f N} {
    set gdb [dict get {typ 3.6 slow 3.1 fast 4.0} $corner]
    set ph0 [expr {-23.7 + [dict get {typ 0 slow 2.0 fast -2.0} $corner] - 6.0 * ($f - 19.0)}]
    set st {}; set cr {}
    for {set c 0} {$c < $N} {incr c} {
        set x [expr {$c / double($N - 1)}]
        set rel [expr {-60.0 * (1 - $x) ** 2}]
        set m [expr {10 ** (($gdb + $rel) / 20.0)}]
        set p [expr {$ph0 + [ampm $rel]}]
        lappend st [cx $m $p]
        lappend cr [cx [expr {$m * 1.002}] [expr {$p + 180.4}]]
    }
    return [dict create straight $st crossed $cr]
}
proc iq_of {iq corner f} {
    if {$iq eq "ideal"} { return {i {1 0} q {0 -1}} }
    set bal [expr {$f < 19.0 ? 3.75 : ($f > 19.0 ? 3.49 : 0.02)}]
    set bal [expr {$bal + [dict get {typ 0 slow 0.4 fast -0.4} $corner]}]
    return [dict create i [cx 0.56 [expr {-45.0 + $bal / 2}]] q [cx 0.555 [expr {-135.0 - $bal / 2}]]]
}

set bdir [file join $out branch_search]
file mkdir $bdir
# tables
foreach c $corners {
    set t "select\tcode\tfreq_GHz\tre\tim\n"
    foreach f $freqs {
        set T($c,$f) [slice_table $c $f $N]
        foreach s {straight crossed} {
            set k 0
            foreach z [dict get $T($c,$f) $s] { append t "$s\t$k\t$f\t[g [lindex $z 0]]\t[g [lindex $z 1]]\n"; incr k }
        }
    }
    nq::spit [file join $bdir tables_$c.tsv] $t
}
# iq
foreach iq {ideal polyphase} {
    set t "corner\tfreq_GHz\ti_re\ti_im\tq_re\tq_im\n"
    foreach c $corners {
        foreach f $freqs {
            set x [iq_of $iq $c $f]
            append t "$c\t$f\t[g [lindex [dict get $x i] 0]]\t[g [lindex [dict get $x i] 1]]\t[g [lindex [dict get $x q] 0]]\t[g [lindex [dict get $x q] 1]]\n"
        }
    }
    nq::spit [file join $bdir iq_$iq.tsv] $t
}
# all four branches use the one slice's table
proc core_tables {tab} {
    foreach b {ip in qp qn} { dict set T $b $tab }
    return $T
}
# the search at typ, 19.0 GHz, ideal I/Q, with the figures read back in the same
# digits as the files
set r [nq::code_search [core_tables $T(typ,19.0)] [iq_of ideal typ 19.0] {}]
set states [dict get $r states]
set t "state\tsel_i\tsel_q\tcode_ip\tcode_in\tcode_qp\tcode_qn\n"
set k 0
foreach s $states {
    set cd [dict get $s codes]
    append t "$k\t[dict get $s sel_i]\t[dict get $s sel_q]\t[dict get $cd ip]\t[dict get $cd in]\t[dict get $cd qp]\t[dict get $cd qn]\n"
    incr k
}
nq::spit [file join $bdir code_table.tsv] $t
# results and Touchstone files
set res "iq\tcorner\tfreq_GHz\trms_phase_deg\trms_gain_dB\tstates_verdict\tmin_step_deg\tmax_step_deg\tmean_gain_dB\n"
foreach iq {ideal polyphase} {
    foreach c $corners {
        foreach f $freqs {
            set ph {}; set gd {}
            set k 0
            foreach s $states {
                # the table's values as written (10 digits): the same numbers the cross-check reads
                set z [nq::core_gain [core_tables $T($c,$f)] [iq_of $iq $c $f] $s]
                set S($iq,$c,$k,$f) $z
                lassign $z re im
                lappend ph [expr {atan2($im, $re) / $d2r}]
                lappend gd [expr {20 * log10(hypot($re, $im))}]
                incr k
            }
            set p [nq::rms_phase_error $ph 5.625]
            set gg [nq::rms_gain_error $gd]
            set j [nq::judge_states $ph 5.625 64]
            append res [join [list $iq $c $f [format %.6f [dict get $p rms]] [format %.6f [dict get $gg rms]] \
                [dict get $j verdict] [format %.6f [dict get $j min_step]] [format %.6f [dict get $j max_step]] \
                [format %.6f [dict get $gg mean]]] \t] \n
        }
        set tdir [file join $bdir touchstone $iq $c]
        file mkdir $tdir
        for {set k 0} {$k < 64} {incr k} {
            set t "! synthetic behavioural core, state $k\n# GHz S RI R 100\n"
            foreach f $freqs {
                lassign $S($iq,$c,$k,$f) re im
                append t "$f 0 0 [g $re] [g $im] 0 0 0 0\n"
            }
            nq::spit [file join $tdir [format core_behav_%s_%s_s%02d.s2p $iq $c $k]] $t
        }
    }
}
nq::spit [file join $bdir results.tsv] $res
# the constellation and Marchand sections, run for real
foreach s {constellation marchand} {
    exec tclsh [file join [nq::root] analysis $s.tcl] --out [file join $out $s] >@stdout 2>@stderr
}
