rawfile test cases from a small RC
* ============================================================================
* rawfile_rc.sp  --  small RC that writes the rawfile test cases
* ============================================================================
v1 in 0 pulse(0 1 0 1n 1n 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 0.5n 3n
write rc_tran_binary.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)
set filetype=binary
ac dec 2 1e6 1e9
write rc_ac_binary.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
