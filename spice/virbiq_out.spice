* ============================================================================
* virbiq_out.spice  output exponential cell, test resistors
* ============================================================================
* The output current is sunk from the next stage through outp. In test mode
* the bypass opens and the current also flows through R_T, whose inner end
* is the test pad.

.subckt virbiq_out vdd vss yp yn outp outn tp tn vco tenh tenhb

* output transistors
xop_1    cop   yp    vss   vss   virbiq_q32   $ 288 units, H0 = 1 against the input array
xop_2    cop   yp    vss   vss   virbiq_q32
xop_3    cop   yp    vss   vss   virbiq_q32
xop_4    cop   yp    vss   vss   virbiq_q32
xop_5    cop   yp    vss   vss   virbiq_q32
xop_6    cop   yp    vss   vss   virbiq_q32
xop_7    cop   yp    vss   vss   virbiq_q32
xop_8    cop   yp    vss   vss   virbiq_q32
xop_9    cop   yp    vss   vss   virbiq_q32
xon_1    con   yn    vss   vss   virbiq_q32   $ 288 units
xon_2    con   yn    vss   vss   virbiq_q32
xon_3    con   yn    vss   vss   virbiq_q32
xon_4    con   yn    vss   vss   virbiq_q32
xon_5    con   yn    vss   vss   virbiq_q32
xon_6    con   yn    vss   vss   virbiq_q32
xon_7    con   yn    vss   vss   virbiq_q32
xon_8    con   yn    vss   vss   virbiq_q32
xon_9    con   yn    vss   vss   virbiq_q32
xmcop   tp    vco   cop   vss   sg13_hv_nmos  w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ output cascode in weak inversion: cop lags 9.8 ns at tt, 18.1 ns at 2 um
xmcon   tn    vco   con   vss   sg13_hv_nmos  w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ output cascode in weak inversion: cop lags 9.8 ns at tt, 18.1 ns at 2 um

* test resistors
xrtp   outp  tp    vss   rppd  w=1u l=7.5u b=0     $ 2 kOhm, pad pole with 1 kOhm and 5 pF at 10.6 MHz
xrtn   outn  tn    vss   rppd  w=1u l=7.5u b=0     $ 2 kOhm, pad pole with 1 kOhm and 5 pF at 10.6 MHz

* bypass switches, closed in normal mode
xmbnp   outp  tenhb tp    vss   sg13_hv_nmos  w=4u l=0.5u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u   $ about 1 kOhm at 1.6 V, against 2 kOhm
xmbpp   outp  tenh  tp    vdd   sg13_hv_pmos  w=8u l=0.5u ng=2 as=1.92p ad=3.84p ps=8.96u pd=17.9u   $ parallel path near vdd/2
xmbnn   outn  tenhb tn    vss   sg13_hv_nmos  w=4u l=0.5u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u   $ about 1 kOhm at 1.6 V, against 2 kOhm
xmbpn   outn  tenh  tn    vdd   sg13_hv_pmos  w=8u l=0.5u ng=2 as=1.92p ad=3.84p ps=8.96u pd=17.9u   $ parallel path near vdd/2

* wire loads
xwtp   tp    vss   cparasitic  c=20f                $ route to the pad
xwtn   tn    vss   cparasitic  c=20f                $ route to the pad

.ends virbiq_out
