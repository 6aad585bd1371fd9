# Cases of the layout writer (flow/gds_writer.py), the gds step (flow/gds.tcl)
# and the area step (flow/area.tcl): a good list renders and is measured; every
# broken list, missing input or unknown name ends in an error that names it,
# never a GDS or a figure. Prints PASS/FAIL per case; exit 1 when any case is
# unexpected.
#   tclsh tests/cases/gds/run.tcl [case ...]
# Named cases run alone. A failing case passes only on exit 1 with the step's own
# message for the fault (a crash, a missing tool or a Tcl error is never a catch).
# The writer runs as flow/gds.tcl runs it (klayout -zz -rd place=.. -rd out=.. -r,
# with the kit's macros, about 4 s) when its list places PCells; the other lists
# are run by the same script under KLayout's Python module ($PYTHON_EXE, about
# 0.4 s), with place and out set as -rd sets them.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set dir [file join [nq::build tests] gds_cases]
file delete -force $dir; file mkdir $dir
set writer [file join [nq::root] flow gds_writer.py]
set area [file join [nq::root] flow area.tcl]
set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# want: pass, or fail with every regexp of msgs in the output (line by line)
proc expect {name want code out {also 1} {msgs {}}} {
    set ok [expr {(($want eq "pass") == ($code == 0)) && $also}]
    if {$want eq "fail" && ($code != 1 || ![llength $msgs])} { set ok 0 }
    foreach m $msgs { if {![regexp -line -- $m $out]} { set ok 0 } }
    case::report $name $ok \
        "exit $code, wanted $want[expr {[llength $msgs] ? " with /[join $msgs {/ /}]/" : {}}]: [string range [string trim $out] end-300 end]"
}
# render one placement list; returns {exit output gds}
proc render {name text} {
    set place [file join $::dir $name.place]
    set gds [file join $::dir $name.gds]
    nq::spit $place $text
    if {[regexp -line {^pcell } $text]} {
        lassign [case::run klayout -zz -rd place=$place -rd out=$gds -r $::writer] code out
    } else {
        set shim "import sys\nplace, out = sys.argv\[1\], sys.argv\[2\]\nexec(compile(open(sys.argv\[3\]).read(), sys.argv\[3\], 'exec'))\n"
        lassign [case::run $::env(PYTHON_EXE) -c $shim $place $gds $::writer] code out
    }
    return [list $code $out $gds]
}
# the top cells of a GDS and the box of one cell (um: x1 y1 x2 y2), by KLayout's
# Python module
proc gds_facts {gds cell} {
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
print("tops " + " ".join(sorted(ly.cell(i).name for i in ly.each_top_cell())))
c = ly.cell(sys.argv[2])
b = c.dbbox() if c is not None else None
print("box " + ("%.3f %.3f %.3f %.3f" % (b.left, b.bottom, b.right, b.top) if b is not None else "none"))
}
    set out [exec $::env(PYTHON_EXE) -c $py $gds $cell]
    regexp -line {^tops (.*)$} $out -> tops
    regexp -line {^box (.*)$} $out -> box
    return [list $tops $box]
}

# ---- the writer
set good "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1.5 2.25\n"
# a child cell on another layer, placed below and left of the Metal1 box: the
# design's box is 2.5 x 3.25 um
set two_layers "layer Metal1 8 0\nlayer Activ 1 0\ncell child\nrect Activ 0 0 1.5 1.5\ncell box2\nrect Metal1 0 0 1.5 2.25\ninst child -1 -1 r0\n"
if {[case::wanted writer_good] || [string match area_* [join $case::only]] || ![llength $case::only]} {
    lassign [render good $good] code out gds
    set also [expr {$code == 0 && [file exists $gds]}]
    if {$also} {
        lassign [gds_facts $gds box] tops box
        set also [expr {$tops eq "box" && $box eq "0.000 0.000 1.500 2.250"}]
        append out "\ntop cells: $tops, box: $box"
    }
    if {[case::wanted writer_good]} { expect writer_good pass $code $out $also }
}
# a kit PCell through the writer as the gds step runs it: one rppd, placed twice with the same
# parameters (one PCell variant); the cell holds two instances of it and the rppd's box
if {[case::wanted writer_pcell]} {
    lassign [render pcell "layer Metal1 8 0\ncell res\npcell SG13_dev rppd 0 0 r0 w=2u l=4u\npcell SG13_dev rppd 10 0 r0 w=2u l=4u\n"] code out gds
    set also [expr {$code == 0 && [file exists $gds]}]
    if {$also} {
        set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
c = ly.cell("res")
kids = sorted(ly.cell(i.cell_index).name for i in c.each_inst())
print("instances %d of %s" % (len(kids), " ".join(sorted(set(kids)))))
print("width %.3f height %.3f" % (c.dbbox().width(), c.dbbox().height()))
}
        set facts [exec $::env(PYTHON_EXE) -c $py $gds]
        append out "\n$facts"
        # two instances of one rppd variant, 10 um apart: the cell is wider than 10 um and as
        # high as the 4 um resistor body with its heads
        set also [expr {[regexp -line {^instances 2 of rppd\S*$} $facts]
                        && [regexp -line {^width (\S+) height (\S+)$} $facts -> w h] && $w > 10.0 && $h > 4.0}]
    }
    expect writer_pcell pass $code $out $also
}
if {[case::wanted writer_grid_float_noise]} {
    # 1.0000000005 um is 5e-7 nm off the grid: float noise of a sum, taken as 1 um
    lassign [render grid_float_noise "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1.0000000005 1\n"] code out gds
    set also [expr {$code == 0 && [lindex [gds_facts $gds box] 1] eq "0.000 0.000 1.000 1.000"}]
    expect writer_grid_float_noise pass $code $out $also
}
# case  list  message
foreach {name text msg} [list \
    unknown_layer  "layer Metal1 8 0\ncell box\nrect Metal9 0 0 1 1\n"                  {^ERROR: \S+:3: rect LAYER X1 Y1 X2 Y2 with a declared layer$} \
    unknown_pcell  "layer Metal1 8 0\ncell box\npcell SG13_dev nokit 0 0 r0 w=1u\n"      {^ERROR: \S+:3: library SG13_dev has no PCell nokit$} \
    unknown_lib    "layer Metal1 8 0\ncell box\npcell nokit npn13G2 0 0 r0 Nx=1\n"       {^ERROR: \S+:3: PCell library nokit not loaded} \
    unknown_word   "layer Metal1 8 0\ncell box\ncircle Metal1 0 0 1\n"                   {^ERROR: \S+:3: unknown command circle$} \
    off_grid       "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1.0005 1\n"              {^ERROR: \S+:3: 1.0005 um is off the 1 nm grid$} \
    off_grid_1p5e-6nm "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1.0000000015 1\n"     {^ERROR: \S+:3: 1.0000000015 um is off the 1 nm grid$} \
    zero_width     "layer Metal1 8 0\ncell box\nrect Metal1 0 0 0 1\n"                   {^ERROR: \S+:3: empty or inverted box$} \
    inverted_box   "layer Metal1 8 0\ncell box\nrect Metal1 1 1 0 0\n"                   {^ERROR: \S+:3: empty or inverted box$} \
    not_a_number   "layer Metal1 8 0\ncell box\nrect Metal1 0 0 one 1\n"                 {^ERROR: \S+:3: not a number: 'one'$} \
    empty_cell     "layer Metal1 8 0\ncell box\n"                                        {^ERROR: cell box is instantiated but never drawn$} \
    unknown_inst   "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1 1\ncell top\ninst nokit 0 0 r0\n" {^ERROR: cell nokit is instantiated but never drawn$} \
    bad_orient     "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1 1\ncell top\ninst box 0 0 r45\n" {^ERROR: \S+:5: inst CELL X Y ORIENT$} \
    shape_before_cell "layer Metal1 8 0\nrect Metal1 0 0 1 1\n"                          {^ERROR: \S+:2: 'rect' before any 'cell'$} \
    empty_list     ""                                                                    {^ERROR: the list draws no cell$} \
] {
    if {![case::wanted writer_$name]} continue
    lassign [render $name $text] code out gds
    expect writer_$name fail $code $out [expr {![file exists $gds]}] [list $msg]
}
if {[case::wanted writer_missing_list]} {
    lassign [case::run klayout -zz -rd place=[file join $dir nowhere.place] -rd out=[file join $dir nowhere.gds] -r $writer] code out
    expect writer_missing_list fail $code $out [expr {![file exists [file join $dir nowhere.gds]]}] {{^ERROR: FileNotFoundError: }}
}

# ---- the area step: the good box 1.5 x 2.25 um, the two-layer hierarchy 2.5 x
# 3.25 um, and its failures. Before each failing case a table of an earlier run
# is planted: a failed run must not leave it standing.
proc area_table {design} { file join [nq::results $design] area.tsv }
proc plant_area {design} { nq::write_meas [area_table $design] [list [list layout - - - - width_um 1.0] [list layout - - - - height_um 1.0]] }
proc area_case {name design gds w h} {
    lassign [case::run tclsh $::area $design --gds $gds] code out
    set res [area_table $design]
    set ok [expr {$code == 0 && [file exists $res]}]
    if {$ok} {
        set v [case::table $res]
        set ok [expr {[dict exists $v width_um] && [dict exists $v height_um]
                      && abs([dict get $v width_um] - $w) < 1e-9 && abs([dict get $v height_um] - $h) < 1e-9}]
        append out "\ntable: $v"
    }
    set ok [expr {$ok && [regexp -line [format {^area of %s: %.2f x %.2f um = } $design $w $h] $out]}]
    expect $name pass $code $out $ok
    file delete -force [nq::build $design]
}
proc area_fail {name design gds msgs {envset {}}} {
    plant_area $design
    set saved [case::env_save PYTHON_EXE]
    foreach {var value} $envset { if {$value eq "UNSET"} { unset -nocomplain ::env($var) } else { set ::env($var) $value } }
    lassign [case::run tclsh $::area $design --gds $gds] code out
    case::env_restore $saved
    expect $name fail $code $out [expr {![file exists [area_table $design]]}] $msgs
    file delete -force [nq::build $design]
}
if {[case::wanted area_good_box]} { area_case area_good_box box [file join $dir good.gds] 1.5 2.25 }
if {[case::wanted area_two_layers]} {
    lassign [render two_layers $two_layers] code out gds
    if {$code != 0} { case::report area_two_layers 0 "could not render the layout: $out" } else {
        area_case area_two_layers box2 $gds 2.5 3.25
    }
}
if {[case::wanted area_empty_cell]} {
    set gds [file join $dir area_empty.gds]
    exec $::env(PYTHON_EXE) -c "import sys, klayout.db as db\nly = db.Layout(); ly.create_cell('box'); ly.write(sys.argv\[1\])" $gds
    area_fail area_empty_cell box $gds {{^ERROR: area: empty cell box$}}
}
if {[case::wanted area_cell_not_in_gds]} { area_fail area_cell_not_in_gds nokit [file join $dir good.gds] {{^ERROR: area: no cell nokit$}} }
if {[case::wanted area_missing_gds]} { area_fail area_missing_gds box [file join $dir nowhere.gds] {{^ERROR: GDS missing: }} }
if {[case::wanted area_garbled_gds]} {
    nq::spit [file join $dir garbled.gds] "this is not a GDS stream\n"
    area_fail area_garbled_gds box [file join $dir garbled.gds] {{^ERROR: area: } {^RuntimeError: Stream has unknown format: \S*garbled.gds}}
}
if {[case::wanted area_python_unset]} {
    area_fail area_python_unset box [file join $dir good.gds] {{^ERROR: PYTHON_EXE is not set \(a Python with the klayout module\)$}} {PYTHON_EXE UNSET}
}

# ---- the gds step: an unknown design has no parts list; a GDS of an earlier run
# must not survive the failure
if {[case::wanted gds_unknown_design] || [case::wanted gds_stale_gds_removed]} {
    set stale [file join [nq::build nokit] gds nokit.gds]
    file mkdir [file dirname $stale]
    nq::spit $stale "a GDS of an earlier run\n"
    lassign [case::run tclsh [file join [nq::root] flow gds.tcl] nokit] code out
    if {[case::wanted gds_unknown_design]} { expect gds_unknown_design fail $code $out 1 {{^ERROR: parts list missing: \S*cells/nokit/parts.txt$}} }
    if {[case::wanted gds_stale_gds_removed]} { expect gds_stale_gds_removed fail $code $out [expr {![file exists $stale]}] {{^ERROR: parts list missing: \S*cells/nokit/parts.txt$}} }
    file delete -force [nq::build nokit]
}

# lay::nm, the grid of every length the layouts draw (gds.tcl sourced as a library)
if {[case::wanted gds_nm_float_noise] || [case::wanted gds_nm_off_grid]} {
    namespace eval :: [list source [file join [nq::root] flow gds.tcl]]
    if {[case::wanted gds_nm_float_noise]} {
        set r [catch {lay::nm 1.0000000005} v]
        case::report gds_nm_float_noise [expr {!$r && $v eq "1.000"}] "lay::nm 1.0000000005 gave '$v', wanted 1.000"
    }
    if {[case::wanted gds_nm_off_grid]} {
        set r [catch {lay::nm 1.0000000015} v]
        case::report gds_nm_off_grid [expr {$r && [string match "layout: 1.0000000015 um is off the 1 nm grid" $v]}] \
            "lay::nm 1.0000000015 gave '$v', wanted the error 'off the 1 nm grid'"
    }
}

# The gds step on a tiny design in a copy of flow/ with cells made here: tiny
# (ports a b, drawn with its two pins), whose parts are tinysub (its netlist
# defines two cells, tinysub_a and tinysub_b) and tiny. gds_tiny_good renders it
# with the single top cell tiny_lvs; each other case changes one thing and must
# fail with the step's message, leaving no GDS.
set tiny_cases {
    gds_tiny_good                 {}                                              {}
    gds_tiny_port_without_pin     {lay::pin b Metal1 1.5 0.5}                     {^ERROR: port b of tiny has no pin label \(lay::pin\)$}
    gds_tiny_pin_not_port         {lay::pin b Metal1 1.5 0.5 => lay::pin b Metal1 1.5 0.5\nlay::pin z Metal1 0.5 1.5} {^ERROR: pin label z is not a port of tiny$}
    gds_tiny_two_top_cells        {lay::cell tiny => lay::cell stray\nlay::rect Metal1 0 0 1 1\nlay::cell tiny} {^ERROR: GDS should have the single top cell tiny_lvs; writer said:$}
    gds_tiny_part_cell_not_drawn  {lay::cell tinysub_b\nlay::rect Metal1 0 0 0.5 0.5} {^ERROR: \S+/cells/tinysub/layout.tcl did not draw cell tinysub_b \(lay::cell tinysub_b\)$}
    gds_tiny_writer_fails         {lay::rect Metal1 0 0 2 2 => lay::rect Metal1 0 0 2 2\nlay::pcell SG13_dev nokit 0 0 r0 {w 1u}} {^ERROR: gds_writer.py failed:$}
}
set tiny_layout "lay::cell tiny\nlay::rect Metal1 0 0 2 2\ninst_sub\nlay::pin a Metal1 0.5 0.5\nlay::pin b Metal1 1.5 0.5\n"
set tiny_sub "lay::cell tinysub_a\nlay::rect Metal1 0 0 0.5 0.5\nlay::cell tinysub_b\nlay::rect Metal1 0 0 0.5 0.5\n"
set tiny_dir [file join $dir tiny]
foreach {name edit msg} $tiny_cases {
    if {![case::wanted $name]} continue
    set tree [file join $tiny_dir $name]
    file delete -force $tree
    file mkdir [file join $tree cells tiny] [file join $tree cells tinysub]
    file copy [file join [nq::root] flow] [file join $tree flow]
    nq::spit [file join $tree cells tiny parts.txt] "tinysub\ntiny\n"
    nq::spit [file join $tree cells tiny ports.txt] "a b\n"
    nq::spit [file join $tree cells tinysub tinysub.spice] ".subckt tinysub_a x\n.ends tinysub_a\n.subckt tinysub_b x\n.ends tinysub_b\n"
    set lt [string map [list inst_sub "lay::inst tinysub_a 0 0 r0\nlay::inst tinysub_b 0.6 0 r0"] $tiny_layout]
    set st $tiny_sub
    # an edit: "from => to" in tiny's layout, or (no =>) the text taken out of tinysub's
    if {$edit ne ""} {
        set e [string map [list {\n} "\n"] $edit]
        if {[regexp {^(.*) => (.*)$} $e -> from to]} {
            if {[string first $from $lt] < 0} { case::report $name 0 "setup: '$from' not in the layout"; continue }
            set lt [string map [list $from $to] $lt]
        } elseif {[string first $e $st] >= 0} {
            set st [string map [list "$e\n" ""] $st]
        } elseif {[string first $e $lt] >= 0} {
            set lt [string map [list "$e\n" ""] $lt]
        } else { case::report $name 0 "setup: '$e' in no layout"; continue }
    }
    nq::spit [file join $tree cells tiny layout.tcl] $lt
    nq::spit [file join $tree cells tinysub layout.tcl] $st
    set gds [file join $tree build tiny gds tiny.gds]
    lassign [case::run tclsh [file join $tree flow gds.tcl] tiny] code out
    if {$msg eq ""} {
        set also [expr {$code == 0 && [file exists $gds]}]
        if {$also} {
            lassign [gds_facts $gds tiny] tops box
            set also [expr {$tops eq "tiny_lvs" && $box eq "0.000 0.000 2.000 2.000"}]
            append out "\ntop cells: $tops, box of tiny: $box"
        }
        expect $name pass $code $out $also
    } else {
        set cand [glob -nocomplain -directory [file join $tree build tiny gds] *.gds]
        expect $name fail $code $out [expr {![llength $cand]}] [list $msg]
    }
}

# a part whose netlist defines two cells (polyphase_section: _s1 and _s2) must draw both: a
# copy of the tree whose layout.tcl draws only _s1 stops the gds step of iq_generator
if {[case::wanted gds_part_cell_not_drawn]} {
    set tree [file join $dir tree_part_cells]
    file delete -force $tree; file mkdir $tree
    foreach d {flow cells spec} { file copy [file join [nq::root] $d] $tree }
    set lt [file join $tree cells polyphase_section layout.tcl]
    set text [nq::slurp $lt]
    if {[string first "\npps::draw polyphase_section_s2 4.805" $text] < 0} { case::report gds_part_cell_not_drawn 0 "setup: the draw line of polyphase_section_s2 is not in layout.tcl" } else {
        nq::spit $lt [string map [list "\npps::draw polyphase_section_s2 4.805" ""] $text]
        lassign [case::run tclsh [file join $tree flow gds.tcl] iq_generator] code out
        expect gds_part_cell_not_drawn fail $code $out 1 {{did not draw cell polyphase_section_s2 \(lay::cell polyphase_section_s2\)$}}
    }
    file delete -force $tree
}
case::finish
