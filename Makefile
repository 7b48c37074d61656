# ------------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of dufcal
# ------------------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/dufcal.toml
CORE    := signoff/dufcal_core.toml
BENCH   ?= top
CORNER  ?= typical

RTL     := rtl/dufcal_logic.sv
COSIM   := benches/cosim/dufcal_logic_cosim.sv

.PHONY: all rtl gds layout-figure top bench calpath pytest signoff test clean

all: rtl gds

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/dufcal_logic.vvp

build/rtl/dufcal_logic.vvp: $(RTL) $(COSIM)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s dufcal_logic_cosim $(RTL) $(COSIM)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/core.py $@

# Layout plot for the documents, written only on request
layout-figure: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/render.py $< doc/figures/core_layout.png

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# Whole converter at typical, the main job
top: rtl gds
	signoff sim $(CONFIG) top --corner typical

# One bench at one corner: make bench BENCH=comparator CORNER=slow_cold
bench: rtl gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Calibration sampling path at slow_hot
calpath: rtl gds
	signoff sim $(CONFIG) calpath --corner slow_hot

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	signoff run $(CONFIG)
	signoff run $(CORE)

# The calibration path and the sign-off run are independent, so they run side by side
test: rtl pytest
	$(MAKE) -j2 calpath signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
