# ============================================================================
# Makefile    builds, benches and tests of the Bidrel converter
# ============================================================================

PDK_ROOT ?= /opt/pdk
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON   ?= python3
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RTL   := rtl/controller.sv
COSIM := build/cosim/controller_cosim.so
NETLIST := build/synth/controller.v

# Yosys's abc hangs with a long TMPDIR
export TMPDIR := /tmp

# The kit's magicrc and the LVS script find the kit through the environment
export PDK_ROOT

.PHONY: all cosim synth xschem controller-bench reset-test controller-check flow layout comparator-extract comparator-lvs layout-plot datasheet-plots test package noisy-calibration crossings model-vs-transistors offset-spread lock clean

all: cosim synth comparator-extract xschem

# ----------------------------------------------------------------------------
# Controller for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names its output after the first .v source, so a .sv build comes
# out as .so. It is built aside and renamed into place, so that a simulation
# already running keeps the library it loaded.
$(COSIM): rtl/controller_cosim.sv $(RTL)
	rm -rf build/cosim_build
	mkdir -p build/cosim_build build/cosim
	cd build/cosim_build && ngspice -- vlnggen --top-module controller_cosim \
		../../rtl/controller_cosim.sv ../../$(RTL) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/cosim_build/.so || { cat build/cosim_build/vlnggen.log; exit 1; }
	mv -f build/cosim_build/.so $@

# ----------------------------------------------------------------------------
# Synthesis on sky130_fd_sc_hd
# ----------------------------------------------------------------------------

synth: $(NETLIST)

$(NETLIST): $(RTL) rtl/controller_synth.tcl
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c rtl/controller_synth.tcl
	awk '/sky130_fd_sc_hd__df/ { count += $$1 } END { print "flip-flops", count }' build/synth/report.txt

# ----------------------------------------------------------------------------
# Top-level schematic
# ----------------------------------------------------------------------------

XSCHEM_RC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem/home

# xschem runs with its own HOME under build/, its .xschem folder made first.
# Without that folder, and without undo_type memory, batch runs that start
# together can exit 1 with no netlist. The kit's xschemrc finds the block
# symbols through XSCHEM_USER_LIBRARY_PATH. xschem also exits non-zero on an
# undriven net, which it reports nowhere else in batch.
xschem:
	rm -f build/xschem/bidrel.spice
	mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem \
		xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem -N bidrel.spice xschem/bidrel.sch \
		> build/xschem/xschem.log 2>&1 \
		|| { cat build/xschem/xschem.log; echo "xschem failed on xschem/bidrel.sch"; exit 1; }
	test -s build/xschem/bidrel.spice || { echo "xschem wrote no netlist"; exit 1; }
	$(PYTHON) -m analysis.netlist_match build/xschem/bidrel.spice

# ----------------------------------------------------------------------------
# Controller bench and reset test
# ----------------------------------------------------------------------------

build/bench/controller_tb: rtl/controller_tb.sv $(RTL)
	mkdir -p build/bench
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style \
		--top-module controller_tb --Mdir build/bench/obj \
		-o ../controller_tb rtl/controller_tb.sv $(RTL) > build/bench/verilator.log 2>&1 \
		|| { cat build/bench/verilator.log; exit 1; }

controller-bench: build/bench/controller_tb
	build/bench/controller_tb

build/reset/reset_tb.vvp: rtl/controller_reset_tb.v $(NETLIST)
	mkdir -p build/reset
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -o $@ \
		-I $(HD_LIB)/verilog \
		rtl/controller_reset_tb.v $(NETLIST) \
		$(HD_LIB)/verilog/primitives.v $(HD_LIB)/verilog/sky130_fd_sc_hd.v

reset-test: build/reset/reset_tb.vvp
	vvp -n $<

controller-check: build/bench/controller_tb build/reset/reset_tb.vvp
	build/bench/controller_tb
	vvp -n build/reset/reset_tb.vvp

# ----------------------------------------------------------------------------
# Routed controller
# ----------------------------------------------------------------------------

# The stock ORFS flow on sky130hd, under build/flow/; the flow bench of
# signoff/bidrel.toml runs it and times the result.
flow:
	bash flow/controller.sh

# ----------------------------------------------------------------------------
# Comparator layout, own extraction and LVS
# ----------------------------------------------------------------------------

LAYOUT    := build/layout/comparator.mag
EXTRACTED := build/extracted/comparator_own.spice

layout: $(LAYOUT)

# Magic writes the generated subcells beside the cell. The folder is emptied
# first because load reads an old comparator.mag and the script would paint
# over it.
$(LAYOUT): layout/comparator.tcl layout/trim_unit.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/comparator.tcl > comparator.log 2>&1 \
		|| { tail -5 comparator.log; exit 1; }

comparator-extract: $(EXTRACTED)

# signoff flattens the vpp cells into wiring, so the benches take this netlist
# through the cell's extracted key.
$(EXTRACTED): $(LAYOUT) layout/extract.tcl cells/comparator.spice
	mkdir -p build/extracted
	rm -f $@
	cd build/extracted && $(MAGIC) ../../layout/extract.tcl > comparator_extract.log 2>&1 \
		|| { tail -1 comparator_extract.log; exit 1; }
	test -s $@ || { tail -5 build/extracted/comparator_extract.log; exit 1; }

# The verdict is the last line of the log; the report is comparator_lvs.out.
comparator-lvs: $(EXTRACTED)
	netgen -batch source layout/lvs.tcl > build/extracted/comparator_netgen.log 2>&1; \
		status=$$?; tail -1 build/extracted/comparator_netgen.log; exit $$status

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# A configuration ending in SIGNOFF FAIL fails the target. OPEN lists its
# open rows in signoff/pending, printed last. The comparator's Netgen match
# runs first, in place of signoff's LVS, which cannot see its vpp cells.
test:
	$(PYTHON) -m pytest -q tests
	status=0; $(MAKE) -s comparator-lvs || status=1; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m analysis.same_part build/signoff/bidrel/spec/values.csv || status=1; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

# DAC settling at ff_cold, with and without the package model. Each run's
# figures and verdicts are kept in build/records/.
package: all
	mkdir -p build/records
	status=0; \
	signoff sim signoff/bidrel.toml settling --corner ff_cold \
		--out build/signoff/package.none > build/records/package_none.txt 2>&1 || status=1; \
	signoff sim records/package.toml settling --corner ff_cold_package \
		--out build/signoff/package.model > build/records/package_model.txt 2>&1 || status=1; \
	cat build/records/package_none.txt build/records/package_model.txt; exit $$status

# One calibration with seeded comparator noise against the same part without
# it, at tt and ss_cold
noisy-calibration: all
	signoff sim records/calibration.toml noisy_calibration --corner ss_cold --samples 0
	signoff sim records/calibration.toml noisy_calibration --corner tt --samples 0

# dc_codes, trim and decision at the crossings of records/crossings.toml, six
# runs at a time, written to doc/crossings.rst
crossings: all
	$(PYTHON) records/crossings.py

# The model against the whole converter on 64 conversions of a sine near
# Nyquist at ss_cold (about 20 minutes on one core), written to
# records/model_vs_transistors.rst
model-vs-transistors: all
	$(PYTHON) records/model_vs_transistors.py

# The raw offset of 30 mismatch samples on the trim bench at tt (about 11
# minutes on three cores), written to records/offset_spread.rst. The folder
# is removed first so that old values cannot stand in for a run that stopped.
OFFSET_SPREAD := signoff sim signoff/bidrel.toml trim --corner tt --samples 30 --seed 0 -j 3 --out build/signoff/offset-spread

offset-spread: all
	rm -rf build/signoff/offset-spread
	$(OFFSET_SPREAD)
	$(PYTHON) records/offset_spread.py --command "$(OFFSET_SPREAD)" build/signoff/offset-spread

# The layout plot in doc/, written with KLayout's module, which $(PYTHON_EXE)
# carries
PYTHON_EXE ?= python3

layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/render.py build/layout/comparator.gds doc/comparator_layout.png 800 800

# The datasheet's plots from the last signoff run of the converter, with
# matplotlib
datasheet-plots:
	$(PYTHON) doc/plots.py build/signoff/bidrel

# ----------------------------------------------------------------------------
# Locked limits, copied from the specification's lock (not used by CI)
# ----------------------------------------------------------------------------

LOCK ?= ../shared/lock

lock:
	rsync -rl --exclude pending $(LOCK)/ .

clean:
	rm -rf build
