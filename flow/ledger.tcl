# ledger.tcl: add to spec/ledger.tsv every binding row that this run's check met
# and the ledger does not hold yet. Rows are never removed: once met, a row fails
# the check whenever it is missed.
#   tclsh flow/ledger.tcl <design>
# Each added line carries the relation and limit of the block's row in
# spec/table.tsv. Exit 1, adding nothing, when a file is missing or garbled, when
# rows.tsv is of a narrowed check, or when it names a row the table does not hold
# for the block. A row met twice in rows.tsv is added once.
# (tests/cases/ledger runs it on planted trees.)
source [file join [file dirname [info script]] lib common.tcl]
if {[llength $argv] != 1} { nq::die "usage: tclsh flow/ledger.tcl <design>" }
set design [lindex $argv 0]
set ledger [file join [nq::root] spec ledger.tsv]
set rowsfile [file join [nq::results $design] rows.tsv]
set tablefile [file join [nq::root] spec table.tsv]
if {[catch {
    set have [lmap r [nq::read_tsv $ledger] {string cat [dict get $r block] . [dict get $r id]}]
    set rows [nq::read_tsv $rowsfile]
} e]} { nq::die $e }
set rev [string trim [exec git -c safe.directory=[nq::root] -C [nq::root] rev-parse --short HEAD]]
set when [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set limits {}
foreach t [nq::read_tsv $tablefile] {
    if {[dict get $t block] eq $design} { dict set limits [dict get $t id] "[dict get $t relation]\t[dict get $t limit]" }
}
# every row is looked at before anything is added or said
foreach r $rows {
    # only a full check (every row, corner and netlist, gated on the extracted one) counts
    if {[dict get $r run] ne "full"} { nq::die "rows.tsv is of a narrowed check ([dict get $r run]): run the full check first" }
    # the limit is copied from the table: a row the table does not hold for this block has none
    if {![dict exists $limits [dict get $r id]]} { nq::die "row [dict get $r id] of $rowsfile is not a row of $design in $tablefile" }
}
set add ""
foreach r $rows {
    set key $design.[dict get $r id]
    # a stretch row gates nothing: met or not, it never enters the ledger
    if {[dict exists $r kind] && [dict get $r kind] eq "stretch"} continue
    if {[dict get $r verdict] eq "pass" && $key ni $have} {
        append add "$design\t[dict get $r id]\t[dict get $limits [dict get $r id]]\tcheck of $when on $rev\n"
        puts "ledger: + $key"
        # a row met twice in one results file is one ledger line
        lappend have $key
    }
}
set f [open $ledger a]; puts -nonewline $f $add; close $f
