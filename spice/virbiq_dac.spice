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

* Units of 152 um2 at gm/Id 5, sigma 0.2 %
XClsup   lsup  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=4u l=38u
XClsun   lsun  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=4u l=38u
XClsyp   lsyp  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=4u l=38u
XClsyn   lsyn  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=4u l=38u


* ----------------------------------------------------------------------------
* Other copies
* ----------------------------------------------------------------------------

* An error in these moves a level only, so their units are a quarter of the
* area, with L trimmed to the full unit's current. The last feeds the sinks.
XClsxp   lsxp  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=2u l=19.5u
XClsxn   lsxn  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=2u l=19.5u
XCqfbs   qfbs  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=2u l=19.5u
XCirep   irep  ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=2u l=19.5u
XCnfeed  ngate ug vdd vss b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b  virbiq_dacsw  w=2u l=19.5u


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
