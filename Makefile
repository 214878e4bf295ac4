# =============================================================================
# Makefile             adamant-tick build, benches and checks
# =============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml
# the drawn ring's folded extraction, which every bench that holds the ring reads
RING_FOLDED := build/extracted/ring_folded.spice
# Magic's extraction of the kit cells that the detector_cycles bench simulates
KIT_CELLS := build/extracted/kit_cells.done
export TMPDIR ?= /tmp

.PHONY: setup check test layout kit-cells layout-png signoff pending loop loop-n16 loop-n24 ring ring-laws tables plots datasheet flow sweep-detector crossings clean

# -----------------------------------------------------------------------------
# Set-up and the main job
# -----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# signoff sim exits 1 while a row of the bench has no value (model_agreement
# waits for the loop model), so the main job's status is that of lock_typical:
# a crash or a miss prints no 'met' line and fails.
loop: $(RING_FOLDED)
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt
	grep -q "^row lock_typical, met" build/loop_tt.txt

# whole transistor loops at the ends of N, each where that end is hardest (about an hour each)
loop-n16: $(RING_FOLDED)
	mkdir -p build
	LOOP_DIVIDE=16 LOOP_WHOLE=1 $(SIGNOFF) sim $(CONFIG) loop --corner ff --out build/loop_n16_ff | tee build/loop_n16_ff.txt
	grep -q "^row lock_corners, met" build/loop_n16_ff.txt

loop-n24: $(RING_FOLDED)
	mkdir -p build
	LOOP_DIVIDE=24 LOOP_WHOLE=1 $(SIGNOFF) sim $(CONFIG) loop --corner ss --out build/loop_n24_ss | tee build/loop_n24_ss.txt
	grep -q "^row lock_corners, met" build/loop_n24_ss.txt

ring: $(RING_FOLDED)
	RING_CURVES=1 $(SIGNOFF) sim $(CONFIG) ring --corner tt --at vdd=1.8 --at temp=27

# every range's ends at both temperature ends of each corner's process and
# supply, and the logic bench's ring laws from them (about 15 CPU minutes)
ring-laws: $(RING_FOLDED)
	mkdir -p build/ringdata
	$(PYTHON) tools/sources.py build/ringdata/sources.txt
	for corner in tt ss ff; do for vdd in 1.71 1.89; do for temp in -40 125; do \
	    RING_EVERY_RANGE=1 $(SIGNOFF) sim $(CONFIG) ring --corner $$corner --at vdd=$$vdd --at temp=$$temp \
	        --out build/ringdata/$${corner}_$${vdd}_$${temp} || exit 1; \
	done; done; done
	$(PYTHON) tools/ring_law.py build/ringdata

# -----------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# -----------------------------------------------------------------------------
check: test layout signoff pending

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Magic writes the drawn ring a finger an instance; the folded copy that the
# benches simulate has one instance for each set of parallel fingers. Every
# target that simulates the ring takes it as a prerequisite.
layout: $(RING_FOLDED)

$(RING_FOLDED): layout/ring.py tools/parallel.py signoff/ring.toml
	$(PYTHON) layout/ring.py build/gds/ring.gds
	$(SIGNOFF) extract signoff/ring.toml ring -D folded=
	$(PYTHON) tools/parallel.py build/extracted/ring.spice $@

# the kit cells of the detector, from the kit's own layouts, with the kit
# netlist's port order (signoff/kit_cells.toml lists them)
kit-cells: $(KIT_CELLS)

$(KIT_CELLS): signoff/kit_cells.toml
	$(SIGNOFF) extract signoff/kit_cells.toml
	touch $@

layout-png: layout
	$${PYTHON_EXE:-python3} tools/layout_png.py build/gds/ring.gds doc/ring_layout.png 900

# the datasheet generator refuses a run whose recorded sources differ from the checkout's
signoff: $(RING_FOLDED) $(KIT_CELLS)
	$(PYTHON) tools/sources.py build/signoff/sources.txt
	$(SIGNOFF) run signoff/ring.toml
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Design aids, not run in CI
# -----------------------------------------------------------------------------
tables:
	$(PYTHON) tools/gmid_sweep.py --corner tt --temp 27
	$(PYTHON) tools/gmid_sweep.py --corner ss --temp 125 --vdd 1.71
	$(PYTHON) tools/gmid_sweep.py --corner ff --temp -40 --vdd 1.89

plots:
	$(PYTHON) tools/plots.py

# doc/electrical.rst from the whole sign-off run in build/signoff
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff

# pll_logic through the stock flow on sky130hd, run and reports in build/flow
flow:
	$(PYTHON) benches/flow.py

sweep-detector:
	mkdir -p build/detector_sweep
	$(PYTHON) benches/detector_sweep.py build/detector_sweep/detector_sweep.csv --folder build/detector_sweep

# every block's shortest bench at the corner crossings, results in build/crossings/results.md
crossings: $(RING_FOLDED)
	$(PYTHON) tools/crossings.py -j 2

clean:
	rm -rf build
