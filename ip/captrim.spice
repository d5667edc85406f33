* ============================================================================
* captrim.spice  --  integrator capacitor with 2-bit trim
* ============================================================================

.subckt captrim top vssa t0 t1 params: cnom=9.9p fixed=0.64

* plate sizes from the kit's area and edge terms, 1.5 fF/um^2 and 0.04 fF/um
.param carea=1.5e-15 cedge=4e-17
.param sfix  = {(sqrt(16*cedge*cedge + 4*carea*0.5*fixed*cnom) - 4*cedge)/(2*carea)}
.param sstep = {(sqrt(16*cedge*cedge + 4*carea*0.145*cnom) - 4*cedge)/(2*carea)}
.param sdbl  = {(sqrt(16*cedge*cedge + 4*carea*0.29*cnom) - 4*cedge)/(2*carea)}
.param wsw   = {2e-6*cnom/1p}

* fixed part, fixed x cnom in two plates
xcf1  top   vssa  cap_cmim w={sfix*1u}  l={sfix*1u}                                              $ 46 um square at 9.9 pF
xcf2  top   vssa  cap_cmim w={sfix*1u}  l={sfix*1u}                                              $ 46 um square at 9.9 pF

* switched steps, 0.145 and 0.29 cnom
xc0   top   b0    cap_cmim w={sstep*1u} l={sstep*1u}                                             $ the loads on v1 add about 0.2 cnom, so code 1 sits 2% fast at tt
xc1   top   b1    cap_cmim w={sdbl*1u}  l={sdbl*1u}
xs0   b0    t0    vssa  vssa sg13_lv_nmos w={wsw/2} l=0.13u ad={wsw/2*0.34u} as={wsw/2*0.34u} pd={2*(wsw/2+0.34u)} ps={2*(wsw/2+0.34u)}  $ 66 Ohm at ss_cold, pole above 1.4 GHz
xs1   b1    t1    vssa  vssa sg13_lv_nmos w={wsw}   l=0.13u ad={wsw*0.34u}   as={wsw*0.34u}   pd={2*(wsw+0.34u)}   ps={2*(wsw+0.34u)}    $ 33 Ohm at ss_cold, pole above 1.4 GHz

* wiring
Cwb0  b0    vssa  2f                                                                             $ estimated wiring
Cwb1  b1    vssa  2f                                                                             $ estimated wiring

.ends captrim
