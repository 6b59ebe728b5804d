# ---------------------------------------------------------------------------
# Makefile  drawn core and its LVS schematic, run from the project root
# ---------------------------------------------------------------------------

PYTHON ?= python3
LEAVES := rect_core rect_active_diode rect_pswitch rect_comparator rect_dac rect_nmos_pair

.PHONY: core merged

core: build/gds/rect_core.gds build/work/layout/rect_core.sp

# Magic's extraction with parallel fingers merged, so that the benches run
# on fewer devices. signoff extract writes the configured netlist once
# library.extracted is set, so Magic's is taken through a copy of the
# configuration without that key.
merged: core
	@mkdir -p build/work/layout build/merged
	sed '/^extracted/d; /^include/a name = "core_magic"' signoff/core.toml > build/work/layout/core_magic.toml
	signoff extract build/work/layout/core_magic.toml rect_core
	$(PYTHON) layout/merge_extracted.py build/extracted/rect_core.spice build/merged/rect_core.spice

build/gds/rect_core.gds: layout/rect_core.py $(LEAVES:%=circuit/%.sp)
	$(PYTHON) layout/rect_core.py

# LVS refuses ideal elements, so the estimated wire loads are left out.
build/work/layout/rect_core.sp: $(LEAVES:%=circuit/%.sp)
	@mkdir -p $(dir $@)
	sed '/^[cC][^ ]* /d' $^ > $@
