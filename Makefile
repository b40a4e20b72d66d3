# ---------------------------------------------------------------------------
# Makefile : INTACT benches, plots, tests and sign-off
# ---------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/intact.toml
PYTHON  ?= python3
SIM      = build/signoff/intact.sim.$(1)/spec/$(1)
STAMP   := build/.setup

.PHONY: all setup test lock osc divider pfdcp wake loop plots signoff clean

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

divider: setup layout
	signoff sim $(CONFIG) divider --corner $(CORNER)

pfdcp: setup
	signoff sim $(CONFIG) pfdcp --corner $(CORNER)

wake: setup
	signoff sim $(CONFIG) wake --corner $(CORNER)

loop: setup layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

# ---------------------------------------------------------------- standby and bias start, both temperatures
.PHONY: startup

startup: setup layout
	signoff sim $(CONFIG) startup --corner $(CORNER)

# ---------------------------------------------------------------- closed loop and ten cycles
# signoff sim exits 1 while any row of a bench is open (the model's agreement,
# the rows held at N = 32), so these targets judge the bench's own figures.
.PHONY: loop-n31 loop-drift cycles cycles-n31
RUN = build/$(1)/spec/$(2)/$(CORNER)

loop-n31: setup layout
	INTACT_NSEL=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop_n31_$(CORNER) \
		|| echo "loop-n31: signoff sim left rows open or failed; the bench's own figures decide"
	$(PYTHON) scripts/expect.py $(call RUN,loop_n31_$(CORNER),loop)/command.log locked=1 division=31

# The pump-off drift twin judges no row, so the loop bench runs it only here.
loop-drift: setup layout
	INTACT_DRIFT=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop_drift_$(CORNER) \
		|| echo "loop-drift: signoff sim left rows open or failed; the bench's own figures decide"
	$(PYTHON) scripts/expect.py $(call RUN,loop_drift_$(CORNER),loop)/command.log drift_mhz_us

cycles: setup layout
	signoff sim $(CONFIG) cycles --corner $(CORNER)

cycles-n31: setup layout
	INTACT_NSEL=1 signoff sim $(CONFIG) cycles --corner $(CORNER) --out build/cycles_n31 \
		|| echo "cycles-n31: signoff sim left rows open or failed; the bench's own figures decide"
	$(PYTHON) scripts/expect.py $(call RUN,cycles_n31,cycles)/command.log count=31 correction=1

# ---------------------------------------------------------------- settling run, fitted stand-ins
.PHONY: settle settle-n31

settle: setup layout
	signoff sim $(CONFIG) settle --corner $(CORNER)

# N = 31 is outside CI, and signoff leaves the run's figures in build/settle_n31/spec/table.md.
settle-n31: setup layout
	INTACT_SETTLE_N=31 signoff sim $(CONFIG) settle --corner $(CORNER) --out build/settle_n31

# ---------------------------------------------------------------- real-number model
.PHONY: model search-plot

model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER)

search-plot: setup
	$(PYTHON) scripts/plot_search.py doc/plots/band_search_cold.png

# ---------------------------------------------------------------- corner crossings, outside CI
# signoff sim exits 1 while a row is open and empties its --out folder, so each
# bench gets its own folder, and its log and exit code are kept beside it.
CROSSINGS        := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := osc divider pfdcp model cycles startup wake
CROSSING_DIR      = build/crossings/$(1)

.PHONY: crossings $(CROSSINGS)

crossings: $(CROSSINGS)
	$(PYTHON) scripts/crossings_table.py

$(CROSSINGS): setup layout
	mkdir -p $(call CROSSING_DIR,$@)
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $@ --samples 0 -j 1 \
			--out $(call CROSSING_DIR,$@)/$$bench > $(call CROSSING_DIR,$@)/$$bench.log 2>&1; \
		echo $$? > $(call CROSSING_DIR,$@)/$$bench.status; \
		echo "$@ $$bench: exit $$(cat $(call CROSSING_DIR,$@)/$$bench.status)"; \
	done

# ---------------------------------------------------------------- main job: lock at typical
lock: setup layout
	signoff sim $(CONFIG) loop --corner tt --out build/lock \
		|| echo "lock: signoff sim left rows open or failed; the bench's own figures decide"
	$(PYTHON) scripts/plot_lock.py build/lock/spec/loop/tt doc/plots/lock_tt.png

# ---------------------------------------------------------------- plots
plots: setup
	signoff sim $(CONFIG) osc --corner tt
	$(PYTHON) scripts/plot_tuning.py --out doc/plots/tuning_tt.png
	$(MAKE) lock

# ---------------------------------------------------------------- sign-off
signoff: setup layout
	signoff run $(CONFIG)
	signoff run signoff/presc45.toml

clean:
	rm -rf build

# ---------------------------------------------------------------- result tables
# RESULTS names a whole run's build/signoff folder, and RUN the words that name the run.
.PHONY: results
RESULTS ?= build/signoff

results:
	$(PYTHON) scripts/results_tables.py $(RESULTS) "$(RUN)"

# ---------------------------------------------------------------- control logic
.PHONY: logic

logic: setup
	signoff sim $(CONFIG) logic --corner tt

# ---------------------------------------------------------------- control logic, routed
.PHONY: flow

flow: setup
	signoff sim $(CONFIG) flow --corner tt

# ---------------------------------------------------------------- noise budget, typical corner
# signoff sim exits 1 while a row is open, so the plot script, which needs the
# bench's jitter_ps and frac_jitter_ps, decides whether the target fails.
.PHONY: noise

noise: setup layout
	signoff sim $(CONFIG) noise --corner tt --out build/noise_sim \
		|| echo "noise: signoff sim left rows open or failed; the bench's own figures decide"
	$(PYTHON) scripts/plot_noise.py build/noise_sim/spec/noise/tt doc/plots/phase_noise_tt.png
	$(PYTHON) scripts/plot_noise.py build/noise_sim/spec/noise/tt doc/plots/phase_noise_frac_tt.png fractional

# ---------------------------------------------------------------- drawn prescaler
.PHONY: layout layout-plot
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/presc45.py build/layout/presc45.gds

layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/layout/presc45.gds doc/plots/presc45_layout.png

# the drawn prescaler's bench on its extraction, one corner
.PHONY: prescaler
prescaler: setup layout
	signoff sim signoff/presc45.toml prescaler --corner $(CORNER)
