# spec_compare.tcl: compare the project's specification (spec/) with the copy of
# the brief's specification (tests/fixtures/specification/).
#   tclsh flow/spec_compare.tcl [SPEC_DIR FIXTURE_DIR]
# Prints each difference and exits 1 when there is any. Compared: every row of
# the brief (id, kind, quantity, unit, relation, limit, where judged) against the
# core rows of spec/table.tsv, both ways; the corners with each corner's four
# library sections; supply voltage, frequencies, state count, phase step,
# temperature and reference impedance.
source [file join [file dirname [info script]] lib common.tcl]

# The fixture's conditions file mixes 2-field items and 6-field corner lines.
proc nq::read_conditions {path} {
    nq::need_file $path "conditions"
    set items {}; set corners {}
    foreach line [split [nq::slurp $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[lindex $f 0] eq "corner"} {
            if {[llength $f] != 6} { error "$path: corner line needs 6 fields: $line" }
            dict set corners [lindex $f 1] [lrange $f 2 5]
        } elseif {[llength $f] == 2} {
            dict set items [lindex $f 0] [lindex $f 1]
        } else {
            error "$path: unparsed line: $line"
        }
    }
    return [list $items $corners]
}

proc nq::spec_diff {specdir fixdir} {
    set diffs {}
    # rows
    set cols {id kind quantity unit relation limit judged}
    set want {}
    foreach r [nq::read_tsv [file join $fixdir vector-modulator.tsv]] {
        dict set want [dict get $r id] [lmap c $cols {dict get $r $c}]
    }
    if {[dict size $want] == 0} { lappend diffs "fixture holds no rows" }
    set have {}
    foreach r [nq::read_tsv [file join $specdir table.tsv]] {
        if {[dict get $r block] ne "core"} continue
        dict set have [dict get $r id] [lmap c $cols {dict get $r $c}]
    }
    dict for {id w} $want {
        if {![dict exists $have $id]} { lappend diffs "row $id missing from spec/table.tsv"; continue }
        set h [dict get $have $id]
        foreach c $cols a $w b $h {
            if {$a ne $b} { lappend diffs "row $id $c: project '$b', brief '$a'" }
        }
    }
    dict for {id h} $have {
        if {![dict exists $want $id]} { lappend diffs "row $id is in spec/table.tsv as core but not in the brief" }
    }
    # corners
    lassign [nq::read_conditions [file join $fixdir conditions.tsv]] items fcorners
    set pcorners {}
    foreach r [nq::read_tsv [file join $specdir corners.tsv]] {
        dict set pcorners [dict get $r corner] [lmap c {hbt mos res cap} {dict get $r $c}]
    }
    if {[dict size $fcorners] == 0} { lappend diffs "fixture names no corner" }
    dict for {c secs} $fcorners {
        if {![dict exists $pcorners $c]} { lappend diffs "corner $c missing from spec/corners.tsv"; continue }
        if {[dict get $pcorners $c] ne $secs} { lappend diffs "corner $c: project [dict get $pcorners $c], brief $secs" }
    }
    dict for {c secs} $pcorners {
        if {![dict exists $fcorners $c]} { lappend diffs "corner $c is not in the brief" }
    }
    # conditions: project item -> fixture item; numbers compared as numbers
    set pitems {}
    foreach r [nq::read_tsv [file join $specdir operating.tsv]] { dict set pitems [dict get $r item] [dict get $r value] }
    foreach {pi fi} {supply_voltage_V supply_voltage_V frequencies_GHz frequencies_GHz state_count state_count
                     phase_step_deg phase_step_deg temperature_C temperature_C reference_impedance_ohm reference_impedance_ohm} {
        if {![dict exists $items $fi]} { lappend diffs "fixture has no $fi"; continue }
        if {![dict exists $pitems $pi]} { lappend diffs "spec/operating.tsv has no $pi"; continue }
        # the fixture's impedance reads "50 per single-ended port (100 differential)": its first number
        set a [regexp -all -inline {[-+0-9.eE]+} [dict get $items $fi]]
        set b [regexp -all -inline {[-+0-9.eE]+} [dict get $pitems $pi]]
        if {$fi eq "reference_impedance_ohm"} { set a [lrange $a 0 0] }
        if {[llength $a] == 0 || [llength $a] != [llength $b]} { lappend diffs "$pi: project '[dict get $pitems $pi]', brief '[dict get $items $fi]'"; continue }
        foreach x $a y $b {
            if {![string is double -strict $x] || ![string is double -strict $y] || $x != $y} {
                lappend diffs "$pi: project '[dict get $pitems $pi]', brief '[dict get $items $fi]'"; break
            }
        }
    }
    return $diffs
}

if {[info exists argv0] && [file tail $argv0] eq "spec_compare.tcl"} {
    set specdir [file join [nq::root] spec]
    set fixdir [file join [nq::root] tests fixtures specification]
    if {[llength $argv] == 2} { lassign $argv specdir fixdir }
    if {[catch {nq::spec_diff $specdir $fixdir} diffs]} { nq::die "spec compare: $diffs" }
    foreach d $diffs { puts "DIFF $d" }
    if {[llength $diffs]} { puts "spec compare: FAIL ([llength $diffs] differences)"; exit 1 }
    puts "spec compare: project matches the brief"
}
