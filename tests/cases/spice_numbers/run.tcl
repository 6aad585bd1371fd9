# run.tcl: the SPICE number readers of the cross-check (crosscheck/spice.py spice_value) and
# of the extracted-netlist compare (flow/netlist_compare.py number, run with $PYTHON_EXE, which
# has KLayout's module it imports): every scale suffix, the unit F, signs and exponents read
# to their value; trailing letters that are neither a suffix nor the unit fail with the
# reader's message. The extraction step's own reader (nq::spice_num of flow/pex.tcl, which
# sums the capacitance total) takes the same texts here too, called in Tcl.
#   tclsh tests/cases/spice_numbers/run.tcl [case ...]
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set python [file join [nq::root] build venv-xcheck bin python]
if {![file executable $python]} { nq::die "no cross-check venv at $python (make setup)" }

# text -> value (relative 1e-12)
set good {
    1t 1e12  2.5g 2.5e9  3meg 3e6  4k 4e3  5m 5e-3  6u 6e-6  7n 7e-9  8p 8e-12  9f 9e-15  1.5a 1.5e-18
    12 12  -0.5 -0.5  +.25 0.25  1e-3 1e-3  2.0e+2k 2e5  3.3pf 3.3e-12  4.7f 4.7e-15  1ff 1e-15
}
set bad {1x 2mil 4megx abc 1..2 {}}
# each reader in one Python run: {"text": ["ok", "value"] | ["error", "message"], ...}. The
# cross-check's reader takes lower case only (spice_lines gives it that), the compare's reads
# any case
set readers [list \
    xcheck  $python             [file join [nq::root] crosscheck] spice          spice_value InputError   "case: not a SPICE number: " \
        {} {3pF} \
    compare $::env(PYTHON_EXE)  [file join [nq::root] flow]       netlist_compare number      CompareError "case is not a SPICE number: " \
        {3pF 3e-12 2MEG 2e6 5M 5e-3} {}]
set script {
import sys, json, importlib
sys.path.insert(0, sys.argv[1])
mod = importlib.import_module(sys.argv[2])
read, err = getattr(mod, sys.argv[3]), getattr(mod, sys.argv[4])
out = {}
for t in json.loads(sys.argv[5]):
    try:
        out[t] = ["ok", repr(read(t, "case"))]
    except err as e:
        out[t] = ["error", str(e)]
print(json.dumps(out))
}
proc quote {t} { string map {+ \\+ . \\.} $t }
foreach {tag py dir module fn errclass refusal good_here bad_here} $readers {
    set goods [concat $good $good_here]
    set bads [concat $bad $bad_here]
    set texts [concat [dict keys $goods] $bads]
    set json "\[[join [lmap t $texts {string cat \" $t \"}] ,]\]"
    lassign [case::run $py -c $script $dir $module $fn $errclass $json] code out
    if {$code != 0} { case::report ${tag}_reader_ran 0 "exit $code: $out"; continue }
    foreach {t want} $goods {
        set name "${tag}_value_$t"
        if {![case::wanted $name]} continue
        if {![regexp "\"[quote $t]\": \\\[\"ok\", \"(\[^\"\]+)\"\\\]" $out -> v]} {
            case::report $name 0 "no value read for '$t': $out"; continue
        }
        case::report $name [expr {abs($v - $want) <= 1e-12 * abs($want)}] "'$t' read as $v, wanted $want"
    }
    foreach t $bads {
        set name "${tag}_refused_[expr {$t eq "" ? "empty" : $t}]"
        if {![case::wanted $name]} continue
        set ok [regexp "\"[quote $t]\": \\\[\"error\", \"$refusal" $out]
        case::report $name $ok "'$t' was not refused with the reader's message: $out"
    }
}
# flow/pex.tcl's reader (any case, like the compare's)
source [file join [nq::root] flow pex.tcl]
foreach {t want} [concat $good {3pF 3e-12 2MEG 2e6 5M 5e-3}] {
    set name "pex_value_$t"
    if {![case::wanted $name]} continue
    if {[catch {nq::spice_num $t} v]} { case::report $name 0 "'$t' refused: $v"; continue }
    case::report $name [expr {abs($v - $want) <= 1e-12 * abs($want)}] "'$t' read as $v, wanted $want"
}
foreach t $bad {
    set name "pex_refused_[expr {$t eq "" ? "empty" : $t}]"
    if {![case::wanted $name]} continue
    set err [expr {[catch {nq::spice_num $t} v] ? $v : "read as $v"}]
    case::report $name [expr {$err eq "not a SPICE number: $t"}] "'$t': $err"
}
case::finish
