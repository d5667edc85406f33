gm3 design notes
================

1. Linearity over the v2 swing
------------------------------

A plain pair near weak inversion with a 0.9 uA tail would clip on the 171 mV peak
differential cycle average of v2. gm3 uses 20 uA split tails, 35 kOhm of rppd between the
sources and 4 to 1 PMOS output mirrors, so the pair swings by a quarter of its bias. tb_gm3
gives a third harmonic of -104 dBFS to -108 dBFS at every corner (output current against the
150 uA differential full scale of Gm1), and no design failure was met.
