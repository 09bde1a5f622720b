CONFIG := signoff/receiver.toml
BENCHES := ac step noise transfer zero power prbs loop startup overload
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

BLOCKS := tia_block bias_block
DRAWN := ccii_core tia bias

.PHONY: table blocks datapath test unit rules signoff crossings eyes layout plot plots prbs-source nodeset clean

# chain benches at the typical corner, then their rows
table: layout
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo
	@head -n 2 build/signoff/receiver.sim.ac/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/receiver.sim.$$bench/spec/table.md; done

# block benches at every corner
blocks: layout
	@for bench in $(BLOCKS); do \
	  for corner in tt ss_hot ss_hot_bcs ss_cold ff_cold; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# the data path's benches that CI's time cannot hold: the transient benches
# of rx at every corner and the threshold bench's 30 samples at every corner
# (about four CPU-hours); each bench's runs stay in build/datapath
DATAPATH := rxd los acquire threshold
JOBS ?= 8

datapath: layout
	@mkdir -p build/datapath
	@for bench in $(DATAPATH); do \
	  samples=0; [ $$bench = threshold ] && samples=30; \
	  signoff sim $(CONFIG) $$bench -j $(JOBS) --samples $$samples; \
	  rm -rf build/datapath/$$bench; \
	  cp -r build/signoff/$(basename $(notdir $(CONFIG))).sim.$$bench/spec/$$bench build/datapath/ || exit 1; \
	done

# datasheet plots from the benches' curves, one simulation at a time
# signoff sim clears a bench's whole spec folder on every call, so each
# corner's run folder is copied to build/plots before the next corner runs.
PLOT_RUNS := build/plots
PLOT_CORNERS := tt ss_hot ss_hot_bcs
TRANSFER_CORNERS := tt ss_hot ss_hot_bcs ss_cold ff_cold

plots: layout
	@rm -rf $(PLOT_RUNS)
	@for run in $(foreach bench,ac step noise,$(addprefix $(bench):,$(PLOT_CORNERS))) \
	    $(addprefix transfer:,$(TRANSFER_CORNERS)); do \
	  bench=$${run%%:*}; corner=$${run#*:}; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  mkdir -p $(PLOT_RUNS)/$$bench; \
	  cp -r build/signoff/$(basename $(notdir $(CONFIG))).sim.$$bench/spec/$$bench/$$corner $(PLOT_RUNS)/$$bench/ || exit 1; \
	done
	$(PYTHON) doc/plots.py --runs $(PLOT_RUNS)

test: unit rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# the project's own LU.b and wide-metal spacing check on every drawn block
rules: layout
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/check_rules.py build/gds/$$cell.gds || exit 1; \
	done

# every configuration at once, so that the small blocks' runs fill the cores
# that the receiver's last long runs leave idle; each run's output follows
# when it ends, in a fixed order
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & echo $$! > build/logs/signoff-$$name.pid; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$(cat build/logs/signoff-$$name.pid) || status=1; \
	  cat build/logs/signoff-$$name.log; \
	done; \
	exit $$status

# short benches away from the locked corners, outside CI
crossings: layout
	$(PYTHON) benches/crossings.py --out build/crossings.rst

prbs-source:
	$(PYTHON) benches/make_prbs.py

# nodesets of rx from a dark operating point at tt, after a change of the
# data path's nodes; the operating point comes from a 40 us transient
nodeset: layout
	signoff sim $(CONFIG) nodeset --corner tt --samples 0
	$(PYTHON) benches/make_nodeset.py build/signoff/$(basename $(notdir $(CONFIG))).sim.nodeset/spec/nodeset/tt/dark.ic benches/rx_nodeset.sp

clean:
	rm -rf build spec

# drawn blocks, build/gds/CELL.gds
layout:
	@for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$$cell.py || exit 1; \
	done

plot: layout
	@for cell in $(DRAWN); do $(PYTHON) layout/plot_layout.py $$cell || exit 1; done

# model bench at every corner, then the PRBS15 eyes at tt and at the worst
# corners by the model's own figures. The model bench runs two ngspice decks
# at once, so -j 1 keeps signoff to one corner at a time.
EYE_CORNERS := tt,ss_hot,ss_hot_bcs,ss_cold,ff_cold

eyes: layout
	rm -f build/eyes/*.png build/eyes/*.json build/eyes/eyes.rst
	signoff sim $(CONFIG) model --corner $(EYE_CORNERS) --samples 0 -j 1 --out build/eyes/model
	$(PYTHON) model/eyes.py --models build/eyes/model/spec/model --corners $(EYE_CORNERS) --out build/eyes
