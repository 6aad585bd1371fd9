# run.tcl: cases of the pex step (flow/pex.tcl). Prints PASS|FAIL <case> per case
# and "N passed, N failed"; exits 1 on any unexpected outcome.
#   tclsh tests/cases/pex/run.tcl [--judge-only] [case ...]
# Named cases: only those run (with the cases they read the results of); the
# kpex cases run only when named or when no case is named and --judge-only is not
# given.
# --judge-only runs only the cases that need no kpex (about 13 s on this machine,
# most of it the netlist compare's Python starting per case): a small hand-written
# circuit (pexcase) and the real vga_slice extraction (slice.pex.spice with its
# schematic slice.cdl) edited into each fault the compare must catch, sizes just
# past and just inside the compare's 1 ppm on both sides, the recorded capacitance
# count and total recomputed here from the netlists, flow/netlist_compare.py run on
# its own, and flow/pex_flatten.py on a made-up hierarchy. The full set also builds a small layout
# from the kit's PCells (make_layout.py), extracts it with kpex, loads the result
# in ngspice and runs the step with kpex hidden from PATH.
# kpex is taken from PATH, else from build/venv-kpex/bin.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set here [file normalize [file dirname [info script]]]
set step [file join [nq::root] flow pex.tcl]
set work [file join [nq::root] build tests pex]
file delete -force $work
file mkdir $work
set judge_only [expr {"--judge-only" in $argv}]

# Run body (at global level) when one of the cases it reports is asked for.
proc when {names body} {
    foreach n $names {
        if {[case::wanted $n]} { uplevel #0 $body; return }
    }
}


# Run the step; returns {exit-code output}.
proc run_step {args} {
    global step
    set code 0
    if {[catch {exec tclsh $step {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $code $out]
}

# expect: "pass", or "fail" with a pattern the step's output must hold (so a case
# fails for the reason it was written for, not any reason)
proc expect {name result want {pattern ""}} {
    lassign $result code out
    if {$want eq "pass"} {
        case::report $name [expr {$code == 0}] "exit $code: [string range $out end-400 end]"
    } else {
        set ok [expr {$code == 1 && [regexp -- $pattern $out]}]
        case::report $name $ok "exit $code, wanted 1 and /$pattern/: [string range $out end-400 end]"
    }
}

# ---- judge-only cases: netlists in the two forms the converter reads -------------
set ports "vcc vee g b c"
set cdl [file join $work pexcase.cdl]
nq::spit $cdl "* pexcase schematic\n.subckt pexcase vcc vee g b c\nM1 a g vee vee sg13_lv_nmos W=2u L=0.5u\nQ1 c b a vee npn13G2 le=0.9u we=0.07u Nx=1\nR1 c vcc vee rppd w=2u l=2u\n.ends pexcase\n"
set portsfile [file join $work ports.txt]
nq::spit $portsfile "$ports\n"

# kpex 2.5D form: kit devices already as X calls, parasitics as Cext
set dev_x {
    "X\$1 c vcc vee rppd w=2e-06 l=2e-06 ps=0 b=0 m=1"
    "X\$2 c b \\\$3 vee npn13G2 le=9e-07 we=7e-08 Nx=1 m=1"
    "X\$3 \\\$3 g vee vee sg13_lv_nmos w=2e-06 l=5e-07 as=6.8e-13 ad=6.8e-13"
    "+ ps=4.68e-06 pd=4.68e-06"
}
# KLayout LVS form: device elements R/Q/M
set dev_lvs {
    "R\$1 c vcc vee rppd w=2u l=2u ps=0u b=0 m=1"
    "Q\$2 c b \\\$3 vee npn13G2 we=70n le=900n Nx=1 m=1"
    "M\$3 vee g \\\$3 vee sg13_lv_nmos L=0.5u W=2u AS=0.68p AD=0.68p PS=4.68u PD=4.68u"
    "+ rfmode=0"
}
set caps {"Cext_1 \\\$3 b 0.094134f" "Cext_2 c vee 0.68f" "Cext_3 vee vcc 0.43f"}

proc netlist {name head lines} {
    global work
    set f [file join $work $name.spice]
    nq::spit $f "* test netlist $name\n.SUBCKT pexcase $head\n[join $lines \n]\n.ENDS pexcase\n"
    return $f
}
proc judge {name f} {
    global cdl portsfile
    return [run_step pexcase --judge-only $f --cdl $cdl --ports $portsfile]
}

# The parasitic capacitors of a netlist file, read here on their own (not with the
# step's reader): {count total_fF} of its lines "C<name> n1 n2 value" (value a SPICE
# number, f p n u or none as its scale)
proc cap_sum {path} {
    set n 0
    set total 0.0
    foreach line [split [nq::slurp $path] "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 4 || ![string match -nocase c* [lindex $w 0]]} continue
        if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)$} [lindex $w 3] -> num sc]} {
            error "$path: capacitor value [lindex $w 3] not read"
        }
        set mul [dict get {f 1.0 p 1e3 n 1e6 u 1e9 {} 1e15} [string tolower $sc]]
        set total [expr {$total + $num * $mul}]
        incr n
    }
    return [list $n $total]
}
# the step's recorded capacitance against a count and total (fF) found otherwise:
# "" when they agree (the total to the 6 digits it is written with)
proc cap_recorded {tsv n total} {
    if {![file exists $tsv]} { return "no $tsv" }
    set t [case::table $tsv]
    foreach q {pex_cap_count pex_cap_total_fF} {
        if {![dict exists $t $q]} { return "$tsv has no $q" }
    }
    set why ""
    if {[dict get $t pex_cap_count] != $n} { append why "pex_cap_count [dict get $t pex_cap_count], counted $n; " }
    set v [dict get $t pex_cap_total_fF]
    if {![string is double -strict $v] || abs($v - $total) > 1e-5 * abs($total)} {
        append why "pex_cap_total_fF $v, summed [format %.6g $total] fF"
    }
    return $why
}

when {judge-kpex-form cap-total-known} {
    expect judge-kpex-form [judge kpex-form [netlist kpex-form "b c g vcc vee" [concat $dev_x $caps]]] pass
    # three capacitors of 0.094134, 0.68 and 0.43 fF
    set why [cap_recorded [file join [nq::build pexcase] results pex.tsv] 3 1.204134]
    case::report cap-total-known [expr {$why eq ""}] $why
}
# the converted LVS form must be X calls with lower-case MOS parameters
when {judge-lvs-form converted-form} {
    expect judge-lvs-form [judge lvs-form [netlist lvs-form "b c g vcc vee" [concat $dev_lvs $caps]]] pass
    set conv [nq::slurp [file join [nq::build pexcase] pex pexcase.pex.spice]]
    set want_lines {
        ".subckt pexcase vcc vee g b c\n"
        "XM$3 vee g \\$3 vee sg13_lv_nmos l=0.5u w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u rfmode=0\n"
        "XR$1 c vcc vee rppd w=2u l=2u ps=0u b=0 m=1\n"
        "XQ$2 c b \\$3 vee npn13G2 we=70n le=900n Nx=1 m=1\n"
        "Cext_1 \\$3 b 0.094134f\n"
    }
    set ok 1
    foreach l $want_lines { if {[string first $l $conv] < 0} { set ok 0 } }
    case::report converted-form $ok \
        "converted netlist not in the expected form:\n$conv"
}
when zero-caps {
    expect zero-caps [judge zero-caps [netlist zero-caps "b c g vcc vee" $dev_x]] fail "no parasitic capacitor"
}
when device-missing {
    expect device-missing [judge device-missing [netlist device-missing "b c g vcc vee" \
        [concat [lrange $dev_x 0 0] [lrange $dev_x 2 end] $caps]]] fail {device count npn13G2: extracted 0, schematic 1}
}
when device-extra {
    expect device-extra [judge device-extra [netlist device-extra "b c g vcc vee" \
        [concat $dev_x [list "X\$9 c g vee vee sg13_lv_nmos w=1e-06 l=5e-07"] $caps]]] fail {device count sg13_lv_nmos: extracted 2, schematic 1}
}
when port-missing {
    expect port-missing [judge port-missing [netlist port-missing "b c g vee" [concat $dev_x $caps]]] fail {port vcc of pexcase is missing}
}
when port-extra {
    expect port-extra [judge port-extra [netlist port-extra "b c g vcc vee sub!" [concat $dev_x $caps]]] fail {extracted port sub! is not a port}
}
when garbled-cap {
    expect garbled-cap [judge garbled-cap [netlist garbled-cap "b c g vcc vee" [concat $dev_x {"Cext_1 b c 0.1zz"}]]] fail {not a SPICE number}
}
when unknown-device {
    expect unknown-device [judge unknown-device [netlist unknown-device "b c g vcc vee" [concat $dev_x $caps {"D1 b c dantenna"}]]] fail {not a kit device}
}
# a two-finger nmos as kpex writes it (one device per finger, source and drain
# alternating): one device; a "finger" on another gate net: a second device
set fingers {
    "X\$1 c vcc vee rppd w=2e-06 l=2e-06 ps=0 b=0 m=1"
    "X\$2 c b \\\$3 vee npn13G2 le=9e-07 we=7e-08 Nx=1 m=1"
    "X\$3 \\\$3 g vee vee sg13_lv_nmos w=1e-06 l=5e-07"
    "X\$4 vee g \\\$3 vee sg13_lv_nmos w=1e-06 l=5e-07"
}
when mos-fingers-one-device {
    expect mos-fingers-one-device [judge mos-fingers [netlist mos-fingers "b c g vcc vee" [concat $fingers $caps]]] pass
}
when mos-fingers-other-gate {
    expect mos-fingers-other-gate [judge mos-fingers-other-gate [netlist mos-fingers-other-gate "b c g vcc vee" \
        [concat [lrange $fingers 0 2] [list "X\$4 vee b \\\$3 vee sg13_lv_nmos w=1e-06 l=5e-07"] $caps]]] \
        fail {device count sg13_lv_nmos: extracted 2, schematic 1}
}
set empty [file join $work empty.spice]
nq::spit $empty ""
when empty-netlist {
    expect empty-netlist [judge empty $empty] fail {empty}
}

# ---- flow/netlist_compare.py run on its own (the step stops some of these faults
# before its compare does): the verdict line and the finding it names
proc ncompare {name f want pattern} {
    global cdl
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    lassign [case::run $py [file join [nq::root] flow netlist_compare.py] schematic=$cdl extracted=$f cell=pexcase] code out
    set last [lindex [split [string trim $out] "\n"] end]
    if {$want eq "pass"} {
        set ok [expr {$code == 0 && $last eq "netlist_compare: MATCH"}]
    } else {
        set ok [expr {$code == 1 && [string match "netlist_compare: MISMATCH (*" $last] && [regexp -- $pattern $out]}]
    }
    case::report $name $ok "exit $code, wanted [expr {$want eq "pass" ? "0 and MATCH" : "1, MISMATCH and /$pattern/"}]: [string range $out end-400 end]"
}
when ncompare-match {
    ncompare ncompare-match [netlist nc-match "b c g vcc vee" [concat $dev_x $caps]] pass ""
}
when ncompare-extra-port {
    ncompare ncompare-extra-port [netlist nc-extra-port "b c g vcc vee sub!" [concat $dev_x $caps]] fail \
        {port SUB! of the extracted netlist is not a port of the schematic}
}
when ncompare-missing-port {
    ncompare ncompare-missing-port [netlist nc-missing-port "b c g vee" [concat $dev_x $caps]] fail \
        {port VCC of the schematic is not a port of the extracted netlist}
}

# Two identical units in parallel (a series pair each, as the DAC's unit cells are): without
# names the flat extraction cannot say which unit is which, KLayout pairs them from an
# ambiguous group (MatchWithWarning), and the compare passes only because the pairing is checked
# to be the same graph. The same netlist with one unit's pair in the other order is no match.
set symcdl [file join $work symcase.cdl]
nq::spit $symcdl "* symcase schematic\n.subckt symcase out g1 g2 vee\nM1 out g1 n1 vee sg13_lv_nmos W=1u L=0.13u\nM2 n1 g2 vee vee sg13_lv_nmos W=1u L=0.13u\nM3 out g1 n2 vee sg13_lv_nmos W=1u L=0.13u\nM4 n2 g2 vee vee sg13_lv_nmos W=1u L=0.13u\n.ends symcase\n"
proc symnetlist {name lines} {
    global work
    set f [file join $work $name.spice]
    nq::spit $f "* test netlist $name\n.SUBCKT symcase out g1 g2 vee\n[join $lines \n]\nCext_1 \$5 vee 0.1f\n.ENDS symcase\n"
    return $f
}
set sym_good {
    "X$1 out g1 $5 vee sg13_lv_nmos w=1e-06 l=1.3e-07"
    "X$2 $5 g2 vee vee sg13_lv_nmos w=1e-06 l=1.3e-07"
    "X$3 $6 g1 out vee sg13_lv_nmos w=1e-06 l=1.3e-07"
    "X$4 vee g2 $6 vee sg13_lv_nmos w=1e-06 l=1.3e-07"
}
proc symcompare {name f want pattern} {
    global symcdl
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    lassign [case::run $py [file join [nq::root] flow netlist_compare.py] schematic=$symcdl extracted=$f cell=symcase] code out
    set last [lindex [split [string trim $out] "\n"] end]
    if {$want eq "pass"} {
        set ok [expr {$code == 0 && $last eq "netlist_compare: MATCH" && [regexp -- $pattern $out]}]
    } else {
        set ok [expr {$code == 1 && [string match "netlist_compare: MISMATCH (*" $last] && [regexp -- $pattern $out]}]
    }
    case::report $name $ok "exit $code, wanted [expr {$want eq "pass" ? "0, MATCH" : "1, MISMATCH"}] and /$pattern/: [string range $out end-400 end]"
}
when ncompare-parallel-units {
    symcompare ncompare-parallel-units [symnetlist sym-good $sym_good] pass {paired from groups KLayout could not tell apart}
}
when ncompare-parallel-units-order {
    # the second unit's pair in the other order: g2 next to out
    symcompare ncompare-parallel-units-order [symnetlist sym-order [lreplace $sym_good 2 3 \
        {X$3 $6 g2 out vee sg13_lv_nmos w=1e-06 l=1.3e-07} {X$4 vee g1 $6 vee sg13_lv_nmos w=1e-06 l=1.3e-07}]] \
        fail {net unmatched|device .*unmatched|not connected alike}
}
# check_pairing itself (tests/cases/pex/pairing_check.py): the compare's pairing of the parallel
# units is the same graph; after one extracted terminal is moved to another net behind the
# compare's back, it is not, whichever terminal kind moves (a MOS's gate; its drain, which may
# trade places with its source only)
proc pairing {name rewire want} {
    global symcdl here
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set args [list schematic=$symcdl extracted=[symnetlist $name $::sym_good] cell=symcase]
    if {$rewire ne ""} { lappend args rewire=$rewire }
    lassign [case::run $py [file join $here pairing_check.py] {*}$args] code out
    case::report $name [expr {$code == 0 && [regexp -- $want $out]}] "exit $code, wanted /$want/: $out"
}
when pairing-same-graph { pairing pairing-same-graph "" {^PAIRING SAME GRAPH$} }
when pairing-gate-moved { pairing pairing-gate-moved {X$3:G:g2} {^PAIRING PROBLEMS [0-9]+: device .* terminals G } }
when pairing-drain-moved { pairing pairing-drain-moved {X$1:D:vee} {^PAIRING PROBLEMS [0-9]+: device .* terminals S/D } }

# ---- composition (cells/dac_arrays/pex.tsv: compose dac8): dac_arrays' netlist from dac8's own
# extraction. The parts' files come from a folder of the case's own (--parts): a copy of dac8's
# extraction (build/dac8/pex, made by the flow's pex step, or by this runner when absent), then
# the same missing, garbled or short of a device. Each failing case wants exit 1, its own message
# and no composed netlist left behind.
proc compose_case {name want pattern edit} {
    global work
    set src [file join [nq::build dac8] pex]
    if {![file exists [file join $src dac8.pex.spice]]} {
        set env_path $::env(PATH)
        set ::env(PATH) [file join [nq::root] build venv-kpex bin]:$env_path
        catch {exec tclsh [file join [nq::root] flow gds.tcl] dac8 2>@1}
        catch {exec tclsh [file join [nq::root] flow pex.tcl] dac8 2>@1}
        set ::env(PATH) $env_path
    }
    set d [file join $work compose $name dac8]
    file delete -force [file dirname $d]
    file mkdir $d
    foreach f {dac8.pex.spice dac8.pairs.tsv} {
        if {[file exists [file join $src $f]]} { file copy [file join $src $f] [file join $d $f] }
    }
    apply [list d $edit] $d
    set out [file join [nq::build dac_arrays] pex dac_arrays.pex.spice]
    set res [run_step dac_arrays --parts [file dirname $d]]
    if {$want eq "pass"} {
        lassign $res code said
        case::report $name [expr {$code == 0 && [regexp -- $pattern $said] && [file exists $out]}] \
            "exit $code, wanted 0, /$pattern/ and the composed netlist: [string range $said end-300 end]"
    } else {
        expect $name $res fail $pattern
        if {[file exists $out]} { case::report $name-no-netlist 0 "a failed composition left $out" }
    }
}
when compose-part-missing {
    compose_case compose-part-missing fail {dac8.pex.spice or its pairs missing} {file delete [file join $d dac8.pex.spice]}
}
when compose-pairs-missing {
    compose_case compose-pairs-missing fail {dac8.pex.spice or its pairs missing} {file delete [file join $d dac8.pairs.tsv]}
}
when compose-part-garbled {
    # a line the converter cannot read in the part's netlist
    compose_case compose-part-garbled fail {compose: .*dac8.pex.spice} {
        set f [file join $d dac8.pex.spice]
        nq::spit $f [string map {".ends dac8" "Rbogus a b 1k\n.ends dac8"} [nq::slurp $f]]
    }
}
when compose-part-one-device-short {
    # the part's first MOSFET line gone: four of them short in the strip
    compose_case compose-part-one-device-short fail {device count sg13_lv_nmos: extracted 4708, schematic 4712} {
        set f [file join $d dac8.pex.spice]
        set lines [split [nq::slurp $f] "\n"]
        set i [lsearch -glob $lines "X* sg13_lv_nmos *"]
        nq::spit $f [join [lreplace $lines $i $i] "\n"]
    }
}
when compose-part-no-caps {
    # a part netlist with every parasitic capacitor taken out
    compose_case compose-part-no-caps fail {carries no parasitic capacitor} {
        set f [file join $d dac8.pex.spice]
        nq::spit $f [join [lsearch -all -inline -not -glob [split [nq::slurp $f] "\n"] "C*"] "\n"]
    }
}

# last: the passing composition leaves the strip's netlist as the flow made it
when compose-dac-arrays {
    compose_case compose-dac-arrays pass {PASS, wrote .*dac_arrays.pex.spice \(composed from dac8\)} {}
}

# ---- flow/pex_flatten.py on a small made-up hierarchy (no kit cell): blk_lvs holds
# a label vcc and two instances of sub; sub holds a box, a label in_p and an instance
# of leaf; leaf a box. The flattened blk must hold no instance, the four boxes, and
# the wrapper's label only; the first of the cells named that the layout holds is taken.
proc flatten_case {name cells want} {
    global work
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set src [file join $work flatten-src.gds]
    if {![file exists $src]} {
        set make {
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
m1 = ly.layer(8, 0); t = ly.layer(8, 25)
leaf = ly.create_cell("leaf"); leaf.shapes(m1).insert(db.Box(0, 0, 100, 100))
sub = ly.create_cell("sub"); sub.shapes(m1).insert(db.Box(0, 0, 500, 200))
sub.shapes(t).insert(db.Text("in_p", 10, 10))
sub.insert(db.CellInstArray(leaf.cell_index(), db.Trans(200, 0)))
top = ly.create_cell("blk_lvs"); top.shapes(t).insert(db.Text("vcc", 0, 0))
top.insert(db.CellInstArray(sub.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(sub.cell_index(), db.Trans(1000, 0)))
ly.write(sys.argv[1])
}
        exec $py -c $make $src 2>@1
    }
    set out [file join $work $name.gds]
    file delete $out
    lassign [case::run $py [file join [nq::root] flow pex_flatten.py] src=$src cells=$cells name=blk out=$out] code said
    set read {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
c = ly.cell("blk")
boxes = sum(1 for li in ly.layer_indexes() for s in c.shapes(li).each() if s.is_box())
texts = sorted(s.text_string for li in ly.layer_indexes() for s in c.shapes(li).each() if s.is_text())
print("instances %d boxes %d texts %s" % (c.child_instances(), boxes, ",".join(texts)))
}
    if {$code != 0} {
        set got "exit $code: $said"
    } elseif {[catch {exec $py -c $read $out 2>@1} got]} {
        set got "unreadable: $got"
    }
    case::report $name [expr {$got eq $want}] "got '$got', wanted '$want'"
}
when flatten-hierarchy {
    flatten_case flatten-hierarchy blk_lvs,blk "instances 0 boxes 4 texts vcc"
}
when flatten-second-cell-name {
    flatten_case flatten-second-cell-name nokit_cell,blk_lvs "instances 0 boxes 4 texts vcc"
}

# ---- judge-only cases on the real slice: connectivity and sizes -------------------
# slice.pex.spice is the converted netlist flow/pex.tcl wrote for vga_slice, and
# slice.cdl the schematic it was compared with (both as written, header comments
# aside). Each failing case is one text edit of it. The design is renamed pexslice
# so that the cases never touch build/vga_slice.
set slice_ports "vcc vee in_p in_n out_p out_n sel_p sel_n vctl vb2 ibias"
set slice_portsfile [file join $work slice-ports.txt]
nq::spit $slice_portsfile "$slice_ports\n"
set rename {".subckt vga_slice " ".subckt pexslice " ".ends vga_slice" ".ends pexslice"}
set slice_cdl [file join $work slice.cdl]
nq::spit $slice_cdl [string map $rename [nq::slurp [file join $here slice.cdl]]]
set slice_lines [split [string map $rename [nq::slurp [file join $here slice.pex.spice]]] "\n"]

proc slice_judge {name lines {cdl ""}} {
    global work slice_cdl slice_portsfile
    if {$cdl eq ""} { set cdl $slice_cdl }
    set f [file join $work $name.spice]
    nq::spit $f [join $lines "\n"]
    return [run_step pexslice --judge-only $f --cdl $cdl --ports $slice_portsfile]
}
proc words {line} { return [regexp -all -inline {\S+} $line] }
# index of the first element line of a model (optionally: whose node at pos has
# at least `min` device terminals in all)
proc first_of {lines model {pos -1} {min 0}} {
    set i 0
    foreach l $lines {
        set w [words $l]
        if {[lsearch -exact $w $model] > 0 && [string index $l 0] ne "*"} {
            if {$pos < 0 || [terminals $lines [lindex $w $pos]] >= $min} { return $i }
        }
        incr i
    }
    error "fixture: no $model line to edit"
}
# device terminals on a net (X lines only; parasitic C lines left out)
proc terminals {lines net} {
    set n 0
    foreach l $lines {
        if {[string index $l 0] ne "X"} continue
        foreach w [lrange [words $l] 1 end] { if {$w eq $net} { incr n } }
    }
    return $n
}
proc set_word {lines i pos value} {
    set w [words [lindex $lines $i]]
    lset w $pos $value
    lset lines $i [join $w " "]
    return $lines
}
# every occurrence of net `from` (whole words) becomes `to`
proc rename_net {lines from to} {
    set out {}
    foreach l $lines {
        if {[string index $l 0] eq "*" || [string trim $l] eq ""} { lappend out $l; continue }
        set w {}
        foreach x [words $l] { lappend w [expr {$x eq $from ? $to : $x}] }
        lappend out [join $w " "]
    }
    return $out
}
proc param_edit {lines i key script} {
    set w [words [lindex $lines $i]]
    set j [lsearch -glob $w $key=*]
    if {$j < 0} { error "fixture: no $key= on line $i" }
    set v [string range [lindex $w $j] [string length $key=] end]
    lset w $j $key=[apply [list v $script] $v]
    lset lines $i [join $w " "]
    return $lines
}

set L $slice_lines
set tsv [file join [nq::build pexslice] results pex.tsv]
when {slice-real slice-real-recorded slice-cap-total-recomputed} {
    lassign [slice_judge slice-real $L] code out
    expect slice-real [list $code $out] pass
    case::report slice-real-recorded [expr {$code == 0 && [file exists $tsv]
        && [regexp {\tpex_netlist_match\t1\n} [nq::slurp $tsv]]
        && [file exists [file join [nq::build pexslice] pex pexslice.pex.spice]]}] "pex.tsv: [expr {[file exists $tsv] ? [nq::slurp $tsv] : {missing}}]"
    # the recorded count and total, recomputed from the converted netlist and from the
    # extraction it was converted from
    set conv [file join [nq::build pexslice] pex pexslice.pex.spice]
    set why ""
    if {![file exists $conv]} { set why "no converted netlist $conv" } else {
        lassign [cap_sum $conv] n total
        lassign [cap_sum [file join $here slice.pex.spice]] n0 total0
        if {$n != $n0 || abs($total - $total0) > 1e-9 * $total0} {
            set why "the converted netlist holds $n capacitors, [format %.6g $total] fF; its source $n0, [format %.6g $total0] fF"
        } elseif {$n < 100} {
            set why "only $n capacitors read from $conv"
        } else {
            set why [cap_recorded $tsv $n $total]
        }
    }
    case::report slice-cap-total-recomputed [expr {$why eq ""}] $why
}

# collector and emitter of one npn swapped
set i [first_of $L npn13G2]
set w [words [lindex $L $i]]
set L2 [set_word [set_word $L $i 1 [lindex $w 3]] $i 3 [lindex $w 1]]
when {slice-npn-ce-swapped slice-npn-ce-swapped-recorded} {
    lassign [slice_judge slice-npn-ce-swapped $L2] code out
    expect slice-npn-ce-swapped [list $code $out] fail {does not match the schematic.*npn13g2 [^\n]*<-> extracted npn13g2 X\$}
    case::report slice-npn-ce-swapped-recorded [expr {[file exists $tsv] && [regexp {\tpex_netlist_match\t0\n} [nq::slurp $tsv]]
        && ![file exists [file join [nq::build pexslice] pex pexslice.pex.spice]]
        && ![file exists [file join [nq::build pexslice] pex pexslice.pex.candidate.spice]]}] \
        "wanted pex_netlist_match 0 and no converted netlist left"
}

# one npn's Nx
when slice-npn-nx {
    expect slice-npn-nx [slice_judge slice-npn-nx [param_edit $L $i Nx {expr {$v + 1}}]] \
        fail {sizes differ \(schematic/extracted: NX 1/2\)}
}
# one finger of a MOS 25 % wider: the combined W differs
set m [first_of $L sg13_lv_nmos]
when slice-mos-finger-w {
    expect slice-mos-finger-w [slice_judge slice-mos-finger-w \
        [param_edit $L $m w {format %g [expr {$v * 1.25}]}]] \
        fail {sizes differ \(schematic/extracted: W [0-9.]+/[0-9.]+\): schematic sg13_lv_nmos}
}
# one finger's L: that finger no longer combines (a device more)
when slice-mos-finger-l {
    expect slice-mos-finger-l [slice_judge slice-mos-finger-l \
        [param_edit $L $m l {format %g [expr {$v * 2}]}]] \
        fail {device unmatched: schematic - <-> extracted sg13_lv_nmos}
}
# a net split: the base of one npn whose base net has other terminals, on a net of its own
set i [first_of $L npn13G2 2 2]
set base [lindex [words [lindex $L $i]] 2]
when slice-net-split {
    expect slice-net-split [slice_judge slice-net-split [set_word $L $i 2 ${base}_split]] \
        fail "net unmatched: schematic - <-> extracted [string toupper ${base}]_SPLIT"
}
# two nets merged: the collector net of the first npn into its emitter net
set i [first_of $L npn13G2]
lassign [lrange [words [lindex $L $i]] 1 3] c b e
if {$c in $slice_ports || $e in $slice_ports} { error "fixture: first npn's collector or emitter is a port" }
when slice-nets-merged {
    expect slice-nets-merged [slice_judge slice-nets-merged [rename_net $L $c $e]] \
        fail {does not match the schematic.*(unmatched|not connected alike)}
}
# a port missing from the extracted subcircuit line
set s [lsearch -glob $L ".subckt pexslice *"]
set L2 $L
lset L2 $s [string map {" vctl" ""} [lindex $L $s]]
when slice-port-missing {
    expect slice-port-missing [slice_judge slice-port-missing $L2] fail {port vctl of pexslice is missing}
}
# a port whose label was lost: the net has a made-up name and is no port
when slice-port-label-lost {
    expect slice-port-label-lost [slice_judge slice-port-label-lost [rename_net $L2 vctl {\$999}]] \
        fail {port vctl of pexslice is missing.*net unmatched: schematic VCTL}
}
# ports of the same name but swapped in the extracted wiring (mirror pair): by name, a mismatch
when slice-ports-swapped {
    expect slice-ports-swapped [slice_judge slice-ports-swapped \
        [rename_net [rename_net [rename_net $L in_p @tmp] in_n in_p] @tmp in_n]] \
        fail {does not match the schematic}
}

# sizes just past the compare's tolerance (1 ppm, relative) on each side fail, sizes
# inside it pass: one npn's emitter length and one rppd's width, up and down
set q [first_of $L npn13G2]
set rp [first_of $L rppd]
foreach {name idx key ppm want} {
    slice-npn-le-plus-2ppm    q  le  2    fail
    slice-npn-le-minus-2ppm   q  le -2    fail
    slice-npn-le-plus-1p5ppm  q  le  1.5  fail
    slice-npn-le-minus-1p5ppm q  le -1.5  fail
    slice-npn-le-plus-0p5ppm  q  le  0.5  pass
    slice-npn-le-minus-0p5ppm q  le -0.5  pass
    slice-rppd-w-plus-2ppm    rp w   2    fail
    slice-rppd-w-minus-1p5ppm rp w  -1.5  fail
    slice-rppd-w-plus-0p5ppm  rp w   0.5  pass
} {
    when $name {
        set edited [param_edit $L [set $idx] $key "format %.12g \[expr {\$v * (1 + $ppm * 1e-6)}\]"]
        set K [string toupper $key]
        expect $name [slice_judge $name $edited] $want "sizes differ \\(schematic/extracted: $K \[0-9.\]+/\[0-9.\]+\\)"
    }
}
# a size of zero is no size
when slice-npn-le-zero {
    expect slice-npn-le-zero [slice_judge slice-npn-le-zero [param_edit $L $q le {string cat 0}]] \
        fail {CANNOT COMPARE: .*element X\$[0-9]+ \(NPN13G2\): le=0 is not positive}
}

# garbled input
when slice-garbled-param {
    expect slice-garbled-param [slice_judge slice-garbled-param [param_edit $L $i le {string cat $v x}]] \
        fail {CANNOT COMPARE: .*not a SPICE number: [0-9.e+-]+x}
}
set text [join $L "\n"]
set cut [string first [lindex $L $i] $text]
nq::spit [file join $work slice-truncated.spice] [string range $text 0 [expr {$cut + 12}]]
when slice-truncated {
    expect slice-truncated [run_step pexslice --judge-only [file join $work slice-truncated.spice] \
        --cdl $slice_cdl --ports $slice_portsfile] fail {converting .*not a kit device}
}
set bad_cdl [file join $work slice-garbled.cdl]
nq::spit $bad_cdl [regsub {(Nx=1 le=0.9u) } [nq::slurp $slice_cdl] {\1zz }]
when slice-garbled-schematic {
    expect slice-garbled-schematic [slice_judge slice-garbled-schematic $L $bad_cdl] \
        fail {CANNOT COMPARE: schematic}
}
# the compare cannot run: a Python that fails, kpex out of reach
set saved_py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
set saved_path $env(PATH)
set path {}
foreach d [split $env(PATH) :] { if {![file exists [file join $d kpex]]} { lappend path $d } }
set env(PATH) [join $path :]
set env(PYTHON_EXE) [auto_execok false]
when compare-python-fails {
    expect compare-python-fails [slice_judge compare-python-fails $L] fail {CANNOT COMPARE: .* failed}
}
# a "Python" that ends with exit 0 and prints nothing: no MATCH line, no match
set env(PYTHON_EXE) [auto_execok true]
when compare-python-says-nothing {
    expect compare-python-says-nothing [slice_judge compare-python-says-nothing $L] fail {CANNOT COMPARE: exit 0 without a MATCH line}
}
unset env(PYTHON_EXE)
when compare-no-python {
    expect compare-no-python [slice_judge compare-no-python $L] fail {CANNOT COMPARE: no Python with KLayout's module}
}
set env(PATH) $saved_path
if {$saved_py ne ""} { set env(PYTHON_EXE) $saved_py }

# ---- full cases: real layout, real kpex -----------------------------------------
set full_cases {make-layout kpex-extract ngspice-load kpex-missing stale-results-removed kpex-count-mismatch garbled-gds}
if {[llength $case::only] ? [llength [lmap n $full_cases {expr {[case::wanted $n] ? $n : [continue]}}]] : !$judge_only} {
    if {[auto_execok kpex] eq "" && [file executable [file join [nq::root] build venv-kpex bin kpex]]} {
        set env(PATH) [file join [nq::root] build venv-kpex bin]:$env(PATH)
    }
    if {![info exists env(KLAYOUT_PATH)]} {
        set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    }
    set lay [file join $work layout]
    if {[catch {exec klayout -zz -r [file join $here make_layout.py] -rd out=$lay 2>@1} err]} {
        case::report make-layout 0 $err
    } else {
        set args [list pexcase --gds [file join $lay pexcase.gds] --cdl [file join $lay pexcase.cdl] \
                  --ports [file join $lay ports.txt]]
        expect kpex-extract [run_step {*}$args] pass

        # ngspice must load and solve the converted netlist with the kit's models
        set sim [file join $work sim]
        file mkdir $sim
        set init [nq::slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
        nq::spit [file join $sim .spiceinit] "$init\nset num_threads=1\n"
        nq::spit [file join $sim op.cir] [join [list "* op of the converted pexcase netlist" \
            ".lib cornerMOSlv.lib mos_tt" ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ" \
            ".include [file join [nq::build pexcase] pex pexcase.pex.spice]" \
            "Vcc vcc 0 2.5" "Vg g 0 0.8" "Vb b 0 1.5" "X1 vcc 0 g b c pexcase" \
            ".control" "op" "print v(c) i(vcc)" ".endc" ".end"] "\n"]\n
        set env(PDK) ihp-sg13g2
        set ok [expr {![catch {exec sh -c "cd '$sim' && ngspice -b op.cir" 2>@1} out]}]
        # a collector voltage below vcc and a negative supply current: the circuit solved
        set ok [expr {$ok && [regexp {v\(c\) = ([-0-9.e+]+)} $out -> vc] && $vc > 0.5 && $vc < 2.5
                      && [regexp {i\(vcc\) = ([-0-9.e+]+)} $out -> ic] && $ic < 0}]
        case::report ngspice-load $ok [string range $out end-600 end]

        # kpex hidden: every PATH folder that holds a kpex left out
        set path {}
        foreach d [split $env(PATH) :] {
            if {![file exists [file join $d kpex]]} { lappend path $d }
        }
        set saved $env(PATH)
        set env(PATH) [join $path :]
        expect kpex-missing [run_step {*}$args] fail {tool not found on PATH: kpex}
        set env(PATH) $saved
        # the passing run before it left results; the failed run must remove them
        set stale {}
        foreach f [list [file join [nq::build pexcase] results pex.tsv] \
                       [file join [nq::build pexcase] pex pexcase.pex.spice]] {
            if {[file exists $f]} { lappend stale $f }
        }
        case::report stale-results-removed [expr {![llength $stale]}] "left after a failed run: $stale"

        # a schematic with one npn more than the layout: the full step must fail on it
        set cdl2 [file join $work pexcase-extra.cdl]
        nq::spit $cdl2 [string map {".ends pexcase" "Q2 c b a vee npn13G2 le=0.9u we=0.07u Nx=1\n.ends pexcase"} \
            [nq::slurp [file join $lay pexcase.cdl]]]
        expect kpex-count-mismatch [run_step pexcase --gds [file join $lay pexcase.gds] --cdl $cdl2 \
            --ports [file join $lay ports.txt]] fail {device count npn13G2: extracted 1, schematic 2}

        # a GDS that is not one: the step must stop before kpex
        set bad [file join $work garbled.gds]
        nq::spit $bad "this is not a GDS file\n"
        expect garbled-gds [run_step pexcase --gds $bad --cdl [file join $lay pexcase.cdl] \
            --ports [file join $lay ports.txt]] fail {flattening .* failed}
    }
}

case::finish
