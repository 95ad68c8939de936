* ============================================================================
* virbiq_bcomp_a2.spice  second attempt, full-density base-current return
* ============================================================================
* The two readouts on x and INT1's follower draw base current that does not
* scale with I. A copy of x at the readouts' density feeds the emitter of a
* sensor array, so the sensor's base draws what one readout draws, with the
* same beta and the same signal. A PMOS mirror returns 15/8 of it into x and
* 8/8 into gy. The x share stays short of two because at two or more the DC
* balance of INT1 gets a second operating point at large x.
* Not taken: 1,152 npn13G2, where the 96-unit arrays of
* spice/virbiq_bcomp.spice hold the same rows (failure log).

.subckt virbiq_bcomp vdd vss xp xn xrp xrn gyp gyn vco

* p half, copy of x
xcrp_1   ep    xrp   vss   vss   virbiq_q32   $ 288 units on the replica, so the copy sits at the readouts' density
xcrp_2   ep    xrp   vss   vss   virbiq_q32
xcrp_3   ep    xrp   vss   vss   virbiq_q32
xcrp_4   ep    xrp   vss   vss   virbiq_q32
xcrp_5   ep    xrp   vss   vss   virbiq_q32
xcrp_6   ep    xrp   vss   vss   virbiq_q32
xcrp_7   ep    xrp   vss   vss   virbiq_q32
xcrp_8   ep    xrp   vss   vss   virbiq_q32
xcrp_9   ep    xrp   vss   vss   virbiq_q32

* p half, sensor
xcsp_1   cp    bp    ep    vss   virbiq_q32   $ 288 units carrying x, so its beta is the readouts'
xcsp_2   cp    bp    ep    vss   virbiq_q32
xcsp_3   cp    bp    ep    vss   virbiq_q32
xcsp_4   cp    bp    ep    vss   virbiq_q32
xcsp_5   cp    bp    ep    vss   virbiq_q32
xcsp_6   cp    bp    ep    vss   virbiq_q32
xcsp_7   cp    bp    ep    vss   virbiq_q32
xcsp_8   cp    bp    ep    vss   virbiq_q32
xcsp_9   cp    bp    ep    vss   virbiq_q32
xmbp     dp    vco   bp    vss   sg13_hv_nmos  w=1u   l=20u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, so the base sits below the collector
xmcp     vdd   vco   cp    vss   sg13_hv_nmos  w=100u l=1u  ng=10 as=17p   ad=17p   ps=120u  pd=120u    $ wide, collector follows the base and Cbc stays uncharged

* p half, return
xmdp     dp    dp    vdd   vdd   sg13_hv_pmos  w=1.5u l=2u  ng=1 m=8  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 3 um2 units in weak inversion, about 4 % a ratio
xmxp     xp    dp    vdd   vdd   sg13_hv_pmos  w=1.5u l=2u  ng=1 m=15 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 15/8 of one readout's base current
xmgp     gyp   dp    vdd   vdd   sg13_hv_pmos  w=1.5u l=2u  ng=1 m=8  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ the follower's base current
xcxp     xp    vss   cap_cmim  w=35.6u l=35.6u                                                            $ 1.9 pF, the readouts' Cbe that the return cancels

* n half, copy of x
xcrn_1   en    xrn   vss   vss   virbiq_q32   $ 288 units on the replica, so the copy sits at the readouts' density
xcrn_2   en    xrn   vss   vss   virbiq_q32
xcrn_3   en    xrn   vss   vss   virbiq_q32
xcrn_4   en    xrn   vss   vss   virbiq_q32
xcrn_5   en    xrn   vss   vss   virbiq_q32
xcrn_6   en    xrn   vss   vss   virbiq_q32
xcrn_7   en    xrn   vss   vss   virbiq_q32
xcrn_8   en    xrn   vss   vss   virbiq_q32
xcrn_9   en    xrn   vss   vss   virbiq_q32

* n half, sensor
xcsn_1   cn    bn    en    vss   virbiq_q32   $ 288 units carrying x, so its beta is the readouts'
xcsn_2   cn    bn    en    vss   virbiq_q32
xcsn_3   cn    bn    en    vss   virbiq_q32
xcsn_4   cn    bn    en    vss   virbiq_q32
xcsn_5   cn    bn    en    vss   virbiq_q32
xcsn_6   cn    bn    en    vss   virbiq_q32
xcsn_7   cn    bn    en    vss   virbiq_q32
xcsn_8   cn    bn    en    vss   virbiq_q32
xcsn_9   cn    bn    en    vss   virbiq_q32
xmbn     dn    vco   bn    vss   sg13_hv_nmos  w=1u   l=20u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, so the base sits below the collector
xmcn     vdd   vco   cn    vss   sg13_hv_nmos  w=100u l=1u  ng=10 as=17p   ad=17p   ps=120u  pd=120u    $ wide, collector follows the base and Cbc stays uncharged

* n half, return
xmdn     dn    dn    vdd   vdd   sg13_hv_pmos  w=1.5u l=2u  ng=1 m=8  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 3 um2 units in weak inversion, about 4 % a ratio
xmxn     xn    dn    vdd   vdd   sg13_hv_pmos  w=1.5u l=2u  ng=1 m=15 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 15/8 of one readout's base current
xmgn     gyn   dn    vdd   vdd   sg13_hv_pmos  w=1.5u l=2u  ng=1 m=8  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ the follower's base current
xcxn     xn    vss   cap_cmim  w=35.6u l=35.6u                                                            $ 1.9 pF, the readouts' Cbe that the return cancels

.ends virbiq_bcomp
