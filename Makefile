# lanetimeadc

SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias_core vtc_clock vtc_half delay_cell delay_cell_slow delay_cell_mid delay_cell_lead line_bias line_reset phase_det
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIG := signoff/lanetimeadc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/lanetimeadc.sim.convert/spec/convert
# One run a core, and at most six at once, because a whole-converter run holds about 2.5 GB (15 GB)
JOBS := $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

ifeq ($(strip $(HOME)),)
export HOME := $(shell mktemp -d)
endif

.PHONY: all setup build netlist rtl nodesets vernier typ corners test test-scripts signoff layout pictures model encoder sweeps plots clean

all: build

build: setup netlist layout rtl nodesets

# Install packages the scripts use
setup:
	@command -v tclsh >/dev/null && echo 'package require tcltest' | tclsh >/dev/null 2>&1 || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib; }

# Rewrite the vernier level from its generator
vernier:
	tclsh scripts/vernier_netlist.tcl spice/vernier.spice

# Netlist leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Idle-state nodesets for the whole-converter benches
nodesets: build/bench/idle_nodesets.inc build/bench/vernier_nodesets.inc

build/bench/idle_nodesets.inc: spice/vernier.spice scripts/idle_nodesets.tcl
	@mkdir -p build/bench
	tclsh scripts/idle_nodesets.tcl $< xadc.xvernier $@

build/bench/vernier_nodesets.inc: spice/vernier.spice scripts/idle_nodesets.tcl
	@mkdir -p build/bench
	tclsh scripts/idle_nodesets.tcl $< xv $@

# Map the encoder onto standard cells, and compile that gate-level encoder for d_cosim
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
rtl: build/rtl/encoder_cosim.vvp build/rtl/encoder_gates.spice

build/rtl/encoder_gates.v: rtl/encoder.sv scripts/encoder_gates.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/encoder_gates.log -c scripts/encoder_gates.tcl
	@test -s $@ || { echo "yosys wrote no gate-level encoder"; exit 1; }

# The same gates as a SPICE subcircuit, which the whole-converter bench runs on transistors at tt
build/rtl/encoder_gates.spice: build/rtl/encoder_gates.v scripts/encoder_spice.tcl
	tclsh scripts/encoder_spice.tcl $< $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@

build/rtl/encoder_cosim.vvp: build/rtl/encoder_gates.v rtl/encoder_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s encoder_cosim -o $@ \
		$(CELL_LIBRARY)/verilog/primitives.v $(CELL_LIBRARY)/verilog/sky130_fd_sc_hd.v $^

# Whole converter at typical
typ: build
	signoff sim $(CONFIG) convert --corner tt
	@grep -h "ramp codes" $(SIM)/tt/command.log

# Ramp at every corner, and the mismatch runs
corners: build
	signoff sim $(CONFIG) convert --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) offset --samples 20
	signoff sim $(CONFIG) linearity --corner tt --samples 10
	@for corner in tt ss_cold ff_hot; do echo -n "$$corner "; grep -h "ramp codes" $(SIM)/$$corner/command.log; done

# Longer records
sweeps: build
	signoff run sweeps/lanetimeadc.sweeps.toml --only =spec --items=dnl_mismatch_sweep -j $(JOBS) --out build/signoff/sweeps_dnl
	signoff sim $(CONFIG) offset --corner tt --samples 200 --out build/signoff/sweeps
	signoff sim $(CONFIG) model --corner tt --samples 10 --out build/signoff/sweeps_model
	@for run in build/signoff/sweeps_model/spec/model/tt*; do \
		echo "$$(basename $$run) $$(grep -h '^sndr_db = ' $$run/command.log)"; done

# Project tests and sign-off
test: build test-scripts signoff

test-scripts:
	tclsh tests/all.tcl

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

# Draw the VTC core and bias with Magic, then check and extract them
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= python3

layout: $(patsubst %,build/layout/%.png,$(LAYOUT_CELLS))

# Keep the drawn cells, which make would otherwise delete as intermediates of the pictures
.SECONDARY: $(patsubst %,build/layout/%.mag,$(LAYOUT_CELLS))

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no layout for $*"; tail -20 build/layout/$*.log; exit 1; }

build/layout/%.png: build/layout/%.mag scripts/gds_write.tcl scripts/layout_png.py
	LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) scripts/gds_write.tcl </dev/null > build/layout/$*.gds.log 2>&1 || { tail -20 build/layout/$*.gds.log; exit 1; }
	@test -s build/layout/$*.gds || { echo "Magic wrote no GDS for $*"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py build/layout/$*.gds $(LAYERS) $@

# Copy the layout pictures into the documents
pictures: layout
	@mkdir -p doc/figures
	cp $(patsubst %,build/layout/%.png,$(LAYOUT_CELLS)) doc/figures/

# Place and route the encoder, then print its slack, routing, area and power
encoder:
	tclsh scripts/encoder_flow.tcl build/encoder

# Fit the model at tt and print its spectrum figures
model: build
	signoff sim $(CONFIG) model --corner tt
	@grep -hE '^(sndr_db|tone_min_code|tone_max_code|noise_mv|fs_error_pct) = ' build/signoff/lanetimeadc.sim.model/spec/model/tt/command.log

# Datasheet plots from a finished signoff run
PLOT_RUN ?= build/signoff/lanetimeadc/spec
PLOT_OUT := build/plots
PLOTS := vtc linearity spectrum fullscale

plots:
	@command -v gnuplot >/dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	rm -rf $(PLOT_OUT)
	tclsh scripts/plot_data.tcl $(PLOT_RUN) $(PLOT_OUT)
	@for plot in $(PLOTS); do \
		echo "gnuplot scripts/plots/$$plot.gp"; \
		gnuplot -e "dir='$(PLOT_OUT)'" scripts/plots/$$plot.gp || exit 1; \
		test -s $(PLOT_OUT)/$$plot.png || { echo "gnuplot wrote no $$plot.png"; exit 1; }; \
	done
	@mkdir -p doc/figures
	cp $(patsubst %,$(PLOT_OUT)/%.png,$(PLOTS)) doc/figures/

clean:
	rm -rf build
