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
CELLS_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
CALMODE := benches/cosim/dufcal_calmode_cosim.sv
MODEL_SV := model/dufcal_model_pkg.sv model/noise_source.sv model/generator.sv model/attenuator.sv model/sampler.sv \
            model/cdac.sv model/comparator.sv model/dufcal_model.sv model/harness.sv

.PHONY: all rtl model gds layout-figure figures top bench calpath caltransfer crossed model-crossed calibration-spread pytest
.PHONY: signoff signoff-macro signoff-core test clean

all: rtl model gds

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# The kit's cell models stand behind the clock gate. Icarus warns that it
# ignores their conditional timing paths, which carry no delay here.

rtl: build/rtl/dufcal_logic.vvp build/rtl/dufcal_calmode.vvp

build/rtl/dufcal_logic.vvp: $(RTL) $(COSIM)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s dufcal_logic_cosim $(RTL) $(COSIM) $(CELLS_V) 2> $@.log || { cat $@.log; exit 1; }
	@grep -v "sorry: ifnone" $@.log || true

build/rtl/dufcal_calmode.vvp: $(RTL) $(CALMODE)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s dufcal_calmode_cosim $(RTL) $(CALMODE) $(CELLS_V) 2> $@.log || { cat $@.log; exit 1; }
	@grep -v "sorry: ifnone" $@.log || true

# Real-number model of the macro around the unchanged RTL, under Verilator
model: build/model/Vharness

build/model/Vharness: $(MODEL_SV) model/main.cpp $(RTL)
	mkdir -p $(@D)
	verilator --cc --exe --build -O3 -j 2 --x-assign fast --x-initial fast --noassert --timescale 1ns/1ps \
	  -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O3 \
	  --top-module harness -Mdir build/model/obj -o ../Vharness \
	  $(MODEL_SV) $(RTL) $(CELLS_V) model/main.cpp > $@.log 2>&1 || { tail -40 $@.log; exit 1; }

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

# Datasheet curves from the runs in build/signoff, written only on request
figures:
	$(PYTHON) -m scripts.plot_datasheet

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# Whole converter at typical, the main job
top: rtl gds
	signoff sim $(CONFIG) top --corner typical

# One bench at one corner: make bench BENCH=comparator CORNER=slow_cold
bench: rtl model gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Calibration sampling path at slow_hot, with the check of the sampled
# transfer against its codes, outside CI
calpath: rtl gds
	signoff sim $(CONFIG) calpath --corner slow_hot

# DC transfer of the calibration sampling path at both hot corners, outside CI
caltransfer: gds
	for corner in slow_hot fast_hot; do signoff sim $(CONFIG) caltransfer --corner $$corner || exit 1; done

# Crossed corners outside CI, each block's shortest bench at every crossing.
# Benches run side by side, corners of one bench one after another.
CROSSED_BENCHES := comparator comparator_noise gng_noise gng_loop gng_startup att_leak
CROSSED_CORNERS := ss_cold_bcs ff_hot_low_wcs sf_low_cold sf_high_hot fs_low_cold fs_high_hot

crossed: rtl gds $(addprefix build/crossed/,$(addsuffix .log,$(CROSSED_BENCHES)))
	@grep -h -E "^[a-z_]+ [a-z_]+: |^row " build/crossed/*.log

build/crossed/%.log:
	mkdir -p $(@D)
	for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossed.toml $* --corner $$corner || echo "$* $$corner: FAILED"; \
	done > $@ 2>&1

# The model bench at the crossed corners outside CI, two corners side by side,
# about 4 CPU-minutes each
MODEL_CROSSED := $(addprefix build/model-crossed/,$(addsuffix .log,$(CROSSED_CORNERS)))

model-crossed: rtl model gds
	$(MAKE) -j2 $(MODEL_CROSSED)
	@for corner in $(CROSSED_CORNERS); do \
	  grep -h "FAILED" build/model-crossed/$$corner.log; \
	  grep -h -E -v "^param_(weight|cal_|att_)" build/model-crossed/$$corner/spec/model/$$corner/command.log \
	    | sed "s/^/$$corner /"; \
	done

build/model-crossed/%.log:
	mkdir -p $(@D)
	signoff sim benches/crossed.toml model --corner $* --out build/model-crossed/$* -j 1 > $@ 2>&1 \
	  || echo "model $*: FAILED" >> $@

# Spread of D(i) of an ideal converter over 100 seeds, about 3 CPU-minutes
calibration-spread:
	$(PYTHON) -m scripts.calibration spread --seeds 100

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, the macro and the drawn core side by side
signoff: signoff-macro signoff-core

signoff-macro: rtl model gds
	signoff run $(CONFIG)

signoff-core: gds
	signoff run $(CORE)

test: rtl model gds pytest
	$(MAKE) -j2 signoff-macro signoff-core
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
