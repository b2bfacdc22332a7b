# CORE LAYOUT
LAYOUT_GDS := build/gds/cuedrive_core.gds
LAYOUT_DEVICES := build/gds/cuedrive_core_devices.gds
LAYOUT_PNG := layout/cuedrive_core.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/cuedrive_core.py layout/pcells.py | deps
	$(PYTHON) layout/cuedrive_core.py --out $@ --devices $(LAYOUT_DEVICES)

# The picture is committed, so it is redrawn only on request.
layout-png: $(LAYOUT_GDS)
	$(PYTHON) -c "import sys, klayout.lay as lay; view = lay.LayoutView(); \
	view.set_config('text-visible', 'false'); view.load_layout(sys.argv[1]); view.max_hier(); \
	view.zoom_fit(); view.save_image(sys.argv[2], 760, 600)" $(LAYOUT_GDS) $(LAYOUT_PNG)

# EXTRACTED COUPLINGS
CORE_NETLIST := build/signoff/cuedrive_core/netlists/cuedrive_core.spice

.PHONY: couplings

# BEFORE=old.spice prints an older extraction beside the present one.
couplings:
	$(PYTHON) layout/couplings.py $(if $(BEFORE),--before $(BEFORE)) $(CORE_NETLIST)
