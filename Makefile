PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test unit signoff pending cpu count run clean fv vco-hold blocks en-early vref-drop en-toggle precharged supply-order standby

all: test

# nothing is generated yet: the circuits are hand-written netlists
build:
	mkdir -p build

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(SIGNED); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

count:
	$(PYTHON) -m nukphase.count

cpu:
	@for folder in build/signoff/*/spec; do \
	    [ -d $$folder ] && echo "== CPU of $$folder" && $(PYTHON) -m nukphase.cpu $$folder; \
	done; true

test: unit
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending cpu; exit $$status

# main job: the converter starting up at the typical corner
run: build
	$(SIGNOFF) sim signoff/nukphase.toml startup --corner tt --at fsel=0 -j 1
	$(PYTHON) -m nukphase.plot startup build/signoff/nukphase.sim.startup/spec build/startup.png

# own runs outside CI, one thread each
OWN := $(SIGNOFF) sim benches/own.toml

fv: build
	for corner in tt slow_cold; do for level in 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7; do \
	    $(OWN) vco_fv --corner $$corner --at vctl=$$level --at fsel=0 -j 1 || exit 1; done; done
	# VCDL2 takes about a whole 100 ns period at the slow corners, so its clock is stretched there
	for range in 0 1; do \
	    $(OWN) vcdl_tau --corner tt --at fsel=$$range -j 1 || exit 1; \
	    $(OWN) vcdl_tau --corner slow_cold --at fsel=$$range --at stretch=2 -j 1 || exit 1; done

vco-hold: build
	for corner in tt slow_cold fast_cold; do \
	    $(OWN) vco_hold --corner $$corner --at fsel=0,1 -j 1 || exit 1; done

# the phase detector, the controller without the power path, and the power path alone
blocks: build
	$(OWN) pd --corner slow_cold,fast_cold --at fsel=0,1 -j 1
	$(OWN) ctrl --corner tt,slow_cold --at fsel=0,1 -j 1
	$(OWN) power reverse --corner tt,slow_hot,slow_cold,fast_cold --at fsel=0,1 -j 1

en-early vref-drop en-toggle precharged: build
	$(OWN) $(subst -,_,$@) --corner tt --at fsel=0 -j 1

supply-order: build
	for order in 1 2 3 4 5; do $(OWN) supply_order --corner tt --at order=$$order -j 1 || exit 1; done

# VIN current with EN low and with VDD absent, at the highest VIN
standby: build
	$(OWN) standby --corner tt,slow_hot,hot_3v6 --at vin=3.6 -j 1

clean:
	rm -rf build
