* tb_dumpbuf.sp  --  dump buffer offset, load steps, loop margin and power-down

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/dumpbuf.spice

.param vdd=1.2 vddd=1.2
.param vcm=0.64

* supplies, pd high from 3 us
vbias  vddb 0 {vdd}
vbuf   vddf 0 {vdd}
vpd    pds  0 pwl(0 0 3u 0 3.00003u {vddd})
rpd    pds  pd 1k

* bias with its other outputs into diodes
xbias  vddb 0 pd ib1 ib2 ib3 ib4 ib5 ib6 bias
xd1    ib1 ib1 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2    ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3    ib3 ib3 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd4    ib4 ib4 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd6    ib6 ib6 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* common-mode reference through a high impedance
vcms   vcms 0 dc {vcm} ac 1
rcm    vcms vcm 20k

* unit under test, dump node loaded by the switch junctions of one DAC
xdut   vddf 0 dump vcm ib5 pd dumpbuf
cdump  dump 0 0.4p

* array mismatch steps, 10 uA out of and into the node
iload  dump 0 pwl(0 0 1u 0 1.0001u 10u 1.5u 10u 1.5001u -10u 2u -10u 2.0001u 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
ac dec 40 1k 10g
let h       = v(dump)/v(vcm)
let loop    = h/(1-h)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phu find loop_ph at=ugf
let dumpbuf_pm_deg   = 180 + phu
let dumpbuf_ugf_mhz  = ugf/1e6
print dumpbuf_pm_deg dumpbuf_ugf_mhz
tran 0.5n 4u
meas tran v0    avg v(dump) from=0.8u  to=0.99u
meas tran vref0 avg v(vcm)  from=0.8u  to=0.99u
meas tran vsnk  avg v(dump) from=1.4u  to=1.49u
meas tran vsrc  avg v(dump) from=1.9u  to=1.99u
meas tran ibuf  avg i(vbuf) from=0.8u  to=0.99u
meas tran ipd   avg i(vbuf) from=3.5u  to=4u
let offset_mv        = (v0 - vref0)*1e3
let sink_10ua_mv     = (vsnk - v0)*1e3
let source_10ua_mv   = (vsrc - v0)*1e3
let i_supply_ua      = -ibuf*1e6
let i_pd_ua          = -ipd*1e6
print offset_mv sink_10ua_mv source_10ua_mv i_supply_ua i_pd_ua
.endc
.end
