* tb_retime.sp  --  clock buffer and retime driver: overlap and pulse width

.lib cornerMOSlv.lib mos_tt
.include ../ip/clkbuf.spice
.include ../ip/retime.spice

.param vdd=1.2 vddd=1.2
.param iunit=42u
.csparam iunit_cs=42u

* supplies, clock through a pad's impedance, power-down low
vdd   vddd 0 {vddd}
vck   cks  0 pulse(0 {vddd} 0.5n 50p 50p 3.075n 6.25n)
rck   cks  clk 50
vpd   pd   0 0

* sel from the logic: high for two cycles, then low, changing 1 ns after the rising edge
vsel  sels 0 pwl(0 0 1.5n 0 1.55n {vddd} 14n {vddd} 14.05n 0)
rsel  sels sel 1k

* unit under test, with six more retime loads on ck and ckb
xclk  vddd 0 clk pd ckc ck ckb ckl clkbuf
xdut  vddd 0 ck ckb sel sp sn sd retime
xl1   vddd 0 ck ckb 0 l1p l1n l1d retime
cl1   ck  0 150f
cl2   ckb 0 150f
ccc   ckc 0 40f
ccl   ckl 0 5f

* stand-in cell: three switches from a cascode source, held outputs
xsp   outp sp com 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn   outn sn com 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsd   dump sd com 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
isrc  com 0 {iunit}
ccom  com 0 10f
vop   outp 0 0.64
von   outn 0 0.64
vdm   dump 0 0.64

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
tran 5p 25n
* second pulse, sel high: all its charge goes to outp
meas tran qp integ i(vop) from=8n to=15n
meas tran comlow min v(com) from=8n to=15n
meas tran tfall when v(ck)=0.6 fall=2
meas tran trise when v(ck)=0.6 rise=3
meas tran tsp when v(sp)=0.6 rise=2
let width_ps = -qp/iunit_cs*1e12
let ck_low_ps = (trise - tfall)*1e12
let sp_delay_ps = (tsp - tfall)*1e12
print width_ps ck_low_ps comlow sp_delay_ps
.endc
.end
