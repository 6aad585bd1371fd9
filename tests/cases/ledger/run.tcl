# run.tcl: cases of the ledger step (flow/ledger.tcl), which adds to spec/ledger.tsv
# every binding row that a full check met and the ledger does not hold yet.
#   tclsh tests/cases/ledger/run.tcl [case ...]
# Prints "PASS <case>" or "FAIL <case> <why>" per case and "N passed, N failed";
# exits 1 when any case is unexpected. Each case runs the step in a tree of its own
# under build/tests/ledger/<case>/tree (never spec/ of the checkout): flow/ledger.tcl
# and flow/lib/common.tcl copied from this tree, a planted spec/table.tsv and
# spec/ledger.tsv, the planted check results build/tblk/results/rows.tsv of a
# made-up block tblk, and a git repository of one commit (the step records the
# commit it ran on). A refusing case passes only when the step exits 1 with its own
# message and leaves the ledger byte for byte as it was.
source [file join [file dirname [info script]] .. .. lib cases.tcl]

set work [file join [nq::root] build tests ledger]
file delete -force $work
file mkdir $work

# the table: tblk's rows, and rows of the same ids in other blocks with other limits
# (before and after tblk's, so that a limit taken from any block is a wrong one)
set table "# planted table of tests/cases/ledger\nblock\tid\tkind\tquantity\tunit\trelation\tlimit\tjudged\n"
append table "other\tr_a\tbinding\tq\tdB\t<=\t9.9\tslice\n"
append table "tblk\tr_a\tbinding\tq\tdB\t<=\t1.5\tslice\n"
append table "tblk\tr_b\tbinding\tq\tdeg\twithin\t-1,1\tslice\n"
append table "tblk\tr_c\tbinding\tq\tV\t>=\t3\tslice\n"
append table "tblk\tr_d\tbinding\tq\tV\t<\t0.25\tslice\n"
append table "core\tr_b\tbinding\tq\tdeg\twithin\t-7,7\tcore\n"
append table "other\tr_b\tbinding\tq\tdeg\twithin\t-5,5\tslice\n"
# the ledger: r_c of tblk first, r_d of tblk last, another block's r_a between
set ledger "# planted ledger of tests/cases/ledger\nblock\tid\trelation\tlimit\tmet_in\n"
append ledger "tblk\tr_c\t>=\t3\tcheck of 2026-01-01 on 0000001\n"
append ledger "other\tr_a\t<=\t9.9\tcheck of 2026-01-01 on 0000001\n"
append ledger "tblk\tr_d\t<\t0.25\tcheck of 2026-01-01 on 0000001\n"

# make a case's tree; rows: list of {id verdict run}, or the text of rows.tsv itself
# (a string holding a tab), or NONE (no rows.tsv). Returns the tree.
proc tree {name rows} {
    global work table ledger
    set t [file join $work $name tree]
    file mkdir $t/flow/lib $t/spec $t/build/tblk/results
    file copy [file join [nq::root] flow ledger.tcl] $t/flow/ledger.tcl
    file copy [file join [nq::root] flow lib common.tcl] $t/flow/lib/common.tcl
    nq::spit $t/spec/table.tsv $table
    nq::spit $t/spec/ledger.tsv $ledger
    if {$rows eq "NONE" || [string first "\t" $rows] >= 0} {
        set text $rows
    } else {
        set text "block\tid\tkind\tverdict\tworst\trun\n"
        foreach r $rows {
            lassign $r id verdict run
            append text "tblk\t$id\tbinding\t$verdict\t1.0 (planted)\t$run\n"
        }
    }
    if {$text ne "NONE"} { nq::spit $t/build/tblk/results/rows.tsv $text }
    exec git -C $t init -q
    exec git -C $t -c user.name=case -c user.email=case@invalid commit -q --allow-empty -m "ledger case"
    return $t
}
# run the step in a tree: {exit-code output ledger-text rev date}
proc step {t} {
    lassign [case::run tclsh [file join $t flow ledger.tcl] tblk] code out
    set rev [string trim [exec git -C $t rev-parse --short HEAD]]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return [list $code $out [nq::slurp $t/spec/ledger.tsv] $rev $date]
}
# accepting case: exit 0 and the ledger is the planted one with exactly these lines
# added (each: block id relation limit; met_in is filled in here)
proc adds {name rows added} {
    if {![case::wanted $name]} return
    lassign [step [tree $name $rows]] code out text rev date
    set want $::ledger
    foreach a $added { append want "[join $a \t]\tcheck of $date on $rev\n" }
    set why ""
    if {$code != 0} { set why "exit $code: $out" } elseif {$text ne $want} {
        set why "ledger now:\n$text\nwanted:\n$want"
    } else {
        # the step names what it added, and nothing else
        set said [lsearch -all -inline [split $out \n] "ledger: + *"]
        set should [lmap a $added {string cat "ledger: + " [lindex $a 0] . [lindex $a 1]}]
        if {$said ne $should} { set why "the step said {$said}, wanted {$should}" }
        # the ledger stays a readable table
        if {$why eq "" && [catch {nq::read_tsv [file join $::work $name tree spec ledger.tsv]} e]} { set why "ledger unreadable: $e" }
    }
    case::report $name [expr {$why eq ""}] $why
}
# refusing case: exit 1, the output holds the pattern and names no row as added, the
# ledger unchanged
proc refuses {name rows pattern} {
    if {![case::wanted $name]} return
    lassign [step [tree $name $rows]] code out text
    set why ""
    if {$code != 1} { set why "exit $code, wanted 1" } elseif {![regexp -- $pattern $out]} {
        set why "the step's words lack /$pattern/"
    } elseif {$text ne $::ledger} { set why "the ledger changed:\n$text" } elseif {[regexp {(?n)^ledger: \+} $out]} {
        set why "the step said it added a row"
    }
    if {$why ne ""} { append why " | step said: [string range $out end-400 end]" }
    case::report $name [expr {$why eq ""}] $why
}

# a met row is added with its block's relation and limit from the table
adds passed_row_added_with_its_limit {{r_a pass full}} {{tblk r_a <= 1.5}}
adds within_limit_copied {{r_b pass full}} {{tblk r_b within -1,1}}
# a failed row is never added; the rows that passed beside it are
adds failed_row_not_added {{r_a FAIL full}} {}
adds failed_row_beside_passed {{r_a FAIL full} {r_b pass full}} {{tblk r_b within -1,1}}
adds passed_row_beside_failed {{r_b pass full} {r_a FAIL full}} {{tblk r_b within -1,1}}
# a row the ledger holds (its first or its last line) is not added again
adds held_first_not_duplicated {{r_c pass full}} {}
adds held_last_not_duplicated {{r_d pass full}} {}
# the same id in another block's ledger line is another row
adds other_block_line_is_not_this_row {{r_a pass full} {r_c pass full} {r_d pass full}} {{tblk r_a <= 1.5}}
# one row twice in the results: added once
adds row_twice_added_once {{r_a pass full} {r_a pass full}} {{tblk r_a <= 1.5}}

# a narrowed run writes nothing, whichever row says so
refuses narrowed_last_writes_nothing {{r_a pass full} {r_b pass narrowed}} {rows\.tsv is of a narrowed check \(narrowed\): run the full check first}
refuses narrowed_first_writes_nothing {{r_b pass narrowed} {r_a pass full}} {rows\.tsv is of a narrowed check \(narrowed\): run the full check first}
# a passed row that the table does not hold for this block
refuses row_not_in_table {{r_a pass full} {r_x pass full}} {row r_x of [^ ]*rows\.tsv is not a row of tblk in [^ ]*spec/table\.tsv}
# results missing, garbled
refuses results_missing NONE {table missing: [^ ]*build/tblk/results/rows\.tsv}
refuses results_garbled "block\tid\tkind\tverdict\tworst\trun\ntblk\tr_a\tbinding\tpass\n" {rows\.tsv:2: 4 fields, header has 6}

case::finish
