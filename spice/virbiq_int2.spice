* ============================================================================
* virbiq_int2.spice  damped log-domain integrator INT2, both halves
* ============================================================================
* C dVy/dt = I x/y - k I. The damping sink k I comes from QFB. The level
* shift sits on a replica of x made by a second readout, so no copy of I is
* injected into or sunk from the state node x.

.subckt virbiq_int2 vdd vss xp xn yp yn gxp gxn xrp xrn vct vco

* p half, replica of x
xrdrp_1  crp   xp    vss   vss   virbiq_q32   $ second readout, 232 units carry x, so noise and lag fall
xrdrp_2  crp   xp    vss   vss   virbiq_q32
xrdrp_3  crp   xp    vss   vss   virbiq_q32
xrdrp_4  crp   xp    vss   vss   virbiq_q32
xrdrp_5  crp   xp    vss   vss   virbiq_q32
xrdrp_6  crp   xp    vss   vss   virbiq_q32
xrdrp_7  crp   xp    vss   vss   virbiq_q32
xrdrp_8  crp   xp    vss   vss   virbiq_q8
xmcrp    fcp   vco   crp   vss   sg13_hv_nmos  w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ readout cascode in weak inversion at 6 uA: crp lags 9.5 ns at tt, 19.2 ns at 2 um
xmfdp    fcp   fcp   vdd   vdd   sg13_hv_pmos  w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ small gate keeps the replica pole far above f0
xmfmp    xrp   fcp   vdd   vdd   sg13_hv_pmos  w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ an error here only moves the level of x
xrepp_1  xrp   xrp   vss   vss   virbiq_q32   $ 232 units at the readout's density, so xr sits at the level of x
xrepp_2  xrp   xrp   vss   vss   virbiq_q32
xrepp_3  xrp   xrp   vss   vss   virbiq_q32
xrepp_4  xrp   xrp   vss   vss   virbiq_q32
xrepp_5  xrp   xrp   vss   vss   virbiq_q32
xrepp_6  xrp   xrp   vss   vss   virbiq_q32
xrepp_7  xrp   xrp   vss   vss   virbiq_q32
xrepp_8  xrp   xrp   vss   vss   virbiq_q8

* p half, source
xlsxp_1  gxp   gxp   xrp   vss   virbiq_q32   $ level shift of the replica by VBE(I), 64 units
xlsxp_2  gxp   gxp   xrp   vss   virbiq_q32
xsrcp_1  csp   gxp   yp    vss   virbiq_q32   $ charges y with I x/y; 64 against the 288 of OUT keeps the loop ratio 1
xsrcp_2  csp   gxp   yp    vss   virbiq_q32
xmcsp    vdd   vct   csp   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* p half, state capacitor
xc1p     yp    vss   cap_cmim  w=71u l=71u          $ 7.56 pF unit; with the arrays and 0.7 pF of wiring 33.4 pF, near x
xc2p     yp    vss   cap_cmim  w=71u l=71u
xc3p     yp    vss   cap_cmim  w=71u l=71u
xc4p     yp    vss   cap_cmim  w=71u l=71u

* n half, replica of x
xrdrn_1  crn   xn    vss   vss   virbiq_q32   $ second readout, 232 units carry x, so noise and lag fall
xrdrn_2  crn   xn    vss   vss   virbiq_q32
xrdrn_3  crn   xn    vss   vss   virbiq_q32
xrdrn_4  crn   xn    vss   vss   virbiq_q32
xrdrn_5  crn   xn    vss   vss   virbiq_q32
xrdrn_6  crn   xn    vss   vss   virbiq_q32
xrdrn_7  crn   xn    vss   vss   virbiq_q32
xrdrn_8  crn   xn    vss   vss   virbiq_q8
xmcrn    fcn   vco   crn   vss   sg13_hv_nmos  w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ readout cascode in weak inversion at 6 uA: crp lags 9.5 ns at tt, 19.2 ns at 2 um
xmfdn    fcn   fcn   vdd   vdd   sg13_hv_pmos  w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ small gate keeps the replica pole far above f0
xmfmn    xrn   fcn   vdd   vdd   sg13_hv_pmos  w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ an error here only moves the level of x
xrepn_1  xrn   xrn   vss   vss   virbiq_q32   $ 232 units at the readout's density, so xr sits at the level of x
xrepn_2  xrn   xrn   vss   vss   virbiq_q32
xrepn_3  xrn   xrn   vss   vss   virbiq_q32
xrepn_4  xrn   xrn   vss   vss   virbiq_q32
xrepn_5  xrn   xrn   vss   vss   virbiq_q32
xrepn_6  xrn   xrn   vss   vss   virbiq_q32
xrepn_7  xrn   xrn   vss   vss   virbiq_q32
xrepn_8  xrn   xrn   vss   vss   virbiq_q8

* n half, source
xlsxn_1  gxn   gxn   xrn   vss   virbiq_q32   $ level shift of the replica by VBE(I), 64 units
xlsxn_2  gxn   gxn   xrn   vss   virbiq_q32
xsrcn_1  csn   gxn   yn    vss   virbiq_q32   $ charges y with I x/y; 64 against the 288 of OUT keeps the loop ratio 1
xsrcn_2  csn   gxn   yn    vss   virbiq_q32
xmcsn    vdd   vct   csn   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ tuning cascode, holds VCE near one VBE

* n half, state capacitor
xc1n     yn    vss   cap_cmim  w=71u l=71u          $ 7.56 pF unit; with the arrays and 0.7 pF of wiring 33.4 pF, near x
xc2n     yn    vss   cap_cmim  w=71u l=71u
xc3n     yn    vss   cap_cmim  w=71u l=71u
xc4n     yn    vss   cap_cmim  w=71u l=71u

.ends virbiq_int2
