# dac8 layout: one 8-bit DAC array tiled from its map (cells/dac8/map.txt through plan.tcl) by the
# Tcl tiler: 19 rows x 18 columns of dac_unit (rows alternate r0 / m0 so that neighbouring rows share
# their vee rail or their iout line), a substrate tap column down the middle, one dac_rowdec at the
# left end of every row, the decoder's input lines, the Metal3 tracks of every row, the vbn contacts
# and the iref, na and nb buses on the right, a closed, contacted p+ guard ring around all of it, and
# the two npn13G2 output cascodes above the ring. Sourced by flow/gds.tcl (lay:: and tiler:: procs);
# um. The schematic (dac8.spice) is written from the same map by netlist.tcl.
#
#   x: ring | input lines (Metal4) | dac_rowdec column | gap | units 0..8 | tap | units 9..17 |
#      vbn contacts, buses iref na nb (Metal2) | ring          cascodes above the ring, right
#   y: row j occupies j*H .. (j+1)*H; row 0 the ring's bottom row, row 18 the replica row
#
# A unit's whole personalisation is two Via2: from its sw and sw_b stubs (Metal2) to the tracks of
# its row that carry its group's t and tb (plan.tcl: the group's track pair in that row). The track
# levels (Metal3, 0.20 wide) of a row, in its r0 frame, y = 0.42 + 0.5 k:
#   k 0 vee, 1 t0, 2 tb0, 3 t1, 4 tb1, 5 t2, 6 tb2, 7 vdig   (pair p: t at 1 + 2p, tb at 2 + 2p)
# The decoder column uses the same heights for the leaf's inputs (segments from the input lines to
# the input stubs, which all lie left of the output stubs) and, in the two predecoder rows, for the
# outputs that run back left to the lines r1 r3 (row 0) and c1 c3 (row 18).
#
# Why a tap column: the units have no substrate tap (none fits their pitch) and the kit's DRC wants
# every Activ within 20 um of one (LU.b); the ring alone leaves the middle columns about 20.5 um
# from it. The column lies on the core's axis, so no group's centroid moves; the units' vbn poly
# stripes cross it on a Metal2 bridge (poly over the tap's Activ would be a transistor).
# DC: the na and nb buses carry up to 1.31 mA (Metal2 1.0 um, Metal3 0.8 um into the cascodes: the
# kit's 2 mA/um), a row's lines at most 160 uA (one Via1 each, 0.4 mA a via).
source [file join [nq::celldir dac8] plan.tcl]
namespace eval dac8lay {
    variable Wu 2.20            ;# dac_unit boundary width (cells/dac_unit/layout.tcl)
    variable H 4.48             ;# row pitch: dac_unit and dac_rowdec height
    variable xsw 1.82           ;# dac_unit's sw stub (Ma's gate), cell frame
    variable xswb 0.38          ;# dac_unit's sw_b stub (Mb's gate)
    variable poly {0.445 2.445} ;# dac_unit's vbn poly stripe (y, cell frame)
    variable iob {3.045 3.245}  ;# dac_unit's iout_b line (Metal1, y, cell frame)
    variable Wt 2.20            ;# tap column width
    variable pl 0.50            ;# input line pitch (Metal4, 0.20 wide)
    variable lines {vee vdig b7 b6 b5 b4 b3 b2 b1 b0 r1 r3 c1 c3}
    # input levels of the leaf's six inputs; the predecoder rows send s0t, s1t left at 3 and 4
    variable in_level {s0a 0 s0b 1 s0c 2 s1a 5 s1b 6 s1c 7}
    variable out_level {s0t 1 s0tb 2 s1t 3 s1tb 4}
}

proc dac8lay::level_y {j k} {
    variable H
    set l [expr {0.42 + 0.5 * $k}]
    return [expr {$j % 2 ? ($j + 1) * $H - $l : $j * $H + $l}]
}
proc dac8lay::row_y {j y} {
    variable H
    return [expr {$j % 2 ? ($j + 1) * $H - $y : $j * $H + $y}]
}
proc dac8lay::hline {layer x1 x2 y w} { lay::rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc dac8lay::vline {layer x y1 y2 w} { lay::rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# a Metal3 segment from x1 to x2 at y, 0.05 past the via centres at its ends (the cuts' end caps)
proc dac8lay::seg3 {x1 x2 y} {
    set a [expr {min($x1, $x2) - 0.145}]; set b [expr {max($x1, $x2) + 0.145}]
    hline Metal3 $a $b $y 0.20
}

# the track level of a switch-gate net in row j
proc dac8lay::level_of {dec j net} {
    switch -- $net { vee { return 0 } vdig { return 7 } }
    foreach p {0 1 2} {
        if {![dict exists [dict get $dec feed] $j,$p]} continue
        lassign [dict get $dec feed $j,$p] jj s
        lassign [plan::leaf_outputs $dec $jj $s] t tb
        if {$net eq $t} { return [expr {1 + 2 * $p}] }
        if {$net eq $tb} { return [expr {2 + 2 * $p}] }
    }
    error "dac8 layout: net $net has no track in row $j"
}

proc dac8lay::draw {} {
    variable Wu; variable H; variable xsw; variable xswb; variable poly; variable iob
    variable Wt; variable pl; variable lines; variable in_level; variable out_level
    set map [plan::read_map [file join [nq::celldir dac8] map.txt]]
    set dec [plan::decoder $map]
    set nr [dict get $map nrows]; set nc [dict get $map ncols]
    lassign [tiler::size dac_rowdec] Wd Hd
    lassign [tiler::size dac_unit] wu hu
    if {abs($Hd - $H) > 1e-9 || abs($hu - $H) > 1e-9 || abs($wu - $Wu) > 1e-9} {
        error "dac8 layout: dac_unit must be $Wu x $H um and dac_rowdec $H um high (they are $wu x $hu, $Wd x $Hd)"
    }
    set stub $::rowdec::stub_x

    # ---- x plan
    set xline {}
    set n 0
    foreach name $lines { dict set xline $name [expr {1.00 + $pl * $n}]; incr n }
    set xd [expr {1.00 + $pl * [llength $lines] + 0.60}]       ;# decoder column
    set xg [expr {$xd + $Wd}]                                   ;# gap
    set xa [expr {$xg + 2.00}]                                  ;# first unit column
    set half [expr {$nc / 2}]
    set colx {}
    for {set i 0} {$i < $nc} {incr i} { lappend colx [expr {$xa + $i * $Wu + ($i >= $half ? $Wt : 0.0)}] }
    set xt [expr {$xa + $half * $Wu}]                           ;# tap column
    set xr [expr {[lindex $colx end] + $Wu}]                    ;# the array's right edge
    set top [expr {$nr * $H}]
    set xb_iref [expr {$xr + 0.60}]
    set xb_na [expr {$xr + 1.80}]
    set xb_nb [expr {$xr + 3.40}]
    # ring: outer edges
    set rx1 0.0; set rx2 [expr {$xr + 5.00}]
    set ry1 -0.90; set ry2 [expr {$top + 0.90}]
    set reps [plan::replica_rows $map]
    # the output cascodes above the ring: feed level, emitter centres
    set ycas [expr {$ry2 + 0.50}]
    set qa_x $xb_na
    set qb_x [expr {$xb_na + 5.80}]
    set qy [expr {$ycas + 1.20 + 3.13}]

    lay::cell dac8
    # the block's box (for cells/dac_arrays): the ring's pSD on the left, the iref pin's bus below,
    # the output cascodes' slot ring on the right and their collector leads on top
    tiler::boundary dac8 [expr {$rx1 - 0.10}] [expr {$ry1 - 1.10}] [expr {$qb_x + 3.35}] [expr {$qy + 4.50}]
    # what cells/dac_arrays connects to, in this cell's frame
    variable ports
    set ports [dict create line_x $xline iref_x $xb_iref pin_y [expr {$ry1 - 1.00}] bus_y [expr {$ry1 - 1.10}] \
        ring [list $rx1 $ry1 $rx2 $ry2] vcb [list [expr {$qa_x - 0.83}] [expr {$qb_x - 0.83}] [expr {$qy - 1.14}]] \
        iout [list $qa_x [expr {$qy + 4.40}]] iout_b [list $qb_x [expr {$qy + 4.40}]]]

    # ---- leaves
    set ents {}
    for {set j 0} {$j < $nr} {incr j} {
        set o [expr {$j % 2 ? "m0" : "r0"}]
        for {set i 0} {$i < $nc} {incr i} {
            lassign [tiler::origin_for dac_unit $o [lindex $colx $i] [expr {$j * $H}]] x y
            lappend ents [list [format U%02d_%02d $j $i] dac_unit [tiler::fmt $x] [tiler::fmt $y] $o]
        }
        if {[dict exists [dict get $dec slots] $j]} {
            lassign [tiler::origin_for dac_rowdec $o $xd [expr {$j * $H}]] x y
            lappend ents [list [format D%02d $j] dac_rowdec [tiler::fmt $x] [tiler::fmt $y] $o]
        }
    }
    tiler::place $ents

    # ---- guard ring (vee), and the vee rails (even row edges) from its left to its right side
    lay::ptap_ring $rx1 $ry1 $rx2 $ry2 0.1
    for {set j 0} {$j <= $nr} {incr j 2} {
        set y [expr {$j * $H}]
        set y1 [expr {$j ? $y - 0.30 : $ry1 + 0.50}]
        set y2 [expr {$j < $nr ? $y + 0.30 : $y}]
        lay::rect Metal1 [expr {$rx1 + 0.5}] $y1 [expr {$rx2 - 0.5}] $y2
    }

    # the bottom row's decoder tap (pSD) and the ring's pSD merged: a 0.27 gap between them is
    # below the pSD space
    lay::rect pSD [expr {$xd + 0.10}] [expr {$ry1 + 0.40}] [expr {$xd + $Wd - 0.10}] 0.0
    # ---- tap column: a p+ strip from the ring's bottom side to its top side (not touching it), contacted under
    #      every vee rail; the row lines run over it; each row's vbn poly crosses on Metal2
    # (its Activ stops 0.30 short of the ring's: joined to it, the strip would be part of the ring,
    # a ring side contacted only every two rows)
    lay::rect Activ [expr {$xt + 0.85}] [expr {$ry1 + 0.8}] [expr {$xt + 1.35}] [expr {$ry2 - 0.8}]
    lay::rect pSD [expr {$xt + 0.75}] [expr {$ry1 + 0.4}] [expr {$xt + 1.45}] [expr {$ry2 - 0.4}]
    for {set j 0} {$j <= $nr} {incr j 2} {
        set y [expr {$j * $H}]
        foreach dy [expr {$j == 0 ? {0.15} : ($j == $nr ? {-0.15} : {-0.17 0.17})}] { lay::cut Cont [expr {$xt + 1.10}] [expr {$y + $dy}] }
    }
    for {set j 0} {$j < $nr} {incr j} {
        set p1 [row_y $j [lindex $poly 0]]; set p2 [row_y $j [lindex $poly 1]]
        set pa [expr {min($p1, $p2)}]; set pb [expr {max($p1, $p2)}]; set pc [expr {($pa + $pb) / 2.0}]
        foreach {x0 x1 xc} [list $xt [expr {$xt + 0.50}] [expr {$xt + 0.30}] \
                                 [expr {$xt + $Wt - 0.50}] [expr {$xt + $Wt}] [expr {$xt + $Wt - 0.30}]] {
            lay::rect GatPoly $x0 $pa $x1 $pb
            foreach dy {-0.5 0 0.5} { lay::cut Cont $xc [expr {$pc + $dy}] }
            lay::rect Metal1 [expr {$xc - 0.145}] [expr {$pc - 0.65}] [expr {$xc + 0.145}] [expr {$pc + 0.65}]
            lay::cut Via1 $xc $pc
        }
        lay::rect Metal2 [expr {$xt + 0.155}] [expr {$pc - 0.145}] [expr {$xt + $Wt - 0.155}] [expr {$pc + 0.145}]
    }

    # ---- row lines over the tap column and out to the buses (iref, na, nb); vbn contacts on the right
    for {set j 0} {$j < $nr} {incr j} {
        set rep [expr {$j in $reps}]
        # iout line: the top edge of an r0 row (shared with the m0 row above; the replica row's alone)
        if {$j % 2 == 0} {
            set y [expr {($j + 1) * $H}]
            set y2 [expr {$j + 1 < $nr ? $y + 0.20 : $y}]
            set y1 [expr {$y2 - 0.40}]
            lay::rect Metal1 $xt [expr {$y - 0.20}] [expr {$xt + $Wt}] $y2
            set xv [expr {$rep ? $xb_iref : $xb_na}]
            lay::rect Metal1 $xr $y1 [expr {$xv + 0.25}] $y2
            lay::cut Via1 $xv [expr {($y1 + $y2) / 2.0}]
        }
        # iout_b line of the row
        set ya [row_y $j [lindex $iob 0]]; set yb [row_y $j [lindex $iob 1]]
        set y1 [expr {min($ya, $yb)}]; set y2 [expr {max($ya, $yb)}]
        lay::rect Metal1 $xt $y1 [expr {$xt + $Wt}] $y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$rep} {
            # the replica row's iout_b is vee (plan::unit_nets): contacted to the tap strip below it
            lay::cut Cont [expr {$xt + 1.10}] $yc
        } else {
            lay::rect Metal1 $xr $y1 [expr {$xb_nb + 0.25}] $y2
            lay::rect Metal1 [expr {$xb_nb - 0.25}] [expr {$yc - 0.145}] [expr {$xb_nb + 0.25}] [expr {$yc + 0.145}]
            lay::cut Via1 $xb_nb $yc
        }
        # vbn: the row's poly stripe out past the last unit, contacted onto the iref bus
        set p1 [row_y $j [lindex $poly 0]]; set p2 [row_y $j [lindex $poly 1]]
        set pa [expr {min($p1, $p2)}]; set pb [expr {max($p1, $p2)}]; set pc [expr {($pa + $pb) / 2.0}]
        lay::rect GatPoly $xr $pa [expr {$xb_iref + 0.20}] $pb
        foreach dy {-0.5 0 0.5} { lay::cut Cont $xb_iref [expr {$pc + $dy}] }
        lay::rect Metal1 [expr {$xb_iref - 0.145}] [expr {$pc - 0.65}] [expr {$xb_iref + 0.145}] [expr {$pc + 0.65}]
        lay::cut Via1 $xb_iref $pc
    }
    # the buses (Metal2), from below the ring (iref's pin) to the cascodes above it
    set ybus1 [expr {$ry1 - 1.10}]
    vline Metal2 $xb_iref $ybus1 [expr {$top + 0.30}] 0.30
    vline Metal2 $xb_na -0.30 [expr {$ycas + 1.00}] 1.00
    vline Metal2 $xb_nb -0.30 [expr {$ycas + 1.00}] 1.00

    # ---- tracks, personalisation, decoder wiring
    # which pairs each row's units use, and the track ends
    set used {}
    for {set j 0} {$j < $nr} {incr j} {
        for {set i 0} {$i < $nc} {incr i} {
            lassign [plan::unit_nets $map $dec $j $i] - - sw swb
            set ka [level_of $dec $j $sw]; set kb [level_of $dec $j $swb]
            dict set used $j,$ka 1; dict set used $j,$kb 1
            set x [lindex $colx $i]
            lay::cut Via2 [expr {$x + $xsw}] [level_y $j $ka]
            lay::cut Via2 [expr {$x + $xswb}] [level_y $j $kb]
        }
    }
    set xend [expr {$xr - 0.10}]
    set xjog {}                                    ;# borrowed pairs' Metal4 jogs in the gap
    for {set j 0} {$j < $nr} {incr j} {
        # vee and vdig tracks start in the gap, on a via stack from the row's rail
        if {[dict exists $used $j,0]} {
            set x [expr {$xg + 0.45}]
            # on the rail's centre line: the two rows sharing a rail share the via
            set yr [row_y $j 0.0]; set yl [level_y $j 0]
            lay::cut Via1 $x $yr
            vline Metal2 $x [expr {min($yr, $yl) - 0.145}] [expr {max($yr, $yl) + 0.145}] 0.29
            lay::cut Via2 $x $yl
            hline Metal3 [expr {$x - 0.145}] $xend $yl 0.20
        }
        if {[dict exists $used $j,7]} {
            # the leaf's vdig rail (its top edge) carried into the gap
            set yr [row_y $j 4.33]; set yl [level_y $j 7]
            set y1 [row_y $j 4.18]; set y2 [row_y $j 4.48]
            lay::rect Metal1 $xg [expr {min($y1, $y2)}] [expr {$xg + 0.90}] [expr {max($y1, $y2)}]
            set x [expr {$xg + 0.60}]
            lay::cut Via1 $x $yr
            vline Metal2 $x [expr {min($yr, $yl) - 0.145}] [expr {max($yr, $yl) + 0.145}] 0.29
            lay::cut Via2 $x $yl
            hline Metal3 [expr {$x - 0.145}] $xend $yl 0.20
        }
        # the pairs' tracks: from the leaf's output stubs (own slots) or from a jog in the gap
        foreach p {0 1 2} {
            if {![dict exists [dict get $dec feed] $j,$p]} continue
            lassign [dict get $dec feed $j,$p] jj s
            lassign [plan::leaf_outputs $dec $jj $s] tnet tbnet
            foreach {sfx dk} {t 1 tb 2} {
                set k [expr {$dk + 2 * $p}]
                if {![dict exists $used $j,$k]} continue
                # the track's net name: rows j and 18 - j decode the same segment with the same
                # inputs, so without names the LVS compare can only guess which is which (a true
                # symmetry of the netlist, reported as an ambiguous match)
                lay::label Metal3.text [expr {$sfx eq "t" ? $tnet : $tbnet}] [expr {$xend - 0.30}] [level_y $j $k]
                if {$jj == $j} {
                    set xs [expr {$xd + [dict get $stub s${s}$sfx]}]
                    lay::cut Via2 $xs [level_y $j $k]
                    hline Metal3 [expr {$xs - 0.145}] $xend [level_y $j $k] 0.20
                } else {
                    # the slot of row jj: its output track runs to a jog in the gap, Metal4 across to row j
                    set ks [expr {[dict get $out_level s${s}$sfx]}]
                    set xj [expr {$xg + 1.10 + 0.50 * [llength $xjog]}]
                    lappend xjog $xj
                    set xs [expr {$xd + [dict get $stub s${s}$sfx]}]
                    set ys [level_y $jj $ks]; set yt [level_y $j $k]
                    lay::cut Via2 $xs $ys
                    seg3 $xs $xj $ys
                    lay::cut Via3 $xj $ys
                    vline Metal4 $xj [expr {min($ys, $yt) - 0.145}] [expr {max($ys, $yt) + 0.145}] 0.29
                    lay::cut Via3 $xj $yt
                    hline Metal3 [expr {$xj - 0.145}] $xend $yt 0.20
                }
            }
        }
    }
    # leaf inputs: a Metal3 segment from the input line (Via3) to the stub (Via2); the predecoder
    # rows' t outputs back to their lines
    set span {}                                    ;# line -> {lowest highest} y it must reach
    proc ::dac8lay::reach {spanVar name y} {
        upvar $spanVar sp
        if {![dict exists $sp $name]} { dict set sp $name [list $y $y]; return }
        lassign [dict get $sp $name] a b
        dict set sp $name [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    }
    dict for {j slots} [dict get $dec slots] {
        foreach s {0 1} {
            foreach port {a b c} net [plan::leaf_inputs $dec $j $s] {
                set name s$s$port
                if {![dict exists $xline $net]} { error "dac8 layout: input net $net of row $j has no input line" }
                set xl [dict get $xline $net]; set xs [expr {$xd + [dict get $stub $name]}]
                set y [level_y $j [dict get $in_level $name]]
                lay::cut Via3 $xl $y
                seg3 $xl $xs $y
                lay::cut Via2 $xs $y
                reach span $net $y
            }
            if {[string match pre_* [lindex $slots $s]]} {
                lassign [plan::leaf_outputs $dec $j $s] t tb
                set name s${s}t
                set xl [dict get $xline $t]; set xs [expr {$xd + [dict get $stub $name]}]
                set y [level_y $j [expr {3 + $s}]]
                lay::cut Via2 $xs $y
                seg3 $xl $xs $y
                lay::cut Via3 $xl $y
                reach span $t $y
            }
        }
    }
    # vdig: every leaf's vdig rail (odd row edges and the top) carried left onto the vdig line
    set xv [dict get $xline vdig]
    for {set j 1} {$j <= $nr} {incr j 2} {
        set y [expr {$j * $H}]
        set y1 [expr {$y - 0.30}]; set y2 [expr {$j < $nr ? $y + 0.30 : $y}]
        lay::rect Metal1 [expr {$xv - 0.145}] $y1 $xd $y2
        set yc [expr {$j < $nr ? $y : $y - 0.15}]
        lay::cut Via1 $xv $yc
        lay::box Metal2 $xv $yc 0.52 0.29
        lay::cut Via2 $xv $yc
        lay::box Metal3 $xv $yc 0.52 0.29
        lay::cut Via3 $xv $yc
        reach span vdig $yc
    }
    # vee: its line tied to the ring's bottom side
    set xe [dict get $xline vee]
    set ye [expr {$ry1 + 0.25}]
    foreach c {Via1 Via2 Via3} { lay::cut $c $xe $ye }
    lay::box Metal2 $xe $ye 0.29 0.52
    lay::box Metal3 $xe $ye 0.29 0.52
    reach span vee $ye
    # the input lines (Metal4): the pins' lines from below the ring up to their last use, the
    # predecoded lines between their ends
    set ypin [expr {$ry1 - 1.00}]
    foreach name $lines {
        if {![dict exists $span $name]} { error "dac8 layout: input line $name is used by no leaf" }
        lassign [dict get $span $name] a b
        set x [dict get $xline $name]
        if {$name in {r1 r3 c1 c3}} {
            vline Metal4 $x [expr {$a - 0.145}] [expr {$b + 0.145}] 0.20
            lay::label Metal4.text $name $x [expr {($a + $b) / 2.0}]
        } else {
            vline Metal4 $x $ypin [expr {$b + 0.145}] 0.20
        }
    }
    foreach k {0 1 2 3 4 5 6 7} { lay::pin b$k Metal4 [dict get $xline b$k] [expr {$ypin + 0.10}] }
    lay::pin vdig Metal4 [dict get $xline vdig] [expr {$ypin + 0.10}]
    lay::pin iref Metal2 $xb_iref [expr {$ybus1 + 0.10}]
    lay::pin vee Metal1 [expr {$rx1 + 0.25}] [expr {($ry1 + $ry2) / 2.0}]

    # ---- the output cascodes above the ring: XQa (iout, fed by na) and XQb (iout_b, fed by nb) in
    #      two npn slots sharing their ring; emitters fed in Metal3 from the buses, bases on a Metal4
    #      line (vcb), collectors up in Metal3 to the pins
    lay::npn $qa_x $qy r0 1 0.9u 0.07u
    lay::npn $qb_x $qy r0 1 0.9u 0.07u
    lay::npn_slot_ring $qa_x $qy
    lay::npn_slot_ring $qb_x $qy
    # the npn rings' Metal1 down to the guard ring (both vee)
    foreach x [list [expr {$qa_x - 2.9}] [expr {$qb_x + 2.9}]] {
        lay::rect Metal1 [expr {$x - 0.25}] [expr {$ry2 - 0.50}] [expr {$x + 0.25}] [expr {$qy - 3.13 + 0.50}]
    }
    # nb bus over to XQb's column (1.00 wide, Metal2)
    lay::rect Metal2 [expr {$xb_nb - 0.50}] $ycas [expr {$qb_x + 0.50}] [expr {$ycas + 1.00}]
    foreach {x} [list $qa_x $qb_x] {
        # Via2 array bus -> Metal3, Metal3 feed up into the emitter's Metal2 pad, Via2 array there
        foreach dx {-0.205 0.205} { foreach dy {0.25 0.75} { lay::cut Via2 [expr {$x + $dx}] [expr {$ycas + $dy}] } }
        lay::rect Metal3 [expr {$x - 0.40}] $ycas [expr {$x + 0.40}] [expr {$qy + 0.55}]
        foreach dx {-0.205 0.205} { foreach dy {-0.41 0 0.41} { lay::cut Via2 [expr {$x + $dx}] [expr {$qy + $dy}] } }
        # collector: 4 Via1 under a Metal2 pad, 4 Via2 to Metal3, up to the pin level
        lay::cut_row Via1 $x [expr {$qy + 1.13}] 4 0.41
        lay::rect Metal2 [expr {$x - 0.76}] [expr {$qy + 1.02}] [expr {$x + 0.76}] [expr {$qy + 1.60}]
        lay::cut_row Via2 $x [expr {$qy + 1.40}] 4 0.41
        lay::rect Metal3 [expr {$x - 0.76}] [expr {$qy + 1.15}] [expr {$x + 0.76}] [expr {$qy + 4.50}]
        # base: Via1 on the pad's left end, stacked up to the vcb line (Metal4)
        set xb [expr {$x - 0.83}]; set yb [expr {$qy - 1.14}]
        lay::cut Via1 $xb $yb
        lay::box Metal2 [expr {$xb - 0.115}] $yb 0.52 0.29
        lay::cut Via2 $xb $yb
        lay::box Metal3 [expr {$xb - 0.115}] $yb 0.52 0.29
        lay::cut Via3 $xb $yb
    }
    hline Metal4 [expr {$qa_x - 0.83 - 0.145}] [expr {$qb_x - 0.83 + 0.145}] [expr {$qy - 1.14}] 0.29
    lay::pin iout Metal3 $qa_x [expr {$qy + 4.40}]
    lay::pin iout_b Metal3 $qb_x [expr {$qy + 4.40}]
    lay::pin vcb Metal4 [expr {($qa_x + $qb_x) / 2.0}] [expr {$qy - 1.14}]
}

dac8lay::draw
