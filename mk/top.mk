# ============================================================================
# top.mk  --  whole-modulator runs kept out of CI
# ============================================================================

DC_LEVELS := -0.5 0.25 0.5
TOP_RUN   := build/run

.PHONY: dc-levels spectrum spectrum-corners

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
# Sine spectrum of the transistors and the model at one corner, or at the
# three corners of SPECTRUM_CORNERS side by side; more than 3 h of one core each
# at the sign-off header's reltol
# ----------------------------------------------------------------------------
SPECTRUM_CORNERS := tt ss_hot ss_cold
SPECTRUM_ARGS    ?=

spectrum: cosim $(PYTHON)
	mkdir -p $(TOP_RUN)/spectrum
	SIGNOFF_DIR=$(CURDIR)/$(TOP_RUN)/spectrum/$(CORNER) HODRIN_CORNER=$(CORNER) \
	  $(PYTHON) tools/spectrum.py $(SPECTRUM_ARGS) > $(TOP_RUN)/spectrum/$(CORNER).txt 2>&1 || \
	  { cat $(TOP_RUN)/spectrum/$(CORNER).txt; exit 1; }
	cat $(TOP_RUN)/spectrum/$(CORNER).txt

spectrum-corners: cosim $(PYTHON)
	for corner in $(SPECTRUM_CORNERS); do \
	  $(MAKE) --no-print-directory spectrum CORNER=$$corner & \
	done; wait
