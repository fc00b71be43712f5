# vesper-rail

CELLS := vr_ea vr_shb vr_comp vr_buf vr_pass vr_fb vr_en
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
export PDK ?= ihp-sg13g2

.PHONY: netlist sim check test plots clean

netlist: $(NETLISTS)

# netlist a leaf cell, with its .subckt lines restored
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@

# schematics typed out by their generators
xschem/%.sch: xschem/gen_%.py
	python3 $<

sim: netlist
	signoff sim signoff/vesper-rail.toml step --corner tt --samples 0
	signoff sim signoff/vesper-rail.toml dc --corner tt --samples 0

# doc/ib_vs_load.png from the shb bench at tt
plots: netlist
	signoff sim signoff/vesper-rail.toml shb --corner tt --samples 0
	python3 doc/plot_ib.py

test:
	python3 -m pytest -q tests

# every configuration, whole; then the open items and the measurement tests
check: netlist
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
	python3 -m pytest -v tests

clean:
	rm -rf build
