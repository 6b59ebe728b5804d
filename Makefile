# ---------------------------------------------------------------------------
# Makefile  build, simulate and sign off merganser-rect
# ---------------------------------------------------------------------------

CONFIG  := signoff/rectifier.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all rtl top bench test pytest signoff results top-mismatch clean

all: rtl top

# ---------------------------------------------------------------- logic

rtl: build/rtl/rect_cal.vvp

CELLS_V := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/rtl/rect_cal.vvp: rtl/rect_cal.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s rect_cal -o $@ $< \
	    $(CELLS_V)/primitives.v $(CELLS_V)/sky130_fd_sc_hd.v

# ---------------------------------------------------------------- simulation

top: rtl
	signoff sim $(CONFIG) top --corner $(CORNER)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- checks

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# ---------------------------------------------------------------- records outside CI

top-mismatch: rtl
	signoff sim bench/long/top_mismatch.toml top --corner tt,ss_cold,ff_hot --samples 4

# ---------------------------------------------------------------- README table

RUN_NAME ?= signoff run $(CONFIG)

results:
	$(PYTHON) -m measure.readme README.md build/signoff/rectifier/spec/values.csv "$(RUN_NAME)" \
	    signoff/rectifier.limits.toml signoff/rectifier.toml

clean:
	rm -rf build
