# ============================================================================
# logic.mk  --  DWA co-simulation library and logic runs
# ============================================================================

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR  := $(LOGIC_ROOT)/build/cosim
COSIM_SO   := $(COSIM_DIR)/dwa_cosim.so
COSIM_SRC  := $(LOGIC_ROOT)/benches/cosim/dwa_cosim.sv $(LOGIC_ROOT)/rtl/dwa.sv
VLNGGEN    ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen)
LOGIC_RUN  := $(LOGIC_ROOT)/build/run/logic

.PHONY: cosim dwa-deck logic-test

# ----------------------------------------------------------------------------
# Verilator library for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its output after a .v argument only, so a .v stub includes the
# SystemVerilog sources and -sv turns the language on. The project's
# .spiceinit is kept out because the build needs no device models.
cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_SRC)
	@test -f $(VLNGGEN) || { echo "vlnggen not found at $(VLNGGEN)"; exit 1; }
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	printf '`include "%s"\n' $(COSIM_SRC) > $(COSIM_DIR)/dwa_cosim.v
	cd $(COSIM_DIR) && SPICE_USERINIT_DIR=$(COSIM_DIR) ngspice -- $(VLNGGEN) -sv --top-module dwa_cosim dwa_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# ----------------------------------------------------------------------------
# Hand runs
# ----------------------------------------------------------------------------
dwa-deck: $(COSIM_SO)
	mkdir -p $(LOGIC_RUN)
	sed 's|$$ROOT|$(LOGIC_ROOT)|' $(LOGIC_ROOT)/benches/tb_dwa.sp > $(LOGIC_RUN)/tb_dwa.sp
	cd $(LOGIC_RUN) && SPICE_USERINIT_DIR=$(LOGIC_ROOT)/spice ngspice -b tb_dwa.sp > tb_dwa.log 2>&1
	grep -E '^(sel_delay_ns|rotation_cycles|rotation_failures) =' $(LOGIC_RUN)/tb_dwa.log

logic-test: $(PYTHON)
	cd $(LOGIC_ROOT) && $(PYTHON) -m pytest -q tests/test_dwa*.py
