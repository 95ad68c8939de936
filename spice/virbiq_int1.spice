* ============================================================================
* virbiq_int1.spice  lossless log-domain integrator INT1, both halves
* ============================================================================
* C dVx/dt = I u/x - I y/x. The source is an emitter into the state node
* from u lifted by one VBE of I. The sink is a collector whose base sits at
* V(y) + VBE(I) - VBE(x); a follower carrying the copy of x made by the
* readout transistor takes off the VBE(x).

* HBT self-heating is off: at a few uA it is under 0.1 K, and with it on
* the model stalls at zero current in power-down.

.subckt virbiq_int1 vdd vss inp inn xp xn yp yn gup gun gyp gyn vct

* p half, source
xlsup  gup   gup   inp   vss   npn13G2  Nx=1 selft=0 $ level shift of u by VBE(I)
xsrcp  csp   gup   xp    vss   npn13G2  Nx=1 selft=0 $ charges x with I u/x
xmcsp   vdd   vct   csp   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* p half, sink
xlsyp  gyp   gyp   yp    vss   npn13G2  Nx=1 selft=0 $ level shift of y by VBE(I)
xfolp  cfp   gyp   kp    vss   npn13G2  Nx=1 selft=0 $ follower carrying x, takes off VBE(x)
xmcfp   vdd   vct   cfp   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ gated by the tuning replica, so it wakes with the DAC
xrdxp  kp    xp    vss   vss   npn13G2  Nx=1 selft=0 $ readout, copies x into the follower
xsnkp  xp    kp    vss   vss   npn13G2  Nx=1 selft=0 $ discharges x with I y/x

* p half, state capacitor
xc1p   xp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc2p   xp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc3p   xp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc4p   xp    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit, 31.1 pF in all

* n half, source
xlsun  gun   gun   inn   vss   npn13G2  Nx=1 selft=0 $ level shift of u by VBE(I)
xsrcn  csn   gun   xn    vss   npn13G2  Nx=1 selft=0 $ charges x with I u/x
xmcsn   vdd   vct   csn   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* n half, sink
xlsyn  gyn   gyn   yn    vss   npn13G2  Nx=1 selft=0 $ level shift of y by VBE(I)
xfoln  cfn   gyn   kn    vss   npn13G2  Nx=1 selft=0 $ follower carrying x, takes off VBE(x)
xmcfn   vdd   vct   cfn   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ gated by the tuning replica, so it wakes with the DAC
xrdxn  kn    xn    vss   vss   npn13G2  Nx=1 selft=0 $ readout, copies x into the follower
xsnkn  xn    kn    vss   vss   npn13G2  Nx=1 selft=0 $ discharges x with I y/x

* n half, state capacitor
xc1n   xn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc2n   xn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc3n   xn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit
xc4n   xn    vss   cap_cmim  w=72u l=72u          $ 7.78 pF unit, 31.1 pF in all

* wire loads
xwxp   xp    vss   cparasitic  c=60f                $ state node across the capacitor block
xwxn   xn    vss   cparasitic  c=60f                $ state node across the capacitor block
xwkp   kp    vss   cparasitic  c=5f                 $ local
xwkn   kn    vss   cparasitic  c=5f                 $ local
xwgup  gup   vss   cparasitic  c=10f                $ from the copy mirror
xwgun  gun   vss   cparasitic  c=10f                $ from the copy mirror
xwgyp  gyp   vss   cparasitic  c=10f                $ from the copy mirror
xwgyn  gyn   vss   cparasitic  c=10f                $ from the copy mirror

.ends virbiq_int1
