* a corner without device models, for summers built of sources and resistors
.temp 27
.param vdd=3.3
