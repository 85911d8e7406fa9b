# quadclk build

PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist typical test signoff check plots crossings clean

all: netlist

netlist: $(NETLISTS)

# netlist each leaf cell as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/netlist/$*.log; exit 1; }

clean:
	rm -rf build

# tests and sign-off
test: netlist
	python3 -m pytest -q tests

typical: netlist
	signoff sim signoff/quadclk.toml quad --corner tt

# Each configuration runs whole, and the last line of each is its verdict.
signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "pending rows:"; cat signoff/pending; exit $$status

check: test signoff

# every bench at the corner crossings, outside CI
crossings: netlist
	python3 crossings/crossings.py

# datasheet plots from the last whole run
plots:
	PYTHONPATH=. python3 doc/plots.py build/signoff/quadclk/spec/quad/tt_fin_2000000000.0 build/signoff/quadclk/spec/wake/tt
