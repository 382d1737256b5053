# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the HAWCA macro
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

.PHONY: all setup build test unit signoff demo clean

all: build

include rtl/rtl.mk

# ---------------------------------------------------------------------------
# setup and build
# ---------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

build: rtl synth

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@mkdir -p build; status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config -j $(JOBS) > $$log 2>&1; code=$$?; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' && [ $$code = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: build unit signoff

# ---------------------------------------------------------------------------
# demonstration: one conversion run at typical
# ---------------------------------------------------------------------------
demo: build
	$(SIGNOFF) sim signoff/hawca.toml conv --corner typ --at fast=1

clean:
	rm -rf build
