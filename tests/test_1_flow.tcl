# The main job's steps as gates, in flow order: each must end with exit 0. A
# step whose input an earlier step failed to make fails too, never skips.
set workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : [exec nproc]}]
foreach step {spec gds drc lvs guardring area pex sim-schematic sim-extracted crosscheck check figures} {
    t::test flow/$step [list t::expect_exit 0 make -C $t::root $step WORKERS=$workers]
}
