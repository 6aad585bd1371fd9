# common.tcl: paths, TSV reading and result writing shared by the flow steps.
# Every step is run as `tclsh flow/<step>.tcl <design> ...` from any folder; all
# paths hang off the checkout that holds this file, so a copy of the tree (as the
# planted-fault runs use) works on its own files and its own build folder.

namespace eval nq {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc nq::root {} { variable root; return $root }
proc nq::build {design} { return [file join [nq::root] build $design] }
proc nq::results {design} {
    set d [file join [nq::build $design] results]
    file mkdir $d
    return $d
}
proc nq::celldir {cell} { return [file join [nq::root] cells $cell] }

# Fail loudly: every step ends non-zero on a missing input, a crash or a miss.
proc nq::die {msg} {
    puts stderr "ERROR: $msg"
    exit 1
}

# A missing or empty input is an error (scripts that are run as steps end with
# exit 1 on any uncaught error; the tests catch it).
proc nq::need_file {path what} {
    if {![file exists $path]} { error "$what missing: $path" }
    if {[file size $path] == 0} { error "$what empty: $path" }
}

proc nq::need_tool {tool} {
    if {[auto_execok $tool] eq ""} { nq::die "tool not found on PATH: $tool" }
}

proc nq::slurp {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc nq::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Read a tab-separated table; '#' lines are comments; the first other line is the
# header. Returns a list of dicts. A row with the wrong number of fields, or a
# file whose last line has no end, is an error, never skipped.
proc nq::read_tsv {path} {
    nq::need_file $path "table"
    set rows {}
    set header {}
    set n 0
    set text [nq::slurp $path]
    # every writer ends its last line: a file cut inside its last number would
    # otherwise still parse
    if {[string index $text end] ne "\n"} { error "$path: the last line has no end (truncated?)" }
    foreach line [split $text "\n"] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line "\t"]
        if {$header eq ""} { set header $fields; continue }
        if {[llength $fields] != [llength $header]} {
            error "$path:$n: [llength $fields] fields, header has [llength $header]"
        }
        set d {}
        foreach k $header v $fields { dict set d $k $v }
        lappend rows $d
    }
    if {$header eq ""} { error "$path: no header line" }
    return $rows
}

# Measurement files: one measurement a line,
#   netlist  corner  select  weight  freq_GHz  quantity  value
# '-' where a column does not apply. Every step that measures writes this form.
set nq::meas_header [list netlist corner select weight freq_GHz quantity value]

proc nq::write_meas {path lines} {
    set out [join $nq::meas_header "\t"]\n
    foreach l $lines {
        if {[llength $l] != 7} { error "measurement needs 7 fields: $l" }
        append out [join $l "\t"]\n
    }
    nq::spit $path $out
}

# The cells a design is made of, leaves first, as listed in
# cells/<design>/parts.txt (one cell a line).
proc nq::design_parts {design} {
    set list [file join [nq::celldir $design] parts.txt]
    nq::need_file $list "parts list"
    set cells {}
    foreach cell [split [string trim [nq::slurp $list]] "\n"] {
        set cell [string trim $cell]
        if {$cell ne ""} { lappend cells $cell }
    }
    return $cells
}

# The schematic netlists of those cells, in the same order.
proc nq::design_netlists {design} {
    set files {}
    foreach cell [nq::design_parts $design] {
        set f [file join [nq::celldir $cell] $cell.spice]
        nq::need_file $f "netlist of $cell"
        lappend files $f
    }
    return $files
}

# The kit's KLayout PCell library writes its preprocessed modules under fixed
# names in the temp folder (e.g. bondpad_code_pre.py) and deletes them after
# loading, so two KLayout processes started at once can fail with "PCell
# library SG13_dev not loaded". Every process that sources this file, and its
# children, gets a temp folder of its own.
set ::env(TMPDIR) [file join [nq::root] build tmp [pid]]
file mkdir $::env(TMPDIR)
# the folders of processes that have ended go (a process cannot clean up after
# an exit it does not call itself)
foreach d [glob -nocomplain -type d [file join [nq::root] build tmp *]] {
    set p [file tail $d]
    if {[string is integer -strict $p] && ![file exists /proc/$p]} { file delete -force $d }
}

# The kit's KLayout sign-off runner of one step (drc: run_drc.py, lvs:
# run_lvs.py), with the Python that runs it: {python runner}. An error names
# what is missing.
proc nq::kit_runner {step} {
    set script [dict get {drc run_drc.py lvs run_lvs.py} $step]
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set to an executable Python with the klayout module"
    }
    set runner [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech $step $script]
    nq::need_file $runner "kit [string toupper $step] runner"
    return [list $::env(PYTHON_EXE) $runner]
}

# The cause of a failed kit runner (run_drc.py, run_lvs.py), from its logs (the
# captured output first, then the kit's own .log files): the first error line and
# the last thing the runner printed on its way out (a Python exception line, or
# the runner's own last ERROR line; the summary's repeats of KLayout's stderr are
# left out). An error line is one of KLayout's ("ERROR: ..."), one of the
# runner's logger at level ERROR, or a Python exception line. Returns text lines
# to append to a step's failure message, each cut to 300 characters; says so
# when no log holds an error line.
proc nq::kit_log_cause {logs} {
    set first ""
    set exit ""
    set last ""
    set seen {}
    foreach log $logs {
        if {![file readable $log]} continue
        lappend seen $log
        foreach raw [split [nq::slurp $log] "\n"] {
            set l [string trim $raw]
            # the runners' logger prefix: "17-Dec-2026 11:33:09 | ERROR   | text"
            set level ""
            if {[regexp {^\d\d-\w+-\d{4} [\d:]+ \| (\w+)\s*\| ?(.*)$} $l -> level l]} { set l [string trim $l] }
            if {$l eq "" || [regexp {^[-=+| ]*$} $l]} continue
            set last $l
            # KLayout's "ERROR: ..." lines, the logger's ERROR lines, Python exceptions
            set pyexc [regexp {^[A-Za-z_][\w.]*(Error|Exception|Exit)(:|$)} $l]
            if {$first eq "" && ($level eq "ERROR" || [regexp {^ERROR\M} $l] || $pyexc)} { set first $l }
            if {$pyexc} { set exit $l }
            if {$level eq "ERROR" && ![regexp {^(Key errors:|- |KLayout stderr:)} $l]} { set exit $l }
        }
        if {$first ne ""} break
    }
    set cut {{s} {expr {[string length $s] > 300 ? "[string range $s 0 179] ... [string range $s end-99 end]" : $s}}}
    if {![llength $seen]} { return [list "  kit log: none readable ([join $logs {, }])"] }
    if {$first eq ""} { return [list "  kit log: no error line in [join $seen {, }]; its last line: [apply $cut $last]"] }
    set out [list "  kit log, first error: [apply $cut $first]"]
    if {$exit ne "" && $exit ne $first} { lappend out "  runner on exit: [apply $cut $exit]" }
    return $out
}
