* ============================================================================
* virbiq_int1.spice  lossless log-domain integrator INT1, both halves
* ============================================================================
* C dVx/dt = I u/x - I y/x. The source is an emitter into the state node
* from u lifted by one VBE of I. The sink is a collector whose base sits at
* V(y) + VBE(I) - VBE(x); a follower carrying the copy of x made by the
* readout takes off the VBE(x). Each of the six junctions of a half is 232
* written-out units, because all six set the DC gain and so the offset.
* 232 is the most that keeps the drawn core within the kit's 4,000 npn13G2
* emitters a chip (npn13G2.bR).

.subckt virbiq_int1 vdd vss inp inn xp xn yp yn gup gun gyp gyn vct

* p half, source
xlsup_1  gup   gup   inp   vss   virbiq_q32   $ level shift of u by VBE(I), 232 units like every loop junction
xlsup_2  gup   gup   inp   vss   virbiq_q32
xlsup_3  gup   gup   inp   vss   virbiq_q32
xlsup_4  gup   gup   inp   vss   virbiq_q32
xlsup_5  gup   gup   inp   vss   virbiq_q32
xlsup_6  gup   gup   inp   vss   virbiq_q32
xlsup_7  gup   gup   inp   vss   virbiq_q32
xlsup_8  gup   gup   inp   vss   virbiq_q8    $ seven of 32 and one of 8 make 232
xsrcp_1  csp   gup   xp    vss   virbiq_q32   $ charges x with I u/x
xsrcp_2  csp   gup   xp    vss   virbiq_q32
xsrcp_3  csp   gup   xp    vss   virbiq_q32
xsrcp_4  csp   gup   xp    vss   virbiq_q32
xsrcp_5  csp   gup   xp    vss   virbiq_q32
xsrcp_6  csp   gup   xp    vss   virbiq_q32
xsrcp_7  csp   gup   xp    vss   virbiq_q32
xsrcp_8  csp   gup   xp    vss   virbiq_q8
xmcsp    vdd   vct   csp   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* p half, sink
xlsyp_1  gyp   gyp   yp    vss   virbiq_q32   $ level shift of y by VBE(I)
xlsyp_2  gyp   gyp   yp    vss   virbiq_q32
xlsyp_3  gyp   gyp   yp    vss   virbiq_q32
xlsyp_4  gyp   gyp   yp    vss   virbiq_q32
xlsyp_5  gyp   gyp   yp    vss   virbiq_q32
xlsyp_6  gyp   gyp   yp    vss   virbiq_q32
xlsyp_7  gyp   gyp   yp    vss   virbiq_q32
xlsyp_8  gyp   gyp   yp    vss   virbiq_q8
xfolp_1  cfp   gyp   kp    vss   virbiq_q32   $ follower carrying x, takes off VBE(x)
xfolp_2  cfp   gyp   kp    vss   virbiq_q32
xfolp_3  cfp   gyp   kp    vss   virbiq_q32
xfolp_4  cfp   gyp   kp    vss   virbiq_q32
xfolp_5  cfp   gyp   kp    vss   virbiq_q32
xfolp_6  cfp   gyp   kp    vss   virbiq_q32
xfolp_7  cfp   gyp   kp    vss   virbiq_q32
xfolp_8  cfp   gyp   kp    vss   virbiq_q8
xrdxp_1  kp    xp    vss   vss   virbiq_q32   $ readout, copies x into the follower
xrdxp_2  kp    xp    vss   vss   virbiq_q32
xrdxp_3  kp    xp    vss   vss   virbiq_q32
xrdxp_4  kp    xp    vss   vss   virbiq_q32
xrdxp_5  kp    xp    vss   vss   virbiq_q32
xrdxp_6  kp    xp    vss   vss   virbiq_q32
xrdxp_7  kp    xp    vss   vss   virbiq_q32
xrdxp_8  kp    xp    vss   vss   virbiq_q8
xsnkp_1  xp    kp    vss   vss   virbiq_q32   $ discharges x with I y/x
xsnkp_2  xp    kp    vss   vss   virbiq_q32
xsnkp_3  xp    kp    vss   vss   virbiq_q32
xsnkp_4  xp    kp    vss   vss   virbiq_q32
xsnkp_5  xp    kp    vss   vss   virbiq_q32
xsnkp_6  xp    kp    vss   vss   virbiq_q32
xsnkp_7  xp    kp    vss   vss   virbiq_q32
xsnkp_8  xp    kp    vss   vss   virbiq_q8
xmcfp    vdd   vct   cfp   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ gated by the tuning replica, so it wakes with the DAC

* p half, state capacitor
xc1p     xp    vss   cap_cmim  w=69u l=69u          $ 7.14 pF unit; with 3.4 pF of arrays (INT2 readout too) and 1.3 pF of wiring 33.3 pF
xc2p     xp    vss   cap_cmim  w=69u l=69u
xc3p     xp    vss   cap_cmim  w=69u l=69u
xc4p     xp    vss   cap_cmim  w=69u l=69u

* n half, source
xlsun_1  gun   gun   inn   vss   virbiq_q32   $ level shift of u by VBE(I), 232 units like every loop junction
xlsun_2  gun   gun   inn   vss   virbiq_q32
xlsun_3  gun   gun   inn   vss   virbiq_q32
xlsun_4  gun   gun   inn   vss   virbiq_q32
xlsun_5  gun   gun   inn   vss   virbiq_q32
xlsun_6  gun   gun   inn   vss   virbiq_q32
xlsun_7  gun   gun   inn   vss   virbiq_q32
xlsun_8  gun   gun   inn   vss   virbiq_q8    $ seven of 32 and one of 8 make 232
xsrcn_1  csn   gun   xn    vss   virbiq_q32   $ charges x with I u/x
xsrcn_2  csn   gun   xn    vss   virbiq_q32
xsrcn_3  csn   gun   xn    vss   virbiq_q32
xsrcn_4  csn   gun   xn    vss   virbiq_q32
xsrcn_5  csn   gun   xn    vss   virbiq_q32
xsrcn_6  csn   gun   xn    vss   virbiq_q32
xsrcn_7  csn   gun   xn    vss   virbiq_q32
xsrcn_8  csn   gun   xn    vss   virbiq_q8
xmcsn    vdd   vct   csn   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* n half, sink
xlsyn_1  gyn   gyn   yn    vss   virbiq_q32   $ level shift of y by VBE(I)
xlsyn_2  gyn   gyn   yn    vss   virbiq_q32
xlsyn_3  gyn   gyn   yn    vss   virbiq_q32
xlsyn_4  gyn   gyn   yn    vss   virbiq_q32
xlsyn_5  gyn   gyn   yn    vss   virbiq_q32
xlsyn_6  gyn   gyn   yn    vss   virbiq_q32
xlsyn_7  gyn   gyn   yn    vss   virbiq_q32
xlsyn_8  gyn   gyn   yn    vss   virbiq_q8
xfoln_1  cfn   gyn   kn    vss   virbiq_q32   $ follower carrying x, takes off VBE(x)
xfoln_2  cfn   gyn   kn    vss   virbiq_q32
xfoln_3  cfn   gyn   kn    vss   virbiq_q32
xfoln_4  cfn   gyn   kn    vss   virbiq_q32
xfoln_5  cfn   gyn   kn    vss   virbiq_q32
xfoln_6  cfn   gyn   kn    vss   virbiq_q32
xfoln_7  cfn   gyn   kn    vss   virbiq_q32
xfoln_8  cfn   gyn   kn    vss   virbiq_q8
xrdxn_1  kn    xn    vss   vss   virbiq_q32   $ readout, copies x into the follower
xrdxn_2  kn    xn    vss   vss   virbiq_q32
xrdxn_3  kn    xn    vss   vss   virbiq_q32
xrdxn_4  kn    xn    vss   vss   virbiq_q32
xrdxn_5  kn    xn    vss   vss   virbiq_q32
xrdxn_6  kn    xn    vss   vss   virbiq_q32
xrdxn_7  kn    xn    vss   vss   virbiq_q32
xrdxn_8  kn    xn    vss   vss   virbiq_q8
xsnkn_1  xn    kn    vss   vss   virbiq_q32   $ discharges x with I y/x
xsnkn_2  xn    kn    vss   vss   virbiq_q32
xsnkn_3  xn    kn    vss   vss   virbiq_q32
xsnkn_4  xn    kn    vss   vss   virbiq_q32
xsnkn_5  xn    kn    vss   vss   virbiq_q32
xsnkn_6  xn    kn    vss   vss   virbiq_q32
xsnkn_7  xn    kn    vss   vss   virbiq_q32
xsnkn_8  xn    kn    vss   vss   virbiq_q8
xmcfn    vdd   vct   cfn   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ gated by the tuning replica, so it wakes with the DAC

* n half, state capacitor
xc1n     xn    vss   cap_cmim  w=69u l=69u          $ 7.14 pF unit; with 3.4 pF of arrays (INT2 readout too) and 1.3 pF of wiring 33.3 pF
xc2n     xn    vss   cap_cmim  w=69u l=69u
xc3n     xn    vss   cap_cmim  w=69u l=69u
xc4n     xn    vss   cap_cmim  w=69u l=69u

.ends virbiq_int1
