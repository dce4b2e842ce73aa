# Calibration logic builds and bench

IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS := -g2012 -Wall

BUILD := build/rtl
CAL_SOURCES := rtl/sukha_cal.sv
BENCH_SOURCES := rtl/tb/sukha_cal_tb.sv

.PHONY: all rtl rtl-test setup unit main signoff test clean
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
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install -q pytest==8.3.4 numpy
	touch $@

unit: setup
	$(VENV)/bin/python -m pytest tests

# Whole driver at the typical corner
main: rtl
	signoff sim signoff/sukha.toml startup --corner tt
	signoff sim signoff/sukha.toml drive --corner tt

# Every configuration, whole
signoff: rtl
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: rtl unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending
