* ============================================================================
* virbiq_ctrl.spice  control level shifters and hold logic
* ============================================================================

.subckt virbiq_ctrl vdd vddd vss code4 code3 code2 code1 code0 pd test_en sq test_on
+ b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b pdh pdhb tenh tenhb sqh sqhb tonh tonhb holdh holdhb ready

* level shifters
xls_b4    vdd vddd vss code4   b4   b4b   virbiq_levelshift
xls_b3    vdd vddd vss code3   b3   b3b   virbiq_levelshift
xls_b2    vdd vddd vss code2   b2   b2b   virbiq_levelshift
xls_b1    vdd vddd vss code1   b1   b1b   virbiq_levelshift
xls_b0    vdd vddd vss code0   b0   b0b   virbiq_levelshift
xls_pd    vdd vddd vss pd      pdh  pdhb  virbiq_levelshift
xls_ten   vdd vddd vss test_en tenh tenhb virbiq_levelshift
xls_sq    vdd vddd vss sq      sqh  sqhb  virbiq_levelshift
xls_ton   vdd vddd vss test_on tonh tonhb virbiq_levelshift

* code zero detect
Xnonzero_n4  nonzero  b4b      zero_s3 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ five in series
Xnonzero_n3  zero_s3  b3b      zero_s2 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
Xnonzero_n2  zero_s2  b2b      zero_s1 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
Xnonzero_n1  zero_s1  b1b      zero_s0 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
Xnonzero_n0  zero_s0  b0b      vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
Xnonzero_p4  nonzero  b4b      vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives one gate
Xnonzero_p3  nonzero  b3b      vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xnonzero_p2  nonzero  b2b      vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xnonzero_p1  nonzero  b1b      vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xnonzero_p0  nonzero  b0b      vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* hold, for pd, code 0 or a node not yet precharged
Xhold_n0     hold     pdhb     hold_s1 vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  $ three in series
Xhold_n1     hold_s1  nonzero  hold_s0 vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
Xhold_n2     hold_s0  ready    vss     vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
Xhold_p0     hold     pdhb     vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives two gates
Xhold_p1     hold     nonzero  vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xhold_p2     hold     ready    vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
Xhold_inv_n  hold_inv hold     vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives one inverter
Xhold_inv_p  hold_inv hold     vdd     vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xholdh_n     holdh    hold_inv vss     vss  sg13_hv_nmos w=0.3u l=4u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, holdh falls in about 0.3 us
Xholdh_p     holdh    hold_inv vdd     vdd  sg13_hv_pmos w=1u   l=4u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ weak, holdh rises in about 0.3 us
Xholdhb_n    holdhb   hold     vss     vss  sg13_hv_nmos w=0.3u l=4u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, like holdh
Xholdhb_p    holdhb   hold     vdd     vdd  sg13_hv_pmos w=1u   l=4u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
Xwire_holdh  holdh    vss      cparasitic c=2f  $ wire estimate

* holdh moves over about 0.3 us each way, so the DAC, the cascode gates and
* the precharge switches change state gradually. With nanosecond edges the
* bias stacks' currents stepped at once and the transient stopped with a
* time step too small at fast_hot.
Xcap_holdh   holdh    vss      cap_cmim w=26u l=26u  $ 1 pF
Xcap_holdhb  holdhb   vss      cap_cmim w=26u l=26u
Xwire_holdhb holdhb   vss      cparasitic c=2f

.ends virbiq_ctrl
