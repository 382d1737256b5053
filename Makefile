# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the HAWCA macro
# ---------------------------------------------------------------------------
PYTHON     ?= python3
SIGNOFF    ?= signoff

# signoff counts a run of conv, sine, overrange or power as one job, though
# it holds TRANSIENTS simulations side by side, so signoff gets the cores
# divided by TRANSIENTS. Two keep a conv run within its 20 minutes while
# every core is busy (doc/design_notes.rst 4.21).
CORES      := $(shell nproc)
TRANSIENTS ?= 2
JOBS       ?= $(shell expr $(CORES) / $(TRANSIENTS) \| 1)

.PHONY: all setup build layout picture rules test unit signoff demo mode-change crossings clean

all: build

include rtl/rtl.mk

# ---------------------------------------------------------------------------
# setup and build
# ---------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

build: rtl synth

# ---------------------------------------------------------------------------
# layout of the MDAC core, drawn with the kit's PCells through KLayout
# ---------------------------------------------------------------------------
LAYOUT_CELLS = mdac_core tgate bootswitch cmfb ota

layout: build/gds/mdac_core.gds

build/gds/mdac_core.gds: layout/mdac_core.py spice/tgate.spice spice/bootswitch.spice spice/cmfb.spice spice/ota.spice
	$(PYTHON) layout/mdac_core.py

picture: layout
	$(PYTHON) layout/picture.py

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

rules: layout
	@for cell in $(LAYOUT_CELLS); do echo "--- $$cell"; $(PYTHON) layout/rules.py build/gds/mdac_core.gds $$cell || exit 1; done

signoff: build
	@mkdir -p build; status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  vars=; grep -q '^transients' $$config && vars="-D transients=$(TRANSIENTS)"; \
	  $(SIGNOFF) run $$config -j $(JOBS) $$vars > $$log 2>&1; code=$$?; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' && [ $$code = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: build unit rules signoff

# ---------------------------------------------------------------------------
# demonstration: one conversion run at typical
# ---------------------------------------------------------------------------
demo: build
	$(PYTHON) -m hawca.demo --signoff $(SIGNOFF) --transients $(CORES)

# ---------------------------------------------------------------------------
# mid-frame mode change at typical, recorded in doc/design_review.rst
# ---------------------------------------------------------------------------
mode-change: build
	$(SIGNOFF) sim benches/mode_change.toml mode --corner typ --out build/signoff/mode-change

# ---------------------------------------------------------------------------
# block benches at the crossings of the ranges, recorded in doc/design_review.rst
# ---------------------------------------------------------------------------
CROSSING_MODED = ota_op cmfb_tran startup loop
CROSSING_PLAIN = tgate_r bootswitch_r comp_tran phasegen_tran decode_tran bias_op
CROSSINGS      = ss_cold,ff_hot_low,ss_bcs,ff_wcs

# The benches with a mode take both modes; bias_op steps the mode itself.
crossings: build
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_MODED) --corner $(CROSSINGS) --at fast=1,0 \
	  -j $(JOBS) --out build/signoff/crossings-moded || status=1; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_PLAIN) --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/signoff/crossings-plain || status=1; \
	exit $$status

clean:
	rm -rf build
