# Serialiser: clkbuf, clkdiv, ser21, mux4 and their wiring (circuits/top/serializer.sp).
# Included by the project's Makefile; it leaves the Makefile's default goal as it found it.
_serializer_default_goal := $(.DEFAULT_GOAL)
CORNER ?= tt
SER_BLOCKS := clkbuf clkdiv ser21 mux4

# The wiring is written by a Tcl netlister (ports, groups, selects, retime phases, wire loads).
circuits/top/serializer.sp: scripts/serializer.tcl
	tclsh scripts/serializer.tcl $@

.PHONY: serializer-netlist blocks-serializer timing
serializer-netlist: circuits/top/serializer.sp

# Block benches at $(CORNER), one after another; stops at the first that fails.
blocks-serializer:
	@set -e; for b in $(SER_BLOCKS); do echo "== $$b ($(CORNER))"; \
	  python3 benches/blocks/$$b.py --corner $(CORNER); done

# The R1 timing bench of the whole serialiser at $(CORNER). LAUNCH_PS="EARLY LATE" moves the ends
# of the d2g window after the launching ck2g fall F (default 60 400).
timing: circuits/top/serializer.sp
	python3 benches/timing.py --corner $(CORNER) $(if $(LAUNCH_PS),--launch-ps $(LAUNCH_PS))

.DEFAULT_GOAL := $(_serializer_default_goal)
