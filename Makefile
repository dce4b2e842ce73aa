# Calibration logic builds and bench

IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS := -g2012 -Wall

BUILD := build/rtl
CAL_SOURCES := rtl/sukha_cal.sv
BENCH_SOURCES := rtl/tb/sukha_cal_tb.sv

.PHONY: all rtl rtl-test setup unit main signoff test clean crossings flow thd-sweep
.DELETE_ON_ERROR:

all: rtl

rtl: $(BUILD)/sukha_cal.vvp

rtl-test: $(BUILD)/sukha_cal_tb.vvp
	$(VVP) -n $<

# The co-simulation image holds sukha_cal alone, since d_cosim takes the first
# top-level module as the one whose ports it connects.
$(BUILD)/sukha_cal.vvp: $(CAL_SOURCES) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sukha_cal -o $@ $^

$(BUILD)/sukha_cal_tb.vvp: $(BENCH_SOURCES) $(CAL_SOURCES) | $(BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sukha_cal_tb -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -rf build

# Python for the unit tests
PYTHON ?= python3
VENV := build/venv

setup: $(VENV)/done

$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q pytest==8.3.4 numpy==2.4.6 scipy==1.17.1
	touch $@

unit: setup
	$(VENV)/bin/python -m pytest tests

# Whole driver at the typical corner, on the drawn output core
main: rtl layout
	signoff sim signoff/sukha.toml startup --corner tt
	signoff sim signoff/sukha.toml drive --corner tt
	signoff sim signoff/sukha.toml modes --corner tt

# Every configuration, whole: the driver's first, then the drawn blocks' own configurations side by side.
# Each log is printed once all have ended.
SIGNOFF_LOGS := build/signoff-logs
MAIN_CONFIG := signoff/sukha.toml
BLOCK_CONFIGS = $(filter-out $(MAIN_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout setup
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@signoff run $(MAIN_CONFIG) > $(SIGNOFF_LOGS)/sukha.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/sukha.rc; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; \
	wait; \
	status=0; \
	for config in $(MAIN_CONFIG) $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    test "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

test: rtl unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Shortest bench of each block at the crossings of the ranges, and the modes at the skewed processes and
# with dvdd late, outside CI; logs in build/crossings
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := icmp sn_loop loop remute noise startup model

crossings: rtl layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        echo "== $$bench at $$corner"; \
	        signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	            > build/crossings/$$bench.$$corner.log 2>&1 || exit 1; \
	        grep -E "^$$bench $$corner|^row" build/crossings/$$bench.$$corner.log; \
	    done; \
	    echo "== array at $$corner"; \
	    signoff sim signoff/crossings/crossings_out.toml array --corner $$corner --samples 0 \
	        > build/crossings/array.$$corner.log 2>&1 || exit 1; \
	    grep -E "^array $$corner|^row" build/crossings/array.$$corner.log; \
	done
	@for corner in sf fs; do \
	    echo "== modes at $$corner"; \
	    signoff sim signoff/crossings/crossings.toml modes --corner $$corner --samples 0 \
	        > build/crossings/modes.$$corner.log 2>&1 || exit 1; \
	    grep -E "^modes $$corner|^row" build/crossings/modes.$$corner.log; \
	done
	@echo "== modes with dvdd 5 us late at tt"
	@signoff sim signoff/crossings/crossings.toml modes_late --corner tt --samples 0 \
	    > build/crossings/modes_late.tt.log 2>&1 || exit 1
	@grep -E "^modes_late tt|^row" build/crossings/modes_late.tt.log

# Calibration logic through the stock OpenROAD flow, results in build/flow
flow:
	sh flow/run.sh

# Records too long for CI: the model's THD against level and frequency at the three corners,
# and its check against a transistor transient, logs in build/records
RECORD_RUNS := build/signoff/records.sim.thd_sweep/spec/thd_sweep

thd-sweep: rtl layout setup
	@mkdir -p build/records
	signoff sim signoff/records/records.toml thd_sweep > build/records/thd_sweep.log 2>&1 || { tail -20 build/records/thd_sweep.log; exit 1; }
	grep -E "^thd_sweep " build/records/thd_sweep.log
	$(VENV)/bin/python -m model.sweep collect doc/thd_sweep.csv $(RECORD_RUNS)/tt $(RECORD_RUNS)/ss_cold $(RECORD_RUNS)/ff_hot
	signoff sim signoff/records/records.toml thd_check > build/records/thd_check.log 2>&1 || { tail -20 build/records/thd_check.log; exit 1; }
	grep -E "^thd_check " build/records/thd_check.log

# Drawn blocks, one Magic script each. A block's GDS is removed first, so that a
# script that stops on an error leaves no stale layout behind for signoff to judge.
MAGIC ?= magic
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := sukha_out sukha_dac sukha_icmp

.PHONY: layout layout-plot

layout:
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    rm -f build/layout/$$cell.gds; \
	    echo "magic layout/$$cell.tcl"; \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	    test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "layout: build/layout/$$cell.gds was not written"; exit 1; }; \
	done

# Pictures of the drawn blocks for the documents, not part of make test
layout-plot: layout
	@for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Datasheet figures, outside CI. Each bench runs once at tt through signoff, on the
# drawn core from make layout, and doc/plots.py reads its run folder. FIGURES takes
# a comma-separated subset, for example FIGURES=loop,noise,calibration.
PLOT_VENV := build/plotvenv
PLOT_PYTHON := $(PLOT_VENV)/bin/python
FIGURES ?=

.PHONY: plots plots-setup

plots-setup: $(PLOT_VENV)/done

$(PLOT_VENV)/done:
	$(PYTHON) -m venv $(PLOT_VENV)
	PIP_NO_CACHE_DIR=1 $(PLOT_VENV)/bin/pip install -q numpy matplotlib==3.11.2
	touch $@

plots: plots-setup rtl
	$(PLOT_PYTHON) doc/plots.py --run $(if $(FIGURES),--only $(FIGURES))
