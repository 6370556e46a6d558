# ----------------------------------------------------------------------------
# layout.mk: the drawn blocks (GDS), their pictures and extractions
# ----------------------------------------------------------------------------
#   make layout      build/gds/kawvo_{core,buf,div}.gds from layout/kawvo_*.py (klayout.db)
#   make layout-png  doc/img/kawvo_{core,buf,div}_layout.png from those GDS (KLayout view)
#   make pex         build/pex/kawvo_{core,buf,div}.spice: signoff extract's netlists
# Checks, extraction and each block's row: signoff run signoff/{core,buf,div}.toml

LAYOUT_PY  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN      := kawvo_core kawvo_buf kawvo_div
LAYOUT_GDS := $(DRAWN:%=build/gds/%.gds)
PEX_NETS   := $(DRAWN:%=build/pex/%.spice)

.PHONY: layout layout-png pex

layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py layout/devices.py
	@mkdir -p $(dir $@)
	$(LAYOUT_PY) $< $@

# picture sizes follow each block's aspect
layout-png: $(LAYOUT_GDS)
	@mkdir -p doc/img
	$(LAYOUT_PY) layout/plot_layout.py build/gds/kawvo_core.gds doc/img/kawvo_core_layout.png 700 1100
	$(LAYOUT_PY) layout/plot_layout.py build/gds/kawvo_buf.gds doc/img/kawvo_buf_layout.png 900 200
	$(LAYOUT_PY) layout/plot_layout.py build/gds/kawvo_div.gds doc/img/kawvo_div_layout.png 700 350

# the extractions that the benches simulate (signoff/*.toml: extracted = build/pex/CELL.spice);
# Magic's met4-met3 term across each MIM, which capm shields in silicon, is taken out first
# (doc/extraction.md)
pex: $(PEX_NETS)

# Magic writes each finger of the core as a device (584 against 51): parallel fingers merged.
build/pex/kawvo_core.spice: build/gds/kawvo_core.gds spice/core.spice spice/tank.spice layout/merge_fingers.py layout/extract.toml scripts/mim_shield.py
	signoff extract layout/extract.toml kawvo_core --to build/magic
	$(LAYOUT_PY) scripts/mim_shield.py build/gds/kawvo_core.gds build/magic/kawvo_core.spice build/magic/kawvo_core_shielded.spice
	@mkdir -p $(dir $@)
	python3 layout/merge_fingers.py build/magic/kawvo_core_shielded.spice $@

# buffer and divider: a few fingers each, so Magic's netlist with the MIM term out
build/pex/kawvo_buf.spice: build/gds/kawvo_buf.gds spice/buffer.spice layout/extract.toml scripts/mim_shield.py
build/pex/kawvo_div.spice: build/gds/kawvo_div.gds spice/divider.spice layout/extract.toml scripts/mim_shield.py
build/pex/kawvo_buf.spice build/pex/kawvo_div.spice:
	signoff extract layout/extract.toml $(basename $(notdir $@)) --to build/magic
	@mkdir -p $(dir $@)
	$(LAYOUT_PY) scripts/mim_shield.py $< build/magic/$(notdir $@) $@

# the sign-off runs read the GDS and the extraction: build them with the rest
build: layout pex
