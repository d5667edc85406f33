# ============================================================================
# layout.mk  --  drawn DAC unit array and its picture
# ============================================================================

LAYOUT_GDS := build/gds/dacarray.gds
LAYOUT_PNG := doc/dacarray.png

.PHONY: layout layout-png

# the script takes two seconds, so it runs every time
layout: $(PYTHON)
	$(PYTHON) layout/dacarray.py --gds $(LAYOUT_GDS)

layout-png: $(PYTHON)
	$(PYTHON) layout/dacarray.py --gds $(LAYOUT_GDS) --png $(LAYOUT_PNG)
