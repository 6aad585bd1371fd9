# sim.tcl: ngspice benches of a VGA slice at every corner, select and weight.
#   tclsh flow/sim.tcl <design> <schematic|extracted> [--workers N] [--corners typ,slow,fast]
# One deck per corner x select x weight, each run by its own ngspice process in its
# own folder build/<design>/sim/<netlist>/<corner>/<select>_<weight>/. Each deck does
#   op  -> HBT terminal voltages, tail current, supply current (op.dat)
#   ac  -> differential S21 through a behavioural E/F balun (ac.dat)
#   sp  -> S11, S21, S22 (sp.dat) and the Touchstone file <design>_<netlist>_<corner>_<select>_<weight>.s2p
# Results: build/<design>/results/sim_<netlist>_<corner>.tsv (nq::write_meas form). Nothing is
# reduced here: the specification check takes the worst cases. Any failed run, missing or
# unparsable output, NaN or timeout ends the step with exit 1 and no results file for that corner.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib judge.tcl]
source [file join [file dirname [info script]] lib netlist.tcl]
source [file join [file dirname [info script]] lib ngspice.tcl]

set nq::selects {straight crossed}

proc nq::usage {} {
    nq::die "usage: tclsh flow/sim.tcl <design> <schematic|extracted> \[--workers N\] \[--corners typ,slow,fast\]"
}

proc nq::bench_settings {design} {
    set path [file join [nq::celldir $design] bench.tsv]
    set b {}
    if {[catch {nq::read_tsv $path} rows]} { nq::die $rows }
    foreach r $rows { dict set b [dict get $r item] [dict get $r value] }
    foreach k {vb2_V vin_cm_V sel_on_V sel_off_V ibias_A vctl_min_V vctl_max_V hi_weight_end
               weight_points_between in_plus_pin out_plus_pin vout_guess_V vbe_guess_V ibias_guess_V
               op_itl1 op_itl2 run_timeout_s} {
        if {![dict exists $b $k]} { nq::die "$path: item $k missing" }
    }
    return $b
}

proc nq::conditions {} {
    set c {}
    if {[catch {nq::read_tsv [file join [nq::root] spec operating.tsv]} rows]} { nq::die $rows }
    foreach r $rows { dict set c [dict get $r item] [dict get $r value] }
    return $c
}

proc nq::corner_table {} {
    set t {}
    if {[catch {nq::read_tsv [file join [nq::root] spec corners.tsv]} rows]} { nq::die $rows }
    foreach r $rows { dict set t [dict get $r corner] $r }
    return $t
}


# The DUT files and their flattened view for one netlist kind.
proc nq::dut {design netlist} {
    if {$netlist eq "schematic"} {
        set files [nq::design_netlists $design]
    } else {
        set pex [file join [nq::build $design] pex $design.pex.spice]
        if {![file exists $pex]} {
            nq::die "extracted netlist missing: $pex (written by the parasitic extraction step; run it first)"
        }
        nq::need_file $pex "extracted netlist"
        set files [list $pex]
    }
    set text ""
    foreach f $files { append text [nq::slurp $f] "\n" }
    if {[catch {nq::spice_lines $text} lines]} { nq::die "$netlist netlist: $lines" }
    foreach l $lines {
        # a .lib in the DUT would load a corner of its own on top of the bench's
        if {[lindex [nq::words $l] 0] eq ".lib"} { nq::die "$netlist netlist has a .lib line: $l" }
    }
    if {[catch {nq::subckts $lines} subs]} { nq::die "$netlist netlist: $subs" }
    if {![dict exists $subs $design]} { nq::die "$netlist netlist has no .subckt $design" }
    set want [nq::words [nq::slurp [file join [nq::celldir $design] ports.txt]]]
    set have [dict get $subs $design ports]
    if {$have ne $want} {
        nq::die "$netlist netlist: .subckt $design ports '$have' differ from ports.txt '$want'"
    }
    set portmap {}
    foreach p $want { dict set portmap $p [nq::bench_node $p] }
    set flat {hbt {} mos {}}
    if {[catch {nq::flatten $subs $design $portmap xdut. "" flat} err]} { nq::die "$netlist netlist: $err" }
    if {![llength [dict get $flat hbt]]} { nq::die "$netlist netlist: no npn13G2 found" }
    foreach h [dict get $flat hbt] {
        foreach n [lrange $h 1 3] {
            if {![regexp {^[^\s(),=]+$} $n]} { nq::die "node name '$n' of [lindex $h 0] is not usable in .nodeset" }
        }
    }
    return [dict create files $files ports $want flat $flat]
}

# Bench node of each DUT port: the port's own name, vee is ground.
proc nq::bench_node {port} { return [expr {$port eq "vee" ? 0 : $port}] }

# ---- deck ---------------------------------------------------------------------------

# Weight points: hi, m1..mK, lo with their control voltages.
proc nq::weights {bench} {
    set vmin [dict get $bench vctl_min_V]
    set vmax [dict get $bench vctl_max_V]
    set k [dict get $bench weight_points_between]
    switch -- [dict get $bench hi_weight_end] {
        min { set vhi $vmin; set vlo $vmax }
        max { set vhi $vmax; set vlo $vmin }
        default { nq::die "bench.tsv: hi_weight_end must be min or max" }
    }
    set w [list hi $vhi]
    for {set i 1} {$i <= $k} {incr i} {
        lappend w m$i [expr {$vhi + ($vlo - $vhi) * $i / ($k + 1.0)}]
    }
    lappend w lo $vlo
    return $w
}

# DC voltages the bench forces on DUT ports for one setting.
proc nq::forced {bench cond select vctl} {
    set on [dict get $bench sel_on_V]
    set off [dict get $bench sel_off_V]
    lassign [expr {$select eq "straight" ? [list $on $off] : [list $off $on]}] sp sn
    set cm [dict get $bench vin_cm_V]
    return [dict create vcc [dict get $cond supply_voltage_V] 0 0 in_p $cm in_n $cm \
                sel_p $sp sel_n $sn vctl $vctl vb2 [dict get $bench vb2_V]]
}

# Starting guesses for op: every HBT emitter node at the highest (base - vbe_guess) over
# the HBTs that have it as emitter, propagated from the forced nodes; outputs at vout_guess,
# the mirror's gate at ibias_guess (left at 0 V, the first iterations blow up the HBTs'
# self-heating: "temperature limiting function received NaN", op failed at slow).
# Works from the flattened netlist, so extracted node names need no list of their own.
proc nq::nodesets {bench forced flat} {
    set guess [dict create out_p [dict get $bench vout_guess_V] out_n [dict get $bench vout_guess_V] \
                   ibias [dict get $bench ibias_guess_V]]
    return [nq::emitter_guesses $forced $guess [dict get $flat hbt] [dict get $bench vbe_guess_V]]
}

proc nq::tail_vectors {flat} {
    set tails {}
    foreach h [dict get $flat hbt] {
        lassign $h dev c b e
        if {$b in {in_p in_n}} { lappend tails $e }
    }
    set vecs {}
    foreach m [dict get $flat mos] {
        lassign $m dev model d g s b
        # extraction may name either diffusion of a finger drain or source: a
        # finger counts when exactly one of them is on the tail
        if {($d in $tails) != ($s in $tails)} {
            lappend vecs "@n.xdut.$dev.[dict get $nq::kit_mos_inner $model]\[ids\]"
        }
    }
    if {![llength $vecs]} { nq::die "no MOS device drains the emitters of the input HBTs (tail not found)" }
    return $vecs
}

proc nq::hbt_nodes {flat} {
    set nodes {}
    foreach h [dict get $flat hbt] {
        foreach n [lrange $h 1 3] { if {$n ne "0" && $n ni $nodes} { lappend nodes $n } }
    }
    return $nodes
}

proc nq::deck {design netlist corner select weight vctl bench cond corners dut s2p} {
    set models [nq::kit_models]
    set row [dict get $corners $corner]
    set flat [dict get $dut flat]
    set forced [nq::forced $bench $cond $select $vctl]
    set z0 [expr {2 * [dict get $cond reference_impedance_ohm]}]
    set freqs [dict get $cond frequencies_GHz]
    set n [llength $freqs]
    set f1 [lindex $freqs 0]
    set f2 [lindex $freqs end]

    set d "* $design $netlist bench: corner $corner, select $select, weight $weight (vctl [nq::fmt $vctl] V)\n"
    append d "* written by flow/sim.tcl from cells/$design/bench.tsv, spec/operating.tsv, spec/corners.tsv\n"
    append d [nq::corner_libs $models $row]
    foreach f [dict get $dut files] { append d ".include $f\n" }
    append d ".temp [dict get $cond temperature_C]\n"
    append d ".option warn=1 maxwarns=500 itl1=[dict get $bench op_itl1] itl2=[dict get $bench op_itl2]\n\n"
    set nodes {}
    foreach p [dict get $dut ports] { lappend nodes [nq::bench_node $p] }
    append d "Xdut [join $nodes] $design\n"
    append d "Vcc vcc 0 [dict get $forced vcc]\n"
    foreach p {sel_p sel_n vctl vb2} { append d "V$p $p 0 [nq::fmt [dict get $forced $p]]\n" }
    append d "Ibias 0 ibias [dict get $bench ibias_A]\n\n"

    # Input balun: port 1 (z0 = 2 x 50 ohm) sees the DUT's differential input. Each half of the
    # secondary is half the port voltage around the common-mode source; the port draws half the
    # difference of the two half currents (power v*(ip-in)/2 delivered = port power).
    set ip [dict get $bench in_plus_pin]
    set im [expr {$ip eq "in_p" ? "in_n" : "in_p"}]
    append d "* input balun: + terminal $ip\n"
    append d "Vcm incm 0 [dict get $forced in_p]\n"
    append d "Ebp bal_p incm port1 0 0.5\n"
    append d "Ebn incm bal_n port1 0 0.5\n"
    append d "Vsensep bal_p $ip 0\n"
    append d "Vsensen bal_n $im 0\n"
    append d "Fbp port1 0 Vsensep 0.5\n"
    append d "Fbn port1 0 Vsensen -0.5\n"
    append d "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 $z0\n"
    # Output balun: port 2 sees v(+) - v(-); the port current enters the + output and leaves
    # the - output. The DUT's output common mode is left open (its loads set it).
    set op [dict get $bench out_plus_pin]
    set om [expr {$op eq "out_p" ? "out_n" : "out_p"}]
    append d "* output balun: + terminal $op\n"
    append d "Vsense2 port2 bal_o 0\n"
    append d "Ebo bal_o 0 $op $om 1\n"
    append d "Fbo_p 0 $op Vsense2 1\n"
    append d "Fbo_m $om 0 Vsense2 1\n"
    append d "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 $z0\n\n"

    set ns {}
    dict for {node v} [nq::nodesets $bench $forced $flat] { lappend ns "v($node)=[nq::fmt $v]" }
    append d ".nodeset [join $ns]\n"
    append d ".csparam Rbase=$z0\n\n"

    # Extracted nets are named like \$3, and the control language substitutes $3 as a variable:
    # no DUT name is ever written on a .control line. '.save all' plus the tail current's
    # device vectors, then 'wrdata op.dat all', puts every node voltage (under the bare node
    # name), every source current (vcc#branch) and those vectors in op.dat.
    append d ".save all [join [nq::tail_vectors $flat]]\n\n"
    append d ".control\n"
    append d "set num_threads=1\n"
    append d "set wr_singlescale\n"
    append d "set wr_vecnames\n"
    append d "op\n"
    append d "wrdata op.dat all\n"
    append d "ac lin $n ${f1}G ${f2}G\n"
    # port 1's source is 1 V behind z0 and both ports have the same z0: S21 = 2 v(port2)
    append d "let s21ac = 2*v(port2)\n"
    append d "wrdata ac.dat s21ac\n"
    append d "sp lin $n ${f1}G ${f2}G\n"
    append d "wrdata sp.dat s_1_1 s_2_1 s_2_2\n"
    append d "wrs2p $s2p\n"
    append d "echo BENCH_DONE\n"
    append d ".endc\n.end\n"
    return $d
}

# ---- running ------------------------------------------------------------------------

# Measurements of one finished run.
proc nq::measure {job flat freqs log} {
    set dir [dict get $job dir]
    set tag [list [dict get $job netlist] [dict get $job corner] [dict get $job select] [dict get $job weight]]
    if {[catch {nq::check_run_log $dir $log BENCH_DONE} err]} { nq::die $err }
    set m {}
    set path [file join $dir op.dat]
    set opd [nq::read_wrdata $path 0]
    set volt {0 0}
    foreach node [nq::hbt_nodes $flat] {
        set v [nq::get $opd $node $path]
        if {[llength $v] != 1} { nq::die "$path: op data has [llength $v] rows" }
        dict set volt $node [lindex $v 0]
    }
    set tail 0.0
    # PSP reports a positive ids whichever diffusion is on the tail: add magnitudes
    foreach vec [nq::tail_vectors $flat] { set tail [expr {$tail + abs([lindex [nq::get $opd $vec $path] 0])}] }
    # a source's branch current flows into its + node from the circuit: the supply delivers -i
    set supply [expr {-[lindex [nq::get $opd vcc#branch $path] 0]}]
    lappend m [list {*}$tag - tail_a [format %.9g $tail]]
    lappend m [list {*}$tag - supply_a [format %.9g $supply]]
    lappend m [list {*}$tag - vctl_v [format %.9g [lindex [nq::get $opd vctl $path] 0]]]
    foreach h [dict get $flat hbt] {
        lassign $h dev c b e
        set vc [dict get $volt $c]; set vb [dict get $volt $b]; set ve [dict get $volt $e]
        lappend m [list {*}$tag - vce:$dev [format %.6f [expr {$vc - $ve}]]]
        lappend m [list {*}$tag - vbe:$dev [format %.6f [expr {$vb - $ve}]]]
        lappend m [list {*}$tag - vbc:$dev [format %.6f [expr {$vb - $vc}]]]
    }
    # the kit model's own SOA check (.option warn=1) names each HBT beyond a limit
    lappend m [list {*}$tag - soa_warnings [llength [nq::soa_flagged $log]]]

    set path [file join $dir ac.dat]
    set acd [nq::read_wrdata $path 1]
    nq::check_freqs [dict get $acd scale] $freqs $path
    foreach g $freqs s21 [nq::get $acd s21ac $path] {
        lappend m [list {*}$tag $g s21_db [format %.6f [nq::db $s21]]]
        lappend m [list {*}$tag $g s21_deg [format %.6f [nq::deg $s21]]]
    }
    set path [file join $dir sp.dat]
    set spd [nq::read_wrdata $path 1]
    nq::check_freqs [dict get $spd scale] $freqs $path
    foreach g $freqs s11 [nq::get $spd s_1_1 $path] s22 [nq::get $spd s_2_2 $path] {
        set s22db [nq::db $s22]
        # the output is a resistor load behind switches: |S22| above 1 means a balun sign error
        if {$s22db > 0.0} { nq::die "$path: S22 = [format %.2f $s22db] dB at $g GHz, above 0 dB (bench balun wrong?)" }
        lappend m [list {*}$tag $g s11_db [format %.6f [nq::db $s11]]]
        lappend m [list {*}$tag $g s22_db [format %.6f $s22db]]
    }
    nq::need_file [file join $dir [dict get $job s2p]] "Touchstone file"
    return $m
}

# ---- main ---------------------------------------------------------------------------------
proc nq::main {argv} {
    if {[llength $argv] < 2} nq::usage
    lassign $argv design netlist
    if {$netlist ni {schematic extracted}} nq::usage
    if {[catch {exec nproc} workers]} { set workers 1 }
    set cornerlist ""
    foreach {k v} [lrange $argv 2 end] {
        switch -- $k {
            --workers { set workers $v }
            --corners { set cornerlist $v }
            default nq::usage
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} { nq::die "--workers needs a positive integer" }
    # no stale results of this netlist for the corners asked for, whatever happens next
    set results [nq::results $design]
    if {$cornerlist eq ""} {
        foreach f [glob -nocomplain [file join $results sim_${netlist}_*.tsv]] { file delete $f }
    } else {
        foreach c [split $cornerlist ,] { file delete [file join $results sim_${netlist}_$c.tsv] }
    }
    nq::need_tool ngspice

    set bench [nq::bench_settings $design]
    set cond [nq::conditions]
    set corners [nq::corner_table]
    if {$cornerlist eq ""} { set cornerlist [join [dict keys $corners] ,] }
    set cornerlist [split $cornerlist ,]
    foreach c $cornerlist { if {![dict exists $corners $c]} { nq::die "corner $c not in spec/corners.tsv" } }
    set freqs [dict get $cond frequencies_GHz]
    # ac/sp 'lin' sweeps give evenly spaced points only
    if {[llength $freqs] < 3} { nq::die "need at least 3 frequencies (ngspice 'ac lin 2' gives one point)" }
    set step [expr {([lindex $freqs end] - [lindex $freqs 0]) / ([llength $freqs] - 1)}]
    foreach f $freqs i [lsearch -all $freqs *] {
        if {abs($f - [lindex $freqs 0] - $i * $step) > 1e-9} { nq::die "frequencies $freqs are not evenly spaced" }
    }
    set dut [nq::dut $design $netlist]
    set flat [dict get $dut flat]
    set t0 [clock milliseconds]

    set jobs {}
    set id 0
    foreach corner $cornerlist {
        set cdir [file join [nq::build $design] sim $netlist $corner]
        file delete -force $cdir
        foreach select $nq::selects {
            foreach {weight vctl} [nq::weights $bench] {
                set dir [file join $cdir ${select}_$weight]
                nq::ngspice_setup $dir
                set s2p ${design}_${netlist}_${corner}_${select}_${weight}.s2p
                nq::spit [file join $dir deck.cir] \
                    [nq::deck $design $netlist $corner $select $weight $vctl $bench $cond $corners $dut $s2p]
                lappend jobs [dict create id [incr id] dir $dir netlist $netlist corner $corner \
                                  select $select weight $weight s2p $s2p]
            }
        }
    }
    puts "sim: $design $netlist, [llength $jobs] runs on $workers workers, corners [join $cornerlist ,]"
    set done [nq::run_jobs $jobs $workers [dict get $bench run_timeout_s]]

    set failed 0
    set gmin 0
    foreach job $jobs {
        set r [dict get $done [dict get $job id]]
        nq::spit [file join [dict get $job dir] run.log] [dict get $r log]
        if {[dict get $r status] ne "ok"} {
            puts stderr "FAILED [dict get $job dir]: [dict get $r status]"
            incr failed
        }
        if {[regexp -nocase {gmin stepping|source stepping} [dict get $r log]]} { incr gmin }
    }
    if {$failed} { nq::die "$failed of [llength $jobs] ngspice runs failed; no results written" }

    set bycorner {}
    foreach job $jobs {
        set r [dict get $done [dict get $job id]]
        dict lappend bycorner [dict get $job corner] {*}[nq::measure $job $flat $freqs [dict get $r log]]
    }
    foreach corner $cornerlist {
        set out [file join $results sim_${netlist}_$corner.tsv]
        nq::write_meas $out.tmp [dict get $bycorner $corner]
        file rename -force $out.tmp $out
        puts "sim: wrote $out ([llength [dict get $bycorner $corner]] measurements)"
    }
    if {$gmin} { puts "sim: note: $gmin runs needed gmin or source stepping for op (see run.log)" }
    puts "sim: done in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
}

nq::main $argv
