# ============================================================================
# Makefile  --  tables, benches, tests and sign-off of Hodrin
# ============================================================================

CORNER  ?= tt
SIGNOFF := signoff
CONFIG  := signoff/hodrin.toml
ARRAY   := signoff/dacarray.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export SPICE_USERINIT_DIR := $(CURDIR)/spice
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := modulator model_match model powerdown ugf_trim gm1_hd3 dac_match bias_loop cmfb startup gm2_swing \
           gm3_hd3 int_leak dumpbuf offsets clkbuf dwa_bench dwa_reset dwa_flow

.PHONY: all tables test signoff run $(BENCHES) clean

all: cosim $(PYTHON)

# ----------------------------------------------------------------------------
# Python packages, in a venv of the project's own
# ----------------------------------------------------------------------------

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# gm/ID tables (committed; regenerate after a model update)
# ----------------------------------------------------------------------------

tables: $(PYTHON)
	$(PYTHON) tools/gmid.py

# ----------------------------------------------------------------------------
# Main job: the whole modulator at one corner, transistors
# ----------------------------------------------------------------------------

run: cosim $(PYTHON)
	HODRIN_CORNER=$(CORNER) $(PYTHON) tools/modulator.py

# ----------------------------------------------------------------------------
# One bench at one corner through the sign-off tool
# ----------------------------------------------------------------------------

$(BENCHES): cosim $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cosim layout $(PYTHON)
	$(PYTHON) -m pytest tests -q
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY)

signoff: cosim layout $(PYTHON)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY)

clean:
	rm -rf build

-include mk/*.mk
