# Coarse TDC build and checks

PYTHON ?= python3
KLAYOUT ?= klayout
DESIGN ?= design/coarse_tdc.toml
CONFIGS ?= coarse_tdc vernier_sizing
CELLS := trim stage_fall stage_rise arb_nand
SOURCES := $(wildcard bucketvernier/*.py) $(DESIGN)
LAYOUT_SOURCES := $(wildcard bucketvernier/layout/*.py) $(SOURCES)

export PDK ?= ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SCHEMATICS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts test unit polyres signoff clean

all: netlists layouts

netlists: $(SCHEMATICS)

layouts: $(LAYOUTS)

$(SCHEMATICS) &: $(SOURCES)
	$(PYTHON) -m bucketvernier netlist --design $(DESIGN) --out build/cells

$(LAYOUTS) &: $(LAYOUT_SOURCES)
	$(KLAYOUT) -zz -r bucketvernier/layout/build.py -rd design=$(DESIGN) -rd out=build/gds

test: unit all polyres signoff

unit:
	$(PYTHON) -m pytest tests

# Hold the poly RC of the trim capacitor gates under 1% of the smallest calibrated step (10.25 ps), because extraction gives poly no resistance
polyres: build/gds/trim.gds
	$(PYTHON) -m bucketvernier.polyres build/gds/trim.gds trim --net NODE --limit-ps 0.1025

# Run every config, print its CPU time, and fail at the end if any run failed
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run signoff/$$config.toml"; \
		/usr/bin/time -f "%U %S" -o build/signoff-$$config.cpu signoff run signoff/$$config.toml || status=1; \
		awk -v name=$$config '/^[0-9.]+ [0-9.]+$$/ { printf "signoff run %s: %.1f CPU-minutes\n", name, ($$1 + $$2) / 60 }' build/signoff-$$config.cpu; \
	done; \
	exit $$status

clean:
	rm -rf build
