deck without the klu option
.options reltol=1e-4
.tran 1n 1200n
.end
