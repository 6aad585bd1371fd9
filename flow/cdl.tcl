# cdl.tcl: write the CDL that the kit's LVS deck (and klayout-pex) read, from the
# design's ngspice netlists.
#   tclsh flow/cdl.tcl <design> <out.cdl> [--wrapper]
# ngspice calls the kit's devices as subcircuits (X...); the LVS deck wants
# device lines (Q, R, C, M) with the same parameters. --wrapper adds a top cell
# <design>_lvs that instantiates <design> by position: the kit's deck matches
# top-level pins by name, so only a positional parent makes a swap of two ports in
# the design's .subckt line visible to LVS.
source [file join [file dirname [info script]] lib common.tcl]

# kit device model -> CDL element letter
set nq::cdl_letter {npn13G2 Q rppd R cap_cmim C sg13_lv_nmos M sg13_lv_pmos M}

proc nq::cdl_line {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $words 0] 0]] ne "X"} { return $line }
    # the model is the last word that is not a parameter
    set model ""
    foreach w $words { if {[string first = $w] < 0} { set model $w } }
    if {![dict exists $nq::cdl_letter $model]} { return $line }
    set letter [dict get $nq::cdl_letter $model]
    set name [string range [lindex $words 0] 1 end]
    if {[string toupper [string index $name 0]] ne $letter} { set name $letter$name }
    return [join [concat [list $name] [lrange $words 1 end]] " "]
}

proc nq::write_cdl {design out {wrapper 0}} {
    set text ""
    foreach f [nq::design_netlists $design] { append text [nq::slurp $f] "\n" }
    set cdl "* CDL of $design, written by flow/cdl.tcl from the ngspice netlists\n"
    foreach line [split $text "\n"] { append cdl [nq::cdl_line $line] "\n" }
    if {$wrapper} {
        # The parent connects by position in the order of the design's interface,
        # cells/<design>/ports.txt, as a real parent cell would; it is not read
        # from the design's .subckt line, so a swap there is a wrong connection.
        set ports [regexp -all -inline {\S+} [nq::slurp [file join [nq::celldir $design] ports.txt]]]
        set canon [lsort $ports]
        append cdl "\n.subckt ${design}_lvs [join $canon { }]\n"
        append cdl "X0 [join $ports { }] $design\n"
        append cdl ".ends ${design}_lvs\n"
    }
    nq::spit $out $cdl
}

if {[info exists argv0] && [file tail $argv0] eq "cdl.tcl"} {
    if {[llength $argv] < 2} { nq::die "usage: tclsh flow/cdl.tcl <design> <out.cdl> \[--wrapper\]" }
    nq::write_cdl [lindex $argv 0] [lindex $argv 1] [expr {"--wrapper" in $argv}]
}
