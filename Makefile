# ----------------------------------------------------------------------------
# Makefile    OLACOUNT main job, tests, layout and crossings
# ----------------------------------------------------------------------------
# signoff, ngspice, the sky130 kit and klayout ($PYTHON_EXE) are tools of the
# machine; deps installs the one Python package that the plots need.

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/olacount.toml
COUNT_RUN := build/signoff/olacount.sim.count/spec/count/tt

.PHONY: count test unit deps pending bench clean corners-plot layout crossings records flow gate-rate

deps:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

count: deps layout
	$(SIGNOFF) sim $(CONFIG) count --corner tt
	grep '^step_mv' $(COUNT_RUN)/post.log
	$(PYTHON) tools/plot_count.py doc/plots/count_tt.png "count bench, tt (make count)" \
		$(COUNT_RUN)/count_samples.txt

# every drawn block, then the pixel tile that places them: build/gds/*.gds,
# doc/plots/core_layout.png, shaper_layout.png, column_layout.png and
# pixel_layout.png
# (klayout.db, which $PYTHON_EXE has)
layout:
	$(or $(PYTHON_EXE),python3) layout/olacount_core.py
	$(or $(PYTHON_EXE),python3) layout/olacount_quench.py
	$(or $(PYTHON_EXE),python3) layout/olacount_readout.py
	$(or $(PYTHON_EXE),python3) layout/olacount_shaper.py
	$(or $(PYTHON_EXE),python3) layout/olacount_column.py
	$(or $(PYTHON_EXE),python3) layout/olacount_pixel.py

# the sequencer through the stock flow on sky130hd, in build/flow
flow:
	bash flow/run_flow.sh

# one bench at one corner while designing: make bench B=pair C=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(or $(C),tt)

# unit tests of the tools, before any simulation
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test: unit layout
	$(SIGNOFF) run signoff/olacount_core.toml
	$(SIGNOFF) run signoff/olacount_blocks.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "---- design-review figures per corner (tools/figures.py) ----"
	$(PYTHON) tools/figures.py
	@$(MAKE) --no-print-directory pending

# the count bench, the model bench's aperture tables and the column bench at
# the five corners, from the last `make test`
RUN := build/signoff/olacount/spec
corners-plot: deps
	$(PYTHON) tools/plot_count.py doc/plots/count_corners.png "count bench, five corners (make test)" \
		$(foreach c,tt ss_cold ff_hot sf_hot fs_hot,$(RUN)/count/$(c)/count_samples.txt=$(c))
	$(PYTHON) tools/plot_aperture.py doc/plots/aperture.png \
		"model bench, the tile extracted, five corners (make test)" $(RUN)/model
	$(PYTHON) tools/plot_column.py doc/plots/column_out.png "column bench, five corners (make test)" \
		$(foreach c,tt ss_cold ff_hot sf_hot fs_hot,$(RUN)/column/$(c)=$(c))

# ---- crossings, once and outside CI ------------------------------------------
# Six runs at once, each with its own folder build/crossings/CORNER/BENCH and
# its output in BENCH.log beside it. Every run goes to its end before a failed
# one fails the target.
crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	date '+%Y-%m-%d %H:%M:%S %Z' > build/crossings/started
	corners="ss_cold_mim_high ss_cold_mim_typical ff_hot_1v62_mim_low ff_hot_1v62_mim_high \
	    ff_hot_1v62_mim_typical ff_hot_mim_low ss_hot_1v62 ff_cold_1v98"; \
	for corner in $$corners; do mkdir -p build/crossings/$$corner; done; \
	for bench in core count shaper pair aperture count_vex1; do \
	  for corner in $$corners; do echo "$$bench $$corner"; done; \
	done > build/crossings/jobs
	xargs -P 6 -L 1 sh -c 'bench=$$0; at=; \
	  if [ $$0 = count_vex1 ]; then bench=count; at="--at vex=1.0"; fi; \
	  out=build/crossings/$$1/$$0; \
	  $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $$1 $$at -j 1 --out $$out > $$out.log 2>&1; \
	  status=$$?; echo "$$0 at $$1: exit $$status"; exit $$status' < build/crossings/jobs; \
	status=$$?; \
	date '+%Y-%m-%d %H:%M:%S %Z' > build/crossings/finished; \
	grep -h '^row ' build/crossings/*/*.log; \
	exit $$status

# ---- long records on the model, outside CI -------------------------------------
# The model bench at the five corners (three at once), then full-range
# linearity and Poisson trains on the model with each corner's tables:
# doc/records.md, doc/plots/linearity.png and doc/plots/count_loss.png.
RECORDS := build/records
records: deps
	rm -rf $(RECORDS)
	mkdir -p $(RECORDS)
	printf '%s\n' tt ss_cold ff_hot sf_hot fs_hot | xargs -P 3 -I{} sh -c \
	  '$(SIGNOFF) sim $(CONFIG) model --corner {} --out $(RECORDS)/{} > $(RECORDS)/{}.log 2>&1; \
	   status=$$?; echo "model bench at {}: exit $$status"; exit $$status'
	$(PYTHON) model/records.py $(RECORDS)

# ---- pixel current against the gate rate, outside CI ------------------------
# The power bench at tt with the gate at 1 to 80 MHz, three runs at once:
# doc/gate_rate.md and doc/plots/gate_rate.png. signoff's verdict is ignored,
# since the rates above 50 MHz miss the power row by design; a rate with no
# figure fails the record.
GATE_RATES := 1e6,10e6,20e6,40e6,50e6,80e6
gate-rate: deps layout
	rm -rf build/gate_rate
	mkdir -p build/gate_rate
	-$(SIGNOFF) sim $(CONFIG) power --corner tt --at fgate=$(GATE_RATES) -j 3 \
		--out build/gate_rate/run > build/gate_rate/sim.log 2>&1
	cat build/gate_rate/sim.log
	$(PYTHON) tools/gate_rate.py build/gate_rate/sim.log doc/gate_rate.md doc/plots/gate_rate.png \
		"make gate-rate, $$(date +%Y-%m-%d)" $(GATE_RATES)

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

clean:
	rm -rf build spec
