# Kadelo: `make` builds every view of every cell, `make test` runs the tests and signoff.

PYTHON ?= python3.11
VENV := .venv
HDL21_VENV := .venv-hdl21
PY := $(VENV)/bin/python
HDL21_PY := $(HDL21_VENV)/bin/python
RING_LVS_WORKERS ?= 2
# the characteriser's pool; empty gives one worker for each core
CHARACTERISE_WORKERS ?=
PULSE_PATH_WORKERS ?= 2

# a cell is drawn once it has a stick; cells with a netlist only are sized by the path study
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/stick.yaml))))
CDL := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kadelo_site.lef
LOGIC := $(wildcard cells/*/logic.yaml)

GENERATOR := kadelo/__init__.py kadelo/template.py kadelo/cdl.py kadelo/stick.py kadelo/layout.py

.PHONY: all block cdl gds lef extract lib verilog bench-cells codeorder datasheets kit-comparison views test unit signoff corners probe area ring-lvs rings pulse-path pulse-report pictures clean
.DELETE_ON_ERROR:

all: cdl gds lef lib verilog datasheets bench-cells

cdl: $(CDL)
gds: $(GDS)
lef: $(LEF)

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(HDL21_VENV)/.installed: requirements-hdl21.txt
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

build/cdl/%.cdl: cells/%/netlist.py kadelo/netlist.py kadelo/devices.py $(HDL21_VENV)/.installed
	$(HDL21_PY) -m kadelo.netlist $* $@

build/gds/%.gds: build/cdl/%.cdl cells/%/stick.yaml $(GENERATOR) $(VENV)/.installed
	$(PY) -m kadelo.layout $* build/cdl/$*.cdl $@

build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl kadelo/lef.py $(VENV)/.installed
	$(PY) -m kadelo.lef $* $@ --gds build/gds/$*.gds --cdl build/cdl/$*.cdl

build/lef/kadelo_site.lef: kadelo/lef.py kadelo/template.py $(VENV)/.installed
	$(PY) -m kadelo.lef site $@

# the netlists that signoff extract writes are the ones that Liberty is characterised on
build/extracted.stamp: $(CDL) $(GDS) signoff/kadelo.toml
	signoff extract signoff/kadelo.toml $(CELLS)
	touch $@

extract: build/extracted.stamp

# Liberty at the six CI corners, and the Verilog models from the typical one
build/lib.stamp: build/extracted.stamp $(LEF) $(LOGIC) signoff/kadelo.limits.toml kadelo/__init__.py \
		kadelo/spice.py kadelo/characterise.py kadelo/liberty.py $(VENV)/.installed
	$(PY) -m kadelo.characterise $(if $(CHARACTERISE_WORKERS),--workers $(CHARACTERISE_WORKERS))
	touch $@

build/verilog.stamp: build/lib.stamp kadelo/verilog.py kadelo/liberty.py
	$(PY) -m kadelo.verilog
	touch $@

lib: build/lib.stamp
verilog: build/verilog.stamp

# the order of DLYP_X1's codes in every Liberty file, and its Verilog model against the typical one
build/reports/codeorder.md: build/verilog.stamp kadelo/codeorder.py kadelo/verilog.py kadelo/liberty.py $(VENV)/.installed
	$(PY) -m kadelo.codeorder

codeorder: build/reports/codeorder.md

DATASHEETS := build/datasheets/DLYP_X1.md

build/datasheets/%.md: build/lib.stamp build/lef/%.lef signoff/kadelo.limits.toml kadelo/datasheet.py \
		kadelo/codeorder.py kadelo/verilog.py kadelo/liberty.py kadelo/characterise.py kadelo/lef.py kadelo/template.py \
		reports/pulse.md kadelo/pulsereport.py kadelo/pulsepath.py kadelo/spice.py $(VENV)/.installed
	$(PY) -m kadelo.datasheet $*

datasheets: $(DATASHEETS)

# INV_X1 and NAND2_X1 beside the kit's inverter and NAND2 at the typical corner,
# with its own ngspice runs in build/kitcompare/
build/reports/kit_comparison.md: build/lib.stamp build/lef/INV_X1.lef build/lef/NAND2_X1.lef kadelo/kitcompare.py \
		kadelo/liberty.py kadelo/spice.py kadelo/characterise.py kadelo/lef.py $(VENV)/.installed
	$(PY) -m kadelo.kitcompare

kit-comparison: build/reports/kit_comparison.md

# schematic stand-ins for the path cells that the benches load the chain with and that are
# not drawn yet, with the path study's driver
build/benches/cells.sp: kadelo/benchcells.py kadelo/pulsepath.py kadelo/netlist.py kadelo/cdl.py kadelo/devices.py \
		$(wildcard cells/*/netlist.py cells/*/stick.yaml) $(wildcard studies/pulse_path/cells/*/netlist.py) \
		$(HDL21_VENV)/.installed
	$(HDL21_PY) -m kadelo.benchcells $@

bench-cells: build/benches/cells.sp

doc/pictures/%.png: build/gds/%.gds kadelo/picture.py $(VENV)/.installed
	$(PY) -m kadelo.picture $* $< $@

pictures: doc/pictures/INV_X1.png doc/pictures/NAND2_X1.png doc/pictures/DLYP_X1.png doc/pictures/NAND2_X2.png

build/probe/template_probe.md: $(GENERATOR) kadelo/probe.py $(VENV)/.installed
	$(PY) -m kadelo.probe

probe: build/probe/template_probe.md

build/reports/area.md: $(GDS) kadelo/area.py kadelo/template.py $(VENV)/.installed
	$(PY) -m kadelo.area

area: build/reports/area.md

# the kit's KLayout LVS on every cell, bulk terminals included, in build/ring_lvs/CELL/;
# it fails on a mismatch, because signoff can't judge the row ring_lvs yet (signoff/pending)
build/ring_lvs.passed: $(CDL) $(GDS) kadelo/__init__.py kadelo/ringlvs.py kadelo/cdl.py $(VENV)/.installed
	$(PY) -m kadelo.ringlvs --workers $(RING_LVS_WORKERS) --strict
	touch $@

ring-lvs: build/ring_lvs.passed

# the project rule deck on every cell, every abutted pair and the routed block, in build/rings/;
# it fails on a violation, because signoff can't judge the row ring_rules yet (signoff/pending)
build/rings.passed: $(GDS) build/block/6_final.odb rules/rings.drc kadelo/__init__.py kadelo/rings.py kadelo/rdb.py \
		kadelo/layout.py kadelo/template.py $(VENV)/.installed
	$(PY) -m kadelo.rings --strict --layout build/block/6_final.gds pe_edge 3
	touch $@

rings: build/rings.passed

# the pe_edge block through OpenROAD-flow-scripts, on a platform assembled in build/block/platform
# from the kit's technology LEF and the library's views; the flow's own files are in build/block/flow
FLOW_HOME ?= /opt/orfs/flow
BLOCK_SOURCES := block/pe_edge.v block/pe_edge.sdc block/config.mk block/dont_touch.tcl

build/block/platform.stamp: $(LEF) $(GDS) build/lib.stamp kadelo/platform.py kadelo/template.py \
		$(wildcard block/platform/*) $(VENV)/.installed
	$(PY) -m kadelo.platform build/block/platform
	touch $@

build/block/6_final.odb: build/block/platform.stamp $(BLOCK_SOURCES)
	rm -rf build/block/flow
	mkdir -p build/block/flow
	cd build/block/flow && env KADELO_ROOT=$(CURDIR) PLATFORM_DIR=$(CURDIR)/build/block/platform WORK_HOME=. \
		$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk > flow.log 2>&1 \
		|| { tail -40 flow.log; exit 1; }
	cp build/block/flow/results/kadelo/pe_edge/base/6_final.gds build/block/6_final.gds
	cp build/block/flow/results/kadelo/pe_edge/base/6_final.odb $@

build/reports/block.md: build/block/6_final.odb kadelo/block.py kadelo/area.py $(VENV)/.installed
	$(PY) -m kadelo.block

# the routed wires' parasitics from OpenRCX, which the pulse bench's wire loads are held to
build/block/6_final.spef: build/block/6_final.odb block/extract.tcl
	env ODB=build/block/6_final.odb SPEF=$@.tmp openroad -no_init -threads 1 -exit block/extract.tcl \
		> build/block/extract.log 2>&1 || { tail -20 build/block/extract.log; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

block: build/block/6_final.odb build/reports/block.md build/block/6_final.spef

# the pre-emphasis path study over ten corners, at schematic level and with the path cells as
# signoff extracts them, with wire resistance and again with capacitance only (doc/pulse_path.rst);
# it takes about two CPU hours, so it stays out of make test, and a unit test holds
# the committed report to the inputs it names
PATH_CELLS := DLYP_X1 NAND2_X2 NOR2_X2 BUF_X2

pulse-path: $(HDL21_VENV)/.installed $(PATH_CELLS:%=build/gds/%.gds) $(PATH_CELLS:%=build/cdl/%.cdl)
	signoff extract signoff/kadelo.toml $(PATH_CELLS)
	mkdir -p build/studies
	sed 's/^parasitics = "rc"$$/parasitics = "c"/' signoff/kadelo.toml > build/studies/kadelo_c.toml
	! grep -q '"rc"' build/studies/kadelo_c.toml
	signoff extract build/studies/kadelo_c.toml $(PATH_CELLS) --out build/studies/extract_c --to build/studies/extracted_c
	$(HDL21_PY) -m kadelo.pulsepath --workers $(PULSE_PATH_WORKERS)
	mkdir -p reports
	cp build/studies/pulse_path/pulse_path.md reports/pulse_path.md

# the pulse bench at the six CI corners and the fourteen of make corners, through signoff sim,
# against the path study's extracted run; the datasheet takes its data rates from the report,
# and a unit test holds the report to its inputs, so neither make test nor CI runs it.
# signoff sim exits 1 when a row is missed, as pulse_width_fastest is at ss, so that exit is
# let through, and the report stops on any run that printed no figures.
pulse-report: cdl gds lef bench-cells block
	rm -rf build/signoff/kadelo.sim.pulse build/signoff/kadelo_corners.sim.pulse
	signoff sim signoff/kadelo.toml pulse --samples 0 || test $$? -eq 1
	signoff sim signoff/kadelo_corners.toml pulse --samples 0 || test $$? -eq 1
	$(PY) -m kadelo.pulsereport
	cp build/reports/pulse.md reports/pulse.md

# copy the built views and reports over the committed ones, for a commit
views: all block probe area codeorder kit-comparison
	mkdir -p views/cdl views/lef views/lib views/verilog reports doc/datasheets
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/
	cp build/lib/*.lib views/lib/
	cp build/verilog/*.v views/verilog/
	cp build/probe/template_probe.md build/reports/area.md build/reports/codeorder.md build/reports/kit_comparison.md \
		build/reports/block.md reports/
	cp $(DATASHEETS) doc/datasheets/

test: unit probe ring-lvs rings signoff

build/unit.passed: $(wildcard kadelo/*.py tests/*.py tests/cases/*/* tests/cases/*/*/* benches/*.sp rules/*) $(CDL) $(GDS) $(LEF) build/lib.stamp \
		$(wildcard cells/*/netlist.py studies/pulse_path/* studies/pulse_path/cells/*/*) reports/pulse_path.md reports/pulse.md \
		build/block/6_final.spef
	$(PY) -m pytest -q -p no:cacheprovider tests
	touch $@

unit: build/unit.passed

signoff: all block probe area codeorder kit-comparison
	signoff run signoff/kadelo.toml

# Liberty at the fourteen corners of signoff/kadelo_corners.limits.toml, which CI does not build;
# the characteriser writes and deletes only the files of the corners it is given
build/lib_corners.stamp: build/extracted.stamp $(LEF) $(LOGIC) signoff/kadelo_corners.limits.toml kadelo/__init__.py \
		kadelo/spice.py kadelo/characterise.py kadelo/liberty.py $(VENV)/.installed
	$(PY) -m kadelo.characterise --limits signoff/kadelo_corners.limits.toml --runs build/characterise_corners \
		--target "make corners" $(if $(CHARACTERISE_WORKERS),--workers $(CHARACTERISE_WORKERS))
	touch $@

# signoff at those corners, then build/reports/corners.md from its run whatever the verdict;
# it is long, so neither make test nor CI runs it. Empty SIGNOFF_CORES gives signoff every core.
SIGNOFF_CORES ?=

corners: all block build/lib_corners.stamp
	start=$$(date +%s); \
	signoff run $(if $(SIGNOFF_CORES),-j $(SIGNOFF_CORES)) signoff/kadelo_corners.toml; \
	verdict=$$?; \
	$(PY) -m kadelo.corners --started $$start --seconds $$(($$(date +%s) - start)) && exit $$verdict

clean:
	rm -rf build
