# Rhivel: netlists, benches, layout and sign-off

PDK_ROOT ?= /opt/pdk
# the project's Python packages live in a virtual environment under build/ (a Debian Python refuses
# pip outside one); its bin/ leads PATH for the tests, so that signoff's bench commands use it too
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python3
VENV_PATH = PATH="$(abspath $(VENV))/bin:$$PATH"
CONFIG   := signoff/rhivel.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := bitcell rowdec colper senseamp sbgen header stack canary_a canary_b
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

CORNER ?= tt
VDD    ?= 1.2
TEMP   ?= 27
# the signoff corner of each process; VDD and TEMP are then set with --at
corner_of = $(or $(filter $(1),tt),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(if $(filter sf,$(1)),sf_hot),$(if $(filter fs,$(1)),fs_hot))
SIGNOFF_CORNER = $(or $(call corner_of,$(CORNER)),$(error CORNER is tt, ss, ff, sf or fs, not '$(CORNER)'))

.PHONY: venv netlist rtl sim leak power test signoff yield generated plots pending clean

venv: $(VENV)/bin/python3

$(VENV)/bin/python3:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest numpy matplotlib klayout

netlist: $(NETLISTS)

# The wake sequencer compiled for Icarus, which the macro's decks co-simulate through d_cosim, and
# mapped onto the kit's cells (proven equal to the RTL), which the decks place beside it on the
# always-on supply for its leakage and input load
rtl: build/rtl/wake_seq.vvp build/rtl/wake_seq_cells.sp

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/wake_seq_cells.sp: rtl/wake_seq.sv rtl/gates.py
	@mkdir -p build/rtl
	PDK_ROOT=$(PDK_ROOT) python3 rtl/gates.py --prove --rtl $< -o $@ > $(@:.sp=.cells)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# The macro bench at one corner: about 12 minutes at tt on one free core, 19 at the other processes.
# ngspice prints nothing while it runs, so benches/progress.py, started beside signoff, says what
# runs and how long it takes, then prints a line a minute; it ends with signoff's shell ($$).
sim: venv netlist rtl layout
	$(PYTHON) benches/progress.py macro --corner $(SIGNOFF_CORNER) --vdd $(VDD) --temp $(TEMP) --watch $$$$ & \
	$(VENV_PATH) signoff sim $(CONFIG) macro --corner $(SIGNOFF_CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

leak: venv netlist layout
	$(VENV_PATH) signoff sim $(CONFIG) leak --corner $(SIGNOFF_CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

power: venv netlist rtl layout
	$(VENV_PATH) signoff sim $(CONFIG) power --corner tt

# Failing bits of a bank of BITS at VSL from the model's hold-SNM fit, at CORNER (a process) and
# TEMP; VDD is the corner's unless given. Runs in build/yield.
yield: venv build/xschem/bitcell.spice
	@PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/model_run.py yield --process '$(CORNER)' --temp '$(TEMP)' \
	  --vdd '$(if $(filter command line,$(origin VDD)),$(VDD))' --vsl '$(VSL)' --bits '$(BITS)' --dir build/yield

generated: venv
	$(PYTHON) -m rhivel.gen_array --nodeset xcore.xarr > benches/inc/checker_core.inc
	$(PYTHON) -m rhivel.gen_array --ic-ones xm.xcore.xarr --flat > benches/inc/checker_macro_ic.inc
	$(PYTHON) benches/gen_stim.py macro > benches/inc/macro_stim.inc
	$(PYTHON) benches/gen_stim.py power > benches/inc/power_stim.inc
	$(PYTHON) benches/gen_stim.py deepwake > benches/inc/deepwake_stim.inc
	$(PYTHON) benches/gen_stim.py deep > benches/inc/deep_stim.inc
	$(PYTHON) benches/gen_stim.py drivers > benches/inc/drivers.inc
	$(PYTHON) -c "from rhivel import ladder; print(ladder.GENERATED); print(ladder.ic_lines('xm.xlad', 'L2', flat=True)[0])" > benches/inc/ladder_power.inc
	$(PYTHON) -c "from rhivel import ladder; print(*ladder.bank_start('xlad', flat=True), sep='\n')" > benches/inc/bank_start.inc

# The wake sequencer through the kit's OpenROAD flow (build/flow), judged at the slow and fast corners
.PHONY: flow
flow: venv
	$(VENV_PATH) $(PYTHON) flow/flow.py

# The drawn core and ladder: layout/core.tcl and layout/ladder.tcl painted by Magic on the kit's technology
.PHONY: layout
layout: build/layout/core.gds build/layout/ladder.gds

build/layout/core.gds: layout/core.tcl layout/draw.tcl layout/bitcell.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl > build/layout/core.log 2>&1
	@test -s $@ || { echo "make layout: Magic wrote no $@ (build/layout/core.log)"; exit 1; }

build/layout/ladder.gds: layout/ladder.tcl layout/draw.tcl layout/bitcell.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ladder.tcl > build/layout/ladder.log 2>&1
	@test -s $@ || { echo "make layout: Magic wrote no $@ (build/layout/ladder.log)"; exit 1; }

# Plots for the README and the datasheet (doc/*.png): the drawn core, then the curves (matplotlib)
plots: venv netlist rtl layout
	$${PYTHON_EXE:-python3} layout/plot.py
	$(VENV_PATH) $(PYTHON) doc/curves.py

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The tests: known answers first, then the sign-off of every configuration in signoff/; SIGNOFF FAIL
# or ERROR of any of them fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: venv netlist rtl layout
	$(VENV_PATH) $(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config =="; \
	  $(VENV_PATH) signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	$(MAKE) --no-print-directory pending; \
	for config in $(CONFIGS); do echo "$$config: $$(tail -n 1 build/signoff-$$(basename $$config .toml).log)"; done; \
	exit $$status

signoff: venv netlist rtl layout
	$(VENV_PATH) signoff run $(CONFIG)

clean:
	rm -rf build
