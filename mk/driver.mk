# mk/driver.mk: the SST driver's targets (included by the Makefile).
#   make driver-bench      CORNER=tt: the sign-off's `driver` bench (benches/driver.py): five mismatch seeds,
#                          each with its own calibration, then levels, RLM, impedance; FFE table, return loss
#   make blocks-driver     block benches of the driver at typical: the FFE decode at every code, and at first-cut
#                          codes DC levels, impedance, pad-node
#                          capacitance and return loss (driver_block.py), and the 16 GBd transient
#   make driver-dc-table   the R2 table at typical -> doc/driver_dc_table.md (and build/plots/driver_rl.png)
#   make driver-codes      impedance code search at the five corners -> benches/lane_codes.toml
#   make driver-lsb        CORNER=ss_hot: the LSB resistor condition at the first seed, both signs; its
#                          curves -> tests/cases/curves_lsb_<plus|minus>_<corner>.json
PYTHON ?= python3

.PHONY: blocks-driver driver-bench driver-dc-table driver-codes driver-lsb
driver-bench:
	$(PYTHON) benches/driver.py --corner $(CORNER)

driver-lsb:
	$(PYTHON) benches/driver.py --corner $(CORNER) --lsb-only --cases tests/cases

blocks-driver:
	$(PYTHON) benches/blocks/ffe_decode.py --corner tt
	$(PYTHON) benches/driver_block.py --corner tt --quick
	$(PYTHON) benches/blocks/driver_tran.py --corner tt

driver-dc-table:
	$(PYTHON) benches/driver_block.py --corner tt --table

driver-codes:  ## JOBS=N runs N corners at once, each in its own run folder
	JOBS=$(or $(JOBS),1) $(PYTHON) benches/driver_block.py --lane-codes

# The trim's reach at $(CORNER): levels at the four trim extremes (the sign-off's `trim` bench).
.PHONY: driver-trim
driver-trim:
	$(PYTHON) benches/driver_block.py --corner $(CORNER) --trim-range
