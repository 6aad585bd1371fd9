# run.tcl: cases of the tiler (flow/lib/tiler.tcl, sourced by flow/gds.tcl).
#   tclsh tests/cases/tiler/run.tcl [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed";
# exits 1 when any case is unexpected. Each case runs in a fresh Tcl interpreter
# that has sourced flow/gds.tcl and drawn a few made-up leaves (boundaries in
# um):
#   tleaf  0 0 2 3          an L of Metal1 filling its box (corner at 0 0)
#   tdummy 0 0 2 3          same size, for dummy slots
#   tbig   0 0 4 3          wider
#   tgap   0 0 2.004 3.004  1 nm short of the 5 nm placement grid: two of them
#                           placed 2.005 (3.005) apart leave a 1 nm gap
#   tover  0 0 2.006 3.006  1 nm past it: placed 2.005 apart they overlap by 1 nm
# A refusing case passes only when the tiler raised an error whose text holds
# the expected message (a Tcl error of any other kind is not a catch) and the
# block cell got no inst line (the tiler emits all or nothing). An accepting
# case compares the inst lines written into the block cell. The render case
# writes the placement list of a mirrored array, renders it with
# flow/gds_writer.py in KLayout, and reads back where each instance's L corner
# landed (mirroring per row and per column as KLayout draws it).
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set gds_tcl [file join [nq::root] flow gds.tcl]
set work [file join [nq::root] build tests tiler]
file delete -force $work
file mkdir $work

# a fresh interpreter with the flow's lay:: and tiler:: procs and the made-up leaves
proc fresh {} {
    set i [interp create]
    $i eval [list source $::gds_tcl]
    $i eval {
        foreach {c b} {tleaf {0 0 2 3} tdummy {0 0 2 3} tbig {0 0 4 3}
                       tgap {0 0 2.004 3.004} tover {0 0 2.006 3.006}} {
            lay::cell $c
            tiler::boundary $c {*}$b
            lassign $b x1 y1 x2 y2
            lay::rect Metal1 $x1 $y1 $x2 0.5
            lay::rect Metal1 $x1 $y1 0.5 $y2
        }
        lay::cell tblock
    }
    return $i
}

# the inst lines drawn into the block cell so far
proc insts {i} {
    return [lsearch -all -inline -glob [$i eval {set lay::body(tblock)}] {inst *}]
}

# refusing case: script (run in the fresh interpreter) must raise a tiler error
# holding the pattern, and leave the block without inst lines
proc refuse {name script pattern} {
    if {![case::wanted $name]} return
    # the made-up leaves go through the tiler too: an error there is this case's failure
    if {[catch fresh i]} { case::report $name 0 "the test leaves could not be made: $i"; return }
    set failed [catch {$i eval $script} msg]
    set lines [insts $i]
    interp delete $i
    set ok [expr {$failed && [string match "tiler: *" $msg] && [regexp -- $pattern $msg] && ![llength $lines]}]
    case::report $name $ok "wanted a tiler error /$pattern/ and no inst line; got [expr {$failed ? "error" : "no error"}]: $msg; inst lines: $lines"
}

# accepting case: script must run without error and write exactly these inst lines
proc accept {name script want} {
    if {![case::wanted $name]} return
    # the made-up leaves go through the tiler too: an error there is this case's failure
    if {[catch fresh i]} { case::report $name 0 "the test leaves could not be made: $i"; return }
    set failed [catch {$i eval $script} msg]
    set lines [insts $i]
    interp delete $i
    set ok [expr {!$failed && $lines eq $want}]
    case::report $name $ok "wanted no error and inst lines {$want}; got [expr {$failed ? "error: $msg" : "no error"}]; inst lines {$lines}"
}

# ---- overlaps (no abutment asked)
refuse overlap {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 1.5 1 r0}}
} {A \(tleaf\) at \(0\.000, 0\.000\) \.\. \(2\.000, 3\.000\) overlaps B \(tleaf\) at \(1\.500, 1\.000\) \.\. \(3\.500, 4\.000\)}
refuse overlap_mirrored {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 3 0 m90}}
} {A \(tleaf\) at \(0\.000, 0\.000\) \.\. \(2\.000, 3\.000\) overlaps B \(tleaf\) at \(1\.000, 0\.000\) \.\. \(3\.000, 3\.000\)}
refuse overlap_rotated {
    tiler::place {{A tbig 0 0 r0} {B tleaf 4.5 1 r90}}
} {A \(tbig\) at \(0\.000, 0\.000\) \.\. \(4\.000, 3\.000\) overlaps B \(tleaf\) at \(1\.500, 1\.000\) \.\. \(4\.500, 3\.000\)}
accept touching_without_request {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 2 0 r0}}
} {{inst tleaf 0.000 0.000 r0} {inst tleaf 2.000 0.000 r0}}

# ---- abutment asked: a gap or an overlap of 1 nm on each side, an offset
foreach {side a b} {
    right  {0 0}     {2.005 0}
    left   {2.005 0} {0 0}
    top    {0 0}     {0 3.005}
    bottom {0 3.005} {0 0}
} {
    refuse abut_gap_1nm_$side [list tiler::place [list [list A tgap {*}$a r0] [list B tgap {*}$b r0]] -abut [list [list A $side B]]] \
        "A \\(tgap\\) at .* and B \\(tgap\\) at .* do not abut on the $side side of A: gap of 1 nm"
    refuse abut_overlap_1nm_$side [list tiler::place [list [list A tover {*}$a r0] [list B tover {*}$b r0]] -abut [list [list A $side B]]] \
        "A \\(tover\\) at .* and B \\(tover\\) at .* do not abut on the $side side of A: overlap of 1 nm"
}
refuse abut_offset {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 2 0.005 r0}} -abut {{A right B}}
} {do not abut on the right side of A: edges offset along y by 5 nm \(start\) and 5 nm \(end\)}
refuse abut_unequal_edges {
    tiler::place {{A tleaf 0 0 r0} {B tbig 0 3 r0}} -abut {{A top B}}
} {A \(tleaf\) at \(0\.000, 0\.000\) \.\. \(2\.000, 3\.000\) and B \(tbig\) at \(0\.000, 3\.000\) \.\. \(4\.000, 6\.000\) do not abut on the top side of A: edges offset along x by 0 nm \(start\) and 2000 nm \(end\)}
refuse abut_wrong_side {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 2 0 r0}} -abut {{A top B}}
} {do not abut on the top side of A: gap of 0 nm|do not abut on the top side of A: overlap of 3000 nm}
refuse abut_unplaced {
    tiler::place {{A tleaf 0 0 r0}} -abut {{A right C}}
} {abutment request 'A right C' names C, which is not placed}
refuse abut_bad_side {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 2 0 r0}} -abut {{A east B}}
} {side 'east' is not one of left right bottom top}
accept abut_right_mirrored {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 4 0 m90}} -abut {{A right B}}
} {{inst tleaf 0.000 0.000 r0} {inst tleaf 4.000 0.000 m90}}
accept abut_top_mirrored {
    tiler::place {{A tleaf 0 0 r0} {B tleaf 0 6 m0}} -abut {{A top B}}
} {{inst tleaf 0.000 0.000 r0} {inst tleaf 0.000 6.000 m0}}

# ---- unknown cells, bad orientations, off-grid positions, malformed lists
refuse unknown_cell { tiler::place {{A tleaf 0 0 r0} {B nosuch 2 0 r0}} } {B: unknown cell nosuch \(no boundary declared}
refuse bad_orientation_r45 { tiler::place {{A tleaf 0 0 r45}} } {A \(tleaf\): unknown orientation 'r45'}
refuse bad_orientation_MX { tiler::place {{A tleaf 0 0 MX}} } {A \(tleaf\): unknown orientation 'MX'}
refuse off_grid_5nm { tiler::place {{A tleaf 0.003 0 r0}} } {A \(tleaf\) at \(0\.003, 0\.000\) is off the 5 nm placement grid}
refuse off_grid_1nm { tiler::place {{A tleaf 0 0.0004 r0}} } {y of A \(tleaf\) 0\.0004 um is off the 1 nm grid}
refuse not_a_number { tiler::place {{A tleaf 0 zero r0}} } {y of A \(tleaf\) is not a number: 'zero'}
refuse short_entry { tiler::place {{A tleaf 0 0}} } {placement 'A tleaf 0 0' is not \{NAME CELL X Y ORIENT\}}
refuse duplicate_name { tiler::place {{A tleaf 0 0 r0} {A tleaf 4 0 r0}} } {instance name A used twice}
refuse empty_list { tiler::place {} } {empty placement list}
refuse boundary_twice { tiler::boundary tleaf 0 0 1 1 } {boundary of tleaf declared twice}
refuse boundary_empty { lay::cell tz; tiler::boundary tz 0 0 0 1 } {boundary of tz is empty or inverted}

# ---- arrays: mirroring per row and per column, dummies
accept array_2x2_mirror_rows_cols {
    lassign [tiler::array T tleaf 10 20 2 2 -mirror_rows 1 -mirror_cols 1] e r
    tiler::place $e -abut $r
} {{inst tleaf 10.000 20.000 r0} {inst tleaf 14.000 20.000 m90} {inst tleaf 10.000 26.000 m0} {inst tleaf 14.000 26.000 r180}}
accept array_1x3_mirror_rows {
    lassign [tiler::array T tleaf 0 0 1 3 -mirror_rows 1] e r
    tiler::place $e -abut $r
} {{inst tleaf 0.000 0.000 r0} {inst tleaf 0.000 6.000 m0} {inst tleaf 0.000 6.000 r0}}
accept array_3x1_mirror_cols {
    lassign [tiler::array T tleaf 0 0 3 1 -mirror_cols 1] e r
    tiler::place $e -abut $r
} {{inst tleaf 0.000 0.000 r0} {inst tleaf 4.000 0.000 m90} {inst tleaf 4.000 0.000 r0}}
accept array_2x1_r90_mirror_cols {
    lassign [tiler::array T tleaf 0 0 2 1 -orient r90 -mirror_cols 1] e r
    tiler::place $e -abut $r
} {{inst tleaf 3.000 0.000 r90} {inst tleaf 3.000 0.000 m45}}
accept array_3x3_dummy_edge {
    lassign [tiler::array T tleaf 0 0 3 3 -dummy_edge 1 -dummy_cell tdummy] e r
    tiler::place $e -abut $r
} {{inst tdummy 0.000 0.000 r0} {inst tdummy 2.000 0.000 r0} {inst tdummy 4.000 0.000 r0} {inst tdummy 0.000 3.000 r0} {inst tleaf 2.000 3.000 r0} {inst tdummy 4.000 3.000 r0} {inst tdummy 0.000 6.000 r0} {inst tdummy 2.000 6.000 r0} {inst tdummy 4.000 6.000 r0}}
accept array_dummy_slots {
    lassign [tiler::array T tleaf 0 0 2 1 -dummies {{1 0}} -dummy_cell tdummy] e r
    tiler::place $e -abut $r
} {{inst tleaf 0.000 0.000 r0} {inst tdummy 2.000 0.000 r0}}
refuse array_dummy_wrong_size {
    tiler::array T tleaf 0 0 2 2 -dummy_edge 1 -dummy_cell tbig
} {dummy cell tbig \(4\.000 x 3\.000 um\) is not the size of tleaf \(2\.000 x 3\.000 um\)}
refuse array_dummy_no_cell { tiler::array T tleaf 0 0 2 2 -dummies {{0 0}} } {dummy slots asked for without -dummy_cell}
refuse array_dummy_outside { tiler::array T tleaf 0 0 2 2 -dummies {{2 0}} -dummy_cell tdummy } {dummy slot '2 0' is not a slot}
refuse array_bad_orientation { tiler::array T tleaf 0 0 2 2 -orient r45 } {unknown orientation 'r45'}
refuse array_unknown_cell { tiler::array T nosuch 0 0 2 2 } {unknown cell nosuch}
refuse array_overlaps_other {
    lassign [tiler::array T tleaf 0 0 2 1] e r
    tiler::place [concat $e {{X tleaf 3 1 r0}}] -abut $r
} {T_1_0 \(tleaf\) at \(2\.000, 0\.000\) \.\. \(4\.000, 3\.000\) overlaps X \(tleaf\) at \(3\.000, 1\.000\) \.\. \(5\.000, 4\.000\)}

# ---- through the writer: a 2 x 2 array mirrored by row and column, rendered by
#      flow/gds_writer.py; each instance's L corner (leaf point 0.25 0.25) and
#      box read back from the GDS
set name render_mirrored_array
if {[case::wanted $name] && [catch fresh i]} {
    case::report $name 0 "the test leaves could not be made: $i"
} elseif {[case::wanted $name]} {
    set place [file join $work render.place]
    set gds [file join $work render.gds]
    set err ""
    if {[catch {
        $i eval {
            lassign [tiler::array T tleaf 10 20 2 2 -mirror_rows 1 -mirror_cols 1] e r
            tiler::place $e -abut $r
            # only the leaf and the block go to the writer
            set lay::order {tleaf tblock}
        }
        $i eval [list lay::write_place $place tblock]
    } err]} {
        case::report $name 0 "could not write the placement list: $err"
    } else {
        interp delete $i
        lassign [case::run klayout -zz -rd place=$place -rd out=$gds -r [file join [nq::root] flow gds_writer.py]] code out
        set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell("tblock")
for inst in sorted(top.each_inst(), key=lambda i: (i.dcplx_trans.disp.y, i.dcplx_trans.disp.x)):
    p = inst.dcplx_trans * db.DPoint(0.25, 0.25)
    b = inst.dbbox()
    print("%.3f %.3f | %.3f %.3f %.3f %.3f" % (p.x, p.y, b.left, b.bottom, b.right, b.top))
}
        if {$code != 0} {
            case::report $name 0 "gds_writer.py failed (exit $code): $out"
        } elseif {[catch {exec $env(PYTHON_EXE) -c $py $gds 2>@1} got]} {
            case::report $name 0 "could not read $gds back: $got"
        } else {
            # slot (i, j) is the box 10+2i..12+2i, 20+3j..23+3j; the L corner sits at
            # the slot's left (even column) or right (odd, mirrored) and bottom (even
            # row) or top (odd, mirrored) end
            set want [join {
                "10.250 20.250 | 10.000 20.000 12.000 23.000"
                "13.750 20.250 | 12.000 20.000 14.000 23.000"
                "10.250 25.750 | 10.000 23.000 12.000 26.000"
                "13.750 25.750 | 12.000 23.000 14.000 26.000"
            } "\n"]
            set got [string trim $got]
            case::report $name [expr {$got eq $want}] "instances in the GDS:\n$got\nwanted:\n$want"
        }
    }
}

case::finish
