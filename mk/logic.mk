# mk/logic.mk: the logic's targets (included by the Makefile).
#   make logic-synth        Yosys (read_slang) synthesis of rtl/*.sv; fails on an error or a latch
#   make logic-test         pytest of the logic (trim map, runner, measurements)
#   make logic-bench        the `logic` command bench (cocotb cases and the reset test)
#   make logic-trace        the training-trace plot doc/plots/training_trace.png (tt curves, or
#                           CURVES=<curves json> RUN_NAME="<the run that made them>")
#   make logic-trim-rom     rtl/trim_decode.sv from circuits/top/driver.tcl's map (about 30 s)
#   make logic-gate         the bench's cases on the synthesised netlist (hierarchy kept; about 8 min);
#                           LOGIC_FRONTEND=native reads the RTL with Yosys's own read_verilog -sv
_logic_default_goal := $(.DEFAULT_GOAL)
PYTHON ?= python3
LOGIC_BUILD := build/logic

LOGIC_FRONTEND ?= slang
LOGIC_READ_slang := read_slang rtl/*.sv --top pam4tx_logic --keep-hierarchy
LOGIC_READ_native := read_verilog -sv rtl/*.sv

.PHONY: logic-synth logic-test logic-bench logic-trace logic-trim-rom logic-gate

logic-synth:
	@mkdir -p $(LOGIC_BUILD)/synth
	yosys -q -l $(LOGIC_BUILD)/synth/yosys.log -p "read_slang rtl/*.sv --top pam4tx_logic; \
	  synth -top pam4tx_logic; check -assert; \
	  select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$dlatch* t:\$$adlatch* t:\$$sr; \
	  tee -o $(LOGIC_BUILD)/synth/stat.txt stat"
	@grep -E "^ +[0-9]+ +cells$$" $(LOGIC_BUILD)/synth/stat.txt | tail -1 | awk '{print "logic_cells = " $$1}'

logic-test:
	$(PYTHON) -m pytest -q tests/test_trim_map.py $(wildcard tests/test_logic*.py)

logic-bench:
	$(PYTHON) benches/logic.py

# RUN_NAME (mk/docs.mk) names the run that made CURVES; the committed tt curves name their own maker
CURVES ?=

logic-trace:
	$(PYTHON) benches/logic.py --trace doc/plots/training_trace.png \
	  $(if $(CURVES),--curves $(CURVES) $(if $(RUN_NAME),--run-name "$(RUN_NAME)"))

logic-gate:
	@mkdir -p $(LOGIC_BUILD)/gate
	yosys -q -l $(LOGIC_BUILD)/gate/yosys_$(LOGIC_FRONTEND).log -p "$(LOGIC_READ_$(LOGIC_FRONTEND)); \
	  synth -top pam4tx_logic; check -assert; write_verilog -noattr $(LOGIC_BUILD)/gate/netlist_$(LOGIC_FRONTEND).v"
	$(PYTHON) benches/logic.py --netlist $(LOGIC_BUILD)/gate/netlist_$(LOGIC_FRONTEND).v

logic-trim-rom:
	tclsh rtl/trim_decode.tcl rtl/trim_decode.sv

.DEFAULT_GOAL := $(_logic_default_goal)
