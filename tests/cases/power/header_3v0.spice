* a corner without device models at 3.0 V, for summers built of sources and resistors
.temp 27
.param vdd=3.0
