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

# damaged copy: copy spec/ and the fixture to a temp folder; edit: a script
# apply'd to the text of one file (variable t) that must change it. Returns the folder.
proc damaged_dir {which file edit} {
    set d [file join [nq::build tests] spec_damage [incr ::damage_n]]
    file delete -force $d
    file mkdir $d/spec $d/fix
    foreach f [glob -directory $::spec *] { file copy $f $d/spec }
    foreach f [glob -directory $::fix *] { file copy $f $d/fix }
    set p [file join $d $which $file]
    set text [nq::slurp $p]
    set new [apply [list t $edit] $text]
    if {$new eq $text} { error "edit '$edit' changed nothing in $which/$file" }
    nq::spit $p $new
    return $d
}
proc damaged {which file from to} {
    set d [damaged_dir $which $file "[list string map [list $from $to]] \$t"]
    return [nq::spec_diff $d/spec $d/fix]
}
set damage_n 0
# every pattern (a glob) must match one of the differences reported
proc has_diffs {diffs patterns} {
    if {$diffs eq ""} { error "no difference reported" }
    foreach p $patterns {
        if {[lsearch -glob $diffs $p] < 0} { error "no difference '$p' among: [join $diffs { | }]" }
    }
    return 1
}
proc must_differ {name which file from to patterns} {
    t::test spec/catches_$name [list apply {{which file from to patterns} {
        has_diffs [damaged $which $file $from $to] $patterns
    }} $which $file $from $to $patterns]
}
# the same with an edit script (variable t: the file's text)
proc must_differ_edit {name which file edit patterns} {
    t::test spec/catches_$name [list apply {{which file edit patterns} {
        set d [damaged_dir $which $file $edit]
        has_diffs [nq::spec_diff $d/spec $d/fix] $patterns
    }} $which $file $edit $patterns]
}
# a limit eased by a little, on each side, in the project table
must_differ limit_eased_up      spec table.tsv "\t<=\t4.2\t" "\t<=\t4.21\t" {{row rms_phase_error limit: project '4.21', brief '4.2'}}
must_differ limit_tightened     spec table.tsv "\t<=\t1.46\t" "\t<=\t1.45\t" {{row * limit: project '1.45', brief '1.46'}}
must_differ relation_changed    spec table.tsv "\t<=\t25\t" "\t<\t25\t" {{row * relation: project '<', brief '<='}}
must_differ kind_changed        spec table.tsv "stretch\tmean gain" "binding\tmean gain" {{row * kind: project 'binding', brief 'stretch'}}
must_differ row_renamed         spec table.tsv "core\tdac_dnl" "core\tdac_inl" \
    {{row dac_dnl missing from spec/table.tsv} {row dac_inl is in spec/table.tsv as core but not in the brief}}
must_differ corner_section      spec corners.tsv "slow\thbt_wcs\tmos_ss" "slow\thbt_wcs\tmos_sf" \
    {{corner slow: project hbt_wcs mos_sf res_wcs cap_wcs, brief hbt_wcs mos_ss res_wcs cap_wcs}}
must_differ corner_res_section  spec corners.tsv "fast\thbt_bcs\tmos_ff\tres_bcs" "fast\thbt_bcs\tmos_ff\tres_typ" \
    {{corner fast: project hbt_bcs mos_ff res_typ cap_bcs, brief hbt_bcs mos_ff res_bcs cap_bcs}}
must_differ corner_missing      spec corners.tsv "fast\thbt_bcs\tmos_ff\tres_bcs\tcap_bcs\n" "" {{corner fast missing from spec/corners.tsv}}
must_differ corner_extra        spec corners.tsv "fast\thbt_bcs\tmos_ff\tres_bcs\tcap_bcs\n" "fast\thbt_bcs\tmos_ff\tres_bcs\tcap_bcs\nnokit\thbt_typ\tmos_tt\tres_typ\tcap_typ\n" \
    {{corner nokit is not in the brief}}
must_differ frequency           spec operating.tsv "17.8 19.0 20.2" "17.8 19.0 20.3" {{frequencies_GHz: project '17.8 19.0 20.3', brief '17.8 19.0 20.2'}}
must_differ frequency_dropped   spec operating.tsv "17.8 19.0 20.2" "17.8 19.0" {{frequencies_GHz: project '17.8 19.0', brief '17.8 19.0 20.2'}}
must_differ supply              spec operating.tsv "supply_voltage_V\t2.5" "supply_voltage_V\t3.3" {{supply_voltage_V: project '3.3', brief '2.5'}}
must_differ supply_lowered      spec operating.tsv "supply_voltage_V\t2.5" "supply_voltage_V\t2.4" {{supply_voltage_V: project '2.4', brief '2.5'}}
must_differ state_count         spec operating.tsv "state_count\t64" "state_count\t32" {{state_count: project '32', brief '64'}}
must_differ fixture_limit       fix vector-modulator.tsv "\t<=\t25\t" "\t<=\t26\t" {{row * limit: project '25', brief '26'}}
must_differ fixture_corner      fix conditions.tsv "corner\ttyp\thbt_typ" "corner\ttyp\thbt_bcs" \
    {{corner typ: project hbt_typ mos_tt res_typ cap_typ, brief hbt_bcs mos_tt res_typ cap_typ}}
must_differ fixture_step        fix conditions.tsv "phase_step_deg\t5.625" "phase_step_deg\t11.25" {{phase_step_deg: project '5.625', brief '11.25'}}
# the rows both ways: a brief row the project table lacks, a core row the brief lacks
must_differ_edit core_row_deleted    spec table.tsv {regsub {(?n)^core\ts22\t.*\n} $t ""} {{row s22 missing from spec/table.tsv}}
must_differ_edit fixture_row_added   fix vector-modulator.tsv {string cat $t "nokit_row\tbinding\tnothing\tdB\t<=\t1\textracted core\n"} \
    {{row nokit_row missing from spec/table.tsv}}
must_differ_edit core_row_added      spec table.tsv {string cat $t "core\tnokit_row\tbinding\tnothing\tdB\t<=\t1\textracted core\n"} \
    {{row nokit_row is in spec/table.tsv as core but not in the brief}}
must_differ_edit fixture_row_deleted fix vector-modulator.tsv {regsub {(?n)^s22\t.*\n} $t ""} \
    {{row s22 is in spec/table.tsv as core but not in the brief}}
# temperature and reference impedance, changed on either side or left out
must_differ temperature         spec operating.tsv "temperature_C\t27" "temperature_C\t28" {{temperature_C: project '28', brief '27'}}
must_differ temperature_fixture fix conditions.tsv "temperature_C\t27" "temperature_C\t-40" {{temperature_C: project '27', brief '-40'}}
must_differ_edit temperature_missing spec operating.tsv {regsub {(?n)^temperature_C\t.*\n} $t ""} {{spec/operating.tsv has no temperature_C}}
must_differ impedance           spec operating.tsv "reference_impedance_ohm\t50" "reference_impedance_ohm\t75" \
    {{reference_impedance_ohm: project '75', brief '50 per single-ended port (100 differential)'}}
must_differ impedance_fixture   fix conditions.tsv "reference_impedance_ohm\t50 per" "reference_impedance_ohm\t100 per" \
    {{reference_impedance_ohm: project '50', brief '100 per single-ended port (100 differential)'}}
must_differ_edit impedance_missing_fixture fix conditions.tsv {regsub {(?n)^reference_impedance_ohm\t.*\n} $t ""} \
    {{fixture has no reference_impedance_ohm}}

t::test spec/garbled_fixture_line_is_an_error {
    t::expect_error { damaged fix conditions.tsv "temperature_C\t27" "temperature_C 27 oops" } "*unparsed line: temperature_C 27 oops"
}
t::test spec/garbled_corner_line_is_an_error {
    t::expect_error { damaged fix conditions.tsv "\tres_bcs\tcap_bcs" "\tres_bcs" } "*corner line needs 6 fields: corner\tfast\thbt_bcs\tmos_ff\tres_bcs"
}
# each input file missing: an error that names it
foreach {which file what} {fix vector-modulator.tsv table spec table.tsv table fix conditions.tsv conditions
                           spec corners.tsv table spec operating.tsv table} {
    t::test spec/missing_[file rootname $file]_file_is_an_error [list apply {{which file what} {
        set d [damaged_dir $which $file {string cat ""}]
        file delete [file join $d $which $file]
        t::expect_error { nq::spec_diff $d/spec $d/fix } "$what missing: [file join $d $which $file]"
    }} $which $file $what]
}
t::test spec/missing_fixture_file_is_an_error {
    set d [file join [nq::build tests] spec_missing]
    file delete -force $d; file mkdir $d
    t::expect_error { nq::spec_diff $spec $d } "table missing: [file join $d vector-modulator.tsv]"
}

# the command line: its verdict line and exit code, both ways, and a missing file
set cli [file join $t::root flow spec_compare.tcl]
t::test spec/cli_matches {
    lassign [t::run tclsh $cli] code out
    expr {$code == 0 && [string match "*spec compare: project matches the brief" [string trim $out]]}
}
t::test spec/cli_difference_fails {
    set d [damaged_dir spec operating.tsv {string map {"temperature_C\t27" "temperature_C\t28"} $t}]
    lassign [t::run tclsh $cli $d/spec $d/fix] code out
    if {$code != 1} { error "exit $code: $out" }
    # (Tcl's exec adds its own last line on a non-zero exit)
    set want "DIFF temperature_C: project '28', brief '27'\nspec compare: FAIL (1 differences)"
    if {[string first $want $out] != 0} { error "output: $out" }
    return 1
}
t::test spec/cli_missing_file_fails {
    set d [damaged_dir fix conditions.tsv {string cat ""}]
    file delete $d/fix/conditions.tsv
    lassign [t::run tclsh $cli $d/spec $d/fix] code out
    if {$code != 1} { error "exit $code: $out" }
    set want "ERROR: spec compare: conditions missing: $d/fix/conditions.tsv"
    if {[string first $want $out] != 0} { error "output: $out" }
    return 1
}
