# tiler.tcl: the project's one placer for arrays of leaf cells (sourced by
# flow/gds.tcl; the lay:: procs are there).
#
# A leaf declares its boundary box once, in its own coordinates, right after
# lay::cell (like a standard cell's placement boundary: what the tiler abuts;
# rails that two neighbours share may sit centred on it):
#     tiler::boundary CELL X1 Y1 X2 Y2
# A block places leaves with a placement list, one entry a placement
#     {NAME CELL X Y ORIENT}
# NAME is the block's own name for the instance (used in abutment requests and
# messages), X Y the instance origin in um, ORIENT one of KLayout's fix-point
# codes r0 r90 r180 r270 m0 m45 m90 m135 (m0: mirror at the x axis, y -> -y;
# m90: mirror at the y axis, x -> -x; as flow/gds_writer.py renders them):
#     tiler::place LIST ?-abut {{NAME_A SIDE NAME_B} ...}?
# SIDE (left right bottom top) is the side of A that must coincide with the
# opposite side of B: same line, same extent (a gap, an overlap or an offset
# along the edge is refused). tiler::place checks every entry first and emits
# nothing unless all pass: known cell (a declared boundary), known orientation,
# origin on the placement grid (the kit's 5 nm), unique names, no two placed
# boxes overlapping (touching is allowed), every abutment request met. Then it
# writes one `inst CELL X Y ORIENT` line per entry into the current lay:: cell
# (lay::inst -> the placement list -> flow/gds_writer.py) and returns
# NAME -> placed box {x1 y1 x2 y2}. Errors start with "tiler:" and name the
# cells, the instances and their boxes.
#
# Arrays: tiler::array writes the placement list of an nx x ny array (and its
# abutment requests) for tiler::place; see the proc.

namespace eval tiler {
    variable bounds          ;# cell -> {x1 y1 x2 y2}, in the cell's own coordinates
    array set bounds {}
    variable grid_nm 5       ;# placement grid: the kit's manufacturing grid
    variable orients {r0 r90 r180 r270 m0 m45 m90 m135}
    variable sides {left right bottom top}
}

proc tiler::fmt {v} { return [format %.3f $v] }
proc tiler::fbox {b} { return "([fmt [lindex $b 0]], [fmt [lindex $b 1]]) .. ([fmt [lindex $b 2]], [fmt [lindex $b 3]])" }

# a length in um -> integer nm (the tiler compares in nm, never in floats);
# an error when the value is not a number or not on the 1 nm database grid
proc tiler::nm {v what} {
    if {![string is double -strict $v]} { error "tiler: $what is not a number: '$v'" }
    set n [expr {round(double($v) * 1000.0)}]
    if {abs(double($v) * 1000.0 - $n) > 1e-6} { error "tiler: $what $v um is off the 1 nm grid" }
    return $n
}

proc tiler::boundary {cell x1 y1 x2 y2} {
    variable bounds
    if {[info exists bounds($cell)]} { error "tiler: boundary of $cell declared twice" }
    set b {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend b [nm $v "boundary of $cell"] }
    lassign $b a c d e
    if {$d <= $a || $e <= $c} { error "tiler: boundary of $cell is empty or inverted: [fbox [list $x1 $y1 $x2 $y2]]" }
    set bounds($cell) $b
    return
}

# width and height of a cell's boundary (um)
proc tiler::size {cell} {
    variable bounds
    if {![info exists bounds($cell)]} { error "tiler: unknown cell $cell (no boundary declared with tiler::boundary)" }
    lassign $bounds($cell) a b c d
    return [list [expr {($c - $a) / 1000.0}] [expr {($d - $b) / 1000.0}]]
}

# a point (nm) through an orientation (about the origin)
proc tiler::xform {o x y} {
    switch -- $o {
        r0   { return [list $x $y] }
        r90  { return [list [expr {-$y}] $x] }
        r180 { return [list [expr {-$x}] [expr {-$y}]] }
        r270 { return [list $y [expr {-$x}]] }
        m0   { return [list $x [expr {-$y}]] }
        m45  { return [list $y $x] }
        m90  { return [list [expr {-$x}] $y] }
        m135 { return [list [expr {-$y}] [expr {-$x}]] }
    }
    error "tiler: unknown orientation $o"
}

# the boundary of a cell placed at origin (nm) with orientation: {x1 y1 x2 y2} nm
proc tiler::placed_nm {cell xo yo o} {
    variable bounds
    lassign $bounds($cell) a b c d
    lassign [xform $o $a $b] p q
    lassign [xform $o $c $d] r s
    return [list [expr {min($p, $r) + $xo}] [expr {min($q, $s) + $yo}] \
                 [expr {max($p, $r) + $xo}] [expr {max($q, $s) + $yo}]]
}

proc tiler::um_box {b} { return [lmap v $b {expr {$v / 1000.0}}] }

# The origin (um) that puts the lower-left corner of CELL's placed boundary at
# X1 Y1 with orientation O (for blocks that place by boxes).
proc tiler::origin_for {cell o x1 y1} {
    variable orients
    if {$o ni $orients} { error "tiler: unknown orientation '$o' for $cell (one of $orients)" }
    size $cell
    set b [placed_nm $cell 0 0 $o]
    return [list [expr {([nm $x1 "x of $cell"] - [lindex $b 0]) / 1000.0}] \
                 [expr {([nm $y1 "y of $cell"] - [lindex $b 1]) / 1000.0}]]
}

# Check a placement list and its abutment requests; returns NAME -> {cell x y o box}
# (box in nm). Raises the first problem found.
proc tiler::check {entries abut} {
    variable bounds
    variable orients
    variable grid_nm
    variable sides
    set placed [dict create]
    set order {}
    if {![llength $entries]} { error "tiler: empty placement list" }
    foreach e $entries {
        if {[llength $e] != 5} { error "tiler: placement '$e' is not {NAME CELL X Y ORIENT}" }
        lassign $e name cell x y o
        if {[dict exists $placed $name]} { error "tiler: instance name $name used twice" }
        if {![info exists bounds($cell)]} {
            error "tiler: $name: unknown cell $cell (no boundary declared with tiler::boundary)"
        }
        if {$o ni $orients} { error "tiler: $name ($cell): unknown orientation '$o' (one of $orients)" }
        set xn [nm $x "x of $name ($cell)"]
        set yn [nm $y "y of $name ($cell)"]
        if {$xn % $grid_nm || $yn % $grid_nm} {
            error "tiler: $name ($cell) at ([fmt $x], [fmt $y]) is off the [expr {$grid_nm}] nm placement grid"
        }
        set box [placed_nm $cell $xn $yn $o]
        dict set placed $name [list $cell $x $y $o $box]
        lappend order $name
    }
    # abutment requests
    foreach r $abut {
        if {[llength $r] != 3} { error "tiler: abutment request '$r' is not {NAME_A SIDE NAME_B}" }
        lassign $r a side b
        foreach x [list $a $b] {
            if {![dict exists $placed $x]} { error "tiler: abutment request '$r' names $x, which is not placed" }
        }
        if {$side ni $sides} { error "tiler: abutment request '$r': side '$side' is not one of $sides" }
        lassign [dict get $placed $a] ca - - - ba
        lassign [dict get $placed $b] cb - - - bb
        lassign $ba ax1 ay1 ax2 ay2
        lassign $bb bx1 by1 bx2 by2
        switch -- $side {
            right  { set d [expr {$bx1 - $ax2}]; set o1 [expr {$by1 - $ay1}]; set o2 [expr {$by2 - $ay2}]; set along y }
            left   { set d [expr {$ax1 - $bx2}]; set o1 [expr {$by1 - $ay1}]; set o2 [expr {$by2 - $ay2}]; set along y }
            top    { set d [expr {$by1 - $ay2}]; set o1 [expr {$bx1 - $ax1}]; set o2 [expr {$bx2 - $ax2}]; set along x }
            bottom { set d [expr {$ay1 - $by2}]; set o1 [expr {$bx1 - $ax1}]; set o2 [expr {$bx2 - $ax2}]; set along x }
        }
        set what "$a ($ca) at [fbox [um_box $ba]] and $b ($cb) at [fbox [um_box $bb]]"
        if {$d > 0} { error "tiler: $what do not abut on the $side side of $a: gap of [expr {$d}] nm" }
        if {$d < 0} { error "tiler: $what do not abut on the $side side of $a: overlap of [expr {-$d}] nm" }
        if {$o1 != 0 || $o2 != 0} {
            error "tiler: $what do not abut on the $side side of $a: edges offset along $along by [expr {$o1}] nm (start) and [expr {$o2}] nm (end)"
        }
    }
    # overlaps: any two boxes sharing area (edges may touch); checked after the
    # abutment requests, so that a pair asked to abut is told how it misses
    set n [llength $order]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $order $i]
        lassign [dict get $placed $a] ca - - - ba
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $order $j]
            lassign [dict get $placed $b] cb - - - bb
            if {[lindex $ba 0] < [lindex $bb 2] && [lindex $bb 0] < [lindex $ba 2] &&
                [lindex $ba 1] < [lindex $bb 3] && [lindex $bb 1] < [lindex $ba 3]} {
                error "tiler: $a ($ca) at [fbox [um_box $ba]] overlaps $b ($cb) at [fbox [um_box $bb]]"
            }
        }
    }
    return $placed
}

proc tiler::place {entries args} {
    set abut {}
    foreach {k v} $args {
        if {$k ne "-abut"} { error "tiler: unknown option $k (tiler::place LIST ?-abut REQUESTS?)" }
        set abut $v
    }
    if {[llength $args] % 2} { error "tiler: option without value: $args" }
    set placed [check $entries $abut]
    set out [dict create]
    foreach e $entries {
        lassign $e name cell x y o
        lay::inst $cell $x $y $o
        dict set out $name [um_box [lindex [dict get $placed $name] 4]]
    }
    return $out
}

# An array of one cell (all slots the same boundary size) as a placement list for
# tiler::place, with the abutment requests between neighbours:
#   tiler::array PREFIX CELL X0 Y0 NX NY ?options?
# Slot (i, j), i = column 0..NX-1 from the left, j = row 0..NY-1 from the
# bottom, fills the box X0 + i w .. X0 + (i+1) w, Y0 + j h .. Y0 + (j+1) h (w h
# the cell's boundary size) and is named PREFIX_i_j. Options:
#   -orient O        base orientation of every slot (r0; r90 r270 m45 m135 swap w and h)
#   -mirror_rows 1   every odd row mirrored at the x axis (neighbouring rows face
#                    each other with the same edge, sharing their rails)
#   -mirror_cols 1   every odd column mirrored at the y axis
#   -dummies LIST    slots {i j} ... that hold the dummy cell instead
#   -dummy_edge 1    every slot on the array's edge holds the dummy cell
#   -dummy_cell C    the dummy cell (same boundary size as CELL)
#   -abut 0          no abutment requests
# Returns {ENTRIES REQUESTS}.
proc tiler::array {prefix cell x0 y0 nx ny args} {
    variable orients
    set opt [dict create -orient r0 -mirror_rows 0 -mirror_cols 0 -dummies {} -dummy_edge 0 -dummy_cell "" -abut 1]
    if {[llength $args] % 2} { error "tiler: array $prefix: option without value: $args" }
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "tiler: array $prefix: unknown option $k" }
        dict set opt $k $v
    }
    foreach {k v} [list nx $nx ny $ny] {
        if {![string is integer -strict $v] || $v < 1} { error "tiler: array $prefix: $k must be a whole number >= 1, not '$v'" }
    }
    set base [dict get $opt -orient]
    if {$base ni $orients} { error "tiler: array $prefix ($cell): unknown orientation '$base' (one of $orients)" }
    lassign [size $cell] cw ch
    if {$base in {r90 r270 m45 m135}} { lassign [list $ch $cw] cw ch }
    set dcell [dict get $opt -dummy_cell]
    set dummies [dict get $opt -dummies]
    if {([llength $dummies] || [dict get $opt -dummy_edge]) && $dcell eq ""} {
        error "tiler: array $prefix: dummy slots asked for without -dummy_cell"
    }
    if {$dcell ne ""} {
        lassign [size $dcell] dw dh
        if {$base in {r90 r270 m45 m135}} { lassign [list $dh $dw] dw dh }
        if {[nm $dw w] != [nm $cw w] || [nm $dh h] != [nm $ch h]} {
            error "tiler: array $prefix: dummy cell $dcell ([fmt $dw] x [fmt $dh] um) is not the size of $cell ([fmt $cw] x [fmt $ch] um)"
        }
    }
    foreach d $dummies {
        lassign $d i j
        if {[llength $d] != 2 || ![string is integer -strict $i] || ![string is integer -strict $j] ||
            $i < 0 || $i >= $nx || $j < 0 || $j >= $ny} {
            error "tiler: array $prefix: dummy slot '$d' is not a slot {i j} of the $nx x $ny array"
        }
    }
    set entries {}
    set reqs {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set c $cell
            if {[list $i $j] in $dummies || ([dict get $opt -dummy_edge] &&
                    ($i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1))} { set c $dcell }
            set o $base
            if {[dict get $opt -mirror_rows] && $j % 2} { set o [compose m0 $o] }
            if {[dict get $opt -mirror_cols] && $i % 2} { set o [compose m90 $o] }
            lassign [origin_for $c $o [expr {$x0 + $i * $cw}] [expr {$y0 + $j * $ch}]] x y
            set name ${prefix}_${i}_$j
            lappend entries [list $name $c [fmt $x] [fmt $y] $o]
            if {[dict get $opt -abut]} {
                if {$i > 0} { lappend reqs [list ${prefix}_[expr {$i - 1}]_$j right $name] }
                if {$j > 0} { lappend reqs [list ${prefix}_${i}_[expr {$j - 1}] top $name] }
            }
        }
    }
    return [list $entries $reqs]
}

# The orientation of "first o, then the mirror m" (m applied after o), found by
# transforming two points (the eight fix-point transformations are a group).
proc tiler::compose {m o} {
    variable orients
    lassign [xform $o 1 0] ax ay
    lassign [xform $o 0 1] bx by
    set want [list {*}[xform $m $ax $ay] {*}[xform $m $bx $by]]
    foreach c $orients {
        if {[list {*}[xform $c 1 0] {*}[xform $c 0 1]] eq $want} { return $c }
    }
    error "tiler: no orientation for $m after $o"
}
