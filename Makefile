# Buscam: netlists, sequencer image, tests and sign-off.

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
IVERILOG ?= iverilog
CONFIG := signoff/buscam.toml
RTL := rtl/buscam_seq.sv rtl/buscam_seq_cosim.sv
MACRO_BENCHES := benches/search.sp benches/search150.sp benches/search_cells.sp benches/energy.sp benches/sleep.sp \
	benches/wake.sp benches/miss.sp benches/step.sp

.PHONY: all netlists seq-cells rtl layout layout-png capm10 flow seq search test pytest signoff pending clean crossings step-mismatch

all: netlists rtl layout flow seq-cells

# generated netlists and benches, committed beside their generators
netlists: spice/tcam_word.sp spice/buscam_core.sp spice/buscam_seq_cosim.sp $(MACRO_BENCHES)

spice/tcam_word.sp: scripts/gen_tcam_word.py
	$(PYTHON) $< > $@

spice/buscam_core.sp: scripts/gen_buscam_core.py scripts/spice_text.py
	$(PYTHON) $< > $@

spice/buscam_seq_cosim.sp: scripts/gen_seq_cosim.py scripts/spice_text.py
	$(PYTHON) $< > $@

$(MACRO_BENCHES) &: scripts/gen_macro_benches.py scripts/spice_text.py
	$(PYTHON) $< benches

# the sequencer's gate-level netlist from the flow on copies of the kit's standard cells, each FET on a
# model card of its size made from the kit under PDK_ROOT, each net loaded by its total from the flow's
# SPEF; never committed
SEQ_SPEF := build/flow/results/sky130hd/buscam_seq/base/6_final.spef

seq-cells: build/flow/buscam_seq_cells.sp

# the flow writes the SPEF beside its netlist (and before it); the generator fails if it is missing
$(SEQ_SPEF): ;

build/flow/buscam_seq_cells.sp: build/flow/buscam_seq.v $(SEQ_SPEF) scripts/gen_seq_cells.py scripts/fet_cards.py \
		scripts/gen_seq_cosim.py scripts/gen_macro_benches.py scripts/spice_text.py
	$(PYTHON) scripts/gen_seq_cells.py --cards $< --spef $(SEQ_SPEF) > $@.part
	$(PYTHON) scripts/gen_macro_benches.py --check-eval-path $<
	$(PYTHON) scripts/gen_macro_benches.py --check-pin-loads flow/buscam_seq.sdc
	mv $@.part $@

# drawn ml_slice4, never committed; Python with the klayout module
layout: build/gds/ml_slice4.gds

build/gds/ml_slice4.gds: layout/ml_slice4.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

layout-png: doc/ml_slice4.png

# capm.10, which neither sign-off deck codes, on every drawn block
DRAWN := build/gds/ml_slice4.gds

capm10: $(DRAWN)
	$(PYTHON_EXE) layout/capm10.py $(DRAWN)

doc/ml_slice4.png: layout/plot_ml_slice4.py build/gds/ml_slice4.gds
	$(PYTHON_EXE) $< build/gds/ml_slice4.gds $@

# sequencer image for d_cosim under Icarus
rtl: build/rtl/buscam_seq_cosim.vvp

build/rtl/buscam_seq_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(RTL)

# sequencer through the stock ORFS flow; its final netlist is build/flow/buscam_seq.v
NUM_CORES ?= $(shell nproc)
FLOW_SOURCES := rtl/buscam_seq.sv flow/config.mk flow/buscam_seq.sdc flow/post_cts.tcl
FLOW_RESULTS := build/flow/results/sky130hd/buscam_seq/base

flow: build/flow/buscam_seq.v

build/flow/buscam_seq.v: $(FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build/flow
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
		WORK_HOME=$(abspath build/flow) NUM_CORES=$(NUM_CORES) > build/flow/flow.log 2>&1 \
		|| { tail -40 build/flow/flow.log; echo "flow failed, log in build/flow/flow.log"; exit 1; }
	cp $(FLOW_RESULTS)/6_final.v $@

# sequencer benches: self-check against the model, then the reset test
VVP ?= vvp
SEQ_IMAGES := build/rtl/buscam_seq_tb.vvp build/rtl/buscam_seq_reset_tb.vvp

seq: $(SEQ_IMAGES)
	@$(call seq_run,buscam_seq_tb,failures)
	@$(call seq_run,buscam_seq_reset_tb,unknown_outputs)

$(SEQ_IMAGES): build/rtl/%.vvp: rtl/tb/%.sv rtl/buscam_seq.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ rtl/buscam_seq.sv $<

# run one image, keep its log, print only its figure line
# The log stays out of the output: its FAIL lines also hold " = ".
define seq_run
log=build/rtl/$(1).log; \
$(VVP) -n build/rtl/$(1).vvp > $$log 2>&1 || { cat $$log; echo "$(1): run failed"; exit 1; }; \
grep -E '^$(2) = [0-9]+$$' $$log || { cat $$log; echo "$(1): no $(2) line"; exit 1; }
endef

# main job: the whole-macro search at the typical corner
search: all
	@signoff sim $(CONFIG) search --corner tt --out build/search; status=$$?; \
	grep -E '^key [0-9]+:' build/search/spec/search/tt/run.log; exit $$status

test: pytest capm10 signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Runs at once: one a core, but no more than the free memory holds with 4 GB to spare. A macro
# bench takes up to 3.5 GB in ngspice (the analog macro on the kit's devices, about 2.8 GB, with the
# sequencer's cells on model cards or its d_cosim image), and the sign-off starts several together.
MEMORY_GB := $(shell awk '/^MemAvailable:/ {print int($$2 / 1048576)}' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell jobs=$$(( ($(MEMORY_GB) - 4) * 10 / 35 )); cores=$$(nproc); \
	[ $$jobs -gt $$cores ] && jobs=$$cores; [ $$jobs -lt 1 ] && jobs=1; echo $$jobs)

# the drawn block first, so a failed LVS stops before any bench simulates its extraction
signoff: all
	signoff run -j $(SIGNOFF_JOBS) signoff/ml_slice4.toml
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# outside CI: the block benches at the crossings of the ranges, three runs at a time
CROSSINGS_CONFIG := signoff/crossings/buscam_crossings.toml
CROSSING_CORNERS := ss_high_hot ff_low_cold tt_low_cold tt_high_hot sf_high_hot fs_high_cold ff_low_hot ss_low_hot \
	fs_low_cold_low_rc ss_low_cold_low_rc ff_high_hot_high_rc
CROSSING_BENCHES := step miss threshold azloop startup gate
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner).$(bench).out))

crossings: all
	rm -rf build/crossings
	$(MAKE) -k -j3 --no-print-directory $(CROSSING_RUNS)
	@grep -h -E '^[a-z0-9]+ [a-z0-9_]+: |^row ' $(CROSSING_RUNS)

build/crossings/%.out:
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) --samples 0 \
		--out build/crossings/$* > $@ 2>&1 || { cat $@; exit 1; }

# outside CI: the step bench with 30 mismatch samples at tt and ss, the 100 mV searches alone
step-mismatch: all
	rm -rf build/step_mismatch
	signoff sim $(CROSSINGS_CONFIG) step --corner tt,ss --samples 30 --at steps_150mv=0 -j 3 --out build/step_mismatch

clean:
	rm -rf build

# outside CI: search error rate of the sense-path model, fitted by the model bench at tt and ss
.PHONY: error-rate
error-rate: all
	rm -rf build/model_fit
	signoff sim $(CONFIG) model --corner tt,ss --samples 0 -j 2 --out build/model_fit
	$(PYTHON) -m buscam.model error-rate --fit build/model_fit/spec/model/tt/model.json \
		--fit build/model_fit/spec/model/ss/model.json --searches 3.1e9 --seed 1
