captrim design notes
====================

1. Trim range
-------------

With the plan's scale (0.86 cnom fixed, steps of 0.14 cnom, code 1 at cnom) the ugf_trim
bench left 10.8% at ss_hot. Gm1 at ss_hot is 11% low and the kit's wcs capacitor 10% high,
so the untrimmed spread is -21% to +31% in place of -20% to +27%, and the output capacitance
of gm1 (about 0.8 pF per side, most of it the Miller capacitance of the boosted cascodes)
shifts every code down. The bank is now 0.74 cnom fixed with steps of 0.13 cnom and
0.26 cnom, so code 1 with the gm1 output lands near the nominal unity-gain frequency, and the
ugf_trim bench leaves at most 6.3% at every corner.
