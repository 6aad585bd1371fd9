# vga_slice layout: two cascode units and two switch pairs, mirrored about the
# slice's vertical axis x = 0, the two rppd loads on top, the NMOS tail mirror
# in a closed, contacted p+ guard ring below. Sourced by flow/gds.tcl (lay::
# procs); um.
#
# Floorplan (npn slots on a shared-ring grid, pitch 5.8 x 6.21):
#   y 17.2..19.6   RLn (x -6..-4)           RLp (x 4..6)       vcc bus y 19.3..21.3
#   y 12.42        SWp: qa -8.7  qb -2.9  | SWn: qb 2.9  qa 8.7
#   y 6.21         CUp: qdump    qcas     | CUn: qcas   qdump
#   y 0            CUp: qdc      qin      | CUn: qin    qdc
#   y -9.69..-4.93 NMOS mirror, two rows (Mtail | Mref | Mtail), Mref on x = 0
#
# Routing layers: Metal3 horizontal buses (in, vb2, vctl, sel_n, sel_p, out
# tracks, vcc), Metal2 vertical links, Metal4 risers (tail, vcc) and the one
# out_n bridge of the output crossover. Everything signal-carrying is drawn as
# a mirror pair (proc sym) or as one bus that is its own mirror image; the only
# asymmetric piece is the crossover at the axis (out_p stays in Metal3, out_n
# bridges over it in Metal4); the mirror and its ibias lead sit on the axis.

lay::cell vga_slice

proc sym {layer x1 y1 x2 y2} {  ;# a rectangle and its mirror image about x = 0
    lay::rect $layer $x1 $y1 $x2 $y2
    lay::rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
proc sym_cut {kind x y} { lay::cut $kind $x $y; lay::cut $kind [expr {-$x}] $y }

set Y1 0.0; set Y2 6.21; set Y3 12.42
set XL -12.05; set XR 12.05          ;# slice edge (outer npn pSD)

# --- leaf cells: left half as drawn, right half mirrored at the axis
lay::inst cascode_unit -8.7 $Y1 r0
lay::inst cascode_unit  8.7 $Y1 m90
lay::inst switch_pair  -8.7 $Y3 r0
lay::inst switch_pair   8.7 $Y3 m90

# --- loads: rppd w=2u l=2u (netlist XRLp/XRLn), heads at y 16.77..17.07 (out)
#     and 19.33..19.63 (vcc)
set rppd {w 2u l 2u}
lay::pcell SG13_dev rppd -6.0 17.2 r0 $rppd   ;# on out_n (XRLn)
lay::pcell SG13_dev rppd  6.0 17.2 m90 $rppd  ;# on out_p (XRLp)

# --- the NMOS tail mirror (netlist: Mref w=8u l=0.5u ng=4, Mtail w=80u
#     l=0.5u ng=40, all fingers 2 um). Two rows of 22 fingers, each row
#     Mtail ng=10 | Mref ng=2 | Mtail ng=10 with abutted PCells (shared source
#     strips), Mref on the axis: both devices have their centroid on the axis
#     and at the middle between the rows. The upper row A is r0, the lower row B
#     mirrored (m0) so that the two rows' gates meet in one poly strap between
#     them; their sources face outwards (row A to the vee slab above, row B to a
#     vee bar below). PCell fingers (r0, from the origin x0 y0): S/D Metal1
#     strips 0.16 wide at x0 + 0.07 + 0.88 k, gates 0.5 wide at x0 + 0.34 +
#     0.88 j, Activ y0 .. y0+2, poly y0-0.18 .. y0+2.18. Global strip k = 0..22
#     (sources even, drains odd; k = 11 is Mref's drain), gate j = 0..21.
#     DC: 3 mA tail over 40 fingers, 0.15 mA per drain strip (3 Via1 + 3 Via2).
set ym -6.93                          ;# row A origin (Activ ym .. ym+2)
set gz 0.76                           ;# gate strap zone between the rows
set yB [expr {$ym - $gz}]             ;# row B origin (m0: Activ yB-2 .. yB)
set yc [expr {$ym - $gz / 2.0}]       ;# gate strap centre
set x0 -9.83                          ;# left end of both rows (22 x 0.88 + 0.3 wide)
proc strip_x {k} { expr {$::x0 + 0.15 + 0.88 * $k} }
proc gate_x {j} { expr {$::x0 + 0.59 + 0.88 * $j} }

# one row: y0 its PCell origin, s = +1 (r0, sources up) or -1 (m0, sources down)
proc mirror_row {y0 s} {
    set o [expr {$s > 0 ? "r0" : "m0"}]
    set ry [list apply {{y0 s d} { expr {$y0 + $s * $d} }} $y0 $s]
    lay::pcell SG13_dev nmos $::x0 $y0 $o {w 20u l 0.5u ng 10}                  ;# Mtail
    lay::pcell SG13_dev nmos [expr {$::x0 + 8.8}] $y0 $o {w 4u l 0.5u ng 2}     ;# Mref
    lay::pcell SG13_dev nmos [expr {$::x0 + 10.56}] $y0 $o {w 20u l 0.5u ng 10} ;# Mtail
    # Mtail drains (odd strips but Mref's) up to the tail plate in Metal3
    for {set k 1} {$k < 22} {incr k 2} {
        if {$k == 11} continue
        set xc [strip_x $k]
        lay::rect Metal1 [expr {$xc - 0.145}] [{*}$ry 0.10] [expr {$xc + 0.145}] [{*}$ry 1.90]
        lay::rect Metal2 [expr {$xc - 0.145}] [{*}$ry 0.30] [expr {$xc + 0.145}] [{*}$ry 1.70]
        lay::cut_row Via1 $xc [{*}$ry 1.0] 3 0.55 y
        lay::cut_row Via2 $xc [{*}$ry 1.0] 3 0.55 y
    }
    # sources (even strips) out to a Metal1 strap on the row's outer side
    for {set k 0} {$k <= 22} {incr k 2} {
        set xs [strip_x $k]
        lay::rect Metal1 [expr {$xs - 0.08}] [{*}$ry 1.98] [expr {$xs + 0.08}] [{*}$ry 2.33]
    }
    lay::rect Metal1 [expr {[strip_x 0] - 0.08}] [{*}$ry 2.25] [expr {[strip_x 22] + 0.08}] [{*}$ry 2.75]
    # Mref is diode-connected: its drain strip to the gate strap
    lay::rect Metal1 -0.08 [{*}$ry 0.03] 0.08 [{*}$ry [expr {0.13 - $::gz / 2.0}]]
}
mirror_row $ym 1
mirror_row $yB -1

# gates: one poly strap between the rows joining all 44 fingers, contacted at
# every finger, Metal1 over the contacts
lay::rect GatPoly [expr {[gate_x 0] - 0.25}] [expr {$yB + 0.18}] [expr {[gate_x 21] + 0.25}] [expr {$ym - 0.18}]
for {set j 0} {$j < 22} {incr j} { lay::cut Cont [gate_x $j] $yc }
lay::rect Metal1 [expr {[gate_x 0] - 0.25}] [expr {$yc - 0.13}] [expr {[gate_x 21] + 0.25}] [expr {$yc + 0.13}]

# tail plate (Metal3) over both rows' drains; the Metal4 risers land on it
lay::rect Metal3 [expr {[strip_x 1] - 0.18}] [expr {$yB - 1.80}] [expr {[strip_x 21] + 0.18}] [expr {$ym + 1.80}]

# ibias: from the gate strap on the axis straight down in Metal2 (2 Via1),
# between the two halves of the lower vee bar, out through the guard ring
lay::cut_row Via1 0 $yc 2 0.41
lay::rect Metal2 -0.35 -11.5 0.35 [expr {$yc + 0.15}]

# --- vee: a Metal2 slab from row A's source strap to the npn block's bottom
#     ring; below row B a Metal2 bar in two halves (ibias passes between them)
#     over its source strap and the guard ring's bottom side; Metal2 bars over
#     the ring's sides join the two (row B's 1.65 mA: 0.8 mA per side)
lay::rect Metal2 -11.85 [expr {$ym + 2.25}] 11.85 -2.63
for {set x -11.6} {$x < 11.7} {set x [expr {$x + 0.8}]} { lay::cut Via1 $x -2.88 }
for {set i 0} {$i <= 23} {incr i} { lay::cut Via1 [expr {-9.2 + 0.8 * $i}] [expr {$ym + 2.5}] }
set yr1 [expr {$yB - 3.25}]            ;# guard ring's outer bottom edge
sym Metal2 -11.18 $yr1 -0.95 [expr {$yB - 2.25}]
sym Metal2 -11.18 $yr1 -10.48 [expr {$ym + 2.5}]
for {set i 0} {$i <= 23} {incr i} {
    set x [expr {-9.2 + 0.8 * $i}]
    if {abs($x) < 1.0} continue
    lay::cut Via1 $x [expr {$yB - 2.5}]
    lay::cut Via1 $x [expr {$yr1 + 0.25}]
}

# --- guard ring around the MOSFET group (closed, contacted p+ ring; its top
#     side lies under the vee slab, its bottom side meets row B's source strap
#     under the lower vee bar; all four sides are tied to vee Metal2)
lay::ptap_ring -11.08 $yr1 11.08 -3.43 0.1
for {set i 0} {$i <= 27} {incr i} { lay::cut Via1 [expr {-10.8 + 0.8 * $i}] -3.68 }
for {set y [expr {$yr1 + 1.05}]} {$y < -4.0} {set y [expr {$y + 0.8}]} { sym_cut Via1 -10.83 $y }

# --- tail: Metal4 risers from the two qin emitter pads down to the tail plate
sym Metal4 -3.5 [expr {$ym + 0.2}] -2.3 0.6
foreach dx {-0.41 0 0.41} { foreach dy {-0.41 0 0.41} {
    sym_cut Via3 [expr {-2.9 + $dx}] [expr {$ym + 1.0 + $dy}]
} }

# --- x: Metal2 risers on the column boundary from the cascode units' pads up
#     to the middle of each switch pair's emitter strap (1.5 mA: 1 um wide)
sym Metal2 -6.3 [expr {$Y2 + 1.095}] -5.3 [expr {$Y3 + 0.3}]

# --- buses (Metal3; bias and select lines carry base currents only)
sym Metal3 $XL [expr {$Y1 - 1.29}] -3.4 [expr {$Y1 - 0.99}]            ;# in_p / in_n
lay::rect Metal3 $XL [expr {$Y2 - 1.29}] $XR [expr {$Y2 - 0.99}]       ;# vb2
lay::rect Metal3 $XL [expr {$Y2 + 2.35}] $XR [expr {$Y2 + 2.65}]       ;# vctl
lay::rect Metal3 $XL [expr {$Y3 - 2.05}] $XR [expr {$Y3 - 1.75}]       ;# sel_n
lay::rect Metal3 $XL [expr {$Y3 - 1.29}] $XR [expr {$Y3 - 0.99}]       ;# sel_p

# --- outputs: two Metal3 tracks 0.9 um wide (up to 1.5 mA each), lower ya
#     (collectors of qa) and upper yb (collectors of qb). The netlist wires
#     XSWp out_a (qa) to out_n and XSWn out_a to out_p, so out_n is the lower
#     track on the left and the upper one on the right, out_p its mirror
#     image. They cross at the axis: out_p stays in Metal3, out_n is bridged
#     over it in Metal4 (2 x 2 Via3 at each end). Each load hangs on the lower
#     track of its side: the left rppd is on out_n.
set ya [expr {$Y3 + 1.9}]; set yb [expr {$Y3 + 3.05}]
set hw 0.45
lay::rect Metal3 $XL [expr {$ya - $hw}] -0.75 [expr {$ya + $hw}]       ;# out_n left
lay::rect Metal3 0.75 [expr {$yb - $hw}] 3.66 [expr {$yb + $hw}]       ;# out_n right
foreach d1 {-0.205 0.205} { foreach d2 {-0.205 0.205} {
    lay::cut Via3 [expr {-1.2 + $d1}] [expr {$ya + $d2}]
    lay::cut Via3 [expr {1.2 + $d1}] [expr {$yb + $d2}]
} }
lay::rect Metal4 -1.65 [expr {$ya - $hw}] -0.75 [expr {$yb + $hw}]
lay::rect Metal4 -1.65 [expr {$yb - $hw}] 1.65 [expr {$yb + $hw}]
lay::rect Metal3 -3.66 [expr {$yb - $hw}] 0.45 [expr {$yb + $hw}]      ;# out_p left
lay::rect Metal3 -0.45 [expr {$ya - $hw}] 0.45 [expr {$yb + $hw}]
lay::rect Metal3 -0.45 [expr {$ya - $hw}] $XR [expr {$ya + $hw}]       ;# out_p right
# loads' lower heads (y 16.77..17.07) down to the lower track of their side
set cx {-0.615 -0.205 0.205 0.615}
sym Metal2 -5.76 [expr {$ya - $hw}] -4.24 17.07
foreach dx $cx {
    sym_cut Via1 [expr {-5.0 + $dx}] 16.92
    sym_cut Via2 [expr {-5.0 + $dx}] $ya
}

# --- vcc: 2 um bus on top (3 mA in all), the loads' upper heads (y 19.33..
#     19.63), Metal4 risers (1.52 um) from the qdc collector stacks
lay::rect Metal3 $XL 19.3 $XR 21.3
sym Metal2 -5.76 19.33 -4.24 19.63
foreach dx $cx { sym_cut Via1 [expr {-5.0 + $dx}] 19.48; sym_cut Via2 [expr {-5.0 + $dx}] 19.48 }
sym Metal4 -9.46 [expr {$Y1 + 0.88}] -7.94 21.3
foreach dx {-0.205 0.205} { foreach dy {-0.205 0.205} { sym_cut Via3 [expr {-8.7 + $dx}] [expr {20.3 + $dy}] } }

# --- pins (labels on the metals' text purpose, placed in vga_slice_lvs)
lay::pin vcc   Metal3   0.0   20.3
lay::pin vee   Metal2   0.0   -3.65
lay::pin in_p  Metal3 -11.8   [expr {$Y1 - 1.14}]
lay::pin in_n  Metal3  11.8   [expr {$Y1 - 1.14}]
lay::pin out_n Metal3 -11.8   $ya
lay::pin out_p Metal3  11.8   $ya
lay::pin sel_p Metal3   0.0   [expr {$Y3 - 1.14}]
lay::pin sel_n Metal3   0.0   [expr {$Y3 - 1.9}]
lay::pin vctl  Metal3   0.0   [expr {$Y2 + 2.5}]
lay::pin vb2   Metal3   0.0   [expr {$Y2 - 1.14}]
lay::pin ibias Metal2   0.0   -11.3
