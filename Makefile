# vesper-rail

CELLS := vr_ea vr_shb vr_comp vr_buf vr_pass vr_fb vr_en vr_aw
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
export PDK ?= ihp-sg13g2

# The Python packages live in a virtual environment of the project's own, first on PATH, so the
# benches' measure.py and the tests run with them wherever the machine's python3 refuses pip.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: netlist sim check test plots clean crossing enable-mismatch venv

netlist: $(NETLISTS)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# netlist a leaf cell, with its .subckt lines restored
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@

# vr_fb, the one schematic typed out by its generator
xschem/%.sch: xschem/gen_%.py
	python3 $<

sim: netlist venv
	signoff sim signoff/vesper-rail.toml step --corner tt --samples 0
	signoff sim signoff/vesper-rail.toml dc --corner tt --samples 0

# doc/ib_vs_load.png from the shb bench at tt
plots: netlist venv
	signoff sim signoff/vesper-rail.toml shb --corner tt --samples 0
	python3 doc/plot_ib.py

test: venv
	python3 -m pytest -q tests

# every configuration, whole; then the open items and the measurement tests
check: netlist venv
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
	python3 -m pytest -v tests

# Crossing runs, outside CI: each block's shortest bench once at each crossing corner of
# benches/crossing.toml, four at a time (one ngspice thread each); the loop's benches at 10 mA.
# Results go to doc/crossing.md.
CROSS_CORNERS := ss_cold ff_hot_2v8 ss_cold_bcs ff_hot_wcs
CROSS_BENCHES := shb buffer enable dc loop
crossing: netlist venv
	@mkdir -p build/crossing
	@for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do echo "$$c $$b"; done; done | \
		xargs -P 4 -L 1 sh -c 'case $$1 in dc|loop) at="--at iload=0.01";; *) at="";; esac; \
			signoff sim benches/crossing.toml $$1 --corner $$0 --samples 0 $$at \
			--out build/crossing/$$0_$$1 > build/crossing/$$0_$$1.log 2>&1; \
			echo "$$0 $$1 exit $$?"'
	@cat build/crossing/*.log

# Enable benches with 30 mismatch samples at ff_hot and ss_cold, outside CI, one case at a time
# (signoff runs the samples in parallel and prints each figure's spread over them). Results go to
# doc/enable_mismatch.md.
MISMATCH_BENCHES := enable enable_reen
enable-mismatch: netlist venv
	@mkdir -p build/enable_mismatch
	@for c in ff_hot ss_cold; do for b in $(MISMATCH_BENCHES); do \
		signoff sim signoff/vesper-rail.toml $$b --corner $$c --samples 30 \
			--out build/enable_mismatch/$${c}_$$b > build/enable_mismatch/$${c}_$$b.log 2>&1; \
		echo "$$c $$b exit $$?"; done; done
	@grep -h 'mismatch:\|gave no value' build/enable_mismatch/*.log

# the project's own measure of LU.b and the wide-metal spaces on the layout
.PHONY: kit-rules
kit-rules: venv
	python3 layout/kit_rules.py build/gds/vr_core.gds

clean:
	rm -rf build
