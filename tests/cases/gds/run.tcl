# Cases of the layout writer (flow/gds_writer.py), the gds step (flow/gds.tcl)
# and the area step (flow/area.tcl): a good list renders and is measured; every
# broken list, missing input or unknown name ends in an error, never a GDS or a
# figure. Prints PASS/FAIL per case; exit 1 when any case is unexpected.
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set dir [file join [nq::build tests] gds_cases]
file delete -force $dir; file mkdir $dir
set writer [file join [nq::root] flow gds_writer.py]
set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

proc expect {name want code out {also 1}} {
    case::report $name [expr {(($want eq "pass") == ($code == 0)) && $also}] \
        "exit $code, wanted $want: [string range [string trim $out] end-200 end]"
}
# render one placement list; returns {exit output gds}
proc render {name text} {
    set place [file join $::dir $name.place]
    set gds [file join $::dir $name.gds]
    nq::spit $place $text
    lassign [case::run klayout -zz -rd place=$place -rd out=$gds -r $::writer] code out
    return [list $code $out $gds]
}

set good "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1.5 2.25\n"
lassign [render good $good] code out gds
expect writer_good pass $code $out [file exists $gds]
foreach {name text} [list \
    unknown_layer  "layer Metal1 8 0\ncell box\nrect Metal9 0 0 1 1\n" \
    unknown_pcell  "layer Metal1 8 0\ncell box\npcell SG13_dev nokit 0 0 r0 w=1u\n" \
    unknown_lib    "layer Metal1 8 0\ncell box\npcell nokit npn13G2 0 0 r0 Nx=1\n" \
    unknown_word   "layer Metal1 8 0\ncell box\ncircle Metal1 0 0 1\n" \
    off_grid       "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1.0005 1\n" \
    not_a_number   "layer Metal1 8 0\ncell box\nrect Metal1 0 0 one 1\n" \
    empty_cell     "layer Metal1 8 0\ncell box\n" \
    unknown_inst   "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1 1\ncell top\ninst nokit 0 0 r0\n" \
    bad_orient     "layer Metal1 8 0\ncell box\nrect Metal1 0 0 1 1\ncell top\ninst box 0 0 r45\n" \
    shape_before_cell "layer Metal1 8 0\nrect Metal1 0 0 1 1\n" \
    empty_list     "" \
] {
    lassign [render $name $text] code out gds
    expect writer_$name fail $code $out
}
lassign [case::run klayout -zz -rd place=[file join $dir nowhere.place] -rd out=[file join $dir nowhere.gds] -r $writer] code out
expect writer_missing_list fail $code $out

# area of the good box: 1.5 x 2.25 um, and its failures
lassign [case::run tclsh [file join [nq::root] flow area.tcl] box --gds [file join $dir good.gds]] code out
set res [file join [nq::results box] area.tsv]
set ok [expr {$code == 0 && [file exists $res]}]
if {$ok} {
    set v {}
    foreach r [nq::read_tsv $res] { dict set v [dict get $r quantity] [dict get $r value] }
    set ok [expr {abs([dict get $v width_um] - 1.5) < 1e-9 && abs([dict get $v height_um] - 2.25) < 1e-9}]
}
expect area_good_box pass $code $out $ok
file delete -force [nq::build box]
lassign [case::run tclsh [file join [nq::root] flow area.tcl] nokit --gds [file join $dir good.gds]] code out
expect area_cell_not_in_gds fail $code $out
lassign [case::run tclsh [file join [nq::root] flow area.tcl] box --gds [file join $dir nowhere.gds]] code out
expect area_missing_gds fail $code $out
nq::spit [file join $dir garbled.gds] "this is not a GDS stream\n"
lassign [case::run tclsh [file join [nq::root] flow area.tcl] box --gds [file join $dir garbled.gds]] code out
expect area_garbled_gds fail $code $out
file delete -force [nq::build nokit] [nq::build box]

# the gds step: an unknown design has no parts list; a GDS of an earlier run
# must not survive the failure
set stale [file join [nq::build nokit] gds nokit.gds]
file mkdir [file dirname $stale]
file copy -force [file join $dir good.gds] $stale
lassign [case::run tclsh [file join [nq::root] flow gds.tcl] nokit] code out
expect gds_unknown_design fail $code $out
expect gds_stale_gds_removed fail $code $out [expr {![file exists $stale]}]
file delete -force [nq::build nokit]

# a part whose netlist defines two cells (polyphase_section: _s1 and _s2) must draw both: a
# copy of the tree whose layout.tcl draws only _s1 stops the gds step of iq_generator
set tree [file join $dir tree_part_cells]
file delete -force $tree; file mkdir $tree
foreach d {flow cells spec} { file copy [file join [nq::root] $d] $tree }
set lt [file join $tree cells polyphase_section layout.tcl]
set text [nq::slurp $lt]
if {[string first "\npps::draw polyphase_section_s2 4.805" $text] < 0} { case::report gds_part_cell_not_drawn 0 "setup: the draw line of polyphase_section_s2 is not in layout.tcl" } else {
    nq::spit $lt [string map [list "\npps::draw polyphase_section_s2 4.805" ""] $text]
    lassign [case::run tclsh [file join $tree flow gds.tcl] iq_generator] code out
    expect gds_part_cell_not_drawn fail $code $out [string match "*did not draw cell polyphase_section_s2*" $out]
}
file delete -force $tree
case::finish
