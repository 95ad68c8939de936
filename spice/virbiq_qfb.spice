* ============================================================================
* virbiq_qfb.spice  Q feedback exponential cell, damping sinks
* ============================================================================
* Translinear loop VBE(I_EQ) + VBE(I) = VBE(I_LQ) + VBE(k I), so each half's
* INT2 node is discharged by k I with k = I_EQ / I_LQ = 1/Q. I_EQ is 8 uA
* plus I/4, which the DAC leaves at qa: k = 1.48 at code 4 and 1.73 at
* code 31 takes up the lag of the poles that do not scale with I (x replica,
* cascode and follower nodes), whose phase grows with f0.

.subckt virbiq_qfb vdd vss qa qb qc yp yn vct

* loop
xeq_1    qa    qa    vss   vss   virbiq_q32   $ carries I_EQ; 64 units against each sink array, so k = I_EQ/I_LQ
xeq_2    qa    qa    vss   vss   virbiq_q32
xtun   qc    qc    qa    vss   npn13G2  Nx=1 selft=0 $ carries I, stacked on I_EQ
xlq    clq   qc    qb    vss   npn13G2  Nx=1 selft=0 $ carries I_LQ
xmclq   vdd   vct   clq   vss   sg13_hv_nmos  w=2u l=1u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u   $ gated by the tuning replica, so it wakes with the DAC

* damping sinks
xdmp_1   yp    qb    vss   vss   virbiq_q32   $ k I out of the p state node, 64 units set the level of x
xdmp_2   yp    qb    vss   vss   virbiq_q32
xdmn_1   yn    qb    vss   vss   virbiq_q32   $ k I out of the n state node
xdmn_2   yn    qb    vss   vss   virbiq_q32

* wire loads
xwqb   qb    vss   cparasitic  c=20f                $ runs to both halves
xwqc   qc    vss   cparasitic  c=5f                 $ local

.ends virbiq_qfb
