# unmet.tcl: the one printed list of what is not yet met or built.
#   tclsh flow/unmet.tcl [--results DIR] [--designs vga_slice,iq_generator,dac8,dac_arrays] [--out FILE]
# Holds every id of the brief's inventory (tests/fixtures/specification/
# brief-inventory.tsv) whose evidence in spec/built.tsv does not hold in this run,
# each with its best figure where one exists; every binding block row that missed;
# every listed test miss (tests/known_misses.tsv). Stretch rows are printed and
# gate nothing. Exits 1 only when an input of its own is unreadable.
# The hand analysis's evidence (spec/built.tsv "analysis:<item>") is read from
# build/analysis/results/evidence.tsv (analysis/run.tcl) and crosscheck.tsv
# (crosscheck/analysis.py); a core row not yet judged shows the analysis's estimate
# where spec/estimates.tsv names one, marked as an estimate.
source [file join [file dirname [info script]] lib common.tcl]

proc nq::unmet_list {designs resdir_of {adir ""}} {
    set root [nq::root]
    if {$adir eq ""} { set adir [file join $root build analysis results] }
    set inventory [nq::read_tsv [file join $root tests fixtures specification brief-inventory.tsv]]
    set built {}
    set scope {}
    foreach r [nq::read_tsv [file join $root spec built.tsv]] {
        dict set scope [dict get $r id] [dict get $r scope]
        # evidence '-': a part exists but the item is not built; printed with its scope
        if {[dict get $r evidence] ne "-"} { dict set built [dict get $r id] [dict get $r evidence] }
    }
    set kinds {}
    set blockrows {}
    foreach r [nq::read_tsv [file join $root spec table.tsv]] {
        dict set kinds [dict get $r block].[dict get $r id] [dict get $r kind]
        if {[dict get $r kind] eq "binding" && [dict get $r block] ne "core"} { dict lappend blockrows [dict get $r block] [dict get $r id] }
    }

    # this run's facts: rows passed, worst figures, faults caught
    set passed {}; set worst {}; set caught {}; set lines {}; set notes {}; set faultfiles {}
    foreach d $designs {
        set dir [{*}$resdir_of $d]
        set rows [file join $dir rows.tsv]
        set judged {}
        if {[file exists $rows]} {
            set recs [nq::read_tsv $rows]
            if {[lsearch -exact [lmap r $recs {dict get $r run}] narrowed] >= 0} {
                lappend notes "the check results of $d ($rows) are of a narrowed run: its rows and items count as unmet"
                set recs {}
            }
            foreach r $recs {
                set key $d.[dict get $r id]
                lappend judged [dict get $r id]
                dict set worst $key [dict get $r worst]
                if {[dict get $r verdict] eq "pass"} { lappend passed $key } elseif {[dict get $r kind] ne "stretch"} {
                    lappend lines "UNMET $key\tblock row\tworst figure: [dict get $r worst]"
                }
            }
        } else {
            lappend notes "no check results for $d ($rows): its rows and items count as unmet"
        }
        # a binding row of the design that this run did not judge is unmet too
        if {[dict exists $blockrows $d]} {
            foreach id [dict get $blockrows $d] {
                if {$id ni $judged} { lappend lines "UNMET $d.$id\tblock row\tnot judged in this run" }
            }
        }
        # the planted-fault runner writes one file for every block's faults (tests/faults/run.tcl:
        # build/vga_slice/results/faults.tsv); any design's folder may hold one
        set faults [file join $dir faults.tsv]
        if {[file exists $faults]} {
            lappend faultfiles $faults
            foreach r [nq::read_tsv $faults] {
                if {[dict get $r caught] eq "yes"} { lappend caught [dict get $r fault] }
            }
        }
    }
    if {![llength $faultfiles]} {
        lappend notes "no fault results (faults.tsv) in the results of [join $designs {, }]: every fault counts as not built"
    }
    # the hand analysis: item -> {status note}
    set analysis {}
    foreach f {evidence.tsv crosscheck.tsv} {
        set path [file join $adir $f]
        if {![file exists $path]} {
            lappend notes "no analysis results $path: the items resting on it count as not built"
            continue
        }
        foreach r [nq::read_tsv $path] {
            if {[dict get $r status] ni {pass FAIL}} { error "$path: status '[dict get $r status]' of [dict get $r item]" }
            dict set analysis [dict get $r item] [list [dict get $r status] [dict get $r note]]
        }
    }
    # estimates of core rows from the analysis's figures (build/analysis/<section>/figures.tsv)
    set estimate {}
    foreach r [nq::read_tsv [file join $root spec estimates.tsv]] {
        set path [file join [file dirname $adir] [dict get $r section] figures.tsv]
        if {![file exists $path]} continue
        foreach f [nq::read_tsv $path] {
            if {[dict get $f name] eq [dict get $r figure]} {
                dict set estimate [dict get $r id] "estimate only: [dict get $f value] [dict get $f unit] ([dict get $r what]; hand analysis, section [dict get $r section])"
            }
        }
    }
    foreach r $inventory {
        set id [dict get $r id]
        set ok 0
        if {[dict exists $built $id]} {
            set ok 1
            foreach e [dict get $built $id] {
                if {[string match row:* $e]} {
                    if {[string range $e 4 end] ni $passed} { set ok 0 }
                } elseif {[string match fault:* $e]} {
                    if {[string range $e 6 end] ni $caught} { set ok 0 }
                } elseif {[string match analysis:* $e]} {
                    set item [string range $e 9 end]
                    if {![dict exists $analysis $item] || [lindex [dict get $analysis $item] 0] ne "pass"} { set ok 0 }
                } else {
                    error "spec/built.tsv: unknown evidence '$e' for $id"
                }
            }
        }
        if {$ok} continue
        set what [dict get $r what]
        set best "not built"
        if {[dict exists $built $id]} {
            set best "evidence not met in this run: [dict get $built $id]"
            foreach e [dict get $built $id] {
                set item [string range $e 9 end]
                if {[string match analysis:* $e] && [dict exists $analysis $item] && [lindex [dict get $analysis $item] 0] ne "pass"} {
                    append best "; $item: [lindex [dict get $analysis $item] 1]"
                }
            }
        } elseif {[dict get $r kind] eq "row"} {
            set best "no figure yet (the core is not built)"
            # the same row judged on blocks: each block's own worst figure
            set each {}
            foreach d $designs {
                if {[dict exists $worst $d.$id]} { lappend each "$d only: [dict get $worst $d.$id]" }
            }
            if {[llength $each]} { set best [join $each "; "] }
            if {[dict exists $estimate $id]} { set best "$best; [dict get $estimate $id]" }
        } elseif {[dict exists $scope $id]} {
            set best "not built; what exists: [dict get $scope $id]"
        }
        if {[dict exists $kinds core.$id] && [dict get $kinds core.$id] eq "stretch"} {
            set best "$best; stretch row, gates nothing"
        }
        lappend lines "UNMET $id\t[dict get $r kind] ([dict get $r release])\t$what\t$best"
    }
    set mf [file join $root tests known_misses.tsv]
    foreach r [nq::read_tsv $mf] {
        lappend lines "UNMET test:[dict get $r test]\tlisted test miss\t[dict get $r reason]"
    }
    return [list $lines $notes]
}

if {[info exists argv0] && [file tail $argv0] eq "unmet.tcl"} {
    set opt [dict create results "" designs vga_slice,iq_generator,dac8,dac_arrays out ""]
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $opt $k]} { nq::die "usage: tclsh flow/unmet.tcl \[--results DIR\] \[--designs a,b\] \[--out FILE\]" }
        dict set opt $k $v
    }
    set designs [split [dict get $opt designs] ,]
    if {[dict get $opt results] ne ""} {
        set resdir_of [list apply {{dir d} { return $dir }} [dict get $opt results]]
    } else {
        set resdir_of nq::results
    }
    if {[catch {nq::unmet_list $designs $resdir_of} res]} { nq::die "unmet list: $res" }
    lassign $res lines notes
    set text "==== UNMET LIST: [llength $lines] items not yet met or built ====\n"
    foreach n $notes { append text "note: $n\n" }
    foreach l $lines { append text "$l\n" }
    append text "==== end of unmet list ====\n"
    puts -nonewline $text
    if {[dict get $opt out] ne ""} { nq::spit [dict get $opt out] $text }
}
