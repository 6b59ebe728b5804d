# ---------------------------------------------------------------------------
# Makefile  build, simulate and sign off merganser-rect
# ---------------------------------------------------------------------------

CONFIG  := signoff/rectifier.toml
CORE    := signoff/core.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all rtl flow layout top bench test pytest signoff signoff-core signoff-top results \
        top-mismatch recovery crossings sizing clean

all: rtl top

# ---------------------------------------------------------------- logic

rtl: build/rtl/rect_cal.vvp

CELLS_V := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/rtl/rect_cal.vvp: rtl/rect_cal.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s rect_cal -o $@ $< \
	    $(CELLS_V)/primitives.v $(CELLS_V)/sky130_fd_sc_hd.v

# OpenROAD flow of the controller, in build/flow
flow:
	$(PYTHON) flow/flow.py

# ---------------------------------------------------------------- layout

# GDS, LVS schematic, Magic's extraction and its finger-merged copy
layout:
	$(MAKE) -f layout/Makefile merged

# ---------------------------------------------------------------- simulation

top: rtl
	signoff sim $(CONFIG) top --corner $(CORNER)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- checks

# pytest and both sign-off runs side by side
test:
	$(MAKE) -j3 pytest signoff-core signoff-top

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn core and the whole circuit are judged side by side.
signoff:
	$(MAKE) -j2 signoff-core signoff-top

signoff-core: layout
	signoff run $(CORE)

signoff-top: rtl
	signoff run $(CONFIG)

# ---------------------------------------------------------------- records outside CI

top-mismatch: rtl
	signoff sim bench/long/top_mismatch.toml top --corner tt,ss_cold,ff_hot --samples 4

recovery: rtl
	signoff sim bench/long/recovery.toml recovery --corner tt

CROSSINGS := ff_hot_1v5,ss_cold_low_rc,ff_hot_high_rc

crossings: rtl
	for bench in por clamp comparator comparator_ac latch; do \
	    signoff sim bench/long/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || exit 1; \
	done

# gm/ID and inverter delay tables in doc/sizing, from the kit's models
sizing:
	signoff sim $(CONFIG) sizing --corner tt,ss_cold,ff_hot -j 3 --out build/sizing
	$(PYTHON) bench/sizing.py --collect build/sizing doc/sizing \
	    "signoff sim $(CONFIG) sizing --corner tt,ss_cold,ff_hot, commit $$(git rev-parse --short HEAD)"

# ---------------------------------------------------------------- README and datasheet tables

RUN_NAME ?= signoff run $(CONFIG)

CORE_RUN_NAME ?= signoff run $(CORE)

results:
	$(PYTHON) -m measure.readme README.md build/signoff/rectifier/spec/values.csv "$(RUN_NAME)" \
	    signoff/rectifier.limits.toml signoff/rectifier.toml
	$(PYTHON) -m measure.readme --label core README.md build/signoff/core/spec/values.csv "$(CORE_RUN_NAME)" \
	    signoff/core.limits.toml signoff/core.toml
	$(PYTHON) -m measure.datasheet doc/datasheet.rst \
	    --whole build/signoff/rectifier --whole-name "$(RUN_NAME)" \
	    --core build/signoff/core --core-name "$(CORE_RUN_NAME)"

clean:
	rm -rf build
