# tree.tcl: copies of the tree for the planted-fault and mutant runners.
source [file join [file dirname [info script]] .. .. flow lib common.tcl]

# The tree as the working copy has it (tracked and untracked, ignored left out)
# into dest; the Python venvs of build/ are linked, not copied (the cross-check
# and extraction steps of a copy use the checkout's venvs unchanged).
proc nq::copy_tree {dest} {
    file delete -force $dest
    file mkdir $dest
    foreach f [nq::tree_files] {
        file mkdir [file dirname [file join $dest $f]]
        file copy [file join [nq::root] $f] [file join $dest $f]
    }
    # the brief's shared folder beside the checkout (specification, notes), linked
    # beside the copy, so that the copy's tests find ../shared as the checkout's do
    set shared [file join [file dirname [nq::root]] shared]
    set beside [file join [file dirname $dest] shared]
    if {[file isdirectory $shared] && ![file exists $beside]} { file link -symbolic $beside $shared }
    foreach venv {venv-xcheck venv-kpex} {
        set v [file join [nq::root] build $venv]
        if {[file isdirectory $v]} {
            file mkdir [file join $dest build]
            file link -symbolic [file join $dest build $venv] $v
        }
    }
}

# The files of the tree, relative to its root. A checkout: the files git lists
# (tracked and untracked, ignored left out). A tree that is no checkout of its own (a
# copy the fault or mutant runner made under the ignored build/, whose git would list
# nothing there): every file but those under build/.
proc nq::tree_files {} {
    set root [nq::root]
    # safe.directory: CI runs with an empty HOME, so no git setting of the
    # machine's user trusts a checkout owned by someone else
    if {![catch {exec git -c safe.directory=$root -C $root rev-parse --show-toplevel} top]
        && [file normalize $top] eq $root} {
        set files [split [exec git -c safe.directory=$root -C $root ls-files --cached --others --exclude-standard] \n]
        return [lmap f $files {expr {$f ne "" && [file exists [file join $root $f]] ? $f : [continue]}}]
    }
    set out {}
    set todo [list ""]
    while {[llength $todo]} {
        set rel [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach p [lsort [glob -nocomplain -directory [file join $root $rel] -tails * .*]] {
            if {$p in {. ..}} continue
            set r [expr {$rel eq "" ? $p : "$rel/$p"}]
            if {$r in {build .git}} continue
            if {[file type [file join $root $r]] eq "directory"} { lappend todo $r } else { lappend out $r }
        }
    }
    return $out
}

# Apply a patch file to a tree exactly (no fuzz, no reversed hunks); returns "" or
# why it did not apply.
proc nq::apply_patch {tree patch} {
    if {![file exists $patch]} { return "patch file missing: $patch" }
    if {[catch {exec patch -d $tree -p1 --batch --forward --fuzz=0 -i $patch 2>@1} out]} {
        return "patch does not apply: $out"
    }
    return ""
}

# Run scripts side by side: todo is a list of jobs {name base ...}; each base/run.sh is started
# in its own process group (setsid) with its output in base/run.out, at most jobs at once, and
# must touch base/done on its way out (a trap on EXIT), whatever way it ends. One still running
# after max_polls half-second polls is ended with its whole group (a hang is never a result).
# Returns name -> the runner's verdict: [{*}$on_done job] for a script that ended,
# [{*}$on_timeout job polls] for one that was ended.
proc nq::run_scripts {jobs todo max_polls on_done on_timeout} {
    set results [dict create]
    set running {}
    set queue $todo
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set pid [exec setsid bash [lindex $job 1]/run.sh > [lindex $job 1]/run.out 2>@1 &]
            lappend running [list $job 0 $pid]
        }
        after 500
        set still {}
        foreach p $running {
            lassign $p job polls pid
            if {[file exists [lindex $job 1]/done]} {
                dict set results [lindex $job 0] [{*}$on_done $job]
            } elseif {$polls >= $max_polls} {
                catch {exec kill -KILL -- -$pid}
                dict set results [lindex $job 0] [{*}$on_timeout $job $polls]
            } else { lappend still [list $job [incr polls] $pid] }
        }
        set running $still
    }
    return $results
}
