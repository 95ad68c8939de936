* ============================================================================
* virbiq_int2.spice  damped log-domain integrator INT2, both halves
* ============================================================================
* C dVy/dt = I x/y - k I. The damping sink k I comes from QFB. The level
* shift sits on a replica of x, fed by the follower's copy of x from INT1,
* so no copy of I is injected into or sunk from the state node x.

.subckt virbiq_int2 vdd vss yp yn gxp gxn xrp xrn fcp fcn vct

* p half, replica of x
xmfdp    fcp   fcp   vdd   vdd   sg13_hv_pmos  w=12u l=6u ng=2 as=2.64p ad=2.64p ps=17.08u pd=17.08u   $ takes the follower's copy of x, 72 um2 for 1 % sigma
xmfmp    xrp   fcp   vdd   vdd   sg13_hv_pmos  w=12u l=6u ng=2 as=2.64p ad=2.64p ps=17.08u pd=17.08u   $ an error here only moves the level of x
xrepp_1  xrp   xrp   vss   vss   virbiq_q32   $ 288 units, so xr sits at the level of x
xrepp_2  xrp   xrp   vss   vss   virbiq_q32
xrepp_3  xrp   xrp   vss   vss   virbiq_q32
xrepp_4  xrp   xrp   vss   vss   virbiq_q32
xrepp_5  xrp   xrp   vss   vss   virbiq_q32
xrepp_6  xrp   xrp   vss   vss   virbiq_q32
xrepp_7  xrp   xrp   vss   vss   virbiq_q32
xrepp_8  xrp   xrp   vss   vss   virbiq_q32
xrepp_9  xrp   xrp   vss   vss   virbiq_q32

* p half, source
xlsxp_1  gxp   gxp   xrp   vss   virbiq_q32   $ level shift of the replica by VBE(I), 64 units
xlsxp_2  gxp   gxp   xrp   vss   virbiq_q32
xsrcp_1  csp   gxp   yp    vss   virbiq_q32   $ charges y with I x/y; 64 x 288 = 288 x 64 keeps the loop ratio 1
xsrcp_2  csp   gxp   yp    vss   virbiq_q32
xmcsp    vdd   vct   csp   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* p half, state capacitor
xc1p     yp    vss   cap_cmim  w=70u l=70u          $ 7.35 pF unit, with the arrays 32 pF at tt
xc2p     yp    vss   cap_cmim  w=70u l=70u
xc3p     yp    vss   cap_cmim  w=70u l=70u
xc4p     yp    vss   cap_cmim  w=70u l=70u

* n half, replica of x
xmfdn    fcn   fcn   vdd   vdd   sg13_hv_pmos  w=12u l=6u ng=2 as=2.64p ad=2.64p ps=17.08u pd=17.08u   $ takes the follower's copy of x, 72 um2 for 1 % sigma
xmfmn    xrn   fcn   vdd   vdd   sg13_hv_pmos  w=12u l=6u ng=2 as=2.64p ad=2.64p ps=17.08u pd=17.08u   $ an error here only moves the level of x
xrepn_1  xrn   xrn   vss   vss   virbiq_q32   $ 288 units, so xr sits at the level of x
xrepn_2  xrn   xrn   vss   vss   virbiq_q32
xrepn_3  xrn   xrn   vss   vss   virbiq_q32
xrepn_4  xrn   xrn   vss   vss   virbiq_q32
xrepn_5  xrn   xrn   vss   vss   virbiq_q32
xrepn_6  xrn   xrn   vss   vss   virbiq_q32
xrepn_7  xrn   xrn   vss   vss   virbiq_q32
xrepn_8  xrn   xrn   vss   vss   virbiq_q32
xrepn_9  xrn   xrn   vss   vss   virbiq_q32

* n half, source
xlsxn_1  gxn   gxn   xrn   vss   virbiq_q32   $ level shift of the replica by VBE(I), 64 units
xlsxn_2  gxn   gxn   xrn   vss   virbiq_q32
xsrcn_1  csn   gxn   yn    vss   virbiq_q32   $ charges y with I x/y; 64 x 288 = 288 x 64 keeps the loop ratio 1
xsrcn_2  csn   gxn   yn    vss   virbiq_q32
xmcsn    vdd   vct   csn   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* n half, state capacitor
xc1n     yn    vss   cap_cmim  w=70u l=70u          $ 7.35 pF unit, with the arrays 32 pF at tt
xc2n     yn    vss   cap_cmim  w=70u l=70u
xc3n     yn    vss   cap_cmim  w=70u l=70u
xc4n     yn    vss   cap_cmim  w=70u l=70u

* wire loads
xwyp     yp    vss   cparasitic  c=100f     $ state node across the arrays and capacitor block
xwyn     yn    vss   cparasitic  c=100f
xwgxp    gxp   vss   cparasitic  c=20f      $ local
xwgxn    gxn   vss   cparasitic  c=20f
xwfcp    fcp   vss   cparasitic  c=40f      $ from INT1's follower
xwfcn    fcn   vss   cparasitic  c=40f

.ends virbiq_int2
