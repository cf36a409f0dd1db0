PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test unit signoff pending cpu run clean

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

cpu:
	@for folder in build/signoff/*/spec; do \
	    [ -d $$folder ] && echo "== CPU of $$folder" && $(PYTHON) -m nukphase.cpu $$folder; \
	done; true

test: unit
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending cpu; exit $$status

# main job: the converter starting up at the typical corner
run: build
	$(SIGNOFF) sim signoff/nukphase.toml startup --corner tt
	$(PYTHON) -m nukphase.plot startup build/signoff/nukphase.sim.startup/spec build/startup.png

clean:
	rm -rf build
