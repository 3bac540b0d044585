# Plumwell build and checks

PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_DIODES := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GENERATED_SPICE := spice/plumwell_array.sp spice/plumwell_baseline.sp spice/plumwell_macro.sp spice/plumwell_macro_idle.sp
STIMULI := $(addprefix benches/stimulus/,function.sp function_safe.sp access.sp write.sp power.sp idle.sp)
DECKS := $(addprefix benches/,macro.sp macro_safe.sp access.sp access_safe.sp write.sp power.sp standby.sp powerup.sp idle.sp)

.PHONY: all rtl routed sequencer-routed layout kit-cells netlists stimuli decks test signoff signoff-cores sim-macro sequencer-bench plot-layout \
	vrbb-sweep crossings block-leakage model-leakage model-bias-grid model-supply clean

all: rtl routed build/plumwell_pw2dn.spice layout kit-cells netlists stimuli decks

# The sequencer's kit cells as the benches simulate them, extracted from the kit's layouts by signoff with their
# junctions and wiring capacitance, and gathered in build/extracted/kit_cells.spice, from which the decks' saved
# nodes are named and which the design decks in benches/blocks include.
SEQUENCER_CELLS = $(shell grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' spice/plumwell_sequencer.sp | sort -u)

kit-cells: build/extracted/kit_cells.done

build/extracted/kit_cells.done: spice/plumwell_sequencer.sp signoff/plumwell.toml
	mkdir -p build/extracted
	signoff extract signoff/plumwell.toml $(SEQUENCER_CELLS) > build/extracted/kit_cells.log 2>&1 || { cat build/extracted/kit_cells.log; exit 1; }
	cat $(addprefix build/extracted/,$(addsuffix .spice,$(SEQUENCER_CELLS))) > build/extracted/kit_cells.spice
	touch $@

# the well junction: the kit's diode card less its series resistance, typed out from the kit
build/plumwell_pw2dn.spice: scripts/well_diode.py
	mkdir -p build
	$(PYTHON) scripts/well_diode.py $(KIT_DIODES) $@

# the drawn row leaf, and the well loads measured from it
layout: build/gds/plumwell_row.gds build/plumwell_wells.sp

build/gds/plumwell_row.gds: layout/plumwell_row.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/plumwell_row.tcl > build/gds/plumwell_row.log 2>&1 < /dev/null
	test -s $@

build/plumwell_wells.sp: build/gds/plumwell_row.gds python/plumwell/wellload.py
	$(PYTHON) -m plumwell.wellload $< plumwell_row $@

# the picture of the drawn row in doc/, from the built layout
plot-layout: build/gds/plumwell_row.gds
	$(PYTHON) scripts/plot_layout.py $< plumwell_row doc/plumwell_row.png

rtl: build/plumwell_sequencer.sp

build/plumwell_sequencer.json: rtl/plumwell_sequencer.sv scripts/synth_sequencer.tcl
	mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth_sequencer.tcl

build/plumwell_sequencer.sp: build/plumwell_sequencer.json scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py $< $(KIT_SPICE) rtl/plumwell_sequencer.sv $@

# The benches simulate the routed sequencer, spice/plumwell_sequencer.sp, which is committed. After a change
# of the RTL or the flow, this target runs the flow (about 2 minutes) and types it out again.
sequencer-routed: routed
	cp build/sequencer_flow/plumwell_sequencer.sp spice/plumwell_sequencer.sp

# the flow run that the rebuilt check compares with the committed netlist
routed: build/sequencer_flow/plumwell_sequencer.sp

build/sequencer_flow/plumwell_sequencer.sp: rtl/plumwell_sequencer.sv $(wildcard flow/*) scripts/sequencer_flow.sh scripts/sequencer_routed.py python/plumwell/flowreport.py
	scripts/sequencer_flow.sh build/sequencer_flow

netlists: $(GENERATED_SPICE)

$(GENERATED_SPICE) &: scripts/make_netlists.py
	$(PYTHON) scripts/make_netlists.py spice

stimuli: $(STIMULI)

$(STIMULI) &: python/plumwell/stimulus.py
	$(PYTHON) -m plumwell.stimulus benches/stimulus

decks: $(DECKS)

$(DECKS) &: scripts/make_benches.py python/plumwell/stimulus.py python/plumwell/devices.py build/plumwell_pw2dn.spice build/extracted/kit_cells.done $(wildcard spice/*.sp)
	$(PYTHON) scripts/make_benches.py benches

test:
	$(PYTHON) -m pytest -q tests

# one whole-macro run needs about 2.9 GB, so the runs at once are limited by memory as well as by cores
SIGNOFF_CORES ?= $(shell awk -v n=$$(nproc) '/^MemAvailable:/ {m = int($$2 / 3200000); if (m < 1) m = 1; print (m < n ? m : n)}' /proc/meminfo)

signoff: all
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run -j $(SIGNOFF_CORES) $$config || status=1; done; exit $$status

signoff-cores:
	@echo $(SIGNOFF_CORES)

# the whole macro at the typical corner, the main job
sim-macro: all
	signoff sim signoff/plumwell.toml macro --corner tt

# the sequencer's gate-level bench and reset test, each synthesised afresh from the RTL
sequencer-bench:
	scripts/sequencer_bench.sh bench build/sequencer_bench
	scripts/sequencer_bench.sh reset build/sequencer_reset

# the reverse rail from -0.1 V to -0.4 V, standby and access at every corner and both supplies (about an hour)
vrbb-sweep: all
	$(PYTHON) scripts/vrbb_sweep.py -j 3 --table build/vrbb_sweep.md

# every block's shortest bench at the crossings of the supply, temperature and R and C ranges, two ngspice
# runs at once; not part of CI, and its table goes to build/crossings.md
crossings: all
	$(PYTHON) scripts/crossings.py

# idle current of the column and the sense amplifier at 105 C, every corner and both supplies, two ngspice
# runs at once (about a minute); its table goes to build/block_leakage.md
block-leakage:
	$(PYTHON) scripts/block_leakage.py

# records of the real-number model, fitted from block runs on the schematic leaves, three ngspice runs at once;
# each writes a table and a plot into doc/
model-leakage: all
	$(PYTHON) scripts/model_records.py leakage -j 3

model-bias-grid: all
	$(PYTHON) scripts/model_records.py bias-grid -j 3

model-supply: all
	$(PYTHON) scripts/model_records.py supply -j 3

clean:
	rm -rf build
