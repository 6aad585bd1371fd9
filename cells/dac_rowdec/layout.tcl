# dac_rowdec layout: the row decoder leaf of the DAC array (cells/dac8), two
# slots of AOI21 + inverter (cells/dac_rowdec/dac_rowdec.spice, all devices
# w=0.5u l=0.13u), drawn from the kit's SG13_dev nmos/pmos PCells. Sourced by
# flow/gds.tcl (lay:: procs); um; origin = lower-left corner of the boundary.
#
# Interface fixed by the array (cells/dac8): boundary 0..W x 0..4.48; Metal1
# rails vee y 0..0.30 and vdig y 4.18..4.48 over the full width (the array
# mirrors every other row, so a rail is shared with the row's neighbour); NWell
# up to the top edge, tied to vdig in the cell; one Metal2 stub a port, each
# spanning y 0.27..4.07 so that a Via2 (0.19) fits with its 0.05 endcap at any
# of the array's eight Metal3 levels y = 0.42 + 0.5 k; the six input stubs left
# of the four output stubs; nothing on Metal3 or above.
#
# Floorplan (x relative to the first PCell origin x0; gates at 0.51 pitch where
# PCells abut and share a source/drain strip, 1.02 across a diffusion break):
#
#   gate      a0    b0    c0  |  c1    b1    a1  |  i0    i1
#   x        0.405 0.915 1.425   2.445 2.955 3.465   4.485 4.995
#   PMOS  tb0 | p0 | vdig | p0 || p1 | vdig | p1 | tb1 || t0 | vdig | t1
#   NMOS  vee | tb0 | n0 | vee || vee | n1 | tb1 | vee || t0 | vee  | t1
#
# Why this order: the PMOS half of an AOI21 (a in series with b || c) has four
# odd-degree nodes, so it cannot be one unbroken diffusion; its two ends are
# slot nets (tb, p) and the inverters' PMOS share vdig with each other only.
# Three PMOS diffusions (AOI0 | both inverters | AOI1) are the least, i.e. two
# breaks; the NMOS side (a || b-c series) follows the same gate order with one
# break (at a1 | i0; c0 | c1 is two vee strips). Every gate is one poly column
# from the NMOS to the PMOS device, contacted once between the rows.
#
# Rows: p+ substrate tap under the vee rail (y 0..0.33), NMOS Activ y
# 0.66..1.16, PMOS Activ y 2.93..3.43, n+ NWell tap y 3.78..4.22 under the
# vdig rail. Between the device rows, Metal1 on four levels, each 0.18 from
# the next (and from the strips' ends):
#   L0 y 1.34..1.55  tb1: NMOS tb1 strip -> tb1 stub (Via1) -> i1 gate contact
#   L1 y 1.73..1.94  tb0: PMOS tb0 strip (brought down on a line left of the a0
#                    gate, clear of the a0 contact) and NMOS tb0 strip -> i0
#                    gate contact -> tb0 stub (Via1)
#   L2 y 2.12..2.41  the six input gate contacts, each with its Via1 stacked on
#                    it into the input stub that stands right over the gate
#   L3 y 2.59..2.75  p0 and p1: the two PMOS strips of each AOI's p node
# The PMOS tb1 strip and both t nets reach their stubs by Via1 on the device
# rows, so no Metal1 crosses from row to row right of a1, and the tb0 track
# passes under the tb1, t0 stubs on its way to i0 (tb1 never blocks it). At
# 0.51 gate pitch a strip carried into the space between the rows leaves no
# room for a contact on either neighbouring gate at that height; the levels
# are ordered so that every gate has one height where both its sides are free.
#
# Kit rules the numbers lean on (IHP SG13G2 layout rules as the kit's KLayout
# deck checks them): Metal1 width 0.16, space 0.18, Cont enclosure 0 / endcap
# 0.05; Via1 0.19 with Metal1 enclosure 0.01 / endcap 0.05 and Metal2
# enclosure 0.005 / endcap 0.05; Metal2 width 0.20, space 0.21; GatPoly space
# 0.18, GatPoly over Cont 0.07, Cont on GatPoly to Activ 0.14, GatPoly to
# Activ 0.07; NWell enclosure of P+ Activ 0.31, NWell space to N+ Activ 0.31,
# NWell enclosure of an NWell tie 0.24; pSD to N+ Activ in NWell 0.03.


# flow/gds.tcl sources every cell's layout.tcl at global level: the helpers
# and constants live in namespace rowdec and the drawing runs in a proc, so
# nothing here meets another cell's globals.
namespace eval rowdec {
    variable W 6.02     ;# boundary width: 0.31 NWell margin + 5.40 of devices + 0.31
    variable H 4.48
    variable x0 0.31    ;# first PCell origin: NWell (from x = 0) encloses the PMOS Activ by 0.31
    variable yn 0.66    ;# NMOS Activ y 0.66..1.16: N+ 0.30 clear of the substrate tap's pSD
    variable yp 2.93    ;# PMOS Activ y 2.93..3.43
    # PCell origins (relative to x0), gate order a0 b0 c0 c1 b1 a1 i0 i1
    variable org {0 0.51 1.02 2.04 2.55 3.06 4.08 4.59}
    # source/drain strip centres (relative)
    variable strips {0.15 0.66 1.17 1.68 2.19 2.70 3.21 3.72 4.23 4.74 5.25}
    variable stub_x {}
}
proc rowdec::X {rel} { variable x0; expr {$x0 + $rel} }
proc rowdec::gate {k} { variable org; expr {[lindex $org $k] + 0.405} }
proc rowdec::strip {i} { variable strips; lindex $strips $i }

proc rowdec::draw {} {
    variable W; variable H; variable x0; variable yn; variable yp; variable org; variable stub_x
    tiler::boundary dac_rowdec 0 0 $W $H
    set dev {w 0.5u l 0.13u ng 1}
    foreach o $org {
        lay::pcell SG13_dev nmos [X $o] $yn r0 $dev
        lay::pcell SG13_dev pmos [X $o] $yp r0 $dev
    }

    # --- rails and well
    lay::rect Metal1 0 0 $W 0.30                  ;# vee
    lay::rect Metal1 0 [expr {$H - 0.30}] $W $H    ;# vdig
    lay::rect NWell 0 [expr {$yp - 0.31}] $W $H    ;# one well over the PMOS row, up to the shared edge

    # NWell tie: N+ Activ (Activ without pSD: the kit makes N+ from that; its
    # nSD layer is for Rhigh resistors only) along the top, 0.24 inside the
    # well's edges (in a single copy the well ends at y 4.48), 0.05 above the
    # PMOS pSD (which reaches 0.30 above the PMOS Activ, to y 3.73); the rail's
    # Metal1 comes down over its contacts (to y 3.87 for x 0.38..5.64).
    set tap_y1 3.78; set tap_y2 4.22
    lay::rect Activ 0.24 $tap_y1 [expr {$W - 0.24}] $tap_y2
    set tap_yc [expr {($tap_y1 + $tap_y2) / 2.0}]
    set ncut 11
    lay::cut_row Cont [expr {$W / 2.0}] $tap_yc $ncut 0.50 x
    lay::rect Metal1 [expr {$W / 2.0 - 2.5 - 0.13}] [expr {$tap_yc - 0.13}] [expr {$W / 2.0 + 2.5 + 0.13}] [expr {$H - 0.20}]

    # Substrate tap under the vee rail: P+ Activ y 0..0.33 (Cont centred at
    # 0.18 under the rail), pSD y -0.03..0.36 (0.03 around the Activ, pSD.c1, so
    # the pSD alone crosses the edge, by 0.03; 0.30 below the NMOS gates, pSD.j).
    # The Activ starts on the edge so that the mirrored copy below makes one tap
    # with it (two taps 0.06 apart would break the Activ space rule). It ties the
    # NMOS bulk to vee inside the cell, so that the cell's own circuit carries the
    # netlist's bulk connection (vee) in a hierarchical LVS: with the bulk left to
    # the substrate, the kit's deep-mode LVS extracts it as an extra pin of the
    # cell and the cell does not match its netlist.
    lay::rect Activ 0.24 0.0 [expr {$W - 0.24}] 0.33
    lay::rect pSD 0.21 -0.03 [expr {$W - 0.21}] 0.36
    lay::cut_row Cont [expr {$W / 2.0}] 0.18 $ncut 0.50 x

    # --- source strips to the rails
    foreach i {0 3 4 7 9} {                         ;# NMOS vee strips down to the vee rail
        lay::rect Metal1 [X [expr {[strip $i] - 0.08}]] 0.20 [X [expr {[strip $i] + 0.08}]] [expr {$yn + 0.10}]
    }
    foreach i {2 5 9} {                             ;# PMOS vdig strips up to the tap's Metal1
        lay::rect Metal1 [X [expr {[strip $i] - 0.08}]] [expr {$yp + 0.40}] [X [expr {[strip $i] + 0.08}]] [expr {$tap_yc}]
    }

    # the NMOS n0, n1 strips (between b and c) carry no wire; lengthened upwards
    # to the Metal1 minimum area (0.16 x 0.5 is 0.08 < 0.09)
    foreach i {2 5} {
        lay::rect Metal1 [X [expr {[strip $i] - 0.08}]] [expr {$yn + 0.40}] [X [expr {[strip $i] + 0.08}]] [expr {$yn + 0.58}]
    }

    # --- gate columns: poly from the NMOS to the PMOS PCell gate
    foreach k {0 1 2 3 4 5 6 7} {
        set g [X [gate $k]]
        lay::rect GatPoly [expr {$g - 0.065}] [expr {$yn + 0.60}] [expr {$g + 0.065}] [expr {$yp - 0.10}]
    }

    set L0 1.445; set L1 1.835; set L2 2.265; set L3 2.67
    set yrow_n [expr {$yn + 0.25}]     ;# Via1 level on the NMOS strips
    set yrow_p [expr {$yp + 0.25}]     ;# Via1 level on the PMOS strips

    # --- stubs (Metal2 0.20 wide, 0.41 pitch at least). Inputs right over their
    #     gates. The output stubs take Via1 on the device rows next to their
    #     strips; each Via1's Metal1 (0.21 wide) must keep 0.18 to the next strip,
    #     which allows tb1 at x0 + 3.575..3.865 (PMOS strip 7), t0 at
    #     x0 + 4.085..4.375 (strip 8) and t1 from x0 + 5.105 (strip 10). tb1 at
    #     its rightmost and the others 0.41 on leave the inputs up to x0 + 3.455:
    #     a1's stub sits 0.01 left of its gate, its Via1 still inside the pad.
    set stub_x [dict create \
        s0a [X 0.405] s0b [X 0.915] s0c [X 1.425] s1c [X 2.445] s1b [X 2.955] s1a [X 3.455] \
        s1tb [X 3.865] s0t [X 4.275] s0tb [X 4.685] s1t [X 5.105]]
    set stub_y1 0.27; set stub_y2 4.07
    dict for {name x} $stub_x {
        lay::rect Metal2 [expr {$x - 0.10}] $stub_y1 [expr {$x + 0.10}] $stub_y2
        lay::label Metal2.text $name $x [expr {($stub_y1 + $stub_y2) / 2.0}]
    }

    # input gates on L2: contact and Via1 stacked, Metal1 pad 0.32 x 0.29 (0.29
    # for the Via1 endcap, 0.32 for the Metal1 minimum area 0.09; 0.19 apart)
    foreach {k name} {0 s0a 1 s0b 2 s0c 3 s1c 4 s1b 5 s1a} {
        set g [X [gate $k]]
        set v [dict get $stub_x $name]
        gate_cut $g $L2
        lay::cut Via1 $v $L2
        lay::rect Metal1 [expr {min($g, $v) - 0.16}] [expr {$L2 - 0.145}] [expr {max($g, $v) + 0.16}] [expr {$L2 + 0.145}]
    }

    # --- tb0 (L1): NMOS strip 1 up, PMOS strip 0 down a line left of it (clear
    #     of the a0 contact), i0 gate contact, tb0 stub
    set xl [X -0.10]
    lay::rect Metal1 $xl [expr {$L1 - 0.105}] [expr {[dict get $stub_x s0tb] + 0.145}] [expr {$L1 + 0.105}]
    lay::rect Metal1 $xl [expr {$L1 - 0.105}] [expr {$xl + 0.16}] [expr {$yp + 0.16}]
    lay::rect Metal1 $xl $yp [X [expr {[strip 0] + 0.08}]] [expr {$yp + 0.16}]
    lay::rect Metal1 [X [expr {[strip 1] - 0.08}]] [expr {$yn + 0.40}] [X [expr {[strip 1] + 0.08}]] $L1
    gate_cut [X [gate 6]] $L1
    lay::cut Via1 [dict get $stub_x s0tb] $L1

    # --- tb1 (L0): NMOS strip 6 up, tb1 stub, i1 gate contact
    lay::rect Metal1 [X [expr {[strip 6] - 0.08}]] [expr {$yn + 0.40}] [X [expr {[strip 6] + 0.08}]] $L0
    lay::rect Metal1 [X [expr {[strip 6] - 0.08}]] [expr {$L0 - 0.105}] [expr {[X [gate 7]] + 0.13}] [expr {$L0 + 0.105}]
    gate_cut [X [gate 7]] $L0
    lay::cut Via1 [dict get $stub_x s1tb] $L0

    # --- p0, p1 (L3): PMOS strips 1,3 and 4,6 down to a track each
    foreach {i j} {1 3 4 6} {
        lay::rect Metal1 [X [expr {[strip $i] - 0.08}]] [expr {$L3 - 0.08}] [X [expr {[strip $j] + 0.08}]] [expr {$L3 + 0.08}]
        foreach s [list $i $j] {
            lay::rect Metal1 [X [expr {[strip $s] - 0.08}]] $L3 [X [expr {[strip $s] + 0.08}]] [expr {$yp + 0.10}]
        }
    }

    # --- row Via1s
    row_via s1tb 7 $yrow_p     ;# PMOS tb1
    row_via s0t  8 $yrow_p     ;# PMOS t0
    row_via s0t  8 $yrow_n     ;# NMOS t0
    row_via s1t 10 $yrow_p     ;# PMOS t1
    row_via s1t 10 $yrow_n     ;# NMOS t1

    # rail labels
    lay::label Metal1.text vee  [expr {$W / 2.0}] 0.15
    lay::label Metal1.text vdig [expr {$W / 2.0}] [expr {$H - 0.15}]
}

# a gate contact: Cont on a 0.30 poly pad; Metal1 is left to the caller
proc rowdec::gate_cut {x y} {
    lay::box GatPoly $x $y 0.30 0.30
    lay::cut Cont $x $y
}

# a row Via1: a Metal1 widening 0.21 x 0.29 from the strip to the stub
proc rowdec::row_via {name i y} {
    variable stub_x
    set v [dict get $stub_x $name]
    lay::cut Via1 $v $y
    set s [X [strip $i]]
    lay::rect Metal1 [expr {min($v - 0.105, $s - 0.08)}] [expr {$y - 0.145}] [expr {max($v + 0.105, $s + 0.08)}] [expr {$y + 0.145}]
}

lay::cell dac_rowdec
rowdec::draw
