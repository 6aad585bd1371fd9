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

set nq::selects {straight crossed}
# kit subcircuits the bench knows; any other subcircuit call that the DUT does not define is an error
set nq::kit_hbt {npn13g2}
set nq::kit_mos {sg13_lv_nmos sg13_lv_pmos}
set nq::kit_other {rppd rsil rhigh cap_cmim}
# ngspice name of the PSP instance inside the kit's MOS subcircuits (element Nsg13_lv_nmos)
set nq::kit_mos_inner {sg13_lv_nmos nsg13_lv_nmos sg13_lv_pmos nsg13_lv_pmos}

proc nq::usage {} {
    nq::die "usage: tclsh flow/sim.tcl <design> <schematic|extracted> \[--workers N\] \[--corners typ,slow,fast\]"
}

# A finite number or die: ngspice writes nan/inf when a solution blew up.
proc nq::finite {v what} {
    if {[catch {nq::num $v $what} x]} { nq::die $x }
    return $x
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

# ---- netlist reading -------------------------------------------------------------
# Joined '+' continuations, comments dropped, lower case (ngspice is case-blind and
# names its vectors in lower case).
proc nq::spice_lines {text} {
    set out {}
    foreach raw [split $text "\n"] {
        set l [string tolower [string trimright $raw]]
        if {[string trim $l] eq "" || [string index [string trimleft $l] 0] eq "*"} continue
        regsub {\s;.*$|^;.*$} $l "" l
        regsub {\s\$\s.*$} $l "" l
        if {[string index [string trimleft $l] 0] eq "+"} {
            if {![llength $out]} { error "continuation line before any line: $raw" }
            lset out end "[lindex $out end] [string range [string trimleft $l] 1 end]"
        } else {
            lappend out [string trim $l]
        }
    }
    return $out
}

proc nq::words {line} { return [regexp -all -inline {\S+} $line] }

# Subcircuits of the DUT text: name -> {ports body}
proc nq::subckts {lines} {
    set s {}
    set cur ""
    foreach l $lines {
        set w [nq::words $l]
        switch -- [lindex $w 0] {
            .subckt {
                if {$cur ne ""} { error ".subckt [lindex $w 1] inside $cur" }
                set cur [lindex $w 1]
                set ports {}
                foreach p [lrange $w 2 end] {
                    if {$p eq "params:" || [string first = $p] >= 0} break
                    lappend ports $p
                }
                dict set s $cur [dict create ports $ports body {}]
            }
            .ends {
                if {$cur eq ""} { error ".ends outside a subcircuit" }
                set cur ""
            }
            default {
                if {$cur ne ""} {
                    dict with s $cur { lappend body $l }
                }
            }
        }
    }
    if {$cur ne ""} { error "subcircuit $cur has no .ends" }
    return $s
}

# Flatten the DUT instance Xdut. Returns dict hbt -> list of {dev c b e}, mos -> {dev model d g s b}
# with nodes in ngspice's flat names (xdut.xcup.c1) and dev the path below the DUT (xcup.xqin).
proc nq::flatten {subckts cell portmap prefix devpath resultVar} {
    upvar $resultVar res
    set ports [dict get $subckts $cell ports]
    foreach l [dict get $subckts $cell body] {
        set w [nq::words $l]
        set name [lindex $w 0]
        set first [string index $name 0]
        if {$first in {q m}} {
            error "device line '$name' in $cell: kit devices must be subcircuit calls (X...)"
        }
        if {$first ne "x"} continue
        set pos {}
        foreach t [lrange $w 1 end] {
            if {$t eq "params:" || [string first = $t] >= 0} break
            lappend pos $t
        }
        set model [lindex $pos end]
        set nodes {}
        foreach n [lrange $pos 0 end-1] {
            if {[dict exists $portmap $n]} {
                lappend nodes [dict get $portmap $n]
            } elseif {$n in {0 gnd}} {
                lappend nodes 0
            } else {
                lappend nodes $prefix$n
            }
        }
        set dev [expr {$devpath eq "" ? $name : "$devpath.$name"}]
        if {[dict exists $subckts $model]} {
            set subports [dict get $subckts $model ports]
            if {[llength $subports] != [llength $nodes]} {
                error "$name in $cell: [llength $nodes] nodes, $model has [llength $subports] ports"
            }
            set m {}
            foreach p $subports n $nodes { dict set m $p $n }
            nq::flatten $subckts $model $m "$prefix$name." $dev res
        } elseif {$model in $nq::kit_hbt} {
            lassign $nodes c b e
            dict lappend res hbt [list $dev $c $b $e]
        } elseif {$model in $nq::kit_mos} {
            lassign $nodes d g s b
            dict lappend res mos [list $dev $model $d $g $s $b]
        } elseif {$model ni $nq::kit_other} {
            error "$name in $cell calls $model: neither a subcircuit of the netlist nor a known kit device"
        }
    }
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
proc nq::fmt {x} { return [format %.6g $x] }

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
    set vbe [dict get $bench vbe_guess_V]
    set guess [dict create out_p [dict get $bench vout_guess_V] out_n [dict get $bench vout_guess_V] \
                   ibias [dict get $bench ibias_guess_V]]
    for {set pass 0} {$pass < 20} {incr pass} {
        set changed 0
        foreach h [dict get $flat hbt] {
            lassign $h dev c b e
            if {[dict exists $forced $e]} continue
            if {[dict exists $forced $b]} { set vb [dict get $forced $b] } \
            elseif {[dict exists $guess $b]} { set vb [dict get $guess $b] } \
            else continue
            set ve [expr {$vb - $vbe}]
            if {![dict exists $guess $e] || $ve > [dict get $guess $e] + 1e-9} {
                dict set guess $e $ve
                set changed 1
            }
        }
        if {!$changed} break
    }
    return $guess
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
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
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
    foreach {lib col} {cornerHBT.lib hbt cornerMOSlv.lib mos cornerRES.lib res cornerCAP.lib cap} {
        append d ".lib [file join $models $lib] [dict get $row $col]\n"
    }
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
# Jobs run as `ngspice -b deck.cir` in their own folder, at most $workers at once; each is
# killed after timeout_s of wall clock. Returns a dict id -> {status log}.
proc nq::run_jobs {jobs workers timeout_s} {
    variable queue $jobs
    variable running 0
    variable done {}
    variable timeout_ms [expr {int($timeout_s * 1000)}]
    variable finished 0
    set total [llength $jobs]
    # an error inside a file-event handler must end the step, not leave vwait waiting
    interp bgerror {} [list apply {{msg opts} { nq::die "internal error while running jobs: $msg" }}]
    for {set i 0} {$i < $workers} {incr i} { nq::start_next }
    while {[dict size $done] < $total} { vwait ::nq::finished }
    return $done
}

proc nq::start_next {} {
    variable queue
    variable running
    variable timeout_ms
    if {![llength $queue]} return
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set dir [dict get $job dir]
    set here [pwd]
    cd $dir   ;# ngspice reads .spiceinit from its working folder; the child keeps this folder
    set chan [open |[list ngspice -b deck.cir 2>@1] r]
    cd $here
    fconfigure $chan -blocking 0
    set timer [after $timeout_ms [list nq::kill_job $chan]]
    variable logs
    variable timers
    variable ids
    set logs($chan) ""
    set timers($chan) $timer
    set ids($chan) [dict get $job id]
    incr running
    fileevent $chan readable [list nq::on_output $chan]
}

proc nq::kill_job {chan} {
    variable killed
    set killed($chan) 1
    foreach p [pid $chan] { catch {exec kill -KILL $p} }
}

proc nq::on_output {chan} {
    variable logs
    variable timers
    variable ids
    variable killed
    variable done
    variable running
    append logs($chan) [read $chan]
    if {![eof $chan]} return
    after cancel $timers($chan)
    fconfigure $chan -blocking 1
    set status ok
    if {[catch {close $chan} err]} {
        # close reports a non-zero exit or a signal; stderr is already merged into the log
        if {[lindex $::errorCode 0] in {CHILDSTATUS CHILDKILLED}} { set status "ngspice ended: $::errorCode" }
    }
    if {[info exists killed($chan)]} { set status "timeout: killed after the wall-clock limit" }
    dict set done $ids($chan) [dict create status $status log $logs($chan)]
    unset logs($chan) timers($chan) ids($chan)
    if {[info exists killed($chan)]} { unset killed($chan) }   ;# channel names are reused
    incr running -1
    nq::start_next
    set ::nq::finished [dict size $done]
}

# ---- reading ngspice's files -----------------------------------------------------------
# wrdata with wr_vecnames/wr_singlescale: a header of names, then rows. The first column is the
# scale (frequency; for op the first vector). A complex vector takes two columns (real,
# imaginary), each headed by its name. Returns dict name -> list of the rows' values (a complex
# value as {re im}), the scale under "scale".
proc nq::read_wrdata {path want_complex} {
    nq::need_file $path "ngspice output"
    set lines {}
    foreach l [split [nq::slurp $path] "\n"] { if {[string trim $l] ne ""} { lappend lines $l } }
    if {[llength $lines] < 2} { nq::die "$path: no data rows" }
    set head [nq::words [lindex $lines 0]]
    set names [lrange $head 1 end]
    if {$want_complex} {
        set pairs {}
        foreach {a b} $names {
            if {$a ne $b} { nq::die "$path: header '$a $b' is not one complex vector" }
            lappend pairs $a
        }
        set names $pairs
    }
    set out [dict create]
    foreach l [lrange $lines 1 end] {
        set f [nq::words $l]
        if {[llength $f] != [llength $head]} { nq::die "$path: row has [llength $f] fields, header [llength $head]: $l" }
        dict lappend out scale [nq::finite [lindex $f 0] "$path scale"]
        set i 1
        foreach name $names {
            if {$want_complex} {
                dict lappend out $name [list [nq::finite [lindex $f $i] "$path $name"] [nq::finite [lindex $f $i+1] "$path $name"]]
                incr i 2
            } else {
                if {[dict exists $out $name] && [llength [dict get $out $name]] == [llength [dict get $out scale]]} {
                    nq::die "$path: vector $name appears twice"
                }
                dict lappend out $name [nq::finite [lindex $f $i] "$path $name"]
                incr i
            }
        }
    }
    return $out
}

proc nq::get {data name path} {
    if {![dict exists $data $name]} { nq::die "$path: vector $name missing" }
    return [dict get $data $name]
}

proc nq::db {c} { lassign $c re im; return [expr {20.0 * log10(hypot($re, $im))}] }
proc nq::deg {c} {
    lassign $c re im
    set p [expr {atan2($im, $re) * 180.0 / acos(-1)}]
    if {$p <= -180.0} { set p [expr {$p + 360.0}] }
    return $p
}

proc nq::check_freqs {scale freqs path} {
    if {[llength $scale] != [llength $freqs]} {
        nq::die "$path: [llength $scale] frequencies, conditions give [llength $freqs]"
    }
    foreach f $scale g $freqs {
        if {abs($f - $g * 1e9) > 1e-6 * $g * 1e9} { nq::die "$path: frequency $f, expected ${g} GHz" }
    }
}

# Measurements of one finished run.
proc nq::measure {job flat freqs log} {
    set dir [dict get $job dir]
    set tag [list [dict get $job netlist] [dict get $job corner] [dict get $job select] [dict get $job weight]]
    if {[string first BENCH_DONE $log] < 0} { nq::die "$dir: the deck did not reach its end (see run.log)" }
    foreach l [split $log "\n"] {
        if {[regexp -nocase {^\s*error|aborted|singular matrix|timestep too small|ignored} $l]} {
            nq::die "$dir: ngspice reported: [string trim $l]"
        }
    }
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
    set flagged {}
    foreach l [split $log "\n"] {
        if {[regexp {^Instance: (\S+) .*has exceeded} $l -> inst] && $inst ni $flagged} { lappend flagged $inst }
    }
    lappend m [list {*}$tag - soa_warnings [llength $flagged]]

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
    if {![info exists ::env(PDK_ROOT)]} { nq::die "PDK_ROOT is not set" }
    set ::env(PDK) ihp-sg13g2
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    nq::need_file $spiceinit "kit .spiceinit"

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
                file mkdir $dir
                file copy -force $spiceinit [file join $dir .spiceinit]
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
