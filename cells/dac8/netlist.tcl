# netlist.tcl: write the DAC array's schematic, cells/dac8/dac8.spice, from its map
# (cells/dac8/map.txt) and the decoder rule of cells/dac8/plan.tcl.
#   tclsh cells/dac8/netlist.tcl [OUT]      (default: cells/dac8/dac8.spice)
# The netlist is committed; tests/test_dac8_netlist.tcl fails when it is not what this script
# writes from the committed map, so the schematic, the layout and the printed map cannot drift.
set here [file dirname [file normalize [info script]]]
source [file join $here plan.tcl]

proc dac8_netlist {mapfile} {
    set map [plan::read_map $mapfile]
    set dec [plan::decoder $map]
    set nrows [dict get $map nrows]
    set ncols [dict get $map ncols]
    set o {}
    lappend o "* dac8: one 8-bit current-steering DAC array (segmented 4 + 4), written by"
    lappend o "* cells/dac8/netlist.tcl from cells/dac8/map.txt; do not edit by hand."
    lappend o "*"
    lappend o "* Units (cells/dac_unit, 5 uA each at iref = 80 uA into the 16 replica units): the"
    lappend o "* four MSBs b7..b4 switch 15 unary segments of 16 units, b3..b0 binary groups of 8, 4, 2"
    lappend o "* and 1 units, one keep-alive unit on each output: iout = (code + 1) LSB, iout_b ="
    lappend o "* (256 - code) LSB. Each row of the array has its own row decoder (cells/dac_rowdec)"
    lappend o "* on the 1.2 V logic supply vdig; the bias replica's rows hold the predecoder."
    lappend o "* Output cascodes: one npn13G2 on each output, base on vcb, so that every MOSFET sits"
    lappend o "* below its emitter (the outputs sit at the steering interface's replica emitters,"
    lappend o "* about 1.6 to 1.8 V, above the MOS cards' 1.6 V VDB)."
    lappend o "* iref is the reference input and the units' gate line (the replica is diode-connected)."
    lappend o "* Needs cells/dac_unit/dac_unit.spice and cells/dac_rowdec/dac_rowdec.spice."
    lappend o "* Ports: iout iout_b b0 b1 b2 b3 b4 b5 b6 b7 iref vcb vdig vee   (vee = substrate)"
    lappend o ".subckt dac8 iout iout_b b0 b1 b2 b3 b4 b5 b6 b7 iref vcb vdig vee"
    lappend o "XQa iout vcb na vee npn13G2 Nx=1 le=0.9u we=0.07u"
    lappend o "XQb iout_b vcb nb vee npn13G2 Nx=1 le=0.9u we=0.07u"
    lappend o "* row decoders (rows from the bottom of the map; slot 0 then slot 1)"
    foreach j [lsort -integer [dict keys [dict get $dec slots]]] {
        set pins {}
        foreach s {0 1} { lappend pins {*}[plan::leaf_inputs $dec $j $s] {*}[plan::leaf_outputs $dec $j $s] }
        lappend o [format "XD%02d %s vdig vee dac_rowdec" $j [join $pins " "]]
    }
    lappend o "* units, XU<row>_<column> (iout iout_b sw sw_b vbn vee sub)"
    for {set j 0} {$j < $nrows} {incr j} {
        for {set i 0} {$i < $ncols} {incr i} {
            lappend o [format "XU%02d_%02d %s iref vee vee dac_unit" $j $i [join [plan::unit_nets $map $dec $j $i] " "]]
        }
    }
    lappend o ".ends dac8"
    return [join $o "\n"]\n
}

if {[info exists argv0] && [file tail $argv0] eq "netlist.tcl"} {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $here dac8.spice]}]
    set f [open $out w]; puts -nonewline $f [dac8_netlist [file join $here map.txt]]; close $f
    puts "wrote $out"
}
