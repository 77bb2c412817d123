* a corner header for runs whose simulator is a stand-in
.temp 27
.param vdd=3.3
