# run.tcl: cases of the table reader and writer every step shares (flow/lib/common.tcl:
# nq::read_tsv, nq::write_meas, nq::need_file). A table that is short of a field, cut
# in its last line, empty or headless is an error naming its cause; no data line is
# ever dropped, comments and blank lines are.
#   tclsh tests/cases/common/run.tcl [case ...]
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set dir [file join [nq::build tests] common_cases]
file delete -force $dir
file mkdir $dir

# a case whose body returns {ok why}; an error is a FAIL naming it
proc check {name body} {
    if {![case::wanted $name]} return
    if {[catch {uplevel #0 $body} res]} { case::report $name 0 "error: $res"; return }
    lassign $res ok why
    case::report $name $ok $why
}
# a case that must raise an error matching pattern (a crash of another kind is no catch)
proc must_error {name pattern body} {
    if {![case::wanted $name]} return
    if {[catch {uplevel #0 $body} res]} {
        case::report $name [string match $pattern $res] "error '$res' does not match '$pattern'"
    } else {
        case::report $name 0 "no error, returned '[string range $res 0 200]' (wanted '$pattern')"
    }
}
proc table {name text} { set p [file join $::dir $name.tsv]; nq::spit $p $text; return $p }

check every_row_read {
    set p [table rows "# a comment\na\tb\n1\t2\n\n# another\n3\t4\n5\t6\n"]
    set r [nq::read_tsv $p]
    list [expr {[llength $r] == 3 && [dict get [lindex $r 0] a] eq "1" && [dict get [lindex $r 2] b] eq "6"}] "rows: $r"
}
check last_row_read {
    set p [table last "a\tb\n1\t2\n7\t8\n"]
    set r [nq::read_tsv $p]
    list [expr {[llength $r] == 2 && [dict get [lindex $r end] a] eq "7"}] "rows: $r"
}
check empty_field_kept {
    set p [table emptyfield "a\tb\tc\n1\t\t3\n"]
    set r [nq::read_tsv $p]
    list [expr {[llength $r] == 1 && [dict get [lindex $r 0] b] eq "" && [dict get [lindex $r 0] c] eq "3"}] "rows: $r"
}
must_error short_row "*:3: 1 fields, header has 2" { nq::read_tsv [table short "a\tb\n1\t2\n3\n"] }
must_error long_row "*:2: 3 fields, header has 2" { nq::read_tsv [table long "a\tb\n1\t2\t9\n"] }
must_error cut_last_line "*the last line has no end (truncated?)" { nq::read_tsv [table cut "a\tb\n1\t2\n3\t4"] }
must_error no_header "*no header line" { nq::read_tsv [table nohead "# only a comment\n\n"] }
must_error empty_file "table empty: *" { nq::read_tsv [table empty ""] }
must_error missing_file "table missing: *" { nq::read_tsv [file join $dir absent.tsv] }
must_error meas_short "measurement needs 7 fields: *" { nq::write_meas [file join $dir m.tsv] {{schematic typ - - - q}} }
check meas_round_trip {
    set p [file join $dir meas.tsv]
    nq::write_meas $p {{schematic typ straight hi 19.0 s21_db -3.5} {extracted slow - - - tail_a 0.00275}}
    set r [nq::read_tsv $p]
    list [expr {[llength $r] == 2 && [dict get [lindex $r 1] value] eq "0.00275" && [dict get [lindex $r 0] freq_GHz] eq "19.0"}] "rows: $r"
}
case::finish
