# lvs.tcl: the kit's KLayout LVS on the design, compared positionally.
#   tclsh flow/lvs.tcl <design> [--gds PATH]
#   tclsh flow/lvs.tcl <design> --judge-only LOG LVSDB [--out FILE]
# Writes the CDL with `tclsh flow/cdl.tcl <design> X.cdl --wrapper` (top cell
# <design>_lvs instantiates <design> in the order of cells/<design>/ports.txt),
# runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
# --run_mode=deep --topcell=<design>_lvs on build/<design>/gds/<design>.gds, and
# judges from its report: run_lvs.py exits 0 even on a mismatch. A match needs
#   - the log's "Netlists match" line and no "don't match" line, and
#   - in the .lvsdb cross-reference: every circuit, net, pin, device and
#     subcircuit pair with status match (no mismatch/nomatch/skipped/warning:
#     a device-parameter mismatch shows as a device pair with status W, a
#     warning, when KLayout pairs the devices at all), no
#     error or warning log entry, and every cell of cells/<design>/parts.txt
#     matched with its devices (a cell matched without devices would be a
#     black box) and the wrapper matched.
# Results: build/<design>/results/lvs.tsv
#   layout - - - - lvs_match 1|0
#   layout - - - - lvs_mismatch_items N     non-match pairs + error log entries
#   layout - - - - lvs_warnings N           warning pairs + warning log entries
# Exit 0 only on a match. A missing GDS or tool, a missing, empty, truncated or
# unparsable log or .lvsdb end in exit 1 with a message, never in a pass; when
# the kit's runner failed, the message quotes its log's cause line (the first
# error line and what the runner printed on exit, nq::kit_log_cause).
# The schematic must be well formed (nq::netlist_form, flow/lib/netlist.tcl: every
# .subckt closed, every called subcircuit defined or a kit device, none defined
# twice, the top .subckt line with the ports of cells/<design>/ports.txt in that
# order). A fault is printed before the kit runs and fails the step with
# "LVS FAIL: schematic netlist not well formed", whatever the compare says; the
# compare still runs and prints its own verdict (a port swap in the .subckt line
# is a fault of form and, through the positional wrapper, a mismatch).
# --judge-only judges an existing log + .lvsdb (for hand-made test cases); it
# writes the table only when --out is given.
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib netlist.tcl]

namespace eval lvs {}

# Faults of form of the design's schematic netlists (empty list: well formed).
proc lvs::schematic_faults {design} {
    if {[catch {
        set pf [file join [nq::celldir $design] ports.txt]
        nq::need_file $pf "port list"
        set faults [nq::netlist_form [nq::design_netlists $design] $design \
                        [regexp -all -inline {\S+} [nq::slurp $pf]] $pf]
    } err]} { return [list $err] }
    return $faults
}

# The verdict when the schematic is not well formed: the compare's own verdict
# is printed as it stands, the step fails on the form; the table counts the
# faults as mismatch items.
proc lvs::form_report {res faults what out} {
    lassign $res match mism warns msgs
    if {$match} {
        puts "kit compare: netlists match ($what), on a schematic that is not well formed"
    } else {
        lvs::report $res $what ""
    }
    nq::write_meas $out [list \
        [list layout - - - - lvs_match 0] \
        [list layout - - - - lvs_mismatch_items [expr {$mism + [llength $faults]}]] \
        [list layout - - - - lvs_warnings $warns]]
    puts "LVS FAIL: schematic netlist not well formed ([llength $faults] fault(s)):"
    foreach f $faults { puts "  $f" }
    return 1
}

# The failure message of a kit run: what went wrong, where the log is, and the
# log's cause line(s).
proc lvs::run_failed {what log rundir} {
    set logs [concat [list $log] [lsort [glob -nocomplain -directory $rundir *.log]]]
    nq::die "$what: see $log\n[join [nq::kit_log_cause $logs] \n]"
}

# The cells the design is built of, in lower case: the subcircuits of the
# netlists of cells/<design>/parts.txt (a part may define several, such as the
# two sizes of polyphase_section), each with 1 when its own body holds a kit
# device (such a cell matched without devices is a black box) and 0 when it only
# calls other cells (iq_generator). A part without a netlist stands for itself.
proc lvs::own_cells {design} {
    set kit {npn13g2 rppd rsil rhigh cap_cmim sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    set out {}
    foreach part [nq::design_parts $design] {
        set f [file join [nq::celldir $part] $part.spice]
        if {![file exists $f]} { lappend out [string tolower $part] 1; continue }
        set cur ""
        foreach line [split [string tolower [nq::slurp $f]] "\n"] {
            set w [regexp -all -inline {\S+} $line]
            if {[lindex $w 0] eq ".subckt"} { set cur [lindex $w 1]; dict set out $cur 0; continue }
            if {[lindex $w 0] eq ".ends"} { set cur ""; continue }
            if {$cur eq "" || [string index [lindex $w 0] 0] ne "x"} continue
            set model ""
            foreach x $w { if {[string first = $x] < 0} { set model $x } }
            if {$model in $kit} { dict set out $cur 1 }
        }
    }
    return $out
}

# Judge the log printed by run_lvs.py. Returns 1 (match) or 0. The log must be
# of this run: the cell it ran on is the design's wrapper, the database it wrote
# is the one being judged, and its closing summary (when printed) counts no
# error or warning.
proc lvs::judge_log {path design lvsdb} {
    if {![file exists $path]} { error "LVS log missing: $path" }
    if {[file size $path] == 0} { error "LVS log empty: $path" }
    set t [nq::slurp $path]
    set wrapper ${design}_lvs
    set cells [lmap {- c} [regexp -all -inline -line {LVS checks on design .* on cell (\S+)\s*$} $t] {set c}]
    if {$cells ne [list $wrapper]} { error "LVS log is not of one run on cell $wrapper (cells named: $cells): $path" }
    foreach {- c} [regexp -all -inline -line {\|\s*Top Cell\s*\|\s*(\S+)\s*\|} $t] {
        if {$c ne $wrapper} { error "LVS log summary names top cell $c, not $wrapper: $path" }
    }
    foreach {- out} [regexp -all -inline -line {runset output at:\s*(\S+)\s*$} $t] {
        if {[file normalize $out] ne [file normalize $lvsdb]} { error "LVS log wrote $out, not the database judged ($lvsdb): $path" }
    }
    set yes [regexp -line {Netlists match\.?\s*$} $t]
    set no [regexp -nocase {Netlists don't match|Netlists do not match} $t]
    if {!$yes && !$no} { error "LVS log says neither match nor mismatch (run incomplete?): $path" }
    if {$no} { return 0 }
    # a log that says match must not count errors or warnings anywhere else
    foreach {- what n} [regexp -all -inline -line {\|\s*(Errors|Warnings)\s*\|\s*(\S+)\s*\|} $t] {
        if {$n ne "0"} { error "LVS log says match but its summary counts $what $n: $path" }
    }
    if {[regexp -line {^.*Key errors.*$} $t]} { error "LVS log says match but lists key errors: $path" }
    return 1
}

# Judge a .lvsdb (KLayout LVS database, short or long keys). Returns a dict:
#   mismatch N  warnings N  top NAME  msgs {first messages}  problems {...}
proc lvs::judge_lvsdb {path design} {
    if {![file exists $path]} { error "LVS database missing: $path" }
    if {[file size $path] == 0} { error "LVS database empty: $path" }
    set x [nq::slurp $path]
    if {![string match "#%lvsdb-klayout*" $x]} { error "not a KLayout LVS database (no #%lvsdb-klayout header): $path" }
    # tokens: quoted strings, brackets, words (',' and blanks separate)
    set toks [regexp -all -inline {'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*"|\(|\)|[^\s(),'"]+} $x]
    set warn_status {W warning}
    set pair_keys {N net P pin D device X circuit}
    set stack {}            ;# frames: {key words}
    set in_xref 0
    set seen_xref 0
    set top ""
    set mism 0; set warns 0
    set msgs {}
    set circuits [dict create]   ;# layout-name -> {ref status devices_matched}
    set cur_circuit ""
    set n [llength $toks]
    for {set i 1} {$i < $n} {incr i} {  ;# token 0 is the header comment word
        set t [lindex $toks $i]
        if {[string index $t 0] eq "#"} continue
        if {$t eq "(" && $i + 1 < $n && [lindex $toks $i+1] eq ")" && [llength $stack] > 0} {
            # "()" stands for an absent name or id (a net or device on one side only)
            lset stack end 1 [concat [lindex [lindex $stack end] 1] [list ()]]
            incr i
            continue
        }
        if {$t eq "("} {
            # a group without a key (coordinates, e.g. "(-590 -1000)")
            if {[llength $stack] == 0} { error "LVS database garbled: '(' outside any section near token $i: $path" }
            lappend stack [list "" {}]
            continue
        }
        if {$t eq ")"} {
            if {[llength $stack] == 0} { error "LVS database garbled: unbalanced ')' near token $i: $path" }
            lassign [lindex $stack end] key words
            set stack [lrange $stack 0 end-1]
            set depth [llength $stack]
            # the layout part: its top cell
            if {$key in {W top} && $depth == 1 && [lindex [lindex $stack 0] 0] in {J layout}} {
                set top [string trim [lindex $words 0] "'\""]
            }
            if {$in_xref} {
                if {$key in $pair_keys} {
                    set st [lindex $words 2]
                    set what "${key}([join [lrange $words 0 1] { }])"
                    # top-level circuit pairs sit directly in the xref section
                    if {$key in {X circuit} && $depth == 1} {
                        set lname [string tolower [string trim [lindex $words 0] "'\""]]
                        set rname [string tolower [string trim [lindex $words 1] "'\""]]
                        dict set circuits $lname [list $rname $st [dict get $circuits $lname devs]]
                        if {$lname eq "()"} { dict unset circuits $lname }
                        set cur_circuit ""
                        set what "circuit [lindex $words 0] vs [lindex $words 1]"
                    }
                    if {$st in $warn_status} {
                        incr warns
                        if {[llength $msgs] < 8} { lappend msgs "warning: $what" }
                    } elseif {$st ne "1" && $st ne "match"} {
                        incr mism
                        if {[llength $msgs] < 8} { lappend msgs "not matched ($st): $what" }
                    } elseif {$key in {D device} && $cur_circuit ne ""} {
                        dict set circuits $cur_circuit devs [expr {[dict get $circuits $cur_circuit devs] + 1}]
                    }
                }
            }
            # log entries (compare messages), wherever they stand
            if {$key in {M entry}} {
                set level [lindex $words 0]
                set text [join [lrange $words 1 end] " "]
                if {$level in {E error}} {
                    incr mism
                    if {[llength $msgs] < 8} { lappend msgs "error: $text" }
                } elseif {$level in {W warning}} {
                    incr warns
                    if {[llength $msgs] < 8} { lappend msgs "warning: $text" }
                }
            }
            if {$key in {Z xref} && $depth == 0} { set in_xref 0 }
            # a B(...) message inside an entry: keep its text with the entry
            if {$key in {B description} && [llength $stack] > 0} {
                set f [lindex $stack end]
                lset stack end 1 [concat [lindex $f 1] $words]
            }
            continue
        }
        if {$i + 2 < $n && [lindex $toks $i+1] eq "(" && [lindex $toks $i+2] eq ")" && [llength $stack] > 0} {
            # a word before "()" is an id or name followed by an absent one, not a key
            lset stack end 1 [concat [lindex [lindex $stack end] 1] [list $t ()]]
            incr i 2
            continue
        }
        if {$i + 1 < $n && [lindex $toks $i+1] eq "("} {
            set depth [llength $stack]
            if {$t in {Z xref} && $depth == 0} { set in_xref 1; set seen_xref 1 }
            # a top-level circuit pair opens: remember its layout name for its devices
            if {$in_xref && $t in {X circuit} && $depth == 1} {
                set lname [string tolower [string trim [lindex $toks $i+2] "'\""]]
                if {$lname eq "("} { set lname "()" }
                dict set circuits $lname [dict create devs 0]
                set cur_circuit $lname
            }
            lappend stack [list $t {}]
            incr i
            continue
        }
        if {[llength $stack] == 0} { error "LVS database garbled: word '$t' outside any section: $path" }
        lset stack end 1 [concat [lindex [lindex $stack end] 1] [list $t]]
    }
    if {[llength $stack] != 0} { error "LVS database truncated ([llength $stack] sections not closed): $path" }
    if {!$seen_xref} { error "LVS database has no cross-reference (compare did not run?): $path" }
    return [dict create mismatch $mism warnings $warns top $top msgs $msgs circuits $circuits]
}

# Combine log and database into the verdict. Returns {match mismatch warnings msgs}.
proc lvs::judge {log lvsdb design} {
    set log_ok [lvs::judge_log $log $design $lvsdb]
    set db [lvs::judge_lvsdb $lvsdb $design]
    set mism [dict get $db mismatch]
    set warns [dict get $db warnings]
    set msgs [dict get $db msgs]
    set circuits [dict get $db circuits]
    set wrapper [string tolower ${design}_lvs]
    if {[string tolower [dict get $db top]] ne $wrapper} {
        incr mism
        lappend msgs "layout top cell is '[dict get $db top]', not ${design}_lvs"
    }
    # circuit pairs: the wrapper and every own cell matched by the same name,
    # own cells with matched devices (a black box has none)
    foreach {c has_devs} [concat [list $wrapper 0] [lvs::own_cells $design]] {
        set ok 0
        dict for {lname info} $circuits {
            if {$lname ne $c || [llength $info] < 3} continue
            lassign $info rname st devs
            if {$rname ne $c} { lappend msgs "layout cell $lname paired with schematic $rname"; break }
            if {$st ne "1" && $st ne "match"} break
            if {$has_devs && $devs == 0} { lappend msgs "cell $c matched without devices (black box?)"; break }
            set ok 1
        }
        if {!$ok} {
            incr mism
            lappend msgs "cell $c not matched as a whole with its devices"
        }
    }
    set match [expr {$log_ok && $mism == 0 && $warns == 0}]
    if {!$log_ok} { lappend msgs "log: the netlists do not match" }
    if {$log_ok && !$match} { lappend msgs "log says match but the database disagrees" }
    if {!$log_ok && $mism == 0 && $warns == 0} {
        # the log's verdict stands; count it so the table never shows 0 on a miss
        incr mism
    }
    return [list $match $mism $warns $msgs]
}

proc lvs::report {res what out} {
    lassign $res match mism warns msgs
    if {$out ne ""} {
        nq::write_meas $out [list \
            [list layout - - - - lvs_match $match] \
            [list layout - - - - lvs_mismatch_items $mism] \
            [list layout - - - - lvs_warnings $warns]]
    }
    if {$match} {
        puts "LVS PASS: netlists match ($what)"
        return 0
    }
    puts "LVS FAIL: netlists do not match ($what): $mism mismatch item(s), $warns warning(s)"
    foreach m [lrange $msgs 0 11] { puts "  $m" }
    return 1
}

# ---- arguments
if {[llength $argv] < 1} { nq::die "usage: tclsh flow/lvs.tcl <design> \[--gds PATH\] | <design> --judge-only LOG LVSDB \[--out FILE\]" }
set design [lindex $argv 0]
set gds [file join [nq::build $design] gds $design.gds]
set judge {}
set out ""
for {set i 1} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --gds - --out {
            if {$i + 1 >= [llength $argv] || [lindex $argv $i+1] eq ""} { nq::die "$a needs a path" }
            set v [file normalize [lindex $argv [incr i]]]
            if {$a eq "--gds"} { set gds $v } else { set out $v }
        }
        --judge-only {
            if {$i + 2 >= [llength $argv]} { nq::die "--judge-only needs LOG and LVSDB" }
            set judge [list [file normalize [lindex $argv [incr i]]] [file normalize [lindex $argv [incr i]]]]
        }
        default { nq::die "unknown argument: $a" }
    }
}

if {[llength $judge] == 2} {
    if {[catch {lvs::judge {*}$judge $design} res]} { nq::die $res }
    exit [lvs::report $res "log [lindex $judge 0], database [lindex $judge 1]" $out]
}

# ---- full run
# the result of an earlier run never survives this one's failure
file delete [file join [nq::results $design] lvs.tsv]
if {[catch {nq::need_file $gds "GDS"} e]} { nq::die $e }
if {[catch {nq::kit_runner lvs} kit]} { nq::die $kit }

set rundir [file join [nq::build $design] lvs]
file delete -force $rundir
file mkdir $rundir
set cdl [file join $rundir $design.cdl]
if {[catch {exec tclsh [file join [nq::root] flow cdl.tcl] $design $cdl --wrapper 2>@1} msg]} {
    nq::die "cdl.tcl failed: $msg"
}
if {[catch {nq::need_file $cdl "CDL"} e]} { nq::die $e }
set form_faults [lvs::schematic_faults $design]
if {[llength $form_faults]} {
    puts "schematic netlist not well formed (the step will fail; the kit's compare runs all the same):"
    foreach f $form_faults { puts "  $f" }
}

set log [file join $rundir run_lvs.out]
set cmd [list {*}$kit --layout=$gds --netlist=$cdl --run_dir=$rundir \
             --run_mode=deep --topcell=${design}_lvs]
puts "running: [join $cmd { }]"
set rc 0
if {[catch {exec {*}$cmd > $log 2>@1} msg opts]} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { nq::die "run_lvs.py did not run: $msg" }
}
set dbs [glob -nocomplain -directory $rundir *.lvsdb]
if {[llength $dbs] != 1} {
    lvs::run_failed "run_lvs.py (exit $rc) wrote [llength $dbs] .lvsdb files, expected one" $log $rundir
}
if {$rc != 0} { lvs::run_failed "run_lvs.py exit $rc" $log $rundir }
if {[catch {lvs::judge $log [lindex $dbs 0] $design} res]} { nq::die $res }
set tsv [file join [nq::results $design] lvs.tsv]
if {[llength $form_faults]} {
    set code [lvs::form_report $res $form_faults "cell ${design}_lvs, kit run_lvs.py deep mode" $tsv]
} else {
    set code [lvs::report $res "cell ${design}_lvs, kit run_lvs.py deep mode" $tsv]
}
puts "results: $tsv"
puts "database: [lindex $dbs 0]"
exit $code
