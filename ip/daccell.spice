* ============================================================================
* daccell.spice  --  steering switches of one DAC cell
* ============================================================================

.subckt daccell outp outn dump com sp sn sd vssa params: units=1

* steering switches, 2 um per unit keeps the drop near 25 mV at ss_cold
XMsteerp   outp    sp      com     vssa    sg13_lv_nmos w={2u*units} l=0.13u ng=1
+        ad={2u*units*0.34u} as={2u*units*0.34u} pd={2*(2u*units+0.34u)} ps={2*(2u*units+0.34u)}
XMsteern   outn    sn      com     vssa    sg13_lv_nmos w={2u*units} l=0.13u ng=1
+        ad={2u*units*0.34u} as={2u*units*0.34u} pd={2*(2u*units+0.34u)} ps={2*(2u*units+0.34u)}
XMdump     dump    sd      com     vssa    sg13_lv_nmos w={2u*units} l=0.13u ng=1
+        ad={2u*units*0.34u} as={2u*units*0.34u} pd={2*(2u*units+0.34u)} ps={2*(2u*units+0.34u)}

* common node
Cwcom    com  vssa 10f   $ estimated wiring

.ends daccell
