# Crossed corners (benches/crossed_corners.toml), by hand and outside CI.
#   make crossed JOBS=3   every block's shortest bench at every crossing, JOBS runs at once, each in
#                         build/crossed/<crossing>/<bench>/ (bench.log, run.json); then doc/crossed_corners.md
#   make crossed-clean    forget the runs (a run folder that holds run.json is not run again)
#   CROSSED_CORNERS, CROSSED_BENCHES   a subset, for a trial
_crossed_default_goal := $(.DEFAULT_GOAL)
PYTHON ?= python3
CROSSED_DIR := build/crossed
CROSSED_CORNERS ?= $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' benches/crossed_corners.toml)
# longest first, so that the last runs to start are short
CROSSED_BENCHES ?= refladder model comparator timing driver_block comparator_block selector_block \
  replica driver_tran clkdiv ser21 mux4 clkbuf
CROSSED_RUNS := $(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSED_CORNERS),$(CROSSED_DIR)/$(c)/$(b)/run.json))

# commands: $(1) the crossing, $(2) the run folder
crossed_clkbuf = $(PYTHON) benches/blocks/clkbuf.py --corner $(1)
crossed_clkdiv = $(PYTHON) benches/blocks/clkdiv.py --corner $(1)
crossed_ser21 = $(PYTHON) benches/blocks/ser21.py --corner $(1)
crossed_mux4 = $(PYTHON) benches/blocks/mux4.py --corner $(1)
crossed_timing = $(PYTHON) benches/timing.py --corner $(1) --workdir $(2)
crossed_driver_block = $(PYTHON) benches/driver_block.py --corner $(1)
crossed_comparator_block = $(PYTHON) benches/blocks/comparator_block.py --corner $(1)
crossed_selector_block = $(PYTHON) benches/blocks/selector_block.py --corner $(1)
crossed_refladder = $(PYTHON) benches/blocks/refladder_block.py --corner $(1)
crossed_replica = $(PYTHON) benches/blocks/replica_block.py --corner $(1)
crossed_comparator = $(PYTHON) benches/comparator.py --corner $(1)
crossed_model = $(PYTHON) benches/lane.py --model-only --corner $(1) --dir $(2)

# lane_codes.toml has no codes at a crossing: the transient takes those of driver_block's own search there
crossed_driver_tran = $(PYTHON) benches/blocks/driver_tran.py --corner $(1)
crossed_args_driver_tran = --codes-from $(CROSSED_DIR)/$(1)/driver_block/bench.log
$(foreach c,$(CROSSED_CORNERS),$(eval $(CROSSED_DIR)/$(c)/driver_tran/run.json: $(CROSSED_DIR)/$(c)/driver_block/run.json))

.PHONY: crossed crossed-runs crossed-clean
crossed:
	$(MAKE) --no-print-directory -j$(or $(JOBS),1) crossed-runs
	$(PYTHON) benches/crossed.py summary --out doc/crossed_corners.md

crossed-runs: $(CROSSED_RUNS)

# A bench that honours $SIGNOFF_DIR (or takes a folder) writes its decks into the run folder; the
# serialiser, comparator and selector block benches keep their own build/<area>/<crossing>/.
$(CROSSED_DIR)/%/run.json:
	SIGNOFF_DIR=$(abspath $(@D)) $(PYTHON) benches/crossed.py run $(@D) $(call crossed_args_$(*F),$(*D)) \
	  -- $(call crossed_$(*F),$(*D),$(abspath $(@D)))

crossed-clean:
	rm -rf $(CROSSED_DIR)

.DEFAULT_GOAL := $(_crossed_default_goal)
