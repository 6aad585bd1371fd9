# dac_unit layout: the unit cell of the DAC's current-steering array
# (cells/dac_unit/dac_unit.spice: Ms the 1/2 um current source, Ma and Mb its
# 0.5/0.13 um steering switches). Sourced by flow/gds.tcl (lay:: procs); um,
# r0, origin at the lower left corner of the placement boundary. The array
# abuts copies in columns and alternates rows r0 / m0, so everything that
# must run on along a row reaches both side edges and the rails that two
# rows share sit on the top and bottom edges.
#
#   y 4.28..4.48   iout line (Metal1; with the mirrored row above 0.4 wide)
#   y 2.995..4.315 Mb (lower) and Ma (upper) stacked on one Activ, r90
#                  (gates horizontal), sharing their middle strip (x)
#   y 3.045..3.245 iout_b line (Metal1) laid over Mb's drain strip
#   y 0.105..2.785 Ms, r90 (its 2 um length vertical), drain strip on top
#   y 0.445..2.445 vbn: Ms's gate as a full-width GatPoly stripe
#   y 0.00..0.30   vee rail (Metal1; with the mirrored row below 0.6 wide)
#
# Why this arrangement: the height left above Ms (4.28 - 2.715) does not hold
# a side-by-side switch pair whose gate contacts need a band of their own
# (0.18 + 0.16 + 0.18 um of Metal1 spacing and pad) between the switches and
# the iout_b line. Stacking the switches vertically puts Mb's drain strip
# under the iout_b line itself and Ma's drain strip next to the iout line,
# and moves both gate contacts sideways into the free width on either side
# of the 0.5 um wide Activ.
#
# Every Activ stays 0.105 um inside the top and bottom edges (half of rule
# Act.b, 0.21), so the mirrored rows' Activ never merge across the edge and
# every device's diffusion stays inside its own instance.
#
# No substrate tap: the array's guard ring ties the substrate to vee. In the
# kit's hierarchical (deep) LVS the cell's own p-well is then a net of its
# own, so the extracted dac_unit has a seventh pin (the bulk) that only the
# parent joins to vee; the array's LVS has to account for that.
#
# DC: 5 uA per unit; a row segment of the iout / iout_b lines carries at most
# about 160 uA, on 0.2 um of Metal1 (0.4 um where two rows share iout).

lay::cell dac_unit
tiler::boundary dac_unit 0 0 2.20 4.48

set W 2.20
set H 4.48
set xc [expr {$W / 2.0}]          ;# cell axis: Ms and the switch stack are centred on it

# --- Ms: nmos w=1u l=2u turned r90. From its origin X Y the r90 PCell has
#     Activ X-1..X, Y..Y+2.68; gate poly X-1.18..X+0.18, Y+0.34..Y+2.34;
#     source strip (Metal1, 3 contacts) Y+0.07..0.23, drain strip
#     Y+2.45..2.61, both X-1..X.
set msX [expr {$xc + 0.5}]
set msY 0.105
lay::pcell SG13_dev nmos $msX $msY r90 {w 1u l 2u ng 1}
set ms_d [expr {$msY + 2.45}]     ;# drain strip bottom (2.555); top 2.715

# vbn: the gate as one GatPoly stripe over the full width, the PCell's own
# y range, so that a row of units forms one continuous gate line
lay::rect GatPoly 0 [expr {$msY + 0.34}] $W [expr {$msY + 2.34}]

# vee rail; Ms's source strip (0.175..0.335) lies on it
lay::rect Metal1 0 0 $W 0.30

# --- switches: nmos w=0.5u l=0.13u, r90, one above the other on the axis.
#     From the origin X Y (r90): Activ X-0.5..X, Y..Y+0.81; strips (0.16,
#     X-0.5..X) at Y+0.07..0.23 and Y+0.58..0.74; gate poly X-0.68..X+0.18,
#     Y+0.34..0.47. Ma sits 0.51 above Mb so that Mb's upper and Ma's lower
#     strip coincide (the shared source x).
set swX [expr {$xc + 0.25}]
set mbY 2.995                     ;# 0.21 (Act.b) above Ms's Activ
set maY [expr {$mbY + 0.51}]
lay::pcell SG13_dev nmos $swX $mbY r90 {w 0.5u l 0.13u ng 1}   ;# Mb
lay::pcell SG13_dev nmos $swX $maY r90 {w 0.5u l 0.13u ng 1}   ;# Ma
set ax1 [expr {$swX - 0.5}]       ;# switch Activ x: 0.85..1.35
set ax2 $swX
set mb_g [expr {$mbY + 0.405}]    ;# gate centres: Mb 3.40, Ma 3.91
set ma_g [expr {$maY + 0.405}]
set x_s  [expr {$mbY + 0.66}]     ;# shared strip centre 3.655
set ma_d [expr {$maY + 0.66}]     ;# Ma's drain strip centre 4.165

# iout_b line over Mb's drain strip (3.065..3.225), which it contacts that way
set yb1 [expr {$mbY + 0.05}]
set yb2 [expr {$mbY + 0.25}]
lay::rect Metal1 0 $yb1 $W $yb2

# iout line; Ma's drain strip (top 4.245) joins it
lay::rect Metal1 0 4.28 $W $H
lay::rect Metal1 $ax1 [expr {$ma_d - 0.08}] $ax2 4.28

# --- x: Ms's drain to the shared switch source, one Via1 at each end and a
#     Metal2 jumper on the axis across the iout_b line. The Via1 pads widen
#     the 0.16 strips to 0.21 (rule V1.c): Ms's strip downwards only, so that
#     the iout_b line keeps its 0.18 space above the strip.
set yv_ms [expr {$ms_d + 0.055}]  ;# 2.61: via 2.515..2.705 in the pad 2.505..2.715
lay::rect Metal1 [expr {$msX - 1.0}] [expr {$yv_ms - 0.105}] $msX [expr {$ms_d + 0.16}]
lay::cut Via1 $xc $yv_ms
lay::rect Metal1 $ax1 [expr {$x_s - 0.105}] $ax2 [expr {$x_s + 0.105}]
lay::cut Via1 $xc $x_s
lay::rect Metal2 [expr {$xc - 0.10}] [expr {$yv_ms - 0.145}] [expr {$xc + 0.10}] [expr {$x_s + 0.145}]

# --- switch gates: each gate's poly runs out sideways to a contact pad
#     (Mb's to the left, Ma's to the right), Cont and Via1 stacked on one
#     Metal1 pad under the gate's Metal2 stub. Pad placement: the Cont keeps
#     >= 0.14 from Activ (Cnt.e), the poly pads >= 0.18 from the other gate's
#     poly (Gat.b), the Metal1 pads >= 0.18 from the iout_b line, the strips
#     and the iout line; Metal1 pads 0.29 x 0.32 for the minimum area (M1.d).
#     The stubs are mirror images about the axis, 0.72 from it.
set xs_b [expr {$xc - 0.72}]      ;# sw_b stub (Mb): x 0.38
set xs_a [expr {$xc + 0.72}]      ;# sw stub (Ma): x 1.82
set yp_b [expr {$yb2 + 0.18 + 0.125}]  ;# Mb pad centre 3.55 (Metal1 from 3.445)
set yp_a [expr {4.28 - 0.265 - 0.105}] ;# Ma pad centre 3.91 (Metal1 up to 4.015)
foreach {xs yp yg xg} [list $xs_b $yp_b $mb_g [expr {$ax1 - 0.18}] \
                          $xs_a $yp_a $ma_g [expr {$ax2 + 0.18}]] {
    # poly from the PCell's gate end (0.18 beyond Activ) out to the pad
    lay::rect GatPoly $xg [expr {$yg - 0.065}] $xs [expr {$yg + 0.065}]
    lay::box GatPoly $xs $yp 0.30 0.30
    lay::cut Cont $xs $yp
    lay::cut Via1 $xs $yp
    # the Metal1 pad grows away from the switch rows' strips (towards the
    # middle of the cell height for Mb, downwards for Ma)
    if {$yp < $x_s} {
        lay::rect Metal1 [expr {$xs - 0.145}] [expr {$yp - 0.105}] [expr {$xs + 0.145}] [expr {$yp + 0.215}]
    } else {
        lay::rect Metal1 [expr {$xs - 0.145}] [expr {$yp - 0.215}] [expr {$xs + 0.145}] [expr {$yp + 0.105}]
    }
    # the stub: 0.20 wide, y 0.27..4.07, so that the array's Via2 (0.19) at
    # any track level 0.42 + 0.5 k (k = 0..7) keeps 0.005 side and 0.05 end
    # enclosure in it (V2.c, V2.c1)
    lay::rect Metal2 [expr {$xs - 0.10}] 0.27 [expr {$xs + 0.10}] 4.07
}

# --- port labels on the metal that carries each net
lay::label Metal1.text vee    0.30 0.15
lay::label Metal1.text iout   0.30 4.38
lay::label Metal1.text iout_b 0.30 [expr {($yb1 + $yb2) / 2.0}]
lay::label Metal2.text sw     $xs_a 2.00
lay::label Metal2.text sw_b   $xs_b 2.00
