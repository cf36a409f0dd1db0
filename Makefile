PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build test unit signoff pending cpu count run clean fv vco-hold blocks en-early vref-drop en-toggle en-glitch precharged supply-order standby release

all: test

# tools and packages of the targets, installed as root where missing
# (signoff's fault check applies the planted faults with patch)
setup:
	@packages=""; \
	command -v ngspice >/dev/null || packages="$$packages ngspice"; \
	command -v patch >/dev/null || packages="$$packages patch"; \
	modules=""; \
	for module in numpy matplotlib pytest; do \
	    $(PYTHON) -c "import $$module" 2>/dev/null || modules="$$modules $$module"; \
	done; \
	if [ -n "$$packages$$modules" ] && [ "$$(id -u)" != 0 ]; then \
	    echo "setup: missing$$packages$$modules; run make setup as root" >&2; exit 1; \
	fi; \
	if [ -n "$$packages" ]; then \
	    apt-get update -q && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $$packages || exit 1; \
	fi; \
	if [ -n "$$modules" ]; then \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore $$modules || exit 1; \
	fi

# nothing is generated yet: the circuits are hand-written netlists
build:
	mkdir -p build

unit: setup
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
	@status=0; for folder in build/signoff/*/spec; do \
	    [ -d $$folder ] || continue; \
	    echo "== CPU of $$folder"; $(PYTHON) -m nukphase.cpu $$folder || status=1; \
	done; exit $$status

test: setup unit
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending cpu || status=1; exit $$status

# main job: the converter starting up at the typical corner
run: setup build
	$(SIGNOFF) sim signoff/nukphase.toml startup --corner tt --at fsel=0 -j 1
	$(PYTHON) -m nukphase.plot startup build/signoff/nukphase.sim.startup/spec build/startup.png

# own runs outside CI, one thread each
OWN := $(SIGNOFF) sim benches/own.toml

CORNERS := tt slow_hot slow_cold fast_cold
CROSSED := sf fs hot_vdd_high hot_vdd_low

fv: build
	for corner in $(CORNERS) $(CROSSED); do for range in 0 1; do for level in 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7; do \
	    $(OWN) vco_fv --corner $$corner --at vctl=$$level --at fsel=$$range -j 1 || exit 1; done; done; done
	# VCDL2 takes about a whole 100 ns period at the slow corners, so its clock is stretched there
	for corner in $(CORNERS) $(CROSSED); do for range in 0 1; do \
	    case $$corner in slow_*) stretch=2;; *) stretch=1;; esac; \
	    $(OWN) vcdl_tau --corner $$corner --at fsel=$$range --at stretch=$$stretch -j 1 || exit 1; done; done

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

# EN lows of 20, 40, 60 and 120 ns while running, each followed by a restart
en-glitch: build
	for corner in tt slow_cold; do $(OWN) en_glitch --corner $$corner --at fsel=0 -j 1 || exit 1; done

supply-order: build
	for order in 1 2 3 4 5; do $(OWN) supply_order --corner tt --at order=$$order -j 1 || exit 1; done

# VIN current with EN low and with VDD absent, at the highest VIN
standby: build
	$(OWN) standby --corner tt,slow_hot,hot_vdd_high --at vin=3.6 -j 1

release: build
	$(OWN) release --corner tt,slow_hot,slow_cold,fast_cold --at fsel=0,1 -j 1

clean:
	rm -rf build
