# array
set input(cf1.units) 4
set input(cf2.units) 1
set input(cf3.units) 2
set input(cp.units) 1
set input(u_ff) 300

# quantizer load per side, routing included
set input(cq_ff) 50

# sources and swing
set input(rsource_ohm) 1000
set input(swing_v) 0.5

# settling
set input(settle.error) 0.001
set input(settle.ns) 75
set input(settle.limit_ns) 150

# devices
set input(l_um) 0.5
set input(wmin_um) 0.42
set input(grid_um) 0.01
set input(floor_um) 4.2
set input(fault.fraction) 0.1

# summing gate pfet to nfet ratio
set input(tg.ratio) 2

# sampling gate ratios tried
set input(tg.ratios) {1 1.5 2 2.5 3 4}

# wiring allowances
# island nets run from the array to one switch row, about 100 um for sump
# and half that for t1p and t2p, at about 0.1 fF/um on met2 and met3.
set input(wire.sump_ff) 10
set input(wire.t1p_ff) 5
set input(wire.t2p_ff) 5
set input(wire.clock_ff) 5

# drivers
set input(drv.edge_ns) 1

# power
set input(power.limit_uw) 15
set input(power.vdd) 3.6
set input(power.f_hz) 2.5e6
set input(power.target_ff) 350

# budgets
set input(window) 0.03
set input(injection.budget) 0.005
set input(noise.limit_uv) 100

# capacitor array inside the dummy ring, top row first
set input(array.map) {{A C c a} {P A a p} {A B b a} {C A a c}}

# 3 sigma of each coefficient from the mim units
set input(mismatch.limit) 0.01

# island figures for the ratio trim, from make cap-table (tclsh
# benches/cap_table.tcl -sizing yes) on the extracted summer drawn with
# cf2 12.03 um, cf3 12.29 um and cp 8.83 um; all zero keeps the hand sizing
set input(table.x_in_ff) 85.380
set input(table.x_l1_ff) 28.826
set input(table.x_l2_ff) 1.631
set input(table.y_ff) 214.740
set input(table.plate) 0.04763
