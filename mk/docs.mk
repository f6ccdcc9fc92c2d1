# The datasheet's plots (included by the Makefile). Each is a small PNG under doc/plots/.
#   make datasheet-plots   SIGNOFF_RUN=... RUN_NAME=...: the same as run-plots
#   make wire-study        SIGNOFF_RUN=build/signoff/pam4tx: the 1x/2x table (build/wire_study/table.md)
#                          and doc/plots/wire_study.png from the run's lane and driver logs
#   make eye-plots         SIGNOFF_RUN=...: the far-end eyes at tt and ss_hot from the run's lane benches
#   make results-table     SIGNOFF_RUN=...: the README's table of results, a column a corner, and the
#                          logic's flow table (build/datasheet/results.md)
#   make margin-table      SIGNOFF_RUN=...: each binding row's worst figure, limit, margin and corner, from
#                          the run's report (build/datasheet/margins.md)
#   make run-plots         SIGNOFF_RUN=... RUN_NAME=...: every plot of doc/plots from one sign-off run: the
#                          plots its benches drew (channel, eyes, bathtub, return loss; titled by the
#                          run's $$PAM4TX_RUN_NAME), the training trace on its tt curves, the wire study
#                          and the routed logic from its flow folder
#   make trim-table        SIGNOFF_RUN=... RUN_NAME=... [BEFORE_RUN=... BEFORE_NAME=...]: the driver's trim
#                          codes, RLM and decisions at every corner, in one run or two side by side
#                          (build/datasheet/trim.md)
#   make row-compare       BEFORE_RUN=... BEFORE_NAME=... SIGNOFF_RUN=... RUN_NAME=...: every row's worst
#                          figure in two runs, its move and the move's share of the first run's margin
#                          (build/datasheet/rows.md); exits 3 where a row moved by more than a tenth
#   RUN_NAME               the run's name printed on the plots and tables ("CI of <commit>")
PYTHON ?= python3
SIGNOFF_RUN ?= build/signoff/pam4tx
RUN_NAME ?= $(SIGNOFF_RUN)

.PHONY: datasheet-plots wire-study eye-plots run-plots
datasheet-plots: run-plots

wire-study:
	@mkdir -p build/wire_study
	$(PYTHON) scripts/wire_study.py $(SIGNOFF_RUN) --plot doc/plots/wire_study.png --name "$(RUN_NAME)" \
	  > build/wire_study/table.md
	@cat build/wire_study/table.md

eye-plots:
	@for c in tt ss_hot; do f=$(SIGNOFF_RUN)/spec/lane/$$c/eye.png; \
	  test -s $$f || { echo "no eye plot: $$f" >&2; exit 1; }; cp $$f doc/plots/lane_eye_$$c.png; done

RUN_PLOTS := channel/tt/channel_loss.png:channel_loss lane/tt/eye.png:lane_eye_tt \
	lane/ss_hot/eye.png:lane_eye_ss_hot model/tt/bathtub.png:bathtub_tt driver/tt/driver_rl.png:driver_rl

run-plots:
	@for p in $(RUN_PLOTS); do f=$(SIGNOFF_RUN)/spec/$${p%%:*}; \
	  test -s $$f || { echo "no plot in the run: $$f" >&2; exit 1; }; \
	  cp $$f doc/plots/$${p##*:}.png; echo "doc/plots/$${p##*:}.png from $$f"; done
	$(MAKE) --no-print-directory logic-trace CURVES=$(SIGNOFF_RUN)/spec/driver/tt/curves_mc1.json \
	  RUN_NAME="$(RUN_NAME)"
	$(MAKE) --no-print-directory wire-study SIGNOFF_RUN=$(SIGNOFF_RUN) RUN_NAME="$(RUN_NAME)"
	$(MAKE) --no-print-directory flow-plot FLOW_WORK=$(SIGNOFF_RUN)/spec/flow/tt RUN_NAME="$(RUN_NAME)"

# the electrical table (min, typ, max over corners and seeds) from the same run
.PHONY: datasheet-table
datasheet-table:
	@mkdir -p build/datasheet
	$(PYTHON) scripts/datasheet_table.py $(SIGNOFF_RUN) --name "$(RUN_NAME)" > build/datasheet/electrical.md
	@cat build/datasheet/electrical.md

# the README's tables from the same run
.PHONY: results-table
results-table:
	@mkdir -p build/datasheet
	$(PYTHON) scripts/results_table.py $(SIGNOFF_RUN) > build/datasheet/results.md
	@cat build/datasheet/results.md

# the trim of two runs side by side
.PHONY: trim-table
trim-table:
	@mkdir -p build/datasheet
	$(PYTHON) scripts/trim_table.py $(BEFORE_RUN) $(SIGNOFF_RUN) \
	  --names $(if $(BEFORE_RUN),"$(or $(BEFORE_NAME),$(BEFORE_RUN))") "$(RUN_NAME)" > build/datasheet/trim.md
	@cat build/datasheet/trim.md

# the datasheet's margin table from the same run's report
.PHONY: margin-table
margin-table:
	@mkdir -p build/datasheet
	$(PYTHON) scripts/margin_table.py $(SIGNOFF_RUN) --name "$(RUN_NAME)" > build/datasheet/margins.md
	@cat build/datasheet/margins.md

# every row of two runs side by side
.PHONY: row-compare
row-compare:
	@mkdir -p build/datasheet
	$(PYTHON) scripts/row_compare.py $(BEFORE_RUN) $(SIGNOFF_RUN) \
	  --names "$(or $(BEFORE_NAME),$(BEFORE_RUN))" "$(RUN_NAME)" > build/datasheet/rows.md; \
	  status=$$?; cat build/datasheet/rows.md; exit $$status
