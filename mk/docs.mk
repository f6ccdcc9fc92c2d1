# The datasheet's plots (included by the Makefile). Each is a small PNG under doc/plots/.
#   make datasheet-plots   all of the below that need no sign-off run, then those that read one
#   make wire-study        SIGNOFF_RUN=build/signoff/pam4tx: the 1x/2x table (build/wire_study/table.md)
#                          and doc/plots/wire_study.png from the run's lane and driver logs
#   make eye-plots         SIGNOFF_RUN=...: the far-end eyes at tt and ss_hot from the run's lane benches
#   make results-table     SIGNOFF_RUN=...: the README's table of results, a column a corner, and the
#                          logic's flow table (build/datasheet/results.md)
#   make margin-table      SIGNOFF_RUN=...: each binding row's worst figure, limit, margin and corner, from
#                          the run's report (build/datasheet/margins.md)
#   RUN_NAME               the run's name printed on the plots and tables ("CI of <commit>")
PYTHON ?= python3
SIGNOFF_RUN ?= build/signoff/pam4tx
RUN_NAME ?= $(SIGNOFF_RUN)

.PHONY: datasheet-plots wire-study eye-plots
datasheet-plots: channel-plot model-plot logic-trace wire-study eye-plots

wire-study:
	@mkdir -p build/wire_study
	$(PYTHON) scripts/wire_study.py $(SIGNOFF_RUN) --plot doc/plots/wire_study.png --name "$(RUN_NAME)" \
	  > build/wire_study/table.md
	@cat build/wire_study/table.md

eye-plots:
	@for c in tt ss_hot; do f=$(SIGNOFF_RUN)/spec/lane/$$c/eye.png; \
	  test -s $$f || { echo "no eye plot: $$f" >&2; exit 1; }; cp $$f doc/plots/lane_eye_$$c.png; done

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

# the datasheet's margin table from the same run's report
.PHONY: margin-table
margin-table:
	@mkdir -p build/datasheet
	$(PYTHON) scripts/margin_table.py $(SIGNOFF_RUN) --name "$(RUN_NAME)" > build/datasheet/margins.md
	@cat build/datasheet/margins.md
