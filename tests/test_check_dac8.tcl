# The specification check (flow/check.tcl) of the block dac8, an 8-bit current-steering DAC, on
# planted results: each transfer row just past its limit on each side and at or just inside it; a
# single code failing while all others pass; one corner (typ, slow, fast of the extracted netlist)
# or one Monte Carlo run of thirty failing while the others pass, for every transfer row; the
# schematic not gating; the operating-point and sign-off rows; worst values on unequal inputs in
# both orders; removed and garbled inputs. Each failing case names the verdict it expects
# (REQUIRED ROW MISSED: ..., or the check's 'ERROR: ...' line): a crash is never counted as a catch.
#
# Cost. The check of dac8 grows with the square of the results it loads: rows::complete looks up
# each setting's device names over every loaded measurement. On the whole set (36 runs, about
# 22000 measurements) it takes some 16 s, on the extracted typ run with the thirty Monte Carlo
# runs some 6 s, on one corner run 0.05 s. So the file runs the whole set once (the nominal
# case), the Monte Carlo runs twice (one planted set each for typ and for mc17, every transfer
# row with a fault of its own that the other rows do not see, a negative step's DNL aside; one
# test per row reading that run), and narrows every other case with the check's own options
# (--rows, --corners, --netlists) to the runs it needs. The nominal and typ runs go in the background, one after the other, while the
# short cases and then the mc17 run go in the foreground: never more than two checks at a time
# (the CI's two cores).
source [file join $t::root tests cases check results_dac8.tcl]

set check [file join $t::root flow check.tcl]
set dacdir [file join [nq::build tests] check_dac8]
file mkdir $dacdir
set dac_ledger [file join $dacdir empty_ledger.tsv]
nq::spit $dac_ledger "block\tid\trelation\tlimit\tmet_in\n"
set X extracted
set LSB $nq::dac8::lsb

# ---- running the check ------------------------------------------------------------------------
# A case's run: planted into build/tests/check_dac8/<name>. The long runs wait in a queue for the
# one background slot (the other core runs the short cases); their output goes to out.txt there.
# Every run is read once and kept, so several tests may read one run.
array set dac_bg {}
array set dac_done {}
set dac_queue {}
set dac_running ""
proc dac8_plant {name overrides drop} {
    set d [file join $::dacdir $name]
    nq::case_results_dac8 $d $overrides $drop
    return $d
}
proc dac8_cmd {d extra} { list tclsh $::check dac8 --results $d --ledger $::dac_ledger {*}$extra }
proc dac8_rows {d} {
    set rows {}
    if {[file exists $d/rows.tsv]} {
        foreach r [nq::read_tsv $d/rows.tsv] { dict set rows [dict get $r id] [list [dict get $r verdict] [dict get $r worst]] }
    }
    return $rows
}
# queue a long run for the background slot
proc dac8_queue {name overrides {drop {}} {extra {}}} {
    lappend ::dac_queue [list $name $overrides $drop $extra]
    dac8_poll
}
# the background run ended (or was never there): a finished child stays a zombie until closed
proc dac8_ended {p} {
    if {[catch {nq::slurp /proc/$p/stat} st]} { return 1 }
    return [expr {[lindex [regexp -inline {\) (\S)} $st] 1] eq "Z"}]
}
# collect the background run when it has ended (or wait for it), then start the next queued one
# (its output to a file: a whole table would fill a pipe)
proc dac8_poll {{wait 0}} {
    set name $::dac_running
    if {$name ne ""} {
        set ch $::dac_bg($name)
        if {!$wait && ![dac8_ended [lindex [pid $ch] 0]]} return
        set code 0
        if {[catch {close $ch} msg opts]} {
            set ec [dict get $opts -errorcode]
            set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
        }
        set d [file join $::dacdir $name]
        set ::dac_done($name) [list $code [dac8_rows $d] [nq::slurp [file join $d out.txt]]]
        set ::dac_running ""
    }
    if {[llength $::dac_queue]} {
        set ::dac_queue [lassign $::dac_queue next]
        lassign $next name overrides drop extra
        set d [dac8_plant $name $overrides $drop]
        set ::dac_bg($name) [open |[concat [dac8_cmd $d $extra] [list >& [file join $d out.txt]]] w]
        set ::dac_running $name
    }
}
# the result of a run: {exit rows-dict output}; rows: id -> {verdict worst}
proc dac8_result {name} {
    while {![info exists ::dac_done($name)]} {
        if {$::dac_running eq ""} { error "run $name was never started" }
        dac8_poll 1
    }
    return $::dac_done($name)
}
# run the check on planted results now; returns {exit rows-dict output}
proc dac8_check {name overrides {drop {}} {extra {}}} {
    dac8_poll
    set d [dac8_plant $name $overrides $drop]
    lassign [t::run {*}[dac8_cmd $d $extra]] code out
    return [set ::dac_done($name) [list $code [dac8_rows $d] $out]]
}

# The runs the options narrow the check to (the row under test alone, via --rows):
#   one   the extracted slow run: limits and worst values
#   two   slow and fast on both netlists: one item failing among the others
#   sch   slow on both netlists: a miss on the schematic alone
#   dc    every corner on both netlists: the operating-point rows (bench dc only)
#   mc    extracted typ and mc01..mc30: missing or garbled Monte Carlo results
proc narrow {how row} {
    set r [list --rows $row]
    switch -- $how {
        one { return [concat $r --netlists extracted --corners slow] }
        two { return [concat $r --corners slow,fast] }
        sch { return [concat $r --corners slow] }
        dc  { return $r }
        mc  { return [concat $r --netlists extracted --corners typ] }
    }
    error "narrow $how?"
}

# ---- planting a transfer --------------------------------------------------------------------
proc cw {code} { return c[format %03d $code] }
proc dac8_mc_runs {} { set out {}; for {set k 1} {$k <= 30} {incr k} { lappend out [format mc%02d $k] }; return $out }
# tplant: overrides that plant into run (n, c) a transfer away from the ideal one, every value in LSB:
#   e {code offset ..}   iout moved by offset at each code and iout_b the other way, so that
#                        the complementary sum keeps (the shape rows alone see it)
#   b {code offset ..}   iout_b alone moved (the complementary sum moves)
#   op {lvl/code/port offset ..}  an exact operating point moved from the transfer (recon)
#   iout255 A            iout at code 255 set (the full scale alone: every LSB figure moves too)
#   scale s              the whole run, transfer and exact points, times s: every figure in LSB
#                        stays, the full scale alone moves
proc tplant {n c args} {
    set o [dict merge {e {} b {} op {} scale 1.0} $args]
    set e [dict get $o e]; set b [dict get $o b]; set op [dict get $o op]; set s [dict get $o scale]
    set L $::LSB
    set codes [lsort -integer -unique [concat [dict keys $e] [dict keys $b]]]
    if {$s != 1.0} { set codes {}; for {set k 0} {$k < 256} {incr k} { lappend codes $k } }
    set out {}
    foreach k $codes {
        set ek [expr {[dict exists $e $k] ? [dict get $e $k] : 0.0}]
        set bk [expr {[dict exists $b $k] ? [dict get $b $k] : 0.0}]
        lappend out [list $n $c rec [cw $k] - iout [expr {$s * ($k + 1 + $ek) * $L}]]
        lappend out [list $n $c rec [cw $k] - iout_b [expr {$s * (256 - $k - $ek + $bk) * $L}]]
    }
    set settings [expr {[string match mc* $c] ? $nq::dac8::set_mc : $nq::dac8::set_dc}]
    foreach st $settings {
        lassign $st lvl code
        foreach p {iout iout_b} {
            set k "$lvl/[cw $code]/$p"
            if {$s == 1.0 && ![dict exists $op $k]} continue
            set off [expr {[dict exists $op $k] ? [dict get $op $k] : 0.0}]
            set ideal [expr {$p eq "iout" ? $code + 1 : 256 - $code}]
            lappend out [list $n $c $lvl [cw $code] - $p [expr {$s * ($ideal + $off) * $L}]]
        }
    }
    if {[dict exists $o iout255]} { lappend out [list $n $c rec c255 - iout [dict get $o iout255]] }
    return $out
}
# e dicts (offsets of iout in LSB by code) of the shapes the cases need:
# offsets v over codes from..to, for each triple
proc span {args} {
    set e {}
    foreach {from to v} $args { for {set k $from} {$k <= $to} {incr k} { dict set e $k $v } }
    return $e
}
# one step into code a of 1 + v LSB (DNL v) that alone is past or at 0.5: the offset then falls
# back to 0 over two steps of v/2
proc dnl_step {a v} { span $a [expr {$a + 4}] $v [expr {$a + 5}] [expr {$a + 9}] [expr {$v / 2.0}] }
# a bow peaking at code a with INL v, its steps at most 0.4 v from 1 (DNL within 0.5)
proc inl_bow {a v} {
    dict create [expr {$a - 2}] [expr {0.4 * $v}] [expr {$a - 1}] [expr {0.8 * $v}] $a $v \
        [expr {$a + 1}] [expr {0.8 * $v}] [expr {$a + 2}] [expr {0.4 * $v}]
}
# the step into code a of x LSB (x near 0: the monotonic row), every other step at least 1.25 and
# the INL at most 0.5: offsets 0.25, 0.5, x - 0.5, -0.25 at codes a-2 .. a+1
proc mono_step {a x} {
    dict create [expr {$a - 2}] 0.25 [expr {$a - 1}] 0.5 $a [expr {$x - 0.5}] [expr {$a + 1}] -0.25
}
# a step into code a of 2.5 LSB (DNL +1.5) with the INL within 0.75: -0.375, -0.75, 0.75, 0.375
proc dnl_big {a} {
    dict create [expr {$a - 2}] -0.375 [expr {$a - 1}] -0.75 $a 0.75 [expr {$a + 1}] 0.375
}
# the scale that puts the full scale (iout at code 255 against the design's 1.28 mA) at f %
proc fs_scale {f} { expr {(1.0 + $f / 100.0) * 1.28e-3 / (256 * $::LSB)} }

# ---- what a case expects --------------------------------------------------------------------
# the (netlist, run) items of each row on each narrowing
set dc_items {}
foreach n {schematic extracted} { foreach c {typ slow fast} { lappend dc_items [list $n $c] } }
set full_items $dc_items
foreach c [dac8_mc_runs] { lappend full_items [list extracted $c] }
set mc_items [list {extracted typ}]
foreach c [dac8_mc_runs] { lappend mc_items [list extracted $c] }
set two_items {{schematic slow} {schematic fast} {extracted slow} {extracted fast}}
set transfer_rows {dac_monotonic dac_dnl_block dac_inl dac_complement dac_full_scale dac_recon_check dac_logic_check}
set op_rows {mos_soa hbt_vce hbt_vbe hbt_vbc hbt_vbc_forward hbt_soa_warnings}

# a run's items of one row: list of {netlist run verdict figure note}
proc dac8_items {name row} {
    set out {}
    foreach r [nq::read_tsv [file join $::dacdir $name check.tsv]] {
        if {[dict get $r id] ne $row} continue
        lappend out [list [dict get $r netlist] [dict get $r corner] [dict get $r verdict] [dict get $r figure] [dict get $r note]]
    }
    return $out
}
# problems with a row's items: not exactly the (netlist, run) pairs wanted, or a verdict other
# than FAIL for the one item named and pass (info for an info row) for every other
proc item_problems {name row want {failing {}}} {
    set have {}
    set why {}
    foreach it [dac8_items $name $row] {
        set k [lrange $it 0 1]
        if {$k in $have} { lappend why "item $k twice" }
        lappend have $k
        set ok [expr {$row eq "dac_supply_current" ? "info" : "pass"}]
        set v [expr {$k eq $failing ? "FAIL" : $ok}]
        if {[lindex $it 2] ne $v} { lappend why "item $k: [lindex $it 2] ([lindex $it 3] [lindex $it 4]), expected $v" }
    }
    if {[lsort $have] ne [lsort $want]} {
        lappend why "items [llength $have], expected the [llength $want] of every netlist and run; missing: [lrange [lmap k $want {expr {$k in $have ? [continue] : $k}}] 0 5]"
    }
    return $why
}
# the row FAILs with the check's own verdict line, exit 1, and its worst matches a pattern
proc row_fails {res row {worst *}} {
    lassign $res code rows out
    if {$code != 1} { error "exit $code, expected 1: [string range $out end-300 end]" }
    if {![dict exists $rows $row] || [lindex [dict get $rows $row] 0] ne "FAIL"} {
        error "row verdict '[expr {[dict exists $rows $row] ? [dict get $rows $row] : {none}}]', expected FAIL"
    }
    if {![regexp -line "^REQUIRED ROW MISSED: dac8\\.$row: " $out]} { error "no 'REQUIRED ROW MISSED: dac8.$row' line" }
    if {![string match $worst [lindex [dict get $rows $row] 1]]} { error "worst '[lindex [dict get $rows $row] 1]', expected '$worst'" }
    return 1
}
# one case: the row's verdict must be $want; with --require the exit code follows it, a FAIL
# prints the check's own verdict line and a pass none
proc dac8_case {name row want how overrides} {
    t::test check_dac8/$name [list apply {{name row want how overrides} {
        set res [dac8_check $name $overrides {} [concat [narrow $how $row] --require $row]]
        lassign $res code rows out
        if {![dict exists $rows $row]} { error "row $row not judged (exit $code): [string range $out end-300 end]" }
        if {$want eq "FAIL"} { return [row_fails $res $row] }
        set v [lindex [dict get $rows $row] 0]
        if {$v ne "pass"} { error "verdict $v, wanted pass: [dict get $rows $row]" }
        if {$code != 0} { error "exit $code with verdict pass: [string range $out end-300 end]" }
        if {[string match "*ROW MISSED: dac8.$row:*" $out]} { error "a ROW MISSED line for a passing row" }
        return 1
    }} $name $row $want $how $overrides]
}
# one item past the limit alone: the row FAILs with the check's verdict line, that item FAILs
# and every other item of the row passes, the row's items complete; worst: the row's worst figure
# and note (a pattern) naming the code that failed
proc dac8_alone {name row how item overrides {worst *}} {
    t::test check_dac8/$name [list apply {{name row how item overrides worst} {
        set res [dac8_check $name $overrides {} [concat [narrow $how $row] --require $row]]
        row_fails $res $row $worst
        set why [item_problems $name $row [expr {$how eq "dc" ? $::dc_items : $::two_items}] $item]
        if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
        return 1
    }} $name $row $how $item $overrides $worst]
}
# the row's worst (verdict aside) on a one-run check
proc dac8_worst {name row how overrides} {
    lassign [dac8_check $name $overrides {} [narrow $how $row]] code rows out
    if {![dict exists $rows $row]} { error "row $row not judged (exit $code): [string range $out end-300 end]" }
    return [lindex [dict get $rows $row] 1]
}
proc worst_is {name row how overrides pattern} {
    t::test check_dac8/$name [list apply {{name row how overrides pattern} {
        set w [dac8_worst $name $row $how $overrides]
        if {![string match $pattern $w]} { error "worst '$w', expected '$pattern'" }
        return 1
    }} $name $row $how $overrides $pattern]
}

# ---- the long runs, queued first ------------------------------------------------------------
# The whole set, nominal: every row passes, every row's items complete.
dac8_queue nominal {}
# The planted sets of typ and mc17 (extracted typ and the thirty Monte Carlo runs loaded): in one
# run every transfer row has one fault of its own that the other rows do not see (iout moved with
# iout_b the other way keeps the complementary sum; codes away from the check codes 15, 127, 191,
# 240 and the Monte Carlo's 0, 255; the full scale moved by scaling the whole run, every figure in
# LSB unchanged), but for the monotonic step: a negative step is a DNL past 1.
#   monotonic   a step of -1e-6 LSB into code 102 (its DNL 1.000001 is the dnl row's own at typ)
#   DNL         at mc17 a step of 2.5 LSB into code 40 (DNL +1.5, the monotonic step's 1.000001 below it)
#   INL         a bow of +1.0001 (typ) / -1.0001 (mc17) at code 62, DNL within 0.4
#   complement  iout_b +0.6 (typ) / -0.6 (mc17) LSB at code 80
#   full scale  +12 % (typ) / -12 % (mc17)
#   recon       lo/c127 iout +0.05 LSB (typ) / lo/c255 iout_b -0.05 LSB (mc17)
#   logic       one mismatch at lo/c064 (typ) / two at lo/c255 (mc17)
set matrix_expect {
    typ {
        dac_monotonic    "-1e-06 (typ - GHz extracted) least step of iout, code 101 to 102,*"
        dac_dnl_block    "1 (typ - GHz extracted) worst abs DNL of iout, code 101 to 102"
        dac_inl          "1.0001 (typ - GHz extracted) worst abs INL of iout (end-point line), code 62"
        dac_complement   "0.6 (typ - GHz extracted) iout + iout_b greatest at code 80,*"
        dac_full_scale   "12 (typ - GHz extracted) *"
        dac_recon_check  "0.05 (typ - GHz extracted) built transfer against the exact op, worst: iout at code 127"
        dac_logic_check  "1 (typ - GHz extracted) 16 settings"
    }
    mc17 {
        dac_monotonic    "-1e-06 (mc17 - GHz extracted) least step of iout, code 101 to 102,*"
        dac_dnl_block    "1.5 (mc17 - GHz extracted) worst abs DNL of iout, code 39 to 40"
        dac_inl          "1.0001 (mc17 - GHz extracted) worst abs INL of iout (end-point line), code 62"
        dac_complement   "0.6 (mc17 - GHz extracted) iout + iout_b greatest at code *, least at code 80"
        dac_full_scale   "-12 (mc17 - GHz extracted) *"
        dac_recon_check  "0.05 (mc17 - GHz extracted) built transfer against the exact op, worst: iout_b at code 255"
        dac_logic_check  "2 (mc17 - GHz extracted) 2 settings"
    }
}
proc matrix_plant {c} {
    set sign [expr {$c eq "typ" ? 1 : -1}]
    set e [dict merge [mono_step 102 -1e-6] [inl_bow 62 [expr {$sign * 1.0001}]]]
    if {$c ne "typ"} { set e [dict merge $e [dnl_big 40]] }
    set op [expr {$c eq "typ" ? {lo/c127/iout 0.05} : {lo/c255/iout_b -0.05}}]
    set o [tplant extracted $c e $e b [list 80 [expr {$sign * 0.6}]] op $op scale [fs_scale [expr {$sign * 12.0}]]]
    lappend o [expr {$c eq "typ" ? {extracted typ lo c064 - logic_mismatch 1} : {extracted mc17 lo c255 - logic_mismatch 2}}]
    return $o
}
set matrix_extra [concat --rows [join $transfer_rows ,] --netlists extracted --corners typ --require [join $transfer_rows ,]]
dac8_queue matrix_typ [matrix_plant typ] {} $matrix_extra

# ---- 1. nominal ------------------------------------------------------------------------------
# (read at the end of the file, when the background run is done; see the cases there)

# ---- 2. limits: just past, at, just inside, each side ---------------------------------------
# monotonic: every step > 0, strictly: a flat step fails, -1e-6 LSB fails, +1e-6 LSB passes
dac8_case mono_step_plus_1e6_inside dac_monotonic pass one [tplant $X slow e [mono_step 150 1e-6]]
dac8_case mono_step_minus_1e6_fails dac_monotonic FAIL one [tplant $X slow e [mono_step 150 -1e-6]]
dac8_case mono_step_flat_fails      dac_monotonic FAIL one [tplant $X slow e [mono_step 150 0.0]]
# DNL <= 0.5, both signs of the step's error (the values are exact in binary: at the limit is 0.5)
dac8_case dnl_plus_0_5001_fails     dac_dnl_block FAIL one [tplant $X slow e [dnl_step 40 0.5001]]
dac8_case dnl_minus_0_5001_fails    dac_dnl_block FAIL one [tplant $X slow e [dnl_step 40 -0.5001]]
dac8_case dnl_plus_at_limit         dac_dnl_block pass one [tplant $X slow e [dnl_step 40 0.5]]
dac8_case dnl_minus_at_limit        dac_dnl_block pass one [tplant $X slow e [dnl_step 40 -0.5]]
dac8_case dnl_plus_0_4999_inside    dac_dnl_block pass one [tplant $X slow e [dnl_step 40 0.4999]]
dac8_case dnl_minus_0_4999_inside   dac_dnl_block pass one [tplant $X slow e [dnl_step 40 -0.4999]]
# the first and the last step of the 255 are steps too
dac8_case mono_first_step_fails     dac_monotonic FAIL one [tplant $X slow e {1 -1.000001}]
dac8_case mono_last_step_fails      dac_monotonic FAIL one [tplant $X slow e {254 1.000001}]
dac8_case dnl_first_step_fails      dac_dnl_block FAIL one [tplant $X slow e [span 1 5 0.5001 6 10 0.25]]
dac8_case dnl_last_step_fails       dac_dnl_block FAIL one [tplant $X slow e [span 244 248 -0.25 249 254 -0.5001]]
# INL <= 1.0, both signs
dac8_case inl_plus_1_0001_fails     dac_inl FAIL one [tplant $X slow e [inl_bow 100 1.0001]]
dac8_case inl_minus_1_0001_fails    dac_inl FAIL one [tplant $X slow e [inl_bow 100 -1.0001]]
dac8_case inl_plus_at_limit         dac_inl pass one [tplant $X slow e [inl_bow 100 1.0]]
dac8_case inl_minus_at_limit        dac_inl pass one [tplant $X slow e [inl_bow 100 -1.0]]
dac8_case inl_minus_0_9999_inside   dac_inl pass one [tplant $X slow e [inl_bow 100 -0.9999]]
dac8_case inl_code_1_fails           dac_inl FAIL one [tplant $X slow e {1 -1.0001}]
dac8_case inl_code_254_fails         dac_inl FAIL one [tplant $X slow e {254 1.0001}]
# complement: max - min of iout + iout_b <= 0.5, by one code high and another low
dac8_case compl_0_5001_fails        dac_complement FAIL one [tplant $X slow b {50 0.25 150 -0.2501}]
dac8_case compl_at_limit            dac_complement pass one [tplant $X slow b {50 0.25 150 -0.25}]
dac8_case compl_0_4999_inside       dac_complement pass one [tplant $X slow b {50 0.25 150 -0.2499}]
dac8_case compl_one_high_fails      dac_complement FAIL one [tplant $X slow b {50 0.5001}]
dac8_case compl_one_low_fails       dac_complement FAIL one [tplant $X slow b {150 -0.5001}]
dac8_case compl_code_0_fails        dac_complement FAIL one [tplant $X slow b {0 0.5001}]
dac8_case compl_code_255_fails      dac_complement FAIL one [tplant $X slow b {255 -0.5001}]
# full scale within -10, 10 %: each side (the whole run scaled, or iout at code 255 alone)
dac8_case fs_plus_10_001_fails      dac_full_scale FAIL one [tplant $X slow scale [fs_scale 10.001]]
dac8_case fs_minus_10_001_fails     dac_full_scale FAIL one [tplant $X slow scale [fs_scale -10.001]]
dac8_case fs_plus_9_999_inside      dac_full_scale pass one [tplant $X slow scale [fs_scale 9.999]]
dac8_case fs_minus_9_999_inside     dac_full_scale pass one [tplant $X slow scale [fs_scale -9.999]]
dac8_case fs_code255_alone_fails    dac_full_scale FAIL one [tplant $X slow iout255 [expr {1.28e-3 * 1.10001}]]
dac8_case fs_code255_alone_inside   dac_full_scale pass one [tplant $X slow iout255 [expr {1.28e-3 * 0.90001}]]
# recon <= 0.02: an exact point off the built transfer, each output, each sign
dac8_case recon_iout_plus_fails     dac_recon_check FAIL one [tplant $X slow op {lo/c127/iout 0.0201}]
dac8_case recon_iout_b_minus_fails  dac_recon_check FAIL one [tplant $X slow op {lo/c240/iout_b -0.0201}]
dac8_case recon_iout_plus_inside    dac_recon_check pass one [tplant $X slow op {lo/c127/iout 0.0199}]
dac8_case recon_iout_b_minus_inside dac_recon_check pass one [tplant $X slow op {lo/c240/iout_b -0.0199}]
# the anchors are not the row's: an anchor off the transfer is no recon error
dac8_case recon_anchor_not_checked  dac_recon_check pass one [tplant $X slow op {lo/c064/iout 0.5}]
# logic == 0: one mismatch in one setting
dac8_case logic_one_fails           dac_logic_check FAIL one [list [list $X slow lo c032 - logic_mismatch 1]]
# MOS SOA: the least margin >= 0
dac8_case mos_margin_neg_fails      mos_soa FAIL one [list [list $X slow lo c127 - mos_margin_vds:xd10.xm1ni -0.0001]]
dac8_case mos_margin_at_limit       mos_soa pass one [list [list $X slow lo c127 - mos_margin_vds:xd10.xm1ni 0.0]]
dac8_case mos_margin_inside         mos_soa pass one [list [list $X slow hi c255 - mos_margin_vsb:xd03.xm0nb 0.0001]]
# HBT magnitudes <= 1.6 (vce, vbe) and 5.1 (vbc), either sign
foreach {q row lim} {vce hbt_vce 1.6 vbe hbt_vbe 1.6 vbc hbt_vbc 5.1} {
    dac8_case ${q}_plus_past_fails   $row FAIL one [list [list $X slow lo c016 - $q:xqb [expr {$lim + 0.0001}]]]
    dac8_case ${q}_minus_past_fails  $row FAIL one [list [list $X slow hi c000 - $q:xqa [expr {-$lim - 0.0001}]]]
    dac8_case ${q}_plus_at_limit     $row pass one [list [list $X slow lo c016 - $q:xqb $lim]]
    dac8_case ${q}_minus_at_limit    $row pass one [list [list $X slow hi c000 - $q:xqa -$lim]]
}
# forward base-collector bias <= 0.5, signed: a large reverse bias is no forward bias
dac8_case vbc_forward_past_fails    hbt_vbc_forward FAIL one [list [list $X slow lo c255 - vbc:xqb 0.5001]]
dac8_case vbc_forward_at_limit      hbt_vbc_forward pass one [list [list $X slow lo c255 - vbc:xqb 0.5]]
dac8_case vbc_reverse_not_forward   hbt_vbc_forward pass one [list [list $X slow lo c255 - vbc:xqa -5.0]]
dac8_case soa_warning_one_fails     hbt_soa_warnings FAIL one [list [list $X slow hi c255 - soa_warnings 1]]

# ---- 3. one item failing among passing ones --------------------------------------------------
# slow and fast here (both netlists); typ and mc17 in the planted Monte Carlo sets below. A side
# at slow, the other at fast: every row sees both sides and every corner.
dac8_alone mono_alone_slow  dac_monotonic two {extracted slow} [tplant $X slow e [mono_step 150 -1e-6]] "-1e-06 (slow - GHz extracted) least step of iout, code 149 to 150,*"
dac8_alone mono_alone_fast  dac_monotonic two {extracted fast} [tplant $X fast e [mono_step 30 0.0]] "0 (fast - GHz extracted) least step of iout, code 29 to 30,*"
dac8_alone dnl_plus_alone_slow  dac_dnl_block two {extracted slow} [tplant $X slow e [dnl_step 40 0.5001]] "0.5001 (slow - GHz extracted) worst abs DNL of iout, code 39 to 40"
dac8_alone dnl_minus_alone_fast dac_dnl_block two {extracted fast} [tplant $X fast e [dnl_step 170 -0.5001]] "0.5001 (fast - GHz extracted) worst abs DNL of iout, code 169 to 170"
dac8_alone dnl_minus_alone_slow dac_dnl_block two {extracted slow} [tplant $X slow e [dnl_step 100 -0.5001]] "0.5001 (slow - GHz extracted) worst abs DNL of iout, code 99 to 100"
dac8_alone dnl_plus_alone_fast  dac_dnl_block two {extracted fast} [tplant $X fast e [dnl_step 200 0.5001]] "0.5001 (fast - GHz extracted) worst abs DNL of iout, code 199 to 200"
dac8_alone inl_plus_alone_slow  dac_inl two {extracted slow} [tplant $X slow e [inl_bow 100 1.0001]] "1.0001 (slow - GHz extracted) worst abs INL of iout (end-point line), code 100"
dac8_alone inl_minus_alone_fast dac_inl two {extracted fast} [tplant $X fast e [inl_bow 230 -1.0001]] "1.0001 (fast - GHz extracted) worst abs INL of iout (end-point line), code 230"
dac8_alone compl_plus_alone_slow  dac_complement two {extracted slow} [tplant $X slow b {200 0.5001}] "0.5001 (slow - GHz extracted) iout + iout_b greatest at code 200,*"
dac8_alone compl_minus_alone_fast dac_complement two {extracted fast} [tplant $X fast b {33 -0.5001}] "0.5001 (fast - GHz extracted) iout + iout_b greatest at code *, least at code 33"
dac8_alone fs_plus_alone_slow  dac_full_scale two {extracted slow} [tplant $X slow scale [fs_scale 10.001]] "10.001 (slow - GHz extracted) *"
dac8_alone fs_minus_alone_fast dac_full_scale two {extracted fast} [tplant $X fast scale [fs_scale -10.001]] "-10.001 (fast - GHz extracted) *"
dac8_alone recon_plus_alone_slow  dac_recon_check two {extracted slow} [tplant $X slow op {lo/c191/iout_b 0.0201}] "0.0201 (slow - GHz extracted) * iout_b at code 191"
dac8_alone recon_minus_alone_fast dac_recon_check two {extracted fast} [tplant $X fast op {lo/c015/iout -0.0201}] "0.0201 (fast - GHz extracted) * iout at code 15"
dac8_alone logic_alone_slow dac_logic_check two {extracted slow} [list [list $X slow lo c008 - logic_mismatch 1]] "1 (slow - GHz extracted) 16 settings"
dac8_alone logic_alone_fast dac_logic_check two {extracted fast} [list [list $X fast hi c255 - logic_mismatch 1]] "1 (fast - GHz extracted) 16 settings"
# the operating-point rows on their whole bench (every corner, both netlists): one device in one
# setting, a corner each
dac8_alone mos_alone_typ  mos_soa dc {extracted typ} [list [list $X typ hi c000 - mos_margin_vgs:xd00.xm0nc -0.0001]] "-0.0001 (typ - GHz extracted) hi/c000/mos_margin_vgs:xd00.xm0nc"
dac8_alone vce_alone_slow hbt_vce dc {extracted slow} [list [list $X slow lo c128 - vce:xqa 1.6001]]
dac8_alone vbe_alone_fast hbt_vbe dc {extracted fast} [list [list $X fast lo c001 - vbe:xqb -1.6001]]
dac8_alone vbc_alone_typ  hbt_vbc dc {extracted typ} [list [list $X typ hi c255 - vbc:xqb -5.1001]]
dac8_alone vbcf_alone_slow hbt_vbc_forward dc {extracted slow} [list [list $X slow lo c191 - vbc:xqa 0.5001]]
dac8_alone soa_alone_fast hbt_soa_warnings dc {extracted fast} [list [list $X fast lo c240 - soa_warnings 1]]

# the schematic alone past the limit: its item FAILs, the row (gated on extracted) passes
proc sch_only {name row overrides} {
    t::test check_dac8/$name [list apply {{name row overrides} {
        lassign [dac8_check $name $overrides {} [concat [narrow sch $row] --require $row]] code rows out
        if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
        if {![dict exists $rows $row] || [lindex [dict get $rows $row] 0] ne "pass"} { error "row verdict '[expr {[dict exists $rows $row] ? [dict get $rows $row] : {none}}]', expected pass" }
        set why [item_problems $name $row {{schematic slow} {extracted slow}} {schematic slow}]
        if {[llength $why]} { error [join $why "; "] }
        return 1
    }} $name $row $overrides]
}
set S schematic
sch_only sch_only_monotonic dac_monotonic  [tplant $S slow e [mono_step 150 -1e-6]]
sch_only sch_only_dnl       dac_dnl_block  [tplant $S slow e [dnl_step 40 0.6]]
sch_only sch_only_inl       dac_inl        [tplant $S slow e [inl_bow 100 -1.2]]
sch_only sch_only_compl     dac_complement [tplant $S slow b {200 0.6}]
sch_only sch_only_fs        dac_full_scale [tplant $S slow scale [fs_scale 11.0]]
sch_only sch_only_recon     dac_recon_check [tplant $S slow op {lo/c127/iout 0.05}]
sch_only sch_only_logic     dac_logic_check [list [list $S slow lo c002 - logic_mismatch 1]]
sch_only sch_only_mos       mos_soa        [list [list $S slow lo c016 - mos_margin_vgd:xd00.xm0nc -0.1]]

# ---- 4. worst values on unequal inputs, both orders -----------------------------------------
# DNL: steps of +0.6 and -0.4 LSB error (a -0.2 after, back to the end point) and the reverse
# signs, the larger first or last: 0.6 at its own step
set dnl_cases {
    dnl_worst_plus_first   0.6 -0.4 "code 39 to 40"
    dnl_worst_plus_last   -0.4  0.6 "code 199 to 200"
    dnl_worst_minus_first -0.6  0.4 "code 39 to 40"
    dnl_worst_minus_last   0.4 -0.6 "code 199 to 200"
}
foreach {name d1 d2 at} $dnl_cases {
    worst_is $name dac_dnl_block one [tplant $X slow e [span 40 199 $d1 200 219 [expr {$d1 + $d2}]]] "0.6 (slow - GHz extracted) worst abs DNL of iout, $at"
}
# INL: one code +0.6 and another -0.4 (and the reverse signs), the larger first or last
foreach {name v1 v2 at} {
    inl_worst_plus_first   0.6 -0.4 50
    inl_worst_plus_last   -0.4  0.6 180
    inl_worst_minus_first -0.6  0.4 50
    inl_worst_minus_last   0.4 -0.6 180
} {
    worst_is $name dac_inl one [tplant $X slow e [list 50 $v1 180 $v2]] "0.6 (slow - GHz extracted) worst abs INL of iout (end-point line), code $at"
}
# the end-point line: an end code off the ideal moves the LSB and every code's INL with it. Code
# 255 high by 0.6: LSB 255.6/255, the INL grows to 254 x 0.6/255.6 at code 254 (and the last step's
# DNL is the same); code 0 high by 0.6: LSB 254.4/255, the INL largest at code 1
set top [format %.6g [expr {254 * 0.6 / 255.6}]]
set bottom [format %.6g [expr {1.0 - 0.4 * 255 / 254.4}]]
worst_is inl_top_end_high    dac_inl       one [tplant $X slow e {255 0.6}] "$top (slow - GHz extracted) worst abs INL of iout (end-point line), code 254"
worst_is dnl_top_end_high    dac_dnl_block one [tplant $X slow e {255 0.6}] "$top (slow - GHz extracted) worst abs DNL of iout, code 254 to 255"
worst_is inl_bottom_end_high dac_inl       one [tplant $X slow e {0 0.6}] "$bottom (slow - GHz extracted) worst abs INL of iout (end-point line), code 1"
# monotonic: the least step, 0.2 LSB, whether it comes before or after a step of 0.3
worst_is mono_least_last  dac_monotonic one [tplant $X slow e [span 40 199 -0.7 200 229 -1.5]] "0.2 (slow - GHz extracted) least step of iout, code 199 to 200,*"
worst_is mono_least_first dac_monotonic one [tplant $X slow e [span 40 199 -0.8 200 229 -1.5]] "0.2 (slow - GHz extracted) least step of iout, code 39 to 40,*"
# complement: max - min of the sum, whichever code is high and whichever low
worst_is compl_high_first dac_complement one [tplant $X slow b {60 0.3 150 -0.2}] "0.5 (slow - GHz extracted) iout + iout_b greatest at code 60, least at code 150"
worst_is compl_high_last  dac_complement one [tplant $X slow b {60 -0.2 150 0.3}] "0.5 (slow - GHz extracted) iout + iout_b greatest at code 150, least at code 60"
# recon: the larger of an iout and an iout_b error, either one larger
worst_is recon_worst_iout_b dac_recon_check one [tplant $X slow op {lo/c127/iout 0.015 lo/c191/iout_b -0.018}] "0.018 (slow - GHz extracted) built transfer against the exact op, worst: iout_b at code 191"
worst_is recon_worst_iout   dac_recon_check one [tplant $X slow op {lo/c127/iout -0.018 lo/c191/iout_b 0.015}] "0.018 (slow - GHz extracted) built transfer against the exact op, worst: iout at code 127"
# full scale over runs: the item nearest its limit, whichever side
worst_is fs_worst_plus  dac_full_scale two [concat [tplant $X slow scale [fs_scale 9.5]] [tplant $X fast scale [fs_scale -9.0]]] "9.5 (slow - GHz extracted) *"
worst_is fs_worst_minus dac_full_scale two [concat [tplant $X slow scale [fs_scale 9.0]] [tplant $X fast scale [fs_scale -9.5]]] "-9.5 (fast - GHz extracted) *"
# MOS SOA: the least margin, in the first setting (hi sorts before lo) or the last
worst_is mos_least_hi mos_soa one [list [list $X slow hi c255 - mos_margin_vsb:xd03.xm0nb 0.1] [list $X slow lo c001 - mos_margin_vgs:xd00.xm0nc 0.2]] "0.1 (slow - GHz extracted) hi/c255/mos_margin_vsb:xd03.xm0nb"
worst_is mos_least_lo mos_soa one [list [list $X slow hi c255 - mos_margin_vsb:xd03.xm0nb 0.2] [list $X slow lo c001 - mos_margin_vgs:xd00.xm0nc 0.1]] "0.1 (slow - GHz extracted) lo/c001/mos_margin_vgs:xd00.xm0nc"
# HBT: the largest magnitude, either device, either sign
worst_is vce_largest_xqa hbt_vce one [list [list $X slow lo c015 - vce:xqa 1.5] [list $X slow lo c015 - vce:xqb 1.3]] "1.5 (slow - GHz extracted) lo/c015/vce:xqa"
worst_is vce_largest_xqb hbt_vce one [list [list $X slow lo c015 - vce:xqa 1.3] [list $X slow lo c015 - vce:xqb -1.5]] "1.5 (slow - GHz extracted) lo/c015/vce:xqb"
worst_is vbe_largest_first hbt_vbe one [list [list $X slow hi c000 - vbe:xqa -1.1] [list $X slow lo c240 - vbe:xqa 1.0]] "1.1 (slow - GHz extracted) hi/c000/vbe:xqa"
worst_is vbe_largest_last  hbt_vbe one [list [list $X slow hi c000 - vbe:xqa 1.0] [list $X slow lo c240 - vbe:xqa 1.1]] "1.1 (slow - GHz extracted) lo/c240/vbe:xqa"
# forward vbc: the most positive, not the largest magnitude
worst_is vbcf_most_positive hbt_vbc_forward one [list [list $X slow lo c004 - vbc:xqa 0.3] [list $X slow lo c004 - vbc:xqb -2.0] [list $X slow hi c255 - vbc:xqb 0.4]] "0.4 (slow - GHz extracted) hi/c255/vbc:xqb"
worst_is vbc_largest_magnitude hbt_vbc one [list [list $X slow lo c004 - vbc:xqa 0.3] [list $X slow lo c004 - vbc:xqb -2.0] [list $X slow hi c255 - vbc:xqb 0.4]] "2 (slow - GHz extracted) lo/c004/vbc:xqb"
# counts are sums over the settings, whichever holds more
proc dac8_figure {name row n c} {
    foreach it [dac8_items $name $row] { if {[lindex $it 0] eq $n && [lindex $it 1] eq $c} { return [lindex $it 3] } }
    error "no $row item of $n $c"
}
t::test check_dac8/logic_total_small_first {
    dac8_check lt1 [list [list $X slow lo c001 - logic_mismatch 1] [list $X slow lo c255 - logic_mismatch 2]] {} [narrow one dac_logic_check]
    t::near [dac8_figure lt1 dac_logic_check $X slow] 3
}
t::test check_dac8/soa_total_large_first {
    dac8_check st1 [list [list $X slow hi c000 - soa_warnings 2] [list $X slow lo c255 - soa_warnings 1]] {} [narrow one hbt_soa_warnings]
    t::near [dac8_figure st1 hbt_soa_warnings $X slow] 3
}

# ---- 5. removed or garbled input: exit 1 with the cause, no verdict table --------------------
proc dac8_stop {name code out pattern} {
    if {$code != 1} { error "exit $code, expected 1: [string range $out end-300 end]" }
    if {[file exists [file join $::dacdir $name rows.tsv]]} { error "rows.tsv written" }
    if {[string first "while executing" $out] >= 0} { error "a Tcl crash: [string range $out end-300 end]" }
    foreach l [split $out \n] { if {[string match "ERROR: $pattern" $l]} { return 1 } }
    error "no line 'ERROR: $pattern': [string range $out end-300 end]"
}
proc dac8_broken {name how drop overrides pattern} {
    t::test check_dac8/$name [list apply {{name how drop overrides pattern} {
        lassign [dac8_check $name $overrides $drop [narrow $how dac_dnl_block]] code rows out
        dac8_stop $name $code $out $pattern
    }} $name $how $drop $overrides $pattern]
}
# a broken file written after the planted set: text EMPTY (0 bytes), HEADER (no measurement) or
# a line appended
proc dac8_broken_file {name how file text pattern} {
    t::test check_dac8/$name [list apply {{name how file text pattern} {
        set d [dac8_plant $name {} {}]
        # a new file, never a write into the planted one (a hard link to the shared nominal copy)
        set f [file join $d $file]
        set body [nq::slurp $f]
        file delete $f
        switch -- $text {
            EMPTY   { nq::spit $f "" }
            HEADER  { nq::spit $f "[join $nq::meas_header \t]\n" }
            default { nq::spit $f "$body$text\n" }
        }
        lassign [t::run {*}[dac8_cmd $d [narrow $how dac_dnl_block]]] code out
        dac8_stop $name $code $out $pattern
    }} $name $how $file $text $pattern]
}
dac8_broken code_137_missing     one {extracted,slow,rec,c137,-,iout} {} "extracted slow: incomplete results: rec/c137: the built transfer holds iout_b, not iout and iout_b"
dac8_broken code_137_b_missing   one {extracted,slow,rec,c137,-,iout_b} {} "extracted slow: incomplete results: rec/c137: the built transfer holds iout, not iout and iout_b"
set cut {}
for {set k 201} {$k <= 255} {incr k} { foreach p {iout iout_b} { lappend cut extracted,slow,rec,[cw $k],-,$p } }
dac8_broken sweep_stops_at_200   one $cut {} "extracted slow: incomplete results: rec/c201: the built transfer holds nothing, not iout and iout_b"
set gone {}
foreach q {iout iout_b supply_a soa_warnings logic_mismatch mos_count} { lappend gone extracted,slow,lo,c127,-,$q }
foreach {q dev} $nq::dac8::mos_dev { lappend gone extracted,slow,lo,c127,-,mos_$q:$dev extracted,slow,lo,c127,-,mos_margin_$q:$dev }
foreach d {xqa xqb} { foreach q {vce vbe vbc} { lappend gone extracted,slow,lo,c127,-,$q:$d } }
dac8_broken setting_missing      one $gone {} "extracted slow: incomplete results: lo/c127: no measurement"
dac8_broken hi_setting_current_missing one {extracted,slow,hi,c255,-,iout_b} {} "extracted slow: incomplete results: hi/c255: no iout_b"
dac8_broken hbt_missing          one {extracted,slow,lo,c016,-,vbc:xqb} {} "extracted slow: incomplete results: lo/c016: 1 HBTs with vbc, the design has 2"
dac8_broken mos_margin_missing   one {extracted,slow,hi,c000,-,mos_margin_vds:xd10.xm1ni} {} "extracted slow: incomplete results: hi/c000: no single least-margin MOSFET for vds"
dac8_broken mos_margin_twice     one {} [list [list $X slow lo c002 - mos_margin_vgs:xd99.xm1 0.3]] "extracted slow: incomplete results: lo/c002: no single least-margin MOSFET for vgs"
dac8_broken mc_run_file_missing  mc {sim_extracted_mc17.tsv} {} "result unreadable: table missing: *sim_extracted_mc17.tsv"
dac8_broken_file mc_run_file_empty  mc sim_extracted_mc17.tsv EMPTY "result unreadable: table empty: *sim_extracted_mc17.tsv"
dac8_broken_file mc_run_header_only mc sim_extracted_mc17.tsv HEADER "result holds no measurement: *sim_extracted_mc17.tsv"
dac8_broken current_garbled      one {} [list [list $X slow rec c100 - iout 1.2e-3x]] "not a finite number for extracted,slow,rec,c100,-,iout in *sim_extracted_slow.tsv: '1.2e-3x'"
dac8_broken mc_current_nan       mc {} [list [list $X mc17 rec c100 - iout_b nan]] "not a finite number for extracted,mc17,rec,c100,-,iout_b in *sim_extracted_mc17.tsv: 'nan'"
dac8_broken op_current_empty     one {} [list [list $X slow lo c015 - iout {}]] "not a finite number for extracted,slow,lo,c015,-,iout in *sim_extracted_slow.tsv: ''"
dac8_broken setting_not_in_bench one {} [list [list $X slow lo c100 - iout 1e-4]] "extracted slow: incomplete results: settings the bench does not have: lo/c100"
dac8_broken hi_code_not_in_bench one {} [list [list $X slow hi c127 - soa_warnings 0]] "extracted slow: incomplete results: settings the bench does not have: hi/c127"
dac8_broken rec_code_256        one {} [list [list $X slow rec c256 - iout 0.5]] "extracted slow: incomplete results: settings the bench does not have: rec/c256"
dac8_broken quantity_not_written one {} [list [list $X slow lo c015 - iout_extra 7]] "extracted slow: incomplete results: lo/c015: quantity iout_extra is not one the bench writes"
# a transfer that does not rise (code 255 at code 0's current): the row's rule stops the check
dac8_broken transfer_flat_ends  one {} [list [list $X slow rec c255 - iout 4.76837158203125e-06]] "row dac_dnl_block, extracted slow: the transfer does not rise from code 0 to code 255*"
dac8_broken_file measurement_twice one sim_extracted_slow.tsv "extracted\tslow\trec\tc100\t-\tiout\t5e-4" "*sim_extracted_slow.tsv: measurement extracted,slow,rec,c100,-,iout twice"
t::test check_dac8/supply_not_positive {
    lassign [dac8_check supply_zero [list [list $X slow lo c004 - supply_a 0]] {} [narrow one dac_supply_current]] code rows out
    dac8_stop supply_zero $code $out "extracted slow: supply current 0.0 A at lo/c004/supply_a is not positive"
}

# ---- sign-off rows --------------------------------------------------------------------------
foreach {name row want o} {
    drc_one_error      signoff_drc FAIL {- - - - - =drc.tsv:drc_errors 1}
    lvs_no_match       signoff_lvs FAIL {- - - - - =lvs.tsv:lvs_match 0}
    guard_ring_missing guard_ring  FAIL {- - - - - =guardring.tsv:mos_groups_unringed 1}
    pex_no_caps        signoff_pex FAIL {- - - - - =pex.tsv:pex_cap_count 0}
    pex_one_cap        signoff_pex pass {- - - - - =pex.tsv:pex_cap_count 1}
    map_one_misplaced  map_check   FAIL {- - - - - =mapcheck.tsv:map_mismatch 1}
    crosscheck_one_off crosscheck  FAIL {- - - - - =crosscheck.tsv:disagreements 1}
} {
    t::test check_dac8/$name [list apply {{name row want o} {
        lassign [dac8_check $name [list $o] {} [list --rows $row --require $row]] code rows out
        if {$want eq "FAIL"} { return [row_fails [list $code $rows $out] $row] }
        expr {$code == 0 && [lindex [dict get $rows $row] 0] eq "pass"}
    }} $name $row $want $o]
}
foreach {name drop o rows pattern} {
    pex_mismatch       {} {- - - - - =pex.tsv:pex_netlist_match 0} signoff_pex "pex.tsv: the extracted netlist does not match the schematic"
    mapcheck_missing   mapcheck.tsv {} map_check "result unreadable: table missing: *mapcheck.tsv"
    map_units_garbled  {} {- - - - - =mapcheck.tsv:map_units many} map_check "not a finite number for map_units in *mapcheck.tsv: 'many'"
    crosscheck_missing crosscheck.tsv {} crosscheck "result unreadable: table missing: *crosscheck.tsv"
    crosscheck_one_netlist {} {- - - - - =crosscheck.tsv:tag extracted} crosscheck "*crosscheck.tsv covers 'extracted', the check needs schematic+extracted"
    crosscheck_too_few {} {- - - - - =crosscheck.tsv:compared_extracted 1631} crosscheck,mos_soa "*crosscheck.tsv: netlist extracted compared '1631' figures, at least 1632 needed"
} {
    t::test check_dac8/$name [list apply {{name drop o rows pattern} {
        lassign [dac8_check $name [expr {$o eq "" ? {} : [list $o]}] $drop [list --rows $rows]] code r out
        dac8_stop $name $code $out $pattern
    }} $name $drop $o $rows $pattern]
}
# the cross-check's need: both outputs at 256 codes and 16 exact settings, 3 corners: 1632 a netlist
t::test check_dac8/crosscheck_just_enough {
    lassign [dac8_check crosscheck_enough [list {- - - - - =crosscheck.tsv:compared_schematic 1632}] {} {--rows crosscheck,mos_soa --require crosscheck}] code rows out
    expr {$code == 0 && [lindex [dict get $rows crosscheck] 0] eq "pass" ? 1 : [error "exit $code: [string range $out end-300 end]"]}
}

# ---- 3 (cont.). typ and mc17 alone: the planted Monte Carlo sets --------------------------------
proc matrix_tests {c} {
    foreach row $::transfer_rows {
        t::test check_dac8/${c}_alone_$row [list apply {{c row} {
            row_fails [dac8_result matrix_$c] $row [dict get $::matrix_expect $c $row]
            set why [item_problems matrix_$c $row $::mc_items [list extracted $c]]
            if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
            return 1
        }} $c $row]
    }
}
# the mc17 set runs here, in the foreground, while the background slot ends the nominal and typ runs
dac8_check matrix_mc17 [matrix_plant mc17] {} $matrix_extra
matrix_tests mc17
matrix_tests typ

# ---- 1. nominal: every row passes, on every item of every netlist and run ----------------------
t::test check_dac8/nominal_all_pass {
    lassign [dac8_result nominal] code rows out
    if {$code != 0} { error "exit $code: [string range $out end-300 end]" }
    dict for {id r} $rows { if {[lindex $r 0] ne "pass"} { error "$id: $r" } }
    set want [concat $transfer_rows $op_rows {signoff_drc signoff_lvs guard_ring signoff_pex map_check crosscheck}]
    if {[lsort [dict keys $rows]] ne [lsort $want]} { error "binding rows judged: [lsort [dict keys $rows]], expected [lsort $want]" }
    if {![string match "*check: done (gating netlist extracted)*" $out]} { error "no closing line" }
    return 1
}
t::test check_dac8/items_complete {
    lassign [dac8_result nominal] code rows out
    set why {}
    foreach row $transfer_rows { lappend why {*}[lmap w [item_problems nominal $row $full_items] {string cat "$row: " $w}] }
    foreach row [concat $op_rows dac_supply_current] { lappend why {*}[lmap w [item_problems nominal $row $dc_items] {string cat "$row: " $w}] }
    if {[llength $why]} { error [join [lrange $why 0 3] "; "] }
    return 1
}
# the ideal transfer's figures: exact in binary, so exactly these
t::test check_dac8/nominal_figures {
    lassign [dac8_result nominal] code rows out
    foreach {row want} {dac_monotonic 1 dac_dnl_block 0 dac_inl 0 dac_complement 0 dac_recon_check 0 dac_logic_check 0 mos_soa 0.4 hbt_vbc 0.2 hbt_vbc_forward 0.16} {
        foreach it [dac8_items nominal $row] {
            if {[lindex $it 3] != $want} { error "$row [lrange $it 0 1]: [lindex $it 3], expected $want" }
        }
    }
    return 1
}
# the shared nominal files the cases link to: no case wrote into them
t::test check_dac8/nominal_files_unchanged {
    set store [file join $dacdir .nominal_dac8]
    dict for {file text} $nq::dac8::text {
        if {[nq::slurp [file join $store $file]] ne $text} { error "$file changed under the cases" }
    }
    return 1
}
