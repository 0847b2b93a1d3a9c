# ==============================================================================
# Makefile    Benches, tests and sign-off of the UWB receiver
# ==============================================================================

CONFIG  := signoff/receiver.toml
CORNER  ?= typical
BENCH   ?= pattern
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: pattern bench crossings pytest signoff test clean

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

pattern:
	signoff sim $(CONFIG) pattern --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches at the corner crossings, recorded in doc/crossings.rst
crossings:
	$(PYTHON) tools/crossings.py 4

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
