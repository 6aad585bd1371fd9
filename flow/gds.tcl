# gds.tcl: build the layout of a design as GDS.
#   tclsh flow/gds.tcl <design>
# Sources cells/<cell>/layout.tcl for every cell in cells/<design>/parts.txt
# (leaves first), collects what they draw into one plain-text placement list,
# adds the wrapper top cell <design>_lvs (one <design> instance plus the pin
# labels the design's layout.tcl declared with lay::pin), and renders the list
# with flow/gds_writer.py in KLayout. Output: build/<design>/gds/<design>.gds
# and the list beside it (<design>.place). Every geometry decision is made here
# and in the layout.tcl files; the writer only draws.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib tiler.tcl]

namespace eval lay {
    # GDS layer/datatype of the kit's layers that the layouts draw on
    # (sg13g2.lyp / the LVS deck's layers_definitions.lvs).
    variable layers {
        Activ 1/0  GatPoly 5/0  Cont 6/0  nSD 7/0  pSD 14/0  NWell 31/0
        Metal1 8/0 Metal1.pin 8/2 Metal1.text 8/25
        Via1 19/0
        Metal2 10/0 Metal2.pin 10/2 Metal2.text 10/25
        Via2 29/0
        Metal3 30/0 Metal3.pin 30/2 Metal3.text 30/25
        Via3 49/0
        Metal4 50/0 Metal4.pin 50/2 Metal4.text 50/25
        Via4 66/0
        Metal5 67/0 Metal5.pin 67/2 Metal5.text 67/25
        TopVia1 125/0
        TopMetal1 126/0 TopMetal1.pin 126/2 TopMetal1.text 126/25
        TEXT 63/0
    }
    variable order {}     ;# cells in the order they were begun
    variable body         ;# cell -> list of placement lines
    variable seen         ;# cell,line -> 1 (one copy of a shape per cell)
    variable cur ""
    variable pins {}      ;# list of {name layer x y} for the wrapper
    array set body {}
    array set seen {}

    # Kit rules the helpers lean on (IHP SG13G2 layout rules, as checked by
    # the kit's KLayout DRC deck): Cont 0.16 square, space 0.18 (0.20 in
    # arrays > 4x4); Via1..Via4 0.19 square, space 0.22.
    variable cut_size {Cont 0.16 Via1 0.19 Via2 0.19 Via3 0.19 Via4 0.19 TopVia1 0.42}

    # npn13G2 (Nx=1) as the SG13_dev PCell draws it, relative to the instance
    # origin at r0 (measured by instantiating it alone): the p+ Activ ring is
    # x -3.15..3.15, y -3.13..3.58, 0.5 wide, uncontacted. Neighbouring HBTs
    # share ring segments, so the slot pitch is the ring size less one ring width.
    variable npn_ring {-3.15 -3.13 3.15 3.58}
    variable ring_w 0.5
    variable npn_px 5.8
    variable npn_py 6.21
}

proc lay::nm {v} {  ;# a length in um on the 1 nm grid, printed plainly
    set n [expr {round(double($v) * 1000.0)}]
    # sums of um values carry float noise; anything further off is a mistake
    if {abs(double($v) * 1000.0 - $n) > 1e-6} { error "layout: $v um is off the 1 nm grid" }
    return [format %.3f [expr {$n / 1000.0}]]
}

proc lay::emit {line} {
    variable cur
    variable body
    variable seen
    if {$cur eq ""} { error "layout: drawing before lay::cell" }
    if {[info exists seen($cur,$line)]} return
    set seen($cur,$line) 1
    lappend body($cur) $line
}

proc lay::cell {name} {
    variable cur
    variable order
    variable body
    if {$name in $order} { error "layout: cell $name begun twice" }
    lappend order $name
    set body($name) {}
    set cur $name
}

proc lay::need_layer {layer} {
    variable layers
    if {![dict exists $layers $layer]} { error "layout: unknown layer $layer" }
}

proc lay::rect {layer x1 y1 x2 y2} {
    need_layer $layer
    set xa [nm [expr {min($x1, $x2)}]]; set xb [nm [expr {max($x1, $x2)}]]
    set ya [nm [expr {min($y1, $y2)}]]; set yb [nm [expr {max($y1, $y2)}]]
    if {$xa == $xb || $ya == $yb} { error "layout: empty $layer box $x1 $y1 $x2 $y2" }
    emit "rect $layer $xa $ya $xb $yb"
}

proc lay::box {layer cx cy w h} {  ;# box by centre and size
    rect $layer [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}] \
        [expr {$cx + $w / 2.0}] [expr {$cy + $h / 2.0}]
}

proc lay::cut {kind cx cy} {  ;# one contact or via, centred at cx cy
    variable cut_size
    set s [dict get $cut_size $kind]
    box $kind $cx $cy $s $s
}

# A row of cuts centred at cx,cy along x (dir x) or y (dir y), n cuts at pitch p.
proc lay::cut_row {kind cx cy n p {dir x}} {
    for {set i 0} {$i < $n} {incr i} {
        set o [expr {($i - ($n - 1) / 2.0) * $p}]
        if {$dir eq "x"} { cut $kind [expr {$cx + $o}] $cy } else { cut $kind $cx [expr {$cy + $o}] }
    }
}

proc lay::label {layer text x y} {
    need_layer $layer
    if {[regexp {\s} $text]} { error "layout: label with blanks: $text" }
    emit "text $layer $text [nm $x] [nm $y]"
}

proc lay::pcell {lib pcell x y orient params} {
    set kv {}
    dict for {k v} $params { lappend kv "$k=$v" }
    emit "pcell $lib $pcell [nm $x] [nm $y] $orient [join $kv { }]"
}

proc lay::inst {cell x y orient} {
    emit "inst $cell [nm $x] [nm $y] $orient"
}

# A top-level pin of the design: a label on a metal's text purpose, placed
# into the wrapper cell <design>_lvs over the design's metal, and the same
# label in the design cell itself. The inner label names the net inside the
# design, which the LVS compare needs to tell mirror-image nets (in_p/in_n,
# out_p/out_n) apart when it matches the design cell on its own; without it
# the pairing of such nets is arbitrary and the wrapper then reports a port
# swap that is not there.
# A block used inside a larger design (dac8 in dac_arrays) keeps its own pin labels as labels of
# its cell; the wrapper takes the pins of the design's own cell only.
proc lay::pin {name metal x y} {
    variable pins
    variable cur
    need_layer $metal.text
    lappend pins [list $name $metal $x $y $cur]
    label $metal.text $name $x $y
}

# npn13G2 from the kit's PCell. Sizes are given explicitly by the caller.
proc lay::npn {x y orient nx le we} {
    pcell SG13_dev npn13G2 $x $y $orient [dict create Nx $nx le $le we $we]
}

# Contacts and Metal1 over one side of a 0.5 um tie ring, leaving the corner
# squares (which get one contact each, see ring_contacts) so that contacts of
# two crossing sides never come closer than the Cont space.
proc lay::side_contacts {x1 y1 x2 y2} {
    variable ring_w
    set cs 0.16; set sp 0.20
    set p [expr {$cs + $sp}]
    if {$x2 - $x1 > $y2 - $y1} {
        set a [expr {$x1 + $ring_w + 0.01}]; set b [expr {$x2 - $ring_w - 0.01}]
        set n [expr {int(floor(($b - $a + $sp) / $p + 1e-9))}]
        if {$n > 0} { cut_row Cont [expr {($a + $b) / 2.0}] [expr {($y1 + $y2) / 2.0}] $n $p x }
    } else {
        set a [expr {$y1 + $ring_w + 0.01}]; set b [expr {$y2 - $ring_w - 0.01}]
        set n [expr {int(floor(($b - $a + $sp) / $p + 1e-9))}]
        if {$n > 0} { cut_row Cont [expr {($x1 + $x2) / 2.0}] [expr {($a + $b) / 2.0}] $n $p y }
    }
    rect Metal1 $x1 $y1 $x2 $y2
}

# Contacts and Metal1 all around a tie ring whose outer edge is x1 y1 x2 y2.
proc lay::ring_contacts {x1 y1 x2 y2} {
    variable ring_w
    set w $ring_w
    side_contacts $x1 $y1 $x2 [expr {$y1 + $w}]
    side_contacts $x1 [expr {$y2 - $w}] $x2 $y2
    side_contacts $x1 $y1 [expr {$x1 + $w}] $y2
    side_contacts [expr {$x2 - $w}] $y1 $x2 $y2
    foreach cx [list [expr {$x1 + $w / 2.0}] [expr {$x2 - $w / 2.0}]] {
        foreach cy [list [expr {$y1 + $w / 2.0}] [expr {$y2 - $w / 2.0}]] { cut Cont $cx $cy }
    }
}

# A closed, contacted p+ substrate tie ring (Activ + pSD, Cont and Metal1 all
# around). x1 y1 x2 y2 is the outer edge of the Activ; pSD encloses the Activ
# by psd_enc on both edges.
proc lay::ptap_ring {x1 y1 x2 y2 {psd_enc 0.1}} {
    variable ring_w
    set w $ring_w
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect Activ $a $b $c $d
    }
    set e $psd_enc
    set W [expr {$w + 2 * $e}]
    foreach {a b c d} [list [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y1 - $e + $W}] \
                           [expr {$x1 - $e}] [expr {$y2 + $e - $W}] [expr {$x2 + $e}] [expr {$y2 + $e}] \
                           [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x1 - $e + $W}] [expr {$y2 + $e}] \
                           [expr {$x2 + $e - $W}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]] {
        rect pSD $a $b $c $d
    }
    ring_contacts $x1 $y1 $x2 $y2
}

# Contacts and Metal1 over the ring of an npn13G2 slot centred (as the r0 PCell
# origin) at x y.
proc lay::npn_slot_ring {x y} {
    variable npn_ring
    lassign $npn_ring a b c d
    ring_contacts [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
}

proc lay::write_place {path design} {
    variable layers
    variable order
    variable body
    variable pins
    set out "# placement list of $design, written by flow/gds.tcl from cells/*/layout.tcl\n"
    dict for {name ld} $layers {
        lassign [split $ld /] l d
        append out "layer $name $l $d\n"
    }
    foreach c $order {
        append out "cell $c\n"
        foreach line $body($c) { append out "$line\n" }
    }
    append out "cell ${design}_lvs\n"
    append out "inst $design 0.000 0.000 r0\n"
    foreach p $pins {
        lassign $p name metal x y cell
        if {$cell ne $design} continue
        append out "text $metal.text $name [nm $x] [nm $y]\n"
    }
    nq::spit $path $out
}

# The layout cells a part's layout.tcl must draw: the subcircuits of its netlist
# cells/<part>/<part>.spice (one part may hold several cells, such as the two
# sizes of polyphase_section), else the part's own name.
proc lay::part_cells {part} {
    set f [file join [nq::celldir $part] $part.spice]
    if {![file exists $f]} { return [list $part] }
    set cells [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [nq::slurp $f]]
    set names [lmap {- c} $cells {set c}]
    return [expr {[llength $names] ? $names : [list $part]}]
}

proc lay::build {design} {
    variable order
    variable pins
    # no GDS of an earlier run may survive this one's failure
    set gds [file join [nq::build $design] gds $design.gds]
    file delete -force $gds
    if {[catch {nq::design_parts $design} parts]} { nq::die $parts }
    foreach cell $parts {
        set script [file join [nq::celldir $cell] layout.tcl]
        if {[catch {nq::need_file $script "layout of $cell"} e]} { nq::die $e }
        if {[catch {uplevel #0 [list source $script]} err]} {
            nq::die "layout of $cell ($script): $err"
        }
        foreach c [lay::part_cells $cell] {
            if {$c ni $order} { nq::die "$script did not draw cell $c (lay::cell $c)" }
        }
    }
    if {$design ni $order} { nq::die "no layout drawn for $design" }
    # every port of the design needs a pin label, and no label may name a non-port
    set ports [regexp -all -inline {\S+} [nq::slurp [file join [nq::celldir $design] ports.txt]]]
    set named [lsort -unique [lmap p $pins {expr {[lindex $p 4] eq $design ? [lindex $p 0] : [continue]}}]]
    foreach p $ports { if {$p ni $named} { nq::die "port $p of $design has no pin label (lay::pin)" } }
    foreach n $named { if {$n ni $ports} { nq::die "pin label $n is not a port of $design" } }

    set dir [file join [nq::build $design] gds]
    file mkdir $dir
    set place [file join $dir $design.place]
    # the writer writes a candidate; it becomes the GDS only after every check
    set candidate [file join $dir $design.candidate.gds]
    write_place $place $design
    file delete -force $candidate

    nq::need_tool klayout
    if {![info exists ::env(PDK_ROOT)]} { nq::die "PDK_ROOT is not set" }
    set kpath [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    if {![file isdirectory $kpath]} { nq::die "kit KLayout folder missing: $kpath" }
    set ::env(KLAYOUT_PATH) $kpath
    set writer [file join [nq::root] flow gds_writer.py]
    if {[catch {exec klayout -zz -rd place=$place -rd out=$candidate -r $writer 2>@1} msg opts]} {
        file delete -force $candidate
        nq::die "gds_writer.py failed:\n$msg"
    }
    if {![regexp -line "^top cell: ${design}_lvs\$" $msg] || [llength [regexp -all -line -inline {^top cell:} $msg]] != 1} {
        file delete -force $candidate
        nq::die "GDS should have the single top cell ${design}_lvs; writer said:\n$msg"
    }
    if {[catch {nq::need_file $candidate "GDS"} e]} { nq::die $e }
    file rename -force $candidate $gds
    puts [string map [list $candidate $gds] $msg]
    puts "GDS: $gds"
}

if {[info exists argv0] && [file tail $argv0] eq "gds.tcl"} {
    if {[llength $argv] != 1} { nq::die "usage: tclsh flow/gds.tcl <design>" }
    lay::build [lindex $argv 0]
}
