* a netlist that defines no mim_array_test
.subckt other a b
r1 a b 1k
.ends other
