# tree.tcl: copies of the tree for the planted-fault and mutant runners.
source [file join [file dirname [info script]] .. .. flow lib common.tcl]

# The tree as the working copy has it (tracked and untracked, ignored left out)
# into dest; the Python venvs of build/ are linked, not copied (the cross-check
# and extraction steps of a copy use the checkout's venvs unchanged).
proc nq::copy_tree {dest} {
    file delete -force $dest
    file mkdir $dest
    # safe.directory: CI runs with an empty HOME, so no git setting of the
    # machine's user trusts a checkout owned by someone else
    set files [split [exec git -c safe.directory=[nq::root] -C [nq::root] ls-files --cached --others --exclude-standard] \n]
    foreach f $files {
        if {$f eq "" || ![file exists [file join [nq::root] $f]]} continue
        file mkdir [file dirname [file join $dest $f]]
        file copy [file join [nq::root] $f] [file join $dest $f]
    }
    foreach venv {venv-xcheck venv-kpex} {
        set v [file join [nq::root] build $venv]
        if {[file isdirectory $v]} {
            file mkdir [file join $dest build]
            file link -symbolic [file join $dest build $venv] $v
        }
    }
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
