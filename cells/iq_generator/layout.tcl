# iq_generator layout: the two polyphase sections (cells/polyphase_section,
# cells polyphase_section_s1 and _s2) stacked by the tiler, stage 1's outputs
# jumped to stage 2's inputs, the input and output leads, and a closed,
# contacted p+ substrate ring tied to vee. Sourced by flow/gds.tcl; um.
#
#   y 29.54 +------------------------------+ .. s2 output bus (q_p q_n | i_p i_n) -> right edge
#           |  polyphase_section_s2 (r0)   |
#   y 15.265+------------------------------+  shared shield (s1 output bus | s2 input bus)
#           |  polyphase_section_s1 (r0)   |
#   y 0     +------------------------------+ .. s1 input bus (in_p in_n | in_p in_n)
#      left strip x -3.2..0                x 30.72, ring beyond
#
# The sections abut (s1's top edge is s2's bottom edge: their bus pitch lines
# up, and the shield on that edge is drawn by both). Left of the sections, a
# strip of six Metal2 slots at pitch 0.56 (x = -0.31 - 0.56 j):
#   slot 0..4 over the s1-output / s2-input buses: net0 net2 vee net1 net3
#   slot 0, 1 over the s1 input bus:               in_p in_n (slot 2 vee)
#   slot 5: vee strap over the ring's left side
# Every jumper and input lead crosses all tracks of the buses it joins (one
# Via2 on each of its own tracks), so all four stage-1-to-stage-2 jumpers have
# the same length and crossings, as do in_p and in_n; each has one vee line
# and its complement as neighbours (the leaf's bus order continued into the
# strip: net0/net2 and net1/net3 are the pairs 180 degrees apart). The four
# signal tracks of a bus reach equally far into the strip (to its farthest
# line: in_n's lead, the last jumper; none for stage 2's outputs); the outputs
# (stage 2's b0 b2 b1 b3 = q_p q_n i_p i_n) run on to the right edge over the
# ring, all four the same length. in_p and in_n leave
# downwards over the ring, the same length. The shields reach the ring on
# both sides (vee straps over the ring's left and right sides, Via2 to every
# shield, Via1 to the ring), and the slot-2 vee line runs the full height.
# Not symmetric: the input leads leave at the lower left, the outputs at the
# upper right (where the next blocks sit); in_p's lead is the one nearer the
# sections (each lead has the same two neighbours, vee and the other input).

set S1 polyphase_section_s1
set S2 polyphase_section_s2
lassign [tiler::size $S1] W H1
lassign [tiler::size $S2] W2 H2
if {abs($W - $W2) > 1e-9} { error "iq_generator: the two sections differ in width ($W, $W2)" }
set Ht [expr {$H1 + $H2}]
set p 0.56                               ;# bus track pitch (the leaf's)
set yo1 [pps::yo 5.795]                  ;# s1 output bus (bottom shield), in s1 = block
set yo2 [expr {$H1 + [pps::yo 4.805]}]   ;# s2 output bus
set buses [list 0 $yo1 $H1 $yo2]         ;# bottom shield of each bus: s1 in, s1 out, s2 in, s2 out
set slots {1 2 4 5}                      ;# signal tracks of a bus; 0 3 6 shields
set t [expr {$pps::tw / 2}]               ;# half a track (Metal3)
set m [expr {$pps::sw / 2}]               ;# half a strip line (Metal2)
proc ty {y0 k} { expr {$y0 + $k * $::p} }
# slot j of the strip: lines at the bus pitch, slot 0 one line space (0.36)
# left of the leaf's vee strap (x 0.15 .. 0.45)
proc slotx {j} { expr {0.15 - ($::p - $pps::sw) - $pps::sw / 2 - $::p * $j} }

lay::cell iq_generator

# --- the two sections, stacked and abutted
tiler::place [list [list XS1 $S1 0 0 r0] [list XS2 $S2 0 $H1 r0]] -abut {{XS1 top XS2}}

# --- ring: closed, contacted p+ ring (Activ + pSD, Cont, Metal1) tied to vee
set rx1 [slotx 5]; set rx1 [expr {$rx1 - 0.25}]       ;# left side centred under slot 5
set rx2 [expr {$W + 0.95}]
set ry1 -0.95
set ry2 [expr {$Ht + 0.95}]
lay::ptap_ring $rx1 $ry1 $rx2 $ry2 0.1

# --- tracks continued: each bus's signal tracks as far left as its farthest
#     strip line (all four of a bus alike: the s1 input bus to in_n's lead, the
#     s1-output / s2-input buses to the last jumper; the s2 output bus has none
#     there); the shields to the vee straps on both sides; the outputs to the
#     right edge
set reach [list 0 [slotx 1] $yo1 [slotx 4] $H1 [slotx 4] $yo2 {}]
foreach y0 $buses {
    set xl [dict get $reach $y0]
    foreach k $slots {
        set y [ty $y0 $k]
        if {$xl ne ""} { lay::rect Metal3 [expr {$xl - $m - 0.05}] [expr {$y - $t}] 0 [expr {$y + $t}] }
    }
    foreach k {0 3 6} {
        set y [ty $y0 $k]
        lay::rect Metal3 [expr {[slotx 5] - $m - 0.05}] [expr {$y - $t}] 0 [expr {$y + $t}]
        lay::rect Metal3 $W [expr {$y - $t}] [expr {$W + 0.85}] [expr {$y + $t}]
    }
}
set xout [expr {$W + 1.2}]
foreach k $slots {
    set y [ty $yo2 $k]
    lay::rect Metal3 $W [expr {$y - $t}] $xout [expr {$y + $t}]
}

# --- vee: Metal2 straps over the ring's left (slot 5) and right sides, and the
#     slot-2 line, each the full height, Via2 on every shield, Via1 to the ring
set xr [expr {$W + 0.7}]
foreach x [list [slotx 2] [slotx 5] $xr] {
    lay::rect Metal2 [expr {$x - $m}] $ry1 [expr {$x + $m}] $ry2
    foreach y0 $buses { foreach k {0 3 6} { lay::cut Via2 $x [ty $y0 $k] } }
    lay::cut Via1 $x [expr {$ry1 + 0.25}]
    lay::cut Via1 $x [expr {$ry2 - 0.25}]
}
# the side straps lie on the ring: Via1 down to it every 2 um
foreach x [list [slotx 5] $xr] {
    for {set y 1.0} {$y < $Ht} {set y [expr {$y + 2.0}]} {
        set clear 1
        foreach y0 $buses { foreach k {0 3 6} { if {abs($y - [ty $y0 $k]) < 0.4} { set clear 0 } } }
        if {$clear} { lay::cut Via1 $x $y }
    }
}

# --- stage 1 outputs -> stage 2 inputs: one jumper a net, each across both buses
set jslot {0 0 2 1 1 3 3 4}              ;# net -> slot
set ja [expr {$yo1 - $t}]
set jb [expr {[ty $H1 6] + $t}]
foreach n {0 1 2 3} {
    set x [slotx [dict get $jslot $n]]
    lay::rect Metal2 [expr {$x - $m}] $ja [expr {$x + $m}] $jb
    set k [pps::slot_of $n]
    lay::cut Via2 $x [ty $yo1 $k]
    lay::cut Via2 $x [ty $H1 $k]
}

# --- inputs: in_p ties stage 1's a0 and a1, in_n its a2 and a3; each lead
#     crosses the whole input bus and leaves downwards over the ring
set ybot [expr {$ry1 - 0.25}]
foreach {net j nets} {in_p 0 {0 1} in_n 1 {2 3}} {
    set x [slotx $j]
    lay::rect Metal2 [expr {$x - $m}] $ybot [expr {$x + $m}] [expr {[ty 0 6] + $t}]
    foreach n $nets { lay::cut Via2 $x [ty 0 [pps::slot_of $n]] }
    lay::pin $net Metal2 $x [expr {$ybot + 0.1}]
}

# --- outputs: stage 2's b1 b3 b0 b2 at the right edge
foreach {net n} {i_p 1 i_n 3 q_p 0 q_n 2} {
    lay::pin $net Metal3 [expr {$xout - 0.1}] [ty $yo2 [pps::slot_of $n]]
}
lay::pin vee Metal2 [slotx 5] [expr {$Ht / 2.0 + 0.5}]
