# run.tcl: cases of nq::pex_in_schematic_order (flow/pex.tcl), which puts the extracted
# netlist's kit devices in the order of their schematic partners so that a Monte Carlo
# draw per instance falls on the same device whatever order the extraction wrote.
#   tclsh tests/cases/pex_order/run.tcl
source [file join [file dirname [info script]] .. .. lib cases.tcl]
source [file join [nq::root] flow pex.tcl]
set dir [file join [nq::build tests] pex_order]
file delete -force $dir; file mkdir $dir

set net [join {
    {* header}
    {.subckt blk a b vee}
    {X$3 a n1 vee rppd w=6e-06 l=4.355e-06 m=1}
    {C1 a vee 1f}
    {X$1 n1 b cap_cmim w=5e-06 l=5e-06 m=1}
    {X$2 b vee vee rppd w=6e-06 l=4.355e-06 m=1}
    {X$9 a b vee vee sg13_lv_nmos w=1u l=1u}
    {C2 b vee 2f}
    {.ends blk}
} \n]
proc pairs {name text} { set p [file join $::dir $name.tsv]; nq::spit $p $text; return $p }

# two extractions of one layout, devices written in different orders, give one order
set p1 [pairs p1 "X\$3\tS1.R0\nX\$1\tS1.C0\nX\$2\tS0.R1\n"]
set got [nq::pex_in_schematic_order $net $p1]
set want [join {
    {* header}
    {.subckt blk a b vee}
    {X$2 b vee vee rppd w=6e-06 l=4.355e-06 m=1}
    {X$1 n1 b cap_cmim w=5e-06 l=5e-06 m=1}
    {X$3 a n1 vee rppd w=6e-06 l=4.355e-06 m=1}
    {C1 a vee 1f}
    {X$9 a b vee vee sg13_lv_nmos w=1u l=1u}
    {C2 b vee 2f}
    {.ends blk}
} \n]
case::report paired_first_in_schematic_order [expr {$got eq "$want\n"}] "got:\n$got"
set lines_in [lsort [split [string trim $net] \n]]
set lines_out [lsort [split [string trim $got] \n]]
case::report no_line_added_or_lost [expr {$lines_in eq $lines_out}] "lines differ"
# the same devices named otherwise (another extraction): the same schematic order
set net2 [string map {X$3 X$7 X$1 X$8 X$2 X$6} $net]
set p2 [pairs p2 "X\$7\tS1.R0\nX\$8\tS1.C0\nX\$6\tS0.R1\n"]
set got2 [nq::pex_in_schematic_order $net2 $p2]
set order2 [lmap l [split $got2 \n] { expr {[string match X* $l] ? [lindex $l 1] : [continue]} }]
set order1 [lmap l [split $got \n] { expr {[string match X* $l] ? [lindex $l 1] : [continue]} }]
case::report renamed_devices_same_order [expr {$order1 eq $order2}] "$order1 / $order2"
# a pairs line naming a device the netlist does not have, and a garbled line, are errors
set bad [pairs bad "X\$3\tS1.R0\nX\$44\tS1.C9\n"]
set c [catch {nq::pex_in_schematic_order $net $bad} err]
case::report unknown_device_is_an_error [expr {$c && [string match "*paired devices not in the netlist: X\$44*" $err]}] $err
set garbled [pairs garbled "X\$3 S1.R0\n"]
set c [catch {nq::pex_in_schematic_order $net $garbled} err]
case::report garbled_pairs_line_is_an_error [expr {$c && [string match "*garbled line*" $err]}] $err
case::finish
