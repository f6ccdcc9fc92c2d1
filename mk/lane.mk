# lane.mk: the lane bench (included by the Makefile).
#   make lane        CORNER=tt: PRBS7 through the transistor lane and channel (benches/lane.py), figures
#                    printed; the eye plot in build/lane/<corner>/eye.png (the committed plots come from
#                    a sign-off run by `make run-plots`)
#   make lane-deck   write the corner's lane deck only (circuits/top/lane.tcl; the bench's short clock
#                    run gives the ck2g edges that time the d2g stimulus)
#   WIRE_SCALE=2     the doubled-wire study (build/lane/<corner>_wires2/)
#   make lane-standin the bench on behavioural stand-ins (test parts), to prove its plumbing fast
#   make lane-reference  CORNER=ss_hot: the bench, then its lane deck once more at the reference accuracy
#                    (default tolerances, 0.5 ps step), and how far the level means and crossings moved
#                    (build/lane_reference/<corner>/; about an hour of one core)
PYTHON ?= python3
CORNER ?= tt
LANE_ARGS = --corner $(CORNER) $(if $(WIRE_SCALE),--wire-scale $(WIRE_SCALE))

.PHONY: lane lane-deck lane-reference
lane:
	$(PYTHON) benches/lane.py $(LANE_ARGS)

lane-deck:
	$(PYTHON) benches/lane.py $(LANE_ARGS) --deck-only

# The bench's plumbing on behavioural stand-ins (tests/cases/standins.sp; never the landed lane):
# about half a minute; figures printed as "stand-ins", not schematic.
.PHONY: lane-standin
lane-standin:
	$(PYTHON) benches/lane.py --corner tt --standin serializer,driver --dir build/lane_standin/tt

lane-reference:
	$(PYTHON) benches/lane.py $(LANE_ARGS) --reference --dir build/lane_reference/$(CORNER)$(if $(WIRE_SCALE),_wires$(WIRE_SCALE))
