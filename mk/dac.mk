# ============================================================================
# dac.mk  --  bias, V-to-I and DAC bench targets
# ============================================================================

DAC_BENCHES := tb_bias tb_vtoi tb_dac tb_dumpbuf
DAC_ROWS    := bias_loop startup
DAC_CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: dac-benches dac-rows dac-match $(addprefix bench-,$(DAC_BENCHES))

# block benches at tt, by hand
dac-benches: $(addprefix bench-,$(DAC_BENCHES))

$(addprefix bench-,$(DAC_BENCHES)): bench-%:
	cd benches && SPICE_USERINIT_DIR=$(CURDIR)/spice ngspice -b $*.sp

# sign-off rows of these blocks at every corner
dac-rows:
	for bench in $(DAC_ROWS); do \
	  for corner in $(DAC_CORNERS); do \
	    signoff sim signoff/hodrin.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# 30 fixed-seed mismatch samples drawn by the sign-off tool
dac-match:
	signoff sim signoff/hodrin.toml dac_match --corner tt --samples 30
