# ------------------------------------------------------------------------------
# Makefile: Tsuru column builds, benches and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tsuru.toml
CORNER  ?= tt

RTL     := rtl/cds_sequencer.sv benches/logic/column_logic.sv
LOGIC   := build/rtl/column_logic build/rtl/column_logic_settle build/rtl/column_logic_ramp

SETTLE_TICKS := -Pcolumn_logic.ROW_TICKS=170 -Pcolumn_logic.SHS_OPEN=80 \
                -Pcolumn_logic.RST_RISE=82 -Pcolumn_logic.RST_FALL=93 \
                -Pcolumn_logic.SHR_OPEN=162

.PHONY: all rtl column ramp psrr noise settle gain stress model loops flow sequencer model-ramp mismatch crossings plots test clean

all: rtl

# Python packages
# Every target that runs a measurement or the tests installs them first, so
# make column and make test are all the set-up that a new machine needs.
PYDEPS := build/requirements.stamp

$(PYDEPS): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

column ramp psrr noise settle gain stress model loops flow sequencer model-ramp \
mismatch crossings plots rules png test: $(PYDEPS)

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(LOGIC)

build/rtl/column_logic: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

build/rtl/column_logic_settle: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 $(SETTLE_TICKS) -o $@ $(RTL)

build/rtl/column_logic_ramp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Pcolumn_logic.ROWS=2 -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------

column: rtl
	$(SIGNOFF) sim $(CONFIG) column --corner $(CORNER)
	@cat build/signoff/tsuru.sim.column/spec/column/$(CORNER)/post.log

ramp psrr noise settle stress model: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

gain: rtl
	$(SIGNOFF) sim $(CONFIG) gain --corner $(CORNER) --samples 0

loops:
	$(SIGNOFF) sim $(CONFIG) loop_col --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) loop_buf --corner $(CORNER)

flow:
	$(PYTHON) -m tsuru.flow

sequencer:
	$(SIGNOFF) sim $(CONFIG) sequencer --corner $(CORNER)

# The model alone at its tt parameters, over exposures from dark to twenty
# full scales, written to doc/model_ramp.log as the record of the output past
# full scale, which fails if that output folds back under it.
model-ramp: rtl
	$(PYTHON) -m tsuru.model --ramp doc/model_ramp.log build/model_ramp

# 300 mismatch samples of gain and offset at every corner. The log is
# written by this target and committed as the record, failures included.
MISMATCH_LOG     := doc/mismatch.log
MISMATCH_CORNERS ?= tt ss_hot ss_cold ff_cold
JOBS             ?= 2

mismatch: rtl
	@echo "# written by make mismatch: signoff sim gain, 300 samples a corner" > $(MISMATCH_LOG)
	@for corner in $(MISMATCH_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) gain --corner $$corner --samples 300 -j $(JOBS) \
	        --out build/signoff/mismatch 2>&1 | tee -a $(MISMATCH_LOG); \
	    echo "# $$corner, each sample (python3 -m tsuru.samples)" >> $(MISMATCH_LOG); \
	    $(PYTHON) -m tsuru.samples build/signoff/mismatch/spec/gain >> $(MISMATCH_LOG) || exit 1; \
	done

# Datasheet plots, drawn by tsuru/plots.py into doc/ from runs at tt of the
# benches they show and from the last corner of make mismatch.
PLOT_RUNS    := build/signoff/plots
PLOT_BENCHES := ramp column settle psrr noise

plots: rtl png
	$(SIGNOFF) sim $(CONFIG) $(PLOT_BENCHES) --corner tt -j $(JOBS) --out $(PLOT_RUNS)
	$(PYTHON) -m tsuru.plots --runs $(PLOT_RUNS) --mismatch build/signoff/mismatch --out doc

# Each block's shortest bench at the corner crossings, once, outside CI. The
# log is written by this target and committed as the record, failures
# included.
CROSSINGS       := ss_cold_3v6 ff_hot_3v0 sf_cold sf_hot fs_cold fs_hot ss_hot_bcs ff_cold_wcs
CROSS_BENCHES   := vboot loop_col loop_buf stress
CROSSINGS_LOG   := doc/crossings.log

crossings: rtl
	@echo "# written by make crossings: signoff sim benches/crossings.toml, $(CROSS_BENCHES)" > $(CROSSINGS_LOG)
	@for corner in $(CROSSINGS); do \
	    echo "## $$corner" >> $(CROSSINGS_LOG); \
	    $(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner $$corner -j $(JOBS) \
	        --out build/signoff/crossings 2>&1 | tee -a $(CROSSINGS_LOG); \
	done

# Ripple on AVDD alone and on the row supply alone, beside the judged run of
# the psrr bench at each corner, once, outside CI. The log is written by this
# target and committed as the record, failures included.
PSRR_CORNERS := tt ff_cold
PSRR_ARGS    := --start 1.2e-6 --rows 16 --skip 1 --amplitude 0.05
PSRR_LOG     := doc/rejection_diagnostics.log

.PHONY: psrr-diagnostics

psrr-diagnostics: rtl $(PYDEPS) build/layout/gds/core.gds
	@echo "# written by make psrr-diagnostics: signoff sim psrr, then python3 -m tsuru.psrr --diagnostics" > $(PSRR_LOG)
	@for corner in $(PSRR_CORNERS); do \
	    run=build/signoff/psrr-diagnostics/$$corner; \
	    echo "## $$corner" >> $(PSRR_LOG); \
	    $(SIGNOFF) sim $(CONFIG) psrr --corner $$corner --out $$run 2>&1 | tee -a $(PSRR_LOG); \
	    case=$$run/spec/psrr/$$corner; \
	    SIGNOFF_HEADER=$$case/header.spice SIGNOFF_NETLIST=$$case/cells.spice \
	        $(PYTHON) -m tsuru.psrr $$case --deck benches/psrr.sp --diagnostics $(PSRR_ARGS) \
	        2>&1 | tee -a $(PSRR_LOG); \
	done

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

# Every configuration whole, the CPU record and the open items, with the
# unit tests beside them on one core, since they share no file with the
# sign-off. A failed test or a FAIL or ERROR verdict fails the run.
test: rtl
	@mkdir -p build
	@status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || status=$$?; \
	done; \
	$(PYTHON) -m tsuru.cpu_record build/signoff/tsuru build/signoff/core || status=1; \
	wait $$tests || status=1; \
	echo "Unit tests (python3 -m pytest -q tests):"; cat build/pytest.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := build/layout/gds

.PHONY: layout rules png halves

# Batch Magic exits 0 after a script error, so the log and the four GDS
# files are checked here.
layout:
	@rm -rf build/layout
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q "Error parsing" build/layout/magic.log; then \
	    grep -B2 "Error parsing" build/layout/magic.log; exit 1; fi
	@for cell in pixel pixel_array col_amp bias core; do \
	    test -s $(GDS)/$$cell.gds || { echo "layout: no $(GDS)/$$cell.gds"; exit 1; }; \
	done

rules: layout
	$(PYTHON) -m tsuru.rules $(GDS)/core.gds

png: layout
	$(PYTHON) layout/plot.py $(GDS)/pixel.gds --out doc/pixel.png --width 600 --height 600
	$(PYTHON) layout/plot.py $(GDS)/pixel_array.gds --out doc/pixel_array.png --width 320 --height 1500
	$(PYTHON) layout/plot.py $(GDS)/core.gds --out doc/core.png --width 1400 --height 780

# Wiring capacitance of the pixel inputs and the feedback copy, from fresh
# extractions of the core and the pixel array, for datasheet section 4.2.
halves: $(GDS)/core.gds
	$(SIGNOFF) extract signoff/core.toml core pixel_array
	$(PYTHON) -m tsuru.halves --netlist build/extracted/core.spice sense0 sense7 fb \
	    --netlist build/extracted/pixel_array.spice sense_7_1

# The drawn core is built before the unit tests and every configuration,
# and before a bench that simulates its extracted leaves if it is missing.
all test: layout

$(GDS)/core.gds: $(wildcard layout/*.tcl)
	$(MAKE) layout

column ramp psrr noise settle gain stress model loops mismatch crossings plots: $(GDS)/core.gds
