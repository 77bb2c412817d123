# zarps

zarps is a fully differential, passive and attenuationless summer for the
summing node of a 3.3 V discrete-time delta-sigma modulator on SKY130
(sky130A), together with the layout primitives it is built from. Three
differential inputs, the modulator input and the two integrator outputs, are
sampled bidirectionally on matched MiM capacitors (cap_mim_m3_1) and added by
charge sharing with coefficients 1, 0.25 and 0.25. The switches are thick-oxide
nfet_g5v0d10v5 and pfet_g5v0d10v5 devices, and the block is clocked at 2.5 MHz
for battery-powered sensors.

## Commands

| command | what it does |
|---|---|
| `make signoff` | builds every layout and netlist from source into build/ and runs `signoff run signoff/summer.toml` |
| `make test` | builds the same, runs the project's own tests (`tclsh tests/all.tcl`), the layout check, the one-point comparisons, the first look, the symbol's testbench and Verilog-A model against the coef bench at tt and the loop model's unit tests, then the same sign-off, and writes the datasheet from that sign-off into build/datasheet/ |
| `make sizing` | reruns the hand sizing, which rewrites sizing/params.tcl |
| `make devices` | reruns the single-device characterisation, which rewrites sizing/devices.tcl |
| `make ron` | compares the on-resistance of the extracted tg_pair with the hand figure |
| `make mim-cap` | compares the capacitance of the extracted MiM array with the hand figure |
| `make phasegen` | runs the phase generator alone for three periods and compares its eight edges and levels with its settings |
| `make phasegen-icarus` | runs the behavioural Verilog model of the phase generator in Icarus for a fixed list of settings, both sides of each boundary among them, and compares it with the ngspice generator's edges and refusals |
| `make first-look` | drives the summer schematic through three cycles at tt, each path at +0.5 V and -0.5 V, and compares both read points with the hand figures |
| `make first-look-extracted` | the same on the extracted summer (about 1.5 minutes) |
| `make first-look-corners` | the extracted first look at eight corners, with the process, resistor and capacitor corners set as signoff sets them, each coefficient held within 0.5 % of 1, 0.25 and 0.25 at tt and within 2 % elsewhere (`-j` runs the corners side by side) |
| `make cap-table` | tabulates the capacitance of every island and top-plate net of the extracted summer, evaluates equation 5 from it and compares the result with the coef bench at tt |
| `make settle-accuracy` | runs the settle bench's 1.5 us reference against a 3 us run at ss, 3.0 V, -40 C, and fails where they differ by more than 0.01 % |
| `make crossings` | runs the coef bench where transistors and passives sit at opposite corners (ss with low and ff with high resistors and capacitors, 3.0 V and 3.6 V, -40 C and 125 C), outside make test (`-j` runs them side by side) |
| `make cpar` | measures the island capacitance Cpar of the extracted summer |
| `make solver-check` | times the input path of the extracted first look with the default solver at a 0.1 ns step and with KLU at a 1 ns step, and compares their a_in (about 4 minutes, outside make test) |
| `make check-layout` | checks with KLayout's Python module that every dummy ring is complete and every guard ring closed, tied and contacted, each side with as many licon and mcon cuts as its length holds |
| `make coef-tt` | runs the coef bench on the extracted summer at tt, with its loop figures, the figures that the symbol's testbench and the Verilog-A model are compared with |
| `make symbol` | netlists views/summer_tb.sch, which uses the symbol views/summer.sym, with xschem in batch mode, simulates it on the extracted summer at tt and holds its a_in within 0.1 % of `make coef-tt` |
| `make lef` | writes the LEF abstract of the built summer with Magic into build/lef/, which signoff compares with views/summer.lef |
| `make verilog-a` | compiles views/summer.va with OpenVAF and runs the coef bench on it, each coefficient within 0.2 % of `make coef-tt` |
| `make loop` | runs the loop model's unit tests, among them its NTF against the hand values and the SQNR change for a 3 % coefficient error |
| `make datasheet` | writes the datasheet from the last sign-off in build/signoff/summer/spec/ into build/datasheet/, with the KLayout picture of the layout and the gnuplot plot of the coefficients |
| `make datasheet-doc` | rewrites doc/datasheet.md and its pictures from the sign-off run kept in tests/fixtures/signoff_a1fd67d/ |

The sign-off is the `signoff` command installed on the machine (`signoff help`
describes it). It runs the project's coef, settle, power and noise benches
(benches/coef.tcl, benches/settle.tcl, benches/power.tcl, benches/noise.tcl) on the extracted
summer at every corner of the specification, the coef bench feeding its coefficients to the loop
model through benches/loop.tcl at the corners, and plants the faults listed in
signoff/summer.toml in copies of the project. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints.

## Tools

| tool | use |
|---|---|
| signoff | sign-off: DRC, LVS, extraction and the specification's benches |
| Magic 8.3 | layout generators (Tcl) with the kit's sky130 device generators, extraction |
| Netgen | LVS, run by signoff |
| KLayout | the kit's DRC deck, run by signoff, the layout presence check (its Python module, in $PYTHON_EXE or python3) and the picture of the layout in the datasheet |
| ngspice 45 with XSPICE | benches and device characterisation; the extracted summer runs with the KLU solver (`.options klu`), and the phase generator is built from XSPICE digital models |
| Icarus Verilog 13 (iverilog, vvp) | the behavioural model of the phase generator, and nothing else |
| OpenVAF | compiles the Verilog-A model of the summer to an OSDI library for ngspice |
| xschem | the symbol of the summer and the testbench schematic that uses it, netlisted in batch mode |
| gnuplot (Debian's gnuplot-nox, which CI installs) | the plot of the coefficients over the corners in the datasheet |
| tclsh 8.6 with tcltest | hand sizing, netlister and tests |
| Python 3 with numpy (CI installs numpy with pip where python3 lacks it) | the loop model and its unit tests |
| make | builds |

The process kit is sky130A under $PDK_ROOT (default /opt/pdk), with the
model library libs.tech/combined/sky130.lib.spice and Magic's technology
files from libs.tech/magic. Build output goes to build/ and is never
committed.

## Layout of the repository

| folder | content |
|---|---|
| sizing/ | hand sizing (sizing.tcl), its inputs, the device characterisation and the generated parameter files |
| primitives/ | tg_pair, guard_ring and mim_array generators in Magic Tcl, their SPICE templates and the netlister |
| checks/ | layout presence check, a Python script that reads the GDS into KLayout's database |
| blocks/summer/ | the summer's layout generator and schematic template, with its phase drivers |
| models/ | the phase generator: its XSPICE subcircuit, the Tcl that checks its settings and writes it, and its Verilog model with the Icarus testbench |
| benches/ | ngspice decks and the Tcl that runs and judges them |
| loop/ | the behavioural modulator loop in Python with numpy, its unit tests and their cases |
| signoff/ | summer.toml, the locked summer.limits.toml and the list of open items |
| tests/ | tcltest suites, the runner all.tcl, cases/, fixtures/, faults/ and the list of known misses |
| views/ | hand-over views of the summer (xschem symbol and testbench, LEF abstract, Verilog-A model) and the scripts that write the LEF and the datasheet |
| doc/ | the datasheet (generated), design review table and reports |

sizing/params.tcl, sizing/devices.tcl, models/phasegen.spice, views/summer.lef and doc/datasheet.md with its two
pictures are generated files, committed with their generators. The layout generators and the netlister read the same
parameter file, so LVS holds the schematic and the layout to one set of
sizes.
