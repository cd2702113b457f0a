PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_DIR := build/signoff/wiltune.sim.tune_ac/spec/tune_ac/tt

.PHONY: run plots test pytest signoff sim crossings layout extracted layout-plot datasheet-plots datasheet-table sweeps clean

# Python packages, installed once per build folder
DEPS := build/.deps
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# Power-up tuning and the AC response at tt
run: extracted
	signoff sim signoff/wiltune.toml tune_ac --corner tt --samples 0
	$(PYTHON) -m wiltune.plot $(RUN_DIR) build/plots

# doc/response.png and doc/vctrl.png are copies of the make run plots
plots: run
	cp build/plots/response.png build/plots/vctrl.png doc/

test: pytest signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

# signoff prints its own verdict last; OPEN exits 0, FAIL and ERROR do not.
# The configurations read build/layout and build/extracted, which a clean clone lacks,
# so the layout is drawn and extracted first. A failure there fails the target, and
# the configurations still run.
signoff:
	@status=0; $(MAKE) --no-print-directory extracted || status=1; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# One bench at one corner while designing: make sim BENCH=settle CORNER=tt
BENCH ?= tune_ac
CORNER ?= tt
sim: extracted
	signoff sim signoff/wiltune.toml $(BENCH) --corner $(CORNER)

# Every bench once at the crossings that the five corners leave out, outside CI
CROSSINGS := slow_hot_high_rc slow_hot_low_rc fast_cold_high_rc
CROSSING_BENCHES := tune_ac im3 noise integrator settle startup cmfb_loop ladder_cmfb_loop rgc_loop replica_loop rectifier_pair vtoi_sweep
crossings: extracted
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
		echo "== $$corner"; \
		signoff sim signoff/crossings/wiltune.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
		grep -E "^row" build/crossings/$$corner.log; \
	done; exit $$status

# Tuning-core layout, drawn by a klayout.db script: build/layout/tuning_core.gds
PYTHON_EXE ?= python3
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/tuning_core.py build/layout

# Magic's extraction of the core, and a copy with its parallel fingers merged into
# multi-finger devices, which the whole-filter benches simulate about 2.5 times faster
extracted: layout $(DEPS)
	signoff extract signoff/tuning_core.toml tuning_core
	$(PYTHON) -m wiltune.fingers build/extracted/tuning_core.spice build/extracted/tuning_core.merged.spice

# doc/layout.png, a view of the drawn tuning core with its blocks named
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/tuning_core.gds doc/layout.png

# The datasheet's curves in doc/plots and its table in doc/characteristics.rst, from
# the run folders and report of the last make signoff
datasheet-plots: $(DEPS)
	$(PYTHON) -m wiltune.sheet plots build/signoff/wiltune doc/plots

datasheet-table: $(DEPS)
	$(PYTHON) -m wiltune.sheet table build/signoff/wiltune/report.json doc/characteristics.rst

# Long two-tone records in doc/sweeps, outside CI: the model bench at every corner
# gives each corner's fitted model, the im3 bench one transistor point per corner,
# and a 100 us transistor record at tt the output spectrum.
SWEEP_DIR := build/sweeps
FIVE_CORNERS := tt,slow_cold,fast_hot,fast_hot_1v62,fast_cold_1v62
sweeps: extracted $(DEPS)
	rm -rf $(SWEEP_DIR)
	signoff sim signoff/wiltune.toml model --corner $(FIVE_CORNERS) --out $(SWEEP_DIR)/model
	signoff sim signoff/sweeps/wiltune.toml im3_point --corner $(FIVE_CORNERS) --out $(SWEEP_DIR)/im3
	signoff sim signoff/sweeps/wiltune.toml spectrum --corner tt --out $(SWEEP_DIR)/spectrum
	$(PYTHON) -m wiltune.sweeps $(SWEEP_DIR) doc/sweeps

clean:
	rm -rf build
