# run.tcl: cases of the schematic netlist's form check (nq::netlist_form in
# flow/lib/netlist.tcl) and of the two steps it guards, LVS (flow/lvs.tcl) and
# extraction (flow/pex.tcl --judge-only).
#   tclsh tests/cases/netlist_form/run.tcl [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed";
# exits 1 when any case is unexpected. A failing case names the words it expects
# (the fault and the file), so a crash never counts as a catch.
#
# unit_*: small netlists written here, judged by the proc alone (well formed ones
# must give no fault; each damaged one its fault, naming its file).
# step_*: a copy of flow/ and cells/ under build/tests/netlist_form/<case>/tree
# (never cells/ of the checkout) with one netlist edited, then the step run in the
# copy: pex --judge-only on the real slice's converted extraction
# (tests/cases/pex/slice.pex.spice), or the full LVS step on a copy of the real
# layout (about 10 s each: the kit's compare still runs, so a port swap is judged
# by it as well; the step fails on the form fault whatever the compare says).
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] flow lib netlist.tcl]

set design vga_slice
set work [file join [nq::root] build tests netlist_form]
file delete -force $work
file mkdir $work
set have_proc [expr {[info commands nq::netlist_form] ne ""}]

# ---- unit cases ---------------------------------------------------------------
# files: list of {name text}; want: "ok" or a list of regexps the faults must hold
proc unit {name files top ports want} {
    global work have_proc
    if {![case::wanted $name]} return
    if {!$have_proc} { case::report $name 0 "no proc nq::netlist_form"; return }
    set dir [file join $work unit $name]
    file mkdir $dir
    set paths {}
    foreach f $files {
        lassign $f fname text
        set p [file join $dir $fname]
        if {$text ne "MISSING"} { nq::spit $p $text }
        lappend paths $p
    }
    if {[catch {nq::netlist_form $paths $top $ports [file join $dir ports.txt]} faults]} {
        case::report $name 0 "the check crashed: $faults"
        return
    }
    set text [join $faults "\n"]
    set why ""
    if {$want eq "ok"} {
        if {[llength $faults]} { set why "faults on a well-formed netlist: $text" }
    } else {
        if {![llength $faults]} { set why "no fault found" }
        foreach p $want {
            if {$why eq "" && ![regexp -- $p $text]} { set why "the faults lack /$p/: $text" }
        }
    }
    case::report $name [expr {$why eq ""}] $why
}

set leaf ".subckt pair e a b vee\nXQa a e e vee npn13G2 Nx=1 le=0.9u we=0.07u\nXQb b e e vee npn13G2 Nx=1 le=0.9u we=0.07u\n.ends pair\n"
set top "* top cell\n.subckt topc vcc vee in out\nXP1 in out vcc vee pair\nXR1 out vcc vee rppd w=2u l=2u\n.ends topc\n"
set ports {vcc vee in out}

unit unit_well_formed [list [list pair.spice $leaf] [list topc.spice $top]] topc $ports ok
unit unit_cdl_upper_case [list [list x.cdl "* CDL\n.SUBCKT PAIR e a b vee\nQa a e e vee npn13G2 le=0.9u we=0.07u Nx=1\n.ENDS PAIR\n.SUBCKT TOPC vcc vee\n+ in out\nX1 in out vcc vee PAIR\nR1 out vcc vee rppd w=2u l=2u\nM1 out in vee vee sg13_lv_nmos W=1u L=0.5u\nC1 out vee cap_cmim w=5u l=5u\n.ENDS\n"]] topc $ports ok
unit unit_kit_calls [list [list k.spice ".subckt topc vcc vee in out\nXQ1 out in vee vee NPN13g2 Nx=1\nXM1 out in vee vee sg13_lv_pmos w=1u l=0.5u\nXM2 out in vee vee sg13_hv_nmos w=1u l=0.5u\nXC1 out vee cap_cmim w=5u l=5u\nXR1 out vcc vee rppd w=2u l=2u\n.ends topc\n"]] topc $ports ok
unit unit_comments_and_params [list [list c.spice "* .subckt ghost a b\n* .ends\n.subckt pair e a b vee params: m=1\nXQa a e e vee npn13G2 Nx=1 ; .ends pair\n.ends pair\n.subckt topc vcc vee in out\nXP1 in out vcc vee pair m=1\n.ends topc\n"]] topc $ports ok

unit unit_cut_before_ends [list [list pair.spice $leaf] [list topc.spice [string map {".ends topc\n" ""} $top]]] topc $ports \
    {{topc\.spice:2: \.subckt topc is not closed by \.ends}}
unit unit_cut_leaf [list [list pair.spice [string map {".ends pair\n" ""} $leaf]] [list topc.spice $top]] topc $ports \
    {{pair\.spice:1: \.subckt pair is not closed by \.ends}}
unit unit_subckt_inside_subckt [list [list x.spice [string map {".ends pair\n" ""} $leaf][string map {"* top cell\n" ""} $top]]] topc $ports \
    {{x\.spice:1: \.subckt pair is not closed by \.ends before \.subckt topc \(line 4\)}}
unit unit_ends_names_other [list [list pair.spice [string map {".ends pair" ".ends topc"} $leaf]] [list topc.spice $top]] topc $ports \
    {{pair\.spice:4: \.ends topc closes \.subckt pair \(line 1\)}}
unit unit_ends_outside [list [list pair.spice "$leaf.ends pair\n"] [list topc.spice $top]] topc $ports \
    {{pair\.spice:5: \.ends pair outside any \.subckt}}
unit unit_undefined_call [list [list pair.spice $leaf] [list topc.spice [string map {"vee pair" "vee nokit_pair"} $top]]] topc $ports \
    {{topc\.spice:3: xp1 calls subcircuit nokit_pair: neither defined in the netlists nor a kit device the flow knows}}
unit unit_undefined_kit_name [list [list k.spice ".subckt topc vcc vee in out\nXQ1 out in vee vee npn13G3 Nx=1\n.ends topc\n"]] topc $ports \
    {{k\.spice:2: xq1 calls subcircuit npn13g3: neither defined}}
unit unit_duplicate_same_file [list [list pair.spice "$leaf$leaf"] [list topc.spice $top]] topc $ports \
    {{pair\.spice:5: \.subckt pair defined twice \(first at [^ ]*pair\.spice:1\)}}
unit unit_duplicate_two_files [list [list pair.spice $leaf] [list topc.spice "$leaf$top"]] topc $ports \
    {{topc\.spice:1: \.subckt pair defined twice \(first at [^ ]*pair\.spice:1\)}}
unit unit_top_missing [list [list pair.spice $leaf] [list topc.spice $leaf]] topc $ports \
    {{no \.subckt topc line \(the top cell\) in [^ ]*pair\.spice, [^ ]*topc\.spice}}
unit unit_top_line_deleted [list [list pair.spice $leaf] [list topc.spice [string map {".subckt topc vcc vee in out\n" ""} $top]]] topc $ports \
    {{no \.subckt topc line} {topc\.spice:4: \.ends topc outside any \.subckt}}
unit unit_ports_swapped [list [list pair.spice $leaf] [list topc.spice [string map {"vcc vee in out" "vcc vee out in"} $top]]] topc $ports \
    {{topc\.spice:2: \.subckt topc ports 'vcc vee out in' are not those of [^ ]*ports\.txt in that order \('vcc vee in out'\): position 3 holds out, wanted in}}
unit unit_port_missing [list [list topc.spice [string map {"vcc vee in out" "vcc vee in"} $top]] [list pair.spice $leaf]] topc $ports \
    {{\.subckt topc ports 'vcc vee in' are not those of .*position 4 holds nothing, wanted out}}
unit unit_port_extra [list [list topc.spice [string map {"vcc vee in out" "vcc vee in out sub"} $top]] [list pair.spice $leaf]] topc $ports \
    {{\.subckt topc ports 'vcc vee in out sub' are not those of .*position 5 holds sub, wanted nothing}}
unit unit_file_missing [list [list pair.spice MISSING] [list topc.spice $top]] topc $ports \
    {{pair\.spice: netlist missing}}
unit unit_file_empty [list [list pair.spice ""] [list topc.spice $top]] topc $ports \
    {{pair\.spice: netlist empty}}

# the design's own netlists (the landed cells) are well formed
if {[case::wanted unit_real_design_files]} {
    if {!$have_proc} {
        case::report unit_real_design_files 0 "no proc nq::netlist_form"
    } else {
        set pf [file join [nq::celldir $design] ports.txt]
        set faults [nq::netlist_form [nq::design_netlists $design] $design [regexp -all -inline {\S+} [nq::slurp $pf]] $pf]
        case::report unit_real_design_files [expr {![llength $faults]}] "faults: [join $faults {; }]"
    }
}

# ---- the readers the simulation step uses (nq::spice_lines, nq::subckts, nq::flatten)
#      and nq::emitter_guesses, on small netlists written here
# script returns a list of problems (empty: pass); an error is a failure
proc unit_check {name script} {
    if {![case::wanted $name]} return
    if {[catch {uplevel #0 $script} why]} { case::report $name 0 "error: $why"; return }
    case::report $name [expr {![llength $why]}] [join $why "; "]
}
# a problem text as a list of problems
proc problems {p} { expr {$p eq "" ? {} : [list $p]} }
# the error of a script, matched against a glob: "" when it matches
proc error_like {script pattern} {
    if {![catch {uplevel #0 $script} msg]} { return "no error" }
    if {![string match $pattern $msg]} { return "error '$msg', wanted '$pattern'" }
    return ""
}
set flat_text "* two levels\n.subckt pair e a b vee\nXQa a b n1 vee npn13G2 Nx=1\n+ le=0.9u\n* a comment line\nXM1 n1 b e vee sg13_lv_nmos w=1u l=0.5u ; a comment\n.ends pair\n.SUBCKT Topc vcc vee in out\nXP1 t1 in out vee pair\nXP2 t2 out in vee pair\nXR1 out vcc vee rppd w=2u l=2u\n.ends topc\n"
unit_check flatten_nodes {
    set why {}
    set subs [nq::subckts [nq::spice_lines $::flat_text]]
    set flat {}
    nq::flatten $subs topc {vcc vcc vee 0 in nin out nout} xdut. "" flat
    # ports of the top cell on the bench's nodes (vee on 0), other nodes with the prefix and
    # the instance path; c b e of each npn, model d g s b of each MOS
    set want_hbt {{xp1.xqa nin nout xdut.xp1.n1} {xp2.xqa nout nin xdut.xp2.n1}}
    set want_mos {{xp1.xm1 sg13_lv_nmos xdut.xp1.n1 nout xdut.t1 0} {xp2.xm1 sg13_lv_nmos xdut.xp2.n1 nin xdut.t2 0}}
    if {[dict get $flat hbt] ne $want_hbt} { lappend why "hbt [dict get $flat hbt], wanted $want_hbt" }
    if {[dict get $flat mos] ne $want_mos} { lappend why "mos [dict get $flat mos], wanted $want_mos" }
    set why
}
unit_check spice_lines_joined {
    set l [nq::spice_lines $::flat_text]
    set why {}
    set q [lsearch -inline $l "xqa *"]
    if {[nq::words $q] ne {xqa a b n1 vee npn13g2 nx=1 le=0.9u}} { lappend why "continuation not joined: '$q'" }
    set m [lsearch -inline $l "xm1 *"]
    if {[nq::words $m] ne {xm1 n1 b e vee sg13_lv_nmos w=1u l=0.5u}} { lappend why "comment not dropped: '$m'" }
    if {[llength $l] != 9} { lappend why "[llength $l] lines, wanted 9: $l" }
    set why
}
unit_check flatten_port_count {
    set subs [nq::subckts [nq::spice_lines [string map {"XP2 t2 out in vee pair" "XP2 t2 out in pair"} $::flat_text]]]
    problems [error_like {set f {}; nq::flatten $subs topc {} "" "" f} "xp2 in topc: 3 nodes, pair has 4 ports"]
}
unit_check flatten_unknown_model {
    set subs [nq::subckts [nq::spice_lines [string map {"vee rppd" "vee nokit_res"} $::flat_text]]]
    problems [error_like {set f {}; nq::flatten $subs topc {} "" "" f} "xr1 in topc calls nokit_res: neither a subcircuit of the netlist nor a known kit device"]
}
unit_check flatten_device_line {
    set subs [nq::subckts [nq::spice_lines [string map {"XQa a b n1" "Qa a b n1"} $::flat_text]]]
    problems [error_like {set f {}; nq::flatten $subs topc {} "" "" f} "device line 'qa' in pair: kit devices must be subcircuit calls (X...)"]
}
unit_check subckt_not_closed {
    problems [error_like {nq::subckts [nq::spice_lines [string map {".ends topc\n" ""} $::flat_text]]} "subcircuit topc has no .ends"]
}
# every emitter at the highest (base - vbe) over its HBTs, in both orders of the list
foreach {name hbts} {
    guess_highest_first {{qa c1 b_hi e} {qb c2 b_lo e}}
    guess_highest_last  {{qb c2 b_lo e} {qa c1 b_hi e}}
} {
    unit_check $name [list apply {{hbts} {
        set g [nq::emitter_guesses {b_hi 2.0 b_lo 1.5} {} $hbts 0.88]
        if {![dict exists $g e] || abs([dict get $g e] - 1.12) > 1e-9} { return [list "e guessed [expr {[dict exists $g e] ? [dict get $g e] : {nothing}}], wanted 1.12"] }
        return {}
    }} $hbts]
}

# ---- step cases -----------------------------------------------------------------
set slice_pex [file join [nq::root] tests cases pex slice.pex.spice]
set top_net [file join cells $design $design.spice]

# a copy of flow/ and cells/ with the design's top netlist edited by a script
# (apply'd to its text, the variable t); returns the tree's root
proc tree {name script} {
    global work top_net
    set root [file join $work $name tree]
    file mkdir $root
    foreach d {flow cells} { file copy [file join [nq::root] $d] [file join $root $d] }
    set f [file join $root $top_net]
    set t [nq::slurp $f]
    set t2 [apply [list t $script] $t]
    if {$t2 eq $t && $script ne {set t}} { error "the edit changed nothing" }
    nq::spit $f $t2
    return $root
}
# run one step in a tree: pex (judge-only) or lvs (full, real layout copy)
proc step {root which} {
    global design slice_pex work
    if {$which eq "pex"} {
        set cmd [list tclsh [file join $root flow pex.tcl] $design --judge-only $slice_pex]
    } else {
        set gds [case::real_gds $design $root]
        set cmd [list tclsh [file join $root flow lvs.tcl] $design --gds $gds]
    }
    if {[auto_execok taskset] ne ""} { set cmd [concat [list taskset -c 0,1] $cmd] }
    return [case::run {*}$cmd]
}
# want: pass, or fail with regexps the output must hold; never: regexps it must not hold
proc step_case {name which script want {pats {}} {never {}}} {
    if {![case::wanted $name]} return
    if {[catch {tree $name $script} root]} { case::report $name 0 "could not make the tree: $root"; return }
    lassign [step $root $which] code text
    set why ""
    if {$want eq "pass" && $code != 0} { set why "exit $code, wanted 0 (pass)" }
    if {$want eq "fail" && $code != 1} { set why "exit $code, wanted 1 (fail)" }
    foreach p $pats {
        if {$why eq "" && ![regexp -- $p $text]} { set why "the step's words lack /$p/" }
    }
    foreach p $never {
        if {$why eq "" && [regexp -- $p $text]} { set why "the step's words hold /$p/" }
    }
    if {$why ne ""} { append why " | step said: [string range [string trim $text] end-1500 end]" }
    case::report $name [expr {$why eq ""}] $why
}

set form {schematic netlist not well formed}
set file_re {cells/vga_slice/vga_slice\.spice}
set cut {regsub {\.ends vga_slice\s*$} $t ""}
set swap {string map {"sel_n vctl vb2 ibias\n" "sel_n vb2 vctl ibias\n"} $t}

step_case step_real_pex         pex {set t} pass {} [list $form]
step_case step_cut_pex          pex $cut fail [list $form "$file_re:11: \\.subckt vga_slice is not closed by \\.ends"]
step_case step_cut_lvs          lvs $cut fail [list "(?n)^LVS FAIL: $form" "$file_re:11: \\.subckt vga_slice is not closed by \\.ends"] {{(?n)^LVS PASS}}
step_case step_undefined_pex    pex {string map {"vee switch_pair\nXRLp" "vee nokit_pair\nXRLp"} $t} fail \
    [list $form "$file_re:15: xswn calls subcircuit nokit_pair: neither defined"]
step_case step_duplicated_pex   pex {string cat $t ".subckt switch_pair e sel_p sel_n out_a out_b vee\nXQa out_a sel_p e vee npn13G2 Nx=1 le=0.9u we=0.07u\n.ends switch_pair\n"} fail \
    [list $form "$file_re:25: \\.subckt switch_pair defined twice \\(first at \[^ \]*cells/switch_pair/switch_pair\\.spice:5\\)"]
step_case step_top_missing_pex  pex {regsub {(?n)^\.subckt vga_slice .*\n} $t ""} fail \
    [list $form {no \.subckt vga_slice line \(the top cell\) in } "$file_re:23: \\.ends vga_slice outside any \\.subckt"]
step_case step_ports_order_pex  pex $swap fail \
    [list $form "$file_re:11: \\.subckt vga_slice ports '\[^'\]*' are not those of \[^ \]*cells/vga_slice/ports\\.txt in that order.*position 9 holds vb2, wanted vctl"]
# the kit's compare (positional wrapper) still judges the swap: both verdicts
step_case step_ports_order_lvs  lvs $swap fail \
    [list {(?n)^LVS FAIL: netlists do not match} "(?n)^LVS FAIL: $form" "position 9 holds vb2, wanted vctl"]

case::finish
