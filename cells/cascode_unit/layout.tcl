# cascode_unit layout: the four npn13G2 of cells/cascode_unit/cascode_unit.spice
# in a 2 x 2 block of kit PCells whose p+ rings are shared.
# Sourced by flow/gds.tcl (lay:: procs). Coordinates in um; the origin is the
# r0 PCell origin of the outer-column, lower-row device. The slice places this
# cell as the left half and mirrors it (m90) for the right half, so "outer"
# (x = 0) is away from the slice's axis and "inner" (x = 5.8) next to it.
#
#   row 2 (y = 6.21):  qdump (r180)   qcas
#   row 1 (y = 0):     qdc            qin
#
# Terminal pads of the r0 PCell (from the instance origin): C Metal1
# y 1.01..1.25 (|x| <= 0.925); B Metal1 y -1.26..-1.02 (|x| <= 0.975);
# E Metal1+Metal2 y -0.785..0.77, Metal2 |x| <= 0.925. qdump is turned r180 so
# that its collector faces qdc's emitter below it; an r180 instance 0.45 higher
# puts its ring on the same grid (ring y -3.13..3.58 about the slot origin).
#
# Metal use: Metal2 runs vertical links and the c1 strap, Metal3 carries the
# slice's horizontal buses (the landing pads here), Metal4 the tail and vcc
# risers. Via landing pads keep 0.05 endcap on vias and the kit's minimum
# areas (Metal2/Metal3 0.144 um2).
set dev {Nx 1 le 0.9u we 0.07u}  ;# npn13G2 of the netlist: Nx=1 le=0.9u we=0.07u

lay::cell cascode_unit

set xo 0.0;  set xi 5.8      ;# outer and inner column
set y1 0.0;  set y2 6.21     ;# lower and upper row

# devices
lay::npn $xo $y1 r0 [dict get $dev Nx] [dict get $dev le] [dict get $dev we]           ;# qdc
lay::npn $xi $y1 r0 [dict get $dev Nx] [dict get $dev le] [dict get $dev we]           ;# qin
lay::npn $xo [expr {$y2 + 0.45}] r180 [dict get $dev Nx] [dict get $dev le] [dict get $dev we] ;# qdump
lay::npn $xi $y2 r0 [dict get $dev Nx] [dict get $dev le] [dict get $dev we]           ;# qcas

# contacted rings (vee): the PCell draws the p+ Activ ring only
foreach x [list $xo $xi] { foreach y [list $y1 $y2] { lay::npn_slot_ring $x $y } }

# DC currents: up to 1.5 mA flows through each collector and emitter path
# (tail 3 mA split over the two sides). Kit limits (process spec 2.15): Metal2
# to Metal5 2 mA/um, 0.4 mA per Via1..Via4, so every such path has >= 4 vias per
# level and >= 0.9 um of metal. A collector pad takes 4 Via1 in a row (x
# +-0.205, +-0.615) under a 1.52 um Metal2 pad; that pad keeps 0.25 um from the
# emitter pad's Metal2 (rule M2.e: 0.24 between wide lines running > 1 um).
set cvia {4 0.41}

# --- c1: qin collector -> qcas emitter (Metal2 riser up the inner column,
#     kept right of centre to leave room for qcas's base stack)
lay::cut_row Via1 $xi [expr {$y1 + 1.13}] {*}$cvia
lay::rect Metal2 [expr {$xi - 0.76}] [expr {$y1 + 1.02}] [expr {$xi + 0.76}] [expr {$y1 + 1.50}]
lay::rect Metal2 [expr {$xi - 0.20}] [expr {$y1 + 1.02}] [expr {$xi + 0.76}] [expr {$y2 - 0.70}]
# --- c1: qcas emitter <-> qdump emitter (Metal2 strap across the shared ring;
#     qdump's r180 emitter pad spans y2+0.45-0.77 .. y2+0.45+0.785)
lay::rect Metal2 $xo [expr {$y2 - 0.25}] $xi [expr {$y2 + 0.65}]

# --- d: qdump collector (r180: y2+0.45-1.25 .. -1.01) -> qdc emitter, by a
#     Metal2 riser on the inner side of the outer column that enters qdc's
#     emitter pad from the side (qdc's collector pad above it is vcc)
set yc_dump [expr {$y2 + 0.45 - 1.13}]
lay::cut_row Via1 $xo $yc_dump {*}$cvia
lay::rect Metal2 [expr {$xo - 0.76}] [expr {$yc_dump - 0.33}] [expr {$xo + 1.90}] [expr {$y2 + 0.45 - 0.77 - 0.24}]
lay::rect Metal2 [expr {$xo + 1.00}] [expr {$y1 - 0.30}] [expr {$xo + 1.90}] [expr {$yc_dump - 0.10}]
lay::rect Metal2 [expr {$xo + 0.50}] [expr {$y1 - 0.30}] [expr {$xo + 1.90}] [expr {$y1 + 0.77}]

# --- vcc: qdc base tied to its collector in Metal1 on the outer side (base
#     current only) ...
lay::rect Metal1 [expr {$xo - 1.50}] [expr {$y1 - 1.26}] [expr {$xo - 1.20}] [expr {$y1 + 1.25}]
lay::rect Metal1 [expr {$xo - 1.50}] [expr {$y1 - 1.26}] [expr {$xo - 0.975}] [expr {$y1 - 1.02}]
lay::rect Metal1 [expr {$xo - 1.50}] [expr {$y1 + 1.01}] [expr {$xo - 0.925}] [expr {$y1 + 1.25}]
# ... and the collector lifted to a Metal4 pad (the slice's vcc riser)
set xv $xo; set yv [expr {$y1 + 1.13}]
lay::cut_row Via1 $xv $yv {*}$cvia
lay::cut_row Via2 $xv $yv {*}$cvia
lay::cut_row Via3 $xv $yv {*}$cvia
lay::rect Metal2 [expr {$xv - 0.76}] [expr {$y1 + 1.02}] [expr {$xv + 0.76}] [expr {$y1 + 1.40}]
lay::rect Metal3 [expr {$xv - 0.76}] [expr {$y1 + 0.88}] [expr {$xv + 0.76}] [expr {$y1 + 1.40}]
lay::rect Metal4 [expr {$xv - 0.76}] [expr {$y1 + 0.88}] [expr {$xv + 0.76}] [expr {$y1 + 1.40}]

# --- vctl: qdump base (r180: y2+0.45+1.02 .. +1.26) up to the vctl bus (y2+2.5)
set yb_dump [expr {$y2 + 0.45 + 1.15}]
lay::cut Via1 $xo $yb_dump
lay::rect Metal2 [expr {$xo - 0.145}] [expr {$yb_dump - 0.145}] [expr {$xo + 0.145}] [expr {$y2 + 2.75}]
lay::cut Via2 $xo [expr {$y2 + 2.5}]
lay::box Metal3 $xo [expr {$y2 + 2.5}] 0.5 0.3

# --- vb2: qcas base, via stack left of the c1 riser, to the vb2 bus (y2-1.14)
set xb [expr {$xi - 0.75}]; set yb [expr {$y2 - 1.14}]
lay::cut Via1 $xb $yb
lay::rect Metal2 [expr {$xb - 0.145}] [expr {$yb - 0.47}] [expr {$xb + 0.145}] [expr {$yb + 0.145}]
lay::cut Via2 $xb $yb
lay::box Metal3 $xb $yb 0.5 0.3

# --- x: qcas collector, a Metal3 jog to the column boundary, down there to a
#     Metal2 pad (the slice's x riser to the switch pair starts on it; its
#     2 x 2 Via2 sit high enough to keep the riser clear of the c1 strap)
set yx [expr {$y2 + 1.13}]
set xbnd [expr {($xo + $xi) / 2.0}]
lay::cut_row Via1 $xi $yx {*}$cvia
lay::cut_row Via2 $xi $yx {*}$cvia
lay::rect Metal2 [expr {$xi - 0.76}] [expr {$y2 + 0.77 + 0.25}] [expr {$xi + 0.76}] [expr {$yx + 0.30}]
lay::rect Metal3 [expr {$xbnd - 0.50}] [expr {$y2 + 0.89}] [expr {$xi + 0.76}] [expr {$y2 + 1.80}]
foreach dy {1.24 1.65} { lay::cut_row Via2 $xbnd [expr {$y2 + $dy}] 2 0.41 }
lay::rect Metal2 [expr {$xbnd - 0.50}] [expr {$y2 + 1.095}] [expr {$xbnd + 0.50}] [expr {$y2 + 1.80}]

# --- in: qin base, via stack on the outer side of the pad, to the in bus (y1-1.14)
set xb [expr {$xi - 0.75}]; set yb [expr {$y1 - 1.14}]
lay::cut Via1 $xb $yb
lay::rect Metal2 [expr {$xb - 0.145}] [expr {$yb - 0.47}] [expr {$xb + 0.145}] [expr {$yb + 0.145}]
lay::cut Via2 $xb $yb
lay::box Metal3 $xb $yb 0.5 0.3

# --- tail: qin emitter pad up to a Metal4 pad (3 x 3 Via2 and Via3)
foreach dy {-0.41 0 0.41} {
    lay::cut_row Via2 $xi [expr {$y1 + $dy}] 3 0.41
    lay::cut_row Via3 $xi [expr {$y1 + $dy}] 3 0.41
}
lay::box Metal3 $xi $y1 1.2 1.2
lay::box Metal4 $xi $y1 1.2 1.2

# port labels (the netlist's port names; they let LVS pair this cell's pins
# by name as well as by topology)
lay::label Metal2.text x    $xbnd $yx
lay::label Metal3.text in   [expr {$xi - 0.75}] [expr {$y1 - 1.14}]
lay::label Metal4.text tail $xi $y1
lay::label Metal3.text vb2  [expr {$xi - 0.75}] [expr {$y2 - 1.14}]
lay::label Metal3.text vctl $xo [expr {$y2 + 2.5}]
lay::label Metal4.text vcc  $xv $yv
lay::label Metal1.text vee  $xo [expr {$y1 - 2.88}]
