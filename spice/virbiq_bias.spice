*==============================================================================
* virbiq_bias.spice  reference mirrors, cascode and precharge bias
*==============================================================================

.subckt virbiq_bias vdd vss iref pdh pdhb holdh holdhb tonh tonhb sqh sqhb
+ inp inn ieq ilq idref irep vco vct xp xn yp yn ready qc

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* The pass switch lets the iref current leave for the precharge diode in
* power-down without the mirrors seeing it.
XPASS iref pdhb gn  vss sg13_hv_nmos w=4u     l=0.5u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   ; few mV drop at 12 uA
XNREF gn   gn   vss vss sg13_hv_nmos w=24u    l=10u  ng=12 as=5.16p  ad=4.56p  ps=33.16u pd=28.56u  ; W/L 2.4, about 0.9 V at 10 uA
XNLQ  ilq  gn   vss vss sg13_hv_nmos w=13.34u l=10u  ng=7  as=3.07p  ad=2.54p  ps=20.01u pd=16.05u  ; 0.556 of the diode width, I_LQ 5.6 uA
XNM   vcp  gn   vss vss sg13_hv_nmos w=6u     l=10u  ng=3  as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u   ; 0.25 of the diode width
XNA   pa   gn   vss vss sg13_hv_nmos w=2.4u   l=10u  ng=1  as=0.816p ad=0.816p ps=5.48u  pd=5.48u   ; 0.1 of the diode width


* ----------------------------------------------------------------------------
* Source mirror
* ----------------------------------------------------------------------------

* The master leg is a stacked diode, so vcp biases every cascode and each
* source sees the same drain voltage as the master.
XPMA xpm_m pg  vdd   vdd sg13_hv_pmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 4 um per uA, Vov near 0.6 V
XPMB pg    pg  xpm_m vdd sg13_hv_pmos w=10u l=10u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XPMC vcp   vcp pg    vdd sg13_hv_pmos w=10u l=1u  ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; cascode density

* X sources, 1:1 copies of the X master
XPXPA xpxp_m pgx vdd    vdd sg13_hv_pmos w=24u l=10u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  ; 480 um2 per half for matching
XPXPB xp_c   pgx xpxp_m vdd sg13_hv_pmos w=24u l=10u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XCXP  inp    vcp xp_c   vdd sg13_hv_pmos w=24u l=1u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  ; W/L 24 per 6 uA, low Vdsat
XPXNA xpxn_m pgx vdd    vdd sg13_hv_pmos w=24u l=10u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XPXNB xn_c   pgx xpxn_m vdd sg13_hv_pmos w=24u l=10u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XCXN  inn    vcp xn_c   vdd sg13_hv_pmos w=24u l=1u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* I_EQ source; the DAC adds I/4 to it at qa
XPEQA xpeq_m pg  vdd    vdd sg13_hv_pmos w=32u l=10u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  ; 32 um for 8 uA, the fixed part of I_EQ
XPEQB eq_c   pg  xpeq_m vdd sg13_hv_pmos w=32u l=10u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XCEQ  ieq    vcp eq_c   vdd sg13_hv_pmos w=32u l=1u  ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* DAC reference
XPDRA xpdr_m pg    vdd    vdd sg13_hv_pmos w=10u l=10u  ng=5 as=2.2p  ad=2.2p  ps=14.2u pd=14.2u  ; 10 um for 2.5 uA
XPDRB dr_c   pg    xpdr_m vdd sg13_hv_pmos w=10u l=10u  ng=5 as=2.2p  ad=2.2p  ps=14.2u pd=14.2u
XSDR  idref  holdh dr_c   vdd sg13_hv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; off in hold


* ----------------------------------------------------------------------------
* Flat class-A bias
* ----------------------------------------------------------------------------

* X is a PTAT part from gn plus VBE over rppd, which falls with
* temperature, so their sum is flat. QX runs on a copy of iref, which pulls
* the follower up whenever QX is off, so the loop has no zero-current state.
* Without the cascode QX would sit at VBE plus the follower's VGS, over 1.6 V.
XNXP  pgx   gn    vss   vss sg13_hv_nmos w=4.45u l=10u  ng=1  as=1.51p  ad=1.51p  ps=9.58u  pd=9.58u   ; PTAT part, 2 uA, 37 % of X
XPXQ  xqc   pg    vdd   vdd sg13_hv_pmos w=5u    l=10u  ng=1  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  ; 2.5 uA into QX, half a stacked 10 um pair
XNXC  xqc   co2   xqk   vss sg13_hv_nmos w=16u   l=1u   ng=4  as=4.24p  ad=3.04p  ps=26.12u pd=17.52u  ; gate at VBE plus 0.33 V keeps the VCE of QX near 0.35 V
XQX   xqk   xqb   vss   vss npn13G2      Nx=1   selft=0                                                ; one junction, its VBE sets the flat part
XNXF  pgx   xqc   xqb   vss sg13_hv_nmos w=4u    l=2u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   ; follower, carries VBE/R
XRX   xqb   vss   vss       rppd         w=0.5u  l=38.2u b=9                                            ; 200 kOhm, 3.45 uA; rppd spreads 10 % against 25 % for rhigh
XCX   xqc   vss             cap_cmim     w=26u   l=26u                                                  ; 1 pF, dominant pole of the loop

* X master
XPXMA xm_m  pgx   vdd   vdd sg13_hv_pmos w=24u   l=10u  ng=12 as=5.16p  ad=4.56p  ps=33.16u pd=28.56u  ; same as each X source
XPXMB pgx   pgx   xm_m  vdd sg13_hv_pmos w=24u   l=10u  ng=12 as=5.16p  ad=4.56p  ps=33.16u pd=28.56u


* ----------------------------------------------------------------------------
* Test current
* ----------------------------------------------------------------------------

* tonh selects the pair, sqh the side. The pair keeps the source running
* across every sqh edge.
XPTA xpt_m pg    vdd   vdd sg13_hv_pmos w=16u l=10u  ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; 16 um for 4 uA
XPTB t_c   pg    xpt_m vdd sg13_hv_pmos w=16u l=10u  ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XTD  vss   tonh  t_c   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; minimum, little charge
XTS  t_s   tonhb t_c   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTP  inp   sqhb  t_s   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTN  inn   sqh   t_s   vdd sg13_hv_pmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u


* ----------------------------------------------------------------------------
* Replica feeds
* ----------------------------------------------------------------------------

* Low Vov leaves headroom for the replica stacks at slow_cold.
XPA  pa    pa     vdd   vdd sg13_hv_pmos w=6u  l=5u   ng=3  as=1.44p ad=1.44p ps=9.44u  pd=9.44u   ; 1 uA, Vov near 0.25 V
XPFO vcs   pa     vdd   vdd sg13_hv_pmos w=30u l=5u   ng=15 as=6p    ad=6p    ps=38u    pd=38u     ; 5 uA

* Keep-alive currents hold the junctions of the vct stack and the QFB
* tuning node on in hold. Left without current there, those nodes stopped
* the transient with a time step too small at the step into hold or out of it.
XPKT ct2   pa     vdd   vdd sg13_hv_pmos w=0.3u l=5u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 50 nA, a quarter of I at code 1
XPKQ kq_c  pa     vdd   vdd sg13_hv_pmos w=0.3u l=5u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 50 nA
XSKQ qc    holdhb kq_c  vdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; in hold only, so k is untouched
XPFPA fp_m pgx    vdd   vdd sg13_hv_pmos w=24u l=10u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  ; X, so vpre sits at the arrays' level
XPFPB vpre  pgx    fp_m  vdd sg13_hv_pmos w=24u l=10u  ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* Power-on boost: about 5 X more into vpre until ready, so the four state
* nodes (about 33 pF each) charge in about 3 us rather than 13 us. It needs
* no precision, hence the short length; ready sets the end, not its current.
XPFB fb_c  pa     vdd   vdd sg13_hv_pmos w=30u l=1u   ng=6  as=6.8p  ad=5.1p  ps=35.4u  pd=26.0u   ; W/L 25 times XPA's, near 30 uA
XSFB vpre  ready  fb_c  vdd sg13_hv_pmos w=4u  l=0.5u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; off once ready; few mV at 30 uA


* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------


* vco
* The stack keeps its current in hold and only the switch to vco opens.
* A stack that lost its current at each step into hold stopped the
* transient with a time step too small at fast_hot.
XNCO vcs vcs co2 vss sg13_hv_nmos w=20u  l=1u    ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u ; same as the vco cascodes, so their VCE holds
XSCO vco holdh vcs vdd sg13_hv_pmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; carries no current, VSG near 2 V
XRCO co2 co1 vss     rppd         w=0.5u l=25.5u b=4                                       ; 67 kOhm, 0.33 V at 5 uA
XQCO co1 co1 vss vss npn13G2      Nx=1   selft=0
XCCO vco vss         cap_cmim     w=26u  l=26u                                             ; 1 pF, softens the edges of vco

* vct
XNCT irep irep  ct2 vss sg13_hv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as core cascode
XRCT irep vct   vss     rppd         w=0.5u l=10u   b=0                                       ; link, carries no current
XQT2 ct2  ct2   ct1 vss npn13G2      Nx=1   selft=0
XQT1 ct1  ct1   vss vss npn13G2      Nx=1   selft=0
XHCT vct  holdh vss vss sg13_hv_nmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHIR irep holdh vss vss sg13_hv_nmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

* In power-down the iref current itself holds vpre, since no current
* may come from vdd. Outside power-down the replica runs at X all the time,
* so vpre stays at its level after hold and the power-on detector below
* does not fall back.
xpre_1 vpre vpre vss  vss virbiq_q32                 ; 232 units at X, the density of every state array
xpre_2 vpre vpre vss  vss virbiq_q32
xpre_3 vpre vpre vss  vss virbiq_q32
xpre_4 vpre vpre vss  vss virbiq_q32
xpre_5 vpre vpre vss  vss virbiq_q32
xpre_6 vpre vpre vss  vss virbiq_q32
xpre_7 vpre vpre vss  vss virbiq_q32
xpre_8 vpre vpre vss  vss virbiq_q8
XSIR  vpre pdh   iref vss sg13_hv_nmos w=2u l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; few mV at 12 uA
XSXP  xp   holdh vpre vss sg13_hv_nmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 8 uA of boost at 20 mV; L 1 um keeps leakage in fA
XSXN  xn   holdh vpre vss sg13_hv_nmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYP  yp   holdh vpre vss sg13_hv_nmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYN  yn   holdh vpre vss sg13_hv_nmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u


* ----------------------------------------------------------------------------
* Power-on hold
* ----------------------------------------------------------------------------

* While any precharged state node is below vpre it takes the replica's
* current, so the detector carries little and ready stays low, which keeps
* hold asserted and the cascode gates at vss. ready rises once the replica
* carries more than a quarter of X again, that is with every node within
* about 36 mV of its level.
xdet  det   vpre  vss   vss  virbiq_q32                                                                  ; 32 beside the replica's 232, 0.65 uA at level
XNDC  detd  gn    det   vss  sg13_hv_nmos w=4u   l=1u  ng=2 as=1.04p ad=0.84p ps=6.68u  pd=5.08u   ; gate at gn keeps the detector's VCE near 0.3 V
XPDD  detd  detd  vdd   vdd  sg13_hv_pmos w=2u   l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XSRX  rdys  xbad  vdd   vdd  sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; opens until X is up
XPDM  rdy   detd  rdys  vdd  sg13_hv_pmos w=2u   l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; 1:1
XNRS  rdy   gn    vss   vss  sg13_hv_nmos w=0.4u l=10u ng=1 as=0.14p ad=0.14p ps=1.48u  pd=1.48u   ; W/L 1/60 of the diode, 0.17 uA
XNRP  rdy   pdh   vss   vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; no floating gate in power-down

* X detector
* xbad falls once X/8 exceeds 0.5 uA PTAT. The threshold is 73 % of X at
* 27 C and 92 % of the least X at 85 C, and the PTAT part alone never
* reaches it. Ready waits for X through a switch in series with the
* detector's mirror. A pull-down on rdy in its place stopped the operating
* point search at every step (gmin, source and transient) at tt.
* X crosses the threshold about 1 us before it settles, because the pgx
* line slews on X itself. The 1 pF on xbad, discharged by the excess of X/8
* over the threshold, holds the switch open a few us longer. It sits on vdd
* so that the switch also stays open while the supply ramps.
XPXKA xk_m  pgx   vdd   vdd  sg13_hv_pmos w=3u    l=10u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u   ; X/8
XPXKB xkn   pgx   xk_m  vdd  sg13_hv_pmos w=3u    l=10u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
XNKD  xkn   xkn   vss   vss  sg13_hv_nmos w=2u    l=10u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XNKM  xbad  xkn   vss   vss  sg13_hv_nmos w=2u    l=10u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   ; 1:1
XPKA  xt_m  pg    vdd   vdd  sg13_hv_pmos w=2u    l=10u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   ; 0.2 of the master, 0.5 uA
XPKB  xbad  pg    xt_m  vdd  sg13_hv_pmos w=2u    l=10u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XPKD  xbad  pdhb  vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; no floating gate in power-down
XCKB  xbad  vdd               cap_cmim     w=26u   l=26u                                             ; 1 pF, holds ready until X has settled

* ready buffer
XRIN  rdyb  rdy   vss   vss  sg13_hv_nmos w=0.5u l=1u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; slow input, so a long gate
XRIP  rdyb  rdy   vdd   vdd  sg13_hv_pmos w=0.5u l=1u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRON  ready rdyb  vss   vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XROP  ready rdyb  vdd   vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

XDPG pg  pdhb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, no current
XDPX pgx pdhb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDXQ xqc pdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDCP vcp pdhb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDPA pa  pdhb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDGN gn  pdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDCO vco holdh vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XWPG  pg   vdd cparasitic c=30f  ; spans every source
XWPX  pgx  vdd cparasitic c=20f
XWQK  xqk  vss cparasitic c=20f  ; QX's collector, which stalled a supply ramp with no load
XWQB  xqb  vss cparasitic c=20f
XWCP  vcp  vss cparasitic c=20f
XWGN  gn   vss cparasitic c=10f
XWPRE vpre vss cparasitic c=15f  ; to four switches
XWRDY rdy  vss cparasitic c=5f
XWCO  vco  vss cparasitic c=10f
XWCS  vcs  vss cparasitic c=5f
XWCT  vct  vss cparasitic c=10f

.ends virbiq_bias
