proc build_cases {root out} {
    foreach part {draw guard_ring} {
        uplevel #0 [list source [file join $root primitives $part.tcl]]
    }
    set here [file join $root tests cases layout_presence]
    foreach part {rings mim} {
        uplevel #0 [list source [file join $here $part.tcl]]
    }
    file mkdir $out
    cd $out

    # guard rings
    foreach fault {none gap_p gap_n loose absent nowell} {
        ring_case::pair ring_$fault $fault
    }
    ring_case::nested nest_inner_tied inner none
    ring_case::nested nest_outer_tied outer none
    ring_case::nested nest_inner_open outer inner
    ring_case::nested nest_outer_open inner outer
    ring_case::nested nest_untied none none

    # mim grids
    mim_case::grid mim_clean {}
    mim_case::grid mim_skip_edge {0,1 skip}
    mim_case::grid mim_skip_corner {2,2 skip}
    mim_case::grid mim_top_loose {1,2 top}
    mim_case::grid mim_bottom_loose {1,0 bottom}
    mim_case::grid mim_skip_low {0,1 skip 2,1 top}
    mim_case::grid mim_skip_high {0,1 top 2,1 skip}
    mim_case::grid mim_no_ring {} centre
    mim_case::grid mim_arrayed {} array

    # nothing to judge
    draw::new_cell empty
    draw::pin vss metal1 0 0 1 1 1

    foreach cell {
        ring_none ring_gap_p ring_gap_n ring_loose ring_absent ring_nowell
        nest_inner_tied nest_outer_tied nest_inner_open nest_outer_open nest_untied
        mim_clean mim_skip_edge mim_skip_corner mim_top_loose mim_bottom_loose
        mim_skip_low mim_skip_high mim_no_ring mim_arrayed empty
    } {
        draw::write_gds $cell [file join $out $cell.gds]
    }
}

# magic reports a failed script without the reason, and exits 0
if {[catch {build_cases $::env(ZARPS_ROOT) $::env(ZARPS_CASE_DIR)} message]} {
    puts stderr "case build failed: $::errorInfo"
    exit 1
}
quit -noprompt
