* ============================================================================
* dacunit.spice  --  cascoded NMOS unit current source
* ============================================================================

.subckt dacunit out vg vc vssa

* source device, gm/ID 6 at L 8.8 um, 59.8 um^2 for 0.31% sigma
XMsource   ns      vg      vssa    vssa    sg13_lv_nmos w=6.8u l=8.8u ng=1
+        ad=2.312p      as=2.312p      pd=14.28u      ps=14.28u

* cascode, gm/ID 16 at L 0.75 um, 5.1 um^2 so its offset moves the unit by 0.1%
XMcascode  out     vc      ns      vssa    sg13_lv_nmos w=6.8u l=0.75u ng=1
+        ad=2.312p      as=2.312p      pd=14.28u      ps=14.28u

.ends dacunit
