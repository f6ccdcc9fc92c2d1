# mk/flow.mk: the logic through the kit's stock OpenROAD flow (included by the Makefile)
#   make flow            ORFS on asap7 with flow/config.mk, into $(FLOW_WORK) (FLOW_STAGE=cts stops early)
#   make flow-sta        OpenSTA on the routed design, one corner a session
#   make flow-plot       the routed layout as doc/plots/logic_layout.png, titled with RUN_NAME
_flow_default_goal := $(.DEFAULT_GOAL)
FLOW_WORK ?= build/flow/run
FLOW_CORES ?= 8
FLOW_STAGE ?= finish
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
	WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow-sta flow-plot flow-clean

flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	@mkdir -p $(FLOW_WORK)
	$(ORFS) $(FLOW_STAGE)

flow-sta:
	python3 benches/flow.py --sta-only --work $(FLOW_WORK)

flow-plot:
	@mkdir -p build/flow_plot
	$(PYTHON_EXE) flow/layout_png.py --work $(FLOW_WORK) --out build/flow_plot/layout.png
	$(PYTHON) scripts/png_title.py build/flow_plot/layout.png doc/plots/logic_layout.png \
	  --title "routed logic, metal M1 to M7, $(or $(RUN_NAME),flow work $(FLOW_WORK))"

flow-clean:
	rm -rf $(FLOW_WORK)

.DEFAULT_GOAL := $(_flow_default_goal)
