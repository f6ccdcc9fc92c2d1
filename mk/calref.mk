# Calibration references: the reference ladder and the impedance replica.
_calref_default_goal := $(.DEFAULT_GOAL)
CORNER ?= tt

.PHONY: refladder-netlist block-refladder block-replica refladder-plot ladder-reduced-check
circuits/refladder.sp: scripts/refladder.tcl
	tclsh scripts/refladder.tcl $@

circuits/refladder_reduced.sp: scripts/refladder.tcl
	tclsh scripts/refladder.tcl -reduced $@

refladder-netlist: circuits/refladder.sp circuits/refladder_reduced.sp

block-refladder: circuits/refladder.sp
	$(PYTHON) benches/blocks/refladder_block.py --corner $(CORNER)

# the replica with the five named mismatch seeds, and the driver's impedance at its crossing codes
block-replica:
	$(PYTHON) benches/blocks/replica_block.py --corner $(CORNER) --seeds

refladder-plot: circuits/refladder.sp
	$(PYTHON) benches/blocks/refladder_block.py --corner tt --plot build/plots/refladder_settle.png

# the reduced ladder against the whole one at every corner, one after another (or make -j2)
LADDER_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
ladder-reduced-check: $(LADDER_CORNERS:%=build/ladder_reduced/%/figures.txt)
	$(PYTHON) benches/blocks/refladder_reduced_check.py --summary $^

build/ladder_reduced/%/figures.txt: circuits/refladder.sp circuits/refladder_reduced.sp
	mkdir -p $(@D)
	$(PYTHON) benches/blocks/refladder_reduced_check.py --corner $* --dir $(@D) > $@.part
	mv $@.part $@

.DEFAULT_GOAL := $(_calref_default_goal)
