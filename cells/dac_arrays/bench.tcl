# dac_arrays: the cell's code for its bench (bench_dc.cir), sourced by flow/sim.tcl into namespace
# cell. Four dac8 arrays (cells/dac_arrays/arrays.tsv), all at the same code in every setting; the
# code is dac8's, cells/dac8/array_bench.tcl (levels and codes from this cell's bench.tsv), which
# builds each array's transfer as dac8's bench builds its one.
namespace eval cell {
    variable design dac_arrays
}
source [file join [nq::celldir dac8] array_bench.tcl]
