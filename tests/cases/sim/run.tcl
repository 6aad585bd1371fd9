# run.tcl: failure paths (and one good run) of the simulation step flow/sim.tcl.
#   tclsh tests/cases/sim/run.tcl
# Every case runs sim.tcl of its own copy of flow/ cells/ spec/ under build/tests/sim/<case>/
# (common.tcl roots every path at the copy, so the copy's build/ is used and the project's
# build/vga_slice is never touched), schematic netlist, typ corner only, 2 workers.
#   good               the step passes; results/sim_schematic_typ.tsv holds, for each of the
#                      14 settings (straight|crossed x hi,m1..m5,lo), tail_a, supply_a, vctl_v,
#                      soa_warnings, vce/vbe/vbc of each of the 12 HBTs, and s21_db, s21_deg,
#                      s11_db, s22_db at 17.8, 19.0, 20.2 GHz: 728 finite values, no other
#                      line; vctl_v 1.40 V at hi and 2.05 V at lo; the run folder
#                      build/vga_slice/sim/sp/schematic/typ/ (bench sp) holds deck.cir (the typ
#                      corner's .lib lines and the run's tag filled, the marks kept), run.log,
#                      .spiceinit and, per setting, op_/ac_/sp_<select>_<weight>.dat and
#                      vga_slice_schematic_typ_<select>_<weight>.s2p, nothing else; no folder of
#                      the old form (sim/<netlist>/<corner>/<select>_<weight>/)
#   slow_deck          --corners slow: the run's deck.cir holds the slow corner's four .lib lines
#                      (hbt_wcs, mos_ss, res_wcs, cap_wcs) and no other .lib line, its tag names
#                      slow; results/sim_schematic_slow.tsv holds 728 lines, every one of run
#                      slow, and its tail currents differ from the good (typ) case's
# Failure cases: exit 1, the cause named in the output, and no results file for the run's
# netlist and corner (nor a .tmp) afterwards:
#   extracted_missing  'extracted' while build/vga_slice/pex/vga_slice.pex.spice does not exist
#   corner_nokit       --corners nokit (a corner the table does not have)
#   workers_0          --workers 0
#   no_ngspice         ngspice not on PATH
#   syntax_error       the DUT netlist (copy) has an element line ngspice cannot parse
#   dropped_element    the DUT netlist (copy) has a resistor line without a value, which
#                      ngspice drops with a warning: the simulated circuit is not the netlist
# Stale results: the *_stale cases plant a complete-looking results file of an earlier run
# (the good case's file) for the netlist and corner about to be run; a failed run must not
# leave it to be judged as this run's. (Argument errors -- --workers 0, an unknown corner --
# are not given this variant: nothing of the named corners' data is in question.)
# Prints PASS <case> / FAIL <case> why; exits 1 on any unexpected outcome.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set root [nq::root]
set work [file join $root build tests sim]
set tclsh [auto_execok tclsh]
file delete -force $work
file mkdir $work

# a fresh copy of the tree for one case
proc tree {name} {
    set t [file join $::work $name]
    file mkdir $t
    foreach d {flow cells spec} { file copy [file join $::root $d] $t }
    return $t
}
proc results_of {t} { return [file join $t build vga_slice results] }
# run the copy's sim.tcl; returns {exit-code output}
proc sim {t args} {
    set code 0
    if {[catch {exec {*}$::tclsh [file join $t flow sim.tcl] vga_slice {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $code $out]
}

# ---- good ----------------------------------------------------------------------------------
set good [tree good]
lassign [sim $good schematic --workers 2 --corners typ] code out
set res [file join [results_of $good] sim_schematic_typ.tsv]
# the run folder: build/<design>/sim/<bench>/<netlist>/<run>/
set rundir [file join $good build vga_slice sim sp schematic typ]
set why {}
foreach f {deck.cir run.log .spiceinit} {
    if {![file exists [file join $rundir $f]]} { lappend why "no $f in $rundir" }
}
# exactly the files of 14 settings (op, ac, sp, Touchstone) and the deck, its log and .spiceinit
set files [glob -nocomplain -tails -directory $rundir * .*]
set files [lsearch -all -inline -not -regexp $files {^\.\.?$}]
if {[llength $files] != 14 * 4 + 3} { lappend why "[llength $files] files in $rundir, expected [expr {14 * 4 + 3}]" }
# the old form's folders (sim/<netlist>/<corner>/<select>_<weight>/) are gone
if {[file exists [file join $good build vga_slice sim schematic]]} { lappend why "old-form folder sim/schematic written" }
# the run's deck shows what was filled: the typ corner's four .lib lines and the run's tag
if {[file exists [file join $rundir deck.cir]]} {
    set deck [nq::slurp [file join $rundir deck.cir]]
    foreach {lib sec} {cornerHBT.lib hbt_typ cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        if {![regexp -line "^\\.lib \\S+/$lib $sec\$" $deck]} { lappend why "deck.cir lacks '.lib .../$lib $sec'" }
    }
    if {![regexp -line {^set tag = vga_slice_schematic_typ$} $deck]} { lappend why "deck.cir lacks 'set tag = vga_slice_schematic_typ'" }
    if {![regexp -line {^\*@begin corner$} $deck] || ![regexp -line {^\*@end corner$} $deck]} { lappend why "deck.cir lost the corner marks" }
}
if {$code != 0} { lappend why "exit $code: [string range $out end-300 end]" }
if {![file exists $res]} {
    lappend why "no results file $res"
} else {
    set devs {}
    foreach cu {xcup xcun} { foreach q {xqin xqcas xqdump xqdc} { lappend devs $cu.$q } }
    foreach sw {xswp xswn} { foreach q {xqa xqb} { lappend devs $sw.$q } }
    set want {}
    foreach sel {straight crossed} {
        foreach w {hi m1 m2 m3 m4 m5 lo} {
            foreach q {tail_a supply_a vctl_v soa_warnings} { dict set want "$sel $w - $q" 1 }
            foreach d $devs { foreach v {vce vbe vbc} { dict set want "$sel $w - $v:$d" 1 } }
            foreach f {17.8 19.0 20.2} {
                foreach q {s21_db s21_deg s11_db s22_db} { dict set want "$sel $w $f $q" 1 }
            }
            foreach f [list op_${sel}_$w.dat ac_${sel}_$w.dat sp_${sel}_$w.dat vga_slice_schematic_typ_${sel}_$w.s2p] {
                set p [file join $rundir $f]
                if {![file exists $p] || [file size $p] == 0} { lappend why "no file $f in $rundir" }
            }
        }
    }
    if {[catch {nq::read_tsv $res} recs]} {
        lappend why "results unreadable: $recs"
    } else {
        set seen {}
        foreach r $recs {
            set k "[dict get $r select] [dict get $r weight] [dict get $r freq_GHz] [dict get $r quantity]"
            if {[dict get $r netlist] ne "schematic" || [dict get $r corner] ne "typ"} { lappend why "line of [dict get $r netlist]/[dict get $r corner]: $k" }
            if {![dict exists $want $k]} { lappend why "unexpected quantity: $k" }
            if {[dict exists $seen $k]} { lappend why "twice: $k" }
            set v [dict get $r value]
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                lappend why "not a finite number: $k = $v"
            }
            dict set seen $k $v
        }
        foreach k [dict keys $want] { if {![dict exists $seen $k]} { lappend why "missing: $k" } }
        if {[llength $recs] != 728} { lappend why "[llength $recs] measurements, expected 728" }
        foreach {sel w v} {straight hi 1.4 crossed hi 1.4 straight lo 2.05 crossed lo 2.05} {
            if {[dict exists $seen "$sel $w - vctl_v"] && abs([dict get $seen "$sel $w - vctl_v"] - $v) > 1e-6} {
                lappend why "vctl_v of $sel/$w is [dict get $seen "$sel $w - vctl_v"], expected $v"
            }
        }
        foreach k [dict keys $seen "* tail_a"] {
            set v [dict get $seen $k]
            if {[string is double -strict $v] && !($v > 1e-3 && $v < 5e-3)} { lappend why "$k = $v A, not a tail current of mA" }
        }
    }
}
case::report good [expr {![llength $why]}] [string map {"\n" " | "} [join [lrange $why 0 5] "; "]]
set stale_text [expr {[file exists $res] ? [nq::slurp $res] : ""}]

# ---- slow_deck: another corner's deck and results -----------------------------------------------
set slow [tree slow_deck]
lassign [sim $slow schematic --workers 2 --corners slow] code out
set why {}
if {$code != 0} { lappend why "exit $code: [string range $out end-300 end]" }
set dk [file join $slow build vga_slice sim sp schematic slow deck.cir]
if {![file exists $dk]} {
    lappend why "no deck $dk"
} else {
    set deck [nq::slurp $dk]
    foreach {lib sec} {cornerHBT.lib hbt_wcs cornerMOSlv.lib mos_ss cornerRES.lib res_wcs cornerCAP.lib cap_wcs} {
        if {![regexp -line "^\\.lib \\S+/$lib $sec\$" $deck]} { lappend why "deck.cir lacks '.lib .../$lib $sec'" }
    }
    if {[llength [regexp -all -inline -line {^\.lib } $deck]] != 4} { lappend why "deck.cir has [llength [regexp -all -inline -line {^\.lib } $deck]] .lib lines, expected 4" }
    if {![regexp -line {^set tag = vga_slice_schematic_slow$} $deck]} { lappend why "deck.cir lacks 'set tag = vga_slice_schematic_slow'" }
}
set sres [file join [results_of $slow] sim_schematic_slow.tsv]
if {![file exists $sres]} {
    lappend why "no results $sres"
} else {
    set recs [nq::read_tsv $sres]
    if {[llength $recs] != 728} { lappend why "[llength $recs] measurements, expected 728" }
    set runs [lsort -unique [lmap r $recs {dict get $r corner}]]
    if {$runs ne "slow"} { lappend why "runs '$runs' in the results, expected slow" }
    if {$stale_text ne ""} {
        set typ_tail {}
        foreach r [nq::read_tsv $res] { if {[dict get $r quantity] eq "tail_a"} { lappend typ_tail [dict get $r value] } }
        set slow_tail [lmap r $recs {expr {[dict get $r quantity] eq "tail_a" ? [dict get $r value] : [continue]}}]
        if {$typ_tail eq $slow_tail} { lappend why "the tail currents at slow are those at typ: $slow_tail" }
    }
}
case::report slow_deck [expr {![llength $why]}] [join $why "; "]

# ---- failure cases ---------------------------------------------------------------------------
# name  netlist  corner  pattern  stale?  setup script (variables t; may set args, env)
set cases {
    {extracted_missing       extracted typ "extracted netlist missing" 0 {}}
    {extracted_missing_stale extracted typ "extracted netlist missing" 1 {}}
    {corner_nokit            schematic nokit "corner nokit not in" 0 {set args {schematic --workers 2 --corners nokit}}}
    {workers_0               schematic typ "positive integer" 0 {set args {schematic --workers 0 --corners typ}}}
    {no_ngspice              schematic typ "tool not found on PATH: ngspice" 0 {set nopath 1}}
    {no_ngspice_stale        schematic typ "tool not found on PATH: ngspice" 1 {set nopath 1}}
    {syntax_error            schematic typ "ngspice runs failed" 1 {
        edit [file join $t cells cascode_unit cascode_unit.spice] {^(XQdc .*)$} "\\1\nVbad c1"}}
    {dropped_element         schematic typ "" 0 {
        edit [file join $t cells cascode_unit cascode_unit.spice] {^(XQdc .*)$} "\\1\nRbad c1 tail"}}
}
proc edit {path re sub} {
    set text [nq::slurp $path]
    if {![regsub -line $re $text $sub new]} { error "pattern $re not in $path" }
    nq::spit $path $new
}

foreach c $cases {
    lassign $c name netlist corner pattern stale script
    set t [tree $name]
    set args [list $netlist --workers 2 --corners $corner]
    set nopath 0
    if {[catch {eval $script} err]} { case::report $name 0 "case setup: $err"; continue }
    set resfile [file join [results_of $t] sim_${netlist}_$corner.tsv]
    if {$stale} {
        if {$stale_text eq ""} { case::report $name 0 "no results of the good case to plant"; continue }
        nq::spit $resfile [string map [list "schematic\ttyp\t" "$netlist\t$corner\t"] $stale_text]
    }
    set oldpath $::env(PATH)
    if {$nopath} {
        set keep {}
        foreach d [split $oldpath :] {
            if {![file executable [file join $d ngspice]]} { lappend keep $d }
        }
        set ::env(PATH) [join $keep :]
    }
    lassign [sim $t {*}$args] code out
    set ::env(PATH) $oldpath
    # one line per case: Tcl's own note and the output's line breaks out
    set out [string map {"\n" " | "} [string trim [string map {"child process exited abnormally" ""} $out]]]
    set left [glob -nocomplain -directory [results_of $t] sim_${netlist}_$corner.tsv*]
    set why {}
    if {$code != 1} { lappend why "exit $code (expected 1)" }
    if {$pattern ne "" && [string first $pattern $out] < 0} { lappend why "output lacks '$pattern'" }
    if {[llength $left]} {
        lappend why "results left: [join [lmap f $left {file tail $f}] { }][expr {$stale ? { (planted from an earlier run, not removed)} : {}}]"
    }
    set msg [join $why "; "]
    if {[llength $why]} { append msg "; output: [string range [string trim $out] end-250 end]" }
    case::report $name [expr {![llength $why]}] $msg
}
case::finish
