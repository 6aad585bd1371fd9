# plan.tcl: the DAC array's plan read from its map (cells/dac8/map.txt), shared by the
# schematic writer (netlist.tcl), the layout (layout.tcl) and the block's report. Everything
# here follows from the map and the decoder rule below; nothing is placed or wired elsewhere.
#
# Decoding (cells/dac_rowdec): every row of the array that holds switched units has one
# row-decoder leaf with two slots; a slot computes t = a + b.c and its complement tb. The
# unary segment k (k = 4 kh + kl, the four MSBs b7..b4 as a number m; on when m >= k) takes
#   a = R(kh+1), b = R(kh), c = C(kl)
# with R(j) = [b7 b6 >= j] and C(j) = [b5 b4 >= j]: R0 = C0 = vdig (1), R1 = b7 + b6,
# R2 = b7, R3 = b7.b6, R4 = vee (0), C1 = b5 + b4, C2 = b5, C3 = b5.b4. An LSB bit bj takes
# a = 0, b = 1, c = bj (t = bj, tb its complement). The predecoded lines R1, R3, C1, C3 come
# from the row-decoder leaves of the two rows without switched units (the ring's bottom row:
# R1 = b7 + b6.1, R3 = 0 + b7.b6; the replica row at the top: C1, C3 from b5, b4). An idle slot
# has its inputs on vee.
# A row's units take their switch gates from track pairs running along the row: pair 0 and 1
# from the row's own slots 0 and 1, pair 2 from a slot of the next row (or the row below)
# that has one free, for a row with a third switched group (the map's middle row).
namespace eval plan {
    variable codes_signal {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 b0 b1 b2 b3}
    variable codes_const {ka kb rr --}
}

proc plan::read_map {path} {
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    set in 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[lindex $line 0] eq "leaf"} continue
        if {$line eq "map"} { set in 1; continue }
        if {$line eq "end"} { set in 2; continue }
        if {$in != 1} { error "$path: line outside 'map' ... 'end': $line" }
        lappend lines [regexp -all -inline {\S+} $line]
    }
    if {$in != 2} { error "$path: no 'map' ... 'end' block" }
    if {![llength $lines]} { error "$path: empty map" }
    set ncols [llength [lindex $lines 0]]
    foreach l $lines {
        if {[llength $l] != $ncols} { error "$path: rows of different length ([llength $l] and $ncols)" }
        foreach c $l {
            if {$c ni $plan::codes_signal && $c ni $plan::codes_const} { error "$path: unknown code '$c'" }
        }
    }
    # bottom row first
    set rows [lreverse $lines]
    return [dict create rows $rows nrows [llength $rows] ncols $ncols]
}

proc plan::code {map j i} { return [lindex [dict get $map rows] $j $i] }

# the group a code stands for, as the schematic names it: seg01..seg15, b0..b3, ka, kb, rr, dummy
proc plan::is_signal {code} { return [expr {$code in $plan::codes_signal}] }

# Rows of the replica block: the rows holding 'rr' (their lines go to iref).
proc plan::replica_rows {map} {
    set out {}
    for {set j 0} {$j < [dict get $map nrows]} {incr j} {
        if {"rr" in [lindex [dict get $map rows] $j]} { lappend out $j }
    }
    return $out
}

# Signal groups of row j in the order of their first column.
proc plan::row_groups {map j} {
    set g {}
    foreach c [lindex [dict get $map rows] $j] {
        if {[plan::is_signal $c] && $c ni $g} { lappend g $c }
    }
    return $g
}

# The slot inputs {a b c} of a group (see the head of this file).
proc plan::slot_inputs {group} {
    set R {vdig r1 b7 r3 vee}
    set C {vdig c1 b5 c3}
    if {[string match {[0-9][0-9]} $group]} {
        set k [scan $group %d]
        set kh [expr {$k / 4}]; set kl [expr {$k % 4}]
        return [list [lindex $R [expr {$kh + 1}]] [lindex $R $kh] [lindex $C $kl]]
    }
    if {[regexp {^b([0-3])$} $group]} { return [list vee vdig $group] }
    if {$group eq "idle"} { return {vee vee vee} }
    error "plan: no slot function for group $group"
}

# The decoder plan: dict with
#   slots  j -> {g0 g1}    the groups of row j's two slots ('idle' for a free one); rows
#                          without a leaf are absent
#   pairs  j -> {g0 g1 g2} the group carried by each track pair of row j ('' for none)
#   feed   j,p -> {j' s}   the slot feeding track pair p of row j
#   pre    {jR jC}         the rows of the two predecoder leaves
proc plan::decoder {map} {
    set nrows [dict get $map nrows]
    set slots {}; set pairs {}; set feed {}
    # the predecoder's two leaves sit in the two rows without switched units (the ring's bottom row
    # and the replica row): the lower one makes R1, R3, the upper one C1, C3
    set free {}
    for {set j 0} {$j < $nrows} {incr j} { if {![llength [plan::row_groups $map $j]]} { lappend free $j } }
    if {[llength $free] != 2} { error "plan: the map needs two rows without switched units for the predecoder, it has [llength $free] ($free)" }
    lassign $free jR jC
    dict set slots $jR {pre_r1 pre_r3}
    dict set slots $jC {pre_c1 pre_c3}
    set third {}
    for {set j 0} {$j < $nrows} {incr j} {
        if {$j in $free} continue
        set g [plan::row_groups $map $j]
        if {![llength $g]} continue
        if {[llength $g] > 3} { error "plan: row $j has [llength $g] switched groups ($g), at most 3" }
        set own [lrange $g 0 1]
        while {[llength $own] < 2} { lappend own idle }
        dict set slots $j $own
        dict set pairs $j [list [lindex $g 0] [lindex $g 1] [lindex $g 2]]
        foreach p {0 1} { if {[lindex $own $p] ne "idle"} { dict set feed $j,$p [list $j $p] } }
        if {[llength $g] == 3} { lappend third $j [lindex $g 2] }
    }
    # a third group takes the free slot 1 of the row above, else of the row below
    foreach {j grp} $third {
        set done 0
        foreach n [list [expr {$j + 1}] [expr {$j - 1}]] {
            if {[dict exists $slots $n] && $n ni $free && [lindex [dict get $slots $n] 1] eq "idle"} {
                dict set slots $n [list [lindex [dict get $slots $n] 0] $grp]
                dict set feed $j,2 [list $n 1]
                dict set feed $n,1 [list $n 1]
                dict set pairs $n [lreplace [dict get $pairs $n] 1 1 $grp]
                set done 1
                break
            }
        }
        if {!$done} { error "plan: row $j has a third switched group $grp and no neighbour row has a free slot" }
    }
    return [dict create slots $slots pairs $pairs feed $feed pre [list $jR $jC]]
}

# The inputs {a b c} of slot s of row j's leaf.
proc plan::leaf_inputs {dec j s} {
    set g [lindex [dict get $dec slots $j] $s]
    switch -- $g {
        pre_r1 { return {b7 b6 vdig} }
        pre_r3 { return {vee b7 b6} }
        pre_c1 { return {b5 b4 vdig} }
        pre_c3 { return {vee b5 b4} }
    }
    return [plan::slot_inputs $g]
}

# The output nets {t tb} of slot s of row j's leaf.
proc plan::leaf_outputs {dec j s} {
    set g [lindex [dict get $dec slots $j] $s]
    switch -- $g {
        pre_r1 { return {r1 r1_b} }
        pre_r3 { return {r3 r3_b} }
        pre_c1 { return {c1 c1_b} }
        pre_c3 { return {c3 c3_b} }
    }
    return [list [format t%02d_%d $j $s] [format tb%02d_%d $j $s]]
}

# The track pair of row j that carries group g.
proc plan::pair_of {dec j g} {
    set p [lsearch -exact [dict get $dec pairs $j] $g]
    if {$p < 0} { error "plan: group $g has no track pair in row $j" }
    return $p
}

# The connections of the unit at row j, column i: {iout iout_b sw sw_b}.
proc plan::unit_nets {map dec j i} {
    set c [plan::code $map $j $i]
    set rep [expr {$j in [plan::replica_rows $map]}]
    # the replica row: iout on the reference input (diode connection through the on switch), iout_b on
    # vee (its switches never conduct); with iout_b on iref too, the two off switches of the row's
    # dummies would be one device in parallel, which the extraction merges
    set out [expr {$rep ? {iref vee} : {na nb}}]
    switch -- $c {
        rr { if {!$rep} { error "plan: replica unit outside the replica rows at row $j" }; return [concat $out {vdig vee}] }
        ka { return [concat $out {vdig vee}] }
        kb { return [concat $out {vee vdig}] }
        -- { return [concat $out {vee vee}] }
    }
    if {$rep} { error "plan: switched unit $c in a replica row ($j)" }
    set p [plan::pair_of $dec $j $c]
    lassign [dict get $dec feed $j,$p] jj s
    return [concat $out [plan::leaf_outputs $dec $jj $s]]
}
