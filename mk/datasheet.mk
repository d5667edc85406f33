# ============================================================================
# datasheet.mk  --  datasheet curves and the power table
# ============================================================================

SIGNOFF_RUN  ?= build/signoff/hodrin
SPECTRUM_RUN ?= build/run/spectrum

.PHONY: plots plot-sndr plot-spectrum power

# SNDR against amplitude from the model bench of a whole sign-off run
plot-sndr: $(PYTHON)
	$(PYTHON) tools/plots.py sndr $(SIGNOFF_RUN) doc/sndr_amplitude.png

# spectra of make spectrum at tt, ss_hot and ss_cold
plot-spectrum: $(PYTHON)
	$(PYTHON) tools/plots.py spectrum $(SPECTRUM_RUN) doc/spectrum.png $(PLOT_ARGS)

plots: plot-sndr plot-spectrum

# power of each block in a 50-cycle modulator transient at one corner
power: cosim $(PYTHON)
	mkdir -p build/run/power
	SIGNOFF_DIR=$(CURDIR)/build/run/power/$(CORNER) HODRIN_CORNER=$(CORNER) \
	  $(PYTHON) tools/power.py | tee build/run/power/$(CORNER).txt
