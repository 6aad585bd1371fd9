# run.tcl: the hand analysis, section by section, and its report.
#   tclsh analysis/run.tcl [--report FILE] [--workers N] [--compare FILE]
# Runs each section script analysis/<section>.tcl in the order below as
#   tclsh analysis/<section>.tcl --out build/analysis/<section> --workers N
# Each section writes, in its own folder and nowhere else:
#   section.md    its part of the report (markdown, first line "## <title>"), deterministic:
#                 no dates, no absolute paths, numbers at a stated precision
#   figures.tsv   name, value, unit, note: the numbers later sections and the tests read
#   evidence.tsv  (optional) item, status (pass|FAIL), note: inventory evidence (spec/built.tsv
#                 "analysis:<item>"), for example rms_tcl
# A section reads earlier sections' figures from build/analysis/<section>/figures.tsv
# (nq::analysis_figure). A section that exits non-zero, or leaves either file missing
# or empty, ends the run with exit 1 and no report written.
# The report (default analysis/REPORT.md, committed) is the sections joined under a
# header that names the command and the commit of the analysis's inputs. --compare FILE
# compares the new report with FILE and records "report_current" in
# build/analysis/results/evidence.tsv (pass only when identical).
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join [file dirname [info script]] .. flow lib judge.tcl]
source [file join [file dirname [info script]] lib.tcl]

set sections {marchand polyphase dac stack budget area constellation branch_search}

set opt [dict create report [file join [nq::root] analysis REPORT.md] workers 2 compare "" sections ""]
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $opt $k] || $v eq ""} {
        nq::die "usage: tclsh analysis/run.tcl \[--report FILE\] \[--workers N\] \[--compare FILE\]"
    }
    dict set opt $k $v
}
set workers [dict get $opt workers]
if {![string is integer -strict $workers] || $workers < 1} { nq::die "--workers needs a positive integer" }

set top [nq::analysis_dir]
set resdir [file join $top results]
# no stale verdicts: an earlier run's evidence never survives this one's failure
file delete -force $resdir
file mkdir $resdir

set evidence {}
set report ""
set t0 [clock milliseconds]
foreach s $sections {
    set script [file join [nq::root] analysis $s.tcl]
    nq::need_file $script "section script"
    set out [file join $top $s]
    file delete -force $out
    file mkdir $out
    set t1 [clock milliseconds]
    puts "analysis: $s"
    if {[catch {exec tclsh $script --out $out --workers $workers >@stdout 2>@stderr} err]} {
        nq::die "section $s failed: $err"
    }
    foreach f {section.md figures.tsv} {
        if {[catch {nq::need_file [file join $out $f] "section $s output"} err]} { nq::die $err }
    }
    set md [nq::slurp [file join $out section.md]]
    if {![string match "## *" $md]} { nq::die "section $s: section.md does not start with '## '" }
    if {[catch {
        foreach r [nq::read_tsv [file join $out figures.tsv]] { nq::num [dict get $r value] "figure [dict get $r name]" }
    } err]} { nq::die "section $s: $err" }
    set ev [file join $out evidence.tsv]
    if {[file exists $ev]} {
        if {[catch {nq::read_tsv $ev} recs]} { nq::die "section $s: $recs" }
        foreach r $recs {
            lappend evidence [list [dict get $r item] [dict get $r status] "$s: [dict get $r note]"]
        }
    }
    lappend evidence [list section_$s pass "section written"]
    append report [string trimright $md] "\n\n"
    puts "analysis: $s done in [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]] s"
}

set text "# Hand analysis report\n\n"
append text "Written by `make analysis` (tclsh analysis/run.tcl) from the inputs of commit [nq::input_commit]\n"
append text "(the last commit that changed analysis/, cells/, flow/lib/, spec/ or crosscheck/; the report itself excepted).\n"
append text "tests/test_analysis.tcl regenerates it and fails on any difference. Each section names the\n"
append text "netlists, corners and runs behind its figures.\n\n"
append text [string trimright $report] "\n"

nq::spit [dict get $opt report] $text
puts "analysis: wrote [dict get $opt report] in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"

if {[dict get $opt compare] ne ""} {
    set cmp [dict get $opt compare]
    if {[file exists $cmp] && [nq::slurp $cmp] eq $text} {
        lappend evidence [list report_current pass "the report equals $cmp"]
    } else {
        lappend evidence [list report_current FAIL "the report differs from $cmp (or it is missing)"]
    }
}
set t "item\tstatus\tnote\n"
foreach e $evidence { append t [join $e \t] \n }
nq::spit [file join $resdir evidence.tsv] $t
