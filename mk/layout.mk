# ============================================================================
# layout.mk  --  drawn DAC unit array and its picture
# ============================================================================

LAYOUT_GDS := build/gds/dacarray.gds
LAYOUT_PNG := doc/dacarray.png
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# the script takes two seconds, so it runs every time
layout: $(PYTHON)
	$(PYTHON) layout/dacarray.py --gds $(LAYOUT_GDS)

# KLayout's renderer, from the interpreter that holds its Python module
layout-png: layout
	$(PYTHON_EXE) layout/dacarray.py --gds $(LAYOUT_GDS) --png $(LAYOUT_PNG)
