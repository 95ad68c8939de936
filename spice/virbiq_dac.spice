*==============================================================================
* virbiq_dac.spice  binary tuning DAC, a switched unit array per copy
*==============================================================================

.subckt virbiq_dac vdd vss idref b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b holdh holdhb
+ lsup lsun lsxp lsxn lsyp lsyn qfbs irep snup snun snxp snxn snyp snyn qfbk

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* idref carries 12 I_LSB. The cascoded NMOS mirror takes four times that from
* the 48 reference units, so the gate line is driven by I_REF.
XNRT   idref idref nref vss sg13_hv_nmos w=40u l=1u  ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; wide, keeps idref low at slow_cold
XNRB   nref  nref  vss  vss sg13_hv_nmos w=20u l=5u  ng=1 m=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  ; common to every copy, needs no matching
XNMT   ug    idref nmid vss sg13_hv_nmos w=40u l=1u  ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; same density, so nmid sits at nref
XNMB   nmid  nref  vss  vss sg13_hv_nmos w=20u l=5u  ng=1 m=4 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XPREF  ug    ug    vdd  vdd sg13_hv_pmos w=4u  l=38u ng=1 m=48 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 48 units at I_LSB


* ----------------------------------------------------------------------------
* Copies that set the DC gain
* ----------------------------------------------------------------------------

* Each group of 2^k units is one device. It is switched to its copy while bk
* is high and dumped to vss otherwise, so every unit carries I_LSB at every
* code.

* lsup
XUlsup4  dlsup4   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 152 um2 unit at gm/Id 5, sigma 0.2 %
XUlsup3  dlsup3   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=8  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsup2  dlsup2   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsup1  dlsup1   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=2  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsup0  dlsup0   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSlsup4  lsup     b4b     dlsup4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSlsup3  lsup     b3b     dlsup3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsup2  lsup     b2b     dlsup2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsup1  lsup     b1b     dlsup1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsup0  lsup     b0b     dlsup0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsup4  vss      b4      dlsup4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDlsup3  vss      b3      dlsup3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsup2  vss      b2      dlsup2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsup1  vss      b1      dlsup1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsup0  vss      b0      dlsup0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lsun
XUlsun4  dlsun4   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 152 um2 unit at gm/Id 5, sigma 0.2 %
XUlsun3  dlsun3   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=8  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsun2  dlsun2   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsun1  dlsun1   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=2  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsun0  dlsun0   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSlsun4  lsun     b4b     dlsun4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSlsun3  lsun     b3b     dlsun3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsun2  lsun     b2b     dlsun2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsun1  lsun     b1b     dlsun1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsun0  lsun     b0b     dlsun0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsun4  vss      b4      dlsun4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDlsun3  vss      b3      dlsun3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsun2  vss      b2      dlsun2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsun1  vss      b1      dlsun1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsun0  vss      b0      dlsun0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lsyp
XUlsyp4  dlsyp4   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 152 um2 unit at gm/Id 5, sigma 0.2 %
XUlsyp3  dlsyp3   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=8  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsyp2  dlsyp2   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsyp1  dlsyp1   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=2  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsyp0  dlsyp0   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSlsyp4  lsyp     b4b     dlsyp4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSlsyp3  lsyp     b3b     dlsyp3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsyp2  lsyp     b2b     dlsyp2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsyp1  lsyp     b1b     dlsyp1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsyp0  lsyp     b0b     dlsyp0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyp4  vss      b4      dlsyp4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDlsyp3  vss      b3      dlsyp3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyp2  vss      b2      dlsyp2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyp1  vss      b1      dlsyp1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyp0  vss      b0      dlsyp0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lsyn
XUlsyn4  dlsyn4   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 152 um2 unit at gm/Id 5, sigma 0.2 %
XUlsyn3  dlsyn3   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=8  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsyn2  dlsyn2   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsyn1  dlsyn1   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=2  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUlsyn0  dlsyn0   ug      vdd     vdd sg13_hv_pmos w=4u l=38u   ng=1 m=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSlsyn4  lsyn     b4b     dlsyn4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSlsyn3  lsyn     b3b     dlsyn3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsyn2  lsyn     b2b     dlsyn2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsyn1  lsyn     b1b     dlsyn1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsyn0  lsyn     b0b     dlsyn0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyn4  vss      b4      dlsyn4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDlsyn3  vss      b3      dlsyn3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyn2  vss      b2      dlsyn2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyn1  vss      b1      dlsyn1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsyn0  vss      b0      dlsyn0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ----------------------------------------------------------------------------
* Other copies
* ----------------------------------------------------------------------------

* An error in these moves a level only, so their units are a quarter of the
* area at the same W/L.

* lsxp
XUlsxp4  dlsxp4   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; L trimmed to the full unit's current
XUlsxp3  dlsxp3   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=8  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUlsxp2  dlsxp2   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUlsxp1  dlsxp1   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUlsxp0  dlsxp0   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSlsxp4  lsxp     b4b     dlsxp4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSlsxp3  lsxp     b3b     dlsxp3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsxp2  lsxp     b2b     dlsxp2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsxp1  lsxp     b1b     dlsxp1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsxp0  lsxp     b0b     dlsxp0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxp4  vss      b4      dlsxp4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDlsxp3  vss      b3      dlsxp3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxp2  vss      b2      dlsxp2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxp1  vss      b1      dlsxp1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxp0  vss      b0      dlsxp0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lsxn
XUlsxn4  dlsxn4   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; L trimmed to the full unit's current
XUlsxn3  dlsxn3   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=8  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUlsxn2  dlsxn2   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUlsxn1  dlsxn1   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUlsxn0  dlsxn0   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSlsxn4  lsxn     b4b     dlsxn4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSlsxn3  lsxn     b3b     dlsxn3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsxn2  lsxn     b2b     dlsxn2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsxn1  lsxn     b1b     dlsxn1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSlsxn0  lsxn     b0b     dlsxn0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxn4  vss      b4      dlsxn4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDlsxn3  vss      b3      dlsxn3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxn2  vss      b2      dlsxn2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxn1  vss      b1      dlsxn1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDlsxn0  vss      b0      dlsxn0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* qfbs
XUqfbs4  dqfbs4   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; L trimmed to the full unit's current
XUqfbs3  dqfbs3   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=8  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUqfbs2  dqfbs2   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUqfbs1  dqfbs1   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUqfbs0  dqfbs0   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSqfbs4  qfbs     b4b     dqfbs4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSqfbs3  qfbs     b3b     dqfbs3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSqfbs2  qfbs     b2b     dqfbs2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSqfbs1  qfbs     b1b     dqfbs1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSqfbs0  qfbs     b0b     dqfbs0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDqfbs4  vss      b4      dqfbs4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDqfbs3  vss      b3      dqfbs3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDqfbs2  vss      b2      dqfbs2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDqfbs1  vss      b1      dqfbs1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDqfbs0  vss      b0      dqfbs0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* irep
XUirep4  direp4   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; L trimmed to the full unit's current
XUirep3  direp3   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=8  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUirep2  direp2   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUirep1  direp1   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUirep0  direp0   ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSirep4  irep     b4b     direp4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSirep3  irep     b3b     direp3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSirep2  irep     b2b     direp2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSirep1  irep     b1b     direp1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSirep0  irep     b0b     direp0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDirep4  vss      b4      direp4  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDirep3  vss      b3      direp3  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDirep2  vss      b2      direp2  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDirep1  vss      b1      direp1  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDirep0  vss      b0      direp0  vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nfeed
XUnfeed4  dnfeed4  ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; L trimmed to the full unit's current
XUnfeed3  dnfeed3  ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=8  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUnfeed2  dnfeed2  ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUnfeed1  dnfeed1  ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUnfeed0  dnfeed0  ug      vdd     vdd sg13_hv_pmos w=2u l=19.5u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSnfeed4  ngate    b4b     dnfeed4 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, 4 uA at most
XSnfeed3  ngate    b3b     dnfeed3 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSnfeed2  ngate    b2b     dnfeed2 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSnfeed1  ngate    b1b     dnfeed1 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSnfeed0  ngate    b0b     dnfeed0 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDnfeed4  vss      b4      dnfeed4 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dumped units keep running
XDnfeed3  vss      b3      dnfeed3 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDnfeed2  vss      b2      dnfeed2 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDnfeed1  vss      b1      dnfeed1 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDnfeed0  vss      b0      dnfeed0 vdd sg13_hv_pmos w=1u l=0.5u  ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------

* Single devices with no cascode or switch, so they stay saturated down to
* 0.44 V at fast_hot. All share one size, because a shorter L would shift
* their current against the diode.
XND    ngate ngate vss vss sg13_hv_nmos w=56u l=7u ng=1 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u  ; W/L 8, Vgs - Vt 0.14 V at code 31, fast_hot
XSNUP  snup  ngate vss vss sg13_hv_nmos w=56u l=7u ng=1 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u  ; 392 um2, 0.6 % at code 12
XSNUN  snun  ngate vss vss sg13_hv_nmos w=56u l=7u ng=1 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
XSNYP  snyp  ngate vss vss sg13_hv_nmos w=56u l=7u ng=1 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
XSNYN  snyn  ngate vss vss sg13_hv_nmos w=56u l=7u ng=1 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
XSNXP  snxp  ngate vss vss sg13_hv_nmos w=56u l=7u ng=1 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
XSNXN  snxn  ngate vss vss sg13_hv_nmos w=56u l=7u ng=1 m=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
XSQFBK qfbk  ngate vss vss sg13_hv_nmos w=42u l=7u ng=1 m=1 as=14.28p ad=14.28p ps=84.68u pd=84.68u  ; 3/4 of a sink: I/4 stays in I_EQ, so k rises with the code


* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------

XHREF  idref holdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, leakage only
XHUG   ug    holdhb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHNG   ngate holdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XWUG   ug    vdd cparasitic c=150f  ; runs along every array
XWREF  idref vss cparasitic c=20f
XWNG   ngate vss cparasitic c=60f   ; to seven sinks at four blocks

.ends virbiq_dac
