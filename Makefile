# Isspra build and sign-off

CONFIG := signoff/isspra.toml
CROSSINGS := crossings/isspra_crossings.toml
CROSSING_CORNERS := ff_hot_low,ss_hot_rclow,ss_cold_rclow,ff_cold_rchigh,ff_hot_rchigh
LAYOUT_CONFIG := signoff/isspra_div2a.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PLOT_ENV ?= /tmp/isspra-plotenv
PLOT_PYTHON ?= $(PLOT_ENV)/bin/python
JOBS ?= $(shell nproc)
TEST_LOGS := build/test
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test unit signoff pending clean layout extraction layout-png crossings d2s-delay datasheet datasheet-table datasheet-runs flow selftest

# Divide bench at typical, 2.0 GHz and 200 mVpp
sim:
	signoff sim $(CONFIG) divide --corner tt --at ratio=4 --at fin=2e9 --at vin=0.2 --out build/sim -j 1

# Unit tests, both sign-off configurations at once, then the pending list
# The analog configuration runs niced, so it takes the cores that the models configuration leaves
# idle near its end without stretching the models' long runs towards their time-outs. Each run
# writes its own log, printed once both have ended.
test: extraction
	$(PYTHON) -m pytest -v tests
	@mkdir -p $(TEST_LOGS); status=0; \
	  echo "signoff run $(CONFIG) and $(LAYOUT_CONFIG) at once, logs in $(TEST_LOGS)"; \
	  signoff run $(CONFIG) -j $(JOBS) > $(TEST_LOGS)/models.log 2>&1 & models=$$!; \
	  nice -n 10 signoff run $(LAYOUT_CONFIG) -j $(JOBS) > $(TEST_LOGS)/analog.log 2>&1 & analog=$$!; \
	  wait $$models || status=$$?; echo "$(CONFIG) ended"; \
	  wait $$analog || status=$$?; echo "$(LAYOUT_CONFIG) ended"; \
	  cat $(TEST_LOGS)/models.log $(TEST_LOGS)/analog.log; \
	  $(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -v tests

signoff: extraction
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(LAYOUT_CONFIG) -j $(JOBS)

# Drawn div2a, written to build/layout/isspra_div2a.gds
layout:
	mkdir -p build/layout
	$(MAGIC) layout/isspra_div2a.tcl

# div2a's extraction with parallel fingers merged, which every bench simulates
# Keep this apart from the layout target. The lvs fault rebuilds with make layout, and an extraction
# there would refuse the faulty layout and stop the build before signoff's own LVS can fail it.
extraction: layout
	rm -f build/extracted/isspra_div2a.merged.spice
	signoff extract $(LAYOUT_CONFIG) isspra_div2a -D merged= --to build/extracted
	$(PYTHON) layout/merge_fingers.py build/extracted/isspra_div2a.spice build/extracted/isspra_div2a.merged.spice

# Picture of the drawn div2a for the documents
layout-png: layout
	$(KLAYOUT_PYTHON) layout/isspra_div2a_png.py

# Self-test counter on the model, and through the flow into build/flow
selftest:
	signoff sim $(CONFIG) selftest --out build/selftest -j 1

flow:
	flow/run.sh build/flow

# Each block's shortest bench at the crossings, outside CI (results in doc/crossings.rst)
crossings: extraction
	signoff sim $(CROSSINGS) loop stage --corner $(CROSSING_CORNERS) --at fin=0.5e9,2e9 --at vin=0.2 --out build/crossings/clock -j $(JOBS)
	signoff sim $(CROSSINGS) divide --corner $(CROSSING_CORNERS) --at ratio=4 --at fin=0.5e9,2e9 --at vin=0.2 --out build/crossings/divide -j $(JOBS)
	signoff sim $(CROSSINGS) swing startup idle --corner $(CROSSING_CORNERS) --out build/crossings/bias -j $(JOBS)
	signoff sim $(CROSSINGS) duty --corner $(CROSSING_CORNERS) --samples 2 --out build/crossings/converter -j $(JOBS)
	signoff sim $(CROSSINGS) divide --corner $(CROSSING_CORNERS) --at ratio=8 --at fin=0.5e9,2e9 --at vin=0.2 --out build/crossings/divide8 -j $(JOBS)
	signoff sim $(CROSSINGS) mode_change --corner $(CROSSING_CORNERS) --at fin=2e9 --at vin=0.2 --out build/crossings/mode_change -j $(JOBS)

# Converter delay at the four corners in both modes, outside CI (results in doc/datasheet.rst)
d2s-delay: extraction
	signoff sim $(CROSSINGS) d2s_delay --corner tt,ss_hot,ss_cold,ff_cold --at ratio=4,8 --out build/d2s_delay -j $(JOBS)

# Datasheet sweeps, outside CI (the plots also read the last sign-off run)
SWEEP_FIN := 0.3e9,0.5e9,1e9,1.5e9,2e9,2.5e9,3e9,3.5e9,4e9,4.5e9,5e9,5.5e9,6e9
CURRENT_FIN := 0.5e9,1e9,1.5e9,2e9,2.5e9,3e9
datasheet-runs: extraction
	signoff sim $(CONFIG) sensitivity --corner tt,ss_hot --at fin=$(SWEEP_FIN) --samples 0 --out build/datasheet/sensitivity -j $(JOBS)
	signoff sim $(CONFIG) divide --corner tt --at fin=$(CURRENT_FIN) --at vin=0.2 --out build/datasheet/current -j $(JOBS)
	signoff sim $(CONFIG) model --corner tt,ss_hot --out build/datasheet/model -j $(JOBS)
	signoff sim $(CONFIG) model_current --corner tt --out build/datasheet/model_current -j $(JOBS)
	signoff sim $(CONFIG) mode_change --corner tt --out build/datasheet/mode_change -j $(JOBS)

# Datasheet plots and table from the sweeps and the last sign-off run, named by RUN
RUN ?= the last sign-off run
datasheet: layout-png $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots.py build/datasheet build/signoff doc "$(RUN)"

# The datasheet's table of figures alone, from the last sign-off run, named by RUN
datasheet-table:
	$(PYTHON) doc/plots.py --table build/signoff doc "$(RUN)"

# Plotting environment, kept outside the checkout
$(PLOT_ENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q matplotlib

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec

# The select's first latch brought to balance against q3 at ss_hot, outside CI (results in doc/datasheet.rst)
# The mode_change bench runs the metastability deck in place of its own. That deck prints no settle
# time, so signoff sim reports the settle row unmeasured and exits non-zero, which is ignored here.
metastability: extraction
	-signoff sim $(CONFIG) mode_change -D change_deck=metastability --corner ss_hot --out build/metastability -j 1

# Start-up with div8 high at every corner, outside CI (results in doc/datasheet.rst)
startup-div8: extraction
	signoff sim $(CONFIG) startup --corner tt,ss_hot,ss_cold,ff_cold --at ratio=8 --out build/startup-div8 -j 2

# Alternation of out's periods with div8 high at every corner, at the finer step, outside CI (results in doc/datasheet.rst)
alternation-div8: extraction
	signoff sim $(CONFIG) divide --corner tt,ss_hot,ss_cold,ff_cold --at ratio=8 --at fin=2e9 --at vin=0.2 --at fine=1 --out build/alternation-div8 -j $(JOBS)

# Supply-induced jitter with div8 high against a divide-by-8 of the kit's flip-flops, outside CI (results in doc/datasheet.rst)
supply-jitter-divide8: extraction
	signoff sim $(CONFIG) supply_jitter --corner tt,ss_hot,ss_cold,ff_cold --at ratio=8 --at fin=0.5e9 --at vin=0.2 --at ftone=1e6,1e7,5e7 --out build/supply-jitter-divide8 -j $(JOBS)

.PHONY: metastability startup-div8 alternation-div8 supply-jitter-divide8
