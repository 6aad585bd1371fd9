# run.tcl: cases of the placement check against the printed map (flow/mapcheck.tcl, flow/mapcheck.py)
# on the real dac8: its GDS and LVS database (copied from build/dac8, made by the gds and lvs steps
# when absent) with the real map, and with inputs that are missing, garbled or do not fit. Each case
# names the verdict it wants: exit 0 with "mapcheck: PASS" and a table of 0 mismatches, or exit 1 with
# the message that names the fault and no table (a crash, a missing tool or a Tcl error is never a
# catch: the message must be the step's own). A unit wired into another group than the map puts at
# its place is the planted fault dac_map_swap (tests/faults), on a real layout.
#   tclsh tests/cases/mapcheck/run.tcl [case ...]
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set design dac8
set step [file join [nq::root] flow mapcheck.tcl]
set work [file join [nq::root] build tests mapcheck]
file delete -force $work
file mkdir $work
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# the real inputs, copied (another run may rewrite build/dac8 while a case reads them)
set gds0 [file join [nq::build $design] gds $design.gds]
set db0 [file join [nq::build $design] lvs $design.lvsdb]
if {![file exists $gds0]} { exec tclsh [file join [nq::root] flow gds.tcl] $design 2>@1 }
if {![file exists $db0]} { catch {exec tclsh [file join [nq::root] flow lvs.tcl] $design 2>@1} }
set gds [file join $work $design.gds]
set db [file join $work $design.lvsdb]
file copy -force $gds0 $gds
file copy -force $db0 $db
set map0 [nq::slurp [file join [nq::celldir $design] map.txt]]
set table [file join [nq::results $design] mapcheck.tsv]

proc write {name text} {
    set f [file join $::work $name]
    nq::spit $f $text
    return $f
}
# the map's lines between 'map' and 'end' (top row first) edited by script (a list of lines -> list)
proc map_edit {name script} {
    set lines [split $::map0 "\n"]
    set a [lsearch -exact $lines map]; set b [lsearch -exact $lines end]
    set rows [lrange $lines $a+1 $b-1]
    set rows [apply [list rows $script] $rows]
    return [write $name [join [concat [lrange $lines 0 $a] $rows [lrange $lines $b end]] "\n"]]
}

# run the step on the inputs; want: pass, or a regexp of its error message
proc check_case {name want args} {
    file delete $::table
    lassign [case::run tclsh $::step $::design {*}$args] code out
    if {$want eq "pass"} {
        set ok [expr {$code == 0 && [regexp -line {^mapcheck: PASS, 342 units where the map puts them$} $out]
                      && [file exists $::table] && [dict get [case::table $::table] map_mismatch] == 0}]
        case::report $name $ok "exit $code, wanted 0 and a PASS with a table of 0 mismatches: [string range $out end-300 end]"
    } else {
        set ok [expr {$code == 1 && [regexp -line -- $want $out] && ![file exists $::table]}]
        case::report $name $ok "exit $code, wanted 1, /$want/ and no table: [string range $out end-300 end]"
    }
}

set map [write map.txt $map0]
if {[case::wanted real]} { check_case real pass --gds $gds --lvsdb $db --map $map }
if {[case::wanted map_row_short]} {
    # one row one code short
    check_case map_row_short {rows of different length} --gds $gds --lvsdb $db \
        --map [map_edit short.txt {lreplace $rows 3 3 [lrange [lindex $rows 3] 0 end-1]}]
}
if {[case::wanted map_row_missing]} {
    # the top row (the replica) left out: the layout's grid has one row more than the map
    check_case map_row_missing {on 18 columns and 19 rows; the map has 18 x 18} --gds $gds --lvsdb $db \
        --map [map_edit missing.txt {lrange $rows 1 end}]
}
if {[case::wanted map_no_end]} {
    check_case map_no_end {needs a 'leaf' line and a 'map' ... 'end' block} --gds $gds --lvsdb $db \
        --map [write no_end.txt [string map {"\nend\n" "\n"} $map0]]
}
if {[case::wanted map_no_leaf]} {
    check_case map_no_leaf {needs a 'leaf' line} --gds $gds --lvsdb $db \
        --map [write no_leaf.txt [regsub -line {^leaf .*$} $map0 ""]]
}
if {[case::wanted map_wrong_prefix]} {
    # the schematic's instances are XU<row>_<column>: a map that says XV names none of them
    check_case map_wrong_prefix {is not named V<row>_<column>} --gds $gds --lvsdb $db \
        --map [write prefix.txt [regsub -line {^leaf dac_unit U$} $map0 "leaf dac_unit V"]]
}
if {[case::wanted map_wrong_leaf]} {
    check_case map_wrong_leaf {has no cell nokit_unit} --gds $gds --lvsdb $db \
        --map [write leaf.txt [regsub -line {^leaf dac_unit U$} $map0 "leaf nokit_unit U"]]
}
if {[case::wanted lvsdb_missing]} {
    check_case lvsdb_missing {mapcheck input \(lvsdb\)} --gds $gds --lvsdb [file join $work none.lvsdb] --map $map
}
if {[case::wanted lvsdb_truncated]} {
    set t [nq::slurp $db]
    check_case lvsdb_truncated {did not judge the placement} --gds $gds \
        --lvsdb [write truncated.lvsdb [string range $t 0 [expr {[string length $t] / 2}]]] --map $map
}
if {[case::wanted gds_missing]} {
    check_case gds_missing {mapcheck input \(gds\)} --gds [file join $work none.gds] --lvsdb $db --map $map
}
if {[case::wanted gds_other_design]} {
    # a layout without the leaf cell (vga_slice's)
    set other [file join [nq::build vga_slice] gds vga_slice.gds]
    if {![file exists $other]} { exec tclsh [file join [nq::root] flow gds.tcl] vga_slice 2>@1 }
    check_case gds_other_design {has no cell dac_unit} --gds $other --lvsdb $db --map $map
}
if {[case::wanted no_map]} {
    # a design without a map: nothing to check, and no table (the block row that wants one fails)
    file delete $table
    lassign [case::run tclsh $step $design --gds $gds --lvsdb $db --map [file join $work none.txt]] code out
    case::report no_map [expr {$code == 0 && [string match "*nothing to check*" $out] && ![file exists $table]}] \
        "exit $code, wanted 0, 'nothing to check' and no table: $out"
}
# leave the real table as the flow's run made it
catch {exec tclsh $step $design 2>@1}
case::finish
