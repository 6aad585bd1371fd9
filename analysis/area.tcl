# area.tcl: a floor plan of the core against 320 x 380 um (section f of the report).
#   tclsh analysis/area.tcl --out DIR [--workers N]
# Block sizes come from what exists: the landed vga_slice's measured bounding box
# (build/vga_slice/results/area.tsv, written by `make gds area`), the I/Q generator's
# device area (polyphase section), the DAC unit pitch and array size (DAC section).
# Blocks not designed yet (subtractor and buffer, bias) get a stated footprint.
# The plan: the four DAC arrays side by side in one strip above a signal row that
# runs left to right: I/Q generator | VGA quad | subtractor and buffer, bias; a
# routing channel between the strip and the row and an edge all round.
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval nq {}

# Spacing and overheads of the plan (um), each with its reason.
set nq::plan {
    gap 5.0
    channel 20.0
    edge 10.0
    guard 3.0
    decoder_h 15.0
    iq_overhead 3.0
    quad_strip 10.0
}
# gap:        between neighbouring blocks (wells, guard rings of each block are inside it)
# channel:    between the DAC strip and the signal row: eight DAC outputs and bit lines in Metal2/3
# edge:       all round the core (supply rails)
# guard:      each DAC array's dummy-free margin: 2 um contacted p+ ring and 1 um space, each side
# decoder_h:  a strip under each DAC array for its 4-to-15 thermometer decoder and bit latches
#             (digital, not designed yet; the DAC section's 4+4 segmentation needs it)
# iq_overhead: drawn area of the polyphase devices times this for spacing, symmetric routing, ring
# quad_strip: a strip beside the VGA quad for the eight replica diodes of the steering interface

# The plan's blocks: list of {name w h why}; and its box. Pure arithmetic, so that
# the tests can call it on chosen sizes.
proc nq::floor_blocks {slice_w slice_h iq_area dac_nw dac_nh pitch_x pitch_y} {
    foreach v [list $slice_w $slice_h $iq_area $dac_nw $dac_nh $pitch_x $pitch_y] {
        if {[nq::num $v "plan input"] <= 0} { error "plan input not positive: $v" }
    }
    set g [dict get $nq::plan gap]
    set quad_w [expr {2 * $slice_w + $g + [dict get $nq::plan quad_strip]}]
    set quad_h [expr {2 * $slice_h + $g}]
    set iq_side [expr {sqrt($iq_area * [dict get $nq::plan iq_overhead])}]
    set dac_w [expr {$dac_nw * $pitch_x + 2 * [dict get $nq::plan guard]}]
    set dac_h [expr {$dac_nh * $pitch_y + 2 * [dict get $nq::plan guard] + [dict get $nq::plan decoder_h]}]
    return [list \
        [list iq_generator $iq_side $iq_side "polyphase devices x [dict get $nq::plan iq_overhead]"] \
        [list vga_quad $quad_w $quad_h "2 x 2 measured slices and the replica-diode strip"] \
        [list subtractor_buffer $slice_w [expr {2 * $slice_h}] "footprint of two slices (not designed yet)"] \
        [list bias 20.0 20.0 "footprint allotted (not designed yet)"] \
        [list dac_array $dac_w $dac_h "one array: [format %g $dac_nw] x [format %g $dac_nh] unit pitches of $pitch_x x $pitch_y um, its guard margin and a [dict get $nq::plan decoder_h] um decoder strip; four of them"]]
}

# The box of one arrangement of the DAC arrays: "strip" (the four side by side
# above the signal row) or "split" (two above it, two below it).
proc nq::floor_box {blocks arrangement} {
    foreach b $blocks { dict set sz [lindex $b 0] [lrange $b 1 2] }
    set g [dict get $nq::plan gap]
    lassign [dict get $sz iq_generator] iw ih
    lassign [dict get $sz vga_quad] qw qh
    lassign [dict get $sz subtractor_buffer] sw sh
    lassign [dict get $sz bias] bw bh
    lassign [dict get $sz dac_array] dw dh
    # signal row: iq | quad | (subtractor above bias)
    set row_w [expr {$iw + $g + $qw + $g + max($sw, $bw)}]
    set row_h [expr {max($ih, $qh, $sh + $g + $bh)}]
    set e [dict get $nq::plan edge]
    set ch [dict get $nq::plan channel]
    switch -- $arrangement {
        strip {
            set dacs_w [expr {4 * $dw + 3 * $g}]
            set w [expr {max($row_w, $dacs_w) + 2 * $e}]
            set h [expr {$dh + $ch + $row_h + 2 * $e}]
        }
        split {
            set dacs_w [expr {2 * $dw + $g}]
            set w [expr {max($row_w, $dacs_w) + 2 * $e}]
            set h [expr {2 * $dh + 2 * $ch + $row_h + 2 * $e}]
        }
        default { error "unknown arrangement $arrangement" }
    }
    set used 0.0
    foreach b $blocks {
        set n [expr {[lindex $b 0] eq "dac_array" ? 4 : 1}]
        set used [expr {$used + $n * [lindex $b 1] * [lindex $b 2]}]
    }
    return [dict create arrangement $arrangement w $w h $h short [expr {min($w, $h)}] long [expr {max($w, $h)}] \
                used $used row_w $row_w row_h $row_h dacs_w $dacs_w dac_h $dh]
}

# The arrangement that leaves the most room: the least of the larger of
# short/short_limit and long/long_limit. Returns its box.
proc nq::floor_best {blocks short_lim long_lim} {
    set best ""
    foreach a {strip split} {
        set b [nq::floor_box $blocks $a]
        set fill [expr {max([dict get $b short] / $short_lim, [dict get $b long] / $long_lim)}]
        dict set b fill $fill
        if {$best eq "" || $fill < [dict get $best fill]} { set best $b }
    }
    return $best
}

if {[info exists argv0] && [file tail $argv0] eq "area.tcl"} {
    set o [nq::section_args $argv]
    set dir [dict get $o out]
    set lim {}
    foreach r [nq::read_tsv [file join [nq::root] spec table.tsv]] {
        if {[dict get $r block] eq "core" && [dict get $r id] in {core_width core_height}} {
            dict set lim [dict get $r id] [nq::num [dict get $r limit] "[dict get $r id] limit"]
        }
    }
    set slice_area [file join [file dirname $::nq::analysis_top] vga_slice results area.tsv]
    if {[catch {
        set t {}
        foreach r [nq::read_tsv $slice_area] { dict set t [dict get $r quantity] [nq::num [dict get $r value] "slice [dict get $r quantity]"] }
        if {![dict exists $t width_um] || ![dict exists $t height_um]} { error "$slice_area: width_um or height_um missing" }
        set iq_area [nq::analysis_figure polyphase device_area_um2]
        set nw [nq::analysis_figure dac dac_array_units_w]
        set nh [nq::analysis_figure dac dac_array_units_h]
        set px [nq::analysis_figure dac dac_unit_pitch_x_um]
        set py [nq::analysis_figure dac dac_unit_pitch_y_um]
        set blocks [nq::floor_blocks [dict get $t width_um] [dict get $t height_um] $iq_area $nw $nh $px $py]
        set box [nq::floor_best $blocks [dict get $lim core_width] [dict get $lim core_height]]
        set other [nq::floor_box $blocks [expr {[dict get $box arrangement] eq "strip" ? "split" : "strip"}]]
    } err]} { nq::die "area: $err (the slice's box comes from make gds area)" }

    set md "## Area: floor plan of the core against 320 x 380 um\n\n"
    append md "Blocks (um); the slice's box is the landed layout's, measured by `make gds area`:\n\n"
    append md "| block | count | width | height | from |\n|---|---|---|---|---|\n"
    foreach b $blocks {
        lassign $b name w h why
        append md "| $name | [expr {$name eq "dac_array" ? 4 : 1}] | [nq::f $w 1] | [nq::f $h 1] | $why |\n"
    }
    set a [dict get $box arrangement]
    append md "\nTwo arrangements were sized: the four DAC arrays in one strip above the signal row, or split two above\n"
    append md "and two below it. The signal row runs left to right: I/Q generator | VGA quad | subtractor and buffer over\n"
    append md "the bias ([nq::f [dict get $box row_w] 1] x [nq::f [dict get $box row_h] 1] um); [dict get $nq::plan channel] um routing channel between the\n"
    append md "DACs and the row, [dict get $nq::plan edge] um edge all round, [dict get $nq::plan gap] um between blocks.\n"
    append md "strip: [nq::f [dict get [expr {$a eq "strip" ? $box : $other}] w] 1] x [nq::f [dict get [expr {$a eq "strip" ? $box : $other}] h] 1] um;\n"
    append md "split: [nq::f [dict get [expr {$a eq "split" ? $box : $other}] w] 1] x [nq::f [dict get [expr {$a eq "split" ? $box : $other}] h] 1] um. Chosen: $a\n"
    append md "(the one farther inside both limits).\n\n"
    if {$a eq "strip"} {
        append md "    +------------------------------------------+\n"
        append md "    | DAC I+ | DAC I- | DAC Q+ | DAC Q-        |\n"
        append md "    |------------ routing channel -------------|\n"
        append md "    | I/Q gen | VGA quad | subtractor, buffer  |\n"
        append md "    |         |          | bias                |\n"
        append md "    +------------------------------------------+\n\n"
    } else {
        append md "    +------------------------------------------+\n"
        append md "    |     DAC I+     |     DAC I-              |\n"
        append md "    |------------ routing channel -------------|\n"
        append md "    | I/Q gen | VGA quad | subtractor, buffer  |\n"
        append md "    |         |          | bias                |\n"
        append md "    |------------ routing channel -------------|\n"
        append md "    |     DAC Q+     |     DAC Q-              |\n"
        append md "    +------------------------------------------+\n\n"
    }
    set short [dict get $box short]; set long [dict get $box long]
    lassign [nq::judge $short <= [dict get $lim core_width]] v1
    lassign [nq::judge $long <= [dict get $lim core_height]] v2
    append md "Core box [nq::f [dict get $box w] 1] x [nq::f [dict get $box h] 1] um: shorter side [nq::f $short 1] um against\n"
    append md "[dict get $lim core_width] um ($v1), longer side [nq::f $long 1] um against [dict get $lim core_height] um ($v2), as an estimate;\n"
    append md "blocks fill [nq::f [expr {100.0 * [dict get $box used] / ([dict get $box w] * [dict get $box h])}] 0] % of the box. The rows core_width and core_height are judged on the\n"
    append md "core's layout.\n"
    nq::write_figures $dir [list \
        [list plan_width_um [format %.6g [dict get $box w]] um "floor plan box, horizontal"] \
        [list plan_height_um [format %.6g [dict get $box h]] um "floor plan box, vertical"] \
        [list plan_short_um [format %.6g $short] um "shorter side"] \
        [list plan_long_um [format %.6g $long] um "longer side"] \
        [list plan_split [expr {$a eq "split"}] 1 "1: DAC arrays two above and two below the signal row; 0: one strip"] \
        [list blocks_area_um2 [format %.6g [dict get $box used]] um2 "sum of the blocks"] \
        [list slice_width_um [dict get $t width_um] um "measured"] \
        [list slice_height_um [dict get $t height_um] um "measured"]]
    nq::spit [file join $dir section.md] $md
}
