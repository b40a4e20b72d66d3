# ---------------------------------------------------------------------------
# Makefile : INTACT benches, plots, tests and sign-off
# ---------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/intact.toml
PYTHON  ?= python3
SIM      = build/signoff/intact.sim.$(1)/spec/$(1)
STAMP   := build/.setup

.PHONY: all setup test lock osc divider loop plots signoff clean

all: test

# ---------------------------------------------------------------- set-up
$(STAMP): requirements.txt scripts/setup.sh
	bash scripts/setup.sh
	mkdir -p build && touch $@

setup: $(STAMP)

# ---------------------------------------------------------------- tests
test: setup
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- benches, one corner
osc: setup
	signoff sim $(CONFIG) osc --corner $(CORNER)

divider: setup
	signoff sim $(CONFIG) divider --corner $(CORNER)

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

# ---------------------------------------------------------------- main job: lock at typical
lock: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(call SIM,loop)/tt doc/plots/lock_tt.png

# ---------------------------------------------------------------- plots
plots: setup
	signoff sim $(CONFIG) osc --corner tt
	$(PYTHON) scripts/plot_tuning.py --out doc/plots/tuning_tt.png
	$(MAKE) lock

# ---------------------------------------------------------------- sign-off
signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
