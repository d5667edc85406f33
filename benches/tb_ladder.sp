* tb_ladder.sp  --  threshold ladder: tap step and centre tap

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/ladder.spice

.param vdd=1.2 vddd=1.2

* one DAC unit of current, as vtoi gives at tt
ilad  0 t6 14u

xdut  0 t0 t1 t2 t3 t4 t5 t6 ladder

.control
set num_threads=1
op
let tap_step_mv = (v(t6) - v(t0))/3*1e3
let centre_v = v(t3)
let top_v = v(t6)
print tap_step_mv centre_v top_v
.endc
.end
