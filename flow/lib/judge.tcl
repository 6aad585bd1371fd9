# judge.tcl: the arithmetic of the specification check, kept apart from file
# handling so that the tests can call each piece on chosen numbers.

namespace eval nq {}

# Wrap an angle in degrees into (lo, lo+360].
proc nq::wrap {deg lo} {
    set x [expr {fmod($deg - $lo, 360.0)}]
    if {$x <= 0} { set x [expr {$x + 360.0}] }
    return [expr {$x + $lo}]
}

# Largest and least of a list, with the index of the item that gave it, so the
# table can name the device or setting. An empty list is an error, never 0.
proc nq::argmax {values} {
    if {[llength $values] == 0} { error "argmax of an empty list" }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} { set best $i }
    }
    return [list [lindex $values $best] $best]
}
proc nq::argmin {values} {
    if {[llength $values] == 0} { error "argmin of an empty list" }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] < [lindex $values $best]} { set best $i }
    }
    return [list [lindex $values $best] $best]
}

# A numeric value or an error: a result that does not parse is never judged.
proc nq::num {v what} {
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]
        || abs(double($v)) > 1e300} {
        error "not a finite number for $what: '$v'"
    }
    return [expr {double($v)}]
}

# Judge one value against one limit. Returns {verdict margin}; margin > 0 (or
# == 0 for '==', '<=', '>=', 'within') lies inside the limit.
proc nq::judge {value relation limit} {
    switch -- $relation {
        "<=" { set m [expr {$limit - $value}]; set ok [expr {$value <= $limit}] }
        "<"  { set m [expr {$limit - $value}]; set ok [expr {$value < $limit}] }
        ">=" { set m [expr {$value - $limit}]; set ok [expr {$value >= $limit}] }
        ">"  { set m [expr {$value - $limit}]; set ok [expr {$value > $limit}] }
        "==" { set m [expr {-abs($value - $limit)}]; set ok [expr {$value == $limit}] }
        "within" - "within_open" {
            lassign [split $limit ,] lo hi
            if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo >= $hi} {
                error "bad interval '$limit'"
            }
            set m [expr {min($value - $lo, $hi - $value)}]
            set ok [expr {$relation eq "within" ? $m >= 0 : $m > 0}]
        }
        default { error "unknown relation '$relation'" }
    }
    return [list [expr {$ok ? "pass" : "FAIL"}] $m]
}

# Terms of a multi-term limit "a=lo,hi;b=lo,hi" -> dict term -> "lo,hi".
proc nq::terms {limit} {
    set d {}
    foreach t [split $limit ";"] {
        if {![regexp {^\s*(\w+)=(.+)$} $t -> name range]} { error "bad term '$t' in '$limit'" }
        dict set d $name [string trim $range]
    }
    return $d
}

# Relative spread of a set of currents in percent: (max - min) / min.
proc nq::spread_pct {values} {
    set hi [lindex [nq::argmax $values] 0]
    set lo [lindex [nq::argmin $values] 0]
    if {$lo <= 0} { error "spread of non-positive currents: $values" }
    return [expr {100.0 * ($hi - $lo) / $lo}]
}
