# lib.tcl: what the analysis sections share: their options, their output files,
# reading another section's figures, the commit of the analysis's inputs.
# Sourced after flow/lib/common.tcl.
namespace eval nq {}

# build/analysis: every section's folder and the results folder
proc nq::analysis_dir {} { return [file join [nq::root] build analysis] }

# A section script's options: --out DIR (required) --workers N (default 2).
# Returns dict out workers.
proc nq::section_args {argv} {
    set o [dict create out "" workers 2]
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $o $k] || $v eq ""} { nq::die "usage: [file tail $::argv0] --out DIR \[--workers N\]" }
        dict set o $k $v
    }
    if {[dict get $o out] eq ""} { nq::die "usage: [file tail $::argv0] --out DIR \[--workers N\]" }
    if {![string is integer -strict [dict get $o workers]] || [dict get $o workers] < 1} {
        nq::die "--workers needs a positive integer"
    }
    file mkdir [dict get $o out]
    # earlier sections are the siblings of this one's folder (tests run a section
    # in a folder of their own with planted siblings)
    set ::nq::analysis_top [file dirname [file normalize [dict get $o out]]]
    return $o
}

# figures.tsv of a section: rows {name value unit note}; every value must be a
# finite number (a figure that is not a number is an error, never written)
proc nq::write_figures {dir rows} {
    set t "name\tvalue\tunit\tnote\n"
    foreach r $rows {
        if {[llength $r] != 4} { error "figure needs 4 fields: $r" }
        lassign $r name value unit note
        nq::num $value "figure $name"
        if {[string match "*\t*" $note] || [string match "*\n*" $note]} { error "figure $name: tab or newline in its note" }
        append t [join [list $name $value $unit $note] \t] \n
    }
    nq::spit [file join $dir figures.tsv] $t
}

# evidence.tsv of a section: rows {item status note}, status pass or FAIL
proc nq::write_evidence {dir rows} {
    set t "item\tstatus\tnote\n"
    foreach r $rows {
        lassign $r item status note
        if {$status ni {pass FAIL}} { error "evidence $item: status '$status'" }
        append t [join [list $item $status $note] \t] \n
    }
    nq::spit [file join $dir evidence.tsv] $t
}

# One figure of an earlier section (<top>/<section>/figures.tsv, top the folder
# that holds this section's own folder, build/analysis in a normal run); an
# absent file, an absent name or a value that is not a finite number is an error.
proc nq::analysis_figure {section name {top ""}} {
    if {$top eq ""} {
        set top [expr {[info exists ::nq::analysis_top] ? $::nq::analysis_top : [nq::analysis_dir]}]
    }
    set path [file join $top $section figures.tsv]
    foreach r [nq::read_tsv $path] {
        if {[dict get $r name] eq $name} { return [nq::num [dict get $r value] "$section figure $name"] }
    }
    error "$path: no figure '$name' (run section $section first)"
}

# The short hash of the last commit that changed the analysis's inputs, the
# report itself excepted; "+ uncommitted changes" when the tree differs there.
proc nq::input_commit {} {
    set paths [list analysis cells flow/lib spec crosscheck :!analysis/REPORT.md]
    set here [pwd]
    cd [nq::root]
    set rc [catch {
        set h [exec git log -1 --format=%h -- {*}$paths]
        set dirty [exec git status --porcelain -- {*}$paths]
    } err]
    cd $here
    if {$rc} { error "git could not name the input commit: $err" }
    if {$h eq ""} { error "git names no commit for the analysis's inputs" }
    return [expr {$dirty eq "" ? $h : "$h + uncommitted changes"}]
}

# A number for the report at a fixed precision (no locale, no '-0')
proc nq::f {x digits} {
    set s [format %.${digits}f $x]
    if {[regexp {^-0\.?0*$} $s]} { set s [string range $s 1 end] }
    return $s
}
