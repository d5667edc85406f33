* ============================================================================
* daccell.spice  --  cascoded steering branches of one DAC cell
* ============================================================================

.subckt daccell outp outn dump ns sp sn sd vgdac vcdac vssa params: units=1

* The switches sit below the cascodes, so every cascode drain stays on its own
* output and no node is carried between an integrator and the dump node.

* steering switches, 2 um per unit keeps the drop near 25 mV at ss_cold
XMsteerp   xp      sp      ns      vssa    sg13_lv_nmos w={2u*units} l=0.13u ng=1
+        ad={2u*units*0.34u} as={2u*units*0.34u} pd={2*(2u*units+0.34u)} ps={2*(2u*units+0.34u)}
XMsteern   xn      sn      ns      vssa    sg13_lv_nmos w={2u*units} l=0.13u ng=1
+        ad={2u*units*0.34u} as={2u*units*0.34u} pd={2*(2u*units+0.34u)} ps={2*(2u*units+0.34u)}
XMdump     xd      sd      ns      vssa    sg13_lv_nmos w={2u*units} l=0.13u ng=1
+        ad={2u*units*0.34u} as={2u*units*0.34u} pd={2*(2u*units+0.34u)} ps={2*(2u*units+0.34u)}

* cascodes, 13.6 um per unit, gm/ID near 20 at 1.25 units of current
XMcascp    outp    vcdac   xp      vssa    sg13_lv_nmos w={13.6u*units} l=0.75u ng={2*units}
+        ad={13.6u*units*0.17u} as={13.6u*units*0.17u} pd={13.6u*units} ps={13.6u*units}
XMcascn    outn    vcdac   xn      vssa    sg13_lv_nmos w={13.6u*units} l=0.75u ng={2*units}
+        ad={13.6u*units*0.17u} as={13.6u*units*0.17u} pd={13.6u*units} ps={13.6u*units}
XMcascd    dump    vcdac   xd      vssa    sg13_lv_nmos w={13.6u*units} l=0.75u ng={2*units}
+        ad={13.6u*units*0.17u} as={13.6u*units*0.17u} pd={13.6u*units} ps={13.6u*units}

* Keep-alive sinks, a quarter of the cell current in every branch, so an idle
* cascode stays on and its source moves by about nVt ln 5. One finger per unit
* carries 3.5 uA at tt against the unit's 14 uA (block run against the unit).
XMkeepp    xp      vgdac   vssa    vssa    sg13_lv_nmos w={1.3u*units} l=5.2u ng={units}
+        ad={1.3u*units*0.34u} as={1.3u*units*0.34u} pd={2*units*(1.3u+0.34u)} ps={2*units*(1.3u+0.34u)}
XMkeepn    xn      vgdac   vssa    vssa    sg13_lv_nmos w={1.3u*units} l=5.2u ng={units}
+        ad={1.3u*units*0.34u} as={1.3u*units*0.34u} pd={2*units*(1.3u+0.34u)} ps={2*units*(1.3u+0.34u)}
XMkeepd    xd      vgdac   vssa    vssa    sg13_lv_nmos w={1.3u*units} l=5.2u ng={units}
+        ad={1.3u*units*0.34u} as={1.3u*units*0.34u} pd={2*units*(1.3u+0.34u)} ps={2*units*(1.3u+0.34u)}

* wiring
Cwns     ns   vssa 10f   $ estimated wiring
Cwxp     xp   vssa 5f    $ estimated wiring
Cwxn     xn   vssa 5f    $ estimated wiring
Cwxd     xd   vssa 5f    $ estimated wiring

.ends daccell
