# pex.tcl: parasitic (capacitance) extraction of a design's layout with klayout-pex,
# converted to an ngspice subcircuit and judged.
#   tclsh flow/pex.tcl <design> [--gds PATH] [--cdl PATH] [--ports PATH] [--cell NAMES]
#                      [--timeout SECONDS] [--rc-probe] [--keep-unmatched] [--parts DIR]
#   tclsh flow/pex.tcl <design> --judge-only KPEX_NETLIST [--cdl PATH] [--ports PATH]
# kpex is taken from PATH only (so a missing kpex is simple to test): run it as
#   PATH=$PWD/build/venv-kpex/bin:$PATH tclsh flow/pex.tcl vga_slice
# The layout handed to kpex is a flattened copy (flow/pex_flatten.py): the first
# cell of --cell (default <design>_lvs,<design>) that the GDS holds, with every
# cell but the kit's device cells flattened into it, named <design>. The schematic
# is the design's CDL (flow/cdl.tcl).
# Writes build/<design>/pex/<design>.pex.spice and build/<design>/results/pex.tsv
# (+ pex-notes.txt). Exit 1, before the schematic is used, when it is
# not well formed (nq::netlist_form: the design's netlists, or the --cdl file;
# ports as in --ports). Exit 1 when kpex is missing, crashes, times out or writes no
# netlist; when the netlist has no parasitic capacitor; when its device counts per
# model differ from the schematic's; when a port of the design is missing; when
# the converted netlist is not connected and sized like the schematic, or that
# compare cannot run (flow/netlist_compare.py: KLayout's netlist compare of the
# converted netlist, parasitic capacitors left out and MOS fingers combined, with
# the flattened CDL; ports paired by name; npn Nx/le/we/m, MOS total W and L,
# rppd w/l/m, cmim area/perimeter). pex.tsv says pex_netlist_match 1|0.
# The converted netlist is written only when every check passed.
# A design whose cells/<design>/pex.tsv says 'compose PART,..' is not run through kpex: its netlist
# is composed from the parts' own extractions (nq::pex_compose; --parts DIR: the parts' files in
# DIR/<part>/ instead of build/<part>/pex/, for the test cases).
# --keep-unmatched: when the only faults are the compare's (not a device count, not a port), the
# converted netlist is written all the same with the device pairs KLayout made, pex.tsv says
# pex_netlist_match 0 and the step exits 0: the layout as drawn, wrong wiring and all, for a
# simulation of what the wiring fault does (tests/faults: dac_msb_open on the extracted netlist).
# --judge-only skips kpex and converts/judges a netlist kpex (or KLayout LVS) wrote,
# so the test cases run in well under a second each.
# Limitation: capacitance only (2.5D engine, mode CC). Resistance extraction (mode RC)
# is not part of the verdict; --rc-probe tries it once more and records the outcome
# in pex-notes.txt.
source [file join [file dirname [info script]] lib common.tcl]
# nq::netlist_form (this step's own reader of extracted netlists is nq::pex_lines: it keeps every
# line as kpex writes it, case and comments, unlike netlist.tcl's nq::spice_lines)
source [file join [file dirname [info script]] lib netlist.tcl]
source [file join [file dirname [info script]] cdl.tcl]
set nq::pex_flow [file dirname [file normalize [info script]]]

# Kit device models the converter knows, with their ngspice pin counts.
set nq::pex_models {
    sg13_lv_nmos 4 sg13_lv_pmos 4 sg13_hv_nmos 4 sg13_hv_pmos 4
    npn13G2 4 npn13G2l 4 npn13G2v 4
    rppd 3 rsil 3 rhigh 3
    cap_cmim 2
}

# SPICE number with scale suffix (and an optional unit F) -> double. Stricter than
# SPICE, which ignores trailing letters: a garbled capacitor value stops the step
# instead of counting as some other value.
proc nq::spice_num {s} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $s -> num suf]} {
        error "not a SPICE number: $s"
    }
    set v [expr {double($num)}]
    if {$suf ne ""} { set v [expr {$v * [dict get $scale [string tolower $suf]]}] }
    return $v
}

# Netlist text -> list of logical lines (continuation '+' lines joined), as written.
proc nq::pex_lines {text} {
    set out {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# words of a line; "model" is the last word that is not name=value
proc nq::model_of {words} {
    set model ""
    foreach w [lrange $words 1 end] { if {[string first = $w] < 0} { set model $w } }
    return $model
}

# Device counts per kit model of <cell> in a (hierarchical) CDL/SPICE text,
# instances of its subcircuits expanded; each device line counts once (a MOS with
# ng=20 is one device, as LVS sees it).
proc nq::device_counts {text cell} {
    set body {}
    set cur ""
    foreach line [nq::pex_lines $text] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set cur [lindex $w 1]; dict set body $cur {}; continue }
        if {$key eq ".ends"} { set cur ""; continue }
        if {$cur eq ""} continue
        dict lappend body $cur [list [string toupper [string index $key 0]] [nq::model_of $w]]
    }
    if {![dict exists $body $cell]} { error "no .subckt $cell in the schematic" }
    return [nq::count_in $body $cell {}]
}

proc nq::count_in {body cell stack} {
    if {$cell in $stack} { error "recursive subcircuit $cell" }
    set counts {}
    foreach e [dict get $body $cell] {
        lassign $e letter model
        if {[dict exists $nq::pex_models $model]} {
            dict incr counts $model
        } elseif {$letter eq "X" && [dict exists $body $model]} {
            dict for {m n} [nq::count_in $body $model [concat $stack $cell]] { dict incr counts $m $n }
        } elseif {$letter eq "X"} {
            error "instance of unknown subcircuit $model in $cell"
        }
    }
    return $counts
}

# One element line of the extracted netlist -> {kind line model value}:
# kind "device" (a kit device as an X call), "cap" (a parasitic C, value in F).
proc nq::convert_element {words} {
    set name [lindex $words 0]
    set letter [string toupper [string index $name 0]]
    set model [nq::model_of $words]
    if {$letter eq "C" && ![dict exists $nq::pex_models $model]} {
        # parasitic capacitor: C n1 n2 value
        if {[llength $words] != 4} { error "capacitor line not 'C n1 n2 value': $words" }
        return [list cap [join $words " "] "" [nq::spice_num [lindex $words 3]]]
    }
    if {![dict exists $nq::pex_models $model]} {
        error "element $name: model '$model' is not a kit device the converter knows"
    }
    set pins [dict get $nq::pex_models $model]
    set mi [lsearch -exact $words $model]
    set nodes [lrange $words 1 [expr {$mi - 1}]]
    # KLayout may write a value before the model of R/C devices: drop it
    if {[llength $nodes] == $pins + 1 && ![catch {nq::spice_num [lindex $nodes end]}]} {
        set nodes [lrange $nodes 0 end-1]
    }
    if {[llength $nodes] != $pins} {
        error "element $name ($model): [llength $nodes] terminals, the model has $pins"
    }
    set params {}
    foreach p [lrange $words [expr {$mi + 1}] end] {
        if {![regexp {^([^=]+)=(.+)$} $p -> k v]} { error "element $name: bad parameter '$p'" }
        set k [string tolower $k]
        if {$k eq "nx"} { set k Nx }
        # cap_cmim: the model takes w and l; KLayout's area/perimeter are not parameters
        if {$model eq "cap_cmim" && $k in {a p}} continue
        lappend params $k=$v
    }
    if {$model eq "cap_cmim"} {
        foreach k {w l} {
            if {[lsearch -glob $params $k=*] < 0} { error "element $name: cap_cmim without $k" }
        }
    }
    if {$letter ne "X"} { set name X$name }
    return [list device [join [concat [list $name] $nodes [list $model] $params] " "] $model 0 \
                [nq::mos_key $model $nodes $params]]
}

# kpex netlist text -> dict: ports (extracted order), elements, caps, cap_F, counts
# kpex writes each finger of a multi-finger MOSFET as a device of its own. As LVS
# does, fingers of one model, one length, one gate and bulk net, between the same
# two source/drain nets count as one device. "" for a device that is not a MOSFET.
proc nq::mos_key {model nodes params} {
    if {![string match sg13_*mos $model]} { return "" }
    lassign $nodes d g s b
    set l ""
    foreach p $params { if {[string match l=* $p]} { set l [nq::spice_num [string range $p 2 end]] } }
    return [list $model $l $g $b [lsort [list $d $s]]]
}

proc nq::convert_pex {text cell} {
    set inside 0
    set found 0
    set r [dict create ports {} lines {} caps 0 cap_F 0.0 counts {} fingers 0]
    set mos_seen {}
    foreach line [nq::pex_lines $text] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            if {$inside} { error "nested .subckt in the extracted netlist" }
            if {[lindex $w 1] eq $cell} {
                set inside 1
                set found 1
                dict set r ports [lrange $w 2 end]
            } else {
                error "extracted netlist holds another subcircuit [lindex $w 1]; expected flat $cell"
            }
            continue
        }
        if {$key eq ".ends"} { set inside 0; continue }
        if {[string index $key 0] eq "."} { error "unexpected control line: $line" }
        if {!$inside} { error "element outside .subckt: $line" }
        lassign [nq::convert_element $w] kind out model value key
        dict lappend r lines $out
        if {$kind eq "cap"} {
            dict incr r caps
            dict set r cap_F [expr {[dict get $r cap_F] + $value}]
            continue
        }
        if {$key ne ""} {
            dict incr r fingers
            if {[dict exists $mos_seen $key]} continue
            dict set mos_seen $key 1
        }
        set c [dict get $r counts]
        dict incr c $model
        dict set r counts $c
    }
    if {!$found} { error "no .subckt $cell in the extracted netlist" }
    return $r
}

proc nq::fmt {v} { return [format %.6g $v] }

proc nq::pex_main {argv} {
    if {![llength $argv] || [string index [lindex $argv 0] 0] eq "-"} {
        nq::die "usage: tclsh flow/pex.tcl <design> \[--gds PATH\] \[--cdl PATH\] \[--ports PATH\] \[--cell NAMES\] \[--timeout S\] \[--rc-probe\] \[--judge-only NETLIST\] \[--keep-unmatched\] \[--parts DIR\]"
    }
    set design [lindex $argv 0]
    set opt [dict create gds "" cdl "" ports "" cell ${design}_lvs,$design timeout 600 judge-only "" rc-probe 0 keep-unmatched 0 parts ""]
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --rc-probe { dict set opt rc-probe 1 }
            --keep-unmatched { dict set opt keep-unmatched 1 }
            --gds - --cdl - --ports - --cell - --timeout - --judge-only - --parts {
                if {$i + 1 >= [llength $argv]} { nq::die "$a needs a value" }
                dict set opt [string range $a 2 end] [lindex $argv [incr i]]
            }
            default { nq::die "unknown argument: $a" }
        }
    }
    # the design's own extraction settings (cells/<design>/pex.tsv, item value why; optional):
    # halo_um, kpex's sidewall halo (its tech's 8 um when not given), timeout_s (600 s when not
    # given; --timeout overrides it)
    set halo ""
    set compose {}
    set own [file join [nq::celldir $design] pex.tsv]
    if {[file exists $own]} {
        if {[catch {nq::read_tsv $own} rows]} { nq::die $rows }
        foreach r $rows {
            set v [dict get $r value]
            switch -- [dict get $r item] {
                halo_um { if {![string is double -strict $v] || $v <= 0} { nq::die "$own: halo_um '$v' is not a positive number" }; set halo $v }
                timeout_s {
                    if {![string is integer -strict $v] || $v <= 0} { nq::die "$own: timeout_s '$v' is not a positive whole number" }
                    if {"--timeout" ni $argv} { dict set opt timeout $v }
                }
                compose {
                    foreach part [split $v ,] {
                        if {$part eq $design || ![file isdirectory [nq::celldir $part]]} { nq::die "$own: compose names '$part', not another cell of the project" }
                    }
                    set compose [split $v ,]
                }
                default { nq::die "$own: unknown item [dict get $r item]" }
            }
        }
    }
    set cell $design
    set pexdir [file join [nq::build $design] pex]
    file mkdir $pexdir
    set resdir [nq::results $design]
    # results of an earlier run must not outlive a failure of this one
    file delete [file join $resdir pex.tsv] [file join $resdir pex-notes.txt] \
        [file join $pexdir $design.pex.spice] [file join $pexdir $design.pex.candidate.spice]

    # interface: the design's port order
    set portsfile [dict get $opt ports]
    if {$portsfile eq ""} { set portsfile [file join [nq::celldir $design] ports.txt] }
    nq::need_file $portsfile "port list"
    set ports [regexp -all -inline {\S+} [nq::slurp $portsfile]]

    # the schematic must be well formed (nq::netlist_form, flow/lib/netlist.tcl):
    # the design's netlists, or the CDL given with --cdl
    if {[dict get $opt cdl] eq ""} {
        if {[catch {nq::design_netlists $design} form_files]} { nq::die $form_files }
    } else {
        set form_files [list [dict get $opt cdl]]
    }
    set faults [nq::netlist_form $form_files $design $ports $portsfile]
    if {[llength $faults]} { nq::die "schematic netlist not well formed:\n  [join $faults "\n  "]" }

    # schematic: the CDL the extraction's LVS compares against, and the device counts
    set cdl [dict get $opt cdl]
    if {$cdl eq ""} {
        set cdl [file join $pexdir $design.cdl]
        nq::write_cdl $design $cdl
    }
    nq::need_file $cdl "schematic CDL"
    if {[catch {nq::device_counts [nq::slurp $cdl] $cell} want]} { nq::die "schematic $cdl: $want" }

    set notes {}
    if {[llength $compose] && [dict get $opt judge-only] eq ""} {
        nq::pex_compose $design $compose $ports $cdl $want $pexdir $resdir [dict get $opt parts]
        return
    }
    if {[dict get $opt judge-only] ne ""} {
        set netlist [dict get $opt judge-only]
        nq::need_file $netlist "extracted netlist"
        lappend notes "judge-only: netlist $netlist, kpex not run"
    } else {
        set gds [dict get $opt gds]
        if {$gds eq ""} { set gds [file join [nq::build $design] gds $design.gds] }
        nq::need_file $gds "layout GDS"
        nq::need_tool kpex
        nq::need_tool timeout
        set gds [nq::pex_layout $design $gds [dict get $opt cell] $pexdir]
        set rundir [file join $pexdir kpex]
        # a fresh run folder: a netlist left from an earlier run must not pass for this one's
        file delete -force $rundir
        set log [file join $pexdir kpex.log]
        set t0 [clock milliseconds]
        set cmd [list timeout [dict get $opt timeout] kpex extract --pdk ihp-sg13g2 \
                 --gds [file normalize $gds] --schematic [file normalize $cdl] --cell $cell \
                 --2.5D --mode CC --blackbox true --threads 2 --out-dir $rundir]
        if {$halo ne ""} { lappend cmd --halo $halo }
        puts "pex: [join $cmd { }]"
        # --blackbox true: MIM capacitors stay devices (kit model) instead of being
        # folded into the parasitic capacitors. --threads 2: the machine is shared.
        if {[catch {exec {*}$cmd >& $log} err opts]} {
            set code [lindex [dict get $opts -errorcode] 2]
            set tail [join [lrange [split [string trim [nq::slurp $log]] "\n"] end-5 end] "\n"]
            if {$code == 124} { nq::die "kpex timed out after [dict get $opt timeout] s (log $log)" }
            nq::die "kpex failed (exit $code; log $log):\n$tail"
        }
        puts "pex: kpex ran in [expr {([clock milliseconds] - $t0) / 1000.0}] s, log $log"
        set found [glob -nocomplain -directory $rundir */*_k25d_pex_netlist.spice]
        if {[llength $found] != 1} { nq::die "kpex wrote no (or more than one) netlist under $rundir" }
        set netlist [lindex $found 0]
        nq::need_file $netlist "kpex netlist"
        # kpex runs LVS with its own deck, which does not combine the fingers of a MOS:
        # on any multi-finger transistor it says "don't match", whatever the wiring.
        # So its verdict carries no information and is no longer a result; the
        # connectivity verdict is the compare below (flow/netlist_compare.py). The
        # note keeps what kpex said, for whoever reads its log.
        set lvs_match 0
        foreach f [glob -nocomplain -directory $rundir */*_lvs.log] {
            if {[string match "*Netlists match*" [nq::slurp $f]]} { set lvs_match 1 }
        }
        lappend notes "kpex: [join $cmd { }]" \
            "kpex LVS (its own deck, MOS fingers not combined; not judged) netlists match: $lvs_match"
        if {[dict get $opt rc-probe]} { lappend notes [nq::rc_probe $gds $cdl $cell $pexdir [dict get $opt timeout]] }
    }

    if {[catch {nq::convert_pex [nq::slurp $netlist] $cell} r]} { nq::die "converting $netlist: $r" }

    # the subcircuit line in the design's port order
    set fails {}
    set have [dict get $r ports]
    foreach p $ports {
        if {$p ni $have} { lappend fails "port $p of $design is missing from the extracted netlist" }
    }
    foreach p $have {
        if {$p ni $ports} { lappend fails "extracted port $p is not a port of $design ($portsfile)" }
    }

    set caps [dict get $r caps]
    set cap_fF [expr {[dict get $r cap_F] * 1e15}]
    set got [dict get $r counts]
    if {$caps == 0} { lappend fails "the extracted netlist carries no parasitic capacitor" }
    set models [lsort -unique [concat [dict keys $want] [dict keys $got]]]
    if {![llength $models]} { lappend fails "no device in schematic or extraction" }
    set meas {}
    lappend meas [list extracted - - - - pex_cap_count $caps]
    lappend meas [list extracted - - - - pex_mos_finger_count [dict get $r fingers]]
    lappend meas [list extracted - - - - pex_cap_total_fF [nq::fmt $cap_fF]]
    foreach m $models {
        set nw [expr {[dict exists $want $m] ? [dict get $want $m] : 0}]
        set ng [expr {[dict exists $got $m] ? [dict get $got $m] : 0}]
        lappend meas [list extracted - - - - pex_device_count_$m $ng]
        lappend meas [list schematic - - - - pex_device_count_$m $nw]
        if {$nw != $ng} { lappend fails "device count $m: extracted $ng, schematic $nw" }
    }

    set out [file join $pexdir $design.pex.spice]
    set sp "* $design: parasitic capacitances extracted by klayout-pex (2.5D, mode CC)\n"
    append sp "* from [file normalize $netlist], converted by flow/pex.tcl\n"
    append sp "* resistance NOT extracted (see results/pex-notes.txt)\n"
    append sp ".subckt $design [join $ports { }]\n"
    foreach l [dict get $r lines] { append sp $l "\n" }
    append sp ".ends $design\n"
    # The compare reads the very text handed to simulation, written as a candidate
    # first: $out exists only after every check passed.
    set candidate [file join $pexdir $design.pex.candidate.spice]
    nq::spit $candidate $sp
    set pairs [file join $pexdir $design.pairs.tsv]
    file delete $pairs
    set keep [dict get $opt keep-unmatched]
    lassign [nq::netlist_compare $cdl $candidate $cell $pairs $keep] match report
    if {$match || ($keep && [file exists $pairs])} {
        # the kit devices in the order of their schematic partners (the extraction's own order
        # can differ between runs; the kit's mismatch models draw per instance in line order, so
        # a fixed seed gives the same draw to the same device only in a fixed order), then
        # checked again: the compared text is the text handed to simulation
        if {[catch {nq::pex_in_schematic_order $sp $pairs} sp]} { nq::die "ordering the extracted devices: $sp" }
        nq::spit $candidate $sp
        lassign [nq::netlist_compare $cdl $candidate $cell] match report
    }
    puts $report
    if {!$match} {
        lappend fails "extracted netlist does not match the schematic (flow/netlist_compare.py):\n[nq::compare_summary $report]"
    }
    lappend meas [list extracted - - - - pex_netlist_match $match]
    nq::write_meas [file join $resdir pex.tsv] $meas
    if {![llength $fails]} {
        file rename -force $candidate $out
    } elseif {$keep && [file exists $pairs] && [lsearch -glob $fails "device count *"] < 0 && [lsearch -glob $fails "*port *"] < 0} {
        # --keep-unmatched: the layout as drawn, wiring faults and all, handed to simulation
        # (what a wrong contact does to the figures); pex.tsv says pex_netlist_match 0, so the
        # sign-off row fails whatever the simulation shows
        file rename -force $candidate $out
        lappend notes "KEPT UNMATCHED (--keep-unmatched): the netlist does not match the schematic and was written all the same; pex_netlist_match 0"
        nq::spit [file join $resdir pex-notes.txt] [join $notes "\n"]\n
        foreach f $fails { puts "pex: kept unmatched: [lindex [split $f \n] 0]" }
        puts "pex: KEPT UNMATCHED: $out (the pairs KLayout made in [file tail $pairs])"
        return
    } else {
        file delete $candidate $out
    }

    lappend notes "open limitation: resistance is not extracted, capacitances only. kpex 0.6.12 --mode RC stops (exit 1, no netlist) on any layout with an npn13G2: its IHP tech info cannot model EmWind (33/0). Re-tried on the vga_slice layout on 2026-12-17 with the same result; --rc-probe repeats the try."
    nq::spit [file join $resdir pex-notes.txt] [join $notes "\n"]\n

    puts "pex: $caps parasitic capacitors, [nq::fmt $cap_fF] fF in total"
    foreach m $models {
        puts "pex: $m extracted [expr {[dict exists $got $m] ? [dict get $got $m] : 0}], schematic [expr {[dict exists $want $m] ? [dict get $want $m] : 0}]"
    }
    if {[llength $fails]} {
        foreach f $fails { puts stderr "FAIL: $f" }
        exit 1
    }
    puts "pex: PASS, wrote $out"
}

# A design built of cells that were extracted on their own (cells/<design>/pex.tsv: compose PART,..):
# its extracted netlist is each part's extracted subcircuit (build/<part>/pex/<part>.pex.spice,
# written by the part's own pex step after every check there passed) with the design's schematic
# top calling them. The top may hold nothing but calls of those parts (a device or another cell
# in it would go unextracted). The design's own wiring between the parts is not extracted: the
# note says so. The composed netlist is judged as an extracted one: ports, device counts against
# the schematic, and flow/netlist_compare.py (flattened on both sides). Its device pairs are the
# parts' pairs under each instance's name (instance.extracted -> schematic path), so that a device
# keeps the name and the draw order its part's extraction gave it.
proc nq::pex_compose {design parts ports cdl want pexdir resdir {partsdir ""}} {
    set top [file join [nq::celldir $design] $design.spice]
    nq::need_file $top "schematic of $design"
    set calls {}
    set inside 0
    foreach line [nq::pex_lines [nq::slurp $top]] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set inside [expr {[lindex $w 1] eq $design}]; continue }
        if {$key eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        set model [nq::model_of $w]
        if {[string toupper [string index $key 0]] ne "X" || $model ni $parts} {
            nq::die "compose: $design's top holds '[lindex $w 0]' ($model), not a call of [join $parts {, }]: it would go unextracted"
        }
        lappend calls [list [lindex $w 0] $model]
    }
    if {![llength $calls]} { nq::die "compose: no call of [join $parts {, }] in $top" }
    set text "* $design: composed from the extracted netlists of [join $parts {, }] (flow/pex.tcl, compose)\n"
    append text "* the wiring of $design between them is NOT extracted (see results/pex-notes.txt)\n"
    set percell {}
    foreach part $parts {
        set pd [expr {$partsdir eq "" ? [file join [nq::build $part] pex] : [file join $partsdir $part]}]
        set f [file join $pd $part.pex.spice]
        set pf [file join $pd $part.pairs.tsv]
        if {![file exists $f] || ![file exists $pf]} { nq::die "compose: $f or its pairs missing: run the pex step of $part first" }
        set ptext [nq::slurp $f]
        if {[catch {nq::convert_pex $ptext $part} r]} { nq::die "compose: $f: $r" }
        dict set percell $part [list [dict get $r caps] [dict get $r cap_F] [dict get $r fingers] [nq::slurp $pf]]
        append text $ptext
    }
    append text ".subckt $design [join $ports { }]\n"
    set inside 0
    foreach line [nq::pex_lines [nq::slurp $top]] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set inside [expr {[lindex $w 1] eq $design}]; continue }
        if {$key eq ".ends"} { set inside 0; continue }
        if {$inside} { append text "$line\n" }
    }
    append text ".ends $design\n"
    set caps 0; set capF 0.0; set fingers 0; set pairs ""
    foreach c $calls {
        lassign $c inst part
        lassign [dict get $percell $part] n f g ptab
        incr caps $n; set capF [expr {$capF + $f}]; incr fingers $g
        # the part's schematic paths under the instance (KLayout's reader drops an X call's letter)
        foreach l [split [string trim $ptab] "\n"] {
            lassign [split $l "\t"] e sname
            append pairs "$inst.$e\t[string range $inst 1 end].$sname\n"
        }
    }
    set fails {}
    if {[catch {nq::device_counts $text $design} got]} { nq::die "compose: $got" }
    set meas {}
    lappend meas [list extracted - - - - pex_cap_count $caps]
    lappend meas [list extracted - - - - pex_mos_finger_count $fingers]
    lappend meas [list extracted - - - - pex_cap_total_fF [nq::fmt [expr {$capF * 1e15}]]]
    foreach m [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
        set nw [expr {[dict exists $want $m] ? [dict get $want $m] : 0}]
        set ng [expr {[dict exists $got $m] ? [dict get $got $m] : 0}]
        lappend meas [list extracted - - - - pex_device_count_$m $ng] [list schematic - - - - pex_device_count_$m $nw]
        if {$nw != $ng} { lappend fails "device count $m: extracted $ng, schematic $nw" }
    }
    if {$caps == 0} { lappend fails "the composed netlist carries no parasitic capacitor" }
    set candidate [file join $pexdir $design.pex.candidate.spice]
    set out [file join $pexdir $design.pex.spice]
    nq::spit $candidate $text
    lassign [nq::netlist_compare $cdl $candidate $design] match report
    puts $report
    if {!$match} { lappend fails "composed netlist does not match the schematic (flow/netlist_compare.py):\n[nq::compare_summary $report]" }
    lappend meas [list extracted - - - - pex_netlist_match $match]
    nq::write_meas [file join $resdir pex.tsv] $meas
    set notes [list "composed (cells/$design/pex.tsv): [llength $calls] instances of [join $parts {, }], each its own extraction (build/<part>/pex/<part>.pex.spice); the wiring of $design between them is not extracted" \
        "open limitation: resistance is not extracted, capacitances only (see the parts' notes)"]
    nq::spit [file join $resdir pex-notes.txt] [join $notes "\n"]\n
    if {[llength $fails]} {
        file delete $candidate $out
        foreach f $fails { puts stderr "FAIL: $f" }
        exit 1
    }
    nq::spit [file join $pexdir $design.pairs.tsv] $pairs
    file rename -force $candidate $out
    puts "pex: $caps parasitic capacitors of the parts, [nq::fmt [expr {$capF * 1e15}]] fF in total"
    puts "pex: PASS, wrote $out (composed from [join $parts {, }])"
}

# A Python with KLayout's module: $PYTHON_EXE (the project's, see the Makefile),
# else the Python next to kpex (klayout-pex depends on KLayout's module).
proc nq::klayout_python {} {
    if {[info exists ::env(PYTHON_EXE)] && [file executable $::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
    if {[auto_execok kpex] ne ""} {
        set py [file join [file dirname [auto_execok kpex]] python]
        if {[file executable $py]} { return $py }
    }
    return ""
}

# flow/netlist_compare.py on the schematic CDL and the converted netlist -> {match
# report}: match 1 only when the script ran and printed MATCH with exit 0. Exit 1
# (mismatch), 2 (could not compare) or anything else is 0; so is no Python.
# The converted netlist text with its paired device lines (pairs file of flow/netlist_compare.py:
# extracted name, schematic name) first, in the order of the schematic names, every other line
# (unpaired devices, parasitic capacitors) after them as it stood. Nothing is added or lost.
proc nq::pex_in_schematic_order {text pairs} {
    set partner {}
    foreach line [split [string trim [nq::slurp $pairs]] "\n"] {
        lassign [split $line "\t"] ext sch
        if {$ext eq "" || $sch eq ""} { error "$pairs: garbled line '$line'" }
        dict set partner [string toupper $ext] $sch
    }
    set head {}; set paired {}; set rest {}; set tail {}
    set where head
    foreach line [split [string trimright $text "\n"] "\n"] {
        set w [string toupper [lindex [nq::words $line] 0]]
        if {$where eq "head"} {
            lappend head $line
            if {[string tolower $w] eq ".subckt"} { set where body }
        } elseif {[string tolower $w] eq ".ends"} {
            lappend tail $line
            set where tail
        } elseif {$where eq "tail"} {
            lappend tail $line
        } elseif {[dict exists $partner $w]} {
            lappend paired [list [dict get $partner $w] $line]
            dict unset partner $w
        } else {
            lappend rest $line
        }
    }
    if {[dict size $partner]} { error "paired devices not in the netlist: [join [dict keys $partner] {, }]" }
    set body [lmap p [lsort -dictionary -index 0 $paired] {lindex $p 1}]
    return "[join [concat $head $body $rest $tail] \n]\n"
}

proc nq::netlist_compare {cdl netlist cell {pairs ""} {keep 0}} {
    set py [nq::klayout_python]
    if {$py eq ""} {
        return [list 0 "netlist_compare: CANNOT COMPARE: no Python with KLayout's module (PYTHON_EXE unset or not executable, no kpex on PATH)"]
    }
    set script [file join $nq::pex_flow netlist_compare.py]
    set code 0
    set extra [expr {$pairs eq "" ? {} : [list pairs=[file normalize $pairs]]}]
    if {$keep} { lappend extra keep=1 }
    if {[catch {exec $py $script schematic=[file normalize $cdl] extracted=[file normalize $netlist] \
                    cell=$cell {*}$extra 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "$ec"}]
        # Tcl's exec adds this line to the output of a child that exits non-zero
        regsub {\n?child process exited abnormally$} $out "" out
        if {![string match "*netlist_compare: *" $out]} {
            set out "netlist_compare: CANNOT COMPARE: $py $script failed ($code): $out"
        }
    }
    set lines [split [string trim $out] "\n"]
    set verdict [lindex $lines end]
    set match [expr {$code == 0 && $verdict eq "netlist_compare: MATCH"}]
    if {$code == 0 && !$match} {
        append out "\nnetlist_compare: CANNOT COMPARE: exit 0 without a MATCH line"
    }
    return [list $match [string trim $out]]
}

# The lines of a compare report that say what is wrong (at most 12).
proc nq::compare_summary {report} {
    set keep {}
    foreach l [split $report "\n"] {
        if {[string match "netlist_compare: schematic *devices*" $l]} continue
        lappend keep "  $l"
    }
    if {[llength $keep] > 12} { set keep [concat [lrange $keep 0 10] [list "  ..." [lindex $keep end]]] }
    return [join $keep "\n"]
}

# The flattened copy of the layout that kpex extracts (see the head of this file).
proc nq::pex_layout {design gds cells pexdir} {
    # the Python next to kpex has KLayout's module (klayout-pex depends on it)
    set py [file join [file dirname [auto_execok kpex]] python]
    if {![file executable $py]} {
        if {![info exists ::env(PYTHON_EXE)]} { nq::die "no Python with KLayout's module for flow/pex_flatten.py" }
        set py $::env(PYTHON_EXE)
    }
    set flat [file join $pexdir $design.flat.gds]
    file delete $flat
    set script [file join $nq::pex_flow pex_flatten.py]
    if {[catch {exec $py $script src=[file normalize $gds] cells=$cells name=$design \
                    out=$flat 2>@1} out]} {
        nq::die "flattening $gds for kpex failed: [string trim $out]"
    }
    puts [string trim $out]
    nq::need_file $flat "flattened layout"
    return $flat
}

# One more kpex run in mode RC, for the record; never part of the verdict.
proc nq::rc_probe {gds cdl cell pexdir timeout} {
    set rundir [file join $pexdir kpex-rc]
    file delete -force $rundir
    set log [file join $pexdir kpex-rc.log]
    set cmd [list timeout $timeout kpex extract --pdk ihp-sg13g2 --gds [file normalize $gds] \
             --schematic [file normalize $cdl] --cell $cell --2.5D --mode RC --blackbox true \
             --threads 2 --out-dir $rundir]
    set rc 0
    if {[catch {exec {*}$cmd >& $log} err opts]} { set rc [lindex [dict get $opts -errorcode] 2] }
    # kpex's own ERROR lines ("[hh:mm:ss] ERROR ..."; its LVS log lines say ERROR too,
    # for the finger mismatch of its deck), and the lines after it (rich wraps them)
    set lines [split [nq::slurp $log] "\n"]
    set i [lsearch -regexp $lines {^\[[0-9:]+\]\s+ERROR}]
    if {$i < 0} { set i [lsearch -regexp $lines {\mERROR\M}] }
    set msg [expr {$i < 0 ? "none" : [regsub -all {\s+} [join [lrange $lines $i [expr {$i + 5}]] " "] " "]}]
    set nets [glob -nocomplain -directory $rundir */*_k25d_pex_netlist.spice]
    return "rc-probe: kpex --mode RC exit $rc, netlist written: [expr {[llength $nets] ? {yes} : {no}}], first ERROR: $msg (log $log)"
}

if {[info exists argv0] && [file tail $argv0] eq "pex.tcl"} {
    nq::pex_main $argv
}
