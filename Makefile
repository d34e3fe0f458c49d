PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3

CELLS := rfnmos_unit rfnmos_wide rfnmos_split input_pair spiral_ls spiral_ld mirror_n mirror_p diffpair rppd_array cmim_array
ARRAYS := mirror_n mirror_p diffpair rppd_array cmim_array
SOURCES := $(wildcard zebwire/*.py zebwire/primitives/*.py)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
MODELS := build/models/inductor2.spice
SCHEMATICS := build/schematic/lna.spice
CONFIGS := signoff/primitives.toml signoff/lna.toml

.PHONY: all check test guardring centroid latchup widemetal startup stability signoff pending clean

all: $(LAYOUTS) $(MODELS) $(SCHEMATICS)

# The kit's PCell library writes its preprocessed modules into TMPDIR under fixed names and
# deletes them after loading, so KLayout runs that start together need a TMPDIR each.
build/gds/%.gds: $(SOURCES)
	@folder=$$(mktemp -d); \
	TMPDIR=$$folder klayout -zz -r zebwire/build.py -rd cells=$* -rd out=build/gds; \
	status=$$?; rm -rf $$folder; exit $$status

build/models/inductor2.spice: zebwire/primitives/spiral.py zebwire/tech.py
	$(PYTHON) -m zebwire.primitives.spiral model $@

build/schematic/lna.spice: schematic/lna.point.json $(wildcard zebwire/sizing/*.py) zebwire/primitives/spiral.py
	@mkdir -p $(@D)
	$(PYTHON) -m zebwire.sizing.lna schematic $< $@

# Each step runs even when an earlier one fails, so the pending list is always printed.
check: all
	@status=0; \
	for step in test guardring centroid latchup widemetal startup stability signoff; do $(MAKE) --no-print-directory $$step || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

guardring: $(LAYOUTS)
	$(PYTHON) -m zebwire.checks.guardring $(foreach c,$(CELLS),build/gds/$(c).gds build/gds/$(c).json)

centroid: $(ARRAYS:%=build/gds/%.gds)
	$(PYTHON) -m zebwire.checks.centroid $(foreach c,$(ARRAYS),build/gds/$(c).gds build/gds/$(c).json)

latchup: $(LAYOUTS)
	$(PYTHON) -m zebwire.checks.latchup $(foreach c,$(CELLS),build/gds/$(c).gds build/gds/$(c).json)

widemetal: $(LAYOUTS)
	$(PYTHON) -m zebwire.checks.widemetal $(foreach c,$(CELLS),build/gds/$(c).gds build/gds/$(c).json)

startup:
	$(PYTHON) benches/startup.py

stability:
	$(PYTHON) benches/stability.py

signoff: $(LAYOUTS) $(MODELS) $(SCHEMATICS)
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); signoff run $$config || status=1; \
	    echo "make: signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pending:
	@echo "signoff/pending, what is not met yet:"
	@cat signoff/pending

clean:
	rm -rf build
