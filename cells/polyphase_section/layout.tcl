# polyphase_section layout: one RC-CR polyphase stage (netlist
# cells/polyphase_section/polyphase_section.spice), drawn by hand from the kit's
# SG13_dev PCells (rppd, cmim) with the capacitor's side as its one parameter.
# Draws the two cells polyphase_section_s1 (cap_cmim 5.795 um) and
# polyphase_section_s2 (4.805 um) and declares their boundary boxes for the
# tiler (flow/lib/tiler.tcl). Sourced by flow/gds.tcl (lay:: procs); um.
#
# Floor plan of a cell (origin = lower-left of its boundary box, x 0..W, W = 4 P):
#
#   y H ..........  output bus: 7 Metal3 tracks   S b0 b2 S b1 b3 S   (pitch 0.56)
#   y yo
#                   cap_cmim i (Metal5 plate = b_i, TopMetal1 = a_(i-1)) stacked
#                   over rppd i (a_i -> b_i) in column i, i = 0..3, pitch P 7.68;
#                   a Metal5 vee shield on every column boundary
#   y 4.0           rppd bottom heads and the capacitors' TopVia1 landings
#   y 3.36 .......  input bus:  7 Metal3 tracks   S a0 a2 S a1 a3 S
#   y 0
#
# Symmetry (every branch sees the same wiring; the outputs the same parasitics):
# - The branches are four identical columns at one pitch; branch i's capacitor
#   is the one that feeds output i (XC_i: a_(i-1) -> b_i), so the capacitor,
#   its resistor and its output share a column and every column is drawn by
#   the same code, shifted by P.
# - Each column reaches the buses by three Metal2 stubs (resistor from a_i,
#   capacitor from a_(i-1), output to b_i). Every stub crosses its whole bus
#   (all seven tracks) whichever track it lands on (one Via2), so every stub
#   has the same length and the same crossings; the tracks run the full width
#   of the cell, so the wrap-around branch (input 3's capacitor in column 0) is
#   no longer than any other: it is a stub like the rest.
# - Track order S x0 x2 S x1 x3 S: every signal track has exactly one shield
#   (S, tied to the substrate) and its own complement (x0/x2 and x1/x3, 180
#   degrees apart) as neighbours, at the same spacing. The edge tracks see
#   what the inner ones see, and I and Q see the same coupling (a plain order
#   x0 x1 x2 x3 would couple quadrature neighbours and leave the wrap pair
#   uncoupled).
# - The capacitor plates (the outputs) have a grounded Metal5 shield on both
#   sides, the end columns too: without them neighbouring plates coupled
#   (about 0.7 fF each in an extraction without them), b0-b1, b1-b2, b2-b3
#   but never b3-b0.
# - The outer shields are centred on the cell's bottom and top edges, so two
#   cells stacked by the tiler share that shield (as standard cells share
#   their rails); it sticks out half a track at the ends of a stack. The Metal5
#   shields of the two end columns stick out 0.1 um at the left and right edges.
# - The shields of each bus are tied together by a Metal2 strap at each end of
#   the cell, and to the substrate there by a p+ tap (the cell's sub port; the
#   block ties them to vee).
# Not symmetric: the capacitor top plates (TopMetal1: a_(i-1) of column i)
#   cannot be shielded (TopMetal1 width and space 1.64 um): neighbouring
#   columns' top plates couple, and column 0's has no neighbour on its left to
#   close the ring with column 3's. In the extraction of iq_generator (make pex,
#   kpex 2.5D CC) quadrature neighbours couple 0.47 to 0.64 fF between stage 1's
#   outputs and 0.07 to 0.12 fF between the block's outputs (the capacitors are
#   51 and 35 fF). The end columns have one neighbouring column, the inner ones
#   two. The output bus lies above the capacitor plates' top edge: b0's and
#   b2's tracks 0.91 and 1.47 um above it, b1's and b3's 2.59 and 3.15 um.
#
# Devices (kit PCells, r0): rppd w=6u l=4.355u (body 6 x 4.355, heads Metal1
# 0.3 high at y -0.43 and 4.485 from its origin); cmim w=l=s (MIM s x s, Metal5
# plate 0.6 beyond it, TopMetal1 plate inside). The capacitor's TopMetal1 is
# taken out downwards by a 1.64 um tab to a TopVia1 on a Metal5 island below
# its plate, then Via4..Via2 down to the capacitor's stub. The resistor's top
# head goes up by Via1..Via4 into the plate above it (the plate and the top
# head are both b_i). Tracks and stubs are 0.2 um wide (the minimum: 0.3 um
# gave about 23 % more parasitic capacitance in the extraction).

namespace eval pps {
    # column pitch: a Metal5 plate of up to 7.0 um (cap side <= 5.8 um), 0.24
    # (M5.e, wide lines) to a 0.2 um vee shield on each column boundary
    variable P 7.68
    variable ncol 4
    variable p 0.56          ;# bus track pitch
    variable tw 0.20         ;# track width (Metal3)
    variable sw 0.20         ;# stub width (Metal2)
    variable yr 4.28         ;# rppd origin (bottom of the body)
    variable xr [expr {($P - 6.0) / 2}]   ;# rppd origin in a column (body centred)
    variable yl 4.0          ;# landing height of the input stubs (rppd bottom head centre, TopVia1)
    variable xR [expr {$P / 2 - 1.0}]     ;# column-local x of the resistor stub
    variable xC [expr {$P / 2 + 1.0}]     ;# ... of the capacitor stub (TopVia1 island)
    variable xO [expr {$P / 2}]           ;# ... of the output stub (rppd top head stack)
    variable edge 0.105      ;# stubs stay half a Metal2 space inside the boundary
    # bus slot (track index from the bus's bottom) of net n (x0 x2 | x1 x3); 0, 3, 6 are shields
    variable slot {0 1 2 2 1 4 3 5}
    variable shields {0 3 6}
}

# y of a bus track: bus starts at y0 (its bottom shield), track k
proc pps::track_y {y0 k} { variable p; return [expr {$y0 + $k * $p}] }
proc pps::slot_of {n} { variable slot; return [dict get $slot $n] }

# The cell's height for capacitor side s: the output bus's bottom shield is
# centred 0.35 um above the capacitor plates' top edge (5.16 + s + 0.6).
proc pps::yo {s} { return [expr {5.16 + $s + 0.6 + 0.35}] }
proc pps::height {s} { variable p; return [expr {[yo $s] + 6 * $p}] }

# One bus: seven tracks across the cell, straps and substrate taps at both ends.
proc pps::bus {y0 W} {
    variable tw; variable p; variable shields
    for {set k 0} {$k < 7} {incr k} {
        set y [track_y $y0 $k]
        lay::rect Metal3 0 [expr {$y - $tw / 2}] $W [expr {$y + $tw / 2}]
    }
    foreach xs [list 0.3 [expr {$W - 0.3}]] {
        lay::rect Metal2 [expr {$xs - 0.15}] [expr {$y0 - 0.145}] [expr {$xs + 0.15}] [expr {[track_y $y0 6] + 0.145}]
        foreach k $shields { lay::cut Via2 $xs [track_y $y0 $k] }
        # p+ tap under the middle shield: Activ, pSD, Cont, Metal1, Via1 to the strap
        set yt [track_y $y0 3]
        lay::box Activ $xs $yt 0.36 0.36
        lay::box pSD $xs $yt 0.56 0.56
        lay::cut Cont $xs $yt
        lay::box Metal1 $xs $yt 0.36 0.36
        lay::cut Via1 $xs $yt
    }
}

# A via-stack pad: two cuts of a kind at x +- 0.21, y (0.23 apart: Vn.b 0.22),
# and the metals between them as 0.72 x 0.3 pads (0.05 end cap on the cuts).
proc pps::pad {metal x y} { lay::rect $metal [expr {$x - 0.36}] [expr {$y - 0.15}] [expr {$x + 0.36}] [expr {$y + 0.15}] }
proc pps::cuts {kind x y} { lay::cut $kind [expr {$x - 0.21}] $y; lay::cut $kind [expr {$x + 0.21}] $y }

proc pps::draw {name s} {
    variable P; variable ncol; variable yr; variable xr; variable yl
    variable xR; variable xC; variable xO; variable edge; variable sw; variable p
    set W [expr {$ncol * $P}]
    set H [height $s]
    set yo [yo $s]
    set ym [expr {5.16}]                       ;# MIM bottom edge (TopVia1 1.16 below it)
    set xc [expr {round(($P - $s) / 2.0 * 200.0) / 200.0}]  ;# MIM x in a column, 5 nm grid
    set cap [list w ${s}u l ${s}u]

    if {$s + 1.2 > $P - 0.68 + 1e-9} { error "polyphase_section: cap side $s um does not fit the column pitch $P um" }
    lay::cell $name
    tiler::boundary $name 0 0 $W $H

    bus 0 $W
    bus $yo $W

    # vee shields between the capacitor plates (Metal5, 0.2 wide, centred on
    # every column boundary, the cell's two ends included): every plate has a
    # grounded neighbour on both sides, so no output couples to the output of
    # the next column (the end columns would have one such neighbour, the inner
    # ones two). Tied at both ends by Via4/Via3 to the buses' inner shields.
    set y1 [track_y 0 6]
    for {set i 0} {$i <= $ncol} {incr i} {
        set x [expr {$i * $P}]
        lay::rect Metal5 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$yo + 0.15}]
        foreach y [list $y1 $yo] {
            lay::box Metal4 $x $y 0.3 0.48
            lay::cut Via4 $x $y
            lay::cut Via3 $x $y
        }
    }

    for {set i 0} {$i < $ncol} {incr i} {
        set X [expr {$i * $P}]
        set prev [expr {($i + $ncol - 1) % $ncol}]
        # devices: rppd i, cap_cmim i above it (TopMetal1 = a_(i-1), Metal5 = b_i)
        lay::pcell SG13_dev rppd [expr {$X + $xr}] $yr r0 {w 6u l 4.355u}
        lay::pcell SG13_dev cmim [expr {$X + $xc}] $ym r0 $cap

        # resistor stub: bottom head (a_i) -> input bus track of a_i
        set x [expr {$X + $xR}]
        cuts Via1 $x $yl
        pad Metal2 $x $yl
        lay::rect Metal2 [expr {$x - $sw / 2}] $edge [expr {$x + $sw / 2}] $yl
        lay::cut Via2 $x [track_y 0 [slot_of $i]]

        # capacitor stub: TopMetal1 tab -> TopVia1 -> Metal5 island -> Via4..Via2
        # -> input bus track of a_(i-1)
        set x [expr {$X + $xC}]
        lay::rect TopMetal1 [expr {$x - 0.82}] [expr {$yl - 0.63}] [expr {$x + 0.82}] [expr {$ym + 0.74}]
        lay::cut TopVia1 $x $yl
        lay::rect Metal5 [expr {$x - 0.4}] [expr {$yl - 0.31}] [expr {$x + 0.4}] [expr {$yl + 0.31}]
        cuts Via4 $x $yl
        pad Metal4 $x $yl
        cuts Via3 $x $yl
        pad Metal3 $x $yl
        cuts Via2 $x $yl
        pad Metal2 $x $yl
        lay::rect Metal2 [expr {$x - $sw / 2}] $edge [expr {$x + $sw / 2}] $yl
        lay::cut Via2 $x [track_y 0 [slot_of $prev]]

        # output: top head (b_i) -> Via1..Via4 into the plate above, and the
        # output stub up to the output bus track of b_i
        set x [expr {$X + $xO}]
        set yh [expr {$yr + 4.635}]
        foreach {kind metal} {Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 {}} {
            cuts $kind $x $yh
            if {$metal ne ""} { pad $metal $x $yh }
        }
        lay::rect Metal2 [expr {$x - $sw / 2}] $yh [expr {$x + $sw / 2}] [expr {$H - $edge}]
        lay::cut Via2 $x [track_y $yo [slot_of $i]]
    }

    # port labels (the netlist's names; the four branches are alike by topology,
    # the names pin down which is which): on the tracks at the cell's left end
    foreach n {0 1 2 3} {
        lay::label Metal3.text a$n 1.0 [track_y 0 [slot_of $n]]
        lay::label Metal3.text b$n 1.0 [track_y $yo [slot_of $n]]
    }
    lay::label Metal3.text sub 1.0 [track_y 0 3]
}

pps::draw polyphase_section_s1 5.795
pps::draw polyphase_section_s2 4.805
