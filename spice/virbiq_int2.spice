* ============================================================================
* virbiq_int2.spice  damped log-domain integrator INT2, both halves
* ============================================================================
* C dVy/dt = I x/y - k I. The damping sink k I comes from QFB.

* HBT self-heating is off: at a few uA it is under 0.1 K, and with it on
* the model stalls at zero current in power-down.

.subckt virbiq_int2 vdd vss xp xn yp yn gxp gxn vct

* p half
xlsxp  gxp   gxp   xp    vss   npn13G2  Nx=1 selft=0 $ level shift of x by VBE(I)
xsrcp  csp   gxp   yp    vss   npn13G2  Nx=1 selft=0 $ charges y with I x/y
xmcsp   vdd   vct   csp   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE
xc1p   yp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc2p   yp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc3p   yp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc4p   yp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit, 31.1 pF in all

* n half
xlsxn  gxn   gxn   xn    vss   npn13G2  Nx=1 selft=0 $ level shift of x by VBE(I)
xsrcn  csn   gxn   yn    vss   npn13G2  Nx=1 selft=0 $ charges y with I x/y
xmcsn   vdd   vct   csn   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE
xc1n   yn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc2n   yn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc3n   yn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc4n   yn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit, 31.1 pF in all

* wire loads
xwyp   yp    vss   cparasitic  c=60f                $ state node across the capacitor block
xwyn   yn    vss   cparasitic  c=60f                $ state node across the capacitor block
xwgxp  gxp   vss   cparasitic  c=10f                $ from the copy mirror
xwgxn  gxn   vss   cparasitic  c=10f                $ from the copy mirror

.ends virbiq_int2
