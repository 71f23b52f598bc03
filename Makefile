# Buscam: netlists, sequencer image, tests and sign-off.

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/buscam.toml
RTL := rtl/buscam_seq.sv rtl/buscam_seq_cosim.sv
MACRO_BENCHES := benches/search.sp benches/search150.sp benches/energy.sp benches/sleep.sp benches/wake.sp

.PHONY: all netlists rtl search test pytest signoff pending clean

all: netlists rtl

# generated netlists and benches, committed beside their generators
netlists: spice/tcam_word.sp spice/buscam_core.sp $(MACRO_BENCHES)

spice/tcam_word.sp: scripts/gen_tcam_word.py
	$(PYTHON) $< > $@

spice/buscam_core.sp: scripts/gen_buscam_core.py
	$(PYTHON) $< > $@

$(MACRO_BENCHES) &: scripts/gen_macro_benches.py
	$(PYTHON) $< benches

# sequencer image for d_cosim under Icarus
rtl: build/rtl/buscam_seq_cosim.vvp

build/rtl/buscam_seq_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(RTL)

# main job: the whole-macro search at the typical corner
search: all
	signoff sim $(CONFIG) search --corner tt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
