# The project's specification against the brief's (tests/fixtures/specification),
# and the comparison itself on damaged copies: each damage must be reported.
source [file join $t::root flow spec_compare.tcl]

set spec [file join $t::root spec]
set fix  [file join $t::root tests fixtures specification]
set shared [file normalize [file join $t::root .. shared specification]]

t::test spec/project_matches_brief { expr {[nq::spec_diff $spec $fix] eq ""} }
t::test spec/fixture_equals_shared_copy {
    if {![file isdirectory $shared]} { error "no ../shared/specification beside the checkout" }
    foreach f [glob -directory $shared *] {
        t::eq [nq::slurp $f] [nq::slurp [file join $fix [file tail $f]]]
    }
    return 1
}

# damaged copy: copy spec/ and the fixture to a temp folder, apply one edit
proc damaged {which file from to} {
    set d [file join [nq::build tests] spec_damage [incr ::damage_n]]
    file delete -force $d
    file mkdir $d/spec $d/fix
    foreach f [glob -directory $::spec *] { file copy $f $d/spec }
    foreach f [glob -directory $::fix *] { file copy $f $d/fix }
    set p [file join $d $which $file]
    set text [nq::slurp $p]
    set new [string map [list $from $to] $text]
    if {$new eq $text} { error "edit '$from' not found in $which/$file" }
    nq::spit $p $new
    return [nq::spec_diff $d/spec $d/fix]
}
set damage_n 0
proc must_differ {name which file from to} {
    t::test spec/catches_$name [list apply {{which file from to} {
        set diffs [damaged $which $file $from $to]
        if {$diffs eq ""} { error "no difference reported" }
        return 1
    }} $which $file $from $to]
}
# a limit eased by a little, on each side, in the project table
must_differ limit_eased_up      spec table.tsv "\t<=\t4.2\t" "\t<=\t4.21\t"
must_differ limit_tightened     spec table.tsv "\t<=\t1.46\t" "\t<=\t1.45\t"
must_differ relation_changed    spec table.tsv "\t<=\t25\t" "\t<\t25\t"
must_differ kind_changed        spec table.tsv "stretch\tmean gain" "binding\tmean gain"
must_differ row_renamed         spec table.tsv "core\tdac_dnl" "core\tdac_inl"
must_differ corner_section      spec corners.tsv "slow\thbt_wcs\tmos_ss" "slow\thbt_wcs\tmos_sf"
must_differ corner_res_section  spec corners.tsv "fast\thbt_bcs\tmos_ff\tres_bcs" "fast\thbt_bcs\tmos_ff\tres_typ"
must_differ corner_missing      spec corners.tsv "fast\thbt_bcs\tmos_ff\tres_bcs\tcap_bcs\n" ""
must_differ corner_extra        spec corners.tsv "fast\thbt_bcs\tmos_ff\tres_bcs\tcap_bcs\n" "fast\thbt_bcs\tmos_ff\tres_bcs\tcap_bcs\nnokit\thbt_typ\tmos_tt\tres_typ\tcap_typ\n"
must_differ frequency           spec operating.tsv "17.8 19.0 20.2" "17.8 19.0 20.3"
must_differ frequency_dropped   spec operating.tsv "17.8 19.0 20.2" "17.8 19.0"
must_differ supply              spec operating.tsv "supply_voltage_V\t2.5" "supply_voltage_V\t3.3"
must_differ state_count         spec operating.tsv "state_count\t64" "state_count\t32"
must_differ fixture_limit       fix vector-modulator.tsv "\t<=\t25\t" "\t<=\t26\t"
must_differ fixture_corner      fix conditions.tsv "corner\ttyp\thbt_typ" "corner\ttyp\thbt_bcs"
must_differ fixture_step        fix conditions.tsv "phase_step_deg\t5.625" "phase_step_deg\t11.25"

t::test spec/garbled_fixture_line_is_an_error {
    t::expect_error { damaged fix conditions.tsv "temperature_C\t27" "temperature_C 27 oops" } "*unparsed line*"
}
t::test spec/missing_fixture_file_is_an_error {
    set d [file join [nq::build tests] spec_missing]
    file delete -force $d; file mkdir $d
    t::expect_error { nq::spec_diff $spec $d } "*"
}
