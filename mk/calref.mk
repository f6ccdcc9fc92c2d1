# Calibration references: the reference ladder and the impedance replica.
_calref_default_goal := $(.DEFAULT_GOAL)
CORNER ?= tt

.PHONY: refladder-netlist block-refladder block-replica refladder-plot
circuits/refladder.sp: scripts/refladder.tcl
	tclsh scripts/refladder.tcl $@

refladder-netlist: circuits/refladder.sp

block-refladder: circuits/refladder.sp
	$(PYTHON) benches/blocks/refladder_block.py --corner $(CORNER)

# the replica with the five named mismatch seeds, and the driver's impedance at its crossing codes
block-replica:
	$(PYTHON) benches/blocks/replica_block.py --corner $(CORNER) --seeds

refladder-plot: circuits/refladder.sp
	$(PYTHON) benches/blocks/refladder_block.py --corner tt --plot build/plots/refladder_settle.png

.DEFAULT_GOAL := $(_calref_default_goal)
