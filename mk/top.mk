# ============================================================================
# top.mk  --  whole-modulator runs kept out of CI
# ============================================================================

DC_LEVELS := -0.5 0.25 0.5
TOP_RUN   := build/run

.PHONY: dc-levels spectrum

# ----------------------------------------------------------------------------
# DC transfer at three levels, tt, side by side
# ----------------------------------------------------------------------------
dc-levels: cosim $(PYTHON)
	mkdir -p $(TOP_RUN)/dc-levels
	for level in $(DC_LEVELS); do \
	  SIGNOFF_DIR=$(CURDIR)/$(TOP_RUN)/dc-levels/$$level HODRIN_CORNER=tt \
	    $(PYTHON) tools/modulator.py --level=$$level > $(TOP_RUN)/dc-levels/$$level.txt 2>&1 & \
	done; wait
	for level in $(DC_LEVELS); do \
	  printf '%6s FS  ' $$level; \
	  grep -E '^(mean_code|dc_error_pct_fs) =' $(TOP_RUN)/dc-levels/$$level.txt | tr '\n' ' '; echo; \
	  grep -q '^dc_error_pct_fs =' $(TOP_RUN)/dc-levels/$$level.txt || exit 1; \
	done

# ----------------------------------------------------------------------------
# Sine spectrum of the transistors at one corner, about 1.6 h of one core
# ----------------------------------------------------------------------------
spectrum: cosim $(PYTHON)
	mkdir -p $(TOP_RUN)/spectrum
	SIGNOFF_DIR=$(CURDIR)/$(TOP_RUN)/spectrum/$(CORNER) HODRIN_CORNER=$(CORNER) \
	  $(PYTHON) tools/spectrum.py > $(TOP_RUN)/spectrum/$(CORNER).txt 2>&1 || \
	  { cat $(TOP_RUN)/spectrum/$(CORNER).txt; exit 1; }
	cat $(TOP_RUN)/spectrum/$(CORNER).txt
