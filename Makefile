#==============================================================================
# Makefile -- Seclift build, tests and sign-off
#==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/seclift.toml
CORNER  ?= typical
JOBS    ?= 8
PDK_ROOT ?= /opt/pdk

# A recipe that pipes into tee still fails with the command before it
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all build seq layout layout-png bias-table test signoff bench crossings mismatch scans linearity branches tracking clean

all: build

build: seq layout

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
# Drawn core
#------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := seclift_ota seclift_chch seclift_cls seclift_samp seclift_cmfb seclift_bias

layout: $(DRAWN:%=build/layout/%.gds)

# One Magic session a cell draws it from its own script and the shared
# helpers, checks its DRC count and exits non-zero on an error
build/layout/%.gds: layout/%.tcl layout/seclift_helpers.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $<

layout-png: layout
	for cell in $(DRAWN); do \
	    $(PYTHON) doc/plot_layout.py build/layout/$$cell.gds doc/layout_$$cell.png; \
	done

# The bias layout's row compares each line with the schematic at the same
# corner, so the table is made again whenever the schematic changes
bias-table:
	rm -rf build/bias-table
	$(SIGNOFF) sim signoff/seclift_bias.toml bias_levels --schematic \
	    --corner typical,slow,fast --out build/bias-table || true
	$(PYTHON) benches/bias_table.py build/bias-table benches/bias_schematic.csv

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

#------------------------------------------------------------------------------
# Recorded sweeps outside CI
#------------------------------------------------------------------------------

CROSSINGS       := ff_low_hot,ss_high,ss_passive_low,ff_passive_high
CROSSING_BENCHES := axbeta switch_ron clkgen loop startup stage trim

# Each block's shortest bench, and the stage and trim benches, at the
# corners that CI does not reach. Every bench runs, and the target fails at
# the end if any of them missed a row or failed.
crossings: build
	mkdir -p build/crossings
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim -j $(JOBS) benches/crossings.toml $$bench --corner $(CROSSINGS) \
	        --samples 0 --out build/crossings/$$bench \
	        | tee build/crossings/$$bench.log || status=1; \
	done; \
	exit $$status

# Least NMOS cascode current in E on the schematic OTA, whose devices have
# names, at the slow corner's two temperature ends
branches: build
	mkdir -p build/branches
	$(SIGNOFF) sim benches/schematic.toml branches --corner slow --schematic \
	    --samples 0 --at temp=-40,125 --out build/branches/run | tee build/branches/branches.log

# Code scans at typical with the trim point at each supply
scans: build
	mkdir -p build/scans
	for vdd in 1.62 1.8 1.98; do \
	    SECLIFT_TRIM_VDD=$$vdd $(SIGNOFF) sim $(CONFIG) trim --corner typical \
	        --samples 0 --at temp=27 --out build/scans/$$vdd \
	        | tee build/scans/$$vdd.log || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) axbeta --corner typical --at temp=27 --at vdd=1.62,1.8,1.98 \
	    --out build/scans/axbeta | tee build/scans/axbeta.log

# The trim bench over 30 fixed-seed mismatch samples at typical, 27 C
mismatch: build
	mkdir -p build/mismatch
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) trim --corner typical --samples 30 --at temp=27 \
	    --out build/mismatch/run | tee build/mismatch/trim.log
	$(PYTHON) benches/trim_table.py build/mismatch/run > build/mismatch/table.md

# The model alone at every corner and temperature end, fed by its block runs
# without the transistor trim, and a long spectrum of its pipeline at typical.
# Without the trim the agreement rows print nothing and signoff sim exits
# non-zero, so model_table.py checks that every run printed its figures.
linearity: build
	mkdir -p build/linearity
	SECLIFT_MODEL_BLOCKS_ONLY=1 $(SIGNOFF) sim $(CONFIG) model --corner typical,slow,fast \
	    --samples 0 --at temp=-40,27,125 --out build/linearity/run \
	    | tee build/linearity/model.log || true
	$(PYTHON) benches/model_table.py build/linearity/run > build/linearity/table.md
	$(PYTHON) model/pipeline.py build/linearity/run/spec/model/typical_temp_27* \
	    --points 65536 --cycles 2053 --out build/linearity/spectrum | tee build/linearity/spectrum.log

# The stage tracking a full-scale sine over 32 coherent conversions, at
# 0.31, 0.94 and 4.69 MHz, at typical and at slow, -40 C
TRACKING_CYCLES := 1,3,15

tracking: build
	mkdir -p build/tracking
	$(SIGNOFF) sim -j $(JOBS) benches/tracking.toml tracking --corner typical --samples 0 \
	    --at temp=27 --at cycles=$(TRACKING_CYCLES) --out build/tracking/typical \
	    | tee build/tracking/typical.log
	$(SIGNOFF) sim -j $(JOBS) benches/tracking.toml tracking --corner slow --samples 0 \
	    --at temp=-40 --at cycles=$(TRACKING_CYCLES) --out build/tracking/slow \
	    | tee build/tracking/slow.log
	for corner in typical slow; do \
	    $(PYTHON) benches/tracking_table.py build/tracking/$$corner || exit 1; \
	done | tee build/tracking/table.md

clean:
	rm -rf build
