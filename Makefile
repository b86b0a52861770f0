# Coarse TDC build and checks

PYTHON ?= python3
KLAYOUT ?= klayout
DESIGN ?= design/coarse_tdc.toml
CONFIGS ?= coarse_tdc vernier_sizing
CELLS := trim stage_fall stage_rise arb_nand stage_fall_mc stage_rise_mc
SOURCES := $(wildcard bucketvernier/*.py) $(DESIGN)
LAYOUT_SOURCES := $(wildcard bucketvernier/layout/*.py) $(SOURCES)

export PDK ?= ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SCHEMATICS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
MERGED_CELLS := stage_fall stage_rise
MERGED := $(MERGED_CELLS:%=build/merged/%.spice)

# Tap buffer fingers stay apart, because the arbiter Monte Carlo reads their length offsets
KEEP_NETS := TAPS TAPT TAPSB TAPTB

.PHONY: all netlists layouts merged test unit polyres floorplan column mergecheck mergecheck-fault sizing signoff clean

all: netlists layouts merged

netlists: $(SCHEMATICS)

layouts: $(LAYOUTS)

$(SCHEMATICS) &: $(SOURCES)
	$(PYTHON) -m bucketvernier netlist --design $(DESIGN) --out build/cells

$(LAYOUTS) &: $(LAYOUT_SOURCES)
	$(KLAYOUT) -zz -r bucketvernier/layout/build.py -rd design=$(DESIGN) -rd out=build/gds

# Extract with Magic through a copy of the config without the merged netlists, which do not exist yet,
# then fold the stage cells' parallel fingers into m copies
$(EXTRACTED) &: $(SCHEMATICS) $(LAYOUTS) signoff/coarse_tdc.toml
	grep -v '^extracted = ' signoff/coarse_tdc.toml > build/magic.toml
	signoff extract build/magic.toml $(CELLS)

merged: $(MERGED)

build/merged/%.spice: build/extracted/%.spice bucketvernier/merge.py
	$(PYTHON) -m bucketvernier.merge $< $@ --keep $(KEEP_NETS)

test: unit all polyres floorplan column mergecheck mergecheck-fault sizing signoff

unit:
	$(PYTHON) -m pytest tests

# Hold the poly RC of the trim capacitor gates under 1% of the smallest calibrated step (10.25 ps), because extraction gives poly no resistance
polyres: build/gds/trim.gds
	$(PYTHON) -m bucketvernier.polyres build/gds/trim.gds trim --net NODE --limit-ps 0.1025

# Compare every 50% crossing of a short line built from Magic's and from the merged stage cells, at every corner
mergecheck: $(EXTRACTED) $(MERGED)
	/usr/bin/time -f "mergecheck: %U s user, %S s system CPU time" $(PYTHON) -m bucketvernier.mergecheck

# Plant the ng merge in a copy of the package, and pass only when the check, run at tt, fails on its netlists
mergecheck-fault: $(EXTRACTED)
	rm -rf build/ng_merge
	mkdir -p build/ng_merge
	cp -r bucketvernier build/ng_merge/
	cd build/ng_merge && patch -p1 < ../../tests/faults/ng_merge.patch
	cd build/ng_merge && for cell in $(MERGED_CELLS); do \
		$(PYTHON) -m bucketvernier.merge ../extracted/$$cell.spice merged/$$cell.spice --keep $(KEEP_NETS) || exit 1; \
	done
	@grep -q ' ng=' build/ng_merge/merged/stage_fall.spice || { echo "mergecheck-fault: the patched merge wrote no ng="; exit 1; }
	@{ /usr/bin/time -f "mergecheck: %U s user, %S s system CPU time" $(PYTHON) -m bucketvernier.mergecheck \
		--netlists-b build/ng_merge/merged --corners tt --out build/ng_merge/mergecheck 2>&1; \
		echo $$? > build/ng_merge/mergecheck.status; } | tee build/ng_merge/mergecheck.log; \
	status=$$(cat build/ng_merge/mergecheck.status); \
	case "$$status" in \
		0) echo "mergecheck-fault: the check passed the ng merge"; exit 1;; \
		1) ;; \
		*) echo "mergecheck-fault: the check exited with '$$status'"; exit 1;; \
	esac; \
	found=$$(grep '^mergecheck: tt: .* largest difference' build/ng_merge/mergecheck.log); \
	if [ -z "$$found" ]; then echo "mergecheck-fault: the check failed before it compared the runs"; exit 1; fi; \
	echo "mergecheck-fault: caught the ng merge: $${found#mergecheck: }"

# Print the block's area breakdown from the drawn cells, and fail over the 16,000 um2 budget
floorplan: $(LAYOUTS)
	$(KLAYOUT) -zz -r bucketvernier/layout/floorplan.py -rd design=$(DESIGN) -rd gds=build/gds

# Stack four stage rows as the block does, every other one turned, and run the kit's three DRC decks on them
DRC_DECKS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
DRC_ARGS := -rd top_cell=column -rd topcell=column -rd thr=1 -rd threads=1 -rd log=/dev/null -rd no_recommended=false
column: build/gds/stage_rise.gds build/gds/stage_fall.gds
	mkdir -p build/column
	rm -f build/column/*.lyrdb build/column/column.gds
	$(KLAYOUT) -zz -r bucketvernier/layout/column.py -rd gds=build/gds -rd out=build/column/column.gds
	$(KLAYOUT) -b -r $(DRC_DECKS)/ihp-sg13g2.drc -rd input=$(CURDIR)/build/column/column.gds -rd report=$(CURDIR)/build/column/front.lyrdb \
		$(DRC_ARGS) -rd run_mode=deep -rd no_beol=true -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true > build/column/front.log
	$(KLAYOUT) -b -r $(DRC_DECKS)/ihp-sg13g2.drc -rd input=$(CURDIR)/build/column/column.gds -rd report=$(CURDIR)/build/column/back.lyrdb \
		$(DRC_ARGS) -rd run_mode=flat -rd no_feol=true > build/column/back.log
	$(KLAYOUT) -b -r $(DRC_DECKS)/rule_decks/sg13g2_maximal.drc -rd input=$(CURDIR)/build/column/column.gds -rd report=$(CURDIR)/build/column/extra.lyrdb \
		$(DRC_ARGS) -rd run_mode=flat > build/column/extra.log
	$(PYTHON) -m bucketvernier.drcreport build/column/front.lyrdb build/column/back.lyrdb build/column/extra.lyrdb

# Size the 10 ps design from the present one, then find its START widths by brute force and compare.
# The node wiring is the net capacitance of the extracted stage cells: 16.5 fF on a STOP node (TIN and
# TOUT) and 8 fF more on a START node (SIN and SOUT).
SIZE_ARGS := --step 10 --stages 31 --load 0 --wire 16.5 --start-wire 8
sizing: $(SOURCES)
	$(PYTHON) -m bucketvernier size $(SIZE_ARGS) --out build/sizing/design.toml --runs build/sizing/runs
	$(PYTHON) -m bucketvernier.sweep --step 10 --wire 16.5 --start-wire 8 --tool build/sizing/design.toml --out build/sizing/sweep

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
