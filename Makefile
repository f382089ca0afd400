#==============================================================================
# Makefile -- Seclift build, tests and sign-off
#==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/seclift.toml
CORNER  ?= typical
PDK_ROOT ?= /opt/pdk

.PHONY: all build seq test signoff bench clean

all: build

build: seq

#------------------------------------------------------------------------------
# Sequencer
#------------------------------------------------------------------------------

KIT_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB := build/sky130_fd_sc_hd__tt_025C_1v80.lib

seq: build/seclift_seq.spice

# A short TMPDIR, because abc can hang on a long one.
build/seclift_seq.spice: rtl/seclift_seq.sv rtl/seclift_seq.ys rtl/write_spice.py
	mkdir -p build
	ln -sf $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(SEQ_LIB)
	TMPDIR=/tmp yosys -q -l build/seclift_seq.yosys.log rtl/seclift_seq.ys
	$(PYTHON) rtl/write_spice.py build/seclift_seq.json seclift_seq \
	    $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
