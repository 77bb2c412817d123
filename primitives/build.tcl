proc build_cell {cell} {
    set root [pwd]
    set params [expr {[info exists ::env(ZARPS_PARAMS)] ? $::env(ZARPS_PARAMS) : "$root/sizing/params.tcl"}]
    uplevel #0 [list source $params]
    foreach part {draw guard_ring tg_pair mim_array} {
        uplevel #0 [list source $root/primitives/$part.tcl]
    }
    # a stale cell on disk would be loaded in place of a new one
    file delete -force $root/build/mag/$cell
    file mkdir $root/build/mag/$cell
    cd $root/build/mag/$cell

    switch -- $cell {
        tg_pair_test { tg_pair::test_cell $cell s1_sum }
        tg_pair_small_test { tg_pair::test_cell $cell s2_in }
        guard_ring_test { guard_ring::test_cell $cell }
        mim_array_test { mim_array::test_cell $cell }
        summer {
            uplevel #0 [list source $root/blocks/summer/summer.tcl]
            summer::draw $cell
        }
        default { error "no generator for cell '$cell'" }
    }
    draw::write_gds $cell $root/build/gds/$cell.gds
}

# magic reports a failed script without the reason, and exits 0
if {[catch {build_cell $::env(ZARPS_CELL)} message]} {
    puts stderr "build failed: $::errorInfo"
    exit 1
}
quit -noprompt
