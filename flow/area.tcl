# area.tcl: bounding box of the design's layout cell, from the GDS.
#   tclsh flow/area.tcl <design> [--gds PATH]
# Writes results/area.tsv (width_um, height_um). Exit 1 on a missing GDS, a
# missing cell or an empty box.
source [file join [file dirname [info script]] lib common.tcl]

if {[llength $argv] < 1} { nq::die "usage: tclsh flow/area.tcl <design> \[--gds PATH\]" }
set design [lindex $argv 0]
set gds [file join [nq::build $design] gds $design.gds]
if {[lindex $argv 1] eq "--gds"} { set gds [lindex $argv 2] }
# the result of an earlier run never survives this one's failure
file delete [file join [nq::results $design] area.tsv]
if {[catch {nq::need_file $gds "GDS"} e]} { nq::die $e }
if {![info exists ::env(PYTHON_EXE)]} { nq::die "PYTHON_EXE is not set (a Python with the klayout module)" }

# KLayout reads the box; the numbers come back as one line "width height".
set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
c = ly.cell(sys.argv[2])
if c is None: sys.exit("no cell " + sys.argv[2])
b = c.dbbox()
if b.empty() or b.width() <= 0 or b.height() <= 0: sys.exit("empty cell " + sys.argv[2])
print("%.3f %.3f" % (b.width(), b.height()))
}
if {[catch {exec $::env(PYTHON_EXE) -c $py $gds $design 2>@1} out]} { nq::die "area: $out" }
set out [lindex [split [string trim $out] \n] end]
if {![regexp {^([0-9.]+) ([0-9.]+)$} $out -> w h]} { nq::die "area: unparsed output '$out'" }
nq::write_meas [file join [nq::results $design] area.tsv] [list \
    [list layout - - - - width_um $w] [list layout - - - - height_um $h]]
puts [format "area of %s: %.2f x %.2f um = %.0f um2" $design $w $h [expr {$w * $h}]]
