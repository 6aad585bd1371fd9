# cases.tcl: what the step case runners (tests/cases/<step>/run.tcl) share: one
# line per case, "PASS <case>" or "FAIL <case> <why>" (tests/test_cases.tcl reads
# them line by line), and the closing count.
source [file join [file dirname [info script]] .. .. flow lib common.tcl]

namespace eval case {
    variable passed 0 failed 0
    # runner options: --regen remakes a cached real report; other words name cases
    variable regen [expr {"--regen" in $::argv}]
    variable only [lsearch -all -inline -not -glob $::argv --*]
}

proc case::report {name ok why} {
    variable passed; variable failed
    if {$ok} { incr passed; puts "PASS $name"; return }
    incr failed
    set why [string range [regsub -all {\s+} $why " "] 0 400]
    puts "FAIL $name $why"
}

# print the count and end: exit 1 when any case was unexpected
proc case::finish {} {
    variable passed; variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# is this case asked for (all when none is named)?
proc case::wanted {name} {
    variable only
    return [expr {[llength $only] == 0 || $name in $only}]
}

# A copy of the real layout of a design in dir (made by the gds step when
# absent): the shared GDS may be rewritten by another run while a deck reads it.
proc case::real_gds {design dir} {
    set gds [file join [nq::build $design] gds $design.gds]
    if {![file exists $gds]} { exec tclsh [file join [nq::root] flow gds.tcl] $design 2>@1 }
    file copy -force $gds [file join $dir $design.gds]
    return [file join $dir $design.gds]
}

# Two layouts a kit runner cannot use, made from the real one into dir: no_design_cell.gds
# (the design's cell and its wrapper renamed) and truncated.gds (cut in the middle of its
# records). py: a Python with KLayout's module (the kit runner's).
proc case::unreadable_gds {py real dir design} {
    set script {
import sys, klayout.db as db
real, out, design = sys.argv[1], sys.argv[2], sys.argv[3]
ly = db.Layout(); ly.read(real)
for name in (design, design + "_lvs"):
    c = ly.cell(name)
    if c is not None: c.name = "renamed_" + name
ly.write(out + "/no_design_cell.gds")
}
    exec $py -c $script $real $dir $design 2>@1
    set f [open $real rb]; set bytes [read $f]; close $f
    set f [open [file join $dir truncated.gds] wb]
    puts -nonewline $f [string range $bytes 0 [expr {[string length $bytes] / 2 - 1}]]
    close $f
}

# Run a command; returns {exit-code output} (255 when it could not start).
proc case::run {args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        # Tcl's own note on a non-zero exit is not the command's output
        regsub {\n?child process exited abnormally$} $out "" out
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}] $out]
    }
    return [list 0 $out]
}

# a step's result table (measurement form): quantity -> value
proc case::table {path} {
    set t [dict create]
    foreach r [nq::read_tsv $path] { dict set t [dict get $r quantity] [dict get $r value] }
    return $t
}

# Run a kit deck on at most two cores, its output to a file; returns its exit
# code. A deck that cannot start is an error.
proc case::run_deck {cmd out} {
    if {[auto_execok taskset] ne ""} { set cmd [concat [list taskset -c 0,1] $cmd] }
    if {[catch {exec {*}$cmd > $out 2>@1} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "[lindex $cmd end] did not run: $msg" }
        return [lindex $ec 2]
    }
    return 0
}

# The values of some environment variables ({name value|UNSET ...}), to give back
# with case::env_restore after a case has changed them (unsetting the whole env
# array would cut it off from the environment that commands inherit).
proc case::env_save {args} {
    set saved {}
    foreach v $args { lappend saved $v [expr {[info exists ::env($v)] ? $::env($v) : "UNSET"}] }
    return $saved
}
proc case::env_restore {saved} {
    foreach {v value} $saved {
        if {$value eq "UNSET"} { unset -nocomplain ::env($v) } else { set ::env($v) $value }
    }
}

# Of the process ids given, those still running after up to `polls` looks 100 ms apart (a
# zombie, ended but not yet reaped, counts as ended): a limit by count, not by seconds.
proc case::still_running {pids {polls 20}} {
    set alive {}
    for {set i 0} {$i < $polls} {incr i} {
        set alive {}
        foreach p $pids {
            if {[catch {nq::slurp /proc/$p/stat} st]} continue
            if {[lindex [regexp -inline {\) (\S)} $st] 1] ne "Z"} { lappend alive $p }
        }
        if {![llength $alive]} break
        after 100
    }
    return $alive
}
