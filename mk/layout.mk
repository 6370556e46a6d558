# ----------------------------------------------------------------------------
# layout.mk: the drawn core (GDS) and its picture
# ----------------------------------------------------------------------------
#   make layout      build/gds/kawvo_core.gds from layout/kawvo_core.py (klayout.db)
#   make layout-png  doc/img/kawvo_core_layout.png from that GDS (KLayout view)
#   make pex         build/pex/kawvo_core.spice: signoff extract's netlist, fingers merged
# Checks, extraction and the core's row: signoff run signoff/core.toml

LAYOUT_PY  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_GDS := build/gds/kawvo_core.gds

PEX_NET    := build/pex/kawvo_core.spice

.PHONY: layout layout-png pex

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/kawvo_core.py
	@mkdir -p $(dir $@)
	$(LAYOUT_PY) layout/kawvo_core.py $@

layout-png: $(LAYOUT_GDS)
	@mkdir -p doc/img
	$(LAYOUT_PY) layout/plot_core.py $(LAYOUT_GDS) doc/img/kawvo_core_layout.png

# the extraction that the benches simulate (signoff/*.toml: extracted = PEX_NET)
pex: $(PEX_NET)

$(PEX_NET): $(LAYOUT_GDS) spice/core.spice spice/tank.spice layout/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml kawvo_core --to build/magic
	@mkdir -p $(dir $@)
	python3 layout/merge_fingers.py build/magic/kawvo_core.spice $@

# the sign-off runs read the GDS and the extraction: build them with the rest
build: layout pex
