# switch_pair layout: qa and qb of cells/switch_pair/switch_pair.spice, two
# npn13G2 kit PCells side by side sharing their p+ ring, emitters joined by one
# Metal2 strap. Sourced by flow/gds.tcl (lay:: procs); um; origin = r0 PCell
# origin of qa. The slice places it over a cascode unit (qa over the outer
# column, qb over the inner one) and mirrors it for the other half.
#
# The shared emitter e is reached from below at the middle of the strap
# (x = 2.9, over the shared ring), so qa and qb see the same emitter lead.
# Bases go down to the slice's select buses (Metal3): qa's straight to the
# sel bus level y-1.14, qb's on a Metal2 stub to y-1.9. Collectors go up on
# Metal2 to the output tracks the slice draws in Metal3: qa's to y+1.9, qb's
# to y+3.05 (the two tracks that cross over at the slice's axis).
set dev {Nx 1 le 0.9u we 0.07u}  ;# npn13G2 of the netlist: Nx=1 le=0.9u we=0.07u

lay::cell switch_pair

set xa 0.0; set xb 5.8; set y 0.0

lay::npn $xa $y r0 [dict get $dev Nx] [dict get $dev le] [dict get $dev we]   ;# qa
lay::npn $xb $y r0 [dict get $dev Nx] [dict get $dev le] [dict get $dev we]   ;# qb
lay::npn_slot_ring $xa $y
lay::npn_slot_ring $xb $y

# DC: up to 1.5 mA through either device (kit limits, process spec 2.15:
# Metal2..5 2 mA/um, 0.4 mA per via), so the strap is 0.9 um wide and each
# collector takes 4 Via1 and 4 Via2 under 1.52 um of Metal2 and Metal3.

# e: emitter strap between the two emitter pads (Metal2 y -0.785..0.77)
lay::rect Metal2 $xa [expr {$y - 0.25}] $xb [expr {$y + 0.65}]

# bases
lay::cut Via1 $xa [expr {$y - 1.14}]
lay::rect Metal2 [expr {$xa - 0.145}] [expr {$y - 1.61}] [expr {$xa + 0.145}] [expr {$y - 0.995}]
lay::cut Via2 $xa [expr {$y - 1.14}]
lay::box Metal3 $xa [expr {$y - 1.14}] 0.5 0.3
lay::cut Via1 $xb [expr {$y - 1.14}]
lay::rect Metal2 [expr {$xb - 0.145}] [expr {$y - 2.05}] [expr {$xb + 0.145}] [expr {$y - 0.995}]
lay::cut Via2 $xb [expr {$y - 1.9}]
lay::box Metal3 $xb [expr {$y - 1.9}] 0.5 0.3

# collectors: Metal2 up to the output track levels y+1.9 (qa) and y+3.05 (qb);
# the pads start 0.25 above the emitter pad (rule M2.e, 0.24 between wide lines)
foreach {x ytrack} [list $xa 1.9 $xb 3.05] {
    lay::cut_row Via1 $x [expr {$y + 1.13}] 4 0.41
    lay::rect Metal2 [expr {$x - 0.76}] [expr {$y + 1.02}] [expr {$x + 0.76}] [expr {$y + $ytrack + 0.45}]
    lay::cut_row Via2 $x [expr {$y + $ytrack}] 4 0.41
    lay::rect Metal3 [expr {$x - 0.76}] [expr {$y + $ytrack - 0.45}] [expr {$x + 0.76}] [expr {$y + $ytrack + 0.45}]
}

# port labels (the netlist's port names; qa and qb are interchangeable by
# topology alone, the names pin down which is which)
lay::label Metal2.text e     [expr {($xa + $xb) / 2.0}] [expr {$y + 0.19}]
lay::label Metal3.text sel_p $xa [expr {$y - 1.14}]
lay::label Metal3.text sel_n $xb [expr {$y - 1.9}]
lay::label Metal3.text out_a $xa [expr {$y + 1.9}]
lay::label Metal3.text out_b $xb [expr {$y + 3.05}]
lay::label Metal1.text vee   $xa [expr {$y - 2.88}]
