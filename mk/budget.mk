# mk/budget.mk: the link budget (included by the Makefile).
#   make budget CORNER=tt   the budget at one corner (benches/budget.py): the driver's step and the model,
#                           the serialiser's block benches and its timing bench, one ngspice job at a time,
#                           against the transistor lane's run in BUDGET_LANE; tables in build/budget/<corner>
#   make link-budget        tt, ss_cold and ss_hot -> doc/link_budget.md
#   BUDGET_LANE             folder of the lane's runs, one <corner>/ each (command.log, far.txt, pads.txt);
#                           by default those of the sign-off run in SIGNOFF_RUN
#   BUDGET_LANE_NAME        that run's name in the tables
PYTHON ?= python3
CORNER ?= tt
SIGNOFF_RUN ?= build/signoff/pam4tx
RUN_NAME ?= $(SIGNOFF_RUN)
BUDGET_LANE ?= $(SIGNOFF_RUN)/spec/lane
BUDGET_LANE_NAME ?= $(RUN_NAME)
BUDGET_ARGS = --lane-run $(BUDGET_LANE) --lane-name "$(BUDGET_LANE_NAME)"

.PHONY: budget link-budget
budget:
	$(PYTHON) benches/budget.py --corner $(CORNER) $(BUDGET_ARGS)

link-budget:
	$(PYTHON) benches/budget.py --corner tt --corner ss_cold --corner ss_hot $(BUDGET_ARGS) --doc doc/link_budget.md
