* virbiq_int_small, extracted by Magic
.subckt virbiq_int_small vdd vss xp xn
X0 xp vss cap_cmim l=69u w=69u
X1 vdd vct cfn vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 crn xn vss vss npn13g2 nx=1
X3 crp xp vss vss npn13g2 nx=1
Cw0 cfn cfp 5.56167e-14
.ends
