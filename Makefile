PYTHON ?= python3
KITS := sky130
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install build schematics check-guard signoff test clean

all: install build check-guard signoff

install:
	@$(PYTHON) -c "import klayout.db, gdstk, numpy, scipy, optuna, pytest, xdist" 2>/dev/null || $(PYTHON) -m pip install -q -e .

build: install
	@for kit in $(KITS); do $(PYTHON) -m ravic.build $$kit || exit 1; done

schematics: install
	@for kit in $(KITS); do $(PYTHON) -m ravic.build $$kit --schematic-only || exit 1; done

check-guard: build
	$(PYTHON) -m ravic.checks.guard $(KITS)

signoff: build
	@status=0; for config in $(RUN_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: build
	$(PYTHON) -m pytest -q -n auto

clean:
	rm -rf build
