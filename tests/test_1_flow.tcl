# The main job's steps as gates, in flow order, for every block the main job signs off
# (the Makefile's DESIGNS): each must end with exit 0. A step whose input an earlier step
# failed to make fails too, never skips.
set workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : [exec nproc]}]
t::test flow/spec [list t::expect_exit 0 make -C $t::root spec]
foreach design {vga_slice iq_generator dac8 dac_arrays} {
    foreach step {gds drc lvs guardring mapcheck area pex sim-schematic sim-extracted crosscheck check figures} {
        t::test flow/$design/$step [list t::expect_exit 0 make -C $t::root $step DESIGN=$design WORKERS=$workers]
    }
}
