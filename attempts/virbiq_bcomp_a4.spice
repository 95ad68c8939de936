* ============================================================================
* virbiq_bcomp_a4.spice  fourth attempt, return taken out for its slow mirror
* ============================================================================
* The two readouts on x and INT1's follower draw base current that does not
* scale with I. A copy of x at the readouts' density feeds the emitter of a
* sensor array, so the sensor's base draws 0.345 of what one readout draws,
* with the same beta and the same signal. A PMOS mirror returns 16/3 of it
* into x and 9/3 into gy. The x share stays short of two readouts,
* because at two or more the DC balance of INT1 gets a second operating
* point at large x.

.subckt virbiq_bcomp vdd vss xp xn xrp xrn gyp gyn vco

* p half, copy of x
xcrp_1   ep    xrp   vss   vss   virbiq_q32   $ 80 units beside the replica's 232 carry 0.345 x
xcrp_2   ep    xrp   vss   vss   virbiq_q32
xcrp_3   ep    xrp   vss   vss   virbiq_q8
xcrp_4   ep    xrp   vss   vss   virbiq_q8

* p half, sensor
xcsp_1   cp    bp    ep    vss   virbiq_q32   $ 80 units at the readouts' density, so its beta is theirs
xcsp_2   cp    bp    ep    vss   virbiq_q32
xcsp_3   cp    bp    ep    vss   virbiq_q8
xcsp_4   cp    bp    ep    vss   virbiq_q8
xmbp     dp    vco   bp    vss   sg13_hv_nmos  w=1u   l=20u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, so the base sits below the collector
xmcp     vdd   vco   cp    vss   sg13_hv_nmos  w=100u l=1u  ng=10 as=17p   ad=17p   ps=120u  pd=120u    $ wide, collector follows the base and Cbc stays uncharged

* p half, return
xmdp     dp    dp    vdd   vdd   sg13_hv_pmos  w=1.5u l=6u  ng=1 m=3  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 9 um2 units in weak inversion, about 3 % a ratio
xmxp     xp    dp    vdd   vdd   sg13_hv_pmos  w=1.5u l=6u  ng=1 m=16 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1.84 readouts' base current
xmgp     gyp   dp    vdd   vdd   sg13_hv_pmos  w=1.5u l=6u  ng=1 m=9  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1.04 of the follower's base current

* n half, copy of x
xcrn_1   en    xrn   vss   vss   virbiq_q32   $ 80 units beside the replica's 232 carry 0.345 x
xcrn_2   en    xrn   vss   vss   virbiq_q32
xcrn_3   en    xrn   vss   vss   virbiq_q8
xcrn_4   en    xrn   vss   vss   virbiq_q8

* n half, sensor
xcsn_1   cn    bn    en    vss   virbiq_q32   $ 80 units at the readouts' density, so its beta is theirs
xcsn_2   cn    bn    en    vss   virbiq_q32
xcsn_3   cn    bn    en    vss   virbiq_q8
xcsn_4   cn    bn    en    vss   virbiq_q8
xmbn     dn    vco   bn    vss   sg13_hv_nmos  w=1u   l=20u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, so the base sits below the collector
xmcn     vdd   vco   cn    vss   sg13_hv_nmos  w=100u l=1u  ng=10 as=17p   ad=17p   ps=120u  pd=120u    $ wide, collector follows the base and Cbc stays uncharged

* n half, return
xmdn     dn    dn    vdd   vdd   sg13_hv_pmos  w=1.5u l=6u  ng=1 m=3  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 9 um2 units in weak inversion, about 3 % a ratio
xmxn     xn    dn    vdd   vdd   sg13_hv_pmos  w=1.5u l=6u  ng=1 m=16 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1.84 readouts' base current
xmgn     gyn   dn    vdd   vdd   sg13_hv_pmos  w=1.5u l=6u  ng=1 m=9  as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1.04 of the follower's base current

.ends virbiq_bcomp
