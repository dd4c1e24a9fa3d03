# Rhivel: 16 x 16 SRAM macro on IHP SG13G2 (README.md). Simulation goes through `signoff`.
#   make netlist    xschem leaf schematics -> build/xschem/*.spice
#   make sim        the macro bench (write and read across a sleep-wake cycle), CORNER VDD TEMP
#   make leak       standby current with bias on and off, CORNER VDD TEMP
#   make power      supply current on alternating reads and writes (typical)
#   make test       known-answer tests, then `signoff run`, then the pending list
#   make yield      retention failures of a larger bank from the Python model (not built yet)
#   make generated  rewrites the generated netlists and stimuli from their generators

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

.PHONY: netlist sim leak power test signoff yield generated pending clean

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

sim: netlist
	signoff sim $(CONFIG) macro --corner $(SIGNOFF_CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

leak: netlist
	signoff sim $(CONFIG) leak --corner $(SIGNOFF_CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

power: netlist
	signoff sim $(CONFIG) power --corner tt

yield:
	@echo "make yield: the Python model of leakage and retention (rhivel/model.py) is not built yet;"
	@echo "it stands in signoff/pending as 'model'. Nothing was predicted."
	@exit 1

generated:
	$(PYTHON) -m rhivel.gen_array > spice/array.sp
	$(PYTHON) -m rhivel.gen_array --nodeset xcore.xarr > benches/inc/checker_core.inc
	$(PYTHON) -m rhivel.gen_array --save xcore.xarr > benches/inc/save_core.inc
	$(PYTHON) -m rhivel.gen_array --ic-ones xm.xcore.xarr > benches/inc/checker_macro_ic.inc
	$(PYTHON) benches/gen_stim.py macro > benches/inc/macro_stim.inc
	$(PYTHON) benches/gen_stim.py power > benches/inc/power_stim.inc

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The tests: known answers first, then the sign-off; SIGNOFF FAIL or ERROR fails the target.
test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	  last=$$(tail -n 1 build/signoff.log); \
	  $(MAKE) --no-print-directory pending; \
	  echo "$$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) exit 1;; esac

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
