# run.tcl: the SPICE number readers of the flow (nq::spice_num of flow/pex.tcl is tested by
# tests/cases/pex) and of the cross-check (crosscheck/spice.py spice_value): every scale
# suffix, the unit F, signs and exponents read to their value; trailing letters that are
# neither a suffix nor the unit fail with the reader's message.
#   tclsh tests/cases/spice_numbers/run.tcl [case ...]
source [file join [file dirname [info script]] .. .. lib cases.tcl]
set python [file join [nq::root] build venv-xcheck bin python]
if {![file executable $python]} { nq::die "no cross-check venv at $python (make setup)" }

# text -> value (relative 1e-12)
set good {
    1t 1e12  2.5g 2.5e9  3meg 3e6  4k 4e3  5m 5e-3  6u 6e-6  7n 7e-9  8p 8e-12  9f 9e-15  1.5a 1.5e-18
    12 12  -0.5 -0.5  +.25 0.25  1e-3 1e-3  2.0e+2k 2e5  3.3pf 3.3e-12  4.7f 4.7e-15  1ff 1e-15
}
set bad {1x 2mil 3pF 4megx abc 1..2 {}}
set script {
import sys, json
sys.path.insert(0, sys.argv[1])
from spice import spice_value, InputError
out = {}
for t in json.loads(sys.argv[2]):
    try:
        out[t] = ["ok", repr(spice_value(t, "case"))]
    except InputError as e:
        out[t] = ["error", str(e)]
print(json.dumps(out))
}
set texts [concat [dict keys $good] $bad]
set json "\[[join [lmap t $texts {string cat \" $t \"}] ,]\]"
lassign [case::run $python -c $script [file join [nq::root] crosscheck] $json] code out
if {$code != 0} { case::report reader_ran 0 "exit $code: $out"; case::finish }
# the JSON answer: {"text": ["ok", "value"], ...}; read it with the same regexp for each text
foreach {t want} $good {
    set name "value_$t"
    if {![case::wanted $name]} continue
    if {![regexp "\"[string map {+ \\+ . \\.} $t]\": \\\[\"ok\", \"(\[^\"\]+)\"\\\]" $out -> v]} {
        case::report $name 0 "no value read for '$t': $out"; continue
    }
    case::report $name [expr {abs($v - $want) <= 1e-12 * abs($want)}] "'$t' read as $v, wanted $want"
}
foreach t $bad {
    set name "refused_[expr {$t eq "" ? "empty" : $t}]"
    if {![case::wanted $name]} continue
    set ok [regexp "\"[string map {+ \\+ . \\.} $t]\": \\\[\"error\", \"case: not a SPICE number: " $out]
    case::report $name $ok "'$t' was not refused with the reader's message: $out"
}
case::finish
