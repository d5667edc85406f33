* tb_captrim.sp  --  trim capacitance per code and switch pole

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/captrim.spice

.param vdd=1.2 vddd=1.2
.param vtop=0.60

* ----------------------------------------------------------------------------
* trim pins from the digital supply
* ----------------------------------------------------------------------------
vdd1  vddd  0     {vddd}
vlo   lo    0     0

* ----------------------------------------------------------------------------
* C1 and C2 banks at codes 0 to 3, each top driven at the v1 common mode
* ----------------------------------------------------------------------------
v10   a10   0     dc {vtop} ac 1
v11   a11   0     dc {vtop} ac 1
v12   a12   0     dc {vtop} ac 1
v13   a13   0     dc {vtop} ac 1
x10   a10   0     lo    lo    captrim cnom=9.9p
x11   a11   0     vddd  lo    captrim cnom=9.9p
x12   a12   0     lo    vddd  captrim cnom=9.9p
x13   a13   0     vddd  vddd  captrim cnom=9.9p
v20   a20   0     dc {vtop} ac 1
v21   a21   0     dc {vtop} ac 1
v22   a22   0     dc {vtop} ac 1
v23   a23   0     dc {vtop} ac 1
x20   a20   0     lo    lo    captrim cnom=1.11p fixed=0.30
x21   a21   0     vddd  lo    captrim cnom=1.11p fixed=0.30
x22   a22   0     lo    vddd  captrim cnom=1.11p fixed=0.30
x23   a23   0     vddd  vddd  captrim cnom=1.11p fixed=0.30

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c1_code0_pf = -imag(i(v10)) / w * 1e12
let c1_code1_pf = -imag(i(v11)) / w * 1e12
let c1_code2_pf = -imag(i(v12)) / w * 1e12
let c1_code3_pf = -imag(i(v13)) / w * 1e12
let c2_code0_pf = -imag(i(v20)) / w * 1e12
let c2_code1_pf = -imag(i(v21)) / w * 1e12
let c2_code2_pf = -imag(i(v22)) / w * 1e12
let c2_code3_pf = -imag(i(v23)) / w * 1e12
let step1_pct = (c1_code1_pf / c1_code0_pf - 1) * 100
let step2_pct = (c1_code2_pf / c1_code1_pf - 1) * 100
let step3_pct = (c1_code3_pf / c1_code2_pf - 1) * 100
print c1_code0_pf c1_code1_pf c1_code2_pf c1_code3_pf
print c2_code0_pf c2_code1_pf c2_code2_pf c2_code3_pf
print step1_pct step2_pct step3_pct

* series resistance of the larger step from the real part at 100 MHz
ac lin 1 100meg 100meg
let w = 2 * pi * 1e8
let cstep = (imag(i(v10)) - imag(i(v12))) / w
let switch_ohm = -real(i(v12)) / (w * cstep)^2
let switch_pole_ghz = 1 / (2 * pi * switch_ohm * cstep) / 1e9
print switch_ohm switch_pole_ghz
.endc
.end
