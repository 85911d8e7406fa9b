# quadclk build

PDK := ihp-sg13g2
JOBS ?= 2
export PDK

# stop early without the kit, except for targets that need none
ifneq ($(filter-out clean plots,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error PDK_ROOT=$(PDK_ROOT) holds no $(PDK): set PDK_ROOT to the folder that holds the IHP SG13G2 kit)
endif
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout layout-png node-caps typical test signoff check plots crossings clean

all: netlist layout

netlist: $(NETLISTS) build/netlist/core.spice

# netlist each leaf cell as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/netlist/$*.log; exit 1; }

# the drawn core's schematic: its own level with the leaf cells it holds
build/netlist/core.spice: spice/core.spice build/netlist/ppf3.spice build/netlist/lim_in.spice
	cat $^ > $@

# the drawn core
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=$@ -r layout/core.py

# picture of the drawn core for the documents
layout-png: build/layout/core.gds
	klayout -zz -rd gds=$< -rd png=doc/core_layout.png -r layout/png.py

# wiring capacitance of every P and E node, from the extraction that the core's run left
node-caps:
	python3 -m quadclk.node_caps build/signoff/core/netlists/core.spice

clean:
	rm -rf build

# tests and sign-off
test: netlist
	python3 -m pytest -q tests

# One quad run at tt and 2 GHz. signoff sim exits 1 for a missed row as well
# as for a failed run, so the summary decides, and fails only on a run that
# left no figures.
typical: netlist layout
	signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0 -j 1 --out build/signoff/typical || true
	python3 -m quadclk.typical build/signoff/typical 2e9

# Each configuration runs whole, and the last line of each is its verdict.
# The run-minute table comes last, after a failed configuration too, and a
# table that cannot be read fails the target.
signoff: netlist layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "pending rows:"; cat signoff/pending; \
	echo "run-minutes:"; python3 -m quadclk.runtime $(CONFIGS:signoff/%.toml=build/signoff/%) || status=1; \
	exit $$status

check: test signoff

# every bench at the corner crossings, outside CI
crossings: netlist
	python3 crossings/crossings.py --jobs $(JOBS)

# Datasheet plots from a whole run and a 30-sample quad_lock run at tt. Name both runs, since every plot names its source:
# make plots RUN=build/signoff/quadclk LOCK=build/signoff/lock_tt RUN_NAME="..." LOCK_NAME="..."
RUN ?= build/signoff/quadclk
LOCK ?= build/signoff/lock_tt
plots:
	@test -n "$(RUN_NAME)" -a -n "$(LOCK_NAME)" || { echo "set RUN_NAME and LOCK_NAME to the runs that made the folders"; exit 1; }
	PYTHONPATH=. python3 doc/plots.py $(RUN) $(LOCK) --name "$(RUN_NAME)" --lock-name "$(LOCK_NAME)"
