CELLS := axtune_einvn_1 axtune_mux2_1 axtune_ebufn_2 axtune_mux4_1 axtune_einvp_1 axtune_mux2i_1 axtune_mux2_2 axtune_ebufn_1 axtune_ebufn_4 axtune_tap_1 axtune_fill_1 axtune_fill_2
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STAGE := python3 flow/stage.py
# The steps that a cell's plan and layout come from, and those that its
# Liberty and measurement add.
GENERATOR := $(addprefix axtune/,template.tcl netlist.tcl euler.tcl order.tcl channel.tcl arrange.tcl draw.tcl views.tcl magic.tcl axtune.tcl)
CHARACTERISER := $(GENERATOR) axtune/function.tcl axtune/characterise.tcl

# xschem exits without a netlist when HOME has no .xschem folder.
export HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

.PHONY: all cells slice measure corners datasheets size unit check pin-access test signoff disagreement update clean
.DELETE_ON_ERROR:
# Each stage runs its own jobs (AXTUNE_JOBS), and two stages run by make -j
# would rebuild the same cell at once and collide in xschem and signoff
# extract, so targets are made one at a time.
.NOTPARALLEL:

CORNERS := tt_025C_1v80 ss_100C_1v60
LOGIC_CELLS := axtune_einvn_1 axtune_mux2_1 axtune_ebufn_2 axtune_mux4_1 axtune_einvp_1 axtune_mux2i_1 axtune_mux2_2 axtune_ebufn_1 axtune_ebufn_4
TYPICAL := tt_025C_1v80

all: cells characterise slice measure datasheets


cells:
	@$(STAGE) cells $(MAKE) --no-print-directory build-cells

.PHONY: build-cells
build-cells: $(foreach cell,$(CELLS),build/mag/$(cell).mag build/lef/$(cell).lef) build/lef/axtune_bit.lef

# A pattern rule substitutes only the first %, so each cell gets its own rules.
define cell_rules
# xschem takes the port order of the subcircuit from the symbol beside the
# schematic, so the netlist depends on both.
build/spice/$(1).spice: cells/$(1)/$(1).sch $(wildcard cells/$(1)/$(1).sym)
	@mkdir -p $$(HOME)/.xschem build/spice
	xschem -n -s -q -x --rcfile $$(XSCHEMRC) --tcl 'set top_is_subckt 1; set lvs_netlist 1' -o build/spice -N $(1).spice $$< > build/spice/$(1).xschem.log 2>&1
	@test -s $$@ || { cat build/spice/$(1).xschem.log; echo "xschem wrote no netlist for $(1)"; exit 1; }

build/plan/$(1).plan: build/spice/$(1).spice cells/$(1)/cell.tcl $$(GENERATOR)
	@mkdir -p build/plan
	tclsh axtune/axtune.tcl plan $(1) $$< $$@ > build/plan/$(1).report
	@cat build/plan/$(1).report

build/mag/$(1).mag build/lef/$(1).lef &: build/plan/$(1).plan
	@mkdir -p build/mag build/lef
	AXTUNE_CELL=$(1) magic -dnull -noconsole -rcfile $$(MAGICRC) axtune/magic.tcl > build/mag/$(1).magic.log 2>&1 || { cat build/mag/$(1).magic.log; exit 1; }
	@test -s build/mag/$(1).mag && test -s build/lef/$(1).lef
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

build/lef/axtune_bit.lef: axtune/template.tcl axtune/views.tcl
	@mkdir -p build/lef
	tclsh axtune/site.tcl $@

# CHARACTERISATION
# signoff extract writes the netlists that the arcs check simulates again, so
# the Liberty is made from the very same netlists.
characterise:
	@$(STAGE) characterise $(MAKE) --no-print-directory build-characterise

.PHONY: characterise build-characterise
build-characterise: $(foreach corner,$(CORNERS),build/lib/axtune__$(corner).lib) \
	$(foreach cell,$(CELLS),build/verilog/$(cell).v)

build/extracted/stamp: $(foreach cell,$(CELLS),build/mag/$(cell).mag build/spice/$(cell).spice) signoff/axtune.toml
	@mkdir -p build/extracted
	signoff extract signoff/axtune.toml $(LOGIC_CELLS) > build/extracted/extract.log 2>&1 || { cat build/extracted/extract.log; exit 1; }
	@touch $@

build/lib/axtune__%.lib: build/extracted/stamp $(foreach cell,$(LOGIC_CELLS),cells/$(cell)/cell.tcl build/lef/$(cell).lef) $(CHARACTERISER)
	@mkdir -p build/lib
	tclsh axtune/axtune.tcl characterise $* $@ $(LOGIC_CELLS)

build/verilog/%.v: build/lib/axtune__$(TYPICAL).lib cells/%/cell.tcl
	@mkdir -p build/verilog
	tclsh axtune/axtune.tcl verilog $* $< $@

# MEASUREMENT
# Each logic cell and its hd neighbour, both from signoff extract, at both
# corners, to the definitions of the specification's rows.
NEIGHBOURS := $(patsubst axtune_%,sky130_fd_sc_hd__%,$(LOGIC_CELLS))

# make measure also holds each sized cell's committed chosen point against
# its sizing record, within 2 %.
measure:
	@$(STAGE) measure $(MAKE) --no-print-directory build-measure sizing-agreement

.PHONY: build-measure sizing-agreement
build-measure: $(foreach cell,$(LOGIC_CELLS),build/measure/$(cell).csv)

sizing-agreement: build-measure
	tclsh axtune/axtune.tcl sizing-agreement build/measure $(LOGIC_CELLS)

build/extracted/neighbours.stamp: signoff/axtune.toml
	@mkdir -p build/extracted
	signoff extract signoff/axtune.toml $(NEIGHBOURS) > build/extracted/neighbours.log 2>&1 || { cat build/extracted/neighbours.log; exit 1; }
	@touch $@

$(foreach cell,$(LOGIC_CELLS),build/measure/$(cell).csv build/measure/$(cell)_arcs.csv) &: build/extracted/stamp build/extracted/neighbours.stamp \
		$(foreach cell,$(LOGIC_CELLS),cells/$(cell)/cell.tcl build/lef/$(cell).lef) $(CHARACTERISER) axtune/measure.tcl
	@mkdir -p build/measure
	tclsh axtune/axtune.tcl measure build/measure $(LOGIC_CELLS)

# CORNERS
# make corners characterises every logic cell and measures it beside its hd
# neighbour at two corners that the specification leaves out, into build/
# only. It is never part of make test, and nothing of it is signed off.
EXTRA_CORNERS := ff_n40C_1v95 tt_125C_1v80

corners:
	@$(STAGE) corners $(MAKE) --no-print-directory build-corners

.PHONY: build-corners
build-corners: $(foreach corner,$(EXTRA_CORNERS),build/lib/axtune__$(corner).lib) \
		$(foreach cell,$(LOGIC_CELLS),build/measure/corners/$(cell).csv)
	tclsh tests/all.tcl 'corners/*.test'

$(foreach cell,$(LOGIC_CELLS),build/measure/corners/$(cell).csv build/measure/corners/$(cell)_arcs.csv) &: build/extracted/stamp \
		build/extracted/neighbours.stamp $(foreach cell,$(LOGIC_CELLS),cells/$(cell)/cell.tcl build/lef/$(cell).lef) \
		$(CHARACTERISER) axtune/measure.tcl
	@mkdir -p build/measure/corners
	tclsh axtune/axtune.tcl measure -corners "$(EXTRA_CORNERS)" build/measure/corners $(LOGIC_CELLS)

# DATASHEETS
# One page and one plot per logic cell from make measure, both Liberty files
# and the committed sizing record.
datasheets:
	@$(STAGE) datasheets $(MAKE) --no-print-directory build-datasheets

.PHONY: build-datasheets
build-datasheets: $(foreach cell,$(LOGIC_CELLS),build/datasheets/$(cell).md)

build/datasheets/%.md: build/measure/%.csv build/measure/%_arcs.csv $(foreach corner,$(CORNERS),build/lib/axtune__$(corner).lib) \
		cells/%/sizing.csv cells/%/cell.tcl axtune/datasheet.tcl axtune/measure.tcl axtune/size.tcl
	@mkdir -p build/datasheets
	tclsh axtune/axtune.tcl datasheet $* build/measure build/lib build/datasheets

# SIZING
# make size CELL=axtune_einvn_1 re-sizes one cell on its extracted layout. It
# is never part of make test, and it needs make measure for the hd figures.
build/size/devices.csv: axtune/size.tcl axtune/characterise.tcl axtune/template.tcl
	@mkdir -p build/size
	tclsh axtune/axtune.tcl size-map $@.part build/size/map
	mv $@.part $@

size: build/size/devices.csv build-measure
	@test -n "$(CELL)" || { echo "make size needs CELL=axtune_..."; exit 1; }
	@$(STAGE) size-$(CELL) tclsh axtune/axtune.tcl size $(CELL)

# BUS SLICE
# The placement writes each slice's netlist and the DEF of the block, its
# slices side by side, in the placed order and in the listed order, which is
# routed too for the comparison in the report.
BLOCK := bus_block
SLICES := bus4_16 bus2_16
SLICE_LEF := build/lef/axtune_bit.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef)
SLICE_MODELS := $(foreach cell,$(LOGIC_CELLS),build/verilog/$(cell).v)
TECHNOLOGY_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

slice:
	@$(STAGE) slice $(MAKE) --no-print-directory build-slice

.PHONY: build-slice
build-slice: build/slice/$(BLOCK).odb build/slice/$(BLOCK).gds $(foreach slice,$(SLICES),build/slice/$(slice).simulation.log) \
	build/slice/$(BLOCK).report

build/gds/%.gds: build/mag/%.mag flow/cell_gds.tcl
	@mkdir -p build/gds
	AXTUNE_CELL=$* AXTUNE_GDS_FOLDER=build/gds magic -dnull -noconsole -rcfile $(MAGICRC) flow/cell_gds.tcl > build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	@test -s $@

build/slice/$(BLOCK).def build/slice/listed/$(BLOCK).def build/slice/$(BLOCK).place $(foreach slice,$(SLICES),build/slice/$(slice).v) &: \
		slices/block.tcl $(foreach slice,$(SLICES),slices/$(slice)/slice.tcl) $(SLICE_LEF) axtune/place.tcl axtune/def.tcl \
		axtune/axtune.tcl axtune/template.tcl $(foreach cell,$(CELLS),cells/$(cell)/cell.tcl)
	@rm -rf build/slice && mkdir -p build/slice/listed
	tclsh axtune/axtune.tcl block slices/block.tcl build/lef build/slice

# A pattern rule substitutes only the first %, so each slice gets its own rule.
define simulation_rule
build/slice/$(1).simulation.log: build/slice/$(1).v slices/$(1)/$(1)_test.v flow/simulate.tcl $$(SLICE_MODELS)
	tclsh flow/simulate.tcl $(1)_test $$@ slices/$(1)/$(1)_test.v build/slice/$(1).v $$(SLICE_MODELS)
endef
$(foreach slice,$(SLICES),$(eval $(call simulation_rule,$(slice))))

# Each route writes its database, routed DEF and DRC report in its folder.
build/slice/%/$(BLOCK).odb: build/slice/%/$(BLOCK).def flow/slice.tcl flow/landing.tcl $(SLICE_LEF)
	@$(STAGE) route-$* sh -c 'AXTUNE_SLICE_DEF=$< AXTUNE_SLICE_RUN=build/slice/$* AXTUNE_SLICE_LEF="$(SLICE_LEF)" \
		openroad -no_init -threads 1 -exit flow/slice.tcl > build/slice/$*/openroad.log 2>&1' \
		|| { tail -30 build/slice/$*/openroad.log; exit 1; }

build/slice/placed/$(BLOCK).def: build/slice/$(BLOCK).def
	@mkdir -p build/slice/placed
	cp $< $@

build/slice/$(BLOCK).odb: build/slice/placed/$(BLOCK).odb
	cp $< $@

build/slice/$(BLOCK).gds: build/slice/placed/$(BLOCK).odb $(foreach cell,$(CELLS),build/gds/$(cell).gds) flow/slice_gds.py
	$(PYTHON_EXE) flow/slice_gds.py build/slice/placed/$(BLOCK).routed.def $@ build/gds $(TECHNOLOGY_LEF) $(SLICE_LEF)

build/slice/$(BLOCK).report: build/slice/placed/$(BLOCK).odb build/slice/listed/$(BLOCK).odb axtune/place.tcl axtune/def.tcl axtune/axtune.tcl
	tclsh axtune/axtune.tcl block-report slices/block.tcl build/lef build/slice/placed build/slice/listed $@
	@cat $@

unit:
	@$(STAGE) unit tclsh tests/all.tcl

# The detailed router's pin access on every row cell, in R0 and MX.
PIN_ACCESS_LEF := build/lef/axtune_bit.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef)

pin-access:
	@$(STAGE) pin-access $(MAKE) --no-print-directory run-pin-access

.PHONY: run-pin-access
run-pin-access: build-cells
	@rm -rf build/pin_access && mkdir -p build/pin_access
	@AXTUNE_PIN_ACCESS_RUN=build/pin_access AXTUNE_PIN_ACCESS_LEF="$(PIN_ACCESS_LEF)" \
		openroad -no_init -threads 1 -exit flow/pin_access.tcl > build/pin_access/openroad.log 2>&1; \
		status=$$?; \
		if [ -s build/pin_access/report.txt ]; then cat build/pin_access/report.txt; \
		else tail -20 build/pin_access/openroad.log; echo "pin access: no report"; status=1; fi; \
		exit $$status

signoff:
	@$(STAGE) signoff signoff run signoff/axtune.toml

# The disagreement between make measure's delay ratios and the decks', from
# the spec values of the last signoff run.
disagreement:
	tclsh axtune/axtune.tcl disagreement build/signoff/axtune/spec/values.csv build/measure build/measure/disagreement.report $(LOGIC_CELLS)

# Own checks of the built views that signoff does not simulate again.
check:
	@$(STAGE) check $(MAKE) --no-print-directory build-check

.PHONY: build-check
build-check: build/size/devices.csv
	tclsh tests/all.tcl 'built/*.test'

test:
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory all
	@$(MAKE) --no-print-directory check
	@$(MAKE) --no-print-directory pin-access
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory disagreement

# Copies the built views over the committed ones after a change to the generator.
update: all
	cp $(foreach cell,$(CELLS),build/mag/$(cell).mag) mag/
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) build/lef/axtune_bit.lef lef/
	@mkdir -p lib verilog
	cp $(foreach corner,$(CORNERS),build/lib/axtune__$(corner).lib) lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/
	for slice in $(SLICES); do cp build/slice/$$slice.v slices/$$slice/ || exit 1; done
	@mkdir -p datasheets
	cp $(foreach cell,$(LOGIC_CELLS),build/datasheets/$(cell).md build/datasheets/$(cell).svg) datasheets/

clean:
	rm -rf build
