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
#   y -6.93..-4.93 Mtail (centred on x = 0), Mref beside it (x 8.65..10.71)
#
# Routing layers: Metal3 horizontal buses (in, vb2, vctl, sel_n, sel_p, out
# tracks, vcc), Metal2 vertical links, Metal4 risers (tail, vcc) and the one
# out_n bridge of the output crossover. Everything signal-carrying is drawn as
# a mirror pair (proc sym) or as one bus that is its own mirror image; the only
# asymmetric pieces are the crossover at the axis (out_p stays in Metal3,
# out_n bridges over it in Metal4) and the mirror's reference transistor.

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

# --- the NMOS tail mirror: Mtail sg13_lv_nmos w=40u l=0.5u ng=20 centred on
#     the axis, Mref w=4u l=0.5u ng=2 abutting its last source. PCell fingers:
#     S/D Metal1 strips 0.16 wide at x0 + 0.07 + 0.88 k, gates 0.5 wide at
#     x0 + 0.34 + 0.88 j, Activ y0 .. y0+2, poly y0-0.18 .. y0+2.18.
set ym -6.93
set xt -8.95
set xr [expr {$xt + 17.6}]
lay::pcell SG13_dev nmos $xt $ym r0 {w 40u l 0.5u ng 20}   ;# Mtail
lay::pcell SG13_dev nmos $xr $ym r0 {w 4u l 0.5u ng 2}     ;# Mref

# drains of Mtail (odd strips) up to the tail plate in Metal3
for {set k 1} {$k < 20} {incr k 2} {
    set xc [expr {$xt + 0.15 + 0.88 * $k}]
    lay::rect Metal1 [expr {$xc - 0.145}] [expr {$ym + 0.10}] [expr {$xc + 0.145}] [expr {$ym + 1.90}]
    lay::rect Metal2 [expr {$xc - 0.145}] [expr {$ym + 0.30}] [expr {$xc + 0.145}] [expr {$ym + 1.70}]
    lay::cut_row Via1 $xc [expr {$ym + 1.0}] 3 0.55 y
    lay::cut_row Via2 $xc [expr {$ym + 1.0}] 3 0.55 y
}
lay::rect Metal3 -8.1 [expr {$ym + 0.20}] 8.1 [expr {$ym + 1.80}]
# sources (even strips of Mtail, strips 0 and 2 of Mref) up to a Metal1 strap
set xs_list {}
for {set k 0} {$k <= 20} {incr k 2} { lappend xs_list [expr {$xt + 0.15 + 0.88 * $k}] }
lappend xs_list [expr {$xr + 0.15 + 0.88 * 2}]
foreach xs $xs_list {
    lay::rect Metal1 [expr {$xs - 0.08}] [expr {$ym + 1.98}] [expr {$xs + 0.08}] [expr {$ym + 2.33}]
}
lay::rect Metal1 [expr {[lindex $xs_list 0] - 0.08}] [expr {$ym + 2.25}] \
    [expr {[lindex $xs_list end] + 0.08}] [expr {$ym + 2.75}]
for {set x -8.6} {$x < 10.5} {set x [expr {$x + 0.8}]} { lay::cut Via1 $x [expr {$ym + 2.5}] }
# gates: one poly strap under all 22 fingers, contacted at every finger
set gx1 [expr {$xt + 0.34}]; set gx2 [expr {$xr + 0.34 + 0.88 + 0.5}]
lay::rect GatPoly $gx1 [expr {$ym - 0.53}] $gx2 [expr {$ym - 0.18}]
for {set j 0} {$j < 20} {incr j} { lay::cut Cont [expr {$xt + 0.59 + 0.88 * $j}] [expr {$ym - 0.38}] }
for {set j 0} {$j < 2} {incr j}  { lay::cut Cont [expr {$xr + 0.59 + 0.88 * $j}] [expr {$ym - 0.38}] }
lay::rect Metal1 $gx1 [expr {$ym - 0.51}] 10.8 [expr {$ym - 0.25}]
# Mref is diode-connected: its drain strip down to the gate strap
set xd [expr {$xr + 0.15 + 0.88}]
lay::rect Metal1 [expr {$xd - 0.08}] [expr {$ym - 0.27}] [expr {$xd + 0.08}] [expr {$ym + 0.03}]
# ibias out through the bottom of the guard ring in Metal2
lay::cut_row Via1 10.205 [expr {$ym - 0.38}] 2 0.41
lay::rect Metal2 9.85 -9.0 10.56 [expr {$ym - 0.23}]

# --- vee: a Metal2 slab from the sources' strap to the npn block's bottom ring
lay::rect Metal2 -11.85 [expr {$ym + 2.25}] 11.85 -2.63
for {set x -11.6} {$x < 11.7} {set x [expr {$x + 0.8}]} { lay::cut Via1 $x -2.88 }

# --- guard ring around the MOSFET group (closed, contacted p+ ring; its top
#     side lies under the vee slab and is tied to it)
lay::ptap_ring -10.05 -8.43 11.81 -3.43 0.1
for {set x -9.8} {$x < 11.6} {set x [expr {$x + 0.8}]} { lay::cut Via1 $x -3.68 }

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
lay::pin ibias Metal2  10.205 -8.8
