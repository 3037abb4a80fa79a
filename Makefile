# OLACOUNT: the main job and the tests.
#   make count   the count bench at tt: prints the 48 steps and writes
#                docs/plots/count_tt.png
#   make test    signoff run signoff/olacount.toml (exits non-zero on
#                SIGNOFF FAIL or ERROR), then prints the design-review
#                figures per corner and signoff/pending
#   make corners-plot  docs/plots/count_corners.png from the last make test
# signoff, ngspice and the sky130 kit are tools of the machine; deps installs
# the Python package that the plot needs.

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/olacount.toml
COUNT_RUN := build/signoff/olacount.sim.count/spec/count/tt

.PHONY: count test deps pending bench clean corners-plot

deps:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

count: deps
	$(SIGNOFF) sim $(CONFIG) count --corner tt
	grep '^step_mv' $(COUNT_RUN)/run.log
	$(PYTHON) tools/plot_count.py docs/plots/count_tt.png "count bench, tt (make count)" \
		$(COUNT_RUN)/count_samples.txt

# one bench at one corner while designing: make bench B=pair C=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(or $(C),tt)

test:
	$(SIGNOFF) run $(CONFIG)
	@echo "---- design-review figures per corner (tools/figures.py) ----"
	$(PYTHON) tools/figures.py
	@$(MAKE) --no-print-directory pending

# the count bench at the five corners, from the last `make test`
RUN := build/signoff/olacount/spec/count
corners-plot: deps
	$(PYTHON) tools/plot_count.py docs/plots/count_corners.png "count bench, five corners (make test)" \
		$(foreach c,tt ss_cold ff_hot sf_hot fs_hot,$(RUN)/$(c)/count_samples.txt=$(c))

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

clean:
	rm -rf build spec
