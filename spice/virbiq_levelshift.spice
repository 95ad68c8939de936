* ============================================================================
* virbiq_levelshift.spice  one control level shifter, vddd to vdd
* ============================================================================

.subckt virbiq_levelshift vdd vddd vss in out outb

* input inverter
Xinv_n    in_inv  in      vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives one pull-down gate
Xinv_p    in_inv  in      vddd  vddd  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ hv pmos is weak at 1.08 V

* cross-coupled latch
Xset      qb      in      vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ over 4x the pull-up at ss, 1.08 V
Xreset    q       in_inv  vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ over 4x the pull-up at ss, 1.08 V
Xup_qb    qb      q       vdd   vdd   sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, so the pull-down wins
Xup_q     q       qb      vdd   vdd   sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, so the pull-down wins

* output buffers
Xout_n    out     qb      vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ 50 fF in about 1 ns
Xout_p    out     qb      vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ matches the nmos edge
Xoutb_n   outb    q       vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ 50 fF in about 1 ns
Xoutb_p   outb    q       vdd   vdd   sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ matches the nmos edge

* wire loads
Xwire_q    q      vss     cparasitic c=2f  $ wire estimate
Xwire_qb   qb     vss     cparasitic c=2f
Xwire_out  out    vss     cparasitic c=2f
Xwire_outb outb   vss     cparasitic c=2f

.ends virbiq_levelshift
