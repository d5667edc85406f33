# ============================================================================
# integrators.mk  --  Gm, capacitor trim and integrator bench targets
# ============================================================================

INT_BENCHES := tb_gm1 tb_gm2 tb_gm3 tb_captrim tb_int1_ac
INT_ROWS    := gm1_hd3 cmfb ugf_trim
INT_CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: int-benches int-rows int-test int-hd3-cm $(addprefix bench-,$(INT_BENCHES))

# block benches at tt, by hand
int-benches: $(addprefix bench-,$(INT_BENCHES))

$(addprefix bench-,$(INT_BENCHES)): bench-%:
	cd benches && SPICE_USERINIT_DIR=$(CURDIR)/spice ngspice -b $*.sp

# sign-off rows of the integrators at every corner
int-rows:
	for bench in $(INT_ROWS); do \
	  for corner in $(INT_CORNERS); do \
	    signoff sim signoff/hodrin.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Gm1 third harmonic at both ends of the input common-mode range, ss_cold
int-hd3-cm:
	for vcm in 0.85 0.95; do \
	  signoff sim signoff/hodrin.toml gm1_hd3 --corner ss_cold --at vcm=$$vcm || exit 1; \
	done

# trim search arithmetic
int-test:
	$(PYTHON) -m pytest -q tests/test_trim.py
