PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
JOBS ?= 2
export PDK_ROOT PDK

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PARAMS = sizing/params.tcl
TEST_CELLS = tg_pair_test tg_pair_small_test guard_ring_test mim_array_test
GDS = $(TEST_CELLS:%=build/gds/%.gds)
BLOCKS = build/gds/summer.gds
NETLISTS = $(TEST_CELLS:%=build/spice/%.spice) build/spice/summer.spice
SUMMER_SWITCHES = s1_in s1_bot s2_in s2_bot s1_sum s2_sum s3_sum
PRIMITIVES = primitives/draw.tcl primitives/guard_ring.tcl primitives/tg_pair.tcl primitives/mim_array.tcl primitives/build.tcl

.PHONY: all layouts netlists lef extracted sizing devices ron mim-cap phasegen phasegen-icarus first-look first-look-extracted cpar cap-table settle-accuracy solver-check coef-tt symbol verilog-a datasheet datasheet-doc check-layout loop signoff test clean

all: layouts netlists

sizing:
	tclsh sizing/sizing.tcl

devices:
	tclsh sizing/devchar.tcl

layouts: $(GDS) $(BLOCKS)

netlists: $(NETLISTS)

build/gds/%.gds: $(PRIMITIVES) $(PARAMS)
	@mkdir -p build/gds build/log
	ZARPS_CELL=$* $(MAGIC) primitives/build.tcl < /dev/null > build/log/$*.magic.log 2>&1 \
		|| { tail -n 20 build/log/$*.magic.log; exit 1; }

build/gds/summer.gds: blocks/summer/summer.tcl

lef: build/lef/summer.lef

build/lef/summer.lef: build/gds/summer.gds views/lef.tcl signoff/summer.toml
	@mkdir -p build/lef build/log
	$(MAGIC) views/lef.tcl < /dev/null > build/log/summer.lef.magic.log 2>&1 \
		|| { tail -n 20 build/log/summer.lef.magic.log; exit 1; }

build/spice/tg_pair_test.spice: primitives/tg_pair.spice primitives/tg_pair_test.spice primitives/netlist.tcl primitives/tg_pair.tcl $(PARAMS)
	tclsh primitives/netlist.tcl -params $(PARAMS) -out $@ primitives/tg_pair.spice=s1_sum primitives/tg_pair_test.spice=s1_sum

build/spice/tg_pair_small_test.spice: primitives/tg_pair.spice primitives/tg_pair_test.spice primitives/netlist.tcl primitives/tg_pair.tcl $(PARAMS)
	tclsh primitives/netlist.tcl -params $(PARAMS) -out $@ primitives/tg_pair.spice=s2_in primitives/tg_pair_test.spice=s2_in=tg_pair_small_test

build/spice/mim_array_test.spice: primitives/mim_array.spice primitives/mim_array_test.spice primitives/netlist.tcl $(PARAMS)
	tclsh primitives/netlist.tcl -params $(PARAMS) -out $@ primitives/mim_array.spice primitives/mim_array_test.spice

build/spice/summer.spice: blocks/summer/summer.spice primitives/mim_array.spice primitives/tg_pair.spice primitives/netlist.tcl primitives/tg_pair.tcl $(PARAMS)
	tclsh primitives/netlist.tcl -params $(PARAMS) -out $@ blocks/summer/summer.spice primitives/mim_array.spice \
		$(SUMMER_SWITCHES:%=primitives/tg_pair.spice=%)

build/spice/guard_ring_test.spice: primitives/guard_ring.spice primitives/netlist.tcl $(PARAMS)
	tclsh primitives/netlist.tcl -params $(PARAMS) -out $@ primitives/guard_ring.spice

extracted: layouts netlists
	signoff extract signoff/summer.toml $(TEST_CELLS) summer

ron: extracted
	tclsh benches/ron_tg.tcl

mim-cap: extracted
	tclsh benches/mim_cap.tcl

phasegen:
	tclsh benches/phasegen.tcl

phasegen-icarus:
	tclsh models/phasegen_icarus.tcl -dir build/phasegen_icarus

first-look: netlists
	tclsh benches/first_look.tcl

first-look-extracted: extracted
	tclsh benches/first_look.tcl -netlist build/extracted/summer.spice -dir build/first_look_extracted

cpar: extracted
	tclsh benches/cpar.tcl

FIRST_LOOK_CORNERS = tt ss_high_3v0_m40 ss_high_3v0_125 ff_low_3v6_m40 ff_low_3v6_125 sf_3v0_125 fs_3v6_m40 ss_low_3v0_m40

.PHONY: first-look-corners

first-look-corners: $(FIRST_LOOK_CORNERS:%=first-look-corner-%)
	tclsh benches/first_look_corners.tcl -dir build/first_look_corners -corners "$(FIRST_LOOK_CORNERS)" \
		> build/first_look_corners/summary.txt; status=$$?; cat build/first_look_corners/summary.txt; exit $$status

# a corner that fails its bars still leaves its runs, which the summary judges
first-look-corner-%: extracted
	rm -rf build/first_look_corners/$*
	mkdir -p build/first_look_corners/$*
	tclsh benches/first_look.tcl -netlist build/extracted/summer.spice -corner $* -ideal yes -dir build/first_look_corners/$* \
		> build/first_look_corners/$*/first_look.txt 2>&1; echo "$*: $$(tail -n 1 build/first_look_corners/$*/first_look.txt)"

CROSSINGS = ss_low_3v0_m40 ss_low_3v0_125 ss_low_3v6_m40 ss_low_3v6_125 ff_high_3v0_m40 ff_high_3v0_125 ff_high_3v6_m40 ff_high_3v6_125

.PHONY: crossings

# the coef bench where transistors and passives are at opposite corners, outside make test
crossings: $(CROSSINGS:%=crossing-%)
	@for corner in $(CROSSINGS); do echo "$$corner: $$(tr '\n' ' ' < build/crossings/$$corner/coef.txt)"; done

crossing-%: extracted
	rm -rf build/crossings/$*
	mkdir -p build/crossings/$*
	tclsh benches/coef.tcl -netlist build/extracted/summer.spice -corner $* -dir build/crossings/$*/run \
		> build/crossings/$*/coef.txt 2>&1 || true

# the 1.5 us reference of the settle bench against a 3 us run, at the slow cold corner
settle-accuracy: extracted
	tclsh benches/settle.tcl -netlist build/extracted/summer.spice -corner ss_high_3v0_m40 -accuracy yes -dir build/settle_accuracy

cap-table: extracted
	tclsh benches/cap_table.tcl -netlist build/extracted/summer.spice -dir build/cap_table -sizing yes -inputs sizing/inputs.tcl

solver-check: extracted
	tclsh benches/solver_check.tcl

# the coef bench on the extracted summer at tt with its loop figures, which the hand-over views are compared with
coef-tt: extracted
	rm -rf build/coef_tt
	mkdir -p build/coef_tt
	tclsh benches/coef.tcl -netlist build/extracted/summer.spice -corner tt -dir build/coef_tt/run > build/coef_tt/coef.txt \
		|| { cat build/coef_tt/coef.txt; exit 1; }
	cat build/coef_tt/coef.txt

# the xschem symbol in its testbench against the coef bench's a_in at tt
symbol: coef-tt
	tclsh benches/symbol.tcl -dir build/symbol -reference build/coef_tt/coef.txt

# the Verilog-A model compiled with OpenVAF and run through the coef bench against coef-tt
verilog-a: coef-tt
	rm -f build/va/summer.osdi
	mkdir -p build/va
	openvaf views/summer.va -o build/va/summer.osdi
	tclsh benches/verilog_a.tcl -osdi build/va/summer.osdi -reference build/coef_tt/coef.txt -dir build/va/run

# the datasheet from this work tree's last sign-off, and the committed one from the CI run in the fixture
DATASHEET_RUN ?= signoff run in this work tree on commit $(shell git rev-parse --short HEAD)
DATASHEET_FIXTURE = tests/fixtures/signoff_a1fd67d
DATASHEET_FIXTURE_RUN = signoff run in CI on commit a1fd67d

# $(1) the folder of table.md and values.csv, $(2) the run's name, $(3) the output folder
define write-datasheet
	rm -rf $(3)
	mkdir -p $(3)
	klayout -zz -r views/layout_picture.py -rd gds=build/gds/summer.gds -rd out=$(3)/summer_layout.png
	tclsh views/datasheet.tcl -table $(1)/table.md -values $(1)/values.csv -run "$(2)" -out $(3)
endef

datasheet: layouts
	$(call write-datasheet,build/signoff/summer/spec,$(DATASHEET_RUN),build/datasheet)

datasheet-doc: layouts
	$(call write-datasheet,$(DATASHEET_FIXTURE),$(DATASHEET_FIXTURE_RUN),build/datasheet_doc)
	cp build/datasheet_doc/datasheet.md build/datasheet_doc/summer_layout.png build/datasheet_doc/summer_coefficients.png doc/

# the loop model's unit tests, its NTF against the hand values among them
loop:
	cd loop && python3 -B -m unittest test_ciff2

check-layout: layouts
	$${PYTHON_EXE:-python3} checks/layout_presence.py $(GDS) $(BLOCKS)

signoff: layouts netlists lef
	signoff run signoff/summer.toml

test: extracted
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory check-layout ron mim-cap phasegen phasegen-icarus first-look
	$(MAKE) --no-print-directory -j$(JOBS) first-look-corners
	$(MAKE) --no-print-directory cap-table settle-accuracy symbol verilog-a loop signoff
	$(MAKE) --no-print-directory datasheet

clean:
	rm -rf build
