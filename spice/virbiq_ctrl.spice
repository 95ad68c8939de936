* ============================================================================
* virbiq_ctrl.spice  control level shifters, vddd to vdd
* ============================================================================

.subckt virbiq_ctrl vdd vddd vss code4 code3 code2 code1 code0 pd test_en sq test_on
+ b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b pdh pdhb tenh tenhb sqh sqhb tonh tonhb holdh holdhb

* code4 to b4
Xb4_inv_n    code4_inv   code4       vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xb4_inv_p    code4_inv   code4       vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xb4_set      b4_qb       code4       vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb4_reset    b4_q        code4_inv   vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb4_up_qb    b4_qb       b4_q        vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb4_up_q     b4_q        b4_qb       vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb4_n        b4          b4_qb       vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb4_p        b4          b4_qb       vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xb4b_n       b4b         b4_q        vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb4b_p       b4b         b4_q        vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_b4     b4          vss         cparasitic c=2f $ wire estimate
Xwire_b4b    b4b         vss         cparasitic c=2f $ wire estimate

* code3 to b3
Xb3_inv_n    code3_inv   code3       vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xb3_inv_p    code3_inv   code3       vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xb3_set      b3_qb       code3       vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb3_reset    b3_q        code3_inv   vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb3_up_qb    b3_qb       b3_q        vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb3_up_q     b3_q        b3_qb       vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb3_n        b3          b3_qb       vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb3_p        b3          b3_qb       vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xb3b_n       b3b         b3_q        vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb3b_p       b3b         b3_q        vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_b3     b3          vss         cparasitic c=2f $ wire estimate
Xwire_b3b    b3b         vss         cparasitic c=2f $ wire estimate

* code2 to b2
Xb2_inv_n    code2_inv   code2       vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xb2_inv_p    code2_inv   code2       vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xb2_set      b2_qb       code2       vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb2_reset    b2_q        code2_inv   vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb2_up_qb    b2_qb       b2_q        vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb2_up_q     b2_q        b2_qb       vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb2_n        b2          b2_qb       vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb2_p        b2          b2_qb       vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xb2b_n       b2b         b2_q        vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb2b_p       b2b         b2_q        vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_b2     b2          vss         cparasitic c=2f $ wire estimate
Xwire_b2b    b2b         vss         cparasitic c=2f $ wire estimate

* code1 to b1
Xb1_inv_n    code1_inv   code1       vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xb1_inv_p    code1_inv   code1       vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xb1_set      b1_qb       code1       vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb1_reset    b1_q        code1_inv   vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb1_up_qb    b1_qb       b1_q        vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb1_up_q     b1_q        b1_qb       vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb1_n        b1          b1_qb       vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb1_p        b1          b1_qb       vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xb1b_n       b1b         b1_q        vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb1b_p       b1b         b1_q        vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_b1     b1          vss         cparasitic c=2f $ wire estimate
Xwire_b1b    b1b         vss         cparasitic c=2f $ wire estimate

* code0 to b0
Xb0_inv_n    code0_inv   code0       vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xb0_inv_p    code0_inv   code0       vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xb0_set      b0_qb       code0       vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb0_reset    b0_q        code0_inv   vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xb0_up_qb    b0_qb       b0_q        vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb0_up_q     b0_q        b0_qb       vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xb0_n        b0          b0_qb       vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb0_p        b0          b0_qb       vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xb0b_n       b0b         b0_q        vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xb0b_p       b0b         b0_q        vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_b0     b0          vss         cparasitic c=2f $ wire estimate
Xwire_b0b    b0b         vss         cparasitic c=2f $ wire estimate

* pd to pdh
Xpdh_inv_n   pd_inv      pd          vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xpdh_inv_p   pd_inv      pd          vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xpdh_set     pdh_qb      pd          vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xpdh_reset   pdh_q       pd_inv      vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xpdh_up_qb   pdh_qb      pdh_q       vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xpdh_up_q    pdh_q       pdh_qb      vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xpdh_n       pdh         pdh_qb      vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xpdh_p       pdh         pdh_qb      vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xpdhb_n      pdhb        pdh_q       vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xpdhb_p      pdhb        pdh_q       vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_pdh    pdh         vss         cparasitic c=2f $ wire estimate
Xwire_pdhb   pdhb        vss         cparasitic c=2f $ wire estimate

* test_en to tenh
Xtenh_inv_n  test_en_inv test_en     vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xtenh_inv_p  test_en_inv test_en     vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xtenh_set    tenh_qb     test_en     vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xtenh_reset  tenh_q      test_en_inv vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xtenh_up_qb  tenh_qb     tenh_q      vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xtenh_up_q   tenh_q      tenh_qb     vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xtenh_n      tenh        tenh_qb     vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xtenh_p      tenh        tenh_qb     vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xtenhb_n     tenhb       tenh_q      vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xtenhb_p     tenhb       tenh_q      vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_tenh   tenh        vss         cparasitic c=2f $ wire estimate
Xwire_tenhb  tenhb       vss         cparasitic c=2f $ wire estimate

* sq to sqh
Xsqh_inv_n   sq_inv      sq          vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xsqh_inv_p   sq_inv      sq          vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xsqh_set     sqh_qb      sq          vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xsqh_reset   sqh_q       sq_inv      vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xsqh_up_qb   sqh_qb      sqh_q       vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xsqh_up_q    sqh_q       sqh_qb      vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xsqh_n       sqh         sqh_qb      vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xsqh_p       sqh         sqh_qb      vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xsqhb_n      sqhb        sqh_q       vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xsqhb_p      sqhb        sqh_q       vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_sqh    sqh         vss         cparasitic c=2f $ wire estimate
Xwire_sqhb   sqhb        vss         cparasitic c=2f $ wire estimate

* test_on to tonh
Xtonh_inv_n  test_on_inv test_on     vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one pull-down gate
Xtonh_inv_p  test_on_inv test_on     vddd    vddd sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ hv pmos is weak at 1.08 V
Xtonh_set    tonh_qb     test_on     vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xtonh_reset  tonh_q      test_on_inv vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ over 4x the pull-up at ss, 1.08 V
Xtonh_up_qb  tonh_qb     tonh_q      vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xtonh_up_q   tonh_q      tonh_qb     vdd     vdd  sg13_hv_pmos w=0.3u l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pull-down wins
Xtonh_n      tonh        tonh_qb     vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xtonh_p      tonh        tonh_qb     vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xtonhb_n     tonhb       tonh_q      vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xtonhb_p     tonhb       tonh_q      vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_tonh   tonh        vss         cparasitic c=2f $ wire estimate
Xwire_tonhb  tonhb       vss         cparasitic c=2f $ wire estimate

* Code zero detect
Xnonzero_n4  nonzero     b4_qb       zero_s3 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ five in series
Xnonzero_n3  zero_s3     b3_qb       zero_s2 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ five in series
Xnonzero_n2  zero_s2     b2_qb       zero_s1 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ five in series
Xnonzero_n1  zero_s1     b1_qb       zero_s0 vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ five in series
Xnonzero_n0  zero_s0     b0_qb       vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ five in series
Xnonzero_p4  nonzero     b4_qb       vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one gate
Xnonzero_p3  nonzero     b3_qb       vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one gate
Xnonzero_p2  nonzero     b2_qb       vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one gate
Xnonzero_p1  nonzero     b1_qb       vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one gate
Xnonzero_p0  nonzero     b0_qb       vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one gate

* Hold
Xhold_n0     hold        pdh_qb      hold_s  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ two in series
Xhold_n1     hold_s      nonzero     vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ two in series
Xhold_p0     hold        pdh_qb      vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives two gates
Xhold_p1     hold        nonzero     vdd     vdd  sg13_hv_pmos w=0.5u l=0.4u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives two gates
Xhold_inv_n  hold_inv    hold        vss     vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ drives one inverter
Xhold_inv_p  hold_inv    hold        vdd     vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ drives one inverter
Xholdh_n     holdh       hold_inv    vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xholdh_p     holdh       hold_inv    vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xholdhb_n    holdhb      hold        vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 50 fF in about 1 ns
Xholdhb_p    holdhb      hold        vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ matches the nmos edge
Xwire_holdh  holdh       vss         cparasitic c=2f $ wire estimate
Xwire_holdhb holdhb      vss         cparasitic c=2f $ wire estimate

.ends virbiq_ctrl
