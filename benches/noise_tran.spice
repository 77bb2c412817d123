summer noise: the island as capacitors and switched resistors, each resistor in series with a gaussian source of 4kTR, the sum read once a cycle

* noise.tcl lays the island subcircuit, the phases and the read settings in the run folder
.include island.spice
.include drive.spice

* output on the grid, so that every read falls on a stored point
.options interp
.tran {grid} {stop} 0 {step}

.control
run
let phase = time - period * floor(time / period)
let reads = (abs(phase - read) lt grid / 2) and (time gt period)
let reads_count = mean(reads) * length(reads)

* sums over the reads, of the sum and of each half
let sum = v(x1.sump) - v(x1.sumn)
let total = mean(sum * reads) * length(reads)
let squares = mean(sum * sum * reads) * length(reads)
let squares_p = mean(v(x1.sump) * v(x1.sump) * reads) * length(reads)
let squares_n = mean(v(x1.sumn) * v(x1.sumn) * reads) * length(reads)
print reads_count total squares squares_p squares_n
.endc

.end
