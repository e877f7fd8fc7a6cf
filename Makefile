# sure-swing: layout primitives for analog bias and output stages on SKY130

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must point at the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
export TCLLIBPATH := $(CURDIR)
PYTHON_EXE ?= python3

SWING := $(wildcard swing/*.tcl)
CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/primitives.txt)
MAGS := $(CELLS:%=build/mag/%.mag)

.PHONY: all test lef check-structure check-original check-lef-box forms keepouts analysis variants fingers shortform clean

all: build/.cells

build/.cells: $(SWING) cells/build.tcl cells/primitives.txt
	rm -rf build/mag build/spice build/lef
	mkdir -p build
	$(MAGIC) cells/build.tcl < /dev/null > build/cells.log 2>&1 || { tail -20 build/cells.log; exit 1; }
	@grep '^build: [0-9]* cells drawn$$' build/cells.log || { tail -20 build/cells.log; exit 1; }
	touch $@

# Renew the committed LEF from a fresh build
lef: build/.cells
	mkdir -p lef
	cp build/lef/*.lef lef/

# Guard rings, dummy rows and end dummies of every built cell
check-structure: build/.cells
	$(MAGIC) cells/structure.tcl < /dev/null > build/structure.log 2>&1; status=$$?; \
	grep '^structure:' build/structure.log; \
	[ $$status -eq 0 ] && grep -q '^structure: [0-9]* cells, no findings$$' build/structure.log

# Cells with no device, which signoff's original check leaves out, against the kit
RINGS := $(shell awk '$$2 == "guard_ring" {print $$1}' cells/primitives.txt)

build/.gds: build/.cells cells/gds.tcl
	$(MAGIC) cells/gds.tcl < /dev/null > build/gds.log 2>&1 || { tail -20 build/gds.log; exit 1; }
	@grep '^gds: [0-9]* cells written$$' build/gds.log || { tail -20 build/gds.log; exit 1; }
	touch $@

check-original: build/.gds
	$(PYTHON_EXE) cells/original.py $(PDK_ROOT)/sky130A $(RINGS:%=build/gds/%.gds)

# The committed LEF of every built cell against the box of its GDS
check-lef-box: build/.gds
	$(PYTHON_EXE) cells/lef_box.py lef build/gds $(CELLS)

# Bounding box and gate fraction of the generator's cascoded sets in each array form
forms:
	tclsh cells/forms.tcl doc/forms.rst

# Keep-outs between edge kinds, against a row of the kit's sc_hd cells, and of the
# placed pairs, from the built grid
keepouts: build/.cells
	$(MAGIC) cells/keepout.tcl < /dev/null > build/keepouts.log 2>&1 || { tail -20 build/keepouts.log; exit 1; }
	@grep '^keepouts: [0-9]* cells written' build/keepouts.log || { tail -20 build/keepouts.log; exit 1; }

test: all build/.gds
	tclsh tests/run.tcl

clean:
	rm -rf build

# Hand analysis: the devices bench at every locked corner and the core benches at tt,
# then doc/analysis.rst from them
analysis:
	rm -rf build/analysis
	mkdir -p build/analysis
	signoff sim signoff/biasgen.toml devices > build/analysis/devices.log 2>&1 || { tail -5 build/analysis/devices.log; exit 1; }
	tclsh blocks/biasgen/analysis.tcl table build/signoff/biasgen.sim.devices/spec/devices build/analysis/devices.table
	bash benches/run_core.sh build/analysis > build/analysis/core.log 2>&1 || { tail -5 build/analysis/core.log; exit 1; }
	tclsh blocks/biasgen/analysis.tcl report build/analysis/devices.table build/analysis/core_tt.txt \
		build/analysis/core_mismatch_tt.txt doc/analysis.rst

# The three-variant bench in its full form at every locked corner, then its runs file,
# doc/variants.rst from it and the committed device table, and the plot of the sink
# currents
VARIANT_RUNS := build/signoff/biasgen.sim.variants/spec/variants
variants:
	mkdir -p build
	signoff sim signoff/biasgen.toml variants -D form=full -j 2 > build/variants.log 2>&1 || { tail -5 build/variants.log; exit 1; }
	tclsh blocks/biasgen/analysis.tcl runs $(VARIANT_RUNS) tests/cases/analysis/variants.txt
	tclsh blocks/biasgen/analysis.tcl variants tests/cases/analysis/devices.table \
		tests/cases/analysis/variants.txt variants_sink.png doc/variants.rst
	gnuplot -e "runs='$(VARIANT_RUNS)'" -e "out='doc/variants_sink.png'" benches/variants_plot.gp

# The benches' short form against their full form on the finger-level netlist: a
# whole signoff run in each form, then the tables that doc/generator.rst quotes.
# Under taskset -c 0,1 it also gives both forms' seconds on two cores. The fault
# patches change the schematic, not this netlist, so both runs end in SIGNOFF FAIL
# on their faults check; a run without a report stops the target.
SHORTFORM_NETLIST := tests/cases/biasgen/biasgen_fingers.spice
shortform:
	rm -rf build/shortform
	mkdir -p build/shortform
	for form in short full; do \
		signoff run signoff/biasgen.toml -D netlist=$(SHORTFORM_NETLIST) -D form=$$form \
			--out build/shortform/$$form > build/shortform/$$form.log 2>&1; \
		test -f build/shortform/$$form/report.json || \
			{ tail -5 build/shortform/$$form.log; exit 1; }; \
	done
	tclsh blocks/biasgen/shortform.tcl build/shortform/short build/shortform/full build/shortform/table.rst

# Finger-level netlist of the generator, the stand-in for its extraction that
# tests/fingers_*.test run every bench on
fingers:
	tclsh blocks/biasgen/fingers.tcl blocks/biasgen/biasgen.spice tests/cases/biasgen/biasgen_fingers.spice
