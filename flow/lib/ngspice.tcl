# ngspice.tcl: running ngspice decks and reading what they write, for every step
# and analysis that simulates (flow/sim.tcl, analysis/*.tcl). Each job is one
# deck in its own folder, run by its own ngspice process on one thread
# (`set num_threads=1` in the deck); a failed run, a time-out, a missing or
# unparsable output or a NaN ends the caller with exit 1, never a silent value.
namespace eval nq {}

# A finite number or die: ngspice writes nan/inf when a solution blew up.
proc nq::finite {v what} {
    if {[catch {nq::num $v $what} x]} { nq::die $x }
    return $x
}

proc nq::fmt {x} { return [format %.6g $x] }

# The environment and run folder of one ngspice job: PDK names the kit for its
# .spiceinit, which ngspice reads from the job's working folder.
proc nq::ngspice_setup {dir} {
    nq::need_tool ngspice
    if {![info exists ::env(PDK_ROOT)]} { nq::die "PDK_ROOT is not set" }
    set ::env(PDK) ihp-sg13g2
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    nq::need_file $spiceinit "kit .spiceinit"
    file mkdir $dir
    file copy -force $spiceinit [file join $dir .spiceinit]
}

# The kit's ngspice model folder (corner libraries cornerHBT.lib ... cornerCAP.lib).
proc nq::kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} { nq::die "PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# A deck's corner: one .lib line per kit corner library, each naming the section
# that the corner's row (spec/corners.tsv: hbt mos res cap) gives; kinds chooses
# which libraries a deck needs. One generated deck per corner: .if around .lib
# does not select a section in ngspice.
proc nq::corner_libs {models row {kinds {hbt mos res cap}}} {
    set file {hbt cornerHBT.lib mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib}
    set d ""
    foreach k $kinds { append d ".lib [file join $models [dict get $file $k]] [dict get $row $k]\n" }
    return $d
}

# Jobs run as `ngspice -b deck.cir` in their own folder, at most $workers at once; each is
# killed after timeout_s of wall clock. Returns a dict id -> {status log}. The log is what ngspice
# wrote to stdout, whole and in its order, then what it wrote to stderr: one pipe for both cut
# stdout's lines wherever its buffer was flushed (a model's SOA warning line was cut by a stderr
# note, and a parser that reads whole lines missed it).
proc nq::run_jobs {jobs workers timeout_s} {
    variable queue $jobs
    variable running 0
    variable done {}
    variable timeout_ms [expr {int($timeout_s * 1000)}]
    variable finished 0
    set total [llength $jobs]
    # an error inside a file-event handler must end the step, not leave vwait waiting
    interp bgerror {} [list apply {{msg opts} { nq::die "internal error while running jobs: $msg" }}]
    for {set i 0} {$i < $workers} {incr i} { nq::start_next }
    while {[dict size $done] < $total} { vwait ::nq::finished }
    return $done
}

proc nq::start_next {} {
    variable queue
    variable running
    variable timeout_ms
    if {![llength $queue]} return
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set dir [dict get $job dir]
    set here [pwd]
    cd $dir   ;# ngspice reads .spiceinit from its working folder; the child keeps this folder
    set errf [file normalize [file join $dir ngspice.stderr]]
    set chan [open |[list ngspice -b deck.cir 2> $errf] r]
    cd $here
    fconfigure $chan -blocking 0
    set timer [after $timeout_ms [list nq::kill_job $chan]]
    variable logs
    variable timers
    variable ids
    variable errfiles
    set logs($chan) ""
    set timers($chan) $timer
    set ids($chan) [dict get $job id]
    set errfiles($chan) $errf
    incr running
    fileevent $chan readable [list nq::on_output $chan]
}

proc nq::kill_job {chan} {
    variable killed
    set killed($chan) 1
    # its children too (a 'shell' command of the deck holds the output pipe open)
    foreach p [pid $chan] { catch {exec pkill -KILL -P $p}; catch {exec kill -KILL $p} }
}

proc nq::on_output {chan} {
    variable logs
    variable timers
    variable ids
    variable errfiles
    variable killed
    variable done
    variable running
    append logs($chan) [read $chan]
    if {![eof $chan]} return
    after cancel $timers($chan)
    fconfigure $chan -blocking 1
    set status ok
    if {[catch {close $chan} err]} {
        # close reports a non-zero exit or a signal; stderr is already merged into the log
        if {[lindex $::errorCode 0] in {CHILDSTATUS CHILDKILLED}} { set status "ngspice ended: $::errorCode" }
    }
    if {[info exists killed($chan)]} { set status "timeout: killed after the wall-clock limit" }
    set log $logs($chan)
    if {[file exists $errfiles($chan)]} {
        set err [nq::slurp $errfiles($chan)]
        file delete $errfiles($chan)
        if {$err ne ""} { append log [expr {$log eq "" || [string index $log end] eq "\n" ? "" : "\n"}] $err }
    }
    dict set done $ids($chan) [dict create status $status log $log]
    unset logs($chan) timers($chan) ids($chan) errfiles($chan)
    if {[info exists killed($chan)]} { unset killed($chan) }   ;# channel names are reused
    incr running -1
    nq::start_next
    set ::nq::finished [dict size $done]
}

# ---- reading ngspice's files -----------------------------------------------------------
# wrdata with wr_vecnames/wr_singlescale: a header of names, then rows. The first column is the
# scale (frequency; for op the first vector). A complex vector takes two columns (real,
# imaginary), each headed by its name. Returns dict name -> list of the rows' values (a complex
# value as {re im}), the scale under "scale".
proc nq::read_wrdata {path want_complex} {
    nq::need_file $path "ngspice output"
    set lines {}
    foreach l [split [nq::slurp $path] "\n"] { if {[string trim $l] ne ""} { lappend lines $l } }
    if {[llength $lines] < 2} { nq::die "$path: no data rows" }
    set head [nq::words [lindex $lines 0]]
    set names [lrange $head 1 end]
    if {$want_complex} {
        set pairs {}
        foreach {a b} $names {
            if {$a ne $b} { nq::die "$path: header '$a $b' is not one complex vector" }
            lappend pairs $a
        }
        set names $pairs
    }
    set out [dict create]
    foreach l [lrange $lines 1 end] {
        set f [nq::words $l]
        if {[llength $f] != [llength $head]} { nq::die "$path: row has [llength $f] fields, header [llength $head]: $l" }
        dict lappend out scale [nq::finite [lindex $f 0] "$path scale"]
        set i 1
        foreach name $names {
            if {$want_complex} {
                dict lappend out $name [list [nq::finite [lindex $f $i] "$path $name"] [nq::finite [lindex $f $i+1] "$path $name"]]
                incr i 2
            } else {
                if {[dict exists $out $name] && [llength [dict get $out $name]] == [llength [dict get $out scale]]} {
                    nq::die "$path: vector $name appears twice"
                }
                dict lappend out $name [nq::finite [lindex $f $i] "$path $name"]
                incr i
            }
        }
    }
    return $out
}

proc nq::get {data name path} {
    if {![dict exists $data $name]} { nq::die "$path: vector $name missing" }
    return [dict get $data $name]
}

proc nq::db {c} { lassign $c re im; return [expr {20.0 * log10(hypot($re, $im))}] }
proc nq::deg {c} {
    lassign $c re im
    set p [expr {atan2($im, $re) * 180.0 / acos(-1)}]
    if {$p <= -180.0} { set p [expr {$p + 360.0}] }
    return $p
}

proc nq::check_freqs {scale freqs path} {
    if {[llength $scale] != [llength $freqs]} {
        nq::die "$path: [llength $scale] frequencies, conditions give [llength $freqs]"
    }
    foreach f $scale g $freqs {
        if {abs($f - $g * 1e9) > 1e-6 * $g * 1e9} { nq::die "$path: frequency $f, expected ${g} GHz" }
    }
}

# A finished run's log: the deck reached its end marker (an echo as its last
# command) and ngspice reported no error on the way. An error names the run folder.
# One exception: a singular matrix met inside a dynamic gmin stepping that then completes is one
# of that stepping's trial steps (ngspice raises gmin again and goes on; the operating point it
# completes with meets the convergence criteria). It is excused only by the stepping's own
# "Dynamic gmin stepping completed" line; met anywhere else (a plain Newton start, an analysis,
# a stepping that fails or never ends), it fails the run. ngspice writes these notes in order
# on one stream (the log keeps stderr in one piece, after stdout).
proc nq::check_run_log {dir log marker} {
    if {[string first $marker $log] < 0} { error "$dir: the deck did not reach its end (see run.log)" }
    set in_gmin 0
    set pending {}
    foreach l [split $log "\n"] {
        if {[regexp -nocase {starting dynamic gmin stepping} $l]} {
            if {[llength $pending]} { break }
            set in_gmin 1
            continue
        }
        if {[regexp -nocase {dynamic gmin stepping completed} $l]} {
            if {$in_gmin} { set pending {} }
            set in_gmin 0
            continue
        }
        if {[regexp -nocase {gmin stepping failed} $l]} {
            set in_gmin 0
            if {[llength $pending]} break
            continue
        }
        if {$in_gmin && [regexp -nocase {singular matrix} $l]} {
            lappend pending $l
            continue
        }
        if {[regexp -nocase {^\s*error|aborted|singular matrix|timestep too small|ignored|no such} $l]} {
            error "$dir: ngspice reported: [string trim $l]"
        }
    }
    if {[llength $pending]} {
        error "$dir: ngspice reported: [string trim [lindex $pending 0]] (in a gmin stepping that did not complete)"
    }
}

# The HBTs that the kit model's own SOA check (.option warn=1) names in a log, each once.
# ngspice prints one line per limit exceeded, e.g.
#   Instance: q.xdut.xq1.qnpn13g2 Model: xdut.xq1:npn13g2_nx_vbic |Vce|=1.94 has exceeded Vce_max=1.6
# A line is counted when it names its instance and model and says 'has exceeded' (whatever it
# says of the quantity and the limit: an odd value still counts as a warning). A line that
# looks like such a warning (it names an instance, says 'exceed' or gives a '<x>_max=' limit)
# but is not of that form is an error: a warning the parser cannot read, e.g. one cut by
# another message, is never counted as none.
proc nq::soa_flagged {log} {
    set flagged {}
    foreach l [split $log "\n"] {
        if {![regexp -nocase {instance:|exceed|_max\s*=} $l]} continue
        if {![regexp {^Instance: (\S+) Model: \S+ .*\mhas exceeded\M} $l -> inst]} {
            error "unparsed SOA warning line: '[string trim $l]'"
        }
        if {$inst ni $flagged} { lappend flagged $inst }
    }
    return $flagged
}
