# dac8: the cell's code for its benches (bench_dc.cir, bench_mc.cir), sourced by flow/sim.tcl into
# namespace cell. One array, the DUT itself (cells/dac8/arrays.tsv); the code is the one all blocks
# of dac8 arrays share, cells/dac8/array_bench.tcl (levels and codes from bench.tsv).
namespace eval cell {
    variable design dac8
}
source [file join [nq::celldir dac8] array_bench.tcl]
