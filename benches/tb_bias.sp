* tb_bias.sp  --  bias currents, start-up and power-down current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice

.param vdd=1.2 vddd=1.2

* supply ramps in 50 ns, pd pulses high from 2 us to 3 us
vdda   vdda 0 pwl(0 0 50n {vdd})
vpd    pds  0 pwl(0 0 2u 0 2.00003u {vddd} 3u {vddd} 3.00003u 0)
rpd    pds  pd 1k

xbias  vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib6 bias

* each output into its block's diode, five through meters
vm1    ib1 d1 0
vm2    ib2 d2 0
vm3    ib3 d3 0
vm4    ib4 d4 0
vm5    ib5 d5 0
xd1    d1  d1  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    d2  d2  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    d3  d3  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd4    d4  d4  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd5    d5  d5  0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sixth output held at 0.8 V for its compliance
vo6    ib6 0 0.8

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 4u
meas tran i1   avg i(vm1)  from=1.5u to=1.9u
meas tran i2   avg i(vm2)  from=1.5u to=1.9u
meas tran i5   avg i(vm5)  from=1.5u to=1.9u
meas tran i6   avg i(vo6)  from=1.5u to=1.9u
meas tran idd  avg i(vdda) from=1.5u to=1.9u
meas tran ipd  avg i(vdda) from=2.5u to=2.95u
meas tran ion  when i(vm1)=9u rise=1
meas tran ion2 when i(vm1)=9u rise=last
meas tran vb   avg v(ib1)  from=1.5u to=1.9u
let ib_gm1_ua      = i1*1e6
let ib_gm2_ua      = i2*1e6
let ib_dmp1_ua     = i5*1e6
let ib_at_0v8_ua   = i6*1e6
let i_supply_ua    = -idd*1e6
let i_pd_ua        = -ipd*1e6
let start_ramp_ns  = ion*1e9
let start_pd_ns    = (ion2 - 3u)*1e9
let ib_pin_v       = vb
print ib_gm1_ua ib_gm2_ua ib_dmp1_ua ib_at_0v8_ua i_supply_ua i_pd_ua
print start_ramp_ns start_pd_ns ib_pin_v
.endc
.end
