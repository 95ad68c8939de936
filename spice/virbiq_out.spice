* ============================================================================
* virbiq_out.spice  output exponential cell, test resistors
* ============================================================================
* The output current is sunk from the next stage through outp. In test mode
* the bypass opens and the current also flows through R_T, whose inner end
* is the test pad.

* HBT self-heating is off: at a few uA it is under 0.1 K, and with it on
* the model stalls at zero current in power-down.

.subckt virbiq_out vdd vss yp yn outp outn tp tn vco tenh tenhb

* output transistors
xop    cop   yp    vss   vss   npn13G2  Nx=1 selft=0 $ unit junction, H0 = 1 against the input diode
xon    con   yn    vss   vss   npn13G2  Nx=1 selft=0 $ unit junction, H0 = 1 against the input diode
xmcop   tp    vco   cop   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ output cascode, VCE about 0.4 V above VBE
xmcon   tn    vco   con   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ output cascode, VCE about 0.4 V above VBE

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
