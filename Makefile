# Rhivel: netlists, benches, layout and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
CONFIG   := signoff/rhivel.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bitcell rowdec colper senseamp sbgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

CORNER ?= tt
VDD    ?= 1.2
TEMP   ?= 27
# the signoff corner of each process; VDD and TEMP are then set with --at
corner_of = $(or $(filter $(1),tt),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(if $(filter sf,$(1)),sf_hot),$(if $(filter fs,$(1)),fs_hot))
SIGNOFF_CORNER = $(or $(call corner_of,$(CORNER)),$(error CORNER is tt, ss, ff, sf or fs, not '$(CORNER)'))

.PHONY: netlist rtl sim leak power test signoff yield generated plots pending clean

netlist: $(NETLISTS)

# The wake sequencer compiled for Icarus: the macro's decks co-simulate it through d_cosim
rtl: build/rtl/wake_seq.vvp

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

sim: netlist rtl layout
	signoff sim $(CONFIG) macro --corner $(SIGNOFF_CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

leak: netlist layout
	signoff sim $(CONFIG) leak --corner $(SIGNOFF_CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

power: netlist rtl layout
	signoff sim $(CONFIG) power --corner tt

# Failing bits of a bank of BITS at VSL from the model's hold-SNM fit, at CORNER (a process) and
# TEMP; VDD is the corner's unless given. Runs in build/yield.
yield: build/xschem/bitcell.spice
	@PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/model_run.py yield --process '$(CORNER)' --temp '$(TEMP)' \
	  --vdd '$(if $(filter command line,$(origin VDD)),$(VDD))' --vsl '$(VSL)' --bits '$(BITS)' --dir build/yield

generated:
	$(PYTHON) -m rhivel.gen_array --nodeset xcore.xarr > benches/inc/checker_core.inc
	$(PYTHON) -m rhivel.gen_array --ic-ones xm.xcore.xarr --flat > benches/inc/checker_macro_ic.inc
	$(PYTHON) benches/gen_stim.py macro > benches/inc/macro_stim.inc
	$(PYTHON) benches/gen_stim.py power > benches/inc/power_stim.inc
	$(PYTHON) benches/gen_stim.py sleep > benches/inc/sleep_stim.inc
	$(PYTHON) benches/gen_stim.py drivers > benches/inc/drivers.inc

# The wake sequencer through the kit's OpenROAD flow (build/flow), judged at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py

# The drawn core: layout/core.tcl painted by Magic on the kit's technology
.PHONY: layout
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl > build/layout/core.log 2>&1
	@test -s $@ || { echo "make layout: Magic wrote no $@ (build/layout/core.log)"; exit 1; }

# Plots for the README and the datasheet (doc/*.png): the drawn core, then the curves (matplotlib)
plots: netlist rtl layout
	$${PYTHON_EXE:-python3} layout/plot.py
	$(PYTHON) doc/curves.py

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The tests: known answers first, then the sign-off of every configuration in signoff/; SIGNOFF FAIL
# or ERROR of any of them fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist rtl layout
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config =="; \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	$(MAKE) --no-print-directory pending; \
	for config in $(CONFIGS); do echo "$$config: $$(tail -n 1 build/signoff-$$(basename $$config .toml).log)"; done; \
	exit $$status

signoff: netlist rtl layout
	signoff run $(CONFIG)

clean:
	rm -rf build
